# RBL bench figures

from pathlib import Path

import numpy as np
import pytest

from kabrbl import rbl

CASES = Path(__file__).parent / "cases"
VDD = 0.55
NS = 1e-9


def ramp(time, points):
    at, level = zip(*points)
    return np.interp(time, np.array(at) * NS, level)


def edge_train(time, edges, start_high=False):
    """Rail-to-rail signal with 1 ns edges at the given times (ns)."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for when in edges:
        points += [(when, level), (when + 1.0, VDD - level)]
        level = VDD - level
    points.append((700.0, level))
    return ramp(time, points)


def make_wave(read_one_levels=(0.54, 0.53), trip_at=300.0, dout_levels=(1, 0, 1),
              dout_glitch=None, slope=0.01, stack=1.0e-6, keeper=0.05e-6,
              col_standby=2.0e-9, sense_standby=0.5e-9):
    time = np.arange(0.0, 700.0, 0.25) * NS
    clk_rise = [22.0, 222.0, 422.0]
    clk_edges = sorted(clk_rise + [t + 105.0 for t in clk_rise])
    capture = [t + 108.0 for t in clk_rise]
    sclk_edges = sorted([t + 3.0 for t in clk_rise] + capture)

    # RBL: read 1 droops slightly, read 0 falls at a fixed slope from 10 ns after CLK
    points = [(0.0, VDD)]
    fall_start = clk_rise[1] + 10.0
    bottom = fall_start + VDD / slope
    for index, rise in enumerate(clk_rise):
        if index == 1:
            points += [(fall_start, VDD), (bottom, 0.0), (capture[1] + 20.0, 0.0),
                       (capture[1] + 25.0, VDD)]
        else:
            level = read_one_levels[0 if index == 0 else 1]
            points += [(rise + 10.0, VDD), (capture[index], level), (capture[index] + 2.0, level),
                       (capture[index] + 25.0, VDD)]
    points.append((700.0, VDD))
    rbl_wave = ramp(time, points)

    # Sense inverter output rises at the trip and falls after the restore
    so = edge_train(time, [trip_at, capture[1] + 22.0])

    # DOUT starts low and follows the expected data 10 ns after each capture
    edges, level = [], 0
    for when, bit in zip(capture, dout_levels):
        if bit != level:
            edges.append(when + 10.0)
            level = bit
    if dout_glitch is not None:
        edges += [dout_glitch, dout_glitch + 3.0]
    dout = edge_train(time, sorted(edges))

    # Currents: stack and keeper while the read 0 falls, standby currents elsewhere
    falling = (time >= fall_start * NS) & (time <= bottom * NS)
    i_stack = np.where(falling, stack, 0.0)
    i_sense = np.where(falling, keeper, sense_standby)
    i_col = np.full_like(time, col_standby)

    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(clk)": edge_train(time, clk_edges), "v(sclk)": edge_train(time, sclk_edges),
            "v(rbl)": rbl_wave, "v(xsense.so)": so, "v(dout)": dout,
            "i(vstack)": i_stack, "i(vcol)": i_col, "i(vsense)": i_sense}


def write_wave(path, wave):
    names = list(wave)
    data = np.column_stack([wave[name] for name in names])
    header = " ".join(f"{name:>18}" for name in names)
    np.savetxt(path, data, fmt="%18.10e", header=header, comments="")
    return path


def test_known_waveform(tmp_path):
    print("known trip, levels, current and capacitance")
    wave = make_wave()
    values = rbl.figures(rbl.load(write_wave(tmp_path / "wave.txt", wave)))
    assert values["trip_ns"] == pytest.approx(300.0 + 0.5 - 222.5, abs=0.05)
    assert values["diff_mv"] == pytest.approx(530.0, abs=0.5)
    assert values["errors"] == 0
    assert values["stack_ua"] == pytest.approx(1.0, rel=1e-3)
    # 0.95 uA net over 10 mV/ns is 95 fF
    assert values["rbl_cap_ff"] == pytest.approx(95.0, rel=0.01)
    assert values["standby_na"] == pytest.approx(2.5, rel=1e-3)


def test_lower_read_one_is_taken_in_either_order():
    print("unequal read-1 levels, both orders")
    first = rbl.figures(make_wave(read_one_levels=(0.54, 0.50)))
    second = rbl.figures(make_wave(read_one_levels=(0.50, 0.54)))
    assert first["diff_mv"] == pytest.approx(500.0, abs=0.5)
    assert second["diff_mv"] == pytest.approx(500.0, abs=0.5)


def test_wrong_bit_is_counted():
    print("a read 0 that leaves DOUT high")
    values = rbl.figures(make_wave(dout_levels=(1, 1, 1)))
    assert values["errors"] == 1


def test_glitch_before_capture_is_counted():
    print("DOUT pulse while SCLK is high in the third read")
    values = rbl.figures(make_wave(dout_glitch=460.0))
    assert values["errors"] == 1


def test_late_trip_fails():
    print("sense trip after CLK falls")
    with pytest.raises(rbl.WaveformError, match="does not trip"):
        rbl.figures(make_wave(trip_at=330.0))


def test_early_trip_is_not_taken_from_the_falling_edge():
    print("trip measured from the rising edge of the read-0 cycle")
    values = rbl.figures(make_wave(trip_at=240.0))
    assert values["trip_ns"] == pytest.approx(240.0 + 0.5 - 222.5, abs=0.05)


def test_missing_file_fails(tmp_path, capsys):
    print("missing waveform file")
    assert rbl.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_fails(capsys):
    print("garbled waveform file")
    assert rbl.main([str(CASES / "rbl_garbled.txt")]) != 0
    assert "unreadable" in capsys.readouterr().err


def test_missing_column_fails(capsys):
    print("waveform file without the stack current")
    assert rbl.main([str(CASES / "rbl_missing_column.txt")]) != 0
    assert "i(vstack)" in capsys.readouterr().err


def test_cli_prints_figures(tmp_path, capsys):
    print("figures printed as name = number")
    path = write_wave(tmp_path / "wave.txt", make_wave())
    assert rbl.main([str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "errors = 0" in lines
    assert any(line.startswith("trip_ns = 78.") for line in lines)


def test_average_interpolates_a_window_between_two_steps():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, 20.0])
    assert rbl.average(time, value, 1.2, 1.6) == pytest.approx(14.0)
    with pytest.raises(rbl.WaveformError):
        rbl.average(time, value, 1.5, 2.5)


def test_array_mode_needs_no_currents(tmp_path, capsys):
    print("drawn-array waveforms: read figures without the stack and supply currents")
    wave = make_wave()
    for name in rbl.CURRENT_COLUMNS:
        del wave[name]
    path = write_wave(tmp_path / "array_rbl_wave.txt", wave)
    assert rbl.main(["--array", str(path)]) == 0
    output = capsys.readouterr().out
    assert "diff_mv = 530.0" in output and "errors = 0" in output
    assert "stack_ua" not in output
    assert rbl.main([str(path)]) != 0
    assert "i(vstack)" in capsys.readouterr().err
