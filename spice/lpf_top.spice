* ashtrack_lpf filter

.subckt lpf_top vin vout vdd vss trim0 trim1 trim2 trim3

* Bias core
xcore vdd vss trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core

* Integrators
xota1 vdd vss ib1 vin vout n1 trim0 trim1 trim2 trim3 lpf_ota
xota2 vdd vss ib2 n1 vout vout trim0 trim1 trim2 trim3 lpf_ota

* C1 on n1, eight 1 pF units for ratio matching with C2
xc1a n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1c n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1d n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1e n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1f n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1g n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1h n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* C2 on vout, three units; the 1 pF load makes it 4 pF
xc2a vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2c vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Wire loads
* Estimated as 0.1 fF/um of metal 1 to 3 over field: about 150 um for n1 and
* vout across the capacitor array, 100 um for each bias line to its OTA.
cwire_n1 n1 vss 15f
cwire_vout vout vss 15f
cwire_ib1 ib1 vss 10f
cwire_ib2 ib2 vss 10f

.ends lpf_top
