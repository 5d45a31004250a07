include = "signoff/lpf.limits.toml"

[library]
cells = ["lpf_bias_core", "lpf_ota"]
schematic = "build/netlist/{cell}.spice"
