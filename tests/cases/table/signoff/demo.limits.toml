kind = "models"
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
name = "settle"
figure = "step.settle_us"
max = 5
unit = "us"
about = "settling to 5 mV, |Vout-Vin|, full step"
at = {cload = ["600p", "1n"]}

[[spec]]
name = "slew"
figure = "step.slew_rise"
min = 3
unit = "V/us"
about = "slew rate, rising edge"
at = {cload = "600p"}

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 4
unit = "mV"
about = "input offset, sigma"
samples = 30
statistic = "sigma"

[[spec]]
name = "offset_iq"
figure = "offset.iq_ua"
max = 20
unit = "uA"
about = "supply current of each sample"
samples = 3

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "model against transistors"
corners = ["tt"]
reason = "the model is fitted at tt"
