* Rakline Verilog-A model, 20 kHz full-range triangle into 600 pF

.include build/signoff/rakline/spec/model/tt/model.inc
.param vdd=3.3
.param period=50u
.param lo=0.15 hi={vdd-0.15}
.option temp=27

vdd vdd 0 {vdd}
ibias vdd ib 1u
ndut vdd 0 ib in out rakline_model
cl out 0 600p

* one period to settle, then the recorded one
vsrc src 0 pwl(0 {lo} {period/2} {hi} {period} {lo} {3*period/2} {hi} {2*period} {lo})
rsrc src in 20k

.control
pre_osdi build/model/rakline.osdi
tran 5n 100u 0 5n

set wr_singlescale
set wr_vecnames
wrdata build/triangle/triangle.txt v(in) v(out)
.endc
.end
