* Rakline loop gain, broken at INN by voltage and current injection

.include $ROOT/schematic/rakline.spice
.param cload=30p
.param tstep=0.5u te=50n

vdd vdd 0 {vdd}
ibias vdd ib 1u
* 1.65 V for AC, and a 10 mV step for the closed-loop transient
vsrc src 0 dc 1.65 pwl(0 1.65 {tstep} 1.65 {tstep+te} 1.66)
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
cgp gp 0 6.6f
cgn gn 0 6.8f
cvgn vgn 0 8.7f
cvgp vgp 0 5.0f
cout1 out1 0 8.3f
cout out 0 7.5f
cin in 0 1.6f
cl out 0 {cload}

* INN follows OUT1 at DC, so the loop sets its own operating point and a transient runs
* it closed. Voltage and current are injected in turn, because OUT1 drives the large
* input pair through Rc and a voltage injection alone reads high above 30 MHz.
vsense out1 xm dc 0
vinj inn xm dc 0 ac 1
iinj 0 xm dc 0 ac 0
* load current that biases the output stages, positive when the buffer sources
iload out 0 dc 3u

.control
option noinit
set wr_singlescale
set wr_vecnames
save v(src) v(inn) v(out1) v(out) v(gn) v(gp) v(vgn) v(vgp) vsense#branch vinj#branch
set directions = ( source sink )
set signs = ( 1 -1 )

* The step runs for at least 10 us, because a bump near 50 MHz grows slowly, and longer
* at heavy loads so that a 1 nF tail has settled. A 2 ns time step gives ten points a period
* at 50 MHz, and the trapezoidal rule does not damp a ring. At tt, 1 ns moved overshoot and
* ringing by at most 4 % in every case short of a limit cycle of a volt or more.
let tstop = 0.5e-6 + 20e3*@cl[capacitance]
if tstop < 10.6e-6
  let tstop = 10.6e-6
end

* Each case writes loop_CASE.txt (complex Tv, Ti and the node ratios of the lag split)
* and step_CASE.txt (the closed-loop step), which scripts/loop_margin.py reads. The sweep
* starts at 1 Hz, well under the lowest pole (about 200 Hz at 1 nF and 3 uA), so the rest
* loads' finite DC gain holds the first phase near 0 and fixes its branch.
foreach amount 3 30 100 300 500 1000
  let k = 1
  repeat 2
    set case = {$directions[$&k]}_{$amount}u
    let current = $signs[$&k]*$amount*1e-6
    alter iload dc = $&current

    * voltage injection
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 200 1 2g
    let tv = -v(out1)/v(inn)
    let front_gn = v(gn)/v(inn)
    let front_gp = v(gp)/v(inn)
    let push = v(vgp)/v(gn)
    let pull = v(vgn)/v(gp)
    let path_vgp = v(out1)/v(vgp)
    let path_vgn = v(out1)/v(vgn)
    let zero = v(out1)/v(out)
    set voltage_plot = $curplot

    * current injection
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 200 1 2g
    let ti = -i(vsense)/i(vinj)
    let tv = {$voltage_plot}.tv
    let front_gn = {$voltage_plot}.front_gn
    let front_gp = {$voltage_plot}.front_gp
    let push = {$voltage_plot}.push
    let pull = {$voltage_plot}.pull
    let path_vgp = {$voltage_plot}.path_vgp
    let path_vgn = {$voltage_plot}.path_vgn
    let zero = {$voltage_plot}.zero
    wrdata loop_{$case}.txt tv ti front_gn front_gp push pull path_vgp path_vgn zero

    * closed-loop step at the same load current
    alter vinj ac = 0
    tran 2n $&tstop
    wrdata step_{$case}.txt v(src) v(out)
    echo case $case load $&current A written

    destroy all
    let k = k + 1
  end
end
.endc
.end
