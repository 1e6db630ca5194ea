* Rakline comparator turn-off in closed loop after a 600 pF full step

.include $ROOT/schematic/rakline.spice
.param cload=600p
.param tl=9.877u te=50n
.param lo=0.15 hi={vdd-0.15}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
cl out 0 {cload}

* a line low, then a line each at the top and back at the bottom
vsrc src 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo})
rsrc src in 20k

.control
tran 2n 29.631u
meas tran supply find v(vdd) at=1u
* nominal thresholds of the output devices
let gate_p = supply - 0.9
let gate_n = 0.8

* rising step: OUT1 reaches IN, then VGP returns past the PMOS threshold
meas tran rise_cross when v(xdut.out1)=v(in) rise=1 from=9.9u to=19.7u
meas tran push_off when v(xdut.vgp)=$&gate_p rise=1 from=$&rise_cross to=19.75u
* falling step: OUT1 reaches IN, then VGN returns past the NMOS threshold
meas tran fall_cross when v(xdut.out1)=v(in) fall=1 from=19.78u to=29.6u
meas tran pull_off when v(xdut.vgn)=gate_n fall=1 from=$&fall_cross to=29.63u

let turn_off_ns = (push_off - rise_cross)*1e9
if (pull_off - fall_cross)*1e9 > turn_off_ns
  let turn_off_ns = (pull_off - fall_cross)*1e9
end
print turn_off_ns
.endc
.end
