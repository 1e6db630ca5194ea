* Rakline offset at 1.65 V, approached from both sides

.include $ROOT/schematic/rakline.spice
.param cload=30p
* Line time as in bench/full_step.inc. The windows below are in microseconds, so a change of
* it must be made in both.
.param tl=9.877u te=50n

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* 1.55 V, up to 1.65 V, on to 1.75 V, back down to 1.65 V
vsrc src 0 pwl(0 1.55 {tl} 1.55 {tl+te} 1.65 {2*tl} 1.65 {2*tl+te} 1.75 {3*tl} 1.75 {3*tl+te} 1.65 {4*tl} 1.65)
rsrc src in 20k

.control
tran 5n 39.508u
meas tran from_below find v(out) at=19.752u
meas tran from_above find v(out) at=39.506u
let offset_mv = ((from_below - 1.65) + (from_above - 1.65))/2*1e3
meas tran supply avg i(vdd) from=37.508u to=39.508u
let iq_ua = -supply*1e6
print offset_mv iq_ua
.endc
.end
