* ready_seq through Icarus for the transistor benches

* The RTL runs in ngspice's d_cosim, so the ready logic's kit cells add no
* transistors to these runs. Any deck that includes this file must set the
* control variable xtrtol to its own trtol, or ngspice lowers trtol to 1.
* A deck that starts from the operating point adds +settled to sim_args
* (benches/ready_seq_cosim.sv).
.subckt ready_seq vdd vss clk en clock_good started_a started_b range_high ready
aready_in [clk en clock_good started_a started_b range_high]
+ [clk_d en_d clock_good_d started_a_d started_b_d range_high_d] ready_seq_in
aready_logic [clk_d en_d clock_good_d started_a_d started_b_d range_high_d] [ready_d] null ready_seq_logic
aready_out [ready_d] [ready_level] ready_seq_out
bready ready vss v = v(ready_level) * v(vdd, vss)
* one threshold, so that no input is ever unknown to the logic; at half the
* lowest supply every input cell has a valid level
.model ready_seq_in adc_bridge in_low=0.81 in_high=0.81
.model ready_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ready_seq_cosim.vvp"]
.model ready_seq_out dac_bridge out_low=0 out_high=1
.ends ready_seq
