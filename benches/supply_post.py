#!/usr/bin/env python3
"""Output current change over the supply step"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import measure, probes              # noqa: E402
from cgmbias.bench import FCK, emit              # noqa: E402
from cgmbias.waveform import read_wrdata         # noqa: E402

PERIOD = 1 / FCK
LOW = (18e-6, 20e-6)
HIGH = (24e-6, 26e-6)
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
GATE_P = probes.voltage("gate_p_a")
SRC = probes.voltage("src_a")
VECTORS += [GATE_P, SRC]


def main():
    waves = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "supply.txt", VECTORS)
    time = waves["time"]
    changes = []
    for k in range(1, 5):
        tail = waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
        low = measure.window_mean(time, tail, PERIOD, *LOW)
        high = measure.window_mean(time, tail, PERIOD, *HIGH)
        changes.append(measure.error_pct(high, low))
        if k == 1:
            emit("iout1_low_supply_ua", low * 1e6)
            emit("iout1_high_supply_ua", high * 1e6)
    emit("change_pct", abs(measure.worst(changes)))

    # M2 drain-source voltage at the low supply
    vds = waves[GATE_P] - waves[SRC]
    emit("m2_vds_low_supply_v", measure.window_mean(time, vds, PERIOD, *LOW))


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
