# RBL model and its bench

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kabrbl import model, modelbench

CASES = Path(__file__).parent / "cases"
VDD = 0.6
STACK = 1e-6
CELL = 1e-15
COLUMN = 2e-15
SENSE_TIME = 100e-9


def linear_column(stack=STACK, idle=(0.0, 0.0), off_stack=0.0, trip=0.45, sense_delay=0.0):
    """A column with a constant read current, constant capacitances and RWL high from CLK rising."""
    rbl = np.linspace(0, VDD, 61)
    fractions = np.array([0.0, 1.0])
    return model.Column(
        vdd=VDD, rbl=rbl, rwl_fraction=fractions,
        stack=np.array([np.zeros_like(rbl), np.full_like(rbl, stack)]),
        off_stack=np.full_like(rbl, off_stack), idle=np.array([np.full_like(rbl, idle[0]), np.full_like(rbl, idle[1])]),
        periphery=np.zeros_like(rbl), cell=np.full_like(rbl, CELL), column=np.full_like(rbl, COLUMN),
        rwl_time=np.array([0.0, 1e-15]), rwl_level=np.array([VDD, VDD]), sense_time=SENSE_TIME,
        trip=trip, sense_slope=np.array([1e6, 1e9]), sense_delay=np.array([sense_delay, sense_delay]))


def test_linear_discharge_margin():
    print("model: constant current into a constant capacitance")
    cells = 512
    column = linear_column()
    capacitance = cells * CELL + COLUMN
    expected = STACK * SENSE_TIME / capacitance
    assert model.margin(column, cells) == pytest.approx(expected, rel=0.01)


def test_linear_discharge_read_time():
    cells = 256
    column = linear_column(sense_delay=3e-9)
    capacitance = cells * CELL + COLUMN
    expected = (VDD - column.trip) * capacitance / STACK + 3e-9
    assert model.read_time(column, cells)[0] == pytest.approx(expected, rel=0.01)


def test_read_time_scales_with_strength():
    cells = 128
    column = linear_column()
    nominal, weak = model.read_time(column, cells, np.array([1.0, 0.5]))
    assert weak == pytest.approx(2 * nominal, rel=0.01)


def test_idle_cells_that_feed_the_rbl_slow_a_read_0():
    cells = 128
    feed = -2e-9
    column = linear_column(idle=(feed, feed))
    capacitance = cells * CELL + COLUMN
    expected = (STACK + (cells - 1) * feed) * SENSE_TIME / capacitance
    assert model.margin(column, cells) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("order", [(-2e-9, -0.5e-9), (-0.5e-9, -2e-9)])
def test_worse_idle_state_in_either_order(order):
    print(f"model: idle cell currents {order}")
    cells = 256
    column = linear_column(idle=order)
    worse = linear_column(idle=(min(order), min(order)))
    assert model.read_time(column, cells)[0] == pytest.approx(model.read_time(worse, cells)[0], rel=1e-6)
    assert model.read_time(column, cells)[0] > model.read_time(linear_column(idle=(max(order),) * 2), cells)[0]


@pytest.mark.parametrize("order", [(2e-10, 1e-11), (1e-11, 2e-10)])
def test_read_1_takes_the_draining_state_in_either_order(order):
    cells = 512
    column = linear_column(idle=order)
    droop = (cells - 1) * max(order) * SENSE_TIME / (cells * CELL + COLUMN)
    _, one = model.discharge(column, cells, 1, SENSE_TIME)
    assert VDD - one[-1, 0] == pytest.approx(droop, rel=0.01)


def test_unreached_trip_reads_infinite():
    column = linear_column(idle=(-STACK / 100, -STACK / 100))
    assert math.isinf(model.read_time(column, 512, stop=1e-6)[0])


def test_column_failure_against_closed_form():
    cells = 128
    column = linear_column()
    sigma = 0.1
    nominal = model.read_time(column, cells)[0]
    budget = 1.5 * nominal
    probability, exact = model.column_failure(column, cells, sigma, budget)
    weakest = math.log(nominal / budget)
    cell = 0.5 * math.erfc(-weakest / sigma / math.sqrt(2))
    assert exact
    assert probability == pytest.approx(1 - (1 - cell) ** cells, rel=0.05)


def test_column_failure_bound_when_nothing_misses():
    probability, exact = model.column_failure(linear_column(), 128, 0.01, 1e-3)
    assert not exact
    assert probability < 1e-10


@pytest.mark.parametrize("change", [
    {"stack": np.zeros((3, 61))},
    {"off_stack": np.full(61, np.nan)},
    {"cell": np.zeros(61)},
    {"trip": 0.7},
    {"rbl": np.linspace(0, 0.3, 61)},
    {"sense_time": float("nan")},
])
def test_garbled_parameters_fail(change):
    print(f"model: garbled {', '.join(change)}")
    with pytest.raises(model.ParameterError):
        replace(linear_column(), **change)


def test_missing_column_in_a_table_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v(rbl) i(voff)\n 0 1e-12\n 0.1 2e-12\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.table(path, ["v(rbl)", "i(vperiph)"])


def test_extracted_wire_of_a_known_cell():
    assert modelbench.extracted_wire(CASES / "model_cell.spice") == pytest.approx(0.55e-15, rel=1e-6)


def test_extracted_wire_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.extracted_wire(path)


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt kabrbl_cell RBL VSS\nCw0 RBL VSS lots\n.ends\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.extracted_wire(path)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n")
    text = modelbench.mismatch_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_ss\n" in text


def test_header_without_a_mos_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.mismatch_header(header)


@pytest.mark.parametrize("section, factor", [("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)])
def test_wire_factor_of_a_cap_corner(tmp_path, section, factor):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_cpara  = 0.9\n.ENDL cap_bcs\n"
                       ".LIB cap_wcs\n.param cap_cpara  = 1.1\n.ENDL cap_wcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} {section}\n")
    assert modelbench.wire_factor(header) == pytest.approx(factor)


def test_error_of_a_missing_read_time_is_capped():
    assert modelbench.error_pct(math.inf, 50e-9) == modelbench.ERROR_CAP
    assert modelbench.error_pct(55e-9, 50e-9) == pytest.approx(10.0)
