* leaf cells of the core pair, without the pair
.subckt cgm_core vdd vss src gate_n gate_p out range_high
XM1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1
XM2 gate_p gate_n src src sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1
.ends cgm_core
.subckt sc_res vdd vss node con dis range_high top1 top2
XMCON1 node con top1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
XCS1 top1 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XCS2 top2 vss sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
.ends sc_res
.subckt cgm_startup vdd vss sense kick detect
XMS1 detect sense vss vss sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1
XMK kick detect vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1
.ends cgm_startup
