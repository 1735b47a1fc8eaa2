"""Write the clock generator schematic from its device list"""
import sys

from kit_symbols import fet_instance


out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = [0]


def label(x, y, net, right):
    labels[0] += 1
    flip = 1 if right else 0
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels[0]} lab={net}}}")


def fet(kind, name, x, y, d, g, s, w, l, mult=1):
    if kind == "n":
        model, body = "nfet_01v8", "vss"
        top, bottom = d, s
    else:
        model, body = "pfet_01v8", "vdd"
        top, bottom = s, d
    out.append(fet_instance(model, name, x, y, w, l, mult))
    label(x + 20, y - 30, top, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, body, True)


def text(x, y, words):
    out.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def inverter(prefix, x, y, a, z, wn=0.65, wp=1.0, l=0.15, mult=1):
    fet("p", "MP" + prefix, x, y, z, a, "vdd", wp, l, mult)
    fet("n", "MN" + prefix, x, y + 120, z, a, "vss", wn, l, mult)


def nor(prefix, x, y, a, b, z, stack, w=0.42, l=1.0):
    fet("p", "MP" + prefix + "_a", x, y, stack, a, "vdd", w, l)
    fet("p", "MP" + prefix + "_b", x, y + 100, z, b, stack, w, l)
    fet("n", "MN" + prefix + "_a", x, y + 220, z, a, "vss", w, l)
    fet("n", "MN" + prefix + "_b", x + 140, y + 220, z, b, "vss", w, l)


def gate_nor(prefix, x, y, inputs, z):
    """x1 NOR, series pull-ups from vdd in the order given"""
    above = "vdd"
    for index, net in enumerate(inputs):
        below = z if index == len(inputs) - 1 else f"{z}_stack{index + 1}"
        fet("p", f"MP{prefix}_{index + 1}", x, y + 100 * index, below, net, above, 1.0, 0.15)
        above = below
    for index, net in enumerate(inputs):
        fet("n", f"MN{prefix}_{index + 1}", x, y + 100 * len(inputs) + 120 * index, z, net, "vss", 0.65, 0.15)


def nand(prefix, x, y, early, late, z, stack):
    # late input on the device next to the output
    fet("p", "MP" + prefix + "_late", x, y, z, late, "vdd", 1.0, 0.15)
    fet("p", "MP" + prefix + "_early", x + 140, y, z, early, "vdd", 1.0, 0.15)
    fet("n", "MN" + prefix + "_late", x, y + 120, z, late, stack, 0.65, 0.15)
    fet("n", "MN" + prefix + "_early", x, y + 220, stack, early, "vss", 0.65, 0.15)


DELAY_L = 0.7
DRIVER_UNITS = 4
RING_L = 6
RING_STAGES = 4
TIMER_L = 20

# ports, in the symbol's order
out.append("C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}")
out.append("C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}")
out.append("C {iopin.sym} -400 -340 0 0 {name=p3 lab=clk}")
out.append("C {iopin.sym} -340 -310 0 0 {name=p4 lab=ph1}")
out.append("C {iopin.sym} -340 -280 0 0 {name=p5 lab=ph2}")
out.append("C {ipin.sym} -340 -250 0 0 {name=p6 lab=en}")
out.append("C {opin.sym} -340 -220 0 0 {name=p7 lab=en_buf}")
out.append("C {opin.sym} -340 -190 0 0 {name=p8 lab=en_n}")
out.append("C {opin.sym} -340 -160 0 0 {name=p9 lab=ready_clk}")
out.append("C {opin.sym} -340 -130 0 0 {name=p10 lab=clock_good}")
text(-420, -480, "Non-overlapping two-phase clock, with a fallback ring while clk is stopped")
text(-420, -450, "Written by scripts/clk_nov_schematic.py, edit that script and run it again")
text(-420, -100, "Wide devices are nf=1 units, repeated by mult. Without ngbehavior=hsa, nf>1 bins by total W")
text(-420, -75, "and pfet_01v8 at W=4, nf=4 gets a negative Vsat at ff_cold.")

# enable input, buffered for the other leaves
inverter("_en", -1400, 0, "en", "en_n")
inverter("_en_buf", -1260, 0, "en_n", "en_buf")
text(-1440, -80, "en input and buffer, x1: en_n drives the clamps and en_buf the pull-ups of every leaf")

# clock gate: a latch open while clk is low, then an AND, so gclk has no runt pulse
gate_nor("_latch_set", -1400, 400, ["en_n", "clk", "latch_q"], "latch_set")
gate_nor("_latch_reset", -1260, 400, ["en_buf", "clk", "latch_q_n"], "latch_reset")
gate_nor("_latch_q", -1120, 400, ["latch_reset", "latch_q_n"], "latch_q")
gate_nor("_latch_q_n", -980, 400, ["latch_set", "latch_q"], "latch_q_n")
nand("_gate", -840, 400, "latch_q", "clk", "gclk_n", "gate_stack")
inverter("_gate_out", -560, 400, "gclk_n", "gclk")
text(-1440, 320, "clock gate: a set-reset latch, set by en_buf and reset by en_n while clk is low,")
text(-1440, 345, "each only while latch_q differs, so that no node follows the running clock in shutdown")
text(-1440, 370, "or in operation, and the clock adds no supply current with en low")

inverter("_clk", -200, 0, "clock", "clk_n")
text(-240, -80, "clock inverter, x1")

# clock-loss timers, one for each level at which clk can stop
inverter("_clk_in", -200, 1100, "gclk", "clk_in_n")
for column, (timer, reset) in enumerate((("low_timer", "gclk"), ("high_timer", "clk_in_n"))):
    x = 0 + 300 * column
    fet("p", f"MP_{timer}", x, 1100, timer, "en_n", "vdd", 0.6, TIMER_L)
    fet("n", f"MN_{timer}_reset", x, 1220, timer, reset, "vss", 0.42, 0.15)
    fet("n", f"MN_{timer}_off", x, 1320, timer, "en_n", "vss", 0.42, 0.15)
    fet("p", f"MC_{timer}", x + 140, 1100, "vdd", timer, "vdd", 8, 8)
text(-240, 1020, f"clock-loss timers: 0.6/{TIMER_L} pull-up into an 8/8 pfet gate, reset by each level of gclk")
text(-240, 995, "they trip 0.27 to 0.68 us after clk stops (clk_loss_tb), far beyond the 25 ns of a running half period")
text(-240, 970, "in shutdown the pull-ups are off and each timer is held at vss, so the ring stays stopped")
nor("_lost", 600, 1100, "low_timer", "high_timer", "clock_ok", "lost_stack")
inverter("_lost", 740, 1100, "clock_ok", "clock_lost")
text(560, 1020, "clock_ok falls when either timer trips, L = 1 for the slow timer edge")

# outputs to the ready logic
inverter("_ready_clk", -200, 800, "clk_in_n", "ready_clk")
inverter("_clock_good", 880, 1100, "clock_lost", "clock_good")
text(-240, 720, "ready_clk: gclk again, x1, so the ready logic's clock tree loads no gate of this cell")
text(840, 1020, "clock_good: the clock-loss flag to the ready logic, x1, low while the clock is lost")

# fallback ring, stopped while clk runs
ring = [f"ring{stage}" for stage in range(RING_STAGES + 1)]
nand("_ring", 0, 1600, "clock_lost", ring[-1], ring[0], "ring_stack")
for stage in range(RING_STAGES):
    inverter(f"_ring{stage + 1}", 340 + 140 * stage, 1600, ring[stage], ring[stage + 1],
             wn=0.42, wp=0.42, l=RING_L)
inverter("_ring_out", 340 + 140 * RING_STAGES, 1600, ring[-1], "backup")
text(-40, 1520, f"fallback ring, enabled by clock_lost: L = {RING_L} gives 5.7 MHz at ss_hot to 14.5 MHz at ff_cold,")
text(-40, 1545, "under fck at every corner, so the held current stays below its running value")

# clock select
nand("_pass_clk", 0, 2100, "clock_ok", "gclk", "pass_clk", "pass_clk_stack")
nand("_pass_backup", 340, 2100, "clock_lost", "backup", "pass_backup", "pass_backup_stack")
nand("_select", 680, 2100, "pass_backup", "pass_clk", "clock", "select_stack")
text(-40, 2020, "clock is gclk while it runs and the ring while it is lost; a runt edge at the change")
text(-40, 2045, "cannot overlap the phases, because each phase waits for the other one's feedback")

for row, (phase, other, clock) in enumerate((("ph1", "ph2", "clock"), ("ph2", "ph1", "clk_n"))):
    y = row * 500
    nand(f"_{phase}_set", 0, y, clock, f"{other}_off", f"{phase}_n", f"{phase}_stack")
    text(-40, y - 80, f"{phase} gate: NAND2 x1, enabled once {other} is off")

    inverter(f"_{phase}_drv", 340, y, f"{phase}_n", phase, mult=DRIVER_UNITS)
    text(300, y - 80, f"{phase} driver: four x1 units (mult), edges under 0.45 ns into 80 fF")

    nets = [phase, f"{phase}_dly1", f"{phase}_dly2", f"{phase}_off"]
    for stage in range(3):
        inverter(f"_{phase}_dly{stage + 1}", 980 + 140 * stage, y, nets[stage], nets[stage + 1],
                 wn=0.42, wp=0.42, l=DELAY_L)
    text(940, y - 80, f"feedback from the {phase} pin, L = {DELAY_L} sets the gap")
    text(940, y - 55, "gap 0.85 ns at ff_cold, 1.85 ns at ss_cold")

open(sys.argv[1], "w").write("\n".join(out) + "\n")
