* sc_res, MIM devices only
.subckt sc_res vdd vss node con dis range_high top1 top2
XCS1_1 top1 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS2_1 top2 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS1_2 top1 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS2_2 top2 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS1_3 top1 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS2_3 top2 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS1_4 top1 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCS2_4 top2 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
XCBM1 node vss sky130_fd_pr__cap_mim_m3_2 W=27.2 L=27.2 MF=1 m=1
.ends sc_res
