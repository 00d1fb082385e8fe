#!/usr/bin/env python3
"""Types out the SLEEP mode-change decks on the read path as blocks (architecture Revision 3).

    python3 benches/gen_mode_change.py      writes benches/wake_glitch.sp and benches/sleep_entry.sp

Both decks simulate plumram_core's pins and blocks as model/model_access.py's read_path_subckt
gives them: sleep_ctrl, vddp_switch, control, row decoder, replica, the far two columns (bits 14
and 15, extracted) real and the other 14 as loads holding the cells of words 0 and 15 only. So
every access is of word 0 or 15, and the checked cells are all 32 of the real columns and the
28 of the load columns. The pins are driven as benches/gen_macro.py drives them (its Bench: PWL
sources through kit buffers, inputs launched after the CLK rise by the corner's window, Q loads).

wake_glitch (design review R15): four wakes from the deepest state. During each SLEEP, once the
entry is done (PSW high), bench switches pull VDDP and every BL and RBL to 0 V and let go before
SLEEP falls. While VDDP ramps again, bench devices (minimum kit nMOS to VSS, pMOS to VDDP, as in
benches/gen_bist_power_up.py) push the control's storage towards its bad states: GO = 1, the
enable latch EN = 1, the CEN latch enabled (cel = 1), the write latch enabled (wrl = 1: the data
flops' clock), and, in set A, the WEN flop rd = 0 (a
write) with the address flops at word 15 and the data flops at the complement of word 15; in set
B, rd = 1 (a read) with the address flops at word 0, which the last read did not give. Set A
wakes, then set B, with SLEEP falling in the CLK-high phase; then both again in the CLK-low
phase, 1 ns (t_wake) before the first access. The devices' gates follow VDDP (a smooth step,
off above PRESET_OFF of VDD, below PWR_OK's trip) and a bench window that closes before the first
access. Then two power-ups: VDD itself ramps from 0 V with SLEEP = 0 and then with SLEEP = 1, set
A pushing as VDDP ramps with it.

  glitch_edges  WL0..WL15, WE, SAE, GCLK and the flops' clocks (xctl.fck, xctl.fckd) rising past VDD/2 from
                SLEEP's fall to the first CLK rise with CEN = 0, counted per net and wake
  power_up_edges  in the two power-ups, WL0..WL15 and WE above VDD/2 from the ramp's start to the
                segment's end, counted per net and power-up
  errors        Q bits leaving the last read word from SLEEP's rise to the wake's first CLK rise,
                Q bits of the read after each wake, and the 60 checked cells after that read
  t_pwr_ok_ns   SLEEP's fall to PWR_OK's rise, the slowest wake; t_vddp95_ns to VDDP at 95%
  preset_margin_ns  PWR_OK's rise less the preset devices' release (gate below VDD/2), the least
  t_entry_ns    SLEEP's rise to PSW's rise, the slowest wake
  t_pu0_pwr_ok_ns, pu0_preset_margin_ns  the power-up with SLEEP = 0: ramp start to PWR_OK's rise,
                and PWR_OK's rise less the presets' release
Figures are printed only when the transient reached its end (else run_incomplete and no figure).

sleep_entry (design review R17): SLEEP raised 0.1, 0.2, 0.3, 0.5 and 0.8 ns after a write's CLK
rise and after a read's; the ten cases rotate CLK stopped high, stopped low and running over the
SLEEP window, so each access kind meets all three. A bench nMOS gated by PSW pulls VDDP to 0 V
as soon as the header turns off (the fastest collapse: any cycle the entry let run is cut). Each
case sleeps until ENTRY_WINDOW ns after its access's CLK rise (the entry waits for the access's
end: about 6 ns at tt, 9 at ss_hot), over one CLK rise with CEN = 1 when CLK runs.

  errors        Q bits wrong and checked cells wrong at each case's end, just before the next
                access (the written word, every other checked word, Q as the last read left it);
                printed only when every case entered SLEEP (PSW high), else missing
  t_entry_ns    SLEEP's rise to PSW's rise, the slowest case; t_pwr_ok_ns as above
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = next(p for p in HERE.parents if (p / "model" / "model_access.py").exists())
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_macro as gm     # noqa: E402
import model_access as ma  # noqa: E402

BL_WIRE_F = 12.3           # fF: the drawn column's BL wire (the load columns' bitlines)
WORD0, WORD15 = 0xAAAA, 0x5555
PERIOD = gm.PERIOD
SLEEP_AFTER = 0.3          # ns after an idle CLK rise: SLEEP from the user's flop
DUMP_AFTER = 6.5           # ns after SLEEP's rise: the bench switches close (the entry's PSW high by
                           # 5.9 ns at ss_hot, the slowest corner run)
DUMP_BEFORE = 0.2          # ns before SLEEP's fall: the bench switches open
WAKE_HIGH = 1.0            # ns after a CLK rise: SLEEP falls in the CLK-high phase
T_WAKE = 1.0               # ns before the first access's CLK rise: SLEEP falls in the CLK-low phase
PRESET_OFF = 0.8           # share of VDD on VDDP above which the preset devices are off: the
                           # release 0.10 to 0.23 ns before PWR_OK's rise on a wake (at 0.7 the
                           # planted GO-reset fault went uncaught; doc/failures.md)
PRESET_WINDOW = 0.6        # ns after SLEEP's fall (power-up: after the ramp) the bench window closes
PRESET_CLEAR = 0.2         # ns: the window is closed at least this long before the first access's CLK rise
ENTRY_DELAYS = (0.1, 0.2, 0.3, 0.5, 0.8)
CLOCKS = ("high", "low", "running")
ENTRY_WINDOW = 17.5        # ns after the access's CLK rise: SLEEP falls (2.5 ns before the next access)
RAMP = 1.0                 # ns: VDD's ramp in the power-up cases
# storage nodes: dfrbpq_1 (gen_bist_power_up.py: Q = net5, net2 = not net5, net4 = not net6);
# dlhrq_1 (kit sg13g2_stdcell.spice: Q = qint through qint_b and an inverter, RESET_B low sets
# qint_b high)
FLOP_Q1 = {"net5": 1, "net2": 0, "net4": 1, "net6": 0}
LATCH_Q1 = {"qint": 1, "qint_b": 0}
CHECKED = [(b, w) for b in ma.REAL for w in range(gm.WORDS)] + \
          [(b, w) for b in range(gm.BITS) if b not in ma.REAL for w in (0, 15)]


def cell_node(bit, word):
    if bit in ma.REAL:
        return f"{gm.CELL.format(bit=bit, word=word)}q"
    return f"xcore.xld{bit}.xc{word}.q"


def preset(words):
    """The cells' starting words: 0 and 15 as given, the rest (real columns only) a pattern."""
    mem = [(0x3C3C + 0x0101 * w) & 0xFFFF for w in range(gm.WORDS)]
    mem[0], mem[15] = words
    return mem


KINDS = {"sg13g2_dfrbpq_1": FLOP_Q1, "sg13g2_dlhrq_1": LATCH_Q1, "sg13g2_dlhq_1": LATCH_Q1}


def control_kinds(netlist="cells/control.sp"):
    """Instance -> kit cell of the control's flops and latches that the presets reach; refuses a
    control whose storage is of a kind the presets do not know (a wrong node name would make a new,
    unconnected node and the preset would push nothing)."""
    text = (ROOT / netlist).read_text()
    found = dict(re.findall(r"^(x\S+) .* (sg13g2_d\w+)$", text, re.M))
    want = ["xgo", "xfw", "xen", "xcl", "xwrl"] + [f"xfa{i}" for i in range(4)] + [f"xfd{b}" for b in range(gm.BITS)]
    for inst in want:
        if inst not in found:
            raise SystemExit(f"gen_mode_change: {netlist} has no {inst} to preset")
        if found[inst] not in KINDS:
            raise SystemExit(f"gen_mode_change: {netlist}: {inst} is a {found[inst]}; the presets know "
                             f"{', '.join(KINDS)} only")
    return {i: found[i] for i in want}


def preset_targets(rd, word, data):
    """(instance in xctl, node, level) for one preset set: GO, EN, the CEN latch and the write
    latch (the data flops' clock enable) at 1, rd, the address flops at `word`, the data flops at
    `data`."""
    kinds = control_kinds()
    t = []
    flops = [("xgo", 1), ("xfw", rd)] + [(f"xfa{i}", (word >> i) & 1) for i in range(4)] \
        + [(f"xfd{b}", (data >> b) & 1) for b in range(gm.BITS)]
    for inst, q in flops + [("xen", 1), ("xcl", 1), ("xwrl", 1)]:
        t += [(inst, n, v if q else 1 - v) for n, v in KINDS[kinds[inst]].items()]
    return t


class ModeBench(gm.Bench):
    """gen_macro's Bench on the read path, with the bench instruments these decks add."""

    def __init__(self, name, title, words):
        super().__init__(name, title, preset(words))
        self.ctl = []
        self.figs = []
        self.vdd_pwl = None
        self.figs_extra = []
        self.reltol = "1e-3"

    def preset_set(self, tag, targets, window):
        """Preset devices on the set's gate pair, open while `window` (a Pin) is 1 and VDDP is below
        PRESET_OFF of VDD."""
        self.extra_sources += [
            window.source(),
            f"* set {tag}: gate {tag}on high (nMOS) and {tag}on_n low (pMOS) while the window is open and",
            f"* VDDP is below {PRESET_OFF:g} VDD; a smooth step (a 2% VDD wide tanh) as a buffer's edge",
            f"Bp{tag} {tag}on 0 v = v({window.name}_s)*0.5*(1 - tanh((v(vddp) - {PRESET_OFF:g}*{{vdd}})/(0.02*{{vdd}})))",
            f"Bp{tag}n {tag}on_n 0 v = {{vdd}} - v({tag}on)"]
        for inst, node, level in targets:
            n = f"xcore.xctl.{inst}.{node}"
            if level:
                self.extra_sources.append(f"Xp{tag}_{inst}_{node} {n} {tag}on_n vddp vddp "
                                          "sg13_lv_pmos w=0.3u l=0.13u ng=1")
            else:
                self.extra_sources.append(f"Xp{tag}_{inst}_{node} {n} {tag}on 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1")
        self.probes += [f"{tag}on"]

    def check_cells_at(self, t, tag):
        for bit, word in CHECKED:
            v = (self.mem[word] >> bit) & 1
            self.probes.append(cell_node(bit, word))
            self.ctl.append(f"meas tran {tag}c{bit}_{word} find v({cell_node(bit, word)}) at={t:g}n")
            self.ctl.append(f"let errors = errors + (({tag}c{bit}_{word} gt vh) ne {v})")

    def check_q_at(self, t, word, tag):
        for bit in range(gm.BITS):
            self.ctl.append(f"meas tran {tag}q{bit} find v(q{bit}) at={t:g}n")
            self.ctl.append(f"let errors = errors + (({tag}q{bit} gt vh) ne {(word >> bit) & 1})")

    def check_q_hold(self, t0, t1, word, tag):
        """Q holds `word` (the last read) from t0 to t1: each bit's extreme stays on its side."""
        for bit in range(gm.BITS):
            v = (word >> bit) & 1
            kind, bad = ("min", "lt") if v else ("max", "gt")
            self.ctl.append(f"meas tran {tag}q{bit} {kind} v(q{bit}) from={t0:g}n to={t1:g}n")
            self.ctl.append(f"let errors = errors + ({tag}q{bit} {bad} vh)")

    def text(self):
        # TMAX 0.2 ns as gen_macro's decks: at 1 ns wake_glitch stopped at ss_hot with "timestep too
        # small" (xcore.xslp.s1d, 12.2 ns); at 0.2 ns it ran through in about the same CPU time
        # (443 s against 444 to 484 s at the other corners with 1 ns). powered=False: these decks
        # start from the power-on delay (the whole-macro decks skip it)
        body = self.deck("\n".join(self.ctl), figures=(), tran=f"tran 20p {self.t + 1.0:g}n 0 0.2n uic",
                         reltol=self.reltol, powered=False)
        out = []
        for line in body.splitlines():
            if line.startswith("* Generated by benches/gen_macro.py"):
                out.append("* Generated by benches/gen_mode_change.py; edit the generator, not this file.")
                continue
            if line == ".include cells/plumram_core.sp":
                out.append("* the read path as blocks (model/model_access.py read_path_subckt): plumram_core's")
                out.append("* pins and blocks, bits 14 and 15 real, the other 14 columns as loads")
                out.append(ma.read_path_subckt(BL_WIRE_F))
                continue
            if line == "Vdd vdd 0 {vdd}" and self.vdd_pwl:
                out.append(f"Vdd vdd 0 {self.vdd_pwl}")
                continue
            if line.startswith("XCORE "):
                line = line.replace(" plumram_core", " plumram_readpath")
            m = re.match(r"\.ic v\(xcore\.xcol(\d+)\.", line)
            if m and int(m.group(1)) not in ma.REAL:
                continue
            if line == ".control":
                out.append("* the load columns' two cells hold words 0 and 15")
                for bit in range(gm.BITS):
                    if bit in ma.REAL:
                        continue
                    for w in (0, 15):
                        v = (self.preset[w] >> bit) & 1
                        out.append(f".ic v(xcore.xld{bit}.xc{w}.q)={'{vdd}' if v else '0'} "
                                   f"v(xcore.xld{bit}.xc{w}.qz)={'0' if v else '{vdd}'}")
            if line == "rusage totalcputime":
                # figures only from a run that reached its end: an aborted transient leaves the
                # tallies at 0 (the failed measures add nothing), so it must print no figure
                out += ["let npts = length(time)", "let t_last = time[npts-1]",
                        f"if t_last ge {self.t:g}e-9"] + ["  " + f for f in "\n".join(self.figs).splitlines()] + \
                       ["else", '  echo "run_incomplete: the transient stopped at $&t_last s"', "end"]
            out.append(line)
        return "\n".join(out) + "\n"


def meas_delay(name, trig, trig_dir, targ, targ_dir, t_from, val="vh"):
    return f"meas tran {name} trig v({trig}) val=vh {trig_dir}=1 td={t_from:g}n targ v({targ}) val={val} {targ_dir}=1 td={t_from:g}n"


def worst(ctl, fig, names, kind="max"):
    ctl.append(f"let {fig} = {names[0]}*1e9")
    for n in names[1:]:
        op = "gt" if kind == "max" else "lt"
        ctl.append(f"if {n}*1e9 {op} {fig}\n  let {fig} = {n}*1e9\nend")


GLITCH_NETS = [f"xcore.wl{i}" for i in range(16)] + ["xcore.we", "xcore.sae", "gclk", "xcore.xctl.fck",
                                                    "xcore.xctl.fckd"]
WAKES = [("a", "high"), ("b", "high"), ("a", "low"), ("b", "low")]


def wake_glitch():
    b = ModeBench("wake_glitch", "wake from the deepest state (VDDP, every BL and RBL at 0 V) with the "
                  "control's flops and latches pushed towards their bad states, SLEEP falling in both CLK "
                  "phases, and power-up with SLEEP at 0 and at 1 (design review R15); prints glitch_edges "
                  "and errors", (WORD0, WORD15))
    sl, clk = b.pins["sleep"], b.pins["clk"]
    dump = gm.Pin("dump")
    win = {"a": gm.Pin("pwa"), "b": gm.Pin("pwb")}
    ctl = b.ctl
    ctl += ["let glitch_edges = 0", "let glitch_peak = 0"]
    b.idle(1)
    b.cycle("r", 0)
    last = b.mem[0]
    pok, v95, pre, ent = [], [], [], []
    for k, (tag, phase) in enumerate(WAKES):
        word = 15 if tag == "a" else 0                 # set A pushes a write of word 15, set B a read of 0
        if b.mem[word] == last:
            raise ValueError(f"wake {k}: the pushed read gives the word Q holds")
        edge = b.cycle(None)
        t_s = edge + SLEEP_AFTER
        sl.set(t_s, 1)
        if phase == "high":
            b.cycle(None)                              # asleep over one CLK rise with CEN = 1
            t_f = edge + PERIOD + WAKE_HIGH
        else:
            t_f = edge + PERIOD - T_WAKE
        dump.set(t_s + DUMP_AFTER, 1)
        dump.set(t_f - DUMP_BEFORE, 0)
        win[tag].set(t_s + DUMP_AFTER, 1)
        win[tag].set(t_f + PRESET_WINDOW, 0)
        sl.set(t_f, 0)
        read_edge = b.cycle("r", word)
        if t_f + PRESET_WINDOW > read_edge - PRESET_CLEAR:
            raise ValueError(f"wake {k}: the preset window closes too late")
        w = f"w{k}"
        for i, net in enumerate(GLITCH_NETS):
            ctl.append(f"meas tran {w}g{i} max v({net}) from={t_f:g}n to={read_edge:g}n")
            ctl.append(f"let glitch_edges = glitch_edges + ({w}g{i} gt vh)")
            ctl.append(f"if {w}g{i} gt glitch_peak\n  let glitch_peak = {w}g{i}\nend")
        b.check_q_hold(t_s - 0.2, read_edge, last, w)
        b.check_cells_at(read_edge + PERIOD - 0.5, w)
        ctl.append(meas_delay(f"{w}pok", "sleep", "fall", "xcore.pwr_ok", "rise", t_f - 0.5))
        ctl.append(meas_delay(f"{w}v95", "sleep", "fall", "vddp", "rise", t_f - 0.5, val="v95"))
        ctl.append(meas_delay(f"{w}ent", "sleep", "rise", "xcore.psw", "rise", t_s - 0.5))
        ctl.append(f"meas tran {w}pre when v({tag}on)=vh fall=1 td={t_f:g}n")
        ctl.append(f"meas tran {w}pokt when v(xcore.pwr_ok)=vh rise=1 td={t_f:g}n")
        ctl.append(f"let {w}mar = {w}pokt - {w}pre")
        pok.append(f"{w}pok"); v95.append(f"{w}v95"); ent.append(f"{w}ent"); pre.append(f"{w}mar")
        last = b.mem[word]
    b.idle(1)
    # power-up: VDD (the macro's supply) down to 0 V and up again with SLEEP = 0, then with SLEEP = 1
    vdd_pts = [(0.0, 1)]
    for k, level in enumerate((0, 1)):
        t0 = b.t
        if level:
            sl.set(t0 + 0.2, 1)                        # SLEEP high before VDD goes
        t_up = t0 + 3.0
        vdd_pts += [(t0 + 0.5, 1), (t0 + 0.5 + RAMP, 0), (t_up, 0), (t_up + RAMP, 1)]
        win["a"].set(t_up - 0.5, 1)
        win["a"].set(t_up + RAMP + PRESET_WINDOW, 0)
        b.idle(2)
        t_end = b.t - 0.5
        if not level:
            # SLEEP = 0: PWR_OK's rise against the ramp's start and the presets' release (with
            # SLEEP = 1 PWR_OK stays low: the entry follows)
            ctl.append(f"meas tran p{k}pokt when v(xcore.pwr_ok)=vh rise=1 td={t_up:g}n")
            ctl.append(f"meas tran p{k}pre when v(aon)=vh fall=1 td={t_up:g}n")
            ctl.append(f"let t_pu{k}_pwr_ok_ns = (p{k}pokt - {t_up:g}e-9)*1e9")
            ctl.append(f"let pu{k}_preset_margin_ns = (p{k}pokt - p{k}pre)*1e9")
            b.figs_extra += [f"t_pu{k}_pwr_ok_ns", f"pu{k}_preset_margin_ns"]
        for i, net in enumerate(GLITCH_NETS[:17]):
            ctl.append(f"meas tran p{k}g{i} max v({net}) from={t_up:g}n to={t_end:g}n")
            ctl.append(f"let power_up_edges = power_up_edges + (p{k}g{i} gt vh)")
    # reltol 2e-4 (its rows judge logic values only): at 1e-3 the ss_hot run stopped with
    # "timestep too small" at xcore.xslp.s1d (52 ns); at 2e-4 all five corners ran through, ss_cold
    # in 395 s against 510 s at 1e-4 (doc/failures.md)
    b.reltol = "2e-4"
    b.vdd_pwl = "pwl(" + " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in vdd_pts) + ")"
    b.extra_sources += [dump.source(),
                        "* bench switches: VDDP, every BL and RBL to 0 V while asleep (the deepest state)",
                        "Sdumpp vddp 0 dump_s 0 dump"]
    b.extra_sources += [f"Sdump{bit} xcore.xcol{bit}.bl 0 dump_s 0 dump" for bit in ma.REAL]
    b.extra_sources += [f"Sdump{bit} xcore.xld{bit}.bl 0 dump_s 0 dump" for bit in range(gm.BITS)
                        if bit not in ma.REAL]
    b.extra_sources += ["Sdumpr xcore.xrep.rbl 0 dump_s 0 dump",
                        ".model dump sw vt={0.5*vdd} vh=0 ron=100 roff=1e13"]
    b.preset_set("a", preset_targets(0, 15, ~b.preset[15] & 0xFFFF), win["a"])
    b.preset_set("b", preset_targets(1, 0, ~b.preset[0] & 0xFFFF), win["b"])
    b.probes += GLITCH_NETS + ["xcore.pwr_ok", "vddp", "xcore.psw", "xcore.hld"]
    ctl.insert(0, "let v95 = 0.95*v(vdd)[0]")
    worst(ctl, "t_pwr_ok_ns", pok)
    worst(ctl, "t_vddp95_ns", v95)
    worst(ctl, "t_entry_ns", ent)
    worst(ctl, "preset_margin_ns", pre, kind="min")
    ctl.append("let glitch_peak_v = glitch_peak")
    ctl.insert(0, "let power_up_edges = 0")
    b.figs = [f'echo "{f} = $&{f}"' for f in ("glitch_edges", "power_up_edges", "errors", "glitch_peak_v",
                                              "t_pwr_ok_ns",
                                              "t_vddp95_ns", "t_entry_ns", "preset_margin_ns")
                                              + tuple(b.figs_extra)]
    return b.text()


def sleep_entry():
    b = ModeBench("sleep_entry", "SLEEP raised 0.1 to 0.8 ns after a write's and a read's CLK rise, CLK "
                  "stopped high, stopped low or running, VDDP pulled to 0 V once the header is off; every "
                  "written word and Q checked after the wake (design review R17); prints errors", (WORD0, WORD15))
    sl, clk = b.pins["sleep"], b.pins["clk"]
    ctl = b.ctl
    ctl += ["let entries_missed = 0"]
    b.idle(1)
    b.cycle("r", 0)
    q = b.mem[0]
    ent, pok = [], []
    cases = [(op, d) for d in ENTRY_DELAYS for op in ("w", "r")]
    for k, (op, d) in enumerate(cases):
        clock = CLOCKS[k % 3]
        if op == "w":
            # flip a word that holds Q's value, so the read that follows can change every Q bit
            word = 0 if b.mem[0] == q else 15
            data = ~b.mem[word] & 0xFFFF
            edge = b.cycle("w", word, data, clock="rise" if clock == "high" else True)
        else:
            word = 0 if b.mem[0] != q else 15
            if b.mem[word] != ~q & 0xFFFF:
                raise ValueError(f"case {k}: no word reads the complement of Q")
            edge = b.cycle("r", word, clock="rise" if clock == "high" else True)
            q = b.mem[word]
        t_s = edge + d
        sl.set(t_s, 1)
        # SLEEP over two periods: the entry waits for the access's end (about 6 ns at tt)
        t_f = edge + ENTRY_WINDOW
        if clock == "running":
            b.cycle(None)                              # a CLK rise in SLEEP with CEN = 1
        else:
            b.cycle(None, clock=False)                 # stopped: no CLK rise in SLEEP
            if clock == "high":
                clk.set(t_f + 0.5, 0)
        sl.set(t_f, 0)
        t_chk = b.t + PERIOD / 2 - 0.5                 # just before the next access's CLK rise
        c = f"c{k}"
        ctl.append(f"meas tran {c}psw max v(xcore.psw) from={t_s:g}n to={t_f:g}n")
        ctl.append(f"let entries_missed = entries_missed + ({c}psw lt vh)")
        ctl.append(meas_delay(f"{c}ent", "sleep", "rise", "xcore.psw", "rise", t_s - 0.05))
        ctl.append(meas_delay(f"{c}pok", "sleep", "fall", "xcore.pwr_ok", "rise", t_f - 0.5))
        ent.append(f"{c}ent"); pok.append(f"{c}pok")
        b.check_cells_at(t_chk, c)
        b.check_q_at(t_chk, q, c)
        b.log.append(f'echo "case {k}: {"write" if op == "w" else "read"} of word {word} at {edge:g} ns, '
                     f'SLEEP {d:g} ns after, CLK {clock}"')
    b.idle(1)
    b.extra_sources += ["* VDDP collapses as soon as the header is off: a bench nMOS gated by PSW",
                        "Xdump vddp xcore.psw 0 0 sg13_lv_nmos w=20u l=0.13u ng=4"]
    b.probes += ["xcore.psw", "xcore.pwr_ok", "vddp", "xcore.hld", "xcore.we", "xcore.wl0", "xcore.wl15"]
    worst(ctl, "t_entry_ns", ent)
    worst(ctl, "t_pwr_ok_ns", pok)
    b.figs = ['echo "entries_missed = $&entries_missed"',
              "if entries_missed eq 0\n  echo \"errors = $&errors\"\nend",
              'echo "t_entry_ns = $&t_entry_ns"', 'echo "t_pwr_ok_ns = $&t_pwr_ok_ns"']
    return b.text()


DECKS = {"wake_glitch": wake_glitch, "sleep_entry": sleep_entry}


def main(argv):
    for name in argv[1:] or list(DECKS):
        if name not in DECKS:
            raise SystemExit(f"gen_mode_change: no deck {name!r} (decks: {', '.join(DECKS)})")
        (HERE / f"{name}.sp").write_text(DECKS[name]())
        print(f"wrote benches/{name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
