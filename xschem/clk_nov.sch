v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {iopin.sym} -340 -310 0 0 {name=p4 lab=ph1}
C {iopin.sym} -340 -280 0 0 {name=p5 lab=ph2}
T {Non-overlapping two-phase clock} -420 -480 0 0 0.2 0.2 {}
T {Written by scripts/clk_nov_schematic.py, edit that script and run it again} -420 -450 0 0 0.2 0.2 {}
T {Wide devices are repeated nf=1 units. Without ngbehavior=hsa, nf>1 bins by total W} -420 -220 0 0 0.2 0.2 {}
T {and pfet_01v8 at W=4, nf=4 gets a negative Vsat at ff_cold.} -420 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP_clk
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MN_clk
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 90 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} -220 120 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -180 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l8 lab=vss}
T {clock inverter, x1} -240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_ph1_set_late
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ph2_off}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=ph1_n}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MP_ph1_set_early
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 160 30 0 1 {name=l15 lab=ph1_n}
C {lab_pin.sym} 160 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_ph1_set_late
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l17 lab=ph1_n}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=ph2_off}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=ph1_stack}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN_ph1_set_early
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=ph1_stack}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
T {ph1 gate: NAND2 x1, enabled once ph2 is off} -40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP_ph1_drv0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l26 lab=ph1_n}
C {lab_pin.sym} 360 30 0 1 {name=l27 lab=ph1}
C {lab_pin.sym} 360 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=MN_ph1_drv0
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 90 0 1 {name=l29 lab=ph1}
C {lab_pin.sym} 320 120 0 0 {name=l30 lab=ph1_n}
C {lab_pin.sym} 360 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 360 120 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP_ph1_drv1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l34 lab=ph1_n}
C {lab_pin.sym} 500 30 0 1 {name=l35 lab=ph1}
C {lab_pin.sym} 500 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=MN_ph1_drv1
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 90 0 1 {name=l37 lab=ph1}
C {lab_pin.sym} 460 120 0 0 {name=l38 lab=ph1_n}
C {lab_pin.sym} 500 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MP_ph1_drv2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l42 lab=ph1_n}
C {lab_pin.sym} 640 30 0 1 {name=l43 lab=ph1}
C {lab_pin.sym} 640 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 120 0 0 {name=MN_ph1_drv2
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 90 0 1 {name=l45 lab=ph1}
C {lab_pin.sym} 600 120 0 0 {name=l46 lab=ph1_n}
C {lab_pin.sym} 640 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MP_ph1_drv3
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=ph1_n}
C {lab_pin.sym} 780 30 0 1 {name=l51 lab=ph1}
C {lab_pin.sym} 780 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MN_ph1_drv3
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 90 0 1 {name=l53 lab=ph1}
C {lab_pin.sym} 740 120 0 0 {name=l54 lab=ph1_n}
C {lab_pin.sym} 780 150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 120 0 1 {name=l56 lab=vss}
T {ph1 driver: four x1 units, edges under 0.45 ns into 80 fF} 300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP_ph1_dly1
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 1000 30 0 1 {name=l59 lab=ph1_dly1}
C {lab_pin.sym} 1000 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=MN_ph1_dly1
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 90 0 1 {name=l61 lab=ph1_dly1}
C {lab_pin.sym} 960 120 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1000 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1000 120 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MP_ph1_dly2
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l66 lab=ph1_dly1}
C {lab_pin.sym} 1140 30 0 1 {name=l67 lab=ph1_dly2}
C {lab_pin.sym} 1140 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 120 0 0 {name=MN_ph1_dly2
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 90 0 1 {name=l69 lab=ph1_dly2}
C {lab_pin.sym} 1100 120 0 0 {name=l70 lab=ph1_dly1}
C {lab_pin.sym} 1140 150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1140 120 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP_ph1_dly3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l74 lab=ph1_dly2}
C {lab_pin.sym} 1280 30 0 1 {name=l75 lab=ph1_off}
C {lab_pin.sym} 1280 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=MN_ph1_dly3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l77 lab=ph1_off}
C {lab_pin.sym} 1240 120 0 0 {name=l78 lab=ph1_dly2}
C {lab_pin.sym} 1280 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l80 lab=vss}
T {feedback from the ph1 pin, L = 0.7 sets the gap} 940 -80 0 0 0.2 0.2 {}
T {gap 0.85 ns at ff_cold, 1.85 ns at ss_cold} 940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP_ph2_set_late
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=ph1_off}
C {lab_pin.sym} 20 530 0 1 {name=l83 lab=ph2_n}
C {lab_pin.sym} 20 500 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 500 0 0 {name=MP_ph2_set_early
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 120 500 0 0 {name=l86 lab=clk_n}
C {lab_pin.sym} 160 530 0 1 {name=l87 lab=ph2_n}
C {lab_pin.sym} 160 500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN_ph2_set_late
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l89 lab=ph2_n}
C {lab_pin.sym} -20 620 0 0 {name=l90 lab=ph1_off}
C {lab_pin.sym} 20 650 0 1 {name=l91 lab=ph2_stack}
C {lab_pin.sym} 20 620 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN_ph2_set_early
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l93 lab=ph2_stack}
C {lab_pin.sym} -20 720 0 0 {name=l94 lab=clk_n}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l96 lab=vss}
T {ph2 gate: NAND2 x1, enabled once ph1 is off} -40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=MP_ph2_drv0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l98 lab=ph2_n}
C {lab_pin.sym} 360 530 0 1 {name=l99 lab=ph2}
C {lab_pin.sym} 360 500 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 620 0 0 {name=MN_ph2_drv0
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 590 0 1 {name=l101 lab=ph2}
C {lab_pin.sym} 320 620 0 0 {name=l102 lab=ph2_n}
C {lab_pin.sym} 360 650 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=MP_ph2_drv1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 470 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 460 500 0 0 {name=l106 lab=ph2_n}
C {lab_pin.sym} 500 530 0 1 {name=l107 lab=ph2}
C {lab_pin.sym} 500 500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 620 0 0 {name=MN_ph2_drv1
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 590 0 1 {name=l109 lab=ph2}
C {lab_pin.sym} 460 620 0 0 {name=l110 lab=ph2_n}
C {lab_pin.sym} 500 650 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 500 620 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MP_ph2_drv2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l114 lab=ph2_n}
C {lab_pin.sym} 640 530 0 1 {name=l115 lab=ph2}
C {lab_pin.sym} 640 500 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 620 0 0 {name=MN_ph2_drv2
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 590 0 1 {name=l117 lab=ph2}
C {lab_pin.sym} 600 620 0 0 {name=l118 lab=ph2_n}
C {lab_pin.sym} 640 650 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 640 620 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 500 0 0 {name=MP_ph2_drv3
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l122 lab=ph2_n}
C {lab_pin.sym} 780 530 0 1 {name=l123 lab=ph2}
C {lab_pin.sym} 780 500 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 620 0 0 {name=MN_ph2_drv3
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 590 0 1 {name=l125 lab=ph2}
C {lab_pin.sym} 740 620 0 0 {name=l126 lab=ph2_n}
C {lab_pin.sym} 780 650 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 780 620 0 1 {name=l128 lab=vss}
T {ph2 driver: four x1 units, edges under 0.45 ns into 80 fF} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=MP_ph2_dly1
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l130 lab=ph2}
C {lab_pin.sym} 1000 530 0 1 {name=l131 lab=ph2_dly1}
C {lab_pin.sym} 1000 500 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=MN_ph2_dly1
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 590 0 1 {name=l133 lab=ph2_dly1}
C {lab_pin.sym} 960 620 0 0 {name=l134 lab=ph2}
C {lab_pin.sym} 1000 650 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 500 0 0 {name=MP_ph2_dly2
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 470 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1100 500 0 0 {name=l138 lab=ph2_dly1}
C {lab_pin.sym} 1140 530 0 1 {name=l139 lab=ph2_dly2}
C {lab_pin.sym} 1140 500 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=MN_ph2_dly2
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 590 0 1 {name=l141 lab=ph2_dly2}
C {lab_pin.sym} 1100 620 0 0 {name=l142 lab=ph2_dly1}
C {lab_pin.sym} 1140 650 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1140 620 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MP_ph2_dly3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l146 lab=ph2_dly2}
C {lab_pin.sym} 1280 530 0 1 {name=l147 lab=ph2_off}
C {lab_pin.sym} 1280 500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=MN_ph2_dly3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 590 0 1 {name=l149 lab=ph2_off}
C {lab_pin.sym} 1240 620 0 0 {name=l150 lab=ph2_dly2}
C {lab_pin.sym} 1280 650 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1280 620 0 1 {name=l152 lab=vss}
T {feedback from the ph2 pin, L = 0.7 sets the gap} 940 420 0 0 0.2 0.2 {}
T {gap 0.85 ns at ff_cold, 1.85 ns at ss_cold} 940 445 0 0 0.2 0.2 {}
