* Rakline column buffer, top level

.subckt rakline VDD VSS IBIAS IN OUT

* the reference diode's drain is its gate line, so IBIAS is VBN
xbias VDD VSS IBIAS IBIAS VBNC VBP VBPC VFN VFP VRN VRP bias
xinput VDD VSS IN OUT1 IBIAS VBNC VBP VBPC VFN VFP VRN VRP GP GN input_stage
xpull VDD VSS GP GN VGN cmp_pull
xpush VDD VSS GP GN VGP cmp_push
xloop VDD VSS VGP VGN OUT1 stage_loop
xdrive VDD VSS VGP VGN OUT stage_drive
xrc OUT1 OUT VSS rcomp
xclamp VDD VSS IBIAS VFN VFP GP GN VGN VGP clamp

* wiring between the leaves, from the whole buffer's extraction
cgp GP VSS 4.5f
cgn GN VSS 5.1f
cvgn VGN VSS 7.2f
cvgp VGP VSS 3.9f
cout1 OUT1 VSS 7.9f
cout OUT VSS 6.2f
cin IN VSS 0.9f

.ends rakline
