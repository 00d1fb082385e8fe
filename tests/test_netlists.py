"""Netlist consistency the simulations cannot show: the replica's cell must be the array's cell.

The replica column (cells/replica.sp) times SAE with copies of the bit cell (design review R2). If
wacell is resized and wacell_rep is not, SAE moves while every bench of the replica still passes;
this test holds the two device lists equal (names, models, W, L, fingers)."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def devices(path, subckt):
    """Device name -> (model, w, l, ng) of one .subckt in a SPICE file (continuation lines joined)."""
    text = Path(path).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f"{path}: no .subckt {subckt}")
    found = {}
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        model = [w for w in words if "=" not in w][-1]
        found[words[0].lower()] = (model, params.get("w"), params.get("l"), params.get("ng", "1"))
    return found


def test_replica_cell_equals_the_array_cell():
    cell = devices(ROOT / "cells/wacell.sp", "wacell")
    rep = devices(ROOT / "cells/replica.sp", "wacell_rep")
    assert cell, "wacell has no devices"
    assert rep == cell


def test_a_resized_device_is_seen(tmp_path):
    # The comparison itself: a copy with one W changed must differ.
    text = (ROOT / "cells/wacell.sp").read_text()
    m = re.search(r"^(x\w+\s.*?\bw=)([0-9.]+)u", text, re.M | re.I)
    changed = text[:m.start(2)] + str(float(m.group(2)) * 2) + text[m.end(2):]
    (tmp_path / "wacell.sp").write_text(changed)
    assert devices(tmp_path / "wacell.sp", "wacell") != devices(ROOT / "cells/wacell.sp", "wacell")


def test_a_missing_subckt_fails(tmp_path):
    (tmp_path / "x.sp").write_text("* nothing here\n")
    with pytest.raises(ValueError):
        devices(tmp_path / "x.sp", "wacell")


def test_replica_n3_load_copies_equal_the_array_cell_n3():
    # The replica's RWL carries 16 - k N3 gates (xg1..) and its bitline the N3 drains of the cells
    # that a real BL carries (xd1.. in replica and blunit): copies of wacell's N3 typed by hand, which
    # a resized cell once left behind. Each must have the cell's N3 model, W, L and fingers.
    n3 = devices(ROOT / "cells/wacell.sp", "wacell")["xn3"]
    copies = {}
    for sub in ("replica", "blunit"):
        for name, dev in devices(ROOT / "cells/replica.sp", sub).items():
            if re.fullmatch(r"x[gd]\d+", name):
                copies[f"{sub}.{name}"] = dev
    assert {k: v for k, v in copies.items() if v != n3} == {}
    # counts: RWL carries 16 cell gates (k replica cells and 16 - k copies); RBL carries 16 cell
    # positions a bitline load (n blunits), the k replica cells among them
    text = (ROOT / "cells/replica.sp").read_text()
    k = len(re.findall(r"^xc_\d+\s.*wacell_rep\s*$", text, re.M))
    n = len(re.findall(r"^xb\d+\s+rbl\s.*blunit\s*$", text, re.M))
    rwl = sum(1 for c in copies if re.fullmatch(r"replica\.xg\d+", c))
    rbl_top = sum(1 for c in copies if re.fullmatch(r"replica\.xd\d+", c))
    per_unit = sum(1 for c in copies if c.startswith("blunit."))
    assert k > 0 and n > 0
    assert rwl == 16 - k
    assert n * per_unit + rbl_top + k == 16 * n


def test_replica_detector_equals_the_sense_amp_input_stage():
    # R2: the detector that fires SAE is a copy of the sense amp's input stage (xsh, xsp, xsn, xsf), so
    # the two thresholds track; blunit carries copies of the input pair's gates as bitline load.
    sa = devices(ROOT / "cells/sense_amp.sp", "sense_amp")
    stage = {k: sa[k] for k in ("xsh", "xsp", "xsn", "xsf")}
    rep = devices(ROOT / "cells/replica.sp", "replica")
    assert {k: rep[k] for k in stage} == stage
    unit = devices(ROOT / "cells/replica.sp", "blunit")
    assert {k: unit[k] for k in ("xsp", "xsn")} == {k: stage[k] for k in ("xsp", "xsn")}
