* two cells for the subcircuit probe tests
.subckt other a b
r1 a b 1k
.ends other
.subckt sc_res vdd vss node con dis range_high
XM1 node con top1 vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=4 nf=1
XC1 top1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2 top2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XM2 node con top2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
.ends sc_res
