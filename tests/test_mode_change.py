"""benches/gen_mode_change.py: the SLEEP wake and entry decks are current, hold every case, turn
their preset devices off before the first access, and refuse a control they cannot preset."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_mode_change", ROOT / "benches/gen_mode_change.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def deck(name):
    return (ROOT / f"benches/{name}.sp").read_text()


def pwl(text, name):
    """(time ns, volts-or-{vdd}) points of source V<name>_s."""
    m = re.search(rf"^V{name}_s {name}_s 0 pwl\((.*?)\)", text, re.M)
    assert m, name
    w = m.group(1).split()
    return [(float(w[i].rstrip("n")), w[i + 1] != "0") for i in range(0, len(w), 2)]


def rises(points):
    return [t for (t, v), (_, v0) in zip(points[1:], points) if v and not v0]


def level_at(points, t):
    level = points[0][1]
    for tp, v in points:
        if tp <= t:
            level = v
    return level


@pytest.mark.parametrize("name", ["wake_glitch", "sleep_entry"])
def test_decks_current(name):
    assert gen.DECKS[name]() == deck(name), f"run python3 benches/gen_mode_change.py ({name})"


def test_wake_cases_present():
    text = deck("wake_glitch")
    assert [w for w in gen.WAKES] == [("a", "high"), ("b", "high"), ("a", "low"), ("b", "low")]
    for k in range(len(gen.WAKES)):
        for i, net in enumerate(gen.GLITCH_NETS):
            assert re.search(rf"^meas tran w{k}g{i} max v\({re.escape(net)}\) ", text, re.M), (k, net)
        for bit in range(16):
            assert f"meas tran w{k}q{bit} " in text
        for bit, word in gen.CHECKED:
            assert f"meas tran w{k}c{bit}_{word} " in text
    for k in range(2):                               # power-up with SLEEP = 0 and = 1
        for i in range(17):
            assert f"meas tran p{k}g{i} max" in text
    assert len(gen.GLITCH_NETS) == 21 and len(gen.CHECKED) == 60
    for fig in ("glitch_edges", "errors", "t_pwr_ok_ns", "t_vddp95_ns", "preset_margin_ns"):
        assert f'echo "{fig} = $&{fig}"' in text
    assert "rusage totalcputime" in text and "set num_threads=1" in text


def test_every_bad_state_preset():
    text = deck("wake_glitch")
    for tag, rd, word in (("a", 0, 15), ("b", 1, 0)):
        data = ~(gen.WORD15 if word == 15 else gen.WORD0) & 0xFFFF
        targets = gen.preset_targets(rd, word, data)
        insts = {i for i, _, _ in targets}
        assert {"xgo", "xfw", "xen", "xcl", "xwrl"} <= insts and len(insts) == 25
        for inst, node, level in targets:
            dev = "sg13_lv_pmos" if level else "sg13_lv_nmos"
            assert re.search(rf"^Xp{tag}_{inst}_{node} xcore\.xctl\.{inst}\.{node} \S+ \S+ \S+ {dev} ",
                             text, re.M), (tag, inst, node)
        # GO, EN, the CEN latch and the write latch towards 1, the WEN flop towards rd
        assert (("xgo", "net5", 1) in targets and ("xen", "qint", 1) in targets
                and ("xcl", "qint", 1) in targets and ("xwrl", "qint", 1) in targets
                and ("xfw", "net5", rd) in targets)


def test_presets_off_before_the_first_access():
    text = deck("wake_glitch")
    clk, cen = pwl(text, "clk"), pwl(text, "cen")
    # CEN's source is launched tlaunch (<= 0.15 ns) late, 5 ns before the rise that samples it
    access = [t for t in rises(clk) if not level_at(cen, t - 5.0 + 0.2)]
    for tag in ("a", "b"):
        assert re.search(rf"^Bp{tag} {tag}on 0 v = v\(pw{tag}_s\)\*.*v\(vddp\)", text, re.M)
        win = pwl(text, f"pw{tag}")
        opens = rises(win)
        closes = [t for (t, v), (_, v0) in zip(win[1:], win) if v0 and not v]
        assert len(opens) == len(closes) >= 2
        for t0, t1 in zip(opens, closes):
            assert not any(t0 <= t <= t1 + gen.PRESET_CLEAR for t in access), (tag, t0, t1)
    assert len([t for t in access if t > rises(pwl(text, "pwa"))[0]]) >= 4


def test_entry_cases_present():
    text = deck("sleep_entry")
    cases = re.findall(r'^echo "case (\d+): (write|read) of word (\d+) at \S+ ns, SLEEP (\S+) ns after, '
                       r'CLK (\w+)"', text, re.M)
    assert len(cases) == 10
    seen = {(op, float(d)) for _, op, _, d, _ in cases}
    assert seen == {(op, d) for op in ("write", "read") for d in gen.ENTRY_DELAYS}
    for op in ("write", "read"):
        assert {c for _, o, _, _, c in cases if o == op} == set(gen.CLOCKS)
    for k in range(10):
        assert f"meas tran c{k}psw max v(xcore.psw)" in text
    assert re.search(r"^Xdump vddp xcore\.psw 0 0 sg13_lv_nmos ", text, re.M)
    assert 'if entries_missed eq 0\n    echo "errors = $&errors"\n  end' in text


@pytest.mark.parametrize("name", ["wake_glitch", "sleep_entry"])
def test_figures_only_from_a_finished_run(name):
    text = deck(name)
    m = re.search(r"^tran 20p (\S+)n ", text, re.M)
    guard = re.search(r"^if t_last ge (\S+)e-9\n(.*?)^else\n", text, re.M | re.S)
    assert m and guard and float(guard.group(1)) >= float(m.group(1)) - 1.0
    assert 'echo "errors = $&errors"' in guard.group(2)
    assert text.count('echo "errors = ') == 1


def test_unknown_storage_refused(tmp_path, monkeypatch):
    ctl = (ROOT / "cells/control.sp").read_text()
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(gen, "ROOT", tmp_path)
    (tmp_path / "cells/control.sp").write_text(ctl)
    assert gen.control_kinds()["xen"] == "sg13g2_dlhrq_1"
    assert gen.control_kinds()["xwrl"] == "sg13g2_dlhq_1"
    (tmp_path / "cells/control.sp").write_text(ctl.replace("sg13g2_dlhrq_1", "sg13g2_dllrq_1"))
    with pytest.raises(SystemExit, match="xen is a sg13g2_dllrq_1"):
        gen.control_kinds()
    (tmp_path / "cells/control.sp").write_text(re.sub(r"^xgo .*$", "", ctl, flags=re.M))
    with pytest.raises(SystemExit, match="no xgo"):
        gen.control_kinds()


def test_unknown_deck_refused():
    with pytest.raises(SystemExit, match="no deck 'wake'"):
        gen.main(["gen_mode_change.py", "wake"])
