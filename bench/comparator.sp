* Rakline comparator turn-round after a 600 pF full step, and hand-over at 30 pF

.include $ROOT/schematic/rakline.spice
.param cload=600p
* The full step of bench/full_step.inc, written out here because the turn-round windows
* below are in microseconds. A change of the line time must be made in both.
.param tl=9.877u te=50n
.param lo=0.15 hi={vdd-0.15}
.param small_lo=1.5 small_hi=1.83 small_load=30p

vdd vdd 0 {vdd}

* full step into the bench load
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}
vsrc src 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo})
rsrc src in 20k

* 0.33 V step into 30 pF
ibias2 vdd ib2 1u
xsmall vdd 0 ib2 in2 out2 rakline
cl2 out2 0 {small_load}
vsrc2 src2 0 pwl(0 {small_lo} {tl} {small_lo} {tl+te} {small_hi} {2*tl} {small_hi} {2*tl+te} {small_lo})
rsrc2 src2 in2 20k

* Rc alone, 1 uA through it
xrc_probe rc_top 0 0 rcomp
irc 0 rc_top dc 1u

.control
save v(in) v(xdut.out1) v(xdut.vgp) v(xdut.vgn) v(in2) v(xsmall.out1) v(xsmall.vgp) v(xsmall.vgn) v(rc_top)
tran 2n 29.631u

* Rc and the lead of its zero at 30 pF, Reff = Rc/7
meas tran rc_volts find v(rc_top) at=1u
let rc_kohm = rc_volts/1e-6/1e3
let lead_ns = 2*rc_volts/1e-6/7*30e-12*1e9

* Turn-round on the full step: from OUT1 crossing IN to the active gate leaving its
* slewing extreme by a tenth of its swing towards rest. A gate that had already left
* when OUT1 reached IN reads zero.

* rising step, VGP
meas tran push_rest find v(xdut.vgp) at=9.87u
meas tran rise_cross when v(xdut.out1)=v(in) rise=1 from=9.9u to=19.7u
meas tran push_slew min v(xdut.vgp) from=9.877u to=$&rise_cross
meas tran push_at_cross find v(xdut.vgp) at=$&rise_cross
let push_level = push_slew + (push_rest - push_slew)/10
let push_off_ns = 0
if push_at_cross < push_level
  meas tran push_off when v(xdut.vgp)=$&push_level rise=1 from=$&rise_cross to=19.75u
  let push_off_ns = (push_off - rise_cross)*1e9
end

* falling step, VGN
meas tran pull_rest find v(xdut.vgn) at=19.745u
meas tran fall_cross when v(xdut.out1)=v(in) fall=1 from=19.78u to=29.6u
meas tran pull_slew max v(xdut.vgn) from=19.754u to=$&fall_cross
meas tran pull_at_cross find v(xdut.vgn) at=$&fall_cross
let pull_level = pull_slew - (pull_slew - pull_rest)/10
let pull_off_ns = 0
if pull_at_cross > pull_level
  meas tran pull_off when v(xdut.vgn)=$&pull_level fall=1 from=$&fall_cross to=29.63u
  let pull_off_ns = (pull_off - fall_cross)*1e9
end

let turn_off_ns = push_off_ns
if pull_off_ns > turn_off_ns
  let turn_off_ns = pull_off_ns
end
print push_off_ns pull_off_ns turn_off_ns

* Hand-over on the 30 pF step: from OUT1 crossing IN until the active gate is back within
* a tenth of its swing of its rest level. No row holds it, so a gate that never gets back
* within the line is reported without a figure and leaves the turn-round figures standing.

* rising step, VGP
meas tran small_push_rest find v(xsmall.vgp) at=9.87u
meas tran small_rise_cross when v(xsmall.out1)=v(in2) rise=1 from=9.877u to=19.7u
meas tran small_push_slew min v(xsmall.vgp) from=9.877u to=$&small_rise_cross
let small_push_level = small_push_rest - (small_push_rest - small_push_slew)/10
let small_push_back = -1
meas tran small_push_back when v(xsmall.vgp)=$&small_push_level rise=1 from=$&small_rise_cross to=19.75u
if small_push_back > 0
  let handover_rise_ns = (small_push_back - small_rise_cross)*1e9
  print handover_rise_ns
else
  echo handover on the rising 30 pF step: VGP never got back within a tenth of its swing of rest
end

* falling step, VGN
meas tran small_pull_rest find v(xsmall.vgn) at=19.745u
meas tran small_fall_cross when v(xsmall.out1)=v(in2) fall=1 from=19.754u to=29.6u
meas tran small_pull_slew max v(xsmall.vgn) from=19.754u to=$&small_fall_cross
let small_pull_level = small_pull_rest + (small_pull_slew - small_pull_rest)/10
let small_pull_back = -1
meas tran small_pull_back when v(xsmall.vgn)=$&small_pull_level fall=1 from=$&small_fall_cross to=29.63u
if small_pull_back > 0
  let handover_fall_ns = (small_pull_back - small_fall_cross)*1e9
  print handover_fall_ns
else
  echo handover on the falling 30 pF step: VGN never got back within a tenth of its swing of rest
end
print rc_kohm lead_ns
.endc
.end
