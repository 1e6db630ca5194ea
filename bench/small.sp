* Rakline 20 mV steps at mid-scale and near both rails, overshoot

.include $ROOT/schematic/rakline.spice
.param cload=30p
* Line time as in bench/full_step.inc. The windows below are in microseconds, so a change of
* it must be made in both.
.param tl=9.877u te=50n
.param lo={vdd/2-10m} hi={vdd/2+10m}
.param bottom_lo=0.24 bottom_hi=0.26 top_lo={vdd-0.26} top_hi={vdd-0.24}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* mid-scale: a line to settle, then a line up and a line down
* near each rail: a line to get there, then a line up and a line down
vsrc src 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo}
+ {3*tl} {lo} {3*tl+te} {bottom_lo} {4*tl} {bottom_lo} {4*tl+te} {bottom_hi}
+ {5*tl} {bottom_hi} {5*tl+te} {bottom_lo}
+ {6*tl} {bottom_lo} {6*tl+te} {top_lo} {7*tl} {top_lo} {7*tl+te} {top_hi}
+ {8*tl} {top_hi} {8*tl+te} {top_lo})
rsrc src in 20k

.control
tran 1n 88.893u

* waveforms for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata small.txt v(in) v(out)

* Every final value is the mean of its line's last microsecond, so that a sustained
* oscillation reads as overshoot and never as a settled level.

* mid-scale rising edge
meas tran up_final avg v(out) from=18.752u to=19.752u
meas tran up_peak max v(out) from=9.877u to=19.752u
let over_up = (up_peak - up_final)/20m*100

* mid-scale falling edge
meas tran down_final avg v(out) from=28.629u to=29.629u
meas tran down_peak min v(out) from=19.754u to=29.629u
let over_down = (down_final - down_peak)/20m*100

let overshoot_pct = over_up
if over_down > over_up
  let overshoot_pct = over_down
end

* near VSS
meas tran bottom_up_final avg v(out) from=48.383u to=49.383u
meas tran bottom_up_peak max v(out) from=39.508u to=49.383u
let over_bottom_up = (bottom_up_peak - bottom_up_final)/20m*100
meas tran bottom_down_final avg v(out) from=58.260u to=59.260u
meas tran bottom_down_peak min v(out) from=49.385u to=59.260u
let over_bottom_down = (bottom_down_final - bottom_down_peak)/20m*100

* near VDD
meas tran top_up_final avg v(out) from=78.014u to=79.014u
meas tran top_up_peak max v(out) from=69.139u to=79.014u
let over_top_up = (top_up_peak - top_up_final)/20m*100
meas tran top_down_final avg v(out) from=87.891u to=88.891u
meas tran top_down_peak min v(out) from=79.016u to=88.891u
let over_top_down = (top_down_final - top_down_peak)/20m*100

let overshoot_rails_pct = over_bottom_up
if over_bottom_down > overshoot_rails_pct
  let overshoot_rails_pct = over_bottom_down
end
if over_top_up > overshoot_rails_pct
  let overshoot_rails_pct = over_top_up
end
if over_top_down > overshoot_rails_pct
  let overshoot_rails_pct = over_top_down
end

print over_up over_down overshoot_pct
print over_bottom_up over_bottom_down over_top_up over_top_down overshoot_rails_pct
.endc
.end
