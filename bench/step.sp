* Rakline full-swing step, settling and slew

.include $ROOT/schematic/rakline.spice
.param cload=600p
.include $ROOT/bench/full_step.inc
.csparam tl={tl}
.csparam te={te}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* the same step into 30 pF
ibias2 vdd ib2 1u
xlight vdd 0 ib2 in2 out2 rakline
cl2 out2 0 30p
vsrc2 src2 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo})
rsrc2 src2 in2 20k

.control
let stop = 3*tl + 2n
tran 2n $&stop

* waveforms for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata step.txt v(in) v(out)

* OUT1 and the bias lines of the top cell for scripts/step_edges.py. IBIAS is a port of
* the cell, so it is probed on the deck's own node.
set bias_lines = ( vbnc vbp vbpc vfn vfp vrn vrp )
let ibias = v(ib)
set columns = ( ibias )
foreach line $bias_lines
  let {$line} = v(xdut.{$line})
  set columns = ( $columns {$line} )
end
let out1 = v(xdut.out1)
wrdata step_edges.txt v(in) v(out) out1 $columns

* edge and line ends
let rise_edge = tl
let fall_edge = 2*tl
let before = tl - 2n
let line_end = 2*tl - 2n
let last_end = 3*tl - 2n
let line_tail = line_end - 1u
let last_tail = last_end - 1u

* rising line
meas tran rise_start find v(out) at=$&before
meas tran rise_final find v(out) at=$&line_end
let band = abs(v(out) - rise_final)
meas tran rise_exit when band=5m cross=last from=$&rise_edge to=$&line_end
let settle_rise_us = (rise_exit - rise_edge)*1e6
let swing = rise_final - rise_start
let lev10 = rise_start + 0.1*swing
let lev90 = rise_start + 0.9*swing
meas tran rise_t10 when v(out)=$&lev10 rise=1 from=$&rise_edge
meas tran rise_t90 when v(out)=$&lev90 rise=1 from=$&rise_edge
let slew_rise = 0.8*swing/(rise_t90 - rise_t10)/1e6

* falling line
meas tran fall_start find v(out) at=$&line_end
meas tran fall_final find v(out) at=$&last_end
let band = abs(v(out) - fall_final)
meas tran fall_exit when band=5m cross=last from=$&fall_edge to=$&last_end
let settle_fall_us = (fall_exit - fall_edge)*1e6
let swing = fall_start - fall_final
let lev10 = fall_start - 0.1*swing
let lev90 = fall_start - 0.9*swing
meas tran fall_t10 when v(out)=$&lev10 fall=1 from=$&fall_edge
meas tran fall_t90 when v(out)=$&lev90 fall=1 from=$&fall_edge
let slew_fall = 0.8*swing/(fall_t90 - fall_t10)/1e6

* full-step overshoot past the final value, worse edge
meas tran rise_peak max v(out) from=$&rise_edge to=$&line_end
meas tran fall_peak min v(out) from=$&fall_edge to=$&last_end
let overshoot_mv = (rise_peak - rise_final)*1e3
if (fall_final - fall_peak)*1e3 > overshoot_mv
  let overshoot_mv = (fall_final - fall_peak)*1e3
end

* full-step overshoot at 30 pF, past the mean of each line's last microsecond so that a
* sustained oscillation reads as overshoot
meas tran light_rise_final avg v(out2) from=$&line_tail to=$&line_end
meas tran light_rise_peak max v(out2) from=$&rise_edge to=$&line_end
meas tran light_fall_final avg v(out2) from=$&last_tail to=$&last_end
meas tran light_fall_peak min v(out2) from=$&fall_edge to=$&last_end
let overshoot_30p_mv = (light_rise_peak - light_rise_final)*1e3
if (light_fall_final - light_fall_peak)*1e3 > overshoot_30p_mv
  let overshoot_30p_mv = (light_fall_final - light_fall_peak)*1e3
end

let settle_us = settle_rise_us
if settle_fall_us > settle_us
  let settle_us = settle_fall_us
end
print settle_rise_us settle_fall_us settle_us slew_rise slew_fall overshoot_mv overshoot_30p_mv
.endc
.end
