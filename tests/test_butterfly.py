"""Butterfly SNM extraction"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabrbl import butterfly

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

VDD = 0.55
GAIN = 5.5
STEP = 0.0025


def inverter(x, threshold):
    """Piecewise-linear inverter: VDD, then a slope of -GAIN through the threshold, then 0."""
    return np.clip(VDD / 2 - GAIN * (x - threshold), 0.0, VDD)


def write_sweep(path, forced, response):
    """Write a sweep as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    with open(path, "w") as out:
        out.write(" v-sweep        v(forced)      v(response)    v(vdd)\n")
        for x, y in zip(forced, response):
            out.write(f" {x:.7e}  {x:.7e}  {y:.7e}  {VDD:.7e}\n")


def butterfly_files(tmp_path, right_threshold, left_threshold, end=VDD):
    """Write both sweeps of a cell made of two piecewise-linear inverters."""
    sweep = np.arange(0.0, end + STEP / 2, STEP)
    q_file = tmp_path / "q.dat"
    qb_file = tmp_path / "qb.dat"
    write_sweep(q_file, sweep, inverter(sweep, right_threshold))
    write_sweep(qb_file, sweep, inverter(sweep, left_threshold))
    return q_file, qb_file


def run_main(*args):
    """Run the command as the bench does and return (exit code, stdout)."""
    result = subprocess.run(
        [sys.executable, "-m", "kabrbl.butterfly", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def printed_snm(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("snm_mv = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_symmetric_pair_gives_known_snm(tmp_path):
    # Equal inverters switching at VDD/2 leave squares of VDD/2 (1 - 1/GAIN) = 225 mV
    q_file, qb_file = butterfly_files(tmp_path, VDD / 2, VDD / 2)
    code, stdout = run_main(q_file, qb_file)
    assert code == 0
    assert printed_snm(stdout) == pytest.approx(225.0, abs=0.02)


# With the Q curve's knee at right - VDD/(2 GAIN) and the QB curve's knee at
# left + VDD/(2 GAIN), the Q-low square has its lower-left corner on that QB knee
# (Q = 0) and its upper-right corner on the Q curve's slope, so its side is
# (VDD - QB knee + GAIN Q knee) / (1 + GAIN): 1.655 / 6.5 V for (0.300, 0.220)
# and 1.135 / 6.5 V for (0.220, 0.300). The Q-high lobe is the mirror image.
@pytest.mark.parametrize("right, left, q_low_mv, q_high_mv", [
    (0.300, 0.220, 254.615, 174.615),
    (0.220, 0.300, 174.615, 254.615),
])
def test_smaller_lobe_is_picked_in_either_order(tmp_path, right, left, q_low_mv, q_high_mv):
    sweep = np.arange(0.0, VDD + STEP / 2, STEP)
    q_low, q_high = butterfly.lobes(sweep, inverter(sweep, right), sweep, inverter(sweep, left))
    assert q_low * 1e3 == pytest.approx(q_low_mv, abs=0.02)
    assert q_high * 1e3 == pytest.approx(q_high_mv, abs=0.02)

    q_file, qb_file = butterfly_files(tmp_path, right, left)
    code, stdout = run_main(q_file, qb_file)
    assert code == 0
    assert printed_snm(stdout) == pytest.approx(174.615, abs=0.02)


def test_truncated_sweep_fails(tmp_path):
    q_file, qb_file = butterfly_files(tmp_path, VDD / 2, VDD / 2, end=0.40)
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curve(qb_file)
    code, stdout = run_main(q_file, qb_file)
    assert code != 0
    assert "snm_mv" not in stdout


def test_missing_file_fails(tmp_path):
    q_file, _ = butterfly_files(tmp_path, VDD / 2, VDD / 2)
    code, stdout = run_main(q_file, tmp_path / "absent.dat")
    assert code != 0
    assert "snm_mv" not in stdout


def test_garbled_file_fails(tmp_path):
    _, qb_file = butterfly_files(tmp_path, VDD / 2, VDD / 2)
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curve(CASES / "butterfly_garbled_q.dat")
    code, stdout = run_main(CASES / "butterfly_garbled_q.dat", qb_file)
    assert code != 0
    assert "snm_mv" not in stdout
