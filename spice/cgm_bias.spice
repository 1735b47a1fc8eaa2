* cgm_bias top level

.subckt cgm_bias vdd vss clk range_high iout1 iout2 iout3 iout4 en ready

* cores with their resistors and start-up
xpair vdd vss ph1 ph2 range_high core_sum en_buf en_n started_a started_b cgm_corepair

* filtered distribution to the four sinks
xdist vdd vss core_sum iout1 iout2 iout3 iout4 en_buf en_n bias_dist

* two-phase clock, gated by en, and the buffered enable
* ngspice draws mismatch in instance order, so the clock generator comes last:
* a change in its device count then leaves the draws of the analog blocks alone.
xclock vdd vss clk ph1 ph2 en en_buf en_n ready_clk clock_good clk_nov

* ready flag, clocked by the gated clock
* Its kit cells, where they are simulated, then leave the analog draws alone too.
xready vdd vss ready_clk en_buf clock_good started_a started_b range_high ready ready_seq

* estimated wire loads between blocks
cw_ph1 ph1 vss 40f
cw_ph2 ph2 vss 40f
cw_core_sum core_sum vss 60f
cw_en_buf en_buf vss 60f
cw_en_n en_n vss 60f
cw_ready_clk ready_clk vss 20f
cw_clock_good clock_good vss 20f
cw_started_a started_a vss 20f
cw_started_b started_b vss 20f

.ends cgm_bias
