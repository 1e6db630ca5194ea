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

* wiring between the leaves, the whole buffer's extraction less the leaves' own
cgp GP VSS 6.6f
cgn GN VSS 6.8f
cvgn VGN VSS 8.7f
cvgp VGP VSS 5.0f
cout1 OUT1 VSS 8.3f
cout OUT VSS 7.5f
cin IN VSS 1.6f

.ends rakline
