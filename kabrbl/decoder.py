"""Row decoder one-hot check."""

import sys

import numpy as np

from kabrbl import read_wrdata, waveform_path

ROWS = 16
OPERATIONS = {"write": ("wlen", "wl"), "read": ("rwlen", "rwl")}
STANDBY_SETTLE = 100e-9
STANDBY_LEAST = 100e-9


def read_waveforms(path):
    """Columns of an ngspice wrdata file by vector name, v(x) named x."""
    names, data = read_wrdata(path)
    waves = {}
    for name, column in zip(names, data.T):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = column
    return waves


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, interpolated between samples."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, signal, level):
    return rising_crossings(time, -signal, -level)


def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


def analyse(waves, rows=ROWS):
    """Figures of a decoder run: one-hot failures, worst delays and standby current."""
    needed = ["time", "vdd", "i(vdec)"] + [f"a{bit}" for bit in range(4)]
    for enable, line in OPERATIONS.values():
        needed += [enable] + [f"{line}{row}" for row in range(rows)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"missing waveforms: {' '.join(missing)}")
    time = waves["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    vdd = float(np.median(waves["vdd"]))
    if vdd <= 0:
        raise ValueError("supply is not positive")
    half, quarter = vdd / 2, vdd / 4

    # Find the cycles from the enables' rising edges
    starts = sorted((when, operation) for operation, (enable, _) in OPERATIONS.items()
                    for when in rising_crossings(time, waves[enable], half))
    if len(starts) < 2:
        raise ValueError("fewer than two enable pulses")
    ends = [when for when, _ in starts[1:]] + [min(time[-1], 2 * starts[-1][0] - starts[-2][0])]

    # Check each cycle
    failures, seen = 0, set()
    delays = {operation: [] for operation in OPERATIONS}
    for (start, operation), end in zip(starts, ends):
        enable, line = OPERATIONS[operation]
        other = next(name for name, _ in OPERATIONS.values() if name != enable)
        if level_at(time, waves[other], start) > quarter:
            raise ValueError(f"both enables high at {start * 1e9:.1f} ns")
        bits = [level_at(time, waves[f"a{bit}"], start) for bit in range(4)]
        if any(quarter < level < vdd - quarter for level in bits):
            raise ValueError(f"address between levels at {start * 1e9:.1f} ns")
        address = sum(1 << bit for bit, level in enumerate(bits) if level > half)
        if address >= rows:
            raise ValueError(f"address {address} beyond {rows} rows at {start * 1e9:.1f} ns")
        seen.add((operation, address))

        window = (time >= start) & (time <= end)
        peaks = {(name, row): float(np.max(waves[f"{name}{row}"][window]))
                 for _, name in OPERATIONS.values() for row in range(rows)}
        fired = sorted(row for row in range(rows) if peaks[(line, row)] > half)
        glitches = sorted(f"{name}{row}" for (name, row), peak in peaks.items()
                          if peak > quarter and (name, row) != (line, address))
        if fired != [address] or glitches:
            failures += 1
            print(f"{operation} of row {address} at {start * 1e9:.1f} ns: rows fired {fired}, "
                  f"lines above a quarter of the supply {glitches}")

        target = waves[f"{line}{address}"]
        rise = [when for when in rising_crossings(time, target, half) if start <= when <= end]
        delays[operation].append(rise[0] - start if rise else None)

    missing = [f"{operation} of row {address}" for operation in OPERATIONS for address in range(rows)
               if (operation, address) not in seen]
    if missing:
        raise ValueError(f"no cycle for {', '.join(missing)}")

    # Average the supply current in standby
    last_fall = max(falling_crossings(time, waves[enable], half).max(initial=time[0])
                    for enable, _ in OPERATIONS.values())
    quiet = time >= last_fall + STANDBY_SETTLE
    if time[-1] - (last_fall + STANDBY_SETTLE) < STANDBY_LEAST or np.count_nonzero(quiet) < 2:
        raise ValueError("standby after the last cycle is too short")
    current = -np.trapezoid(waves["i(vdec)"][quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])

    figures = {"not_one_hot": failures}
    for operation, (_, line) in OPERATIONS.items():
        if None in delays[operation]:
            print(f"{line} delay not given: an addressed {line.upper()} never reached half the supply")
        else:
            figures[f"{line}_delay_ns"] = max(delays[operation]) * 1e9
    figures["standby_na"] = current * 1e9
    return figures


def main(argv=None):
    path = waveform_path(sys.argv[1:] if argv is None else argv, "decoder.txt")
    if path is None:
        sys.exit("usage: python3 -m kabrbl.decoder [WAVEFORMS], or set SIGNOFF_DIR")
    print(f"decoder: reading {path}")
    figures = analyse(read_waveforms(path))
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
