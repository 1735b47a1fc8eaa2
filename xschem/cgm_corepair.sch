v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ph1}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ph2}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=range_high}
C {opin.sym} -600 -250 0 0 {name=p6 lab=out}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=en}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=en_n}
C {opin.sym} -600 -160 0 0 {name=p9 lab=started_a}
C {opin.sym} -600 -130 0 0 {name=p10 lab=started_b}
T {Core pair on anti-phase clocks} -600 -480 0 0 0.4 0.4 {}
C {cgm_core.sym} 0 0 0 0 {name=xcore_a}
C {lab_pin.sym} -100 -60 0 0 {name=l_xcore_a_0 lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l_xcore_a_1 lab=vss}
C {lab_pin.sym} -100 -20 0 0 {name=l_xcore_a_2 lab=src_a}
C {lab_pin.sym} -100 0 0 0 {name=l_xcore_a_3 lab=gate_n_a}
C {lab_pin.sym} -100 20 0 0 {name=l_xcore_a_4 lab=gate_p_a}
C {lab_pin.sym} -100 40 0 0 {name=l_xcore_a_5 lab=out}
C {lab_pin.sym} -100 60 0 0 {name=l_xcore_a_6 lab=range_high}
C {lab_pin.sym} -100 80 0 0 {name=l_xcore_a_7 lab=en}
C {lab_pin.sym} -100 100 0 0 {name=l_xcore_a_8 lab=en_n}
C {sc_res.sym} 0 300 0 0 {name=xres_a}
C {lab_pin.sym} -100 250 0 0 {name=l_xres_a_0 lab=vdd}
C {lab_pin.sym} -100 270 0 0 {name=l_xres_a_1 lab=vss}
C {lab_pin.sym} -100 290 0 0 {name=l_xres_a_2 lab=src_a}
C {lab_pin.sym} -100 310 0 0 {name=l_xres_a_3 lab=ph1}
C {lab_pin.sym} -100 330 0 0 {name=l_xres_a_4 lab=ph2}
C {lab_pin.sym} -100 350 0 0 {name=l_xres_a_5 lab=range_high}
C {lab_pin.sym} -100 370 0 0 {name=l_xres_a_6 lab=top1_a}
C {lab_pin.sym} -100 390 0 0 {name=l_xres_a_7 lab=top2_a}
T {core A resistor connects on ph1} -60 420 0 0 0.2 0.2 {}
C {cgm_startup.sym} 0 550 0 0 {name=xstart_a}
C {lab_pin.sym} -100 520 0 0 {name=l_xstart_a_0 lab=vdd}
C {lab_pin.sym} -100 540 0 0 {name=l_xstart_a_1 lab=vss}
C {lab_pin.sym} -100 560 0 0 {name=l_xstart_a_2 lab=gate_n_a}
C {lab_pin.sym} -100 580 0 0 {name=l_xstart_a_3 lab=gate_p_a}
C {lab_pin.sym} -100 600 0 0 {name=l_xstart_a_4 lab=detect_a}
C {lab_pin.sym} -100 620 0 0 {name=l_xstart_a_5 lab=en_n}
C {lab_pin.sym} -100 640 0 0 {name=l_xstart_a_6 lab=started_a}
C {cgm_core.sym} 600 0 0 0 {name=xcore_b}
C {lab_pin.sym} 500 -60 0 0 {name=l_xcore_b_0 lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l_xcore_b_1 lab=vss}
C {lab_pin.sym} 500 -20 0 0 {name=l_xcore_b_2 lab=src_b}
C {lab_pin.sym} 500 0 0 0 {name=l_xcore_b_3 lab=gate_n_b}
C {lab_pin.sym} 500 20 0 0 {name=l_xcore_b_4 lab=gate_p_b}
C {lab_pin.sym} 500 40 0 0 {name=l_xcore_b_5 lab=out}
C {lab_pin.sym} 500 60 0 0 {name=l_xcore_b_6 lab=range_high}
C {lab_pin.sym} 500 80 0 0 {name=l_xcore_b_7 lab=en}
C {lab_pin.sym} 500 100 0 0 {name=l_xcore_b_8 lab=en_n}
C {sc_res.sym} 600 300 0 0 {name=xres_b}
C {lab_pin.sym} 500 250 0 0 {name=l_xres_b_0 lab=vdd}
C {lab_pin.sym} 500 270 0 0 {name=l_xres_b_1 lab=vss}
C {lab_pin.sym} 500 290 0 0 {name=l_xres_b_2 lab=src_b}
C {lab_pin.sym} 500 310 0 0 {name=l_xres_b_3 lab=ph2}
C {lab_pin.sym} 500 330 0 0 {name=l_xres_b_4 lab=ph1}
C {lab_pin.sym} 500 350 0 0 {name=l_xres_b_5 lab=range_high}
C {lab_pin.sym} 500 370 0 0 {name=l_xres_b_6 lab=top1_b}
C {lab_pin.sym} 500 390 0 0 {name=l_xres_b_7 lab=top2_b}
T {core B resistor connects on ph2, so the two ripples cancel in out} 540 420 0 0 0.2 0.2 {}
C {cgm_startup.sym} 600 550 0 0 {name=xstart_b}
C {lab_pin.sym} 500 520 0 0 {name=l_xstart_b_0 lab=vdd}
C {lab_pin.sym} 500 540 0 0 {name=l_xstart_b_1 lab=vss}
C {lab_pin.sym} 500 560 0 0 {name=l_xstart_b_2 lab=gate_n_b}
C {lab_pin.sym} 500 580 0 0 {name=l_xstart_b_3 lab=gate_p_b}
C {lab_pin.sym} 500 600 0 0 {name=l_xstart_b_4 lab=detect_b}
C {lab_pin.sym} 500 620 0 0 {name=l_xstart_b_5 lab=en_n}
C {lab_pin.sym} 500 640 0 0 {name=l_xstart_b_6 lab=started_b}
