v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=src}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=gate_n}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=gate_p}
C {opin.sym} -400 -650 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=range_high}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=en_n}
T {K = 4 core} -400 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 1 {name=l1 lab=gate_n}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 620 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l4 lab=vss}
T {unit device, L = 4 and 56 um2 for a 1.5 mV pair offset; W/L gives 200 uS near 25 uA; sa and sb 0.29 as drawn, alike in every unit} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2A W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2B W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=src}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2C W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=src}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2D W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=gate_n}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=src}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=src}
T {M2, four units of M1 (K = 4), in its own deep n-well p-well with body on src to remove the body effect} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPA W=47.7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} 20 -370 0 1 {name=l23 lab=drain_a}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
T {M2 branch, 0.6% under MPB to centre the high range between ss_hot and ff_cold; lvt, W/L 24 so that the mirror fits 0.65 V of source-gate voltage at ss_hot, 1.62 V} -20 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPX W=3.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=source_x}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} 420 -370 0 1 {name=l31 lab=drain_a}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
T {range unit, m = 51.5/48 in the low range, which runs at a quarter of the inversion level, and 47.7/48 in the high range; each range centred on the replica gm over the corners} 380 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MSW W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l34 lab=range_high}
C {lab_pin.sym} 420 -570 0 1 {name=l35 lab=source_x}
C {lab_pin.sym} 420 -600 0 1 {name=l36 lab=vdd}
T {range switch, off when range_high = 1; drop under 5 mV at 3 uA} 380 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MPCA W=48 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -280 0 1 {name=l37 lab=drain_a}
C {lab_pin.sym} -20 -250 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 20 -220 0 1 {name=l39 lab=gate_p}
C {lab_pin.sym} 20 -250 0 1 {name=l40 lab=drain_a}
T {cascode, short L because it needs no matching; body on its source to take the body effect out of the vcp window} -20 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MPB W=48 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} 620 -370 0 1 {name=l43 lab=drain_b}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=vdd}
T {M1 branch, 96 um2 for matching, W/L 24 for a small saturation voltage} 580 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MPCB W=48 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 620 -280 0 1 {name=l45 lab=drain_b}
C {lab_pin.sym} 580 -250 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 620 -220 0 1 {name=l47 lab=gate_n}
C {lab_pin.sym} 620 -250 0 1 {name=l48 lab=drain_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MPO W=48 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 820 -430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 820 -370 0 1 {name=l51 lab=drain_o}
C {lab_pin.sym} 820 -400 0 1 {name=l52 lab=vdd}
T {output, a copy of MPB so that out carries I1} 780 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -250 0 0 {name=MPCO W=48 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 820 -280 0 1 {name=l53 lab=drain_o}
C {lab_pin.sym} 780 -250 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 820 -220 0 1 {name=l55 lab=out}
C {lab_pin.sym} 820 -250 0 1 {name=l56 lab=drain_o}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MBP W=5.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 1020 -370 0 1 {name=l59 lab=vcp}
C {lab_pin.sym} 1020 -400 0 1 {name=l60 lab=vdd}
T {cascode bias diode at a quarter of MPB's current; W/L 1.4 puts vcp midway between the cascode's and the mirror's saturation limits at ss_hot and ss_cold} 980 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MBN W=3.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=gate_n}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l64 lab=vss}
T {quarter of M1, sinks I1/4 for the cascode bias} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 300 0 0 {name=CG1 model=cap_var_hvt W=800 L=10 VM=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=lg1a lab=gate_n}
C {lab_pin.sym} 0 330 0 0 {name=lg1b lab=vss}
C {lab_pin.sym} -40 320 0 0 {name=lg1c lab=vss}
T {CG, one accumulation varactor of 8000 um2 with the well at vss: 53 pF at ss_hot, at least CB + Cs/2 for a damped loop; hvt, because Magic's full DRC rules flag every lvt varactor's tap (licon.16), and its C-V lies within 3% of the lvt device's at gate_n; one instance, because ngspice evaluates each varactor's behavioural charge at every step} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MVK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 -230 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} 980 -200 0 0 {name=l74 lab=gate_p}
C {lab_pin.sym} 1020 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l76 lab=vcp}
T {pulls vcp down while the start-up kick holds gate_p low, because the cascodes stay off with MBN idle; lvt in its own n-well on vcp so that it still conducts at ss_cold; off in operation with vcp below gate_p} 980 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MC2 W=28 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -130 0 1 {name=l101 lab=gate_p}
C {lab_pin.sym} -20 -100 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 20 -70 0 1 {name=l103 lab=d2}
C {lab_pin.sym} 20 -100 0 1 {name=l104 lab=src}
T {M2 cascode, in M2's pocket with body on src; lvt so that its gate-source voltage sits 0.15 V under MBD's and M2 keeps 0.1 V beyond saturation in both ranges} -20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MPN W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1420 -430 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l106 lab=gate_p}
C {lab_pin.sym} 1420 -370 0 1 {name=l107 lab=vcn}
C {lab_pin.sym} 1420 -400 0 1 {name=l108 lab=vdd}
T {a quarter of MPB, feeds MBD with I1/4; off with gate_p at vdd, so vcn starts with the kick} 1380 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MBD W=1.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l109 lab=vcn}
C {lab_pin.sym} 1380 0 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 1420 30 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l112 lab=vss}
T {cascode gate bias, a diode at I1/4 whose overdrive tracks M1's, so d2 follows gate_n and not vdd} 1380 50 0 0 0.2 0.2 {}
T {shutdown: every branch off while en is low} 1700 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MEP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1820 -430 0 1 {name=le1_0 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=le1_1 lab=en}
C {lab_pin.sym} 1820 -370 0 1 {name=le1_2 lab=gate_p}
C {lab_pin.sym} 1820 -400 0 1 {name=le1_3 lab=vdd}
T {gate_p to vdd, mirror and output off; L = 0.5, because at L = 0.15 the off pull-up leaks 35 nA at ff_hot into gate_p, 0.7% of the smallest I1} 1780 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MEC W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 2220 -430 0 1 {name=le2_0 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=le2_1 lab=en}
C {lab_pin.sym} 2220 -370 0 1 {name=le2_2 lab=vcp}
C {lab_pin.sym} 2220 -400 0 1 {name=le2_3 lab=vdd}
T {vcp to vdd, cascodes off; L = 0.5 for the same leak} 2180 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MEN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1820 -30 0 1 {name=le3_0 lab=gate_n}
C {lab_pin.sym} 1780 0 0 0 {name=le3_1 lab=en_n}
C {lab_pin.sym} 1820 30 0 1 {name=le3_2 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=le3_3 lab=vss}
T {gate_n to vss against 53 pF of CG in about 50 ns at ss_hot, inside a 100 ns en-low pulse, so the detector restarts the core; 0.4 nA off at ff_hot} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MES W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2220 -30 0 1 {name=le4_0 lab=src}
C {lab_pin.sym} 2180 0 0 0 {name=le4_1 lab=en_n}
C {lab_pin.sym} 2220 30 0 1 {name=le4_2 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=le4_3 lab=vss}
T {src to vss: with ph2 on, core B's array is connected to its src, so this clamp grounds src and the plates of both cores} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MEV W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2620 -30 0 1 {name=le5_0 lab=vcn}
C {lab_pin.sym} 2580 0 0 0 {name=le5_1 lab=en_n}
C {lab_pin.sym} 2620 30 0 1 {name=le5_2 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=le5_3 lab=vss}
T {vcn to vss, MC2 off} 2580 50 0 0 0.2 0.2 {}
