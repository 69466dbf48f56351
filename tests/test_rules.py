import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

script = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def draw(path, shapes, name="top"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    library.write_gds(path)
    return path


def check(*arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# small parts that keep the other rule runnable
QUIET_METAL = [box(METAL1, -50, -50, -49.8, -49)]
QUIET_ACTIV = tie(-200, -200, -199, -199) + [box(ACTIV, -198, -200, -197, -199)]


@pytest.mark.parametrize("far, diagonal, status", [
    (20.5, False, 1), (19.95, False, 0), (20.1, True, 1), (19.9, True, 0)])
def test_latchup_distance(tmp_path, far, diagonal, status):
    shapes = tie(0, 0, 1, 1)
    if diagonal:
        # far corner on the diagonal from the tie's corner
        reach = far / 2 ** 0.5
        shapes.append(box(ACTIV, 2, 2, 1 + reach, 1 + reach))
    else:
        shapes.append(box(ACTIV, 2, 0, 1 + far, 1))
    code, out, err = check(draw(tmp_path / "latchup.gds", shapes + QUIET_METAL))
    assert code == status, out + err
    if status:
        assert "LU.b: N+Activ" in out and "farther than 20 um" in out
    assert "LU.b: 1 N+Activ shape checked, " + ("1 violation" if status else "0 violations") in out


def test_latchup_ignores_nwell(tmp_path):
    shapes = tie(0, 0, 1, 1) + [box(ACTIV, 2, 0, 3, 1), box(ACTIV, 30, 0, 31, 1), box(NWELL, 29, -1, 32, 2)]
    code, out, err = check(draw(tmp_path / "well.gds", shapes + QUIET_METAL))
    assert code == 0, out + err
    assert "LU.b: 1 N+Activ shape checked, 0 violations" in out


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0, 1, 1) + [box(NWELL, -1, -1, 2, 2), box(ACTIV, 3, 0, 4, 1)]
    code, out, err = check(draw(tmp_path / "welltie.gds", shapes + QUIET_METAL))
    assert code == 1, out + err
    assert "LU.b: N+Activ (3.000, 0.000) to (4.000, 1.000) um" in out


@pytest.mark.parametrize("rule, layer, width, run, space, narrow", [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.2),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24, 0.2),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6, 0.2),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0)])
@pytest.mark.parametrize("case", ["violated", "space met", "width met", "run met"])
def test_wide_spacing(tmp_path, rule, layer, width, run, space, narrow, case):
    wide = width + (0 if case == "width met" else 0.005)
    overlap = run + (0 if case == "run met" else 0.005)
    gap = space - (0.005 if case != "space met" else 0)
    shapes = [box(LAYERS[layer], 0, 0, wide, overlap + 2),
              box(LAYERS[layer], wide + gap, 1, wide + gap + narrow, 1 + overlap)]
    code, out, err = check(draw(tmp_path / "wide.gds", shapes + QUIET_ACTIV))
    if case == "violated":
        assert code == 1, out + err
        assert f"{rule}: space {gap:.3f} um over a run of {overlap:.3f} um" in out
        assert f"{rule}: 2 {layer} shapes checked, 1 violation" in out
    else:
        assert code == 0, out + err
        assert f"{rule}: 2 {layer} shapes checked, 0 violations" in out


def test_notch_in_one_shape(tmp_path):
    shapes = [box(METAL1, 0, 0, 0.4, 3), box(METAL1, 0.6, 0, 0.8, 3), box(METAL1, 0, 0, 0.8, 0.3)]
    code, out, err = check(draw(tmp_path / "notch.gds", shapes + QUIET_ACTIV))
    assert code == 1, out + err
    assert "M1.e: space 0.200 um over a run of 2.700 um" in out


def test_narrow_part_of_a_wide_shape(tmp_path):
    # a narrow line leaving a wide pad is no wide line
    shapes = [box(METAL1, 0, 0, 1, 1), box(METAL1, 1, 0.4, 5, 0.6), box(METAL1, 1.2, 0.8, 5, 1.0)]
    code, out, err = check(draw(tmp_path / "pad.gds", shapes + QUIET_ACTIV))
    assert code == 0, out + err
    assert "M1.e: 2 Metal1 shapes checked, 0 violations" in out


def test_missing_file(tmp_path):
    code, out, err = check(tmp_path / "missing.gds")
    assert code == 2
    assert "cannot read" in err


@pytest.mark.parametrize("content", [b"this is no layout\n", b""])
def test_unreadable_file(tmp_path, content):
    path = tmp_path / "junk.gds"
    path.write_bytes(content)
    code, out, err = check(path)
    assert code == 2
    assert "cannot read" in err


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", tie(0, 0, 1, 1) + QUIET_METAL)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    code, out, err = check(cut)
    assert code == 2
    assert "cannot read" in err


def test_missing_top_cell(tmp_path):
    code, out, err = check(draw(tmp_path / "top.gds", QUIET_ACTIV + QUIET_METAL), "nocell")
    assert code == 2
    assert "has no cell nocell" in err


def test_named_top_cell(tmp_path):
    code, out, err = check(draw(tmp_path / "top.gds", QUIET_ACTIV + QUIET_METAL, "detector"), "detector")
    assert code == 0, out + err


def test_no_activ(tmp_path):
    code, out, err = check(draw(tmp_path / "metal.gds", QUIET_METAL))
    assert code == 2
    assert "LU.b cannot run" in err


def test_no_nplus_outside_nwell(tmp_path):
    shapes = [box(ACTIV, 0, 0, 1, 1), box(NWELL, -1, -1, 2, 2)]
    code, out, err = check(draw(tmp_path / "pwell.gds", shapes + QUIET_METAL))
    assert code == 2
    assert "has no N+Activ outside NWell" in err


def test_no_metal(tmp_path):
    code, out, err = check(draw(tmp_path / "activ.gds", QUIET_ACTIV))
    assert code == 2
    assert "wide line spacing cannot run" in err


def test_empty_layout(tmp_path):
    code, out, err = check(draw(tmp_path / "empty.gds", []))
    assert code == 2
    assert "LU.b cannot run" in err and "wide line spacing cannot run" in err
