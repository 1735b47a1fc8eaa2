v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_res: switched-capacitor resistor with its CB shunt} -400 -480 0 0 0.2 0.2 {}
T {every device has nf = 1, and wide devices are repeated units} -400 -455 0 0 0.2 0.2 {}
T {Written by scripts/sc_res_schematic.py, edit that script and run it again} -400 -430 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=node}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=con}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=dis}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=range_high}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=top1}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=top2}
T {range inverter, inv_1 size} -400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -120 0 0 {name=MP_range
W=1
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
C {lab_pin.sym} -320 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -90 0 1 {name=l2 lab=range_low}
C {lab_pin.sym} -360 -120 0 0 {name=l3 lab=range_high}
C {lab_pin.sym} -320 -120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -340 0 0 0 {name=MN_range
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
C {lab_pin.sym} -320 -30 0 1 {name=l5 lab=range_low}
C {lab_pin.sym} -320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -360 0 0 0 {name=l7 lab=range_high}
C {lab_pin.sym} -320 0 0 1 {name=l8 lab=vss}
T {connect gating, nand2_1 and inv_2 sizes (two inv_1 units give sharp edges on the switch gates)} -100 -240 0 0 0.2 0.2 {}
T {half 1 has its spare input tied high to match the delay of half 2} -100 -220 0 0 0.2 0.2 {}
T {con drives the NMOS next to the output in both gates, about 4.5 fF on con} -100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -120 0 0 {name=MPA_con1
W=1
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
C {lab_pin.sym} -20 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -90 0 1 {name=l10 lab=con1_n}
C {lab_pin.sym} -60 -120 0 0 {name=l11 lab=con}
C {lab_pin.sym} -20 -120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MPB_con1
W=1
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
C {lab_pin.sym} 120 -150 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 -90 0 1 {name=l14 lab=con1_n}
C {lab_pin.sym} 80 -120 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 120 -120 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=MNA_con1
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
C {lab_pin.sym} -20 -30 0 1 {name=l17 lab=con1_n}
C {lab_pin.sym} -20 30 0 1 {name=l18 lab=con1_mid}
C {lab_pin.sym} -60 0 0 0 {name=l19 lab=con}
C {lab_pin.sym} -20 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 100 0 0 {name=MNB_con1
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
C {lab_pin.sym} -20 70 0 1 {name=l21 lab=con1_mid}
C {lab_pin.sym} -20 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -60 100 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=MP_con1A
W=1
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
C {lab_pin.sym} 260 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 260 -90 0 1 {name=l26 lab=con1}
C {lab_pin.sym} 220 -120 0 0 {name=l27 lab=con1_n}
C {lab_pin.sym} 260 -120 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN_con1A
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
C {lab_pin.sym} 260 -30 0 1 {name=l29 lab=con1}
C {lab_pin.sym} 260 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l31 lab=con1_n}
C {lab_pin.sym} 260 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -120 0 0 {name=MP_con1B
W=1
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
C {lab_pin.sym} 380 -150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 -90 0 1 {name=l34 lab=con1}
C {lab_pin.sym} 340 -120 0 0 {name=l35 lab=con1_n}
C {lab_pin.sym} 380 -120 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN_con1B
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
C {lab_pin.sym} 380 -30 0 1 {name=l37 lab=con1}
C {lab_pin.sym} 380 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l39 lab=con1_n}
C {lab_pin.sym} 380 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -40 260 0 0 {name=MPA_con2
W=1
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
C {lab_pin.sym} -20 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 290 0 1 {name=l42 lab=con2_n}
C {lab_pin.sym} -60 260 0 0 {name=l43 lab=con}
C {lab_pin.sym} -20 260 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MPB_con2
W=1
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
C {lab_pin.sym} 120 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l46 lab=con2_n}
C {lab_pin.sym} 80 260 0 0 {name=l47 lab=range_high}
C {lab_pin.sym} 120 260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -40 380 0 0 {name=MNA_con2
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
C {lab_pin.sym} -20 350 0 1 {name=l49 lab=con2_n}
C {lab_pin.sym} -20 410 0 1 {name=l50 lab=con2_mid}
C {lab_pin.sym} -60 380 0 0 {name=l51 lab=con}
C {lab_pin.sym} -20 380 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 480 0 0 {name=MNB_con2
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
C {lab_pin.sym} -20 450 0 1 {name=l53 lab=con2_mid}
C {lab_pin.sym} -20 510 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -60 480 0 0 {name=l55 lab=range_high}
C {lab_pin.sym} -20 480 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 260 0 0 {name=MP_con2A
W=1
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
C {lab_pin.sym} 260 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 260 290 0 1 {name=l58 lab=con2}
C {lab_pin.sym} 220 260 0 0 {name=l59 lab=con2_n}
C {lab_pin.sym} 260 260 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 380 0 0 {name=MN_con2A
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
C {lab_pin.sym} 260 350 0 1 {name=l61 lab=con2}
C {lab_pin.sym} 260 410 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 220 380 0 0 {name=l63 lab=con2_n}
C {lab_pin.sym} 260 380 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MP_con2B
W=1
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
C {lab_pin.sym} 380 230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 290 0 1 {name=l66 lab=con2}
C {lab_pin.sym} 340 260 0 0 {name=l67 lab=con2_n}
C {lab_pin.sym} 380 260 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 380 0 0 {name=MN_con2B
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
C {lab_pin.sym} 380 350 0 1 {name=l69 lab=con2}
C {lab_pin.sym} 380 410 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 340 380 0 0 {name=l71 lab=con2_n}
C {lab_pin.sym} 380 380 0 1 {name=l72 lab=vss}
T {discharge gating, nor2_1 and inv_2 sizes (two inv_1 units)} 540 -240 0 0 0.2 0.2 {}
T {half 1 has its spare input tied low to match the delay of half 2} 540 -220 0 0 0.2 0.2 {}
T {range_low forces dis2 on, so half 2 stays grounded in the low range} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MPB_dis1
W=1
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
C {lab_pin.sym} 620 -150 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 -90 0 1 {name=l74 lab=dis1_mid}
C {lab_pin.sym} 580 -120 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -20 0 0 {name=MPA_dis1
W=1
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
C {lab_pin.sym} 620 -50 0 1 {name=l77 lab=dis1_mid}
C {lab_pin.sym} 620 10 0 1 {name=l78 lab=dis1_n}
C {lab_pin.sym} 580 -20 0 0 {name=l79 lab=dis}
C {lab_pin.sym} 620 -20 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNA_dis1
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
C {lab_pin.sym} 620 70 0 1 {name=l81 lab=dis1_n}
C {lab_pin.sym} 620 130 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l83 lab=dis}
C {lab_pin.sym} 620 100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MNB_dis1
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
C {lab_pin.sym} 760 70 0 1 {name=l85 lab=dis1_n}
C {lab_pin.sym} 760 130 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -120 0 0 {name=MP_dis1A
W=1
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
C {lab_pin.sym} 900 -150 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 900 -90 0 1 {name=l90 lab=dis1}
C {lab_pin.sym} 860 -120 0 0 {name=l91 lab=dis1_n}
C {lab_pin.sym} 900 -120 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN_dis1A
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
C {lab_pin.sym} 900 -30 0 1 {name=l93 lab=dis1}
C {lab_pin.sym} 900 30 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l95 lab=dis1_n}
C {lab_pin.sym} 900 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP_dis1B
W=1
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
C {lab_pin.sym} 1020 -150 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 -90 0 1 {name=l98 lab=dis1}
C {lab_pin.sym} 980 -120 0 0 {name=l99 lab=dis1_n}
C {lab_pin.sym} 1020 -120 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN_dis1B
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
C {lab_pin.sym} 1020 -30 0 1 {name=l101 lab=dis1}
C {lab_pin.sym} 1020 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l103 lab=dis1_n}
C {lab_pin.sym} 1020 0 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPB_dis2
W=1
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
C {lab_pin.sym} 620 230 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 290 0 1 {name=l106 lab=dis2_mid}
C {lab_pin.sym} 580 260 0 0 {name=l107 lab=range_low}
C {lab_pin.sym} 620 260 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=MPA_dis2
W=1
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
C {lab_pin.sym} 620 330 0 1 {name=l109 lab=dis2_mid}
C {lab_pin.sym} 620 390 0 1 {name=l110 lab=dis2_n}
C {lab_pin.sym} 580 360 0 0 {name=l111 lab=dis}
C {lab_pin.sym} 620 360 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MNA_dis2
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
C {lab_pin.sym} 620 450 0 1 {name=l113 lab=dis2_n}
C {lab_pin.sym} 620 510 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 580 480 0 0 {name=l115 lab=dis}
C {lab_pin.sym} 620 480 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 480 0 0 {name=MNB_dis2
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
C {lab_pin.sym} 760 450 0 1 {name=l117 lab=dis2_n}
C {lab_pin.sym} 760 510 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 720 480 0 0 {name=l119 lab=range_low}
C {lab_pin.sym} 760 480 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 260 0 0 {name=MP_dis2A
W=1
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
C {lab_pin.sym} 900 230 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 900 290 0 1 {name=l122 lab=dis2}
C {lab_pin.sym} 860 260 0 0 {name=l123 lab=dis2_n}
C {lab_pin.sym} 900 260 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 380 0 0 {name=MN_dis2A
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
C {lab_pin.sym} 900 350 0 1 {name=l125 lab=dis2}
C {lab_pin.sym} 900 410 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 860 380 0 0 {name=l127 lab=dis2_n}
C {lab_pin.sym} 900 380 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MP_dis2B
W=1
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
C {lab_pin.sym} 1020 230 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 290 0 1 {name=l130 lab=dis2}
C {lab_pin.sym} 980 260 0 0 {name=l131 lab=dis2_n}
C {lab_pin.sym} 1020 260 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MN_dis2B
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
C {lab_pin.sym} 1020 350 0 1 {name=l133 lab=dis2}
C {lab_pin.sym} 1020 410 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 980 380 0 0 {name=l135 lab=dis2_n}
C {lab_pin.sym} 1020 380 0 1 {name=l136 lab=vss}
T {switches, all four equal at 3 x 2.5/0.15 so that channel and overlap charges cancel} 1200 -220 0 0 0.2 0.2 {}
T {Ron*C_half <= 3 ns at ss_hot (1.62 V, source at 0.40 V, cap high) needs W >= 5} 1200 -200 0 0 0.2 0.2 {}
T {7.5 shortens the charge sharing after each connect, so the mean of node sits closer to what Cs samples} 1200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -120 0 0 {name=MCON1A
W=2.5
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
C {lab_pin.sym} 1280 -150 0 1 {name=l137 lab=node}
C {lab_pin.sym} 1280 -90 0 1 {name=l138 lab=top1}
C {lab_pin.sym} 1240 -120 0 0 {name=l139 lab=con1}
C {lab_pin.sym} 1280 -120 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 20 0 0 {name=MDIS1A
W=2.5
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
C {lab_pin.sym} 1280 -10 0 1 {name=l141 lab=top1}
C {lab_pin.sym} 1280 50 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1240 20 0 0 {name=l143 lab=dis1}
C {lab_pin.sym} 1280 20 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -120 0 0 {name=MCON2A
W=2.5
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
C {lab_pin.sym} 1680 -150 0 1 {name=l145 lab=node}
C {lab_pin.sym} 1680 -90 0 1 {name=l146 lab=top2}
C {lab_pin.sym} 1640 -120 0 0 {name=l147 lab=con2}
C {lab_pin.sym} 1680 -120 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 20 0 0 {name=MDIS2A
W=2.5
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
C {lab_pin.sym} 1680 -10 0 1 {name=l149 lab=top2}
C {lab_pin.sym} 1680 50 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1640 20 0 0 {name=l151 lab=dis2}
C {lab_pin.sym} 1680 20 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -120 0 0 {name=MCON1B
W=2.5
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
C {lab_pin.sym} 1400 -150 0 1 {name=l153 lab=node}
C {lab_pin.sym} 1400 -90 0 1 {name=l154 lab=top1}
C {lab_pin.sym} 1360 -120 0 0 {name=l155 lab=con1}
C {lab_pin.sym} 1400 -120 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 20 0 0 {name=MDIS1B
W=2.5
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
C {lab_pin.sym} 1400 -10 0 1 {name=l157 lab=top1}
C {lab_pin.sym} 1400 50 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1360 20 0 0 {name=l159 lab=dis1}
C {lab_pin.sym} 1400 20 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -120 0 0 {name=MCON2B
W=2.5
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
C {lab_pin.sym} 1800 -150 0 1 {name=l161 lab=node}
C {lab_pin.sym} 1800 -90 0 1 {name=l162 lab=top2}
C {lab_pin.sym} 1760 -120 0 0 {name=l163 lab=con2}
C {lab_pin.sym} 1800 -120 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 20 0 0 {name=MDIS2B
W=2.5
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
C {lab_pin.sym} 1800 -10 0 1 {name=l165 lab=top2}
C {lab_pin.sym} 1800 50 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1760 20 0 0 {name=l167 lab=dis2}
C {lab_pin.sym} 1800 20 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MCON1C
W=2.5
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
C {lab_pin.sym} 1520 -150 0 1 {name=l169 lab=node}
C {lab_pin.sym} 1520 -90 0 1 {name=l170 lab=top1}
C {lab_pin.sym} 1480 -120 0 0 {name=l171 lab=con1}
C {lab_pin.sym} 1520 -120 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=MDIS1C
W=2.5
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
C {lab_pin.sym} 1520 -10 0 1 {name=l173 lab=top1}
C {lab_pin.sym} 1520 50 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1480 20 0 0 {name=l175 lab=dis1}
C {lab_pin.sym} 1520 20 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MCON2C
W=2.5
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
C {lab_pin.sym} 1920 -150 0 1 {name=l177 lab=node}
C {lab_pin.sym} 1920 -90 0 1 {name=l178 lab=top2}
C {lab_pin.sym} 1880 -120 0 0 {name=l179 lab=con2}
C {lab_pin.sym} 1920 -120 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 20 0 0 {name=MDIS2C
W=2.5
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
C {lab_pin.sym} 1920 -10 0 1 {name=l181 lab=top2}
C {lab_pin.sym} 1920 50 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1880 20 0 0 {name=l183 lab=dis2}
C {lab_pin.sym} 1920 20 0 1 {name=l184 lab=vss}
T {Cs halves, 4 units of 24.85 x 24.85 um each, 5.00 pF at nominal} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 260 0 0 {name=CS1_1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l185 lab=top1}
C {lab_pin.sym} 1260 290 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=CS2_1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l187 lab=top2}
C {lab_pin.sym} 1260 430 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 260 0 0 {name=CS1_2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 230 0 1 {name=l189 lab=top1}
C {lab_pin.sym} 1360 290 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 400 0 0 {name=CS2_2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 370 0 1 {name=l191 lab=top2}
C {lab_pin.sym} 1360 430 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 260 0 0 {name=CS1_3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l193 lab=top1}
C {lab_pin.sym} 1460 290 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 400 0 0 {name=CS2_3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l195 lab=top2}
C {lab_pin.sym} 1460 430 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 260 0 0 {name=CS1_4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l197 lab=top1}
C {lab_pin.sym} 1560 290 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CS2_4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l199 lab=top2}
C {lab_pin.sym} 1560 430 0 1 {name=l200 lab=vss}
T {CB, one hvt varactor of 600 x 20 um (drawn as fingers) under 16 MIM m3_2 units of 27.2 um, 12000 um2 each} -400 600 0 0 0.2 0.2 {}
T {the varactor sits near flatband at 0.05 to 0.25 V, so the MIM carries about half of CB} -400 620 0 0 0.2 0.2 {}
T {the area keeps CB above 50 pF at 0.06 V at ss and near 55 pF at tt, which sets the loop settling time} -400 640 0 0 0.2 0.2 {}
T {few large varactors, because each unit is a behavioural charge that costs transient time} -400 660 0 0 0.2 0.2 {}
T {W/L = 10 balances the poly and n-well series resistance of each unit} -400 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} -340 780 0 0 {name=CBV1 model=cap_var_hvt W=600 L=20 VM=1 spiceprefix=X}
C {lab_pin.sym} -340 750 0 1 {name=l201 lab=node}
C {lab_pin.sym} -340 810 0 1 {name=l202 lab=vss}
C {lab_pin.sym} -380 800 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -340 920 0 0 {name=CBM1 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -340 890 0 1 {name=l210 lab=node}
C {lab_pin.sym} -340 950 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -240 920 0 0 {name=CBM2 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -240 890 0 1 {name=l212 lab=node}
C {lab_pin.sym} -240 950 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -140 920 0 0 {name=CBM3 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -140 890 0 1 {name=l214 lab=node}
C {lab_pin.sym} -140 950 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -40 920 0 0 {name=CBM4 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 890 0 1 {name=l216 lab=node}
C {lab_pin.sym} -40 950 0 1 {name=l217 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 60 920 0 0 {name=CBM5 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 890 0 1 {name=l218 lab=node}
C {lab_pin.sym} 60 950 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 920 0 0 {name=CBM6 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 890 0 1 {name=l220 lab=node}
C {lab_pin.sym} 160 950 0 1 {name=l221 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 260 920 0 0 {name=CBM7 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 890 0 1 {name=l222 lab=node}
C {lab_pin.sym} 260 950 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 360 920 0 0 {name=CBM8 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 890 0 1 {name=l224 lab=node}
C {lab_pin.sym} 360 950 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 920 0 0 {name=CBM9 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 890 0 1 {name=l226 lab=node}
C {lab_pin.sym} 460 950 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 560 920 0 0 {name=CBM10 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 890 0 1 {name=l228 lab=node}
C {lab_pin.sym} 560 950 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 660 920 0 0 {name=CBM11 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 890 0 1 {name=l230 lab=node}
C {lab_pin.sym} 660 950 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 760 920 0 0 {name=CBM12 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 890 0 1 {name=l232 lab=node}
C {lab_pin.sym} 760 950 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 860 920 0 0 {name=CBM13 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l234 lab=node}
C {lab_pin.sym} 860 950 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 960 920 0 0 {name=CBM14 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 890 0 1 {name=l236 lab=node}
C {lab_pin.sym} 960 950 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 920 0 0 {name=CBM15 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l238 lab=node}
C {lab_pin.sym} 1060 950 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1160 920 0 0 {name=CBM16 model=cap_mim_m3_2 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 890 0 1 {name=l240 lab=node}
C {lab_pin.sym} 1160 950 0 1 {name=l241 lab=vss}
