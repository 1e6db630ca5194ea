* Rakline pull comparator, drives the NMOS gates

.subckt cmp_pull VDD VSS GP GN VGN

* PMOS unit on GP, about 3 uA at rest
xmp VGN GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* NMOS at about 1.7 times the unit, in triode at rest, so VGN sits near VSS
xmn VGN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* diode, two loop-stage NMOS widths like the push diode, so both paths have the same gain
* Both stages mirror it, so VGN never swings past what their current needs.
xmd VGN VGN nd VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* source resistor, about 1.3 kohm
* It raises the mirror ratio once the diode carries hundreds of microamperes, which
* sets the slew rate, and hardly moves it at the few microamperes of a small step.
* It is longer than the push diode's to keep the falling edge's slew with the wider diode.
xrd nd VSS VSS sky130_fd_pr__res_high_po_1p41 l=4.5

* Miller capacitor, about 32 fF
* It sets the front end's integrating speed and pulls GP and GN back while the comparator
* turns round, so the 30 pF loop hands over in time.
xcc VGN GP sky130_fd_pr__cap_mim_m3_1 w=4.4 l=3.65

* estimated wire load to the NMOS gates of both stages
cw VGN VSS 25f

.ends cmp_pull
