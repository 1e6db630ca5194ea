* Rakline pull comparator, drives the NMOS gates

.subckt cmp_pull VDD VSS GP GN VGN

* PMOS unit on GP, 0.5 uA at rest
xmp VGN GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS at twice the unit
* It can sink twice what the PMOS gives at rest, so it sits in triode and holds VGN
* about 20 mV above VSS.
xmn VGN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load to the NMOS gates of both stages
cw VGN VSS 30f

* Miller capacitor, about 0.1 pF
* Without it GP winds up by volts during a step and the loop limit-cycles.
xcc VGN GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends cmp_pull
