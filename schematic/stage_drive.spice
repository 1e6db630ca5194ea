* Rakline drive stage, six loop stages in parallel

.subckt stage_drive VDD VSS VGP VGN OUT

* PMOS, six loop-stage units in parallel
xmp1 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6 OUT VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS, six loop-stage units in parallel
xmn1 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn2 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn3 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn4 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn5 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn6 OUT VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* estimated wire load of OUT up to the pad
cw OUT VSS 30f

.ends stage_drive
