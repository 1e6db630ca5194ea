* Rakline gray-level lines into 600 pF

.include $ROOT/schematic/rakline.spice
.param cload=600p
* Line time as in bench/full_step.inc, kept here because this bench's source is its own.
.param tl=9.877u te=50n
.param lo=0.15 hi={vdd-0.15} mid={vdd/2} code={vdd/256}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* one level a line, 50 ns edges: full swings both ways, one code up and down, near both rails
vsrc src 0 pwl(0 {mid}
+ {1*tl} {mid} {1*tl+te} {lo}
+ {2*tl} {lo} {2*tl+te} {hi}
+ {3*tl} {hi} {3*tl+te} {lo}
+ {4*tl} {lo} {4*tl+te} {mid}
+ {5*tl} {mid} {5*tl+te} {mid+code}
+ {6*tl} {mid+code} {6*tl+te} {mid}
+ {7*tl} {mid} {7*tl+te} {hi-0.1}
+ {8*tl} {hi-0.1} {8*tl+te} {hi-0.1-code}
+ {9*tl} {hi-0.1-code} {9*tl+te} {lo+0.1}
+ {10*tl} {lo+0.1})
rsrc src in 20k

.control
set tl = 9.877e-6
tran 5n 98.77u
let worst = 0
let k = 2
repeat 9
  let tk = k*9.877e-6 - 2e-9
  meas tran vo find v(out) at=$&tk
  meas tran vi find v(src) at=$&tk
  let e = abs(vo - vi)
  if e > worst
    let worst = e
  end
  let k = k + 1
end
let error_mv = worst*1e3
print error_mv
.endc
.end
