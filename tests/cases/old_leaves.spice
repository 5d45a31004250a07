* Old leaf netlist kept beside the top level
.include old_rtrim.spice
