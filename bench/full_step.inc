* Rakline full-swing step from the DAC: a line low, a line at the top, a line back down
.param tl=9.877u te=50n lo=0.15 hi={vdd-0.15}
vsrc src 0 pwl(0 {lo} {tl} {lo} {tl+te} {hi} {2*tl} {hi} {2*tl+te} {lo})
rsrc src in 20k
