include = "signoff/demo.limits.toml"

[library]
cells = ["demo"]
layout = "build/layout/demo.gds"
schematic = "build/schematic/{cell}.spice"

[[spec]]
name = "iq"
figure = "idle.iq_ua"
max = 20
unit = "uA"
about = "quiescent current"
corners = ["tt"]
reason = "given at 3.3 V and 27 C only"
