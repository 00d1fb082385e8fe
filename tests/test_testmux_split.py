"""The test mux's supply split (scripts/bist_netlist.py --split-supply, architecture Revision 3):
the committed netlist puts on VDD exactly the cells that drive the always-on pins and the cones of
the settled pins (CEN_C, WEN_C), feeds none of them from a VDDP cell, and the script stops on a
netlist that would."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bist_netlist", ROOT / "scripts/bist_netlist.py")
bn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bn)


def cells_of(path):
    text = Path(path).read_text().replace("\n+", " ")
    head = re.search(r"^\.subckt plumram_testmux (.*)$", text, re.M).group(1).split()
    cells = [l.split() for l in text.splitlines() if l.startswith("x")]
    return head, cells


def test_committed_mux_split():
    head, cells = cells_of(ROOT / "cells/plumram_testmux.sp")
    assert head[-3:] == ["VDD", "VDDP", "VSS"]
    aon = {"TDONE", "TFAIL", "TADDR0", "TADDR1", "TADDR2", "TADDR3", "GCLK_T"}
    # kit cells list the output first, then inputs, then VDD VSS
    on_vdd = [c for c in cells if c[-3] == "VDD"]
    on_vddp = [c for c in cells if c[-3] == "VDDP"]
    assert len(on_vdd) + len(on_vddp) == len(cells) == 38
    vdd_outs = {c[1] for c in on_vdd}
    vddp_outs = {c[1] for c in on_vddp}
    for c in on_vdd:
        assert not vddp_outs.intersection(c[2:-3]), c
    # on VDD: the always-on pins' stages, CEN_C's and WEN_C's, and only cells feeding those two
    assert aon | {"CEN_C", "WEN_C"} <= vdd_outs
    vdd_ins = {n for c in on_vdd for n in c[2:-3]}
    for out in vdd_outs - aon - {"CEN_C", "WEN_C"}:
        assert out.startswith("n") and out in vdd_ins, out
    # the core's other inputs come from VDDP cells
    assert {"ADIS_C", "A_C0", "D_C15"} <= vddp_outs


def tiny(top_cells):
    """A Yosys-like netlist of plumram_testmux's ports with the given cells (bits 2.. are pins)."""
    ports, bit = {}, 2
    for name, width in bn.PORTS["plumram_testmux"]:
        ports[name] = {"bits": list(range(bit, bit + width))}
        bit += width
    return {"modules": {"plumram_testmux": {"ports": ports, "cells": top_cells(ports)}}}


def buf(a, y):
    return {"type": "sg13g2_buf_1", "port_directions": {"A": "input", "X": "output"},
            "connections": {"A": [a], "X": [y]}}


def all_pins_used(ports, extra):
    """Buffers from each input pin to each output pin so that every pin reaches a cell."""
    ins = [b for n in ("GCLK", "TM", "VDDT_OK", "CEN", "WEN", "A", "D", "CEN_T", "WEN_T", "ADIS_T",
                       "A_T", "D_T", "TDONE_T", "TFAIL_T", "TADDR_T") for b in ports[n]["bits"]]
    outs = [b for n in ("GCLK_T", "CEN_C", "WEN_C", "ADIS_C", "A_C", "D_C", "TDONE", "TFAIL", "TADDR")
            for b in ports[n]["bits"] if b not in extra]
    cells = {f"b{k}": buf(ins[k % len(ins)], o) for k, o in enumerate(outs)}
    for k, b in enumerate(ins):
        cells[f"s{k}"] = buf(b, 1000 + k)     # sinks: internal nets
    cells.update(extra.values())
    return cells


def kit():
    return {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def test_split_puts_the_always_on_stage_on_vdd():
    def cells(ports):
        tdone = ports["TDONE"]["bits"][0]
        return all_pins_used(ports, {tdone: ("aon", buf(ports["TDONE_T"]["bits"][0], tdone))})
    text = bn.netlist(tiny(cells), kit(), "Yosys test", "test", "plumram_testmux", "plumram_testmux", split=True)
    assert re.search(r"^x\d+ TDONE TDONE_T VDD VSS sg13g2_buf_1$", text, re.M)
    assert re.search(r"^x\d+ ADIS_C \S+ VDDP VSS sg13g2_buf_1$", text, re.M)
    assert " VDD VDDP VSS\n" in text
    unsplit = bn.netlist(tiny(cells), kit(), "Yosys test", "test", "plumram_testmux", "plumram_testmux")
    assert "VDDP" not in unsplit


def test_split_puts_a_settled_pins_cone_on_vdd():
    def cells(ports):
        cen_c = ports["CEN_C"]["bits"][0]
        # CEN_C's stage fed from an internal net that a pin's buffer drives: both on VDD
        c = all_pins_used(ports, {cen_c: ("mux", buf(500, cen_c))})
        c["iso"] = buf(ports["CEN_T"]["bits"][0], 500)
        return c
    text = bn.netlist(tiny(cells), kit(), "Yosys test", "test", "plumram_testmux", "plumram_testmux", split=True)
    assert re.search(r"^x\d+ CEN_C n\d+ VDD VSS sg13g2_buf_1$", text, re.M)
    assert re.search(r"^x\d+ n\d+ CEN_T VDD VSS sg13g2_buf_1$", text, re.M)
    assert re.search(r"^x\d+ ADIS_C \S+ VDDP VSS sg13g2_buf_1$", text, re.M)


def test_split_stops_on_a_vddp_cell_feeding_an_always_on_stage(capsys):
    def cells(ports):
        tdone = ports["TDONE"]["bits"][0]
        # TDONE's stage fed from an internal net that a VDDP cell drives
        extra = {tdone: ("aon", buf(500, tdone))}
        c = all_pins_used(ports, extra)
        c["mid"] = buf(ports["TDONE_T"]["bits"][0], 500)
        return c
    with pytest.raises(SystemExit):
        bn.netlist(tiny(cells), kit(), "Yosys test", "test", "plumram_testmux", "plumram_testmux", split=True)
    assert "boundary rule" in capsys.readouterr().err


def ports_of(text, subckt):
    text = text.replace("\n+", " ")
    return re.search(rf"^\.subckt {subckt} (.*)$", text, re.M | re.I).group(1).split()


@pytest.mark.parametrize("deck, inst", [("sleep", "XMUX"), ("standby", "Xmux_z15"), ("standby", "Xbist")])
def test_deck_mux_instances_match_their_ports(deck, inst):
    # an instance with a pin too few or too many stops ngspice; the sleep deck's first cut had one
    text = (ROOT / f"benches/{deck}.sp").read_text().replace("\n+", " ")
    words = next(l.split() for l in text.splitlines() if l.startswith(inst + " "))
    sub = words[-1]
    path = ROOT / ("cells/plumram_testmux.sp" if sub == "plumram_testmux" else "cells/plumram_bist.sp")
    assert len(words) - 2 == len(ports_of(path.read_text(), sub))
    # the mux's VDDP is the core's (plumram_testmux: ... VDD VDDP VSS; plumram_bist: ... VDDP VDD VSS)
    vddp = words[-3] if sub == "plumram_testmux" else words[-4]
    assert vddp in ("vddp", "vddp_z15", "vddp_all0")
