#!/usr/bin/env python3
"""Write the switched-capacitor resistor schematic from its device list"""

import sys

from kit_symbols import fet_instance

W_UNIT = 2.5     # switch unit width, um (nf = 1 everywhere)
N_SW = 3         # units per switch
N_CS = 4         # MIM units per Cs half
CS_SIDE = 24.85
N_VAR = 3        # varactor units in CB
VAR_W = 200
VAR_L = 20
N_CBM = 16       # MIM m3_2 units in CB, over the varactor area
CBM_SIDE = 27.2

out = []
label_count = [0]


def label(x, y, net, flip=0):
    label_count[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} lab={net}}}")


def mos(kind, name, x, y, w, d, g, s, b):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    out.append(fet_instance(model, name, x, y, w, 0.15))
    if kind == "n":
        label(x + 20, y - 30, d, 1)
        label(x + 20, y + 30, s, 1)
    else:
        label(x + 20, y - 30, s, 1)
        label(x + 20, y + 30, d, 1)
    label(x - 20, y, g)
    label(x + 20, y, b, 1)


def mim(model, name, x, y, side, top, bottom):
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} model={model} W={side} L={side} MF=1 spiceprefix=X}}")
    label(x, y - 30, top, 1)
    label(x, y + 30, bottom, 1)


def varactor(name, x, y, width, length, gate, well, body):
    out.append(f"C {{sky130_fd_pr/cap_var_hvt.sym}} {x} {y} 0 0 {{name={name} model=cap_var_hvt W={width} L={length} VM=1 spiceprefix=X}}")
    label(x, y - 30, gate, 1)
    label(x, y + 30, well, 1)
    label(x - 40, y + 20, body)


def wire_cap(net, x, y, value):
    out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=cw_{net}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"}}")
    label(x, y - 30, net, 1)
    label(x, y + 30, "vss", 1)


def text(x, y, words):
    out.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def inverter(tag, x, y, a, z, units):
    for unit in range(units):
        suffix = "" if units == 1 else chr(ord("A") + unit)
        mos("p", f"MP_{tag}{suffix}", x + 120 * unit, y, 1, z, a, "vdd", "vdd")
        mos("n", f"MN_{tag}{suffix}", x + 120 * unit, y + 120, 0.65, z, a, "vss", "vss")


def nand2(tag, x, y, a, enable, z):
    mos("p", f"MPA_{tag}", x, y, 1, z, a, "vdd", "vdd")
    mos("p", f"MPB_{tag}", x + 140, y, 1, z, enable, "vdd", "vdd")
    mos("n", f"MNA_{tag}", x, y + 120, 0.65, z, a, f"{tag}_mid", "vss")
    mos("n", f"MNB_{tag}", x, y + 220, 0.65, f"{tag}_mid", enable, "vss", "vss")


def nor2(tag, x, y, a, enable, z):
    mos("p", f"MPB_{tag}", x, y, 1, f"{tag}_mid", enable, "vdd", "vdd")
    mos("p", f"MPA_{tag}", x, y + 100, 1, z, a, f"{tag}_mid", "vdd")
    mos("n", f"MNA_{tag}", x, y + 220, 0.65, z, a, "vss", "vss")
    mos("n", f"MNB_{tag}", x + 140, y + 220, 0.65, z, enable, "vss", "vss")


def main():
    out.append("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
    text(-400, -480, "sc_res: switched-capacitor resistor with its CB shunt")
    text(-400, -455, "every device has nf = 1, and wide devices are repeated units")
    text(-400, -430, "Written by scripts/sc_res_schematic.py, edit that script and run it again")

    # ports, in symbol order
    for index, net in enumerate(["vdd", "vss", "node", "con", "dis", "range_high", "top1", "top2"]):
        out.append(f"C {{iopin.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # range inverter
    text(-400, -220, "range inverter, inv_1 size")
    inverter("range", -340, -120, "range_high", "range_low", 1)

    # connect gating
    text(-100, -240, "connect gating, nand2_1 and inv_2 sizes (two inv_1 units give sharp edges on the switch gates)")
    text(-100, -220, "half 1 has its spare input tied high to match the delay of half 2")
    text(-100, -200, "con drives the NMOS next to the output in both gates, about 4.5 fF on con")
    nand2("con1", -40, -120, "con", "vdd", "con1_n")
    inverter("con1", 240, -120, "con1_n", "con1", 2)
    nand2("con2", -40, 260, "con", "range_high", "con2_n")
    inverter("con2", 240, 260, "con2_n", "con2", 2)

    # discharge gating
    text(540, -240, "discharge gating, nor2_1 and inv_2 sizes (two inv_1 units)")
    text(540, -220, "half 1 has its spare input tied low to match the delay of half 2")
    text(540, -200, "range_low forces dis2 on, so half 2 stays grounded in the low range")
    nor2("dis1", 600, -120, "dis", "vss", "dis1_n")
    inverter("dis1", 880, -120, "dis1_n", "dis1", 2)
    nor2("dis2", 600, 260, "dis", "range_low", "dis2_n")
    inverter("dis2", 880, 260, "dis2_n", "dis2", 2)

    # switches
    text(1200, -220, f"switches, all four equal at {N_SW} x {W_UNIT}/0.15 so that channel and overlap charges cancel")
    text(1200, -200, "Ron*C_half <= 3 ns at ss_hot (1.62 V, source at 0.40 V, cap high) needs W >= 5")
    text(1200, -180, "7.5 shortens the charge sharing after each connect, so the mean of node sits closer to what Cs samples")
    for unit in range(N_SW):
        suffix = chr(ord("A") + unit)
        x = 1260 + 120 * unit
        mos("n", f"MCON1{suffix}", x, -120, W_UNIT, "node", "con1", "top1", "vss")
        mos("n", f"MDIS1{suffix}", x, 20, W_UNIT, "top1", "dis1", "vss", "vss")
        mos("n", f"MCON2{suffix}", x + 400, -120, W_UNIT, "node", "con2", "top2", "vss")
        mos("n", f"MDIS2{suffix}", x + 400, 20, W_UNIT, "top2", "dis2", "vss", "vss")

    # Cs halves
    text(1200, 140, f"Cs halves, {N_CS} units of {CS_SIDE} x {CS_SIDE} um each, 5.00 pF at nominal")
    for unit in range(N_CS):
        mim("cap_mim_m3_1", f"CS1_{unit + 1}", 1260 + 100 * unit, 260, CS_SIDE, "top1", "vss")
        mim("cap_mim_m3_1", f"CS2_{unit + 1}", 1260 + 100 * unit, 400, CS_SIDE, "top2", "vss")

    # CB
    text(-400, 600, f"CB, {N_VAR} hvt varactors of {VAR_W} x {VAR_L} um under {N_CBM} MIM m3_2 units of {CBM_SIDE} um, 12000 um2 each")
    text(-400, 620, "the varactor sits near flatband at 0.05 to 0.25 V, so the MIM carries about half of CB")
    text(-400, 640, "the area keeps CB above 50 pF at 0.06 V at ss and near 55 pF at tt, which sets the loop settling time")
    text(-400, 660, "few large varactors, because each unit is a behavioural charge that costs transient time")
    text(-400, 680, "W/L = 10 balances the poly and n-well series resistance of each unit")
    for unit in range(N_VAR):
        varactor(f"CBV{unit + 1}", -340 + 100 * unit, 780, VAR_W, VAR_L, "node", "vss", "vss")
    for unit in range(N_CBM):
        mim("cap_mim_m3_2", f"CBM{unit + 1}", -340 + 100 * unit, 920, CBM_SIDE, "node", "vss")

    # wire loads
    text(-400, 1020, "estimated wire loads")
    wire_cap("top1", -340, 1120, "30f")
    wire_cap("top2", -240, 1120, "30f")
    wire_cap("node", -140, 1120, "50f")

    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
