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
T {Non-overlapping two-phase clock, with a fallback ring while clk is stopped} -420 -480 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=clock}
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
C {lab_pin.sym} -220 120 0 0 {name=l6 lab=clock}
C {lab_pin.sym} -180 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l8 lab=vss}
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
C {lab_pin.sym} -180 1070 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -220 1100 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -180 1130 0 1 {name=l11 lab=clk_in_n}
C {lab_pin.sym} -180 1100 0 1 {name=l12 lab=vdd}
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
C {lab_pin.sym} -180 1190 0 1 {name=l13 lab=clk_in_n}
C {lab_pin.sym} -220 1220 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -180 1250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 1220 0 1 {name=l16 lab=vss}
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
C {lab_pin.sym} 20 1070 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l19 lab=low_timer}
C {lab_pin.sym} 20 1100 0 1 {name=l20 lab=vdd}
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
C {lab_pin.sym} 20 1190 0 1 {name=l21 lab=low_timer}
C {lab_pin.sym} -20 1220 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 1250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l24 lab=vss}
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
C {lab_pin.sym} 160 1070 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l26 lab=low_timer}
C {lab_pin.sym} 160 1130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 160 1100 0 1 {name=l28 lab=vdd}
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
C {lab_pin.sym} 320 1070 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 1130 0 1 {name=l31 lab=high_timer}
C {lab_pin.sym} 320 1100 0 1 {name=l32 lab=vdd}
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
C {lab_pin.sym} 320 1190 0 1 {name=l33 lab=high_timer}
C {lab_pin.sym} 280 1220 0 0 {name=l34 lab=clk_in_n}
C {lab_pin.sym} 320 1250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 1220 0 1 {name=l36 lab=vss}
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
C {lab_pin.sym} 460 1070 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l38 lab=high_timer}
C {lab_pin.sym} 460 1130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 460 1100 0 1 {name=l40 lab=vdd}
T {clock-loss timers: 0.6/20 pull-up into an 8/8 pfet gate, reset by each level of clk} -240 1020 0 0 0.2 0.2 {}
T {they trip 0.27 to 0.68 us after clk stops (clk_loss_tb), far beyond the 25 ns of a running half period} -240 995 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 620 1070 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l42 lab=low_timer}
C {lab_pin.sym} 620 1130 0 1 {name=l43 lab=lost_stack}
C {lab_pin.sym} 620 1100 0 1 {name=l44 lab=vdd}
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
C {lab_pin.sym} 620 1170 0 1 {name=l45 lab=lost_stack}
C {lab_pin.sym} 580 1200 0 0 {name=l46 lab=high_timer}
C {lab_pin.sym} 620 1230 0 1 {name=l47 lab=clock_ok}
C {lab_pin.sym} 620 1200 0 1 {name=l48 lab=vdd}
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
C {lab_pin.sym} 620 1290 0 1 {name=l49 lab=clock_ok}
C {lab_pin.sym} 580 1320 0 0 {name=l50 lab=low_timer}
C {lab_pin.sym} 620 1350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l52 lab=vss}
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
C {lab_pin.sym} 760 1290 0 1 {name=l53 lab=clock_ok}
C {lab_pin.sym} 720 1320 0 0 {name=l54 lab=high_timer}
C {lab_pin.sym} 760 1350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 760 1320 0 1 {name=l56 lab=vss}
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
C {lab_pin.sym} 760 1070 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 720 1100 0 0 {name=l58 lab=clock_ok}
C {lab_pin.sym} 760 1130 0 1 {name=l59 lab=clock_lost}
C {lab_pin.sym} 760 1100 0 1 {name=l60 lab=vdd}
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
C {lab_pin.sym} 760 1190 0 1 {name=l61 lab=clock_lost}
C {lab_pin.sym} 720 1220 0 0 {name=l62 lab=clock_ok}
C {lab_pin.sym} 760 1250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 760 1220 0 1 {name=l64 lab=vss}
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
C {lab_pin.sym} 20 1570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=ring4}
C {lab_pin.sym} 20 1630 0 1 {name=l67 lab=ring0}
C {lab_pin.sym} 20 1600 0 1 {name=l68 lab=vdd}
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
C {lab_pin.sym} 160 1570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l70 lab=clock_lost}
C {lab_pin.sym} 160 1630 0 1 {name=l71 lab=ring0}
C {lab_pin.sym} 160 1600 0 1 {name=l72 lab=vdd}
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
C {lab_pin.sym} 20 1690 0 1 {name=l73 lab=ring0}
C {lab_pin.sym} -20 1720 0 0 {name=l74 lab=ring4}
C {lab_pin.sym} 20 1750 0 1 {name=l75 lab=ring_stack}
C {lab_pin.sym} 20 1720 0 1 {name=l76 lab=vss}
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
C {lab_pin.sym} 20 1790 0 1 {name=l77 lab=ring_stack}
C {lab_pin.sym} -20 1820 0 0 {name=l78 lab=clock_lost}
C {lab_pin.sym} 20 1850 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l80 lab=vss}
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
C {lab_pin.sym} 360 1570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l82 lab=ring0}
C {lab_pin.sym} 360 1630 0 1 {name=l83 lab=ring1}
C {lab_pin.sym} 360 1600 0 1 {name=l84 lab=vdd}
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
C {lab_pin.sym} 360 1690 0 1 {name=l85 lab=ring1}
C {lab_pin.sym} 320 1720 0 0 {name=l86 lab=ring0}
C {lab_pin.sym} 360 1750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 360 1720 0 1 {name=l88 lab=vss}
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
C {lab_pin.sym} 500 1570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 460 1600 0 0 {name=l90 lab=ring1}
C {lab_pin.sym} 500 1630 0 1 {name=l91 lab=ring2}
C {lab_pin.sym} 500 1600 0 1 {name=l92 lab=vdd}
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
C {lab_pin.sym} 500 1690 0 1 {name=l93 lab=ring2}
C {lab_pin.sym} 460 1720 0 0 {name=l94 lab=ring1}
C {lab_pin.sym} 500 1750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 500 1720 0 1 {name=l96 lab=vss}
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
C {lab_pin.sym} 640 1570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 600 1600 0 0 {name=l98 lab=ring2}
C {lab_pin.sym} 640 1630 0 1 {name=l99 lab=ring3}
C {lab_pin.sym} 640 1600 0 1 {name=l100 lab=vdd}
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
C {lab_pin.sym} 640 1690 0 1 {name=l101 lab=ring3}
C {lab_pin.sym} 600 1720 0 0 {name=l102 lab=ring2}
C {lab_pin.sym} 640 1750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 1720 0 1 {name=l104 lab=vss}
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
C {lab_pin.sym} 780 1570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 740 1600 0 0 {name=l106 lab=ring3}
C {lab_pin.sym} 780 1630 0 1 {name=l107 lab=ring4}
C {lab_pin.sym} 780 1600 0 1 {name=l108 lab=vdd}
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
C {lab_pin.sym} 780 1690 0 1 {name=l109 lab=ring4}
C {lab_pin.sym} 740 1720 0 0 {name=l110 lab=ring3}
C {lab_pin.sym} 780 1750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 780 1720 0 1 {name=l112 lab=vss}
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
C {lab_pin.sym} 920 1570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l114 lab=ring4}
C {lab_pin.sym} 920 1630 0 1 {name=l115 lab=backup}
C {lab_pin.sym} 920 1600 0 1 {name=l116 lab=vdd}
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
C {lab_pin.sym} 920 1690 0 1 {name=l117 lab=backup}
C {lab_pin.sym} 880 1720 0 0 {name=l118 lab=ring4}
C {lab_pin.sym} 920 1750 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1720 0 1 {name=l120 lab=vss}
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
C {lab_pin.sym} 20 2070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 2130 0 1 {name=l123 lab=pass_clk}
C {lab_pin.sym} 20 2100 0 1 {name=l124 lab=vdd}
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
C {lab_pin.sym} 160 2070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 120 2100 0 0 {name=l126 lab=clock_ok}
C {lab_pin.sym} 160 2130 0 1 {name=l127 lab=pass_clk}
C {lab_pin.sym} 160 2100 0 1 {name=l128 lab=vdd}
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
C {lab_pin.sym} 20 2190 0 1 {name=l129 lab=pass_clk}
C {lab_pin.sym} -20 2220 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 20 2250 0 1 {name=l131 lab=pass_clk_stack}
C {lab_pin.sym} 20 2220 0 1 {name=l132 lab=vss}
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
C {lab_pin.sym} 20 2290 0 1 {name=l133 lab=pass_clk_stack}
C {lab_pin.sym} -20 2320 0 0 {name=l134 lab=clock_ok}
C {lab_pin.sym} 20 2350 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 2320 0 1 {name=l136 lab=vss}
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
C {lab_pin.sym} 360 2070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 320 2100 0 0 {name=l138 lab=backup}
C {lab_pin.sym} 360 2130 0 1 {name=l139 lab=pass_backup}
C {lab_pin.sym} 360 2100 0 1 {name=l140 lab=vdd}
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
C {lab_pin.sym} 500 2070 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 460 2100 0 0 {name=l142 lab=clock_lost}
C {lab_pin.sym} 500 2130 0 1 {name=l143 lab=pass_backup}
C {lab_pin.sym} 500 2100 0 1 {name=l144 lab=vdd}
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
C {lab_pin.sym} 360 2190 0 1 {name=l145 lab=pass_backup}
C {lab_pin.sym} 320 2220 0 0 {name=l146 lab=backup}
C {lab_pin.sym} 360 2250 0 1 {name=l147 lab=pass_backup_stack}
C {lab_pin.sym} 360 2220 0 1 {name=l148 lab=vss}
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
C {lab_pin.sym} 360 2290 0 1 {name=l149 lab=pass_backup_stack}
C {lab_pin.sym} 320 2320 0 0 {name=l150 lab=clock_lost}
C {lab_pin.sym} 360 2350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 360 2320 0 1 {name=l152 lab=vss}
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
C {lab_pin.sym} 700 2070 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 660 2100 0 0 {name=l154 lab=pass_clk}
C {lab_pin.sym} 700 2130 0 1 {name=l155 lab=clock}
C {lab_pin.sym} 700 2100 0 1 {name=l156 lab=vdd}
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
C {lab_pin.sym} 840 2070 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 800 2100 0 0 {name=l158 lab=pass_backup}
C {lab_pin.sym} 840 2130 0 1 {name=l159 lab=clock}
C {lab_pin.sym} 840 2100 0 1 {name=l160 lab=vdd}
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
C {lab_pin.sym} 700 2190 0 1 {name=l161 lab=clock}
C {lab_pin.sym} 660 2220 0 0 {name=l162 lab=pass_clk}
C {lab_pin.sym} 700 2250 0 1 {name=l163 lab=select_stack}
C {lab_pin.sym} 700 2220 0 1 {name=l164 lab=vss}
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
C {lab_pin.sym} 700 2290 0 1 {name=l165 lab=select_stack}
C {lab_pin.sym} 660 2320 0 0 {name=l166 lab=pass_backup}
C {lab_pin.sym} 700 2350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 700 2320 0 1 {name=l168 lab=vss}
T {clock is clk while it runs and the ring while it is lost; a runt edge at the change} -40 2020 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l170 lab=ph2_off}
C {lab_pin.sym} 20 30 0 1 {name=l171 lab=ph1_n}
C {lab_pin.sym} 20 0 0 1 {name=l172 lab=vdd}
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
C {lab_pin.sym} 160 -30 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l174 lab=clock}
C {lab_pin.sym} 160 30 0 1 {name=l175 lab=ph1_n}
C {lab_pin.sym} 160 0 0 1 {name=l176 lab=vdd}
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
C {lab_pin.sym} 20 90 0 1 {name=l177 lab=ph1_n}
C {lab_pin.sym} -20 120 0 0 {name=l178 lab=ph2_off}
C {lab_pin.sym} 20 150 0 1 {name=l179 lab=ph1_stack}
C {lab_pin.sym} 20 120 0 1 {name=l180 lab=vss}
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
C {lab_pin.sym} 20 190 0 1 {name=l181 lab=ph1_stack}
C {lab_pin.sym} -20 220 0 0 {name=l182 lab=clock}
C {lab_pin.sym} 20 250 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l184 lab=vss}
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
C {lab_pin.sym} 360 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l186 lab=ph1_n}
C {lab_pin.sym} 360 30 0 1 {name=l187 lab=ph1}
C {lab_pin.sym} 360 0 0 1 {name=l188 lab=vdd}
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
C {lab_pin.sym} 360 90 0 1 {name=l189 lab=ph1}
C {lab_pin.sym} 320 120 0 0 {name=l190 lab=ph1_n}
C {lab_pin.sym} 360 150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 360 120 0 1 {name=l192 lab=vss}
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
C {lab_pin.sym} 500 -30 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l194 lab=ph1_n}
C {lab_pin.sym} 500 30 0 1 {name=l195 lab=ph1}
C {lab_pin.sym} 500 0 0 1 {name=l196 lab=vdd}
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
C {lab_pin.sym} 500 90 0 1 {name=l197 lab=ph1}
C {lab_pin.sym} 460 120 0 0 {name=l198 lab=ph1_n}
C {lab_pin.sym} 500 150 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l200 lab=vss}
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
C {lab_pin.sym} 640 -30 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l202 lab=ph1_n}
C {lab_pin.sym} 640 30 0 1 {name=l203 lab=ph1}
C {lab_pin.sym} 640 0 0 1 {name=l204 lab=vdd}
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
C {lab_pin.sym} 640 90 0 1 {name=l205 lab=ph1}
C {lab_pin.sym} 600 120 0 0 {name=l206 lab=ph1_n}
C {lab_pin.sym} 640 150 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l208 lab=vss}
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
C {lab_pin.sym} 780 -30 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l210 lab=ph1_n}
C {lab_pin.sym} 780 30 0 1 {name=l211 lab=ph1}
C {lab_pin.sym} 780 0 0 1 {name=l212 lab=vdd}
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
C {lab_pin.sym} 780 90 0 1 {name=l213 lab=ph1}
C {lab_pin.sym} 740 120 0 0 {name=l214 lab=ph1_n}
C {lab_pin.sym} 780 150 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 780 120 0 1 {name=l216 lab=vss}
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
C {lab_pin.sym} 1000 -30 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l218 lab=ph1}
C {lab_pin.sym} 1000 30 0 1 {name=l219 lab=ph1_dly1}
C {lab_pin.sym} 1000 0 0 1 {name=l220 lab=vdd}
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
C {lab_pin.sym} 1000 90 0 1 {name=l221 lab=ph1_dly1}
C {lab_pin.sym} 960 120 0 0 {name=l222 lab=ph1}
C {lab_pin.sym} 1000 150 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1000 120 0 1 {name=l224 lab=vss}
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
C {lab_pin.sym} 1140 -30 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l226 lab=ph1_dly1}
C {lab_pin.sym} 1140 30 0 1 {name=l227 lab=ph1_dly2}
C {lab_pin.sym} 1140 0 0 1 {name=l228 lab=vdd}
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
C {lab_pin.sym} 1140 90 0 1 {name=l229 lab=ph1_dly2}
C {lab_pin.sym} 1100 120 0 0 {name=l230 lab=ph1_dly1}
C {lab_pin.sym} 1140 150 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1140 120 0 1 {name=l232 lab=vss}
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
C {lab_pin.sym} 1280 -30 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l234 lab=ph1_dly2}
C {lab_pin.sym} 1280 30 0 1 {name=l235 lab=ph1_off}
C {lab_pin.sym} 1280 0 0 1 {name=l236 lab=vdd}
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
C {lab_pin.sym} 1280 90 0 1 {name=l237 lab=ph1_off}
C {lab_pin.sym} 1240 120 0 0 {name=l238 lab=ph1_dly2}
C {lab_pin.sym} 1280 150 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l240 lab=vss}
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
C {lab_pin.sym} 20 470 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l242 lab=ph1_off}
C {lab_pin.sym} 20 530 0 1 {name=l243 lab=ph2_n}
C {lab_pin.sym} 20 500 0 1 {name=l244 lab=vdd}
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
C {lab_pin.sym} 160 470 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 120 500 0 0 {name=l246 lab=clk_n}
C {lab_pin.sym} 160 530 0 1 {name=l247 lab=ph2_n}
C {lab_pin.sym} 160 500 0 1 {name=l248 lab=vdd}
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
C {lab_pin.sym} 20 590 0 1 {name=l249 lab=ph2_n}
C {lab_pin.sym} -20 620 0 0 {name=l250 lab=ph1_off}
C {lab_pin.sym} 20 650 0 1 {name=l251 lab=ph2_stack}
C {lab_pin.sym} 20 620 0 1 {name=l252 lab=vss}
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
C {lab_pin.sym} 20 690 0 1 {name=l253 lab=ph2_stack}
C {lab_pin.sym} -20 720 0 0 {name=l254 lab=clk_n}
C {lab_pin.sym} 20 750 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l256 lab=vss}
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
C {lab_pin.sym} 360 470 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l258 lab=ph2_n}
C {lab_pin.sym} 360 530 0 1 {name=l259 lab=ph2}
C {lab_pin.sym} 360 500 0 1 {name=l260 lab=vdd}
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
C {lab_pin.sym} 360 590 0 1 {name=l261 lab=ph2}
C {lab_pin.sym} 320 620 0 0 {name=l262 lab=ph2_n}
C {lab_pin.sym} 360 650 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l264 lab=vss}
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
C {lab_pin.sym} 500 470 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 460 500 0 0 {name=l266 lab=ph2_n}
C {lab_pin.sym} 500 530 0 1 {name=l267 lab=ph2}
C {lab_pin.sym} 500 500 0 1 {name=l268 lab=vdd}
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
C {lab_pin.sym} 500 590 0 1 {name=l269 lab=ph2}
C {lab_pin.sym} 460 620 0 0 {name=l270 lab=ph2_n}
C {lab_pin.sym} 500 650 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 500 620 0 1 {name=l272 lab=vss}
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
C {lab_pin.sym} 640 470 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l274 lab=ph2_n}
C {lab_pin.sym} 640 530 0 1 {name=l275 lab=ph2}
C {lab_pin.sym} 640 500 0 1 {name=l276 lab=vdd}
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
C {lab_pin.sym} 640 590 0 1 {name=l277 lab=ph2}
C {lab_pin.sym} 600 620 0 0 {name=l278 lab=ph2_n}
C {lab_pin.sym} 640 650 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 640 620 0 1 {name=l280 lab=vss}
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
C {lab_pin.sym} 780 470 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l282 lab=ph2_n}
C {lab_pin.sym} 780 530 0 1 {name=l283 lab=ph2}
C {lab_pin.sym} 780 500 0 1 {name=l284 lab=vdd}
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
C {lab_pin.sym} 780 590 0 1 {name=l285 lab=ph2}
C {lab_pin.sym} 740 620 0 0 {name=l286 lab=ph2_n}
C {lab_pin.sym} 780 650 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 780 620 0 1 {name=l288 lab=vss}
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
C {lab_pin.sym} 1000 470 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l290 lab=ph2}
C {lab_pin.sym} 1000 530 0 1 {name=l291 lab=ph2_dly1}
C {lab_pin.sym} 1000 500 0 1 {name=l292 lab=vdd}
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
C {lab_pin.sym} 1000 590 0 1 {name=l293 lab=ph2_dly1}
C {lab_pin.sym} 960 620 0 0 {name=l294 lab=ph2}
C {lab_pin.sym} 1000 650 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l296 lab=vss}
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
C {lab_pin.sym} 1140 470 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1100 500 0 0 {name=l298 lab=ph2_dly1}
C {lab_pin.sym} 1140 530 0 1 {name=l299 lab=ph2_dly2}
C {lab_pin.sym} 1140 500 0 1 {name=l300 lab=vdd}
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
C {lab_pin.sym} 1140 590 0 1 {name=l301 lab=ph2_dly2}
C {lab_pin.sym} 1100 620 0 0 {name=l302 lab=ph2_dly1}
C {lab_pin.sym} 1140 650 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1140 620 0 1 {name=l304 lab=vss}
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
C {lab_pin.sym} 1280 470 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l306 lab=ph2_dly2}
C {lab_pin.sym} 1280 530 0 1 {name=l307 lab=ph2_off}
C {lab_pin.sym} 1280 500 0 1 {name=l308 lab=vdd}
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
C {lab_pin.sym} 1280 590 0 1 {name=l309 lab=ph2_off}
C {lab_pin.sym} 1240 620 0 0 {name=l310 lab=ph2_dly2}
C {lab_pin.sym} 1280 650 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1280 620 0 1 {name=l312 lab=vss}
T {feedback from the ph2 pin, L = 0.7 sets the gap} 940 420 0 0 0.2 0.2 {}
T {gap 0.85 ns at ff_cold, 1.85 ns at ss_cold} 940 445 0 0 0.2 0.2 {}
