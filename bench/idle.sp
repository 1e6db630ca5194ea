* Rakline held lines: supply current and output ripple

.include $ROOT/schematic/rakline.spice
.param cload=600p
* Line time as in bench/full_step.inc. The windows below are in microseconds, so a change of
* it must be made in both.
.param tl=9.877u te=50n
.param lo=0.15 hi={vdd-0.15} mid=1.65

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* each level is reached by a full step and held for three lines
vsrc src 0 pwl(0 {mid} {tl} {mid} {tl+te} {lo} {4*tl} {lo} {4*tl+te} {hi}
+ {7*tl} {hi} {7*tl+te} {mid} {10*tl} {mid})
rsrc src in 20k

.control
tran 5n 98.77u

* current over the last 2 us of each hold, ripple over its last line
meas tran supply_lo avg i(vdd) from=37.508u to=39.508u
meas tran supply_hi avg i(vdd) from=67.139u to=69.139u
meas tran supply_mid avg i(vdd) from=96.77u to=98.77u
meas tran swing_lo pp v(out) from=29.631u to=39.508u
meas tran swing_hi pp v(out) from=59.262u to=69.139u
meas tran swing_mid pp v(out) from=88.893u to=98.77u

* gate levels at the end of each hold, for the rest margin to the output thresholds
meas tran vgn_lo find v(xdut.vgn) at=39.5u
meas tran vgp_lo find v(xdut.vgp) at=39.5u
meas tran vgn_hi find v(xdut.vgn) at=69.13u
meas tran vgp_hi find v(xdut.vgp) at=69.13u
meas tran vgn_mid find v(xdut.vgn) at=98.76u
meas tran vgp_mid find v(xdut.vgp) at=98.76u

let iq_ua = -supply_mid*1e6
let iq_range_ua = iq_ua
if -supply_lo*1e6 > iq_range_ua
  let iq_range_ua = -supply_lo*1e6
end
if -supply_hi*1e6 > iq_range_ua
  let iq_range_ua = -supply_hi*1e6
end
let ripple_mv = swing_mid*1e3
if swing_lo*1e3 > ripple_mv
  let ripple_mv = swing_lo*1e3
end
if swing_hi*1e3 > ripple_mv
  let ripple_mv = swing_hi*1e3
end
print iq_ua iq_range_ua ripple_mv vgn_lo vgp_lo vgn_hi vgp_hi vgn_mid vgp_mid
.endc
.end
