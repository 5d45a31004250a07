* Trimmed resistor as drawn in the schematic
.SUBCKT LPF_RTRIM rs vss trim0 trim1 trim2 trim3
xrf1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=8.4
.ENDS
