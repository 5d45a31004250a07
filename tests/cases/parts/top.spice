* Test netlist: two MIM units on n1, one on vout, wire loads
.subckt lpf_top vin vout vdd vss trim0 trim1 trim2 trim3
xota1 vdd vss ib1 vin vout n1 trim0 trim1 trim2 trim3 lpf_ota
xc1a n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xc2a vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwire_n1 n1 vss 15f
cwire_vout vss vout 0.02p
cother ib1 vss 10f
.ends lpf_top
