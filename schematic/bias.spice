* Rakline bias mirror and class-AB control levels

.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC VFN VFP VRN VRP

* reference input, 1 uA into two NMOS units (unit 2/8)
* The top cell joins IBIAS to VBN, because the diode's drain is its gate line.
xmn0c IBIAS VBNC nref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0 nref VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP from 0.5 uA into one PMOS unit (6/8)
* The sink has no cascode so that VBP never waits on VBNC at power-up.
xmn1 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1c VBP VBPC pref2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1 pref2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBNC, a cascode Vgs plus about 0.4 V of triode drop
* The drop leaves the summing mirror just in saturation at its 0.33 V overdrive.
xmp2 VBNC VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2d VBNC VBNC ncas VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2s ncas VBNC ncas2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2t ncas2 VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBPC, a cascode Vgs plus 0.45 V, for the 3 uA fold sources
xmn3 VBPC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3d VBPC VBPC pcas2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3s pcas2 VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VFN, comparator NMOS unit under a floating-NMOS replica
* Both carry 0.5 uA, the floating replica at the density of mnfb and the comparator
* replica at a quarter of the push comparator's NMOS unit, so that unit rests at 2 uA.
xmp4 VFN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn4b VFN VFN VRN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4a VRN VRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VFP, comparator PMOS unit over a floating-PMOS replica
xmp5a fp1 fp1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5b VFP VFP fp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5 VFP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VRP, the rest level of GP for its load, 0.25 uA
* The diode runs at about three times the density of mp5a, because GP rests some 40 mV
* below the replica's level once the floating control shares the fold current.
xmp6 VRP VRP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn6 VRP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load of the bias lines, for runs on the schematic
cvbn VBN VSS 10f
cvbnc VBNC VSS 10f
cvbp VBP VSS 10f
cvbpc VBPC VSS 10f
cvfn VFN VSS 10f
cvfp VFP VSS 10f

.ends bias
