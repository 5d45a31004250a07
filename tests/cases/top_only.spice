* Filter top level that leaves its cells to signoff
.subckt lpf_top vin vout vdd vss trim0 trim1 trim2 trim3
xcore vdd vss trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core
xota1 vdd vss ib1 vin vout n1 trim0 trim1 trim2 trim3 lpf_ota
xota2 vdd vss ib2 n1 vout vout trim0 trim1 trim2 trim3 lpf_ota
.ends lpf_top
