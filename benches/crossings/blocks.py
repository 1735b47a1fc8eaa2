#!/usr/bin/env python3
"""Block testbenches at the crossings"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
BLOCKS = ["clk_nov", "clk_loss", "sc_res", "bias_dist"]
WORKERS = 3

# name: process, supply, temperature, res, cap
CROSSINGS = {
    "ss_cold_1v98": ("ss", 1.98, -40, "high", "high"),
    "ff_hot_1v62": ("ff", 1.62, 125, "low", "low"),
    "tt_cold": ("tt", 1.8, -40, "nom", "nom"),
    "tt_hot": ("tt", 1.8, 125, "nom", "nom"),
    "ss_rclow": ("ss", 1.62, -40, "low", "low"),
    "ff_rchigh": ("ff", 1.98, 125, "high", "high"),
}

# clk_nov has no resistor or MIM capacitor, so its passive crossings equal ss_cold and ff_hot;
# clk_loss is clk_nov's clock-loss bench
NO_PASSIVES = ("clk_nov", "clk_loss")
SKIPPED = {(block, crossing) for block in NO_PASSIVES for crossing in ("ss_rclow", "ff_rchigh")}

# bias_dist input current over the generator's whole span (ff_cold low range to ss_hot high range)
BIAS_DIST_CURRENTS = "ilow=8u ihigh=80u"

FAILURE = re.compile(r"^\s*error|\berror:|fatal|aborted|simulation interrupted|= failed|"
                     r"not found, no figures", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class CrossingError(RuntimeError):
    pass


def model_lines(process, res, cap):
    """The kit's corner files, as signoff's own run header lists them."""
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    names = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    switches = [f".param {name}={value}" for name, value in
                [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                 ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    return "\n".join(switches + [f".include {COMBINED}/{name}" for name in names])


def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise CrossingError(f"expected one {what} line, found {count}")
    return result


def crossing_deck(text, block, crossing):
    process, supply, temperature, res, cap = CROSSINGS[crossing]

    # drop the deck's own corner parameter files
    text, count = re.subn(r"^\.include \S*/continuous/parameters_(res|cap)_\w+\.spice\n", "",
                          text, flags=re.M)
    if block not in NO_PASSIVES and count == 0:
        raise CrossingError("no parameter include lines to replace")

    # put the crossing's models, supply and temperature in place
    text = substitute(text, r"^\.lib \S+/sky130\.lib\.spice \w+$",
                      lambda match: model_lines(process, res, cap), "kit library")
    if block == "bias_dist":
        text = substitute(text, r"^\.param supply=\S+ ilow=\S+ ihigh=\S+$",
                          f".param supply={supply} {BIAS_DIST_CURRENTS}", "supply")
    else:
        text = substitute(text, r"^\.param vsup=\S+$", f".param vsup={supply}", "supply")
    text = substitute(text, r"^\.temp \S+$", f".temp {temperature}", "temperature")

    title, _, rest = text.partition("\n")
    return f"{title} at {crossing}\n{rest}"


def run(deck):
    """One ngspice run from the project root, which the block decks expect."""
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=1800)
    output = result.stdout + result.stderr
    log.write_text(output)
    problems = FAILURE.findall(output)
    if result.returncode != 0:
        problems.append(f"exit code {result.returncode}")
    figures = FIGURE.findall(output)
    if not figures:
        problems.append("no figures printed")
    return deck.stem, problems, figures


def main():
    if len(sys.argv) != 2:
        raise CrossingError("usage: blocks.py OUTPUT_FOLDER")
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # write every deck first, so that a missing corner line stops the run early
    decks = []
    for block in BLOCKS:
        source = (ROOT / "benches" / "blocks" / f"{block}_tb.spice").read_text()
        for crossing in CROSSINGS:
            if (block, crossing) in SKIPPED:
                print(f"skip {block} at {crossing}: no resistor or MIM capacitor", flush=True)
                continue
            try:
                text = crossing_deck(source, block, crossing)
            except CrossingError as error:
                raise CrossingError(f"{block}_tb.spice: {error}") from None
            deck = folder / f"{block}_{crossing}.spice"
            deck.write_text(text)
            decks.append(deck)

    # run three at a time
    failed = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for name, problems, figures in pool.map(run, decks):
            print(f"{name}: {'FAILED' if problems else 'ran'}", flush=True)
            for problem in problems:
                print(f"  {problem.strip()}", flush=True)
            for figure, value in figures:
                print(f"  {figure} = {value}", flush=True)
            if problems:
                failed.append(name)
    if failed:
        raise CrossingError(f"{len(failed)} of {len(decks)} runs failed: {', '.join(failed)}")
    print(f"all {len(decks)} block runs completed", flush=True)


if __name__ == "__main__":
    try:
        main()
    except CrossingError as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
