# Kit rule figures on drawn layouts

import klayout.db as kdb
import pytest

from kabrbl import kitrules

METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def figures(capsys, path):
    status = kitrules.main([str(path)])
    captured = capsys.readouterr()

    # Pass the description and the progress on, so they still show as the test runs
    with capsys.disabled():
        print(captured.out + captured.err, end="")
    lines = captured.out.splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    return status, values


def tie(box):
    return [(kitrules.ACTIV, box), (kitrules.PSD, box)]


def nplus(box):
    return [(kitrules.ACTIV, box)]


def lines(layer, *boxes):
    return [(layer, box) for box in boxes]


@pytest.mark.parametrize("far_first", [True, False])
def test_lub_known_distance(tmp_path, capsys, far_first):
    print(f"N+ 5 um across and 3 um up from a tie, a nearer N+ area, far one first: {far_first}")
    far, near = nplus((0, 0, 2, 1)), nplus((5, 0, 6, 0.5))
    shapes = (far + near if far_first else near + far) + tie((5, 3, 6, 4))

    # Add decoys that move the figure if they count: N+ and P+ in NWell, pSD without Activ
    shapes += [(kitrules.NWELL, (-12, -5, -3, 10))] + nplus((-11, 8, -10, 9)) + tie((-4, 0, -3.5, 1))
    shapes += [(kitrules.PSD, (-2, 0, -1, 1))]
    status, values = figures(capsys, write_gds(tmp_path / "lub.gds", shapes))
    assert status == 0
    assert values["lub_distance_um"] == "5.831"
    assert values["wide_spacing_violations"] == "0"


def test_lub_peak_inside_an_edge(tmp_path, capsys):
    print("N+ strip between two ties 12 um apart, farthest point midway along its edge")
    shapes = nplus((0, 0, 10, 1)) + tie((-1, 0, 0, 1)) + tie((12, 0, 13, 1))
    status, values = figures(capsys, write_gds(tmp_path / "strip.gds", shapes))
    assert status == 0
    assert values["lub_distance_um"] == "6.000"


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_spacing_either_order(tmp_path, capsys, wide_first):
    print(f"Metal1 0.2 um beside a 0.5 um line over 5 um, wide line first: {wide_first}")
    wide, narrow = (0, 0, 5, 0.5), (0, 0.7, 5, 0.9)
    order = (wide, narrow) if wide_first else (narrow, wide)
    shapes = nplus((0, -3, 1, -2)) + tie((0, -5, 1, -4)) + lines(METAL1, *order)
    status, values = figures(capsys, write_gds(tmp_path / "close.gds", shapes))
    assert status == 0
    assert values["wide_spacing_violations"] == "1"


def test_wide_spacing_counts_pairs(tmp_path, capsys):
    print("two wide Metal2 lines too close, and wide lines too close on Metal1 and TopMetal2")
    shapes = nplus((0, -3, 1, -2)) + tie((0, -5, 1, -4))
    shapes += lines(METAL2, (0, 0, 5, 0.4), (0, 0.63, 5, 1.03))
    shapes += lines(METAL1, (0, 10, 20, 21), (0, 21.5, 20, 22))
    shapes += lines(TOPMETAL2, (0, 30, 60, 36), (0, 40, 60, 42))
    status, values = figures(capsys, write_gds(tmp_path / "pairs.gds", shapes))
    assert status == 0
    assert values["wide_spacing_violations"] == "3"


def test_wide_spacing_at_limits_is_clean(tmp_path, capsys):
    print("spaces, widths and runs exactly at the Metal1, Metal2 and TopMetal2 limits")
    shapes = nplus((0, -3, 1, -2)) + tie((0, -5, 1, -4))
    shapes += lines(METAL1, (0, 0, 5, 0.5), (0, 0.72, 5, 0.92))
    shapes += lines(METAL1, (10, 0, 15, 0.3), (10, 0.5, 15, 0.7))
    shapes += lines(METAL1, (20, 0, 21, 0.5), (20, 0.7, 21, 0.9))
    shapes += lines(METAL2, (0, 5, 5, 5.4), (0, 5.64, 5, 5.84))
    shapes += lines(TOPMETAL2, (0, 30, 60, 36), (0, 41, 60, 43))
    status, values = figures(capsys, write_gds(tmp_path / "limits.gds", shapes))
    assert status == 0
    assert values["wide_spacing_violations"] == "0"


def test_bad_inputs_fail(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", nplus((0, 0, 1, 1)) + tie((3, 0, 4, 1)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:120])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    no_tie = write_gds(tmp_path / "no_tie.gds", nplus((0, 0, 1, 1)))
    for path in (tmp_path / "missing.gds", cut, noise, no_tie):
        print(f"{path.name} must fail without figures")
        status, values = figures(capsys, path)
        assert status != 0
        assert values == {}
