* cgm_bias top level

.subckt cgm_bias vdd vss clk range_high iout1 iout2 iout3 iout4

* two-phase clock
xclock vdd vss clk ph1 ph2 clk_nov

* cores with their resistors and start-up
xpair vdd vss ph1 ph2 range_high core_sum cgm_corepair

* filtered distribution to the four sinks
xdist vdd vss core_sum iout1 iout2 iout3 iout4 bias_dist

* estimated wire loads between blocks
cw_ph1 ph1 vss 40f
cw_ph2 ph2 vss 40f
cw_core_sum core_sum vss 60f

.ends cgm_bias
