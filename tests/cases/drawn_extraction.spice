* pair extraction for the drawn-netlist tests, written by hand
.subckt cgm_corepair vdd vss ph1 ph2 range_high out
X0 gate_n_a gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X1 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X2 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X3 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X4 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X5 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X6 xcore_a_d2 gate_n_a vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X7 gate_n_a vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X8 gate_n_a vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X9 gate_n_a vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X10 src_a vss vss sky130_fd_pr__cap_var_hvt w=120 l=20
X11 src_a vss vss sky130_fd_pr__cap_var_hvt w=120 l=20
X12 src_a src_a src_a src_a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=14 l=0.5
X13 xres_a_dis1 xres_a_dis1_n vss vss sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.88 as=0.19 ps=1.88 w=0.65 l=0.15
X14 gate_n_b gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X15 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X16 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X17 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X18 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X19 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X20 xcore_b_d2 gate_n_b vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=4
X21 gate_n_b vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X22 gate_n_b vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X23 gate_n_b vss vss sky130_fd_pr__cap_var_hvt w=80 l=10
X24 src_b vss vss sky130_fd_pr__cap_var_hvt w=120 l=20
X25 src_b vss vss sky130_fd_pr__cap_var_hvt w=120 l=20
X26 src_b src_b src_b src_b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=14 l=0.5
X27 xres_b_dis1 xres_b_dis1_n vss vss sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.88 as=0.19 ps=1.88 w=0.65 l=0.15
C0 src_a vss 1.2e-15
.ends
