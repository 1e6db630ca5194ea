* Rakline loop gain, broken at INN by a series injection source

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
cl out 0 {cload}

* INN follows OUT1 at DC, so the loop sets its own operating point
vinj inn out1 dc 0 ac 1
* load current that biases the output stages, positive when the buffer sources
iload out 0 dc 3u

.control
let worst_pm = 360
let worst_fc = 0
let loads = vector(4)
let loads[0] = 3e-6
let loads[1] = -3e-6
let loads[2] = 300e-6
let loads[3] = -300e-6
let k = 0
repeat 4
  let il = loads[k]
  alter iload dc = $&il
  ac dec 50 1k 2g
  let gain = -v(out1)/v(inn)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac fc when gain_db=0 fall=1
  meas ac phase_c find phase at=fc
  let pm = 180 + phase_c
  echo il=$&il fc=$&fc pm=$&pm
  if pm < worst_pm
    let worst_pm = pm
    let worst_fc = fc
  end
  destroy ac1
  let k = k + 1
end
let phase_margin = worst_pm
let crossover_mhz = worst_fc/1e6
print phase_margin crossover_mhz
.endc
.end
