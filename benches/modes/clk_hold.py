#!/usr/bin/env python3
"""Output current with the clock held, and its recovery"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import bench, measure                      # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
DELAY = 0.2e-9
EDGE = 0.5e-9
HIGH_TIME = 24.5e-9
RAMP = 5e-6
HOLD_START = 20e-6
HOLD_STOP = 40e-6
SETTLED = (18e-6, 20e-6)
FINAL = (60e-6, 62e-6)
STOP = 62e-6
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]


def clock_pulses(level, hold_start=HOLD_START, hold_stop=HOLD_STOP, stop=STOP):
    """Start of each rising and falling edge, with the clock held from hold_start."""
    first_held = round(hold_start / PERIOD)
    last_held = round(hold_stop / PERIOD) - 1
    pulses = []
    for index in range(int(stop / PERIOD) + 1):
        rise = index * PERIOD + DELAY
        fall = rise + EDGE + HIGH_TIME
        if first_held <= index <= last_held:
            if level == "high" and index == first_held:
                pulses.append([rise, None])
            if level == "high" and index == last_held:
                pulses[-1][1] = fall
            continue
        pulses.append([rise, fall])
    return pulses


def clock_source(level, vdd, hold_start=HOLD_START, hold_stop=HOLD_STOP, stop=STOP):
    """The harness clock, same edges, as a PWL with the hold."""
    points = ["0 0"]
    for rise, fall in clock_pulses(level, hold_start, hold_stop, stop):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}",
                   f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    lines = ["vclock_in clock_in 0 pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def transient_deck(setup, level):
    vdd = setup["vdd"]
    high = setup["range_high"]
    saved = " ".join(VECTORS)

    # swap the harness clock for the held one
    harness, count = bench.HARNESS_CLOCK.subn(lambda match: clock_source(level, vdd), bench.harness(setup))
    if count != 1:
        raise bench.BenchError("the harness has no single vclock_in pulse line to replace")

    return f"""* cgm_bias with the clock held {level}
.include {setup['header']}
.include {setup['netlist']}
{harness}
* ngspice's default tolerances: at trtol 30 the run held low at ss_cold in the
* high range stopped on a varactor overflow with the fallback ring running.
.param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 {RAMP} {vdd})
vrange range_drive 0 pwl(0 0 {RAMP} {high * vdd})
.control
set num_threads=1
set xtrtol=7
save {saved}
tran 2n {STOP * 1e6:g}u {SETTLED[0] * 1e6 - 0.1:g}u
wrdata clk_hold.txt {saved}
.endc
.end
"""


def figures(waves):
    """Hold excursions and recovery of the four cycle-averaged outputs."""
    time = waves["time"]
    highest, lowest, recoveries = [], [], []
    for k in range(1, 5):
        tail = waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]

        # excursion against the value before the hold
        settled = measure.window_mean(time, tail, PERIOD, *SETTLED)
        if settled <= 0:
            raise measure.MeasureError(f"output {k} carries no current before the hold")
        centres, averaged = measure.moving_period_mean(time, tail, PERIOD, PERIOD / 4)
        held = (centres >= HOLD_START) & (centres <= HOLD_STOP)
        highest.append(100.0 * float(averaged[held].max()) / settled)
        lowest.append(100.0 * float(averaged[held].min()) / settled)

        # recovery to the value before the hold
        final = measure.window_mean(time, tail, PERIOD, *FINAL)
        recoveries.append(measure.settle_time(centres, averaged, settled, 0.01, HOLD_STOP))
        if k == 1:
            first = {"settled_ua": settled * 1e6, "final_ua": final * 1e6}
    return {**first, "hold_max_pct": max(highest), "hold_min_pct": min(lowest),
            "recover_us": max(recoveries) * 1e6}


def main():
    level = sys.argv[1] if len(sys.argv) == 2 else ""
    if level not in ("high", "low"):
        raise bench.BenchError("usage: clk_hold.py high|low")
    setup = bench.corner()
    folder = setup["folder"]

    bench.run(transient_deck(setup, level), folder, "clk_hold")
    waves = read_wrdata(folder / "clk_hold.txt", VECTORS)
    for name, value in figures(waves).items():
        bench.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"clk_hold: {error}", file=sys.stderr)
        sys.exit(1)
