* Rakline power-up with a late reference, then a full-swing step

.include $ROOT/schematic/rakline.spice
.param cload=600p
* Line time as in bench/full_step.inc. The windows below are in microseconds, so a change of
* it must be made in both.
.param tl=9.877u te=50n
.param tramp=10u tbias=60u tstep={tbias+2*tl}
.param lo=0.15 hi={vdd-0.15}

* supply up in 10 us, reference 50 us after it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ib pwl(0 0 {tbias} 0 {tbias+te} 1u)
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* two lines at the bottom once the reference flows, then one line at the top
vsrc src 0 pwl(0 {lo} {tstep} {lo} {tstep+te} {hi})
rsrc src in 20k

.control
tran 2n 89.631u

* without the reference, worst 1 us average of the supply current
let worst = 0
let k = 0
repeat 49
  let t1 = 11e-6 + k*1e-6
  let t2 = t1 + 1e-6
  meas tran window avg i(vdd) from=$&t1 to=$&t2
  if -window > worst
    let worst = -window
  end
  let k = k + 1
end
let iq_nobias_ua = worst*1e6
meas tran vgn_nobias max v(xdut.VGN) from=11u to=60u
meas tran vgp_nobias min v(xdut.VGP) from=11u to=60u

* rising step
meas tran step_final find v(out) at=89.629u
let band = abs(v(out) - step_final)
meas tran step_exit when band=5m cross=last from=79.754u to=89.629u
let settle_us = (step_exit - 79.754e-6)*1e6

print iq_nobias_ua settle_us
.endc
.end
