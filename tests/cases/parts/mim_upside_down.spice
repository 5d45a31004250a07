* Test netlist: a MIM unit with its bottom plate on the signal node
xc1a vss n1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
