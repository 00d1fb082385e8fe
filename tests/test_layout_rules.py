"""Tests of scripts/layout_rules.py: LU.b and wide-line spacing on layouts of known answer."""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

try:
    import klayout.db as db
except ImportError:
    db = None

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

L = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


# Layout helpers
def base():
    """Shapes every case carries: a contacted tie beside a small nMOS, a pMOS in NWell, Metal1."""
    return [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Cont", 0.42, 0.42, 0.58, 0.58),
            ("Activ", 1.5, 0, 2.5, 1),
            ("NWell", -10, -10, -5, -5), ("Activ", -8, -8, -7, -7), ("pSD", -8.2, -8.2, -6.8, -6.8),
            ("Metal1", 0, 0, 1, 0.16)]


def write_gds(path, shapes, cells=("TOP",)):
    if db is None:
        pytest.fail("klayout.db is not importable here: pip install -r requirements.txt")
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def figures(stdout, rule, layer=""):
    """(worst figure or None, violations) of one rule line."""
    for line in stdout.splitlines():
        if line.split()[:1] == [rule] and layer in line:
            worst = re.search(r"worst (?:space )?([0-9.]+) um", line)
            count = re.search(r"violations = (\d+)", line)
            assert count, line
            return (float(worst.group(1)) if worst else None), int(count.group(1))
    raise AssertionError(f"no {rule} {layer} line in:\n{stdout}")


def measure(tmp_path, shapes, *options):
    gds = write_gds(tmp_path / "case.gds", base() + shapes)
    return run(gds, *options)


# LU.b
def test_lu_b_far_corner_within_limit(tmp_path):
    # N+ corner (10, 13) lies 15 um from the tie corner (1, 1).
    code, out, err = measure(tmp_path, [("Activ", 1.5, 1.5, 10, 13)])
    worst, count = figures(out, "LU.b")
    assert code == 0, out + err
    assert worst == pytest.approx(15.0, abs=0.005) and count == 0


def test_lu_b_far_corner_beyond_limit(tmp_path):
    # N+ corner (19, 25) lies 30 um from the tie corner (1, 1).
    code, out, err = measure(tmp_path, [("Activ", 1.5, 1.5, 19, 25)])
    worst, count = figures(out, "LU.b")
    assert code == 1, out + err
    assert worst == pytest.approx(30.0, abs=0.005) and count == 1


def test_lu_b_interior_point_is_the_worst(tmp_path):
    # Ties at both ends of a 41 um gap: the worst point is the middle, 20.5 um from each.
    ties = [("Activ", 42, 0, 43, 1), ("pSD", 41.8, -0.2, 43.2, 1.2),
            ("Cont", 42.42, 0.42, 42.58, 0.58)]
    code, out, err = measure(tmp_path, ties + [("Activ", 1.5, 0, 41.5, 1)])
    worst, count = figures(out, "LU.b")
    assert worst == pytest.approx(20.5, abs=0.005) and count == 1 and code == 1, out + err


def test_lu_b_ignores_ties_without_contact_and_p_activ_in_nwell(tmp_path):
    # Only the base tie (contacted, in PWell) counts: 30 um away.
    near = [("Activ", 20, 25, 21, 26), ("pSD", 19.8, 24.8, 21.2, 26.2),
            ("NWell", 16, 20, 24, 24), ("Activ", 17, 21, 18, 22), ("pSD", 16.8, 20.8, 18.2, 22.2),
            ("Cont", 17.42, 21.42, 17.58, 21.58)]
    code, out, err = measure(tmp_path, near + [("Activ", 1.5, 1.5, 19, 25)])
    worst, count = figures(out, "LU.b")
    assert worst == pytest.approx(30.0, abs=0.005) and count == 1 and code == 1, out + err


def test_lu_b_ignores_n_activ_in_nwell(tmp_path):
    code, out, err = measure(tmp_path, [("NWell", 50, 50, 60, 60), ("Activ", 54, 54, 55, 55)])
    worst, count = figures(out, "LU.b")
    assert code == 0 and count == 0 and worst < 2.0, out + err


# Wide-line spacing
def lines(layer, wide, space, run, length=5.0, neighbour=0.16, x=100.0):
    """A wide line of width `wide` and a neighbour above it at `space` over `run` um."""
    return [(layer, x, 0, x + length, wide),
            (layer, x + 0.5, wide + space, x + 0.5 + run, wide + space + neighbour)]


@pytest.mark.parametrize("space, code, count", [(0.25, 0, 0), (0.22, 0, 0), (0.20, 1, 1)])
def test_m1e_space_beside_a_wide_line(tmp_path, space, code, count):
    got, out, err = measure(tmp_path, lines("Metal1", 1.0, space, 3.0))
    worst, violations = figures(out, "M1.e")
    assert got == code and violations == count, out + err
    assert worst == pytest.approx(space, abs=1e-6)


def test_m1e_short_run_is_exempt(tmp_path):
    code, out, err = measure(tmp_path, lines("Metal1", 1.0, 0.20, 1.0))
    assert figures(out, "M1.e") == (None, 0) and code == 0, out + err


def test_m1e_run_joins_the_pieces_of_a_jogged_neighbour(tmp_path):
    # Two 0.8 um pieces at 0.20 and 0.21 um make one 1.6 um run.
    jog = [("Metal1", 100, 0, 105, 1), ("Metal1", 101, 1.20, 101.8, 1.36),
           ("Metal1", 101.8, 1.21, 102.6, 1.37)]
    code, out, err = measure(tmp_path, jog)
    assert figures(out, "M1.e") == (pytest.approx(0.21, abs=1e-6), 1) and code == 1, out + err


@pytest.mark.parametrize("rule, layer, wide, count", [
    ("M1.e", "Metal1", 0.30, 0), ("M1.e", "Metal1", 0.305, 1),
    ("Mn.e", "Metal2", 0.39, 0), ("Mn.e", "Metal2", 0.395, 1)])
def test_width_threshold_is_strict(tmp_path, rule, layer, wide, count):
    # 0.20 um is under both e limits; only a line wider than the threshold brings the rule.
    code, out, err = measure(tmp_path, lines(layer, wide, 0.20, 3.0))
    assert figures(out, rule, layer)[1] == count and code == count, out + err


@pytest.mark.parametrize("rule, layer", [("M1.f", "Metal1"), ("Mn.f", "Metal3")])
@pytest.mark.parametrize("space, count", [(0.5, 1), (0.6, 0)])
def test_f_rules_beside_a_very_wide_line(tmp_path, rule, layer, space, count):
    code, out, err = measure(tmp_path, lines(layer, 12.0, space, 12.0, length=15.0))
    assert figures(out, rule, layer) == (pytest.approx(space, abs=1e-6), count), out + err
    assert figures(out, rule.replace(".f", ".e"), layer)[1] == 0 and code == count, out + err


@pytest.mark.parametrize("space, ind, count", [(5.5, False, 0), (3.0, False, 1), (3.0, True, 0)])
def test_tm2_br(tmp_path, space, ind, count):
    shapes = lines("TopMetal2", 6.0, space, 55.0, length=60.0, neighbour=2.0)
    if ind:
        shapes.append(("IND", 90, -10, 170, 20))
    code, out, err = measure(tmp_path, shapes)
    assert figures(out, "TM2.bR")[1] == count and code == count, out + err


# Errors fail
def test_missing_gds_fails(tmp_path):
    code, out, err = run(tmp_path / "absent.gds")
    assert code == 2 and "no GDS" in err and "violations" not in out


def test_unreadable_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    code, out, err = run(bad)
    assert code == 2 and "cannot read" in err


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", base())
    code, out, err = run(gds, "--cell", "nocell")
    assert code == 2 and "no cell nocell" in err


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_gds(tmp_path / "case.gds", base(), cells=("A", "B"))
    code, out, err = run(gds)
    assert code == 2 and "top cells" in err
    assert run(gds, "--cell", "A")[0] == 0


@pytest.mark.parametrize("dropped", ["Activ", "pSD", "Cont", "NWell", "Metal1"])
def test_missing_required_layer_fails(tmp_path, dropped):
    gds = write_gds(tmp_path / "case.gds", [s for s in base() if s[0] != dropped])
    code, out, err = run(gds)
    assert code == 2 and f"layer {dropped}" in err


def test_expected_layer_not_drawn_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", base())
    code, out, err = run(gds, "--expect", "Metal2")
    assert code == 2 and "layer Metal2" in err


def test_no_n_activ_in_pwell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [s for s in base() if s != ("Activ", 1.5, 0, 2.5, 1)])
    code, out, err = run(gds)
    assert code == 2 and "no N+Activ" in err
