kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -20

[[spec]]
name = "core_settle"
figure = "step.settle_us"
max = 5
unit = "us"
about = "worse edge settling, whole buffer"
at = {cload = "600p"}
