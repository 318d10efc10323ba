#!/usr/bin/env python3
# Datasheet plots of the RBL and the butterfly

import argparse
import re
import sys
from pathlib import Path

# Import the project's package when run as a script
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np

from kabrbl import butterfly, rbl

RBL_CORNERS = ("ss_cold", "ff_hot")
HOLD_CORNER = ("fs", 70.0)
DPI = 100
SIZE_LIMIT = 100_000


class PlotError(RuntimeError):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; install it with 'python3 -m pip install matplotlib'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def condition(folder):
    """(process, vdd, temp) from the title line of a run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{folder}: no run.sp")
    title = deck.read_text().splitlines()[0]
    match = re.match(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", title)
    if not match:
        raise PlotError(f"{deck}: title line {title!r} names no corner")
    return match.group(1), float(match.group(2)), float(match.group(3))


def shown(folder):
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def netlist_kind(folder):
    """Extracted or schematic, from the cells the run simulated."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{folder}: no cells.spice")
    return "extracted cell" if "extracted by Magic" in cells.read_text() else "schematic cell"


# Compose the RBL figure

def rbl_cycles(path):
    """Time from CLK rising (ns), RBL of the read 1 and of the read 0, and the capture (ns)."""
    try:
        wave = rbl.load(path, rbl.READ_COLUMNS)
        _, (clk_rise, clk_fall, capture) = rbl.read_figures(wave)
    except (OSError, rbl.WaveformError) as error:
        raise PlotError(f"{path}: {error}") from None
    time = wave["time"]
    one, zero = rbl.EXPECTED.index(1), rbl.EXPECTED.index(0)
    period = clk_rise[zero] - clk_rise[one]
    traces = {}
    for name, index in (("read 1", one), ("read 0", zero)):
        inside = (time >= clk_rise[index]) & (time < clk_rise[index] + period)
        traces[name] = ((time[inside] - clk_rise[index]) * 1e9, wave["v(rbl)"][inside])
    vdd = float(np.median(wave["v(vdd)"]))
    return traces, (capture[zero] - clk_rise[zero]) * 1e9, (clk_fall[zero] - clk_rise[zero]) * 1e9, vdd


def plot_rbl(plt, run, out):
    folders = {corner: run / "spec" / "rbl" / corner for corner in RBL_CORNERS}
    figure, axes = plt.subplots(1, len(folders), figsize=(8.0, 3.4), sharey=False)
    notes = []
    for axis, (corner, folder) in zip(axes, folders.items()):
        process, vdd, temp = condition(folder)
        traces, capture, clk_fall, _ = rbl_cycles(folder / "rbl_wave.txt")
        for (name, (time, value)), style in zip(traces.items(), ("-", "--")):
            axis.plot(time, value, style, label=name)
        axis.axvline(clk_fall, color="0.6", linewidth=0.8)
        axis.axvline(capture, color="0.3", linewidth=0.8, linestyle=":")
        axis.set_title(f"{corner}: {process}, {vdd:.2f} V, {temp:.0f} C", fontsize=9)
        axis.set_xlabel("time from CLK rising (ns)")
        axis.set_ylabel("RBL (V)")
        axis.set_xlim(0, 200)
        axis.set_ylim(-0.03, vdd + 0.05)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="center right")
        notes.append(f"{corner} {shown(folder)}")
        kind = netlist_kind(folder)
    caption = f"rbl bench, transistors ({kind}, schematic periphery), nominal; CLK falls at the grey line, capture at the dotted line"
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = out / "rbl_reads.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_curves: {path}: {caption}; runs {', '.join(notes)}")
    return path


# Compose the butterfly figure

def hold_folder(run):
    found = []
    for folder in sorted((run / "spec" / "hold").glob("*")):
        if folder.is_dir() and (folder / "run.sp").is_file():
            process, _, temp = condition(folder)
            if (process, temp) == HOLD_CORNER:
                found.append(folder)
    if len(found) != 1:
        raise PlotError(f"{run}: {len(found)} hold runs at {HOLD_CORNER[0]}, {HOLD_CORNER[1]:g} C, one expected")
    return found[0]


def plot_butterfly(plt, run, out):
    folder = hold_folder(run)
    process, vdd, temp = condition(folder)
    try:
        q_forced, qb_response, _ = butterfly.read_curve(folder / "hold_q.dat")
        qb_forced, q_response, _ = butterfly.read_curve(folder / "hold_qb.dat")
        q_low, q_high = butterfly.lobes(q_forced, qb_response, qb_forced, q_response)
    except (OSError, butterfly.CurveError) as error:
        raise PlotError(str(error)) from None

    figure, axis = plt.subplots(figsize=(4.2, 4.4))
    axis.plot(q_forced, qb_response, label="QB against forced Q")
    axis.plot(q_response, qb_forced, "--", label="Q against forced QB")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_xlim(-0.01, vdd + 0.01)
    axis.set_ylim(-0.01, vdd + 0.01)
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    corner = folder.name.split("_temp")[0]
    axis.set_title(f"hold, {corner}: {process}, {vdd:.2f} V, {temp:.0f} C", fontsize=9)
    snm = min(q_low, q_high) * 1e3
    caption = (f"hold bench, transistors ({netlist_kind(folder)}), nominal;\n"
               f"lobes {q_low * 1e3:.0f} and {q_high * 1e3:.0f} mV, SNM {snm:.0f} mV")
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = out / "butterfly.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_curves: {path}: {caption.replace(chr(10), ' ')}; run {shown(folder)}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the RBL and butterfly plots from signoff run folders")
    parser.add_argument("--rbl", type=Path, required=True, help="out folder of the rbl bench at ss_cold and ff_hot")
    parser.add_argument("--hold", type=Path, required=True, help="out folder of the hold bench at fs_hot")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)

    try:
        plt = pyplot()
        written = [plot_rbl(plt, args.rbl.resolve(), args.out), plot_butterfly(plt, args.hold.resolve(), args.out)]
    except PlotError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    # Keep each image small enough to commit
    large = [f"{path} ({path.stat().st_size} bytes)" for path in written if path.stat().st_size > SIZE_LIMIT]
    if large:
        print(f"plot_curves: larger than {SIZE_LIMIT} bytes: {', '.join(large)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
