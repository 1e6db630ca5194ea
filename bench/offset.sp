* Rakline offset at 1.65 V, approached from both sides, and the current at rest after each approach

.include $ROOT/schematic/rakline.spice
.param cload=30p
* Line time as in bench/full_step.inc. The windows below are in microseconds, so a change of
* it must be made in both.
.param tl=9.877u te=50n
* the step either side of 1.65 V
.param dv=0.1

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* 1.65-dv, up to 1.65 V, on to 1.65+dv, back down to 1.65 V
vsrc src 0 pwl(0 {1.65-dv} {tl} {1.65-dv} {tl+te} 1.65 {2*tl} 1.65 {2*tl+te} {1.65+dv} {3*tl} {1.65+dv} {3*tl+te} 1.65 {4*tl} 1.65)
rsrc src in 20k

.control
* 100 mV steps into 30 pF: the offset, and the current at the end of both approaches
tran 5n 39.508u
meas tran from_below find v(out) at=19.752u
meas tran from_above find v(out) at=39.506u
let offset_mv = ((from_below - 1.65) + (from_above - 1.65))/2*1e3
meas tran supply_below avg i(vdd) from=17.752u to=19.752u
meas tran supply_above avg i(vdd) from=37.508u to=39.508u
* the supply current is negative into vdd, so the worse end draws the more negative
let iq_30p_ua = -1e6*(supply_below + supply_above - abs(supply_below - supply_above))/2
print offset_mv
set iq_30p_ua = $&iq_30p_ua

* 300 mV steps into 600 pF, the same sample: the current at the end of both approaches
alterparam dv=0.3
alterparam cload=600p
reset
tran 5n 39.508u
meas tran supply_below_600p avg i(vdd) from=17.752u to=19.752u
meas tran supply_above_600p avg i(vdd) from=37.508u to=39.508u
let iq_600p_ua = -1e6*(supply_below_600p + supply_above_600p - abs(supply_below_600p - supply_above_600p))/2

* the first run's current, carried over into this one's plot
let iq_30p_ua = $iq_30p_ua
let iq_ua = (iq_30p_ua + iq_600p_ua + abs(iq_30p_ua - iq_600p_ua))/2
print iq_ua iq_30p_ua iq_600p_ua
.endc
.end
