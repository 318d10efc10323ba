# Wire capacitance a row from an extracted netlist

from pathlib import Path

import pytest

from kabrbl import wirecap

CASES = Path(__file__).parent / "cases"


def test_known_capacitance_in_either_order(tmp_path, capsys):
    print("two column lines, the heavier one on either port")
    lines = wirecap.wire_per_line(CASES / "wirecap_two_columns.spice", "arr", "RBL")
    assert lines["RBL[0]"] == pytest.approx(1.6e-15)
    assert lines["RBL[1]"] == pytest.approx(2.4e-15)
    text = (CASES / "wirecap_two_columns.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("RBL[1] VSS 2.4e-15", "RBL[1] VSS 0.4e-15").replace("RBL[0] VSS 1.0e-15", "RBL[0] VSS 3.0e-15"))
    assert wirecap.main([str(swapped), "--cell", "arr", "--net", "RBL", "--rows", "4"]) == 0
    assert "rbl_wire_ff = 0.9000" in capsys.readouterr().out


def test_command_prints_the_worst_line_a_row(capsys):
    print("figure line of the command")
    assert wirecap.main([str(CASES / "wirecap_two_columns.spice"), "--cell", "arr", "--net", "RBL", "--rows", "4"]) == 0
    assert "rbl_wire_ff = 0.6000" in capsys.readouterr().out


def test_missing_garbled_and_empty_fail(tmp_path):
    print("missing file, garbled value, cut line, no capacitor on a port")
    assert wirecap.main([str(tmp_path / "absent.spice"), "--cell", "arr", "--net", "RBL", "--rows", "4"]) != 0
    text = (CASES / "wirecap_two_columns.spice").read_text()
    for name, bad in (("garbled", text.replace("0.6f", "0.6zz")), ("cut", text.replace("Cw2 RBL[1] VSS 2.4e-15", "Cw2 RBL[1]")),
                      ("bare", text.replace("Cw2 RBL[1] VSS 2.4e-15", "")), ("open", text.replace(".ends arr", ""))):
        path = tmp_path / f"{name}.spice"
        path.write_text(bad)
        assert wirecap.main([str(path), "--cell", "arr", "--net", "RBL", "--rows", "4"]) != 0, name
