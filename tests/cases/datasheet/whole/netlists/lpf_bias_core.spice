* lpf_bias_core, extracted by Magic
.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2
.ends
