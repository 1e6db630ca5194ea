* Rakline loop stage, closes the loop at OUT1

.subckt stage_loop VDD VSS VGP VGN OUT1

* PMOS, one seventh of the 3.6 mA slew current at ss_hot
xmp OUT1 VGP sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS, the same share on the falling edge
xmn OUT1 VGN sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* source resistors, about 3.4 kohm
* They let the drive stage take more than six times the loop stage's current in a large
* step, so Reff shrinks while the 600 pF step slews. Resistors this long rely on Cf in the
* input stage to keep the 30 pF loop handing over in time after a large step.
xrp VDD sp VSS sky130_fd_pr__res_high_po_1p41 l=14
xrn sn VSS VSS sky130_fd_pr__res_high_po_1p41 l=14

* estimated wire load of OUT1 and the INN line
cw OUT1 VSS 30f

.ends stage_loop
