include = "signoff/lpf.limits.toml"

[library]
cells = ["lpf_bias_core"]
schematic = "build/netlist/{cell}.spice"
layout = "build/gds/{cell}.gds"
