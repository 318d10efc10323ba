# RBL bench figures

import sys

import numpy as np

from kabrbl import read_wrdata, waveform_path

READ_COLUMNS = ("time", "v(vdd)", "v(clk)", "v(sclk)", "v(rbl)", "v(xsense.so)", "v(dout)")
CURRENT_COLUMNS = ("i(vstack)", "i(vcol)", "i(vsense)")
EXPECTED = (1, 0, 1)
STACK_DROP = 0.21
DOUT_SETTLE = 60e-9
STANDBY_WINDOW = 100e-9
STANDBY_QUIET = 50e-9
CAP_TOP = 0.08


class WaveformError(ValueError):
    pass


def load(path, columns=READ_COLUMNS + CURRENT_COLUMNS):
    try:
        header, data = read_wrdata(path)
    except ValueError as error:
        raise WaveformError(f"unreadable data: {error}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    if data.shape[0] < 10:
        raise WaveformError(f"{path}: {data.shape[0]} rows, at least 10 expected")
    wave = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return wave


def crossings(time, value, level, direction, start=-np.inf, stop=np.inf):
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times <= stop)]


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"no sample at {when * 1e9:.1f} ns")
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    """Mean of the waveform over [start, stop], interpolated at both ends, so a fast edge with few steps still counts."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"no window from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(window, time, value), window) / (stop - start))


def read_figures(wave):
    """RBL difference, sense trip and read errors of the reads 1, 0, 1, with the read edges."""
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    half = vdd / 2

    # Find the three read cycles
    clk_rise = crossings(time, wave["v(clk)"], half, +1)
    clk_fall = crossings(time, wave["v(clk)"], half, -1)
    capture = crossings(time, wave["v(sclk)"], half, -1)
    cycles = len(EXPECTED)
    if not len(clk_rise) == len(clk_fall) == len(capture) == cycles:
        raise WaveformError(f"expected {cycles} read cycles, found CLK rising {len(clk_rise)}, "
                            f"CLK falling {len(clk_fall)}, SCLK falling {len(capture)}")
    if np.any(clk_fall < clk_rise) or np.any(capture < clk_fall):
        raise WaveformError("CLK and SCLK edges are out of order")
    zero = EXPECTED.index(0)

    # RBL levels at the capture
    level = [value_at(time, wave["v(rbl)"], when) for when in capture]
    ones = [v for v, bit in zip(level, EXPECTED) if bit == 1]
    zeros = [v for v, bit in zip(level, EXPECTED) if bit == 0]
    diff_mv = (min(ones) - max(zeros)) * 1e3

    # Trip of the sense inverter within the high phase of the read 0
    trip = crossings(time, wave["v(xsense.so)"], half, +1, clk_rise[zero], clk_fall[zero])
    if len(trip) == 0:
        raise WaveformError("the sense inverter does not trip within the high phase of the read 0")
    trip_ns = (trip[0] - clk_rise[zero]) * 1e9

    # Count bits read wrong, or changed before their capture
    errors = 0
    for index, bit in enumerate(EXPECTED):
        sample = capture[index] + DOUT_SETTLE
        if index + 1 < cycles and sample >= clk_rise[index + 1]:
            raise WaveformError(f"DOUT sample of read {index + 1} falls after the next CLK edge")
        read = value_at(time, wave["v(dout)"], sample) > half
        glitch = (len(crossings(time, wave["v(dout)"], half, +1, clk_rise[index], capture[index]))
                  + len(crossings(time, wave["v(dout)"], half, -1, clk_rise[index], capture[index])))
        if read != bool(bit) or glitch:
            errors += 1
    return {"diff_mv": diff_mv, "trip_ns": trip_ns, "errors": errors}, (clk_rise, clk_fall, capture)


def figures(wave):
    """The read figures, with the read stack current, RBL capacitance and standby current of the column."""
    values, (clk_rise, clk_fall, capture) = read_figures(wave)
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    zero = EXPECTED.index(0)

    # Read stack current with the RBL at VDD - 0.21 V
    drop = crossings(time, wave["v(rbl)"], vdd - STACK_DROP, -1, clk_rise[zero], capture[zero])
    if len(drop) == 0:
        raise WaveformError(f"the RBL does not fall {STACK_DROP} V in the read 0")
    stack_ua = value_at(time, wave["i(vstack)"], drop[0]) * 1e6

    # RBL capacitance from the read 0 slope: stack current less the keeper's supply
    upper = crossings(time, wave["v(rbl)"], vdd - CAP_TOP, -1, clk_rise[zero], capture[zero])
    if len(upper) == 0 or upper[0] >= drop[0]:
        raise WaveformError("the RBL slope of the read 0 cannot be found")
    net = wave["i(vstack)"] - wave["i(vsense)"]
    charge = average(time, net, upper[0], drop[0]) * (drop[0] - upper[0])
    rbl_cap_ff = charge / (STACK_DROP - CAP_TOP) * 1e15

    # Standby current of the column and the sense stage, CLK parked low
    stop = time[-1]
    begin = stop - STANDBY_WINDOW
    if begin < clk_fall[-1] + STANDBY_QUIET:
        raise WaveformError("the run ends too soon after the last read for a standby current")
    supply = wave["i(vcol)"] + wave["i(vsense)"]
    standby_na = average(time, supply, begin, stop) * 1e9

    return values | {"stack_ua": stack_ua, "rbl_cap_ff": rbl_cap_ff, "standby_na": standby_na}


FORMATS = {"diff_mv": "{:.1f}", "trip_ns": "{:.2f}", "errors": "{:d}", "stack_ua": "{:.3f}",
           "rbl_cap_ff": "{:.1f}", "standby_na": "{:.3f}"}


def report(values):
    return [f"{name} = {FORMATS[name].format(values[name])}" for name in FORMATS if name in values]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # The drawn array's bench gives the read figures alone: no single cell's stack can be probed there
    array = argv[:1] == ["--array"]
    if array:
        argv = argv[1:]
    path = waveform_path(argv, "array_rbl_wave.txt" if array else "rbl_wave.txt")
    if path is None:
        print("rbl: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if array:
            values, _ = read_figures(load(path, READ_COLUMNS))
        else:
            values = figures(load(path))
    except (OSError, WaveformError) as error:
        print(f"rbl: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
