"""Read-back measurements on waveforms with known answers."""

import numpy as np
import pytest

from kabrbl import pattern, readback
from kabrbl.pattern import Cycle

VDD = 0.6
STEP = 0.1e-9
WORD_A = 0x00FF
WORD_B = 0x0F0F


def ramp(time, wave, at, level, edge=1e-9):
    """Move wave linearly to level over edge from the moment at."""
    start = np.interp(at, time, wave)
    inside = (time >= at) & (time < at + edge)
    wave[inside] = start + (level - start) * (time[inside] - at) / edge
    wave[time >= at + edge] = level


def waves(cycles, dout_delay_ns=20.0, read_power_ua=None, wl_fall_ns=110.0, bl_change_ns=3.0):
    """Synthetic macro waveforms: DOUT changes dout_delay_ns after CLK falls in each read."""
    end = pattern.end_ns(cycles) * 1e-9
    time = np.arange(0, end, STEP)
    data = {"time": time, "clk": np.zeros_like(time), "sclk": np.zeros_like(time),
            "i(vmacro)": np.full_like(time, -1e-9)}
    data |= {f"dout{bit}": np.zeros_like(time) for bit in range(pattern.WORD_BITS)}
    data |= {f"wl{row}": np.zeros_like(time) for row in range(pattern.ROWS)}
    data |= {f"bl{bit}": np.zeros_like(time) for bit in range(pattern.WORD_BITS)}
    reads = 0
    for index, cycle in enumerate(cycles):
        rise, fall = pattern.rise_ns(index) * 1e-9, pattern.fall_ns(index) * 1e-9
        ramp(time, data["clk"], rise - 0.5e-9, VDD)
        ramp(time, data["clk"], fall - 0.5e-9, 0)
        if cycle.op == "read":
            ramp(time, data["sclk"], rise + 2e-9, VDD)
            ramp(time, data["sclk"], fall + 2e-9, 0)
            for bit in range(pattern.WORD_BITS):
                ramp(time, data[f"dout{bit}"], fall + dout_delay_ns * 1e-9 - 0.5e-9, VDD * (cycle.word >> bit & 1))
            if read_power_ua:
                inside = (time >= rise) & (time < rise + pattern.PERIOD_NS * 1e-9)
                data["i(vmacro)"][inside] = -read_power_ua[reads % len(read_power_ua)] * 1e-6
            reads += 1
        else:
            wl = data[f"wl{cycle.row}"]
            ramp(time, wl, rise + 5e-9, VDD)
            ramp(time, wl, rise + wl_fall_ns * 1e-9 - 0.5e-9, 0)
            for bit in range(pattern.WORD_BITS):
                ramp(time, data[f"bl{bit}"], rise + bl_change_ns * 1e-9 - 0.5e-9, VDD * (cycle.word >> bit & 1))
    steps = np.diff(time) * (data["i(vmacro)"][1:] + data["i(vmacro)"][:-1]) / 2
    data["qmacro"] = np.concatenate(([0.0], np.cumsum(steps))) / readback.CHARGE_FARADS
    return data


SEQUENCE = [Cycle("write", 0, WORD_A), Cycle("read", 0, WORD_A), Cycle("write", 1, WORD_B), Cycle("read", 1, WORD_B)]


def test_access_time_known_answer():
    print("access time of a clean read")
    data = waves(SEQUENCE, dout_delay_ns=20.0)
    assert readback.access_ns(data, SEQUENCE, VDD) == pytest.approx(pattern.HIGH_NS + 20.0, abs=0.05)


def test_clean_reads_have_no_errors():
    print("errors of clean reads")
    assert readback.read_errors(waves(SEQUENCE), SEQUENCE, VDD) == 0


def test_wrong_bit_is_an_error():
    print("a bit that reads wrong")
    data = waves(SEQUENCE)
    data["dout4"][data["time"] > pattern.fall_ns(3) * 1e-9 + 30e-9] = VDD
    assert readback.read_errors(data, SEQUENCE, VDD) == 1


def test_output_before_capture_fails_access():
    print("DOUT crossing between CLK rising and SCLK falling")
    data = waves(SEQUENCE)
    time = data["time"]
    glitch = (time > pattern.rise_ns(3) * 1e-9 + 10e-9) & (time < pattern.rise_ns(3) * 1e-9 + 20e-9)
    data["dout15"][glitch] = VDD
    with pytest.raises(readback.AccessError, match="before the capture"):
        readback.access_ns(data, SEQUENCE, VDD)
    assert readback.read_errors(data, SEQUENCE, VDD) == 1


def test_changed_bit_without_crossing_fails_access():
    print("a bit that should change and stays")
    data = waves(SEQUENCE)
    data["dout4"][data["time"] > pattern.rise_ns(3) * 1e-9] = VDD
    with pytest.raises(readback.AccessError, match=r"DOUT\[4\] should change"):
        readback.access_ns(data, SEQUENCE, VDD)


CHECKERBOARD_READS = [Cycle("write", 0, 0x5555), Cycle("read", 0, 0x5555), Cycle("write", 1, 0xAAAA),
                      Cycle("read", 1, 0xAAAA)]


def test_read_energy_picks_the_larger_read_in_either_order():
    print("read energy, unequal checkerboard reads in both orders")
    period = pattern.PERIOD_NS * 1e-9
    for currents in ([2.0, 5.0], [5.0, 2.0]):
        data = waves(CHECKERBOARD_READS, read_power_ua=currents)
        energy = readback.read_energy_pj(data, CHECKERBOARD_READS, VDD)
        assert energy == pytest.approx(VDD * 5.0e-6 * period * 1e12, rel=0.01)


def test_read_energy_skips_other_words():
    print("read energy, a larger read of a word that is no checkerboard")
    cycles = CHECKERBOARD_READS + [Cycle("read", 2, 0x0001)]
    data = waves(cycles, read_power_ua=[2.0, 2.0, 9.0])
    energy = readback.read_energy_pj(data, cycles, VDD)
    assert energy == pytest.approx(VDD * 2.0e-6 * pattern.PERIOD_NS * 1e-9 * 1e12, rel=0.01)
    with pytest.raises(readback.MeasureError, match="no checkerboard read"):
        readback.read_energy_pj(waves(SEQUENCE), SEQUENCE, VDD)


def test_energy_after_write_takes_only_reads_that_follow_a_write():
    print("read energy after a write, a larger read that follows a read")
    cycles = CHECKERBOARD_READS + [Cycle("read", 0, 0x5555)]
    data = waves(cycles, read_power_ua=[2.0, 3.0, 9.0])
    period = pattern.PERIOD_NS * 1e-9
    assert readback.energy_after_write_pj(data, cycles, VDD) == pytest.approx(VDD * 3.0e-6 * period * 1e12, rel=0.01)
    assert readback.read_energy_pj(data, cycles, VDD) == pytest.approx(VDD * 9.0e-6 * period * 1e12, rel=0.01)
    reads = [Cycle("read", 0, 0x5555), Cycle("read", 1, 0xAAAA)]
    with pytest.raises(readback.MeasureError, match="after a write"):
        readback.energy_after_write_pj(waves(reads, read_power_ua=[2.0, 2.0]), reads, VDD)


def test_read_energy_needs_the_supply_charge():
    print("read energy without the integrated supply charge")
    data = waves(CHECKERBOARD_READS, read_power_ua=[2.0])
    del data["qmacro"]
    with pytest.raises(readback.MeasureError, match="qmacro"):
        readback.read_energy_pj(data, CHECKERBOARD_READS, VDD)


def test_write_order_gap():
    print("WL falling to the next BL change")
    data = waves(SEQUENCE, wl_fall_ns=110.0, bl_change_ns=3.0)
    gap = pattern.PERIOD_NS * 2 + 3.0 - 110.0
    assert readback.wl_to_bl_ns(data, SEQUENCE, VDD) == pytest.approx(gap, abs=0.05)


def test_missing_vector_and_file_fail(tmp_path):
    print("missing vector, missing file, garbled file")
    data = waves(SEQUENCE)
    del data["sclk"]
    with pytest.raises(readback.MeasureError):
        readback.access_ns(data, SEQUENCE, VDD)
    with pytest.raises(readback.MeasureError):
        readback.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n0 0\n1e-9 zz\n")
    with pytest.raises(readback.MeasureError):
        readback.load(garbled)


def test_command_prints_failed_access_and_rejects_garbage(tmp_path, capsys, monkeypatch):
    print("command line: failed access, then a garbled file")
    data = waves(SEQUENCE)
    time = data["time"]
    data["dout15"][(time > pattern.rise_ns(1) * 1e-9 + 10e-9) & (time < pattern.rise_ns(1) * 1e-9 + 20e-9)] = VDD
    names = list(data)
    path = tmp_path / "macro.dat"
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    monkeypatch.setitem(pattern.SEQUENCES, "unit", lambda: SEQUENCE)
    status = readback.main(["unit", "--data", str(path), "--vdd", str(VDD), "--figures", "errors,access_ns"])
    output = capsys.readouterr().out
    assert status == 0
    assert "errors = 1" in output
    assert "access_ns = failed" in output
    path.write_text("time clk\n0 0\n")
    assert readback.main(["unit", "--data", str(path), "--vdd", str(VDD)]) != 0

