* Rakline push comparator, drives the PMOS gates

.subckt cmp_push VDD VSS GP GN VGP

* PMOS at twice the unit, in triode at rest, so VGP sits near VDD
xmp VGP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS unit on GN, 2 uA at rest
xmn VGP GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, two loop-stage PMOS widths, takes the excess current once the NMOS wins
xmd VGP VGP pd VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* source resistor, about 1 kohm, for the slew rate as in the pull comparator
xrd VDD pd VSS sky130_fd_pr__res_high_po_1p41 l=3.5

* Miller capacitor, about 32 fF
* It sets the front end's integrating speed and pulls GP and GN back while the comparator
* turns round, so the 30 pF loop hands over in time.
xcc VGP GN sky130_fd_pr__cap_mim_m3_1 w=4.4 l=3.65

* estimated wire load to the PMOS gates of both stages
cw VGP VSS 25f

.ends cmp_push
