v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution mirror} 40 -60 0 0 0.5 0.5 {}
T {input diode} 120 340 0 0 0.3 0.3 {}
T {cascode bias} 620 80 0 0 0.3 0.3 {}
T {bias line filters} 1100 300 0 0 0.3 0.3 {}
T {sinks} 1780 340 0 0 0.3 0.3 {}
T {wire estimates} 1120 800 0 0 0.3 0.3 {}

C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 80 0 0 {name=p3 lab=in}
C {iopin.sym} 40 100 0 0 {name=p4 lab=iout1}
C {iopin.sym} 40 120 0 0 {name=p5 lab=iout2}
C {iopin.sym} 40 140 0 0 {name=p6 lab=iout3}
C {iopin.sym} 40 160 0 0 {name=p7 lab=iout4}
C {ipin.sym} 40 180 0 0 {name=p8 lab=en}
C {ipin.sym} 40 200 0 0 {name=p9 lab=en_n}

T {unit of four 45/1.8 fingers (324 um2) for 1% sink matching,
W/L 100 for Vdsat 0.12 V at 90 uA ss_hot} 120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 560 0 0 {name=MIN
W=45
L=1.8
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
C {lab_pin.sym} 180 530 0 1 {name=l1 lab=input_drain}
C {lab_pin.sym} 140 560 0 0 {name=l2 lab=in}
C {lab_pin.sym} 180 590 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 560 0 1 {name=l4 lab=vss}

T {cascode of two 72/1.2 fingers, the same as each sink,
so the input unit sees the sink units' Vds} 120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 440 0 0 {name=MINC
W=72
L=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 410 0 1 {name=l17 lab=in}
C {lab_pin.sym} 140 440 0 0 {name=l18 lab=cascode_bias}
C {lab_pin.sym} 180 470 0 1 {name=l19 lab=input_drain}
C {lab_pin.sym} 180 440 0 1 {name=l20 lab=vss}

T {1/8 of the unit, on the filtered
line to keep ripple off the cascodes} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MBN
W=22.5
L=1.8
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
C {lab_pin.sym} 660 530 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 620 560 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 660 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 560 0 1 {name=l28 lab=vss}

T {1:1 lvt mirror, low Vsg
leaves headroom at 1.62 V} 620 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=MBP
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 660 230 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 660 200 0 1 {name=l32 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=MBPO
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=cascode_bias}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vdd}

T {12.5x the cascode current density,
puts the unit Vds at 0.10 to 0.23 V} 800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MBC
W=1.44
L=1.2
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
C {lab_pin.sym} 860 530 0 1 {name=l37 lab=cascode_bias}
C {lab_pin.sym} 820 560 0 0 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 860 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l40 lab=vss}

T {absorbs the ripple that the input
cascode's Cgs couples from the input} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1000 560 0 0 {name=CCAS model=cap_var_hvt W=20 L=10 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 530 0 1 {name=l41 lab=cascode_bias}
C {lab_pin.sym} 1000 590 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 960 580 0 0 {name=l43 lab=vss}

T {about 61 kOhm, about 0.2 us with
the sink cascode gates} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 400 0 0 {name=RCAS
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 370 0 1 {name=l44 lab=cascode_bias}
C {lab_pin.sym} 1140 430 0 1 {name=l45 lab=cascode}
C {lab_pin.sym} 1120 400 0 0 {name=l46 lab=vss}

T {about 68 kOhm, 0.65 us with CG1
and the sink gates} 1320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RG
W=0.35
L=67
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l47 lab=in}
C {lab_pin.sym} 1300 430 0 1 {name=l48 lab=gate}
C {lab_pin.sym} 1280 400 0 0 {name=l49 lab=vss}

T {accumulation, well at vss,
hvt keeps 80% of its value at 0.45 V} 1420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1440 560 0 0 {name=CG1 model=cap_var_hvt W=40 L=10 VM=1 spiceprefix=X}
C {lab_pin.sym} 1440 530 0 1 {name=l50 lab=gate}
C {lab_pin.sym} 1440 590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1400 580 0 0 {name=l52 lab=vss}


T {each sink copies the input diode 1:1: four units of 45/1.8 (mult = 4) under two cascode units (mult = 2); the kit scales each device's mismatch by its mult, as for separate units} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MS1
W=45
L=1.8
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
C {lab_pin.sym} 1820 530 0 1 {name=l56 lab=sink1}
C {lab_pin.sym} 1780 560 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 1820 590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1820 560 0 1 {name=l59 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MC1
W=72
L=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 410 0 1 {name=l72 lab=iout1}
C {lab_pin.sym} 1780 440 0 0 {name=l73 lab=cascode}
C {lab_pin.sym} 1820 470 0 1 {name=l74 lab=sink1}
C {lab_pin.sym} 1820 440 0 1 {name=l75 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2260 560 0 0 {name=MS2
W=45
L=1.8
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
C {lab_pin.sym} 2280 530 0 1 {name=l80 lab=sink2}
C {lab_pin.sym} 2240 560 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 2280 590 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2280 560 0 1 {name=l83 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2260 440 0 0 {name=MC2
W=72
L=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2280 410 0 1 {name=l96 lab=iout2}
C {lab_pin.sym} 2240 440 0 0 {name=l97 lab=cascode}
C {lab_pin.sym} 2280 470 0 1 {name=l98 lab=sink2}
C {lab_pin.sym} 2280 440 0 1 {name=l99 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2720 560 0 0 {name=MS3
W=45
L=1.8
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
C {lab_pin.sym} 2740 530 0 1 {name=l104 lab=sink3}
C {lab_pin.sym} 2700 560 0 0 {name=l105 lab=gate}
C {lab_pin.sym} 2740 590 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2740 560 0 1 {name=l107 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2720 440 0 0 {name=MC3
W=72
L=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2740 410 0 1 {name=l120 lab=iout3}
C {lab_pin.sym} 2700 440 0 0 {name=l121 lab=cascode}
C {lab_pin.sym} 2740 470 0 1 {name=l122 lab=sink3}
C {lab_pin.sym} 2740 440 0 1 {name=l123 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3180 560 0 0 {name=MS4
W=45
L=1.8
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
C {lab_pin.sym} 3200 530 0 1 {name=l128 lab=sink4}
C {lab_pin.sym} 3160 560 0 0 {name=l129 lab=gate}
C {lab_pin.sym} 3200 590 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3200 560 0 1 {name=l131 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3180 440 0 0 {name=MC4
W=72
L=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3200 410 0 1 {name=l144 lab=iout4}
C {lab_pin.sym} 3160 440 0 0 {name=l145 lab=cascode}
C {lab_pin.sym} 3200 470 0 1 {name=l146 lab=sink4}
C {lab_pin.sym} 3200 440 0 1 {name=l147 lab=vss}

C {capa.sym} 1140 720 0 0 {name=cw_cascode m=1 value=100f}
C {lab_pin.sym} 1140 690 0 1 {name=l152 lab=cascode}
C {lab_pin.sym} 1140 750 0 1 {name=l153 lab=vss}

C {capa.sym} 1300 720 0 0 {name=cw_in m=1 value=30f}
C {lab_pin.sym} 1300 690 0 1 {name=l154 lab=in}
C {lab_pin.sym} 1300 750 0 1 {name=l155 lab=vss}

C {capa.sym} 1440 720 0 0 {name=cw_gate m=1 value=100f}
C {lab_pin.sym} 1440 690 0 1 {name=l156 lab=gate}
C {lab_pin.sym} 1440 750 0 1 {name=l157 lab=vss}

T {shutdown} 120 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MDI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 1070 0 1 {name=le1_0 lab=in}
C {lab_pin.sym} 180 1100 0 0 {name=le1_1 lab=en_n}
C {lab_pin.sym} 220 1130 0 1 {name=le1_2 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=le1_3 lab=vss}
T {in to vss in shutdown; the sink gate line follows through the filter, so no sink sees a step} 180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MDC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 1070 0 1 {name=le2_0 lab=cascode_bias}
C {lab_pin.sym} 580 1100 0 0 {name=le2_1 lab=en_n}
C {lab_pin.sym} 620 1130 0 1 {name=le2_2 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=le2_3 lab=vss}
T {cascode bias to vss, sink cascodes off} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MDP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 1070 0 1 {name=le3_0 lab=vdd}
C {lab_pin.sym} 980 1100 0 0 {name=le3_1 lab=en}
C {lab_pin.sym} 1020 1130 0 1 {name=le3_2 lab=pbias}
C {lab_pin.sym} 1020 1100 0 1 {name=le3_3 lab=vdd}
T {pbias to vdd, cascode bias source off; L = 0.5 keeps its leak at 125 C in the picoamperes} 980 1150 0 0 0.2 0.2 {}
