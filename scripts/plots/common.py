"""Datasheet plot helpers"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib                                       # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt                         # noqa: E402
from PIL import Image                                   # noqa: E402

from cgmbias.waveform import WaveformError, read_wrdata  # noqa: E402

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
SIZE_LIMIT = 60_000
COLOURS_IN_PNG = 256
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#b8860b"]
BAND_COLOUR = "#d8d8d8"
RANGE_NAMES = {0: "low range", 1: "high range"}


class PlotError(RuntimeError):
    pass


def arguments(description, source_help):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("source", type=Path, help=source_help)
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", required=True,
                        help="the run that made the data, as the caption should name it")
    return parser.parse_args()


def corner_of(folder):
    """Corner and range of a signoff run folder (CORNER or CORNER_range_high_R)."""
    match = re.fullmatch(r"(\w+?)(?:_range_high_([01]))?(?:_sample_\d+)?", folder.name)
    if not match:
        raise PlotError(f"cannot read the corner from the folder name {folder.name}")
    range_high = None if match.group(2) is None else int(match.group(2))
    return match.group(1), range_high


def range_name(range_high, folder):
    if range_high is None:
        raise PlotError(f"the folder name {folder.name} gives no range_high")
    return RANGE_NAMES[range_high]


def deck_vectors(folder, wave_file):
    """Vector names of a wrdata file, from the deck that wrote it."""
    pattern = re.compile(rf"^\s*wrdata\s+{re.escape(wave_file)}\s+(.+)$", re.M)
    found = []
    for deck in sorted(folder.glob("*.sp")):
        for match in pattern.finditer(deck.read_text()):
            found.append((deck.name, match.group(1).split()))
    if not found:
        raise PlotError(f"no deck in {folder} writes {wave_file}")
    if any(names != found[0][1] for _, names in found):
        raise PlotError(f"the decks in {folder} write {wave_file} with different vectors")
    return found[0][1]


def load_waves(folder, wave_file, needed):
    """The waveforms of a run folder, checked for the vectors a plot needs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    names = deck_vectors(folder, wave_file)
    missing = [name for name in needed if name not in names]
    if missing:
        raise PlotError(f"{folder / wave_file} holds no {', '.join(missing)}")
    try:
        return read_wrdata(folder / wave_file, names)
    except WaveformError as error:
        raise PlotError(str(error)) from None


def logged_figure(folder, log_name, figure):
    """A figure the bench printed in its log, or None when the log is absent."""
    log = Path(folder) / log_name
    if not log.is_file():
        return None
    match = re.search(rf"^{re.escape(figure)}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if not match:
        raise PlotError(f"{log} has no value for {figure}")
    return float(match.group(1))


def check_figure(folder, log_name, figure, value, tolerance):
    """Fail when the plot's own reading differs from the bench's figure."""
    logged = logged_figure(folder, log_name, figure)
    if logged is None:
        print(f"{figure} = {value:.5g}, with no {log_name} in {folder} to compare", flush=True)
        return
    if abs(value - logged) > tolerance:
        raise PlotError(f"{figure} reads {value:.5g} here but {logged:.5g} in "
                        f"{Path(folder) / log_name}")
    print(f"{figure} = {value:.5g}, as the bench printed in {log_name}", flush=True)


def netlist_note(folder):
    """Which cells of a run were extracted and which came from schematics."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"no {cells} to tell the netlist of the run")
    text = cells.read_text()
    defined = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if not defined:
        raise PlotError(f"{cells} defines no subcircuit")
    extracted = set(re.findall(r"^\*\s*(\S+), extracted\b", text, re.M))
    own = [name for name in defined if not name.startswith("sky130_")]
    drawn = [name for name in own if name in extracted]
    schematic = [name for name in own if name not in extracted] + ["top level"]
    parts = []
    if drawn:
        parts.append(f"{', '.join(drawn)} extracted")
    parts.append(f"{join_words(schematic)} from schematics")
    return "Transistor level, " + ", ".join(parts)


def join_words(words):
    if len(words) == 1:
        return words[0]
    return ", ".join(words[:-1]) + " and " + words[-1]


def figure(rows=1, columns=1, **options):
    fig, axes = plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)
    fig.subplots_adjust(left=0.11, right=0.89, top=0.88, bottom=0.2)
    return fig, axes


def style(axis):
    axis.grid(True, color="#e4e4e4", linewidth=0.6)
    axis.tick_params(labelsize=8)
    for side in ("top", "right"):
        axis.spines[side].set_visible(False)


def finish(fig, title, caption, output):
    """Title above, caption below, and a small PNG."""
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=7, wrap=True)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # Save through a 256-colour octree palette to keep the PNG small, because the
    # antialiased waveforms take 60 kB or more in full colour. The default
    # median cut merges the thin trace colours, so octree is used.
    fig.canvas.draw()
    width, height = fig.canvas.get_width_height()
    image = Image.frombuffer("RGBA", (width, height), fig.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    palette = image.convert("RGB").quantize(colors=COLOURS_IN_PNG,
                                            method=Image.Quantize.FASTOCTREE)
    palette.save(output, optimize=True)
    plt.close(fig)
    size = output.stat().st_size
    print(f"wrote {output} ({size / 1000:.1f} kB)", flush=True)
    if size > SIZE_LIMIT:
        output.unlink()
        raise PlotError(f"{output} takes {size} bytes, over {SIZE_LIMIT}")


def run(name, main):
    try:
        main()
    except (PlotError, RuntimeError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
