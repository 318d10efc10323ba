"""RBL model bench: block characterisation, model, transistor columns."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kabrbl import read_wrdata
from kabrbl.model import Column, ParameterError, column_failure, margin, read_time

CELLS = (128, 256, 512)
CURVE_CELLS = (16, 32, 64, 128, 192, 256, 384, 512, 768, 1024)
RWL_FRACTIONS = (0.0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
SENSE_SLOPES = (1e6, 4e6, 16e6, 64e6, 256e6)
CAP_POINTS = 12
MISMATCH_SAMPLES = 50
READ_BUDGET = 95e-9
RBL_WIRE = 0.6e-15
SWEEP_STEP = 0.005
HELD_STOP = 500e-9
MODEL_STOP = 2e-6
ERROR_CAP = 1e4
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILED = re.compile(r"^(error|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted)",
                    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation that failed or left no usable result."""


# Deck pieces

def setup(paths):
    return "\n".join([f".include {paths['header']}", f".include {paths['netlist']}",
                      f".include {paths['stdcells']}"])


DC_DECK = """kabrbl model: RBL currents against the RBL level
{setup}
vdd vdd 0 {vdd}
vsclk sclk 0 {vdd}
vrbl rbl 0 {vdd}

* Accessed cells storing 0 at each RWL level
* WL is held high with BL and BLB at the stored data, so that no sweep step can flip a cell.
* Only RA, RD and RF reach the RBL, and RD's gate sits at VDD either way.
{stacks}

* Accessed cell storing 1, and idle cells storing 0 and 1
voff rbl rbl_off 0
xoff vdd vdd vdd 0 rbl_off vdd vdd 0 kabrbl_cell
vidle0 rbl rbl_idle0 0
xidle0 vdd 0 0 vdd rbl_idle0 vdd vdd 0 kabrbl_cell
vidle1 rbl rbl_idle1 0
xidle1 vdd 0 vdd 0 rbl_idle1 vdd vdd 0 kabrbl_cell

* Column periphery while a read evaluates: precharge off, sense stage clocked
vperiph rbl rbl_periph 0
xcol 0 0 vdd 0 0 rbl_periph vdd 0 kabrbl_col
xsense rbl_periph sclk dout vdd 0 kabrbl_sense

.control
set wr_singlescale
set wr_vecnames
dc vrbl 0 {vdd} {step}
wrdata dc.txt v(rbl) {stack_currents} i(voff) i(vidle0) i(vidle1) i(vperiph) v(xsense.so) {stack_states} v(xoff.qb) v(xidle0.qb) v(xidle1.qb)
.endc
.end
"""

CAP_DECK = """kabrbl model: RBL capacitance of a cell and of the periphery
{setup}
vdd vdd 0 {vdd}
vsclk sclk 0 {vdd}
vrbl rbl 0 dc {vdd} ac 1

* Idle cell storing 0, and the periphery while a read evaluates
vcell rbl rbl_cell 0
xcell vdd 0 0 vdd rbl_cell vdd vdd 0 kabrbl_cell
vperiph rbl rbl_periph 0
xcol 0 0 vdd 0 0 rbl_periph vdd 0 kabrbl_col
xsense rbl_periph sclk dout vdd 0 kabrbl_sense

.control
set wr_singlescale
echo "rbl cell column" > cap.txt
foreach level {levels}
  alter vrbl dc = $level
  ac lin 1 1meg 1meg
  let cell = abs(imag(i(vcell))) / (2 * pi * 1e6)
  let column = abs(imag(i(vperiph))) / (2 * pi * 1e6)
  echo "$level $&cell $&column" >> cap.txt
end
.endc
.end
"""

# The clock and the control and decoder stand-ins, as in the rbl bench, with two accessed cells
# on the row (one a column) and the gate load and wire of the other 14
DRIVERS = """vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {high} 2000n 1)
xclk1 clk_a clk_src vdd 0 sg13g2_buf_1
xclk2 clk clk_a vdd 0 sg13g2_buf_2
vrden rden_src 0 {vdd}
xrden rden rden_src vdd 0 sg13g2_buf_1
vsel sel_src 0 {vdd}
xsel sel sel_src vdd 0 sg13g2_buf_1
xsand sclk_a clk rden vdd 0 sg13g2_and2_1
xsbuf sclk sclk_a vdd 0 sg13g2_buf_2
xpre1 pre_a sclk vdd 0 sg13g2_buf_1
xpre2 pre_n pre_a vdd 0 sg13g2_buf_2
xrand rwlen_a clk rden vdd 0 sg13g2_and2_1
xrbuf rwlen rwlen_a vdd 0 sg13g2_buf_2
xsclkp vdd sclk vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=14
xsclkn 0 sclk 0 0 sg13_lv_nmos w=0.3u l=0.13u m=14
xwsclk sclk 0 cparasitic C=23.9f
xpren vdd pre_n vdd vdd sg13_lv_pmos w=1.5u l=0.2u m=14
xwpren pre_n 0 cparasitic C=23.9f
xdec rwlb rwlen sel vdd vdd 0 sg13g2_nand3_1
xdrv rwl rwlb vdd 0 sg13g2_inv_2
xra rbl_dummy rwl vdd 0 sg13_lv_nmos w=0.3u l=0.5u m=14
xrf 0 rwl 0 0 sg13_lv_nmos w=0.9u l=0.13u m=14
xrp vdd rwl vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=14
xwrwl rwl 0 cparasitic C=31f
vdummy rbl_dummy 0 {vdd}
"""

DRIVE_DECK = """kabrbl model: RWL edge and sense time
{setup}
{drivers}
* The two accessed cells, with their RBLs held at VDD
vrbl rbl 0 {vdd}
xc0 0 rwl 0 0 rbl vdd vdd 0 kabrbl_cell
xc1 0 rwl 0 0 rbl vdd vdd 0 kabrbl_cell
xs0 rbl sclk dout0 vdd 0 kabrbl_sense
xs1 rbl sclk dout1 vdd 0 kabrbl_sense
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 200n 0 0.5n
wrdata drive.txt v(clk) v(rwl) v(sclk)
.endc
.end
"""

# The accessed cell is extracted; the other N-1 cells are RA devices of kabrbl_cell with their
# node A held at VDD, and the drawn array's 0.6 fF of RBL wire a row
COLUMN_DECK = """kabrbl model: transistor column of {cells} cells, RWL held
{setup}
{drivers}
* A second SCLK chain with the standard 105 ns high phase marks the fixed sense time
vref ref_src 0 pulse(0 {vdd} 20n 1n 1n 104n 2000n 1)
xref1 ref_a ref_src vdd 0 sg13g2_buf_1
xref2 ref_clk ref_a vdd 0 sg13g2_buf_2
xrsand ref_sa ref_clk rden vdd 0 sg13g2_and2_1
xrsbuf ref_sclk ref_sa vdd 0 sg13g2_buf_2
xrsclkp vdd ref_sclk vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=14
xrsclkn 0 ref_sclk 0 0 sg13_lv_nmos w=0.3u l=0.13u m=14
xrwsclk ref_sclk 0 cparasitic C=23.9f
xrs0 vdd ref_sclk ref_dout0 vdd 0 kabrbl_sense
xrs1 vdd ref_sclk ref_dout1 vdd 0 kabrbl_sense
{columns}
.control
set wr_singlescale
set wr_vecnames
tran 0.5n {stop} 0 0.5n
wrdata column{cells}.txt v(clk) v(ref_sclk) v(rwl) v(rbl0) v(rbl1) v(xs0.so)
.endc
.end
"""

COLUMN = """* Column {index}: the accessed cell stores {bit}
xc{index} 0 rwl bl{index} blb{index} rbl{index} vdd vdd 0 kabrbl_cell
xload{index} rbl{index} 0 vdd 0 sg13_lv_nmos w=0.3u l=0.5u m={idle}
xwire{index} rbl{index} 0 cparasitic C={wire:.4g}
xcol{index} 0 0 pre_n bl{index} blb{index} rbl{index} vdd 0 kabrbl_col
xs{index} rbl{index} sclk dout{index} vdd 0 kabrbl_sense
xd{index} dout_load{index} dout{index} vdd 0 sg13g2_buf_1
.ic v(rbl{index})={vdd} v(bl{index})=0 v(blb{index})=0 v(xc{index}.q)={q} v(xc{index}.qb)={qb}
.ic v(xs{index}.m)={vdd} v(xs{index}.mb)=0 v(xs{index}.s)=0 v(xs{index}.sb)={vdd}
"""

SENSE_DECK = """kabrbl model: sense inverter delay against the RBL slope
{setup}
vdd vdd 0 {vdd}
vsclk sclk 0 {vdd}
{stages}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {stop} 0 1n
wrdata sense.txt {nodes}
.endc
.end
"""

MISMATCH_DECK = """kabrbl model: read stack current under mismatch
{setup}
vdd vdd 0 {vdd}
vrbl rbl 0 {bias}
{stacks}
.control
op
print {currents} > mismatch.txt
.endc
.end
"""


# Simulation

def write_spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, outputs):
    """Run one deck in ngspice and return the paths of its outputs; raise BenchError on any failure."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"model: simulating {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return [folder / output for output in outputs]


def table(path, columns):
    try:
        names, values = read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    index = {}
    for column in columns:
        if column not in names:
            raise BenchError(f"{path}: no column {column}")
        index[column] = values[:, names.index(column)]
    return index


def crossing(time, value, level, rising, start=0.0):
    above = value > level
    hits = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    for k in hits:
        when = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        if when >= start:
            return float(when)
    return None


# Characterisation

def characterise(folder, paths, vdd):
    """Block simulations at this corner, gathered into the model's Column."""
    common = {"setup": setup(paths), "vdd": vdd}

    # Currents against the RBL level
    stacks, currents, states = [], [], []
    for k, fraction in enumerate(RWL_FRACTIONS):
        stacks.append(f"vstack{k} rbl rbl_stack{k} 0\nvrwl{k} rwl{k} 0 {fraction * vdd:.6g}\n"
                      f"xstack{k} vdd rwl{k} 0 vdd rbl_stack{k} vdd vdd 0 kabrbl_cell")
        currents.append(f"i(vstack{k})")
        states.append(f"v(xstack{k}.qb)")
    (dc_path,) = simulate(folder, "dc", DC_DECK.format(
        **common, stacks="\n".join(stacks), stack_currents=" ".join(currents),
        stack_states=" ".join(states), step=SWEEP_STEP), ["dc.txt"])
    dc = table(dc_path, ["v(rbl)", "i(voff)", "i(vidle0)", "i(vidle1)", "i(vperiph)", "v(xsense.so)",
                         "v(xoff.qb)", "v(xidle0.qb)", "v(xidle1.qb)"] + currents + states)
    rbl = dc["v(rbl)"]
    for name, high in [(state, True) for state in states + ["v(xidle0.qb)"]] + \
                      [("v(xoff.qb)", False), ("v(xidle1.qb)", False)]:
        if (np.min(dc[name]) < 0.9 * vdd) if high else (np.max(dc[name]) > 0.1 * vdd):
            raise BenchError(f"dc: {name} lost its stored level during the sweep")
    so = dc["v(xsense.so)"]
    trip = crossing(rbl[::-1], so[::-1], vdd / 2, rising=True)
    if trip is None:
        raise BenchError("dc: the sense inverter does not switch over the RBL sweep")

    # Capacitance against the RBL level
    levels = " ".join(f"{level:.4f}" for level in np.linspace(0, vdd, CAP_POINTS))
    (cap_path,) = simulate(folder, "cap", CAP_DECK.format(**common, levels=levels), ["cap.txt"])
    cap = table(cap_path, ["rbl", "cell", "column"])
    if len(cap["rbl"]) != CAP_POINTS:
        raise BenchError(f"cap: {len(cap['rbl'])} bias points, {CAP_POINTS} expected")

    # RWL edge and sense time
    (drive_path,) = simulate(folder, "drive", DRIVE_DECK.format(
        **common, drivers=DRIVERS.format(vdd=vdd, high="104n")), ["drive.txt"])
    drive = table(drive_path, ["time", "v(clk)", "v(rwl)", "v(sclk)"])
    time = drive["time"]
    clk = crossing(time, drive["v(clk)"], vdd / 2, rising=True)
    sclk = crossing(time, drive["v(sclk)"], vdd / 2, rising=False, start=clk or 0.0)
    settled = crossing(time, drive["v(rwl)"], 0.995 * vdd, rising=True, start=clk or 0.0)
    if clk is None or sclk is None or settled is None:
        raise BenchError("drive: CLK, SCLK or RWL has no edge")
    edge = (time >= clk) & (time <= settled + 5e-9)

    # Sense delay against the RBL slope
    stages, nodes = [], []
    for k, slope in enumerate(SENSE_SLOPES):
        fall = vdd / slope
        stages.append(f"vramp{k} rbl{k} 0 pwl(0 {vdd} 10n {vdd} {10e-9 + fall:.6g} 0)\n"
                      f"xsense{k} rbl{k} sclk dout{k} vdd 0 kabrbl_sense")
        nodes += [f"v(rbl{k})", f"v(xsense{k}.so)"]
    (sense_path,) = simulate(folder, "sense", SENSE_DECK.format(
        **common, stages="\n".join(stages), nodes=" ".join(nodes),
        stop=f"{10e-9 + vdd / SENSE_SLOPES[0] + 20e-9:.6g}"), ["sense.txt"])
    sense = table(sense_path, ["time"] + nodes)
    delays = []
    for k in range(len(SENSE_SLOPES)):
        reach = crossing(sense["time"], sense[f"v(rbl{k})"], trip, rising=False)
        switch = crossing(sense["time"], sense[f"v(xsense{k}.so)"], vdd / 2, rising=True)
        if reach is None or switch is None:
            raise BenchError(f"sense: stage {k} does not switch on its ramp")
        delays.append(switch - reach)

    # Scale the extracted wire as the kit scales its wire loads at this cap corner
    wire = extracted_wire(paths["netlist"])
    cell = np.interp(rbl, cap["rbl"], cap["cell"]) + (wire_factor(paths["header"]) - 1) * wire

    column = Column(
        vdd=vdd, rbl=rbl, rwl_fraction=np.array(RWL_FRACTIONS),
        stack=np.array([dc[name] for name in currents]), off_stack=dc["i(voff)"],
        idle=np.array([dc["i(vidle0)"], dc["i(vidle1)"]]), periphery=dc["i(vperiph)"],
        cell=cell, column=np.interp(rbl, cap["rbl"], cap["column"]),
        rwl_time=time[edge] - clk, rwl_level=drive["v(rwl)"][edge], sense_time=float(sclk - clk),
        trip=float(trip), sense_slope=np.array(SENSE_SLOPES), sense_delay=np.array(delays))
    return column


def extracted_wire(netlist, cell="kabrbl_cell", net="RBL"):
    """Sum of the extracted capacitors on one net of a cell (F)."""
    inside, total, found = False, 0.0, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            if net.lower() in (words[1].lower(), words[2].lower()):
                try:
                    total += float(words[3])
                except ValueError:
                    raise BenchError(f"{netlist}: capacitor {words[0]} has no plain value") from None
    if not found:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    if total <= 0:
        raise BenchError(f"{netlist}: {cell} has no extracted capacitance on {net}")
    return total


def wire_factor(header):
    """The kit's scale of wire capacitance (cap_cpara) at the cap corner that the header loads."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{header}: no cap corner")
    library, section = match.groups()
    text = Path(library).read_text()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    value = body and re.search(r"cap_cpara\s*=\s*([0-9.eE+-]+)", body.group(1))
    if not value:
        raise BenchError(f"{library}: no cap_cpara in section {section}")
    return float(value.group(1))


def mismatch_header(header):
    """A copy of the corner's header with the kit's mismatch section of the low-voltage MOS."""
    text = Path(header).read_text()
    changed, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text,
                             flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{header}: no single low-voltage MOS corner line to give mismatch")
    return changed


def stack_spread(folder, paths, column):
    """Strength of each read stack under mismatch, against the nominal stack, at the trip level."""
    header = folder / "header_mismatch.spice"
    header.write_text(mismatch_header(paths["header"]))
    stacks, currents = [], []
    for k in range(MISMATCH_SAMPLES):
        stacks.append(f"vm{k} rbl rbl{k} 0\nxm{k} vdd vdd 0 vdd rbl{k} vdd vdd 0 kabrbl_cell")
        currents.append(f"i(vm{k})")
    deck = MISMATCH_DECK.format(setup=setup(paths | {"header": header}), vdd=column.vdd,
                                bias=f"{column.trip:.6g}", stacks="\n".join(stacks),
                                currents=" ".join(currents))
    (path,) = simulate(folder, "mismatch", deck, ["mismatch.txt"])
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*i\(vm(\d+)\)\s*=\s*(\S+)", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(MISMATCH_SAMPLES)):
        raise BenchError(f"mismatch: {len(values)} of {MISMATCH_SAMPLES} stack currents read")
    current = np.array([values[k] for k in range(MISMATCH_SAMPLES)])
    nominal = float(np.interp(column.trip, column.rbl, column.stack[-1]))
    if np.any(current <= 0) or nominal <= 0:
        raise BenchError("mismatch: a read stack carries no current")
    return current / nominal


# Transistor columns

def transistor_column(folder, paths, vdd, cells):
    """Margin at the fixed sense time and read time of a transistor column, RWL held until the trip."""
    columns = "".join(COLUMN.format(index=index, bit=bit, idle=cells - 1, wire=(cells - 1) * RBL_WIRE,
                                    vdd=vdd, q=vdd if bit else 0, qb=0 if bit else vdd)
                      for index, bit in ((0, 0), (1, 1)))
    deck = COLUMN_DECK.format(setup=setup(paths), cells=cells, columns=columns, stop=f"{HELD_STOP:.6g}",
                              drivers=DRIVERS.format(vdd=vdd, high=f"{HELD_STOP:.6g}"), vdd=vdd)
    (path,) = simulate(folder, f"column{cells}", deck, [f"column{cells}.txt"])
    wave = table(path, ["time", "v(clk)", "v(ref_sclk)", "v(rwl)", "v(rbl0)", "v(rbl1)", "v(xs0.so)"])
    time = wave["time"]
    clk = crossing(time, wave["v(clk)"], vdd / 2, rising=True)
    sense = crossing(time, wave["v(ref_sclk)"], vdd / 2, rising=False, start=clk or 0.0)
    if clk is None or sense is None:
        raise BenchError(f"column{cells}: no CLK or reference SCLK edge")
    level_one = float(np.interp(sense, time, wave["v(rbl1)"]))
    level_zero = float(np.interp(sense, time, wave["v(rbl0)"]))
    switch = crossing(time, wave["v(xs0.so)"], vdd / 2, rising=True, start=clk)
    return {"margin": level_one - level_zero, "read_time": math.inf if switch is None else switch - clk}


def error_pct(model, reference):
    """Model error against the transistors; a figure that one side lacks reads as ERROR_CAP."""
    if not math.isfinite(model) or not math.isfinite(reference) or reference == 0:
        return ERROR_CAP
    return min(abs(model - reference) / abs(reference) * 100, ERROR_CAP)


def bounded(seconds, bound):
    """A read time in ns, with a read that never trips given as the simulated bound."""
    return min(seconds, bound) * 1e9


# Bench

def run(folder, paths, vdd):
    write_spiceinit(folder)
    column = characterise(folder, paths, vdd)
    strength = stack_spread(folder, paths, column)
    print(f"model: trip {column.trip:.3f} V, sense time {column.sense_time * 1e9:.1f} ns, "
          f"cell {np.interp(vdd / 2, column.rbl, column.cell) * 1e15:.3f} fF, "
          f"column {np.interp(vdd / 2, column.rbl, column.column) * 1e15:.2f} fF", flush=True)

    # Predict every cell count once, for the checkpoints and for the curve
    predicted = {cells: (margin(column, cells), float(read_time(column, cells, stop=MODEL_STOP)[0]))
                 for cells in sorted(set(CURVE_CELLS) | set(CELLS))}

    figures = {}
    for cells in CELLS:
        reference = transistor_column(folder, paths, vdd, cells)
        predicted_margin, predicted_time = predicted[cells]
        print(f"model: {cells} cells, margin {predicted_margin * 1e3:.1f} mV (transistors "
              f"{reference['margin'] * 1e3:.1f}), read time {predicted_time * 1e9:.1f} ns "
              f"(transistors {reference['read_time'] * 1e9:.1f})", flush=True)
        figures[f"margin{cells}_mv"] = predicted_margin * 1e3
        figures[f"transistor_margin{cells}_mv"] = reference["margin"] * 1e3
        figures[f"read_time{cells}_ns"] = bounded(predicted_time, MODEL_STOP)
        figures[f"transistor_read_time{cells}_ns"] = bounded(reference["read_time"], HELD_STOP)
        figures[f"margin_error{cells}_pct"] = error_pct(predicted_margin, reference["margin"])
        figures[f"time_error{cells}_pct"] = error_pct(predicted_time, reference["read_time"])
    figures["error_pct"] = figures["margin_error128_pct"]

    # Write the model's curves against the cells per RBL, with the transistor points, for the porting note
    with open(folder / "curve.csv", "w") as stream:
        stream.write("cells,margin_mv,read_time_ns,source\n")
        for cells in CURVE_CELLS:
            predicted_margin, predicted_time = predicted[cells]
            stream.write(f"{cells},{predicted_margin * 1e3:.2f},{bounded(predicted_time, MODEL_STOP):.2f},model\n")
        for cells in CELLS:
            stream.write(f"{cells},{figures[f'transistor_margin{cells}_mv']:.2f},"
                         f"{figures[f'transistor_read_time{cells}_ns']:.2f},transistors\n")

    # Read time of a 128-cell column under read stack mismatch
    log_sigma = float(np.std(np.log(strength), ddof=1))
    times = read_time(column, CELLS[0], strength, stop=MODEL_STOP)
    figures["stack_sigma_pct"] = log_sigma * 100
    spread = float(np.mean(times) + 3 * np.std(times, ddof=1)) if np.all(np.isfinite(times)) else math.inf
    figures["read_time_3sigma_ns"] = bounded(spread, MODEL_STOP)
    failure, exact = column_failure(column, CELLS[0], log_sigma, READ_BUDGET)
    if not exact:
        print("model: no read stack within 8 sigma misses the budget, so column_fail_ppm is an upper bound")
    figures["column_fail_ppm"] = failure * 1e6
    figures["cell_ff"] = float(np.interp(vdd / 2, column.rbl, column.cell) * 1e15)
    figures["trip_mv"] = column.trip * 1e3
    return figures


def report(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} has no finite value")
        lines.append(f"{name} = {value:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kabrbl.modelbench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist and math.isfinite(args.vdd)):
        print("model: give the folder, header, netlist and VDD, or run under signoff", file=sys.stderr)
        return 2
    stdcells = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                / "spice" / "sg13g2_stdcell.spice")
    paths = {"header": Path(args.header).resolve(), "netlist": Path(args.netlist).resolve(),
             "stdcells": stdcells}
    for name, path in paths.items():
        if not path.is_file():
            print(f"model: no {name} file {path}", file=sys.stderr)
            return 2
    try:
        figures = run(Path(args.folder).resolve(), paths, args.vdd)
        print("\n".join(report(figures)))
    except (BenchError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
