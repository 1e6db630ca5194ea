* Rakline 20 mV steps at mid-scale, overshoot

.include $ROOT/schematic/rakline.spice
.param cload=30p
.param tl=9.877u te=50n
.param lo={vdd/2-10m} hi={vdd/2+10m}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* one line to settle, then a line up and a line down
vsrc src 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo})
rsrc src in 20k

.control
tran 1n 29.631u

* rising edge; the final value is the mean of the line's last microsecond, so that
* a sustained oscillation reads as overshoot and never as a settled level
meas tran up_final avg v(out) from=18.752u to=19.752u
meas tran up_peak max v(out) from=9.877u to=19.752u
let over_up = (up_peak - up_final)/20m*100

* falling edge
meas tran down_final avg v(out) from=28.629u to=29.629u
meas tran down_peak min v(out) from=19.754u to=29.629u
let over_down = (down_final - down_peak)/20m*100

let overshoot_pct = over_up
if over_down > over_up
  let overshoot_pct = over_down
end
print over_up over_down overshoot_pct
.endc
.end
