* Rakline comparators in open loop: turn-on, turn-off and peak current

.include $ROOT/schematic/rakline.spice
.param cload=600p
.param te=50n

vdd vdd 0 {vdd}
* the comparators have their own supply so that their current can be read
vddc vddc 0 {vdd}
ibias vdd ib 1u
vinn inn 0 1.65

xbias vdd 0 ib ib vbnc vbp vbpc vfn vfp bias
xinput vdd 0 in inn ib vbnc vbp vbpc vfn vfp gp gn input_stage
xpull vddc 0 gp gn vgn cmp_pull
xpush vddc 0 gp gn vgp cmp_push
xloop vdd 0 vgp vgn out1 stage_loop
xdrive vdd 0 vgp vgn out stage_drive
xrc out1 out 0 rcomp
cl out 0 {cload}

* 20 mV below INN, then 20 mV above at 5 us, and back below at 10 us
vsrc src 0 pwl(0 1.63 5u 1.63 {5u+te} 1.67 10u 1.67 {10u+te} 1.63)
rsrc src in 20k

.control
tran 1n 15u
meas tran supply find v(vdd) at=1u
let mid = supply/2

* input edge: pull turns off, push turns on
meas tran pull_off when v(vgn)=$&mid fall=last from=5u to=10u
meas tran push_on when v(vgp)=$&mid fall=last from=5u to=10u
* reversal: push turns off, pull turns on
meas tran push_off when v(vgp)=$&mid rise=last from=10u to=15u
meas tran pull_on when v(vgn)=$&mid rise=last from=10u to=15u

let turn_on_ns = (push_on - 5u)*1e9
if (pull_on - 10u)*1e9 > turn_on_ns
  let turn_on_ns = (pull_on - 10u)*1e9
end
let turn_off_ns = (pull_off - 5u)*1e9
if (push_off - 10u)*1e9 > turn_off_ns
  let turn_off_ns = (push_off - 10u)*1e9
end
meas tran draw min i(vddc) from=0 to=15u
let peak_ua = -draw*1e6
print turn_on_ns turn_off_ns peak_ua
.endc
.end
