"""Read-back errors, access time, read energy and write order from a macro bench's waveforms."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kabrbl import pattern, read_wrdata

BITS = pattern.WORD_BITS
SAMPLE_BEFORE_RISE_NS = 2.0
CLOCK_SEARCH_NS = 20.0
CHARGE_FARADS = 1e-9


class MeasureError(Exception):
    """The waveforms cannot give the figure."""


class AccessError(MeasureError):
    """A read whose output does not change exactly once, after the capture."""


def load(path):
    """{vector name: samples} from an ngspice wrdata file written with wr_singlescale and wr_vecnames, v(x) named x."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        names, values = read_wrdata(path)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if len(values) < 2 or np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: fewer than two rows, or the time column does not rise")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values[:, index] for index, name in enumerate(names)}


def vector(data, name):
    if name not in data:
        raise MeasureError(f"the waveforms have no {name}")
    return data[name]


def crossings(time, wave, level, start=-math.inf, stop=math.inf):
    """[(time, +1 rising or -1 falling)] where wave crosses level within [start, stop)."""
    above = wave > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if start <= moment < stop:
            found.append((moment, 1 if above[index + 1] else -1))
    return found


def clock_rises(data, cycles, vdd):
    """The time CLK crosses VDD/2 rising in each cycle, in seconds, and the end of the last cycle."""
    time, clock = vector(data, "time"), vector(data, "clk")
    rises = []
    for index in range(len(cycles)):
        expected = pattern.rise_ns(index) * 1e-9
        found = [moment for moment, sign in crossings(time, clock, vdd / 2, expected - CLOCK_SEARCH_NS * 1e-9,
                                                     expected + CLOCK_SEARCH_NS * 1e-9) if sign > 0]
        if len(found) != 1:
            raise MeasureError(f"CLK rises {len(found)} times near {expected * 1e9:g} ns")
        rises.append(found[0])
    end = pattern.rise_ns(len(cycles)) * 1e-9
    if time[-1] < end - SAMPLE_BEFORE_RISE_NS * 1e-9:
        raise MeasureError(f"the waveforms end at {time[-1] * 1e9:g} ns, before the last cycle ends at {end * 1e9:g} ns")
    return rises + [min(end, time[-1])]


def level_at(time, wave, moment, vdd):
    """1, 0 or None (between 40% and 60% of VDD) at a moment."""
    value = np.interp(moment, time, wave)
    return 1 if value > 0.6 * vdd else 0 if value < 0.4 * vdd else None


def sclk_fall(data, start, stop, vdd):
    found = [moment for moment, sign in crossings(data["time"], vector(data, "sclk"), vdd / 2, start, stop) if sign < 0]
    if not found:
        raise AccessError(f"SCLK never falls in the read starting at {start * 1e9:g} ns")
    return found[0]


def read_errors(data, cycles, vdd):
    """Bits read wrong: sampled just before the next rising edge, or crossing VDD/2 before the capture."""
    time = vector(data, "time")
    rises = clock_rises(data, cycles, vdd)
    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        start, stop = rises[index], rises[index + 1]
        try:
            capture = sclk_fall(data, start, stop, vdd)
        except AccessError:
            capture = stop
        for bit in range(BITS):
            wave = vector(data, f"dout{bit}")
            early = crossings(time, wave, vdd / 2, start, capture)
            if early or level_at(time, wave, stop - SAMPLE_BEFORE_RISE_NS * 1e-9, vdd) != (cycle.word >> bit & 1):
                errors += 1
    return errors


def access_ns(data, cycles, vdd):
    """Worst time from CLK rising to a changing DOUT bit at VDD/2, over every read."""
    time = vector(data, "time")
    rises = clock_rises(data, cycles, vdd)
    worst = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        start, stop = rises[index], rises[index + 1]
        capture = sclk_fall(data, start, stop, vdd)
        for bit in range(BITS):
            wave = vector(data, f"dout{bit}")
            before = level_at(time, wave, start, vdd)
            expected = cycle.word >> bit & 1
            early = crossings(time, wave, vdd / 2, start, capture)
            late = crossings(time, wave, vdd / 2, capture, stop)
            if early:
                raise AccessError(f"DOUT[{bit}] crosses VDD/2 at {early[0][0] * 1e9:.2f} ns, before the capture, "
                                  f"in the read at {start * 1e9:g} ns")
            if before == expected:
                if late:
                    raise AccessError(f"DOUT[{bit}] changes in the read at {start * 1e9:g} ns, though its value stays {expected}")
                continue
            if len(late) != 1 or late[0][1] != (1 if expected else -1):
                raise AccessError(f"DOUT[{bit}] should change to {expected} in the read at {start * 1e9:g} ns, "
                                  f"and crosses VDD/2 {len(late)} times")
            delay = (late[0][0] - start) * 1e9
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise AccessError("no read changed a bit, so there is no access time")
    return worst


def read_energy_pj(data, cycles, vdd, after_write=False):
    """Largest energy from the macro supply in one checkerboard read, rising edge to rising edge;
    with after_write, over the reads that follow a write only.

    The bench integrates the supply current into the capacitor CHARGE_FARADS (node qmacro),
    so the charge follows the simulator's own integration. A trapezoid over the saved
    current moved by more than 1% with the simulator's tolerances."""
    time, charge = vector(data, "time"), vector(data, "qmacro") * CHARGE_FARADS
    rises = clock_rises(data, cycles, vdd)
    energies = []
    for index, cycle in enumerate(cycles):
        if cycle.op != "read" or not pattern.is_checkerboard(cycle.word):
            continue
        if after_write and (index == 0 or cycles[index - 1].op != "write"):
            continue
        drawn = np.interp(rises[index + 1], time, charge) - np.interp(rises[index], time, charge)
        energy = -vdd * drawn
        if energy <= 0:
            raise MeasureError(f"the macro supply gives {energy:.3g} J in the read at {rises[index] * 1e9:g} ns")
        energies.append(energy)
    if not energies:
        raise MeasureError(f"the sequence has no checkerboard read{' after a write' if after_write else ''}")
    return max(energies) * 1e12


def energy_after_write_pj(data, cycles, vdd):
    """Largest energy of a checkerboard read that follows a write."""
    return read_energy_pj(data, cycles, vdd, after_write=True)


def wl_to_bl_ns(data, cycles, vdd):
    """Shortest time from a written row's WL falling to the next change of any BL."""
    time = vector(data, "time")
    rises = clock_rises(data, cycles, vdd)
    bit_lines = [vector(data, f"bl{bit}") for bit in range(BITS)]
    shortest = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "write":
            continue
        falls = [moment for moment, sign in crossings(time, vector(data, f"wl{cycle.row}"), vdd / 2, rises[index],
                                                      rises[index + 1]) if sign < 0]
        if not falls:
            raise MeasureError(f"WL[{cycle.row}] never falls in the write at {rises[index] * 1e9:g} ns")
        changes = [moment for wave in bit_lines for moment, _ in crossings(time, wave, vdd / 2, falls[-1])]
        if changes:
            gap = (min(changes) - falls[-1]) * 1e9
            shortest = gap if shortest is None else min(shortest, gap)
    if shortest is None:
        raise MeasureError("no bit line changes after any write")
    return shortest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(pattern.SEQUENCES))
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/SEQUENCE.dat)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--figures", default="errors,access_ns,energy_pj,energy_after_write_pj,wl_to_bl_ns")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = args.data or Path(os.environ["SIGNOFF_DIR"]) / f"{args.sequence}.dat"
    except (KeyError, ValueError) as error:
        print(f"readback: no supply or data file given ({error})", file=sys.stderr)
        return 2
    cycles = pattern.sequence(args.sequence)
    measures = {"errors": read_errors, "access_ns": access_ns, "energy_pj": read_energy_pj,
                "energy_after_write_pj": energy_after_write_pj, "wl_to_bl_ns": wl_to_bl_ns}
    print(f"readback: {args.sequence}, {len(cycles)} cycles, from {path}", file=sys.stderr)
    try:
        data = load(path)
    except MeasureError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    status = 0
    for name in args.figures.split(","):
        try:
            value = measures[name](data, cycles, vdd)
        except AccessError as error:
            print(f"{name} = failed")
            print(f"readback: {name}: {error}", file=sys.stderr)
            continue
        except (MeasureError, KeyError) as error:
            print(f"readback: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
