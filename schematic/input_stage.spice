* Rakline input stage, complementary folded cascode with class-AB outputs GP and GN

.subckt input_stage VDD VSS INP INN VBN VBNC VBP VBPC VFN VFP VRN VRP GP GN

* NMOS pair, 60 um2 each for offset, two fingers to halve the drain on the fold node
xmn1 fa INP tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn2 fb INN tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* tail, 2 uA (four NMOS units)
xmnt tn VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail switches, take over below VBNC
xmns1 fa VBNC tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2 fb VBNC tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pair, 120 um2 each for offset, two fingers
xmp1 ba INP tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmp2 bb INN tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* tail, 2 uA (four PMOS units)
xmpt tp VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail switches, take over above VBPC
* A cut-off pair's tail then still flows through its own fold nodes, so the fold
* currents stay the same over the whole input range.
xmps1 ba VBPC tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmps2 bb VBPC tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top fold sources, 3 uA each (six PMOS units), long for matching
* The extra microampere over the pair's share puts 2 uA in each cascode, so the fold
* nodes stay fast.
xmpa fa VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=8 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
xmpb fb VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=8 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* top cascodes
xmpca gpi VBPC fa VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpcb GP VBPC fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* floating control, input side
xmpfa gni VFP gpi VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfa gpi VFN gni VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floating control, output side, 1 uA per device at twice the replica width
xmpfb GN VFP GP VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfb GP VFN GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom cascodes
xmnca gni VBNC ba VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb GN VBNC bb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summing mirror, 3 uA each, strong inversion for matching with a small gate
xmna ba gni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3.3 ad=0.35 as=0.35 pd=3.38 ps=3.38
xmnb bb gni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3.3 ad=0.35 as=0.35 pd=3.38 ps=3.38

* rest loads, about 0.6 to 0.7 Mohm from each class-AB gate to its rest level
* They give the front end a finite gain, so the output can rest inside the dead zone
* instead of the integrator hunting from one comparator to the other.
xmlp1 GP VSS VRP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlp2 GP VSS VRP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmln1 GN VDD nl1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmln2 nl1 VDD nl2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmln3 nl2 VDD VRN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cf, feedback capacitor from OUT1 into the summing mirror's input, about 73 fF
* OUT1's own slope reaches GN through the mirror and turns the comparators round after a
* large step into a light load, before the output overshoots into a cycle.
xcf ba INN sky130_fd_pr__cap_mim_m3_1 w=3.65 l=9.4

* estimated wire load of the outputs, for runs on the schematic
cgp GP VSS 30f
cgn GN VSS 30f

.ends input_stage
