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
C {sky130_fd_pr/nfet_01v8.sym} 160 560 0 0 {name=MIN1
W=45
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
C {lab_pin.sym} 180 530 0 1 {name=l1 lab=input_drain}
C {lab_pin.sym} 140 560 0 0 {name=l2 lab=in}
C {lab_pin.sym} 180 590 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 560 0 1 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=MIN2
W=45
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
C {lab_pin.sym} 280 530 0 1 {name=l5 lab=input_drain}
C {lab_pin.sym} 240 560 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 590 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 560 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 360 560 0 0 {name=MIN3
W=45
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
C {lab_pin.sym} 380 530 0 1 {name=l9 lab=input_drain}
C {lab_pin.sym} 340 560 0 0 {name=l10 lab=in}
C {lab_pin.sym} 380 590 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 560 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 460 560 0 0 {name=MIN4
W=45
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
C {lab_pin.sym} 480 530 0 1 {name=l13 lab=input_drain}
C {lab_pin.sym} 440 560 0 0 {name=l14 lab=in}
C {lab_pin.sym} 480 590 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 560 0 1 {name=l16 lab=vss}

T {cascode of two 72/1.2 fingers, the same as each sink,
so the input unit sees the sink units' Vds} 120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 440 0 0 {name=MINC1
W=72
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
C {lab_pin.sym} 180 410 0 1 {name=l17 lab=in}
C {lab_pin.sym} 140 440 0 0 {name=l18 lab=cascode_bias}
C {lab_pin.sym} 180 470 0 1 {name=l19 lab=input_drain}
C {lab_pin.sym} 180 440 0 1 {name=l20 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MINC2
W=72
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
C {lab_pin.sym} 280 410 0 1 {name=l21 lab=in}
C {lab_pin.sym} 240 440 0 0 {name=l22 lab=cascode_bias}
C {lab_pin.sym} 280 470 0 1 {name=l23 lab=input_drain}
C {lab_pin.sym} 280 440 0 1 {name=l24 lab=vss}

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


T {each sink copies the input diode 1:1, four unit fingers under two cascode fingers} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MS1_1
W=45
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
C {lab_pin.sym} 1820 530 0 1 {name=l56 lab=sink1}
C {lab_pin.sym} 1780 560 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 1820 590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1820 560 0 1 {name=l59 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=MS1_2
W=45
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
C {lab_pin.sym} 1920 530 0 1 {name=l60 lab=sink1}
C {lab_pin.sym} 1880 560 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 1920 590 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1920 560 0 1 {name=l63 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MS1_3
W=45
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
C {lab_pin.sym} 2020 530 0 1 {name=l64 lab=sink1}
C {lab_pin.sym} 1980 560 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 2020 590 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l67 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=MS1_4
W=45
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
C {lab_pin.sym} 2120 530 0 1 {name=l68 lab=sink1}
C {lab_pin.sym} 2080 560 0 0 {name=l69 lab=gate}
C {lab_pin.sym} 2120 590 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l71 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MC1_1
W=72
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
C {lab_pin.sym} 1820 410 0 1 {name=l72 lab=iout1}
C {lab_pin.sym} 1780 440 0 0 {name=l73 lab=cascode}
C {lab_pin.sym} 1820 470 0 1 {name=l74 lab=sink1}
C {lab_pin.sym} 1820 440 0 1 {name=l75 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1900 440 0 0 {name=MC1_2
W=72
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
C {lab_pin.sym} 1920 410 0 1 {name=l76 lab=iout1}
C {lab_pin.sym} 1880 440 0 0 {name=l77 lab=cascode}
C {lab_pin.sym} 1920 470 0 1 {name=l78 lab=sink1}
C {lab_pin.sym} 1920 440 0 1 {name=l79 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2260 560 0 0 {name=MS2_1
W=45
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
C {lab_pin.sym} 2280 530 0 1 {name=l80 lab=sink2}
C {lab_pin.sym} 2240 560 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 2280 590 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2280 560 0 1 {name=l83 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2360 560 0 0 {name=MS2_2
W=45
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
C {lab_pin.sym} 2380 530 0 1 {name=l84 lab=sink2}
C {lab_pin.sym} 2340 560 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 2380 590 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2380 560 0 1 {name=l87 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2460 560 0 0 {name=MS2_3
W=45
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
C {lab_pin.sym} 2480 530 0 1 {name=l88 lab=sink2}
C {lab_pin.sym} 2440 560 0 0 {name=l89 lab=gate}
C {lab_pin.sym} 2480 590 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2480 560 0 1 {name=l91 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2560 560 0 0 {name=MS2_4
W=45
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
C {lab_pin.sym} 2580 530 0 1 {name=l92 lab=sink2}
C {lab_pin.sym} 2540 560 0 0 {name=l93 lab=gate}
C {lab_pin.sym} 2580 590 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2580 560 0 1 {name=l95 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2260 440 0 0 {name=MC2_1
W=72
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
C {lab_pin.sym} 2280 410 0 1 {name=l96 lab=iout2}
C {lab_pin.sym} 2240 440 0 0 {name=l97 lab=cascode}
C {lab_pin.sym} 2280 470 0 1 {name=l98 lab=sink2}
C {lab_pin.sym} 2280 440 0 1 {name=l99 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2360 440 0 0 {name=MC2_2
W=72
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
C {lab_pin.sym} 2380 410 0 1 {name=l100 lab=iout2}
C {lab_pin.sym} 2340 440 0 0 {name=l101 lab=cascode}
C {lab_pin.sym} 2380 470 0 1 {name=l102 lab=sink2}
C {lab_pin.sym} 2380 440 0 1 {name=l103 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2720 560 0 0 {name=MS3_1
W=45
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
C {lab_pin.sym} 2740 530 0 1 {name=l104 lab=sink3}
C {lab_pin.sym} 2700 560 0 0 {name=l105 lab=gate}
C {lab_pin.sym} 2740 590 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2740 560 0 1 {name=l107 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2820 560 0 0 {name=MS3_2
W=45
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
C {lab_pin.sym} 2840 530 0 1 {name=l108 lab=sink3}
C {lab_pin.sym} 2800 560 0 0 {name=l109 lab=gate}
C {lab_pin.sym} 2840 590 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2840 560 0 1 {name=l111 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2920 560 0 0 {name=MS3_3
W=45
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
C {lab_pin.sym} 2940 530 0 1 {name=l112 lab=sink3}
C {lab_pin.sym} 2900 560 0 0 {name=l113 lab=gate}
C {lab_pin.sym} 2940 590 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2940 560 0 1 {name=l115 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3020 560 0 0 {name=MS3_4
W=45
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
C {lab_pin.sym} 3040 530 0 1 {name=l116 lab=sink3}
C {lab_pin.sym} 3000 560 0 0 {name=l117 lab=gate}
C {lab_pin.sym} 3040 590 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 3040 560 0 1 {name=l119 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2720 440 0 0 {name=MC3_1
W=72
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
C {lab_pin.sym} 2740 410 0 1 {name=l120 lab=iout3}
C {lab_pin.sym} 2700 440 0 0 {name=l121 lab=cascode}
C {lab_pin.sym} 2740 470 0 1 {name=l122 lab=sink3}
C {lab_pin.sym} 2740 440 0 1 {name=l123 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2820 440 0 0 {name=MC3_2
W=72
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
C {lab_pin.sym} 2840 410 0 1 {name=l124 lab=iout3}
C {lab_pin.sym} 2800 440 0 0 {name=l125 lab=cascode}
C {lab_pin.sym} 2840 470 0 1 {name=l126 lab=sink3}
C {lab_pin.sym} 2840 440 0 1 {name=l127 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3180 560 0 0 {name=MS4_1
W=45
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
C {lab_pin.sym} 3200 530 0 1 {name=l128 lab=sink4}
C {lab_pin.sym} 3160 560 0 0 {name=l129 lab=gate}
C {lab_pin.sym} 3200 590 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3200 560 0 1 {name=l131 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3280 560 0 0 {name=MS4_2
W=45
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
C {lab_pin.sym} 3300 530 0 1 {name=l132 lab=sink4}
C {lab_pin.sym} 3260 560 0 0 {name=l133 lab=gate}
C {lab_pin.sym} 3300 590 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 3300 560 0 1 {name=l135 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3380 560 0 0 {name=MS4_3
W=45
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
C {lab_pin.sym} 3400 530 0 1 {name=l136 lab=sink4}
C {lab_pin.sym} 3360 560 0 0 {name=l137 lab=gate}
C {lab_pin.sym} 3400 590 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3400 560 0 1 {name=l139 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3480 560 0 0 {name=MS4_4
W=45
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
C {lab_pin.sym} 3500 530 0 1 {name=l140 lab=sink4}
C {lab_pin.sym} 3460 560 0 0 {name=l141 lab=gate}
C {lab_pin.sym} 3500 590 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3500 560 0 1 {name=l143 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3180 440 0 0 {name=MC4_1
W=72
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
C {lab_pin.sym} 3200 410 0 1 {name=l144 lab=iout4}
C {lab_pin.sym} 3160 440 0 0 {name=l145 lab=cascode}
C {lab_pin.sym} 3200 470 0 1 {name=l146 lab=sink4}
C {lab_pin.sym} 3200 440 0 1 {name=l147 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3280 440 0 0 {name=MC4_2
W=72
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
C {lab_pin.sym} 3300 410 0 1 {name=l148 lab=iout4}
C {lab_pin.sym} 3260 440 0 0 {name=l149 lab=cascode}
C {lab_pin.sym} 3300 470 0 1 {name=l150 lab=sink4}
C {lab_pin.sym} 3300 440 0 1 {name=l151 lab=vss}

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
