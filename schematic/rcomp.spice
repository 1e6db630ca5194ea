* Rakline compensation resistor between the two stage outputs

.subckt rcomp OUT1 OUT VSS

* res_high_po, 1.41 um wide, 64 um long for about 15 kohm
xr OUT1 OUT VSS sky130_fd_pr__res_high_po_1p41 l=64

.ends rcomp
