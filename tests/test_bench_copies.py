"""The benches' hand copies of circuit parts follow the circuits.

Some block benches stand in for a neighbour with copies typed by hand: read_margin copies the
control's FIRED/SAE path, read_margin, replica_tt and decoder_tt load their rows with copies of
the cell's N3 and P3, and the estimated wire loads of plumram_core (cells/gen_core.py) are typed
again in the replica and in these benches. These tests hold each copy to its original."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instances(path, subckt=None):
    """Instance name -> list of words (nets and model, no parameters) and its parameters, of one
    .subckt or (subckt None) of the deck's top level; continuation lines joined, names lowered."""
    text = Path(path).read_text().replace("\n+", " ")
    if subckt:
        m = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
        if m is None:
            raise ValueError(f"{path}: no .subckt {subckt}")
        body = m.group(0).splitlines()[1:-1]
    else:
        body, inside = [], False
        for line in text.splitlines():
            if re.match(r"\.subckt\b", line, re.I):
                inside = True
            elif re.match(r"\.ends\b", line, re.I):
                inside = False
            elif not inside:
                body.append(line)
    found = {}
    for line in body:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        found[words[0].lower()] = ([w.lower() for w in words[1:] if "=" not in w], params)
    if not found:
        raise ValueError(f"{path}: no instances in {subckt or 'the top level'}")
    return found


def size(inst):
    """model, w, l, ng of a device instance."""
    words, params = inst
    return (words[-1], params.get("w"), params.get("l"), params.get("ng", "1"))


def farads(value):
    m = re.fullmatch(r"([0-9.]+)([fp]?)", value)
    if m is None:
        raise ValueError(f"not a capacitance: {value}")
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[m.group(2)]


CELL = instances(ROOT / "cells/wacell.sp", "wacell")
CORE = instances(ROOT / "cells/plumram_core.sp", "plumram_core")


def test_read_margin_copies_the_controls_fired_sae_path():
    # Same model, nets and sizes, the control's VDD, VDDP and VSS being the bench's vdd, vdd and 0.
    # The bench holds a read's static levels: the write window n2 is 1 (vdd), the registered read
    # rd is 1 (vdd) and the SLEEP clamp off (hld_n at vdd).
    ctl = instances(ROOT / "cells/control.sp", "control")
    bench = instances(ROOT / "benches/read_margin.sp")
    rename = {"vdd": "vdd", "vddp": "vdd", "hld_n": "vdd", "vss": "0", "n2": "vdd", "rd": "vdd"}
    path = ["xrgo", "xn1", "xn1r", "xwl", "xwlb", "xrw", "xrwb", "xsn", "xfi", "xfh",
            "xfdl1", "xfdl2", "xfdl", "xfdn", "xsan1", "xsan2", "xsan3", "xsap1", "xsap2", "xsap3",
            "xsaeb"]
    for name in path:
        want = [rename.get(w, w) for w in ctl[name][0]]
        assert bench[name][0] == want, name
        assert bench[name][1] == ctl[name][1], name


@pytest.mark.parametrize("deck,pattern,count", [
    ("benches/read_margin.sp", r"xg\d+", 15),
    ("benches/replica_tt.sp", r"xg\d+_\d+", 30),
])
def test_row_n3_load_copies_equal_the_cell_n3(deck, pattern, count):
    copies = {k: size(v) for k, v in instances(ROOT / deck).items() if re.fullmatch(pattern, k)}
    assert len(copies) == count
    assert set(copies.values()) == {size(CELL["xn3"])}


def test_read_margin_p3_copies_equal_the_cell_p3():
    copies = {k: size(v) for k, v in instances(ROOT / "benches/read_margin.sp").items()
              if re.fullmatch(r"xz\d+", k)}
    assert len(copies) == 15
    assert set(copies.values()) == {size(CELL["xp3"])}


@pytest.mark.parametrize("sub,device", [("wlload", "xn3"), ("wazload", "xp3")])
def test_decoder_row_loads_copy_the_cell(sub, device):
    inst = instances(ROOT / "benches/decoder_tt.sp", sub)
    gates = {size(v) for k, v in inst.items() if re.fullmatch(r"xg\d+", k)}
    assert gates == {size(CELL[device])}
    assert len([k for k in inst if re.fullmatch(r"xg\d+", k)]) == 16


def core_wire(name):
    return farads(CORE[name][1]["c"])


def test_bitline_wire_is_the_same_in_column_and_replica():
    column = instances(ROOT / "cells/column.sp", "column")
    unit = instances(ROOT / "cells/replica.sp", "blunit")
    assert farads(unit["xw"][1]["c"]) == farads(column["xwbl"][1]["c"])


def extracted_bl_wiring(path):
    """Sum of the extracted coupling and ground capacitors on net bl (signoff extract's netlist)."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) >= 4 and w[0].lower().startswith("c") and "bl" in (w[1].lower(), w[2].lower()):
            total += float(w[3])
    return total


def test_replica_bitline_wire_follows_the_extraction():
    # R11: the replica's bitline load comes from the drawn column. build/extracted/column.spice is
    # written by `make extract` (signoff extract), which `make test` runs before pytest; a missing
    # extraction fails here.
    path = ROOT / "build/extracted/column.spice"
    assert path.exists(), "no extraction: run make extract"
    wiring = extracted_bl_wiring(path)
    assert wiring > 5e-15
    unit = farads(instances(ROOT / "cells/replica.sp", "blunit")["xw"][1]["c"])
    assert abs(unit - wiring) <= 0.05 * wiring, (unit, wiring)


def test_extracted_wiring_sum_reads_a_netlist(tmp_path):
    deck = tmp_path / "x.spice"
    deck.write_text("X1 bl WL0 q VSS sg13_lv_nmos w=1u l=1u\nCw1 bl VSS 1e-15\nCw2 SAE bl 2e-15\nCw3 SAE Q 5e-15\n")
    assert abs(extracted_bl_wiring(deck) - 3e-15) < 1e-20


def test_row_wires_in_replica_and_benches_equal_the_core_estimate():
    wl = core_wire("xwwl0")
    assert {core_wire(f"xwwl{r}") for r in range(16)} | {core_wire(f"xwwaz{r}") for r in range(16)} == {wl}
    assert farads(instances(ROOT / "cells/replica.sp", "replica")["xcw"][1]["c"]) == wl
    rm = instances(ROOT / "benches/read_margin.sp")
    assert farads(rm["xw_wl0"][1]["c"]) == wl and farads(rm["xw_waz0"][1]["c"]) == wl
    rt = instances(ROOT / "benches/replica_tt.sp")
    for r in range(16):
        assert farads(rt[f"xwwl{r}"][1]["c"]) == wl and farads(rt[f"xwwaz{r}"][1]["c"]) == wl


def test_decoder_bench_row_wire_is_not_lighter_than_the_core_estimate():
    # decoder_tt draws the row wire as four RC segments (10 fF in all, a distributed load for the
    # far-end delay); it must carry at least the core's lumped estimate.
    for sub in ("wlload", "wazload"):
        inst = instances(ROOT / "benches/decoder_tt.sp", sub)
        total = sum(farads(v[1]["c"]) for k, v in inst.items() if re.fullmatch(r"xc\d+", k))
        assert total >= core_wire("xwwl0")


def test_control_net_wires_equal_the_core_estimate():
    bench = {"benches/read_margin.sp": {"xw_wlen": "xw_wlen", "xw_rwlen": "xw_rwlen",
                                        "xw_rdet": "xw_rdet", "xw_pre": "xw_pre_n", "xw_sae": "xw_sae"},
             "benches/replica_tt.sp": {"xwwlen": "xw_wlen", "xwrwlen": "xw_rwlen",
                                       "xwrdet": "xw_rdet", "xwpre": "xw_pre_n"}}
    for deck, pairs in bench.items():
        inst = instances(ROOT / deck)
        for mine, core in pairs.items():
            assert farads(inst[mine][1]["c"]) == core_wire(core), (deck, mine)


def test_a_changed_copy_is_seen(tmp_path):
    # The comparison itself: read_margin with one N3 copy made wider must fail the N3 test.
    text = (ROOT / "benches/read_margin.sp").read_text()
    changed = re.sub(r"^(xg1\s.*?w=)1\.0u", r"\g<1>2.0u", text, count=1, flags=re.M)
    assert changed != text
    (tmp_path / "rm.sp").write_text(changed)
    copies = {size(v) for k, v in instances(tmp_path / "rm.sp").items() if re.fullmatch(r"xg\d+", k)}
    assert copies != {size(CELL["xn3"])}


def test_a_deck_with_no_instances_fails(tmp_path):
    (tmp_path / "x.sp").write_text("* title\n.end\n")
    with pytest.raises(ValueError):
        instances(tmp_path / "x.sp")
    with pytest.raises(ValueError):
        farads("eight")


def pullup_fingers(text):
    """Names of the extracted devices of the write driver's pull-up xpu1: sg13_lv_pmos, gate
    xwd_dz, between VDD and xwd_pu (lower case)."""
    names = []
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 6 and w[0][0] in "Xx" and w[5] == "sg13_lv_pmos" and w[2] == "xwd_dz" \
                and {w[1], w[3]} == {"VDD", "xwd_pu"}:
            names.append(w[0].lower())
    return sorted(names)


def test_standby_pullup_names_follow_the_extraction():
    # R14's pull-up current in the standby deck reads xpu1's drawn fingers by their extracted
    # names (benches/gen_macro.py PULLUP_XPU1); `make extract` writes the netlist, a missing one fails
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_macro", ROOT / "benches/gen_macro.py")
    gm = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gm)
    path = ROOT / "build/extracted/column.spice"
    assert path.exists(), "no extraction: run make extract"
    assert pullup_fingers(path.read_text()) == sorted(gm.PULLUP_XPU1)
    deck = (ROOT / "benches/standby.sp").read_text()
    for b in range(16):
        for dev in gm.PULLUP_XPU1:
            assert f"@n.xall0.xcol{b}.{dev}.nsg13_lv_pmos[ids]" in deck


def test_pullup_fingers_reads_a_netlist():
    text = ("X7 VDD xwd_dz xwd_pu VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X3 xwd_pu xwd_dz VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X5 bl xwd_wez xwd_pu VDD sg13_lv_pmos w=1u l=0.13u\n"      # xpu2: not xpu1
            "X9 xwd_dz D VDD VDD sg13_lv_pmos w=1u l=0.13u\n"           # the D inverter
            "X2 VSS xwd_dz xwd_pu VSS sg13_lv_nmos w=1u l=0.13u\n")
    assert pullup_fingers(text) == ["x3", "x7"]
    assert pullup_fingers("") == []
