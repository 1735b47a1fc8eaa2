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
C {ipin.sym} -340 -250 0 0 {name=p6 lab=en}
C {opin.sym} -340 -220 0 0 {name=p7 lab=en_buf}
C {opin.sym} -340 -190 0 0 {name=p8 lab=en_n}
T {Non-overlapping two-phase clock, with a fallback ring while clk is stopped} -420 -480 0 0 0.2 0.2 {}
T {Written by scripts/clk_nov_schematic.py, edit that script and run it again} -420 -450 0 0 0.2 0.2 {}
T {Wide devices are nf=1 units, repeated by mult. Without ngbehavior=hsa, nf>1 bins by total W} -420 -160 0 0 0.2 0.2 {}
T {and pfet_01v8 at W=4, nf=4 gets a negative Vsat at ff_cold.} -420 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 0 0 0 {name=MP_en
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
C {lab_pin.sym} -1380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1420 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -1380 30 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} -1380 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 120 0 0 {name=MN_en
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
C {lab_pin.sym} -1380 90 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -1420 120 0 0 {name=l6 lab=en}
C {lab_pin.sym} -1380 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -1380 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1260 0 0 0 {name=MP_en_buf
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
C {lab_pin.sym} -1240 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -1280 0 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} -1240 30 0 1 {name=l11 lab=en_buf}
C {lab_pin.sym} -1240 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1260 120 0 0 {name=MN_en_buf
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
C {lab_pin.sym} -1240 90 0 1 {name=l13 lab=en_buf}
C {lab_pin.sym} -1280 120 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} -1240 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -1240 120 0 1 {name=l16 lab=vss}
T {en input and buffer, x1: en_n drives the clamps and en_buf the pull-ups of every leaf} -1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 400 0 0 {name=MP_gate_clk
W=0.42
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
C {lab_pin.sym} -1380 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -1420 400 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -1380 430 0 1 {name=l19 lab=clk_b}
C {lab_pin.sym} -1380 400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 520 0 0 {name=MN_gate_clk
W=0.42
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
C {lab_pin.sym} -1380 490 0 1 {name=l21 lab=clk_b}
C {lab_pin.sym} -1420 520 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -1380 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -1380 520 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1260 400 0 0 {name=MP_latch_in_a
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
C {lab_pin.sym} -1240 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -1280 400 0 0 {name=l26 lab=en_buf}
C {lab_pin.sym} -1240 430 0 1 {name=l27 lab=latch_in_p}
C {lab_pin.sym} -1240 400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1260 500 0 0 {name=MP_latch_in_b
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
C {lab_pin.sym} -1240 470 0 1 {name=l29 lab=latch_in_p}
C {lab_pin.sym} -1280 500 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -1240 530 0 1 {name=l31 lab=latch_x}
C {lab_pin.sym} -1240 500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1260 620 0 0 {name=MN_latch_in_b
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
C {lab_pin.sym} -1240 590 0 1 {name=l33 lab=latch_x}
C {lab_pin.sym} -1280 620 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} -1240 650 0 1 {name=l35 lab=latch_in_n}
C {lab_pin.sym} -1240 620 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1260 720 0 0 {name=MN_latch_in_a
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
C {lab_pin.sym} -1240 690 0 1 {name=l37 lab=latch_in_n}
C {lab_pin.sym} -1280 720 0 0 {name=l38 lab=en_buf}
C {lab_pin.sym} -1240 750 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -1240 720 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1120 400 0 0 {name=MP_latch_q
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
C {lab_pin.sym} -1100 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -1140 400 0 0 {name=l42 lab=latch_x}
C {lab_pin.sym} -1100 430 0 1 {name=l43 lab=latch_q}
C {lab_pin.sym} -1100 400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1120 520 0 0 {name=MN_latch_q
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
C {lab_pin.sym} -1100 490 0 1 {name=l45 lab=latch_q}
C {lab_pin.sym} -1140 520 0 0 {name=l46 lab=latch_x}
C {lab_pin.sym} -1100 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -1100 520 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -980 400 0 0 {name=MP_latch_hold_a
W=0.42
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
C {lab_pin.sym} -960 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -1000 400 0 0 {name=l50 lab=latch_q}
C {lab_pin.sym} -960 430 0 1 {name=l51 lab=latch_hold_p}
C {lab_pin.sym} -960 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -980 500 0 0 {name=MP_latch_hold_b
W=0.42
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
C {lab_pin.sym} -960 470 0 1 {name=l53 lab=latch_hold_p}
C {lab_pin.sym} -1000 500 0 0 {name=l54 lab=clk_b}
C {lab_pin.sym} -960 530 0 1 {name=l55 lab=latch_x}
C {lab_pin.sym} -960 500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -980 620 0 0 {name=MN_latch_hold_b
W=0.42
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
C {lab_pin.sym} -960 590 0 1 {name=l57 lab=latch_x}
C {lab_pin.sym} -1000 620 0 0 {name=l58 lab=clk}
C {lab_pin.sym} -960 650 0 1 {name=l59 lab=latch_hold_n}
C {lab_pin.sym} -960 620 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -980 720 0 0 {name=MN_latch_hold_a
W=0.42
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
C {lab_pin.sym} -960 690 0 1 {name=l61 lab=latch_hold_n}
C {lab_pin.sym} -1000 720 0 0 {name=l62 lab=latch_q}
C {lab_pin.sym} -960 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -960 720 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -840 400 0 0 {name=MP_gate_late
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
C {lab_pin.sym} -820 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -860 400 0 0 {name=l66 lab=clk}
C {lab_pin.sym} -820 430 0 1 {name=l67 lab=gclk_n}
C {lab_pin.sym} -820 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -700 400 0 0 {name=MP_gate_early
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
C {lab_pin.sym} -680 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -720 400 0 0 {name=l70 lab=latch_q}
C {lab_pin.sym} -680 430 0 1 {name=l71 lab=gclk_n}
C {lab_pin.sym} -680 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -840 520 0 0 {name=MN_gate_late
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
C {lab_pin.sym} -820 490 0 1 {name=l73 lab=gclk_n}
C {lab_pin.sym} -860 520 0 0 {name=l74 lab=clk}
C {lab_pin.sym} -820 550 0 1 {name=l75 lab=gate_stack}
C {lab_pin.sym} -820 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -840 620 0 0 {name=MN_gate_early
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
C {lab_pin.sym} -820 590 0 1 {name=l77 lab=gate_stack}
C {lab_pin.sym} -860 620 0 0 {name=l78 lab=latch_q}
C {lab_pin.sym} -820 650 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -820 620 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 400 0 0 {name=MP_gate_out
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
C {lab_pin.sym} -540 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -580 400 0 0 {name=l82 lab=gclk_n}
C {lab_pin.sym} -540 430 0 1 {name=l83 lab=gclk}
C {lab_pin.sym} -540 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 520 0 0 {name=MN_gate_out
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
C {lab_pin.sym} -540 490 0 1 {name=l85 lab=gclk}
C {lab_pin.sym} -580 520 0 0 {name=l86 lab=gclk_n}
C {lab_pin.sym} -540 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -540 520 0 1 {name=l88 lab=vss}
T {clock gate: the latch follows en_buf while clk is low and holds while it is high,} -1440 320 0 0 0.2 0.2 {}
T {clk_b is the only node that the running clock moves in shutdown; its inverter is the} -1440 345 0 0 0.2 0.2 {}
T {smallest device, because its switching charge is most of the shutdown current} -1440 370 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -180 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l90 lab=clock}
C {lab_pin.sym} -180 30 0 1 {name=l91 lab=clk_n}
C {lab_pin.sym} -180 0 0 1 {name=l92 lab=vdd}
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
C {lab_pin.sym} -180 90 0 1 {name=l93 lab=clk_n}
C {lab_pin.sym} -220 120 0 0 {name=l94 lab=clock}
C {lab_pin.sym} -180 150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l96 lab=vss}
T {clock inverter, x1} -240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1100 0 0 {name=MP_clk_in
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
C {lab_pin.sym} -180 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -220 1100 0 0 {name=l98 lab=gclk}
C {lab_pin.sym} -180 1130 0 1 {name=l99 lab=clk_in_n}
C {lab_pin.sym} -180 1100 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 1220 0 0 {name=MN_clk_in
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
C {lab_pin.sym} -180 1190 0 1 {name=l101 lab=clk_in_n}
C {lab_pin.sym} -220 1220 0 0 {name=l102 lab=gclk}
C {lab_pin.sym} -180 1250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -180 1220 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP_low_timer
W=0.6
L=20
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
C {lab_pin.sym} 20 1070 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l106 lab=en_n}
C {lab_pin.sym} 20 1130 0 1 {name=l107 lab=low_timer}
C {lab_pin.sym} 20 1100 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MN_low_timer_reset
W=0.42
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
C {lab_pin.sym} 20 1190 0 1 {name=l109 lab=low_timer}
C {lab_pin.sym} -20 1220 0 0 {name=l110 lab=gclk}
C {lab_pin.sym} 20 1250 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN_low_timer_off
W=0.42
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
C {lab_pin.sym} 20 1290 0 1 {name=l113 lab=low_timer}
C {lab_pin.sym} -20 1320 0 0 {name=l114 lab=en_n}
C {lab_pin.sym} 20 1350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 1100 0 0 {name=MC_low_timer
W=8
L=8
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
C {lab_pin.sym} 160 1070 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l118 lab=low_timer}
C {lab_pin.sym} 160 1130 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 160 1100 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MP_high_timer
W=0.6
L=20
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
C {lab_pin.sym} 320 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l122 lab=en_n}
C {lab_pin.sym} 320 1130 0 1 {name=l123 lab=high_timer}
C {lab_pin.sym} 320 1100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1220 0 0 {name=MN_high_timer_reset
W=0.42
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
C {lab_pin.sym} 320 1190 0 1 {name=l125 lab=high_timer}
C {lab_pin.sym} 280 1220 0 0 {name=l126 lab=clk_in_n}
C {lab_pin.sym} 320 1250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 1220 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MN_high_timer_off
W=0.42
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
C {lab_pin.sym} 320 1290 0 1 {name=l129 lab=high_timer}
C {lab_pin.sym} 280 1320 0 0 {name=l130 lab=en_n}
C {lab_pin.sym} 320 1350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 1100 0 0 {name=MC_high_timer
W=8
L=8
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
C {lab_pin.sym} 460 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l134 lab=high_timer}
C {lab_pin.sym} 460 1130 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 460 1100 0 1 {name=l136 lab=vdd}
T {clock-loss timers: 0.6/20 pull-up into an 8/8 pfet gate, reset by each level of gclk} -240 1020 0 0 0.2 0.2 {}
T {they trip 0.27 to 0.68 us after clk stops (clk_loss_tb), far beyond the 25 ns of a running half period} -240 995 0 0 0.2 0.2 {}
T {in shutdown the pull-ups are off and each timer is held at vss, so the ring stays stopped} -240 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MP_lost_a
W=0.42
L=1.0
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
C {lab_pin.sym} 620 1070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l138 lab=low_timer}
C {lab_pin.sym} 620 1130 0 1 {name=l139 lab=lost_stack}
C {lab_pin.sym} 620 1100 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP_lost_b
W=0.42
L=1.0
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
C {lab_pin.sym} 620 1170 0 1 {name=l141 lab=lost_stack}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=high_timer}
C {lab_pin.sym} 620 1230 0 1 {name=l143 lab=clock_ok}
C {lab_pin.sym} 620 1200 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=MN_lost_a
W=0.42
L=1.0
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
C {lab_pin.sym} 620 1290 0 1 {name=l145 lab=clock_ok}
C {lab_pin.sym} 580 1320 0 0 {name=l146 lab=low_timer}
C {lab_pin.sym} 620 1350 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 1320 0 0 {name=MN_lost_b
W=0.42
L=1.0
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
C {lab_pin.sym} 760 1290 0 1 {name=l149 lab=clock_ok}
C {lab_pin.sym} 720 1320 0 0 {name=l150 lab=high_timer}
C {lab_pin.sym} 760 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 760 1320 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1100 0 0 {name=MP_lost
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
C {lab_pin.sym} 760 1070 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 720 1100 0 0 {name=l154 lab=clock_ok}
C {lab_pin.sym} 760 1130 0 1 {name=l155 lab=clock_lost}
C {lab_pin.sym} 760 1100 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1220 0 0 {name=MN_lost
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
C {lab_pin.sym} 760 1190 0 1 {name=l157 lab=clock_lost}
C {lab_pin.sym} 720 1220 0 0 {name=l158 lab=clock_ok}
C {lab_pin.sym} 760 1250 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 760 1220 0 1 {name=l160 lab=vss}
T {clock_ok falls when either timer trips, L = 1 for the slow timer edge} 560 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP_ring_late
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
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=ring4}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=ring0}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 1600 0 0 {name=MP_ring_early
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
C {lab_pin.sym} 160 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l166 lab=clock_lost}
C {lab_pin.sym} 160 1630 0 1 {name=l167 lab=ring0}
C {lab_pin.sym} 160 1600 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=MN_ring_late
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
C {lab_pin.sym} 20 1690 0 1 {name=l169 lab=ring0}
C {lab_pin.sym} -20 1720 0 0 {name=l170 lab=ring4}
C {lab_pin.sym} 20 1750 0 1 {name=l171 lab=ring_stack}
C {lab_pin.sym} 20 1720 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN_ring_early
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
C {lab_pin.sym} 20 1790 0 1 {name=l173 lab=ring_stack}
C {lab_pin.sym} -20 1820 0 0 {name=l174 lab=clock_lost}
C {lab_pin.sym} 20 1850 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1600 0 0 {name=MP_ring1
W=0.42
L=6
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
C {lab_pin.sym} 360 1570 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l178 lab=ring0}
C {lab_pin.sym} 360 1630 0 1 {name=l179 lab=ring1}
C {lab_pin.sym} 360 1600 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1720 0 0 {name=MN_ring1
W=0.42
L=6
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
C {lab_pin.sym} 360 1690 0 1 {name=l181 lab=ring1}
C {lab_pin.sym} 320 1720 0 0 {name=l182 lab=ring0}
C {lab_pin.sym} 360 1750 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 360 1720 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1600 0 0 {name=MP_ring2
W=0.42
L=6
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
C {lab_pin.sym} 500 1570 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 460 1600 0 0 {name=l186 lab=ring1}
C {lab_pin.sym} 500 1630 0 1 {name=l187 lab=ring2}
C {lab_pin.sym} 500 1600 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1720 0 0 {name=MN_ring2
W=0.42
L=6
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
C {lab_pin.sym} 500 1690 0 1 {name=l189 lab=ring2}
C {lab_pin.sym} 460 1720 0 0 {name=l190 lab=ring1}
C {lab_pin.sym} 500 1750 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 500 1720 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1600 0 0 {name=MP_ring3
W=0.42
L=6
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
C {lab_pin.sym} 640 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 600 1600 0 0 {name=l194 lab=ring2}
C {lab_pin.sym} 640 1630 0 1 {name=l195 lab=ring3}
C {lab_pin.sym} 640 1600 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1720 0 0 {name=MN_ring3
W=0.42
L=6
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
C {lab_pin.sym} 640 1690 0 1 {name=l197 lab=ring3}
C {lab_pin.sym} 600 1720 0 0 {name=l198 lab=ring2}
C {lab_pin.sym} 640 1750 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 640 1720 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 1600 0 0 {name=MP_ring4
W=0.42
L=6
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
C {lab_pin.sym} 780 1570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 740 1600 0 0 {name=l202 lab=ring3}
C {lab_pin.sym} 780 1630 0 1 {name=l203 lab=ring4}
C {lab_pin.sym} 780 1600 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 1720 0 0 {name=MN_ring4
W=0.42
L=6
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
C {lab_pin.sym} 780 1690 0 1 {name=l205 lab=ring4}
C {lab_pin.sym} 740 1720 0 0 {name=l206 lab=ring3}
C {lab_pin.sym} 780 1750 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 780 1720 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MP_ring_out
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
C {lab_pin.sym} 920 1570 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l210 lab=ring4}
C {lab_pin.sym} 920 1630 0 1 {name=l211 lab=backup}
C {lab_pin.sym} 920 1600 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1720 0 0 {name=MN_ring_out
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
C {lab_pin.sym} 920 1690 0 1 {name=l213 lab=backup}
C {lab_pin.sym} 880 1720 0 0 {name=l214 lab=ring4}
C {lab_pin.sym} 920 1750 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 920 1720 0 1 {name=l216 lab=vss}
T {fallback ring, enabled by clock_lost: L = 6 gives 5.7 MHz at ss_hot to 14.5 MHz at ff_cold,} -40 1520 0 0 0.2 0.2 {}
T {under fck at every corner, so the held current stays below its running value} -40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MP_pass_clk_late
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
C {lab_pin.sym} 20 2070 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l218 lab=gclk}
C {lab_pin.sym} 20 2130 0 1 {name=l219 lab=pass_clk}
C {lab_pin.sym} 20 2100 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 2100 0 0 {name=MP_pass_clk_early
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
C {lab_pin.sym} 160 2070 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 120 2100 0 0 {name=l222 lab=clock_ok}
C {lab_pin.sym} 160 2130 0 1 {name=l223 lab=pass_clk}
C {lab_pin.sym} 160 2100 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=MN_pass_clk_late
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
C {lab_pin.sym} 20 2190 0 1 {name=l225 lab=pass_clk}
C {lab_pin.sym} -20 2220 0 0 {name=l226 lab=gclk}
C {lab_pin.sym} 20 2250 0 1 {name=l227 lab=pass_clk_stack}
C {lab_pin.sym} 20 2220 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MN_pass_clk_early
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
C {lab_pin.sym} 20 2290 0 1 {name=l229 lab=pass_clk_stack}
C {lab_pin.sym} -20 2320 0 0 {name=l230 lab=clock_ok}
C {lab_pin.sym} 20 2350 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 2320 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 2100 0 0 {name=MP_pass_backup_late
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
C {lab_pin.sym} 360 2070 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 320 2100 0 0 {name=l234 lab=backup}
C {lab_pin.sym} 360 2130 0 1 {name=l235 lab=pass_backup}
C {lab_pin.sym} 360 2100 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 2100 0 0 {name=MP_pass_backup_early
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
C {lab_pin.sym} 500 2070 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 460 2100 0 0 {name=l238 lab=clock_lost}
C {lab_pin.sym} 500 2130 0 1 {name=l239 lab=pass_backup}
C {lab_pin.sym} 500 2100 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2220 0 0 {name=MN_pass_backup_late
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
C {lab_pin.sym} 360 2190 0 1 {name=l241 lab=pass_backup}
C {lab_pin.sym} 320 2220 0 0 {name=l242 lab=backup}
C {lab_pin.sym} 360 2250 0 1 {name=l243 lab=pass_backup_stack}
C {lab_pin.sym} 360 2220 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2320 0 0 {name=MN_pass_backup_early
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
C {lab_pin.sym} 360 2290 0 1 {name=l245 lab=pass_backup_stack}
C {lab_pin.sym} 320 2320 0 0 {name=l246 lab=clock_lost}
C {lab_pin.sym} 360 2350 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 360 2320 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 2100 0 0 {name=MP_select_late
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
C {lab_pin.sym} 700 2070 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 660 2100 0 0 {name=l250 lab=pass_clk}
C {lab_pin.sym} 700 2130 0 1 {name=l251 lab=clock}
C {lab_pin.sym} 700 2100 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 2100 0 0 {name=MP_select_early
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
C {lab_pin.sym} 840 2070 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 800 2100 0 0 {name=l254 lab=pass_backup}
C {lab_pin.sym} 840 2130 0 1 {name=l255 lab=clock}
C {lab_pin.sym} 840 2100 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 2220 0 0 {name=MN_select_late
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
C {lab_pin.sym} 700 2190 0 1 {name=l257 lab=clock}
C {lab_pin.sym} 660 2220 0 0 {name=l258 lab=pass_clk}
C {lab_pin.sym} 700 2250 0 1 {name=l259 lab=select_stack}
C {lab_pin.sym} 700 2220 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 2320 0 0 {name=MN_select_early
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
C {lab_pin.sym} 700 2290 0 1 {name=l261 lab=select_stack}
C {lab_pin.sym} 660 2320 0 0 {name=l262 lab=pass_backup}
C {lab_pin.sym} 700 2350 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 700 2320 0 1 {name=l264 lab=vss}
T {clock is gclk while it runs and the ring while it is lost; a runt edge at the change} -40 2020 0 0 0.2 0.2 {}
T {cannot overlap the phases, because each phase waits for the other one's feedback} -40 2045 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l266 lab=ph2_off}
C {lab_pin.sym} 20 30 0 1 {name=l267 lab=ph1_n}
C {lab_pin.sym} 20 0 0 1 {name=l268 lab=vdd}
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
C {lab_pin.sym} 160 -30 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l270 lab=clock}
C {lab_pin.sym} 160 30 0 1 {name=l271 lab=ph1_n}
C {lab_pin.sym} 160 0 0 1 {name=l272 lab=vdd}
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
C {lab_pin.sym} 20 90 0 1 {name=l273 lab=ph1_n}
C {lab_pin.sym} -20 120 0 0 {name=l274 lab=ph2_off}
C {lab_pin.sym} 20 150 0 1 {name=l275 lab=ph1_stack}
C {lab_pin.sym} 20 120 0 1 {name=l276 lab=vss}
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
C {lab_pin.sym} 20 190 0 1 {name=l277 lab=ph1_stack}
C {lab_pin.sym} -20 220 0 0 {name=l278 lab=clock}
C {lab_pin.sym} 20 250 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l280 lab=vss}
T {ph1 gate: NAND2 x1, enabled once ph2 is off} -40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP_ph1_drv
W=1.0
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l282 lab=ph1_n}
C {lab_pin.sym} 360 30 0 1 {name=l283 lab=ph1}
C {lab_pin.sym} 360 0 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=MN_ph1_drv
W=0.65
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 90 0 1 {name=l285 lab=ph1}
C {lab_pin.sym} 320 120 0 0 {name=l286 lab=ph1_n}
C {lab_pin.sym} 360 150 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 360 120 0 1 {name=l288 lab=vss}
T {ph1 driver: four x1 units (mult), edges under 0.45 ns into 80 fF} 300 -80 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1000 -30 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l290 lab=ph1}
C {lab_pin.sym} 1000 30 0 1 {name=l291 lab=ph1_dly1}
C {lab_pin.sym} 1000 0 0 1 {name=l292 lab=vdd}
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
C {lab_pin.sym} 1000 90 0 1 {name=l293 lab=ph1_dly1}
C {lab_pin.sym} 960 120 0 0 {name=l294 lab=ph1}
C {lab_pin.sym} 1000 150 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1000 120 0 1 {name=l296 lab=vss}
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
C {lab_pin.sym} 1140 -30 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l298 lab=ph1_dly1}
C {lab_pin.sym} 1140 30 0 1 {name=l299 lab=ph1_dly2}
C {lab_pin.sym} 1140 0 0 1 {name=l300 lab=vdd}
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
C {lab_pin.sym} 1140 90 0 1 {name=l301 lab=ph1_dly2}
C {lab_pin.sym} 1100 120 0 0 {name=l302 lab=ph1_dly1}
C {lab_pin.sym} 1140 150 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1140 120 0 1 {name=l304 lab=vss}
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
C {lab_pin.sym} 1280 -30 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l306 lab=ph1_dly2}
C {lab_pin.sym} 1280 30 0 1 {name=l307 lab=ph1_off}
C {lab_pin.sym} 1280 0 0 1 {name=l308 lab=vdd}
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
C {lab_pin.sym} 1280 90 0 1 {name=l309 lab=ph1_off}
C {lab_pin.sym} 1240 120 0 0 {name=l310 lab=ph1_dly2}
C {lab_pin.sym} 1280 150 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l312 lab=vss}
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
C {lab_pin.sym} 20 470 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l314 lab=ph1_off}
C {lab_pin.sym} 20 530 0 1 {name=l315 lab=ph2_n}
C {lab_pin.sym} 20 500 0 1 {name=l316 lab=vdd}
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
C {lab_pin.sym} 160 470 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 120 500 0 0 {name=l318 lab=clk_n}
C {lab_pin.sym} 160 530 0 1 {name=l319 lab=ph2_n}
C {lab_pin.sym} 160 500 0 1 {name=l320 lab=vdd}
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
C {lab_pin.sym} 20 590 0 1 {name=l321 lab=ph2_n}
C {lab_pin.sym} -20 620 0 0 {name=l322 lab=ph1_off}
C {lab_pin.sym} 20 650 0 1 {name=l323 lab=ph2_stack}
C {lab_pin.sym} 20 620 0 1 {name=l324 lab=vss}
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
C {lab_pin.sym} 20 690 0 1 {name=l325 lab=ph2_stack}
C {lab_pin.sym} -20 720 0 0 {name=l326 lab=clk_n}
C {lab_pin.sym} 20 750 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l328 lab=vss}
T {ph2 gate: NAND2 x1, enabled once ph1 is off} -40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=MP_ph2_drv
W=1.0
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 470 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l330 lab=ph2_n}
C {lab_pin.sym} 360 530 0 1 {name=l331 lab=ph2}
C {lab_pin.sym} 360 500 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 620 0 0 {name=MN_ph2_drv
W=0.65
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 590 0 1 {name=l333 lab=ph2}
C {lab_pin.sym} 320 620 0 0 {name=l334 lab=ph2_n}
C {lab_pin.sym} 360 650 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l336 lab=vss}
T {ph2 driver: four x1 units (mult), edges under 0.45 ns into 80 fF} 300 420 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1000 470 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l338 lab=ph2}
C {lab_pin.sym} 1000 530 0 1 {name=l339 lab=ph2_dly1}
C {lab_pin.sym} 1000 500 0 1 {name=l340 lab=vdd}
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
C {lab_pin.sym} 1000 590 0 1 {name=l341 lab=ph2_dly1}
C {lab_pin.sym} 960 620 0 0 {name=l342 lab=ph2}
C {lab_pin.sym} 1000 650 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l344 lab=vss}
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
C {lab_pin.sym} 1140 470 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 1100 500 0 0 {name=l346 lab=ph2_dly1}
C {lab_pin.sym} 1140 530 0 1 {name=l347 lab=ph2_dly2}
C {lab_pin.sym} 1140 500 0 1 {name=l348 lab=vdd}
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
C {lab_pin.sym} 1140 590 0 1 {name=l349 lab=ph2_dly2}
C {lab_pin.sym} 1100 620 0 0 {name=l350 lab=ph2_dly1}
C {lab_pin.sym} 1140 650 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1140 620 0 1 {name=l352 lab=vss}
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
C {lab_pin.sym} 1280 470 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l354 lab=ph2_dly2}
C {lab_pin.sym} 1280 530 0 1 {name=l355 lab=ph2_off}
C {lab_pin.sym} 1280 500 0 1 {name=l356 lab=vdd}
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
C {lab_pin.sym} 1280 590 0 1 {name=l357 lab=ph2_off}
C {lab_pin.sym} 1240 620 0 0 {name=l358 lab=ph2_dly2}
C {lab_pin.sym} 1280 650 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1280 620 0 1 {name=l360 lab=vss}
T {feedback from the ph2 pin, L = 0.7 sets the gap} 940 420 0 0 0.2 0.2 {}
T {gap 0.85 ns at ff_cold, 1.85 ns at ss_cold} 940 445 0 0 0.2 0.2 {}
