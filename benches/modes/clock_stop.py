#!/usr/bin/env python3
"""ready with the clock stopped in operation, and after it returns"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import clk_hold                                         # noqa: E402
from cgmbias import bench, measure, probes              # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
HOLD_START = 2e-6
HOLD_STOP = 6e-6
STOP = HOLD_STOP + 16e-6
BEFORE = (HOLD_START - 1e-6, HOLD_START)
FINAL = (STOP - 1e-6, STOP)
CLOCK_GOOD = "v(xdut.clock_good)"
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
VECTORS += [probes.READY, CLOCK_GOOD]

# option lines of the deck, with their reason
OPTIONS = """* Truncation tolerance 30 (kit default 7) and steps of up to 5 ns, as in the
* other settling benches (see Tolerances in the Benches document).
.option trtol=30
"""


def sources(setup):
    vdd, high = setup["vdd"], setup["range_high"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 dc {vdd}
vrange range_drive 0 dc {high * vdd}"""


def main():
    setup = bench.corner()
    folder = setup["folder"]
    vdd = setup["vdd"]

    # start in operation, ready high, then hold the clock low for 4 us
    cs = bench.array_capacitance(setup, setup["range_high"], folder)
    initial = bench.operating_point(setup, sources(setup), cs, folder)
    deck = bench.transient_from_operating_point(
        setup, "cgm_bias with the clock stopped in operation", sources(setup), initial, VECTORS,
        f"tran 2n {STOP} {BEFORE[0] - 0.1e-6} 5n", "clock_stop", OPTIONS)
    clock = clk_hold.clock_source("low", vdd, HOLD_START, HOLD_STOP, STOP)
    deck, count = bench.HARNESS_CLOCK.subn(lambda match: clock, deck)
    if count != 1:
        raise bench.BenchError("the deck has no single vclock_in pulse line to replace")
    bench.run(deck, folder, "clock_stop")
    waves = read_wrdata(folder / "clock_stop.txt", VECTORS)
    time = waves["time"]
    threshold = probes.LOGIC_THRESHOLD
    ready = waves[probes.READY]

    # ready before the stop, the loss flag and ready's fall after it
    if measure.window_mean(time, ready, PERIOD, *BEFORE) <= threshold:
        raise measure.MeasureError("ready is not high before the clock stops")
    flag = measure.first_fall(time, waves[CLOCK_GOOD], threshold, HOLD_START)
    bench.emit("flag_us", (flag - HOLD_START) * 1e6)
    bench.emit("ready_fall_after_flag_us", (measure.first_fall(time, ready, threshold, HOLD_START) - flag) * 1e6)

    # outputs back within 1% of their value before the stop, against ready's return
    outputs = bench.output_currents(waves)
    recovery, finals = measure.outputs_settle(time, outputs, PERIOD, BEFORE, HOLD_STOP)
    rise = measure.last_rise(time, ready, threshold, HOLD_STOP)
    bench.emit("recover_us", recovery * 1e6)
    bench.emit("ready_rise_us", (rise - HOLD_STOP) * 1e6)
    bench.emit("ready_margin_us", (rise - HOLD_STOP - recovery) * 1e6)
    after = time >= HOLD_STOP
    bench.emit("ready_early_samples",
               measure.early_ready(time[after], ready[after], threshold,
                                   [tail[after] for tail in outputs], finals, PERIOD), digits=6)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"clock_stop: {error}", file=sys.stderr)
        sys.exit(1)
