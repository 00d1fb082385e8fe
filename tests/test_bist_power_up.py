"""benches/gen_bist_power_up.py: the power-up deck presets every flip-flop of the routed
controller, and refuses a netlist whose flip-flops it does not know."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_bist_power_up", ROOT / "benches/gen_bist_power_up.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def test_every_flop_preset_in_both_copies():
    flops = re.findall(r"^(x\S+) .* sg13g2_dfrbpq_1$",
                       (ROOT / "cells/plumram_bist_ctrl_routed.sp").read_text(), re.M)
    assert len(flops) >= 24
    deck = (ROOT / "benches/bist_power_up.sp").read_text()
    for copy, one in (("p1", 1), ("p0", 0)):
        for f in flops:
            for node, v in gen.Q1.items():
                level = v if one else 1 - v
                dev = "sg13_lv_pmos" if level else "sg13_lv_nmos"
                assert re.search(rf"^Xp{copy}{f}{node} x{copy}\.xctl\.{f}\.{node} \S+ \S+ \S+ {dev} ",
                                 deck, re.M), (copy, f, node)


def test_flops_found_and_unknown_kind_refused(tmp_path, monkeypatch):
    net = tmp_path / "cells"
    net.mkdir()
    (net / "n.sp").write_text("x1 Q CLK D R VDD VSS sg13g2_dfrbpq_1\nx2 Q2 CLK D R VDD VSS sg13g2_dfrbpq_1\n")
    monkeypatch.setattr(gen, "ROOT", tmp_path)
    assert gen.flops("cells/n.sp") == ["x1", "x2"]
    (net / "n.sp").write_text("x1 Q CLK D R VDD VSS sg13g2_dfrbpq_1\nx2 Q QN CLK D R VDD VSS sg13g2_dfrbp_1\n")
    with pytest.raises(SystemExit):
        gen.flops("cells/n.sp")
    (net / "n.sp").write_text("x1 Y A VDD VSS sg13g2_inv_1\n")
    with pytest.raises(SystemExit):
        gen.flops("cells/n.sp")
