* Rakline input stage, complementary folded cascode with class-AB outputs GP and GN

.subckt input_stage VDD VSS INP INN VBN VBNC VBP VBPC VFN VFP GP GN

* NMOS pair, 60 um2 each for offset
xmn1 fa INP tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmn2 fb INN tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* tail, 2 uA (four NMOS units)
xmnt tn VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail switches, take over below VBNC
xmns1 fa VBNC tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmns2 fb VBNC tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS pair, 120 um2 each for offset
xmp1 ba INP tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp2 bb INN tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* tail, 2 uA (four PMOS units)
xmpt tp VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail switches, take over above VBPC
* A cut-off pair's tail then still flows through its own fold nodes, so the fold
* currents stay the same over the whole input range.
xmps1 ba VBPC tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmps2 bb VBPC tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* top fold sources, 2 uA each, long for matching
xmpa fa VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpb fb VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* top cascodes
xmpca gpi VBPC fa VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpcb GP VBPC fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* floating control, input side
xmpfa gni VFP gpi VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfa gpi VFN gni VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floating control, output side, 0.5 uA per device
xmpfb GN VFP GP VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfb GP VFN GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom cascodes
xmnca gni VBNC ba VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb GN VBNC bb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summing mirror, 2 uA each, long for matching
xmna ba gni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb bb gni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load of the outputs, until the core is drawn
cgp GP VSS 20f
cgn GN VSS 20f

.ends input_stage
