include = "tests/cases/datasheet/case_limits.toml"

[library]
cells = ["lpf_bias_core", "lpf_ota"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "lpf_bias_core"
layout = "build/layout/lpf_bias_core.gds"
parasitics = "c"
