* Rakline loop gain, broken at INN by voltage and current injection

.include $ROOT/schematic/rakline.spice
.param cload=30p

vdd vdd 0 {vdd}
ibias vdd ib 1u
vsrc src 0 1.65
rsrc src in 20k

xbias vdd 0 ib ib vbnc vbp vbpc vfn vfp vrn vrp bias
xinput vdd 0 in inn ib vbnc vbp vbpc vfn vfp vrn vrp gp gn input_stage
xpull vdd 0 gp gn vgn cmp_pull
xpush vdd 0 gp gn vgp cmp_push
xloop vdd 0 vgp vgn out1 stage_loop
xdrive vdd 0 vgp vgn out stage_drive
xrc out1 out 0 rcomp
xclamp vdd 0 ib vfn vfp gp gn vgn vgp clamp

* wiring between the leaves, as in the top cell
cgp gp 0 4.5f
cgn gn 0 5.1f
cvgn vgn 0 7.2f
cvgp vgp 0 3.9f
cout1 out1 0 7.9f
cout out 0 6.2f
cin in 0 0.9f
cl out 0 {cload}

* INN follows OUT1 at DC, so the loop sets its own operating point
* Voltage and current are injected in turn, because OUT1 drives the large input pair
* through Rc and a voltage injection alone reads high above 30 MHz.
vsense out1 xm dc 0
vinj inn xm dc 0 ac 1
iinj 0 xm dc 0 ac 0
* load current that biases the output stages, positive when the buffer sources
iload out 0 dc 3u

.control
let worst_pm = 360
let worst_fc = 0

* load 3e-6 A
alter iload dc = 3e-6
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 10k 2g
let tv = -v(out1)/v(inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 10k 2g
let ti = -i(vsense)/i(vinj)
let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac fc when gain_db=0 fall=1
meas ac phase_c find phase at=fc
let pm = 180 + phase_c
echo load 3e-6 crossover $&fc phase margin $&pm
set fc_light = $&fc
set pm_light = $&pm

* segment phases at this crossover, from the voltage-injection run
setplot ac1
let front_phase = 180/pi*cph(v(gn)/v(inn))
let comparator_phase = 180/pi*cph(v(vgp)/v(gn))
let output_phase = 180/pi*cph(v(out1)/v(vgp))
meas ac front_at_fc find front_phase at=$fc_light
meas ac comparator_at_fc find comparator_phase at=$fc_light
meas ac output_at_fc find output_phase at=$fc_light
set front_light = $&front_at_fc
set comparator_light = $&comparator_at_fc
set output_light = $&output_at_fc
setplot ac2
if pm < worst_pm
  let worst_pm = pm
  let worst_fc = fc
end

* load -3e-6 A
alter iload dc = -3e-6
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 10k 2g
let tv = -v(out1)/v(inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 10k 2g
let ti = -i(vsense)/i(vinj)
let gain = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac fc when gain_db=0 fall=1
meas ac phase_c find phase at=fc
let pm = 180 + phase_c
echo load -3e-6 crossover $&fc phase margin $&pm
if pm < worst_pm
  let worst_pm = pm
  let worst_fc = fc
end

* load 300e-6 A
alter iload dc = 300e-6
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 10k 2g
let tv = -v(out1)/v(inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 10k 2g
let ti = -i(vsense)/i(vinj)
let gain = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac fc when gain_db=0 fall=1
meas ac phase_c find phase at=fc
let pm = 180 + phase_c
echo load 300e-6 crossover $&fc phase margin $&pm
if pm < worst_pm
  let worst_pm = pm
  let worst_fc = fc
end

* load -300e-6 A
alter iload dc = -300e-6
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 10k 2g
let tv = -v(out1)/v(inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 10k 2g
let ti = -i(vsense)/i(vinj)
let gain = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac fc when gain_db=0 fall=1
meas ac phase_c find phase at=fc
let pm = 180 + phase_c
echo load -300e-6 crossover $&fc phase margin $&pm
if pm < worst_pm
  let worst_pm = pm
  let worst_fc = fc
end

let phase_margin = worst_pm
let crossover_mhz = worst_fc/1e6
let light_pm = $pm_light
let light_fc_mhz = $fc_light/1e6
let front_deg = $front_light
let comparator_deg = $comparator_light
let output_deg = $output_light
print phase_margin crossover_mhz light_pm light_fc_mhz front_deg comparator_deg output_deg
.endc
.end
