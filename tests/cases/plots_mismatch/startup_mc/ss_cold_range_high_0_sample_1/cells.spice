* The cells of a made-up bench
* cgm_corepair, extracted by the project
* cgm_corepair
.subckt cgm_corepair vdd vss ph1 ph2 range_high out
.ends cgm_corepair
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_2
* clk_nov
.subckt clk_nov vdd vss clk ph1 ph2
.ends clk_nov
* bias_dist
.subckt bias_dist vdd vss in iout1 iout2 iout3 iout4
.ends bias_dist
