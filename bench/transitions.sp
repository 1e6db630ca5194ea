* Rakline gray-level transitions of 1, 8, 32 and 128 codes

.include $ROOT/schematic/rakline.spice
.param cload=30p
* Line time as in bench/full_step.inc, kept here because this bench's source is its own.
.param tl=9.877u te=50n
.param lo=0.15 code={(vdd-0.3)/255}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* codes by line: near the bottom 0 1 0 8 0 32 0, up 128, at mid-scale 127 135 127 159 127,
* up 128 to the top, there 254 255 247 255 223 255, down 128 to 127, then 128 and down 128 to 0
vsrc src 0 pwl(0 {lo}
+ {1*tl} {lo} {1*tl+te} {lo+1*code}
+ {2*tl} {lo+1*code} {2*tl+te} {lo}
+ {3*tl} {lo} {3*tl+te} {lo+8*code}
+ {4*tl} {lo+8*code} {4*tl+te} {lo}
+ {5*tl} {lo} {5*tl+te} {lo+32*code}
+ {6*tl} {lo+32*code} {6*tl+te} {lo}
+ {7*tl} {lo} {7*tl+te} {lo+128*code}
+ {8*tl} {lo+128*code} {8*tl+te} {lo+127*code}
+ {9*tl} {lo+127*code} {9*tl+te} {lo+135*code}
+ {10*tl} {lo+135*code} {10*tl+te} {lo+127*code}
+ {11*tl} {lo+127*code} {11*tl+te} {lo+159*code}
+ {12*tl} {lo+159*code} {12*tl+te} {lo+127*code}
+ {13*tl} {lo+127*code} {13*tl+te} {lo+255*code}
+ {14*tl} {lo+255*code} {14*tl+te} {lo+254*code}
+ {15*tl} {lo+254*code} {15*tl+te} {lo+255*code}
+ {16*tl} {lo+255*code} {16*tl+te} {lo+247*code}
+ {17*tl} {lo+247*code} {17*tl+te} {lo+255*code}
+ {18*tl} {lo+255*code} {18*tl+te} {lo+223*code}
+ {19*tl} {lo+223*code} {19*tl+te} {lo+255*code}
+ {20*tl} {lo+255*code} {20*tl+te} {lo+127*code}
+ {21*tl} {lo+127*code} {21*tl+te} {lo+128*code}
+ {22*tl} {lo+128*code} {22*tl+te} {lo}
+ {23*tl} {lo})
rsrc src in 20k

.control
tran 5n 227.171u
set wr_singlescale
set wr_vecnames
wrdata transitions.txt v(in) v(out)

* line-end error over the last 200 ns and ripple over the last microsecond of each line
let error = abs(v(out) - v(src))
let worst_error = 0
let error_line = 0
let worst_ripple = 0
let ripple_line = 0
let k = 1
repeat 23
  let t_end = k*9.877e-6
  let t_error = t_end - 200e-9
  let t_ripple = t_end - 1e-6
  meas tran line_error max error from=$&t_error to=$&t_end
  meas tran line_ripple pp v(out) from=$&t_ripple to=$&t_end
  if line_error > worst_error
    let worst_error = line_error
    let error_line = k
  end
  if line_ripple > worst_ripple
    let worst_ripple = line_ripple
    let ripple_line = k
  end
  let k = k + 1
end
let error_mv = worst_error*1e3
let ripple_mv = worst_ripple*1e3
print error_mv error_line ripple_mv ripple_line
.endc
.end
