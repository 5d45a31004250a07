* Test netlist: a MIM unit without its length
xc1a n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2
