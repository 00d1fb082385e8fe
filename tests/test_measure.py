"""Tests of the SNM and DRV extraction (measure/): signals with known answers, unequal lobes in both
orders, and missing or garbled input, which must fail."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.butterfly import MeasureError, lobes, retention_voltage, snm_from_files

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def step_inverter(v_in, trip, width=0.002):
    """An inverter that switches from VDD to 0 at `trip`, nearly a step."""
    return 0.5 * VDD * (1 - np.tanh((v_in - trip) / width))


def butterfly(trip_a, trip_b, points=1201):
    x = np.linspace(0, VDD, points)
    y = np.linspace(0, VDD, points)
    return x, step_inverter(x, trip_a), y, step_inverter(y, trip_b)


def write(path, sweep, response):
    path.write_text("".join(f" {s:.10e}  {r:.10e} \n" for s, r in zip(sweep, response)))


@pytest.mark.parametrize("trip_a, trip_b", [(0.5, 0.4), (0.4, 0.5), (0.7, 0.3), (0.3, 0.9)])
def test_step_butterfly_gives_the_rectangle_squares(trip_a, trip_b):
    # Lobe 0 is the rectangle [0, trip_a] x [trip_b, VDD], lobe 1 is [trip_a, VDD] x [0, trip_b]:
    # the largest squares have the shorter sides.
    lobe0, lobe1 = lobes(*butterfly(trip_a, trip_b))
    assert lobe0 == pytest.approx(min(trip_a, VDD - trip_b), abs=0.01)
    assert lobe1 == pytest.approx(min(VDD - trip_a, trip_b), abs=0.01)


def test_unequal_lobes_keep_their_identity_in_both_orders():
    small0, big1 = lobes(*butterfly(0.3, 0.5))    # lobe 0 = 0.3, lobe 1 = 0.5
    big0, small1 = lobes(*butterfly(0.5, 0.3))    # lobe 0 = 0.5, lobe 1 = 0.3
    assert small0 < big1 and big0 > small1
    assert small0 == pytest.approx(0.3, abs=0.01) and small1 == pytest.approx(0.3, abs=0.01)


def test_symmetric_tanh_pair_matches_the_square_found_by_brute_force():
    x = np.linspace(0, VDD, 2401)
    gain_curve = 0.5 * VDD * (1 - np.tanh(6 * (x - 0.6)))
    lobe0, lobe1 = lobes(x, gain_curve, x, gain_curve)
    # brute force: the largest s with a square [p, p+s] x [q, q+s] inside lobe 0 between the curves
    f = lambda v: 0.5 * VDD * (1 - np.tanh(6 * (v - 0.6)))
    best = 0.0
    for p in np.linspace(0, 0.6, 241):
        for s in np.linspace(best, 0.6, 121):
            # top-right corner (p+s, q+s) on or under curve A: q + s <= f(p + s);
            # bottom-left (p, q) on or right of curve B: p >= f(q)  -> q >= f^-1(p)
            q = 0.6 + math.atanh(1 - 2 * p / VDD) / 6 if 0 < p < VDD else None
            if q is not None and q + s <= f(p + s):
                best = max(best, s)
    assert lobe0 == pytest.approx(lobe1, abs=0.002)
    assert lobe0 == pytest.approx(best, abs=0.01)


def test_gain_below_one_has_no_lobe():
    x = np.linspace(0, VDD, 601)
    weak = VDD - 0.5 * x              # a slope of -0.5: no bistability
    lobe0, lobe1 = lobes(x, weak, x, weak)
    assert lobe0 <= 1e-6 and lobe1 <= 1e-6


def test_one_state_only_gives_a_closed_lobe():
    # curve B pulls Q low whatever QZ is: only the state Q = 0 exists
    x = np.linspace(0, VDD, 1201)
    lobe0, lobe1 = lobes(x, step_inverter(x, 0.6), x, np.full_like(x, 0.05))
    assert lobe0 > 0.3 and lobe1 <= 0


def test_retention_voltage_is_the_zero_crossing_of_the_smaller_lobe():
    supplies = np.arange(0.05, 0.81, 0.05)
    lobe_a = 0.5 * (supplies - 0.30)
    lobe_b = 0.4 * (supplies - 0.42)
    assert retention_voltage(supplies, np.minimum(lobe_a, lobe_b)) == pytest.approx(0.42, abs=0.005)
    assert retention_voltage(supplies, np.minimum(lobe_b, lobe_a)) == pytest.approx(0.42, abs=0.005)
    assert retention_voltage(supplies, lobe_a) == pytest.approx(0.30, abs=0.005)
    # a closed lobe reads as zero, not as a negative margin: the crossing is still found
    assert retention_voltage(supplies, np.maximum(lobe_b, 0.0)) == pytest.approx(0.42, abs=0.005)


def test_retention_voltage_refuses_a_sweep_that_does_not_bracket_it():
    supplies = np.arange(0.3, 0.8, 0.05)
    with pytest.raises(MeasureError):
        retention_voltage(supplies, supplies - 0.1)       # positive at the lowest supply
    with pytest.raises(MeasureError):
        retention_voltage(supplies, supplies - 1.0)       # never positive
    with pytest.raises(MeasureError):
        retention_voltage([0.1, 0.2], [-1, 1])            # too few points


def test_files_round_trip(tmp_path):
    xa, ya, yb, xb = butterfly(0.5, 0.4)
    write(tmp_path / "a.txt", xa, ya)
    write(tmp_path / "b.txt", yb, xb)
    lobe0, lobe1 = snm_from_files(tmp_path / "a.txt", tmp_path / "b.txt")
    assert lobe0 == pytest.approx(0.5, abs=0.01) and lobe1 == pytest.approx(0.4, abs=0.01)


def test_missing_file_fails(tmp_path):
    xa, ya, _, _ = butterfly(0.5, 0.4)
    write(tmp_path / "a.txt", xa, ya)
    with pytest.raises(MeasureError):
        snm_from_files(tmp_path / "a.txt", tmp_path / "nothing.txt")


@pytest.mark.parametrize("garble", ["nan", "abc", "three columns", "short", "reversed"])
def test_garbled_file_fails(tmp_path, garble):
    xa, ya, yb, xb = butterfly(0.5, 0.4)
    write(tmp_path / "b.txt", yb, xb)
    path = tmp_path / "a.txt"
    write(path, xa, ya)
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[100] = " 1.0e-01  nan "
    elif garble == "abc":
        lines[100] = " 1.0e-01  abc "
    elif garble == "three columns":
        lines[100] = " 1.0e-01  1.0 2.0 "
    elif garble == "short":
        lines = lines[:5]
    else:
        lines = lines[::-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        snm_from_files(path, tmp_path / "b.txt")


def run_post(kind, folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.post", kind], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_read_snm_and_fails_on_a_missing_curve(tmp_path):
    xa, ya, yb, xb = butterfly(0.35, 0.5)          # lobe 0 = 0.35 V, lobe 1 = 0.5 V
    write(tmp_path / "snm_a.txt", xa, ya)
    write(tmp_path / "snm_b.txt", yb, xb)
    done = run_post("read_snm", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["snm_mv"]) == pytest.approx(350, abs=10)
    (tmp_path / "snm_b.txt").unlink()
    assert run_post("read_snm", tmp_path).returncode != 0


def test_post_finds_drv_and_fails_on_a_hole_in_the_sweep(tmp_path):
    # lobes of width 0.5 * (v - 0.2) at every supply: retention at 0.2 V; BL = VDD makes it worse
    for mv in range(50, 801, 50):
        v = mv / 1000
        for bl, trip_shift in (("0", 0.0), ("1", 0.02)):
            half = max(v / 2 - 0.1 - trip_shift, 1e-4)
            x = np.linspace(0, v, 401)
            if v / 2 - 0.1 - trip_shift > 0:
                ya = 0.5 * v * (1 - np.tanh((x - v / 2) / 0.002))
                xb_of_y = 0.5 * v * (1 - np.tanh((x - v / 2) / 0.002))
                # shrink both lobes to `half` by flattening curve A's top and curve B's left edge
                ya = np.minimum(ya, v / 2 + half)
                xb_of_y = np.minimum(xb_of_y, v / 2 + half)
            else:
                ya = v - 0.5 * x                   # gain below one: no lobe
                xb_of_y = v - 0.5 * x
            write(tmp_path / f"hold_bl{bl}_a_{mv}mv.txt", x, ya)
            write(tmp_path / f"hold_bl{bl}_b_{mv}mv.txt", x, xb_of_y)
    done = run_post("hold_drv", tmp_path)
    assert done.returncode == 0, done.stderr
    drv = float(done.stdout.split("drv_v = ")[1])
    # the BL = VDD case sets it: its lobes open at 0.24 V (v/2 - 0.12) and grow by about half a
    # volt per volt, so the 0.25 V and 0.30 V points extend to about 0.24 V
    assert drv == pytest.approx(0.24, abs=0.01)
    (tmp_path / "hold_bl1_b_400mv.txt").unlink()
    assert run_post("hold_drv", tmp_path).returncode != 0
