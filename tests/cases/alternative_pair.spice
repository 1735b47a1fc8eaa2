* cgm_corepair as netlisted from its schematic
.subckt cgm_corepair vdd vss ph1 ph2 range_high out
xcore_a vdd vss src_a gate_n_a gate_p_a out range_high cgm_core
xres_a vdd vss src_a ph1 ph2 range_high top1_a top2_a sc_res
xstart_a vdd vss gate_n_a gate_p_a detect_a cgm_startup
xcore_b vdd vss src_b gate_n_b gate_p_b out range_high cgm_core
xres_b vdd vss src_b ph2 ph1 range_high top1_b top2_b sc_res
xstart_b vdd vss gate_n_b gate_p_b detect_b cgm_startup
.ends cgm_corepair
