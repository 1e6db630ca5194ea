* Rakline compensation resistor between the two stage outputs

.subckt rcomp OUT1 OUT VSS

* res_high_po, 1.41 um wide, 14.3 um long for about 3.3 kohm
xr OUT1 OUT VSS sky130_fd_pr__res_high_po_1p41 l=14.3

.ends rcomp
