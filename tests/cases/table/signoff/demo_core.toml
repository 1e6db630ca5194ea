include = "signoff/demo_core.limits.toml"

[library]
cells = ["demo"]
layout = "build/layout/demo.gds"
schematic = "build/schematic/demo_core.spice"
