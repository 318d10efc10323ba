# Plot the RBL model against cells per RBL

import csv
import sys
from pathlib import Path

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError:
    sys.exit("plot_model.py: matplotlib is missing (pip install matplotlib)")

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "model_curves"
PNG = ROOT / "doc" / "img" / "model_cells.png"
CURVES = [("corners", "tt", "tt, 0.60 V, 27 C"), ("supply", "ss_cold_vdd_0.55", "ss_cold, 0.55 V, 0 C"),
          ("supply", "ss_cold_vdd_0.6", "ss, 0.60 V, 0 C"), ("corners", "ff_hot", "ff_hot, 0.66 V, 70 C")]


def read_curve(path):
    """Rows of curve.csv by source: {source: [(cells, margin_mv, read_time_ns)]}."""
    if not path.is_file():
        sys.exit(f"plot_model.py: {path} is missing; run make model-curves first")
    rows = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            try:
                point = (int(row["cells"]), float(row["margin_mv"]), float(row["read_time_ns"]))
            except (KeyError, ValueError):
                sys.exit(f"plot_model.py: {path} holds a row that is not a number")
            rows.setdefault(row["source"], []).append(point)
    if "model" not in rows or "transistors" not in rows:
        sys.exit(f"plot_model.py: {path} lacks the model curve or the transistor points")
    return rows


# Draw the margin and the read time against the cells per RBL
figure, (margin_axes, time_axes) = plt.subplots(1, 2, figsize=(8.5, 3.4), dpi=90)
for run, corner, label in CURVES:
    path = RUNS / run / "spec" / "model" / corner / "curve.csv"
    print(f"plot_model.py: reading {path}")
    rows = read_curve(path)
    cells, margin, time = zip(*rows["model"])
    line, = margin_axes.plot(cells, margin, label=label)
    time_axes.plot(cells, time, color=line.get_color())
    cells, margin, time = zip(*rows["transistors"])
    margin_axes.plot(cells, margin, "o", color=line.get_color(), markersize=4)
    time_axes.plot(cells, time, "o", color=line.get_color(), markersize=4)

margin_axes.axhline(100, color="grey", linestyle=":", linewidth=1)
time_axes.axhline(95, color="grey", linestyle=":", linewidth=1)
for axes in (margin_axes, time_axes):
    axes.set_xscale("log", base=2)
    axes.set_xticks([16, 32, 64, 128, 256, 512, 1024])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("cells per RBL")
    axes.grid(True, linewidth=0.3)
margin_axes.set_ylabel("RBL margin at the sense time (mV)")
time_axes.set_ylabel("CLK to sense output, read 0 (ns)")
margin_axes.legend(fontsize=7)
figure.text(0.01, 0.01, "lines: model; dots: transistor columns (RWL held for the read time); "
            "make model-curves", fontsize=6)
figure.tight_layout(rect=(0, 0.03, 1, 1))

PNG.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(PNG)
print(f"plot_model.py: wrote {PNG}, {PNG.stat().st_size // 1024} kB")
