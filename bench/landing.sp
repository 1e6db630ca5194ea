* Rakline full-scale falls into 30 pF, landing low in the range

.include $ROOT/schematic/rakline.spice
.param cload=30p
* Line time as in bench/full_step.inc, kept here because this bench's source is its own.
.param tl=9.877u te=50n
.param lo=0.15 hi={vdd-0.15}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* Each level is reached twice: by a fall from a line at VDD-0.15 V, and by a rise from a
* line at 0.15 V, so that a mismatch sample's own offset can be told from a landing that
* ends off its level.
vsrc src 0 pwl(0 {hi}
+ {1*tl} {hi} {1*tl+te} 0.9
+ {2*tl} 0.9 {2*tl+te} {lo}
+ {3*tl} {lo} {3*tl+te} 0.9
+ {4*tl} 0.9 {4*tl+te} {hi}
+ {5*tl} {hi} {5*tl+te} 1.0
+ {6*tl} 1.0 {6*tl+te} {lo}
+ {7*tl} {lo} {7*tl+te} 1.0
+ {8*tl} 1.0 {8*tl+te} {hi}
+ {9*tl} {hi} {9*tl+te} 1.1
+ {10*tl} 1.1 {10*tl+te} {lo}
+ {11*tl} {lo} {11*tl+te} 1.1
+ {12*tl} 1.1 {12*tl+te} {hi}
+ {13*tl} {hi} {13*tl+te} 1.2
+ {14*tl} 1.2 {14*tl+te} {lo}
+ {15*tl} {lo} {15*tl+te} 1.2
+ {16*tl} 1.2 {16*tl+te} {hi}
+ {17*tl} {hi} {17*tl+te} 1.3
+ {18*tl} 1.3 {18*tl+te} {lo}
+ {19*tl} {lo} {19*tl+te} 1.3
+ {20*tl} 1.3)
rsrc src in 20k

.control
* The cycle that this bench looks for is the same at 2, 1 and 0.5 ns steps.
tran 2n 197.54u

* Each landing line gives its ripple over the last microsecond, its error over the last
* 200 ns and its supply current over the last microsecond. The split is the fall's line
* end less the rise's, each the mean of its last 200 ns.
let error = abs(v(out) - v(src))
let ripple_mv = 0
let error_mv = 0
let split_mv = 0
let iq_ua = 0
let k = 2
foreach level 0v9 1v0 1v1 1v2 1v3
  let line_ripple_mv = 0
  let line_error_mv = 0
  let line_iq_ua = 0
  foreach approach fall rise
    let t_end = k*9.877e-6
    let t_error = t_end - 200e-9
    let t_ripple = t_end - 1e-6
    meas tran end_ripple pp v(out) from=$&t_ripple to=$&t_end
    meas tran end_error max error from=$&t_error to=$&t_end
    meas tran end_supply avg i(vdd) from=$&t_ripple to=$&t_end
    meas tran end_{$approach} avg v(out) from=$&t_error to=$&t_end
    if end_ripple*1e3 > line_ripple_mv
      let line_ripple_mv = end_ripple*1e3
    end
    if end_error*1e3 > line_error_mv
      let line_error_mv = end_error*1e3
    end
    if -end_supply*1e6 > line_iq_ua
      let line_iq_ua = -end_supply*1e6
    end
    let k = k + 2
  end
  let line_split_mv = (end_fall - end_rise)*1e3
  let ripple_{$level}_mv = line_ripple_mv
  let error_{$level}_mv = line_error_mv
  let split_{$level}_mv = line_split_mv
  let iq_{$level}_ua = line_iq_ua
  print ripple_{$level}_mv error_{$level}_mv split_{$level}_mv iq_{$level}_ua
  if line_ripple_mv > ripple_mv
    let ripple_mv = line_ripple_mv
  end
  if line_error_mv > error_mv
    let error_mv = line_error_mv
  end
  if abs(line_split_mv) > split_mv
    let split_mv = abs(line_split_mv)
  end
  if line_iq_ua > iq_ua
    let iq_ua = line_iq_ua
  end
end
print ripple_mv error_mv split_mv iq_ua
.endc
.end
