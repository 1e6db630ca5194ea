* Rakline push comparator, drives the PMOS gates

.subckt cmp_push VDD VSS GP GN VGP

* PMOS at twice the unit, holds VGP near VDD at rest
xmp VGP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS unit on GN, 0.5 uA at rest
xmn VGP GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load to the PMOS gates of both stages
cw VGP VSS 30f

* Miller capacitor, about 0.1 pF
* Without it GN winds up by volts during a step and the loop limit-cycles.
xcc VGP GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends cmp_push
