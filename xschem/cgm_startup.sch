v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=sense}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=kick}
C {opin.sym} -300 -280 0 0 {name=p5 lab=detect}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=en_n}
C {opin.sym} -300 -220 0 0 {name=p7 lab=started}
T {Zero-current detector} -300 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MU1 W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=en_n}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=pull_mid}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MU2 W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=pull_mid}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=detect}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vdd}
T {pull-up reference, two W = 0.6 L = 20 in series: 0.25 to 0.5 uA over the corners, a twentieth of the smallest core current; gates on en_n, so it is off in shutdown} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=detect}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS2 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.29 sb=0.29 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=detect}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {two units of M1 on gate_n, drawn like them (sa and sb 0.29), so the trip point follows M1's own threshold and sits below it where they draw the pull-up current} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MK W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=kick}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=detect}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
T {kick on gate_p, about 40 uA at full drive; L = 2 keeps its leak at 125 C in the tens of pA} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MED W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=le6_0 lab=detect}
C {lab_pin.sym} 780 0 0 0 {name=le6_1 lab=en_n}
C {lab_pin.sym} 820 30 0 1 {name=le6_2 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=le6_3 lab=vss}
T {holds detect and the kick off in shutdown} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1120 -180 0 1 {name=li_0 lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=li_1 lab=detect}
C {lab_pin.sym} 1120 -120 0 1 {name=li_2 lab=started}
C {lab_pin.sym} 1120 -150 0 1 {name=li_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1120 -30 0 1 {name=li_4 lab=started}
C {lab_pin.sym} 1080 0 0 0 {name=li_5 lab=detect}
C {lab_pin.sym} 1120 30 0 1 {name=li_6 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=li_7 lab=vss}
T {input cell of the ready logic: started is high once the core carries current; a standard-cell inverter (0.84 and 0.42 by 0.15) adds about 2 fF to detect, and draws nothing at either level of it} 1080 50 0 0 0.2 0.2 {}
