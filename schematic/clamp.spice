* Rakline power-up clamps, hold both output stages off until the reference flows

.subckt clamp VDD VSS VBN VFN VFP GP GN VGN VGP

* reference detector
* A latch that holds (nhold high, hold low) until VBN carries the reference. Once it has
* released, xmpf cuts the pull-up, so the detector draws no current in operation.

* 8/8, twice the reference diode's density, so about 2 uA once IBIAS flows, four times
* what the pull-up chain gives at ff_cold (0.52 uA with VBN at its bias)
xmns nhold VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.42/20 twice, fully on while VBN sits at VSS and weak once it carries the reference
xmpu1 pu1 VBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu2 pu2 VBN pu1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/1, only a switch that opens once hold rises
xmpf nhold hold pu2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, the 0.42/4 PMOS weaker than the 1/1 NMOS so that it tips towards hold
xmip hold nhold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin hold nhold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 30 fF each, several times the gate and junction load on nhold and hold
* nhold follows VDD up and hold stays at VSS, so the latch starts in the hold state
* (checked with 10 us and 1 ms supply ramps).
xcup nhold VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdn hold VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* clamps
* Without the reference GP and GN float to levels that turn on both devices of each
* comparator (about 300 uA), so holding VGN and VGP alone is not enough. GP and GN are
* pulled to the rails, and VFP and VFN too, so that the floating control does not conduct
* between the clamped GP and GN. Every clamp then carries only leakage, so all are
* 0.42/0.5, the smallest device, which adds well under 1 fF to each net.
xmcfp VFP hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcfn VFN nhold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcp GP hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcn GN nhold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp VGP hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgn VGN nhold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends clamp
