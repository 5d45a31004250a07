include = "signoff/lpf.limits.toml"

[library]
cells = ["lpf_bias_core", "lpf_ota"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "lpf_bias_core"
layout = "build/gds/lpf_bias_core.gds"
