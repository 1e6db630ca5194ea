* Rakline static error at nine levels, up then down

.include $ROOT/schematic/rakline.spice
.param cload=600p
* Line time as in bench/full_step.inc, kept here because this bench's source is its own.
.param tl=9.877u te=50n
.param lo=0.15 dv={(vdd-0.3)/8}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* lines 1 to 9 climb from 0.15 V to VDD-0.15 V, lines 10 to 17 come back down
vsrc src 0 pwl(0 {lo}
+ {1*tl} {lo} {1*tl+te} {lo+1*dv}
+ {2*tl} {lo+1*dv} {2*tl+te} {lo+2*dv}
+ {3*tl} {lo+2*dv} {3*tl+te} {lo+3*dv}
+ {4*tl} {lo+3*dv} {4*tl+te} {lo+4*dv}
+ {5*tl} {lo+4*dv} {5*tl+te} {lo+5*dv}
+ {6*tl} {lo+5*dv} {6*tl+te} {lo+6*dv}
+ {7*tl} {lo+6*dv} {7*tl+te} {lo+7*dv}
+ {8*tl} {lo+7*dv} {8*tl+te} {lo+8*dv}
+ {9*tl} {lo+8*dv} {9*tl+te} {lo+7*dv}
+ {10*tl} {lo+7*dv} {10*tl+te} {lo+6*dv}
+ {11*tl} {lo+6*dv} {11*tl+te} {lo+5*dv}
+ {12*tl} {lo+5*dv} {12*tl+te} {lo+4*dv}
+ {13*tl} {lo+4*dv} {13*tl+te} {lo+3*dv}
+ {14*tl} {lo+3*dv} {14*tl+te} {lo+2*dv}
+ {15*tl} {lo+2*dv} {15*tl+te} {lo+1*dv}
+ {16*tl} {lo+1*dv} {16*tl+te} {lo}
+ {17*tl} {lo})
rsrc src in 20k

.control
tran 5n 167.909u

* worst error over the last 200 ns of each line, so that a cycle cannot pass by
* crossing the input at one instant
let error = abs(v(out) - v(src))
let worst = 0
let worst_line = 0
let k = 1
repeat 17
  let t_end = k*9.877e-6
  let t_start = t_end - 200e-9
  meas tran line_error max error from=$&t_start to=$&t_end
  if line_error > worst
    let worst = line_error
    let worst_line = k
  end
  let k = k + 1
end
let error_mv = worst*1e3
print error_mv worst_line
.endc
.end
