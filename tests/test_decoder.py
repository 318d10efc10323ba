"""Row decoder one-hot check"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabrbl import decoder

ROOT = Path(__file__).parent.parent

VDD = 0.6
STEP = 0.5e-9
PERIOD = 200e-9
HIGH = 105e-9
FIRST = 100e-9
END = 6800e-9
EDGE = 2e-9
WRITE_DELAY = 3e-9
READ_DELAY = 5e-9
STANDBY = -20e-9


def pulse(time, rise, fall, peak=VDD):
    """Trapezoid that crosses peak/2 at rise and fall exactly."""
    up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
    down = np.clip((fall - time) / EDGE + 0.5, 0, 1)
    return peak * np.minimum(up, down)


def cycles():
    """Start time, operation and address of the 32 cycles: write then read of each row."""
    return [(FIRST + PERIOD * k, "write" if k % 2 == 0 else "read", k // 2) for k in range(32)]


def make_run(fire=None, skip=()):
    """Waveforms of a decoder run. fire(operation, address) lists (line, row, delay, peak)."""
    fire = fire or (lambda operation, address: [(decoder.OPERATIONS[operation][1], address,
                                                 WRITE_DELAY if operation == "write" else READ_DELAY, VDD)])
    time = np.arange(0, END + STEP / 2, STEP)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "i(vdec)": np.full_like(time, -5e-6)}
    for enable, line in decoder.OPERATIONS.values():
        waves[enable] = np.zeros_like(time)
        for row in range(16):
            waves[f"{line}{row}"] = np.zeros_like(time)
    address = np.zeros((4, len(time)))
    for index, (start, operation, row) in enumerate(cycles()):
        # Hold the address from the previous falling edge to this one
        held = (time >= start - (PERIOD - HIGH)) & (time < start + HIGH)
        for bit in range(4):
            address[bit][held] = VDD * ((row >> bit) & 1)
        if index in skip:
            continue
        enable = decoder.OPERATIONS[operation][0]
        waves[enable] += pulse(time, start, start + HIGH)
        for line, fired, delay, peak in fire(operation, row):
            waves[f"{line}{fired}"] += pulse(time, start + delay, start + HIGH + delay, peak)
    for bit in range(4):
        waves[f"a{bit}"] = address[bit]
    waves["i(vdec)"][time > 6450e-9] = STANDBY
    return waves


def write_file(path, waves):
    """Write waveforms as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [name for name in waves if name != "time"]
    with open(path, "w") as out:
        out.write(" time " + " ".join(name if name.startswith("i(") else f"v({name})" for name in names) + "\n")
        for index, when in enumerate(waves["time"]):
            out.write(f" {when:.10e} " + " ".join(f"{waves[name][index]:.10e}" for name in names) + "\n")


def test_clean_run():
    print("clean run: every address one-hot")
    figures = decoder.analyse(make_run())
    assert figures["not_one_hot"] == 0
    assert figures["wl_delay_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["rwl_delay_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["standby_na"] == pytest.approx(20.0, rel=1e-3)


def test_wrong_predecode_line():
    print("row 5 WL on the predecode line of row 6")

    def fire(operation, address):
        line = decoder.OPERATIONS[operation][1]
        if operation == "write" and address == 5:
            return []
        if operation == "write" and address == 6:
            return [(line, 5, WRITE_DELAY, VDD), (line, 6, WRITE_DELAY, VDD)]
        return [(line, address, WRITE_DELAY if operation == "write" else READ_DELAY, VDD)]

    figures = decoder.analyse(make_run(fire))
    assert figures["not_one_hot"] == 2
    assert "wl_delay_ns" not in figures
    assert figures["rwl_delay_ns"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("peak, failures", [(0.2, 1), (0.1, 0)])
def test_glitch_on_other_line(peak, failures):
    print(f"RWL 9 reaches {peak} V while row 3 is written")

    def fire(operation, address):
        line = decoder.OPERATIONS[operation][1]
        delay = WRITE_DELAY if operation == "write" else READ_DELAY
        extra = [("rwl", 9, 20e-9, peak)] if (operation, address) == ("write", 3) else []
        return [(line, address, delay, VDD)] + extra

    assert decoder.analyse(make_run(fire))["not_one_hot"] == failures


@pytest.mark.parametrize("slow_row", [0, 15])
def test_worst_delay_either_order(slow_row):
    print(f"slow WL on row {slow_row}")

    def fire(operation, address):
        line = decoder.OPERATIONS[operation][1]
        delay = WRITE_DELAY if operation == "write" else READ_DELAY
        if operation == "write" and address == slow_row:
            delay = 7e-9
        return [(line, address, delay, VDD)]

    figures = decoder.analyse(make_run(fire))
    assert figures["wl_delay_ns"] == pytest.approx(7.0, abs=0.01)
    assert figures["rwl_delay_ns"] == pytest.approx(5.0, abs=0.01)


def test_line_that_stays_low():
    print("addressed RWL reaches only 0.25 V")

    def fire(operation, address):
        line = decoder.OPERATIONS[operation][1]
        peak = 0.25 if (operation, address) == ("read", 10) else VDD
        return [(line, address, WRITE_DELAY if operation == "write" else READ_DELAY, peak)]

    figures = decoder.analyse(make_run(fire))
    assert figures["not_one_hot"] == 1
    assert "rwl_delay_ns" not in figures


def test_missing_cycle_fails():
    print("no read of row 7")
    with pytest.raises(ValueError, match="read of row 7"):
        decoder.analyse(make_run(skip={15}))


def test_missing_line_fails():
    print("no RWL 12 waveform")
    waves = make_run()
    del waves["rwl12"]
    with pytest.raises(ValueError, match="rwl12"):
        decoder.analyse(waves)


def test_short_standby_fails():
    print("run cut off after the last cycle")
    waves = make_run()
    keep = waves["time"] < 6450e-9
    with pytest.raises(ValueError, match="standby"):
        decoder.analyse({name: wave[keep] for name, wave in waves.items()})


def test_file_round_trip(tmp_path):
    print("wrdata file read back")
    path = tmp_path / "decoder.txt"
    write_file(path, make_run())
    figures = decoder.analyse(decoder.read_waveforms(path))
    assert figures["not_one_hot"] == 0
    assert figures["standby_na"] == pytest.approx(20.0, rel=1e-3)


def test_garbled_file_fails(tmp_path):
    print("truncated last row")
    path = tmp_path / "decoder.txt"
    write_file(path, make_run())
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")
    with pytest.raises(ValueError, match="rows do not match"):
        decoder.read_waveforms(path)


def test_command_fails_without_file(tmp_path):
    print("post script on a missing file")
    done = subprocess.run([sys.executable, "-m", "kabrbl.decoder", str(tmp_path / "absent.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not_one_hot" not in done.stdout


def test_command_prints_figures(tmp_path):
    print("post script on a clean run")
    path = tmp_path / "decoder.txt"
    write_file(path, make_run())
    done = subprocess.run([sys.executable, "-m", "kabrbl.decoder", str(path)],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert "not_one_hot = 0" in done.stdout
    assert "standby_na = 20" in done.stdout
