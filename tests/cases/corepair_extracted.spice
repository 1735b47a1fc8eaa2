* flat core pair as extracted, a few devices of each core
.subckt clk_nov vdd vss clk ph1 ph2
X0 ph1 clk vss vss sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X1 ph2 clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends

.subckt cgm_corepair vdd vss ph1 ph2 range_high out
X0 gate_n_a gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X1 xcore_a_drain_a gate_n_a src_a src_a sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X2 gate_p_a xcore_a_vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X3 src_a ph1 top1_a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
X4 top1_a xres_a_dis1 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
X5 top1_a vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
X6 top2_a vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
X7 detect_a gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X8 gate_n_b gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X9 xcore_b_drain_a gate_n_b src_b src_b sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X10 gate_p_b xcore_b_vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X11 src_b ph2 top1_b vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
X12 top1_b vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
X13 top2_b vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
X14 detect_b gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X15 out xcore_a_vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
C0 top1_a vss 21.4f
C1 top2_a vss 20.9f
C2 src_a vss 35.2f
C3 xres_a_dis1 vss 3.1f
C4 top1_b vss 21.2f
C5 top2_b vss 21.0f
C6 range_high vss 8.7f
.ends
