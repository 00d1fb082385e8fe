#!/usr/bin/env python3
"""Types out the whole-macro benches (plain ngspice decks) from their access lists.

    python3 benches/gen_macro.py            writes benches/{write_read,read_access,checkerboard,
                                            checkerboard_inverse,
                                            active_current,sleep,weak_write,standby,wake_write}.sp

Every deck instantiates plumram_core (cells/plumram_core.sp) and drives its pins as the user's
logic does: CLK through a kit buffer (sg13g2_buf_8), and every synchronous input that changes
(CEN, WEN, A, D) from a PWL source through a kit buffer (sg13g2_buf_2) whose edges come LAUNCH
after the CLK source's rise before the one that samples it: the hold case of design review H1,
with a user's flop on the same CLK edge stood in for by its launch (below). SLEEP, which the
decks move at chosen times, and pins that never change come from a source through a kit buffer
(sg13g2_buf_2) too. The bench's drivers have their own supply, so the
macro's supply current is only the macro's. Each Q carries a kit flip-flop's D input (1.42 fF,
sg13g2_dfrbpq_1 in the kit's typical Liberty) and 10 fF of wire as one capacitor.
Data that is not under test is preset in the cells by .ic; a cell's storage nets are q and qz,
xcellN_q and xcellN_qz in the extracted column (the decks simulate the drawn column).

LAUNCH, the offset of the synchronous inputs' source edges from the CLK source's rise, follows the
corner through {vdd} (the only corner signal a deck gets). At each corner it keeps the input's edge
at the pins (LAUNCH plus the buffers' skew, bench_rise_ps and bench_fall_ps below) inside
  [the core's hold, a kit flip-flop's clock-to-Q]
so the race is as hard as a user's flop on the same edge makes it and not harder:
  - hold: benches/pin_timing.sp (make pin-timing, A's hold grid in 5 and 10 ps steps), the largest
    of D, A, WEN and CEN, taken to the pins with benches/flop_clk2q.sp's pintim_rise_ps and
    pintim_fall_ps;
  - clock-to-Q: benches/flop_clk2q.sp (signoff sim signoff/plumram.toml flop_clk2q --corner C),
    the least of the four clk2q_* figures: the kit's
    sg13g2_dfrbp_1 as these decks had it to commit f395b51 (22 flops on the sg13g2_buf_8 CLK net,
    each output on a pin's load).
Windows for LAUNCH, ps (runs of both decks in the change that brought in flop_clk2q.sp; the
figures per corner in doc/blocks.md, pin contract): tt 86 to 162, ss_hot 75 to 261, ss_cold 79 to
267, fs_hot 83 to 207, ff_hot 87 to 117.

Figures are taken with 'meas ... find ... at=' (which always measures) or, for delays, 'when'
(which voids the run if an edge never comes: then the figure is missing and the row fails).
"""
import sys
from pathlib import Path

WORDS, BITS = 16, 16
PERIOD = 10.0          # ns, 100 MHz
EDGE = 0.05            # ns, source edge before the kit buffer shapes it
# ns: the synchronous inputs' source edges come this long after the CLK source's rise that launches
# them, by supply: ff_hot (1.32 V), tt (1.2 V), and ss_hot, ss_cold, fs_hot (1.08 V); each inside
# its corners' window [core's hold, kit flop's clock-to-Q] (docstring)
LAUNCH = {1.32: 0.10, 1.2: 0.125, 1.08: 0.145}
WAKE = (2.0, 1.0, 0.5, 0.25)  # ns: SLEEP released this long before a read's CLK rise (R12)
Q_LOAD = "11.42f"      # a kit flop's D input (1.42 fF) and 10 fF of wire
CELL = "xcore.xcol{bit}.xcell{word}_"  # a cell's net prefix in the extracted column (flat: xcellN_q,
                                       # xcellN_qz): bit = column, word = row
HERE = Path(__file__).resolve().parent


def bits_of(word):
    return [(word >> b) & 1 for b in range(BITS)]


class Pin:
    """A piecewise-linear pin waveform in levels 0/1, turned into volts of {vdd}."""

    def __init__(self, name, level=0):
        self.name, self.points = name, [(0.0, level)]

    def set(self, t, level):
        last_t, last_level = self.points[-1]
        if level == last_level:
            return
        if t < last_t + EDGE:
            raise ValueError(f"{self.name}: an edge at {t} ns overlaps the one at {last_t} ns")
        self.points += [(t, last_level), (t + EDGE, level)]

    def changes(self):
        return len(self.points) > 1

    def source(self, shift=0.0, td=None):
        """The pin's PWL source on NAME_s, its times moved by `shift` ns and delayed by td."""
        node = f"{self.name}_s"
        if not self.changes():
            return f"V{self.name}_s {node} 0 {'{vdd}' if self.points[0][1] else '0'}"
        pts = [(0.0, self.points[0][1])] + [(t + shift, v) for t, v in self.points[1:]]
        if pts[1][0] <= 0.0:
            raise ValueError(f"{self.name}: its first change at {self.points[1][0]} ns comes too early")
        pairs = " ".join(f"{t:g}n {{vdd}}" if v else f"{t:g}n 0" for t, v in pts)
        return f"V{self.name}_s {node} 0 pwl({pairs})" + (f" td={td}" if td else "")


class Bench:
    """One deck: a timeline of cycles, the memory's expected contents and the checks to print."""

    def __init__(self, name, title, preset, adis=0):
        self.name, self.title = name, title
        self.mem = list(preset)                      # expected word contents
        self.preset = list(preset)
        self.pins = {n: Pin(n) for n in ["clk", "cen", "wen", "sleep", "adis"]
                     + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]}
        self.pins["cen"].points = [(0.0, 1)]         # idle to start: CEN = 1, WEN = 1
        self.pins["wen"].points = [(0.0, 1)]
        self.pins["adis"].points = [(0.0, adis)]
        self.t = 0.0                                 # start of the next cycle (inputs change here)
        self.reads = []                              # (sample time, expected word, label, tally)
        self.cell_checks = []                        # (time, expected memory, label)
        self.log = []                                # what went in, for the deck to echo
        self.probes = []                             # more nodes that the deck's own figures read
        self.extra_sources = []                      # bench instruments (switches and their sources)
        self.testmux = False                         # the pins through the self-test's test mux

    # -- cycles ------------------------------------------------------------------------------
    def cycle(self, op=None, addr=0, data=0, clock=True, expect=None, tally="errors", read_d=None,
              sample=PERIOD - 0.5):
        """One 10 ns cycle: CLK rises 5 ns in and falls at 10 ns (clock="rise": rises and stays
        high). Its inputs are launched LAUNCH after the previous CLK rise. `expect` is
        what a write leaves in the word where that is not the data (an unassisted write); a read's
        wrong bits add to `tally`. `read_d`, on a read, is the word that D carries (else D holds);
        `sample`, ns after the CLK rise, is when a read's Q is read."""
        t0 = self.t
        t_in = t0
        self.pins["cen"].set(t_in, 0 if op else 1)
        self.pins["wen"].set(t_in, 0 if op == "w" else 1)
        if op:
            for i in range(4):
                self.pins[f"a{i}"].set(t_in, (addr >> i) & 1)
        if op == "w" or (op == "r" and read_d is not None):
            for b, v in enumerate(bits_of(data if op == "w" else read_d)):
                self.pins[f"d{b}"].set(t_in, v)
        if op == "w":
            self.mem[addr] = data if expect is None else expect
            self.log.append(f'echo "write word {addr} <- {data} (0x{data:04X}) at the CLK rise at {t0 + PERIOD / 2:g} ns"')
        edge = t0 + PERIOD / 2
        if clock:
            self.pins["clk"].set(edge, 1)
            if clock != "rise":
                self.pins["clk"].set(t0 + PERIOD, 0)
        if op == "r":
            # Q is valid within the access time and held to the next read: sample before the next edge
            label = f"r{len(self.reads)}w{addr}"
            self.reads.append((edge + sample, self.mem[addr], label, tally))
            self.log.append((label, addr, self.mem[addr]))
        self.t = t0 + PERIOD
        return edge

    def idle(self, n=1, clock=True):
        for _ in range(n):
            self.cycle(None, clock=clock)

    def check_cells(self, label, at=None):
        self.cell_checks.append((self.t - 0.5 if at is None else at, list(self.mem), label))

    # -- deck --------------------------------------------------------------------------------
    def deck(self, extra_control="", tran=None, figures=("errors",), reltol="1e-3", trtol=None, powered=True,
             rshunt=None, launch=None):
        t_end = self.t + 1.0
        lines = [f"* {self.name}: {self.title}",
                 "* Generated by benches/gen_macro.py from its access list; edit the generator, not this file.",
                 ".include cells/column.sp",
                 ".include cells/plumram_core.sp",
                 "Vdd vdd 0 {vdd}",
                 "* the bench's drivers have their own supply, so i(Vdd) is the macro's current alone",
                 "Vddb vddb 0 {vdd}",
                 "XCORE clk cen wen sleep adis a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)) + " "
                 + " ".join(f"q{b}" for b in range(BITS)) + " gclk vddp 0 vdd 0 plumram_core"]
        if self.testmux:
            lines[-1] = lines[-1].replace("XCORE clk cen wen sleep adis a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)),
                                          "XCORE clk " + TESTMUX_CORE_PINS)
            lines[3:3] = [".include cells/vddt_switch.sp", ".include cells/plumram_testmux.sp"]
            lines += testmux_lines()
        lines.append("* pin drivers, each through a kit buffer with a short wire to the pin: CLK, SLEEP, the")
        lines.append("* static pins, and the synchronous inputs that change, launched tlaunch after the CLK")
        lines.append("* source's rise before the one that samples them (the window per corner: gen_macro.py)")
        ff, tt, ss = (LAUNCH[v] for v in (1.32, 1.2, 1.08)) if launch is None else (launch,) * 3
        lines.append(f".param tlaunch = {{vdd > 1.25 ? {ff:g}n : vdd > 1.15 ? {tt:g}n : {ss:g}n}}")
        for name, pin in self.pins.items():
            if name in ("clk", "sleep") or not pin.changes():
                lines.append(pin.source())
            else:
                lines.append(pin.source(shift=-PERIOD / 2, td="{tlaunch}"))
            buf = "sg13g2_buf_8" if name == "clk" else "sg13g2_buf_2"
            lines.append(f"Xdrv_{name} {name} {name}_s vddb 0 {buf}")
            lines.append(f"xw_{name} {name} 0 cparasitic c=5f")
        lines.append("* Q loads: a kit flip-flop's D input and 10 fF of wire each, as one capacitor")
        for b in range(BITS):
            lines.append(f"xwq{b} q{b} 0 cparasitic c={Q_LOAD}")
        if self.extra_sources:
            lines.append("* bench instruments")
            lines += self.extra_sources
        lines.append("* stored data before the first cycle (the words not under test hold their own pattern)")
        for w in range(WORDS):
            for b, v in enumerate(bits_of(self.preset[w])):
                cell = CELL.format(bit=b, word=w)
                lines.append(f".ic v({cell}q)={'{vdd}' if v else '0'} v({cell}qz)={'0' if v else '{vdd}'}")
        # the macro powered up long before the deck starts: sleep_ctrl's power-on reset is over (its
        # latch set, its delay node empty, its supply-fall store charged; power-up itself is
        # wake_glitch's case)
        if powered:
            lines.append(".ic v(xcore.xslp.r)=0 v(xcore.xslp.rb)={vdd} v(xcore.xslp.q)=0 v(xcore.xslp.s)={vdd}")
        save = ["clk", "sleep", "vdd"] + [f"q{b}" for b in range(BITS)] + ["vdd#branch"]
        save += self.probes
        for t, m, label in self.cell_checks:
            for w in range(WORDS):
                for b in range(BITS):
                    save.append(f"{CELL.format(bit=b, word=w)}q")
        lines.append(".save " + " ".join(sorted(set(f"v({s})" if "#" not in s else s for s in save))))
        # reltol 1e-3 and KLU for the 3,800-device macro: write_read at tt took 769 s of CPU at reltol
        # 1e-4 (SPARSE), 676 s with KLU and 264 s at 1e-3 with KLU, with the same reads and cell states.
        # trtol 12 (ngspice's default 7) on weak_write, the one deck of logic values that ran through
        # at all five corners with it; trtol 20, and 12 on the sleep deck, the inverse checkerboard,
        # write_read's planted fault and (with the SLEEP controller) the checkerboard at four
        # corners, stopped with "timestep too small" (doc/failures.md)
        lines.append(f".option method=gear reltol={reltol} klu" + (f" trtol={trtol}" if trtol else "")
                     + (f" rshunt={rshunt}" if rshunt else ""))
        lines.append(".control")
        lines.append("set num_threads=1")
        # uic: the transient starts from the .ic states (the DC operating point of 3,000 devices with
        # 512 forced nodes did not converge in 15 minutes); two idle cycles settle the rest first.
        lines.append(tran or f"tran 20p {t_end:g}n 0 0.2n uic")
        lines.append("let vh = 0.5*v(vdd)[0]")
        for tally in sorted({r[3] for r in self.reads} | {"errors"}):
            lines.append(f"let {tally} = 0")
        for t, word, label, tally in self.reads:
            for b, v in enumerate(bits_of(word)):
                lines.append(f"meas tran {label}b{b} find v(q{b}) at={t:g}n")
                lines.append(f"let {tally} = {tally} + (({label}b{b} gt vh) ne {v})")
        for item in self.log:
            if isinstance(item, str):
                lines.append(item)
            else:
                label, addr, word = item
                value = " + ".join(f"({label}b{b} gt vh)*{1 << b}" for b in range(BITS))
                lines.append(f"let {label}v = {value}")
                lines.append(f'echo "read word {addr} gives $&{label}v (expected {word}, 0x{word:04X})"')
        lines.append("let cell_errors = 0")
        for t, m, label in self.cell_checks:
            for w in range(WORDS):
                for b, v in enumerate(bits_of(m[w])):
                    lines.append(f"meas tran {label}_{w}_{b} find v({CELL.format(bit=b, word=w)}q) at={t:g}n")
                    lines.append(f"let cell_errors = cell_errors + (({label}_{w}_{b} gt vh) ne {v})")
        lines.append(extra_control.rstrip())
        # figures only from a transient that reached its end: an aborted run leaves no figure
        # (its row then fails) instead of the zeros its measures would give
        # (decks with no figures here, gen_mode_change's, guard their own)
        if figures:
            lines.append("let t_done = time[length(time)-1]")
            lines.append(f"if t_done ge {t_end * 0.9999:g}e-9")
            for f in figures:
                lines.append(f'  echo "{f} = $&{f}"')
            lines.append("else")
            lines.append('  echo "run_incomplete: the transient stopped at $&t_done s"')
            lines.append("end")
        lines.append("rusage totalcputime")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(l for l in lines if l != "") + "\n"


def complement(word):
    return ~word & 0xFFFF


def write_read():
    # Each write flips every bit of its word (preset holds the complement), and over the four writes
    # every bit is written both 0 and 1 and read back.
    writes = [(3, 0x5A5A), (12, 0xA5A5), (15, 0xFFFF), (0, 0x0000)]
    preset = [0x1234 ^ (w * 0x1111) & 0xFFFF for w in range(WORDS)]
    for w, d in writes:
        preset[w] = complement(d)
    b = Bench("write_read", "the whole macro writes four words (every bit both values, every written bit "
              "flipping) and reads them back, about 8 accesses; prints errors (bits read wrong) and "
              "cell_errors (cells holding a wrong value at the end)", preset)
    b.idle(2)
    b.cycle("w", 3, 0x5A5A); b.cycle("w", 12, 0xA5A5)
    b.cycle("r", 3); b.cycle("r", 12)
    b.cycle("w", 15, 0xFFFF); b.cycle("w", 0, 0x0000)
    b.cycle("r", 15); b.cycle("r", 0)
    b.idle(1)
    b.check_cells("end")
    # the default trtol: at 12 the planted assist fault's copy stopped with "timestep too small"
    # at tt, and the fault went uncaught (doc/failures.md); rshunt 1e12 (1 pA a node at 1.2 V; its
    # rows judge logic values only): without it that copy stopped at 3.12 ns at tt, "timestep too
    # small", on the one-gate PWR_OK (doc/failures.md)
    return b.deck(figures=("errors", "cell_errors"), rshunt="1e12")


def read_access():
    # Far word 15 and word 0 hold complements, so every Q bit moves on the read of 15 after the read
    # of 0; the figure is that read's slowest bit (bits 0-7 rise, bits 8-15 fall), and VDDP's drop
    # is taken over both reads. Q is sampled 5.4 ns after the last CLK rise (the slowest access is
    # 3.4 ns) and the deck ends 0.6 ns later: a second pair of reads and two idle cycles doubled
    # the run at ss_cold and moved t_access_ns by 1.3 ps (doc/failures.md).
    preset = [0x0F0F] * WORDS
    preset[15], preset[0] = 0x00FF, 0xFF00
    b = Bench("read_access", "read access time, CLK 50% at the pin to Q 50%, far word 15 after word 0, "
              "both Q transitions (2 reads)", preset)
    b.idle(1)
    first = b.cycle("r", 0)
    edge = b.cycle("r", 15, sample=5.4)
    ctl = ["let t_access_ns = 0", "let t_rise_ns = 0", "let t_fall_ns = 0",
           f"meas tran tclk when v(clk)=vh rise=1 td={edge - 1:g}n"]
    for bit in range(BITS):
        ctl.append(f"meas tran tqb{bit} when v(q{bit})=vh cross=1 td={edge:g}n")
        ctl.append(f"let d = (tqb{bit} - tclk)*1e9")
        kind = "rise" if bit < 8 else "fall"
        ctl.append(f"if d gt t_{kind}_ns\n  let t_{kind}_ns = d\nend")
    # R18: the periphery's rail at the two reads (its header's drop at a read's peak)
    b.probes.append("vddp")
    ctl.append(f"meas tran vddp_min min v(vddp) from={first:g}n to={edge + PERIOD / 2 + 0.5:g}n")
    ctl.append("let vddp_drop_mv = (v(vdd)[0] - vddp_min)*1e3")
    ctl.append("let t_access_ns = t_rise_ns")
    ctl.append("if t_fall_ns gt t_access_ns\n  let t_access_ns = t_fall_ns\nend")
    # reltol 1e-4 here: at 1e-3 the ss_hot run stopped with "timestep too small" at the flops' clock
    # (doc/failures.md); this deck is short, so the tighter tolerance costs little.
    return b.deck("\n".join(ctl), figures=("errors", "t_access_ns", "t_rise_ns", "t_fall_ns", "vddp_drop_mv"),
                  reltol="1e-4")


def checkerboard_deck(name, pattern, title, trtol=None, rshunt=None):
    # One pattern written over its inverse (preset by .ic, so every written bit flips) in all 16
    # words, then read back: 32 accesses (design review R13: the 64-access deck of the first cut was
    # over half an hour of one core at a corner; the two decks run as two jobs).
    preset = [complement(x) for x in pattern]
    b = Bench(name, title, preset)
    b.idle(2)
    for w in range(WORDS):
        b.cycle("w", w, pattern[w])
    b.check_cells("before")
    for w in range(WORDS):
        b.cycle("r", w)
    b.idle(1)
    b.check_cells("after")
    ctl = ["let flips = 0"]
    for w in range(WORDS):
        for bit in range(BITS):
            ctl.append(f"let flips = flips + ((before_{w}_{bit} gt vh) ne (after_{w}_{bit} gt vh))")
    return b.deck("\n".join(ctl), figures=("errors", "flips", "cell_errors"), trtol=trtol, rshunt=rshunt)


def checkerboard_pattern():
    """Bit b of word w is (w + b) & 1."""
    return [sum(((w + bit) & 1) << bit for bit in range(BITS)) for w in range(WORDS)]


def checkerboard():
    return checkerboard_deck("checkerboard", checkerboard_pattern(),
                             "checkerboard written over its inverse in all 16 words and read back "
                             "(32 accesses); errors = bits read wrong, flips = cells whose value "
                             "changed during the reads")


def checkerboard_inverse():
    # the default trtol: at 12 this deck stopped with "timestep too small" at ff_hot; rshunt 1e12
    # (1 pA a node at 1.2 V; its rows judge logic values only): without it the ss_cold run stopped
    # at 300.7 ns, "timestep too small" (CI run of be06563; doc/failures.md)
    return checkerboard_deck("checkerboard_inverse", [complement(x) for x in checkerboard_pattern()],
                             "inverse checkerboard written over the checkerboard in all 16 words and "
                             "read back (32 accesses); errors = bits read wrong, flips = cells whose "
                             "value changed during the reads", rshunt="1e12")


def active_current():
    # Alternating writes and reads at 100 MHz through the whole macro as the datasheet wires it
    # (the self-test's test mux and isolation in the pins' path, TM = 0): word 3 written 0xFFFF and
    # 0x0000 in turn, so every written bit flips, between reads of words 12 (0x0000) and 13
    # (0xFFFF), so every Q bit flips on every read; A changes every cycle (3, 12, 3, 13) and D is 0
    # during the reads. The words are preset by .ic; one idle cycle, one warm-up write and read,
    # then 8 measured cycles, the last read's Q read 4.5 ns after its CLK rise (the deck runs at tt,
    # where the access is about 2.1 ns) and the cells at the end (an idle cycle at either end cost
    # 8% of the run each and moved the figure by under 0.01%; doc/failures.md).
    preset = [0x0000] * WORDS
    preset[13] = 0xFFFF
    b = Bench("active_current", "average supply current, alternating reads and writes at 100 MHz, "
              "every written bit flipping, every Q bit flipping, the address changing every cycle "
              "(words 3, 12, 3, 13), pins through the test mux (8 measured cycles)", preset)
    b.testmux = True
    b.idle(1)
    cycles = [("w", 3, 0xFFFF), ("r", 12, None), ("w", 3, 0x0000), ("r", 13, None)]
    for k in range(10):
        if k == 2:
            start = b.t
        op, addr, data = cycles[k % 4]
        if op == "w":
            b.cycle("w", addr, data)
        else:
            b.cycle("r", addr, read_d=0, sample=4.5)
    stop = b.t
    b.check_cells("end")
    ctl = [f"meas tran iavg avg vdd#branch from={start:g}n to={stop:g}n",
           "let i_avg_ma = -iavg*1e3"]
    return b.deck("\n".join(ctl), figures=("errors", "cell_errors", "i_avg_ma"))


def weak_write():
    # ADIS = 1 holds the assist off: an unassisted write-1 over a nominal cell's 0 must fail (the cell
    # keeps its 0), while write-0 still works; the figure counts bits of the word that flipped to 1.
    preset = [0x0000] * WORDS
    preset[9] = 0xFFFF
    b = Bench("weak_write", "assist disabled (ADIS = 1): a nominal cell keeps its 0 when written 1 (R7)",
              preset, adis=1)
    b.idle(2)
    b.cycle("w", 6, 0xFFFF, expect=0x0000)   # unassisted write-1 over 0: the screen expects the 0 kept
    b.cycle("w", 9, 0x0000)                  # write-0 needs no assist
    b.cycle("r", 6); b.cycle("r", 9)
    b.idle(1)
    ctl = ["let weak_kept_bits = 0"]
    t = b.t - 0.5
    b.probes += [f"{CELL.format(bit=bit, word=6)}q" for bit in range(BITS)]
    for bit in range(BITS):
        ctl.append(f"meas tran ww{bit} find v({CELL.format(bit=bit, word=6)}q) at={t:g}n")
        ctl.append(f"let weak_kept_bits = weak_kept_bits + (ww{bit} lt vh)")
    ctl.append("let weak_flipped_bits = 16 - weak_kept_bits")
    # the default trtol: at 12 this deck stopped with "timestep too small" at 28.97 ns (tt, the
    # WLEN end of the unassisted write; CI run of 1ad20c9; doc/failures.md)
    return b.deck("\n".join(ctl), figures=("errors", "weak_flipped_bits"))


def deepest_state_switches(b, dump):
    """Bench switches that pull every BL, the RBL and the periphery's rail VDDP to 0 V while the
    Pin `dump` is 1: the deepest state (R12, R15), as a long SLEEP over zeros leaves it."""
    b.extra_sources.append(dump.source())
    b.extra_sources += [f"Sdump{bit} xcore.xcol{bit}.bl 0 bldump_s 0 bldump" for bit in range(BITS)]
    b.extra_sources += ["Sdumpr xcore.xrep.rbl 0 bldump_s 0 bldump", "Sdumpp vddp 0 bldump_s 0 bldump",
                        ".model bldump sw vt={0.5*vdd} vh=0 ron=100 roff=1e13"]


def sleep():
    # R4 and the second review's case 1: SLEEP raised 0.2, 0.8, 2 and 4 ns after a write's CLK edge,
    # with CLK running, stopped low or stopped high (R9), released in either CLK phase with CEN = 1,
    # and once released with the first access's CEN, WEN, address and data launched at the same CLK
    # rise. Every written word is read back and every cell checked; PRE_N must stay high (precharge
    # off) through every SLEEP window. Then the wake cases (R12): asleep with every BL and RBL pulled
    # to 0 V by bench switches (a long SLEEP over zeros), and the periphery's switched rail VDDP
    # with them (architecture Revision 3), SLEEP released t ns before a read's CLK
    # rise for t in WAKE; each read's wrong bits and the word's cells after it are tallied apart, and
    # t_wake_ns is the shortest t from which every longer one read right.
    # The pins reach the core through the self-test's test mux on VDDP (architecture Revision 3),
    # so each wake ramps the mux with the periphery and the first access passes through it.
    preset = [(0x3C3C + 0x0101 * w) & 0xFFFF for w in range(WORDS)]
    b = Bench("sleep", "data written just before SLEEP survives and reads back; SLEEP at 0.2, 0.8, 2 and "
              "4 ns after a write edge, CLK running, stopped low and stopped high, released in both CLK "
              "phases (R4, R9); wake from bitlines at 0 V (R12); pins through the test mux on VDDP", preset)
    b.testmux = True
    sl = b.pins["sleep"]
    clk = b.pins["clk"]
    windows = []                                    # (from, to) ns: asleep, no cycle running
    b.idle(2)
    cases = [(3, 0.2, "running", "high"), (5, 0.8, "low", "low"), (9, 2.0, "running", "low"),
             (12, 4.0, "high", "high")]
    for word, delay, clock, release in cases:
        data = complement(b.mem[word])
        edge = b.cycle("w", word, data, clock="rise" if clock == "high" else True)
        sl.set(edge + delay, 1)
        b.idle(3, clock=clock == "running")         # SLEEP with CEN = 1; CLK running or stopped
        if clock == "high":
            clk.set(b.t - 1.0, 0)
        if clock != "running":
            b.idle(1, clock=True)
        # release: in the CLK-high phase (edge + 1 ns) or the low phase (edge + 6 ns) of the next cycle
        t_rel = b.t + (PERIOD / 2 + 1.0 if release == "high" else 1.0)
        windows.append((edge + delay + 5.0, t_rel))
        sl.set(t_rel, 0)
        b.idle(1)
        b.cycle("r", word)
    # Second review, case 1: asleep with CLK running; at a CLK rise the user's flops launch SLEEP = 0
    # with CEN = 0, WEN = 0, address and data, arriving about 0.3 ns later while CLK is high. The
    # next CLK rise must be the first access: a write of word 7, no partial access at the earlier edge.
    b.cycle(None)
    sl.set(b.t - PERIOD + 0.3, 1)
    b.idle(2)
    word, data = 7, complement(b.mem[7])
    sl.set(b.t - PERIOD / 2 + 0.3, 0)
    windows.append((b.t - 2 * PERIOD, b.t - PERIOD / 2))
    b.cycle("w", word, data)
    b.cycle("r", word)
    b.idle(1)
    b.check_cells("end")
    # Wake cases (R12), after the final cell check: a too-early wake may misread and disturb the word
    dump = Pin("bldump")
    wake, trips = [], []                            # trips: (SLEEP's rise, its fall, distance)
    for k, t in enumerate(WAKE):
        word = (2 + 5 * k) % WORDS
        b.cycle(None)
        sl.set(b.t - PERIOD + 0.5, 1)               # asleep in the CLK-low phase
        # bitlines and VDDP pulled to 0 V while asleep, once the entry is done (PSW high 5.9 ns after
        # SLEEP at ss_hot, wake_glitch): sooner, the switches pull on VDDP through the header
        dump.set(b.t - PERIOD + 7.0, 1)
        t_rel = b.t + PERIOD / 2 - t
        dump.set(t_rel - 0.1, 0)
        sl.set(t_rel, 0)
        b.cycle("r", word, tally=f"wake_{k}")
        wake.append((k, t, word, b.t - 0.5))
        trips.append((b.t - 2 * PERIOD + 0.5, t_rel, t))
    b.idle(1)
    b.probes += ["xcore.pre_n"]
    ctl = ["let precharge_in_sleep = 0"]
    for i, (t0, t1) in enumerate(windows):
        ctl.append(f"meas tran slpre{i} min v(xcore.pre_n) from={t0:g}n to={t1:g}n")
        ctl.append(f"let precharge_in_sleep = precharge_in_sleep + (slpre{i} lt vh)")
    for k, t, word, at in wake:
        for bit, v in enumerate(bits_of(b.mem[word])):
            cell = CELL.format(bit=bit, word=word)
            b.probes.append(f"{cell}q")
            ctl.append(f"meas tran wk{k}c{bit} find v({cell}q) at={at:g}n")
            ctl.append(f"let wake_{k} = wake_{k} + ((wk{k}c{bit} gt vh) ne {v})")
        ctl.append(f'echo "wake_{t:g}ns_errors = $&wake_{k}"')
    # R18: VDD's peak current while VDDP ramps (SLEEP's fall to the read's CLK rise, the worst
    # wake) and the charge of one round trip from the deepest state (SLEEP's rise to 1 ns after
    # its fall, the 2 ns wake: entry, VDDP's and the bitlines' recharge, before the read's CLK rise)
    ctl.append("let i_wake_peak_ma = 0")
    for k, (t_up, t_down, t) in enumerate(trips):
        ctl.append(f"meas tran wkpk{k} min vdd#branch from={t_down:g}n to={t_down + t:g}n")
        ctl.append(f"if -wkpk{k}*1e3 gt i_wake_peak_ma\n  let i_wake_peak_ma = -wkpk{k}*1e3\nend")
    t_up, t_down, t = trips[0]
    ctl.append(f"meas tran wkq integ vdd#branch from={t_up:g}n to={t_down + 1:g}n")
    ctl.append("let q_round_trip_pc = -wkq*1e12")
    ctl.append('echo "i_wake_peak_ma = $&i_wake_peak_ma"')
    ctl.append('echo "q_round_trip_pc = $&q_round_trip_pc"')
    # t_wake: the shortest release distance from which every longer one read right (99 if none)
    ctl.append("let t_wake_ns = 99")
    ctl.append("let wake_ok = 1")
    for k, t, _, _ in sorted(wake, key=lambda w: -w[1]):
        ctl.append(f"if wake_ok & (wake_{k} eq 0)\n  let t_wake_ns = {t:g}\nelse\n  let wake_ok = 0\nend")
    deepest_state_switches(b, dump)
    # the default trtol: at 12 this deck stopped with "timestep too small" at tt (doc/failures.md)
    return b.deck("\n".join(ctl), figures=("errors", "cell_errors", "precharge_in_sleep", "t_wake_ns"))


def wake_write():
    # The first access after a wake from the deepest state is a write, t_wake (1 ns, the pin
    # contract) after SLEEP falls, and every input moves to the next access's value at the pins'
    # hold (0.1 ns after the CLK rise at the pins), as the contract lets a user's logic move them:
    # the next access reads another word (A, WEN and D change), the one after reads the written word
    # back. Asleep, VDDP and every BL and RBL are pulled to 0 V by bench switches once the entry is
    # done (a long SLEEP; the sleep deck's wake cases do the same) and let go 0.1 ns before SLEEP
    # falls. The words are preset by .ic (write_read measures writes; the entry is sleep_entry's and
    # the sleep deck's). The launch is 0.085 ns from the CLK source's rise: with the buffers' skew
    # (doc/blocks.md, 5 to 21 ps) the pins move 0.09 to 0.11 ns after CLK there, and the deck
    # prints the lag it measured at the wake's edge.
    preset = [(0x3C3C + 0x0101 * w) & 0xFFFF for w in range(WORDS)]
    preset[5], preset[7] = 0x5A5A, 0x0F0F
    b = Bench("wake_write", "the first access after a wake from the deepest state, t_wake = 1 ns after SLEEP "
              "falls, is a write; every input moves at the pins' hold after each CLK rise; the word reads "
              "back and no other word changes; pins through the test mux on VDDP", preset)
    b.testmux = True
    sl, dump = b.pins["sleep"], Pin("bldump")
    t_sleep = 1.1                                  # SLEEP high once the start has settled, CLK running
    sl.set(t_sleep, 1)
    b.idle(1)
    # entry done 2.7 to 5.4 ns after SLEEP (datasheet, idle entry); VDDP and the bitlines pulled
    # to 0 V from 7 ns after it to 0.1 ns before the release
    dump.set(t_sleep + 7.0, 1)
    t_rel = b.t + PERIOD / 2 - 1.0
    dump.set(t_rel - 0.1, 0)
    sl.set(t_rel, 0)
    edge = b.cycle("w", 7, 0x1234)
    b.cycle("r", 5, read_d=complement(0x1234))
    b.cycle("r", 7, read_d=0x1234, sample=5.4)   # Q sampled past the slowest access (3.4 ns)
    b.check_cells("end")
    ctl = [f"meas tran tclkw when v(clk)=vh rise=1 td={edge - 1:g}n",
           f"meas tran tslpw when v(sleep)=vh fall=1 td={t_rel - 1:g}n",
           "let t_wake_pins_ns = (tclkw - tslpw)*1e9",
           "let lag_min_ns = 1", "let lag_max_ns = 0"]
    moved = ["wen"] + [f"a{i}" for i in range(4) if ((7 ^ 5) >> i) & 1] \
        + [f"d{bit}" for bit in range(BITS) if ((0x1234 ^ complement(0x1234)) >> bit) & 1]
    for n in moved:
        ctl.append(f"meas tran tp_{n} when v({n})=vh cross=1 td={edge - 0.2:g}n")
        ctl.append(f"let lag = (tp_{n} - tclkw)*1e9")
        ctl.append("if lag lt lag_min_ns\n  let lag_min_ns = lag\nend")
        ctl.append("if lag gt lag_max_ns\n  let lag_max_ns = lag\nend")
    b.probes += moved
    ctl.append('echo "pins moved $&lag_min_ns to $&lag_max_ns ns after CLK at the pins"')
    ctl.append("let wake_write_bits = errors + cell_errors")
    deepest_state_switches(b, dump)
    return b.deck("\n".join(ctl), figures=("errors", "cell_errors", "wake_write_bits", "t_wake_pins_ns",
                                           "lag_min_ns", "lag_max_ns"), launch=0.085)


# The core's pins behind the self-test's test mux (sleep deck): CEN_C WEN_C SLEEP ADIS_C A_C D_C
TESTMUX_CORE_PINS = ("cen_c wen_c sleep adis_c " + " ".join(f"a_c{i}" for i in range(4)) + " "
                     + " ".join(f"d_c{b}" for b in range(BITS)))


def testmux_lines():
    """The self-test's VDDT switch and test mux between the bench's pins and the core, TM = 0, as
    in the product (cells/plumram_bist.sp) but for the controller: unpowered at TM = 0, its outputs
    stand at 0 V (the bench's static low) and its clock input GCLK_T carries 5 fF of wire. The mux
    is on the core's VDDP, so every wake ramps it; its VDD stages and the switch on the macro's VDD."""
    ctl_t = " ".join(["mux_lo"] * 14)         # CEN_T WEN_T ADIS_T A_T0..3 D_T TDONE_T TFAIL_T TADDR_T0..3
    return ["* the self-test at TM = 0 (its controller left out: unpowered, outputs at 0 V): VDDT switch and",
            "* test mux, the mux on the core's VDDP, its always-on stages and the switch on the macro's VDD",
            "Vtm_s tm_s 0 0",
            "Xdrv_tm tm tm_s vddb 0 sg13g2_buf_2",
            "Vmux_lo_s mux_lo_s 0 0",
            "Xdrv_mux_lo mux_lo mux_lo_s vddb 0 sg13g2_buf_2",
            "XVDDT tm vddt vddt_ok vdd 0 vddt_switch",
            "XMUX gclk tm vddt_ok cen wen a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)) + f" {ctl_t} gclk_t "
            + TESTMUX_CORE_PINS.replace("sleep ", "") + " tdone tfail " + " ".join(f"taddr{i}" for i in range(4))
            + " vdd vddp 0 plumram_testmux",
            "xw_gclk_t gclk_t 0 cparasitic c=5f"] + \
        [f"xw_{n} {n} 0 cparasitic c={Q_LOAD}" for n in ["tdone", "tfail"] + [f"taddr{i}" for i in range(4)]] + \
        [".ic v(vddt)=0"]


def sec(ns):
    """A time in ns written in seconds, exactly enough for a long run."""
    return f"{ns * 1e-9:.12g}"


def standby_patterns():
    """By the count of zeros in every column (doc/standby_pattern.md: one column's current peaks at
    10 zeros at tt and at 15 at ff_hot): 16 (all 0), 15, 10 and 8 (checkerboard)."""
    return {"all0": [0] * WORDS, "z15": [0] * 15 + [0xFFFF], "z10": [0] * 10 + [0xFFFF] * 6,
            "cb": checkerboard_pattern()}


# R14: the write driver's pull-up xpu1 (cells/write_driver.sp, w 2.0 um, ng 2) as the column's
# extraction (build/extracted/column.spice, Magic) names its two fingers: sg13_lv_pmos between VDD
# and xwd_pu, gate xwd_dz (tests/test_bench_copies.py holds these names to the extraction)
PULLUP_XPU1 = ("x41", "x42")


def pullup_vector(bit, dev, copy="all0"):
    """The PSP channel current of one drawn finger of a write driver's pull-up, as ngspice names it."""
    return f"@n.x{copy}.xcol{bit}.{dev}.nsg13_lv_pmos[ids]"


def core_pins(name):
    """The test mux's outputs to a copy's core pins: CEN_C WEN_C ADIS_C A_C D_C."""
    return (f"cen_c_{name} wen_c_{name} adis_c_{name} " + " ".join(f"a_c{i}_{name}" for i in range(4)) + " "
            + " ".join(f"d_c{b}_{name}" for b in range(BITS)))


def standby():
    # Four copies of the macro in one deck, each on its own supply and holding one pattern (below)
    # set by .ic: the patterns are simulated at once and the worst is
    # printed. SLEEP = 1, CEN = 1, WEN = 1 throughout (the pin contract). CLK is stopped high (R9)
    # while the floating bitlines settle to the level that their own leakage sets (their time
    # constant is milliseconds at tt, so the settling runs with a long TMAX), then runs at 100 MHz,
    # then stops low: the current is averaged over the last 0.5 ms of the settling, over 8 clock
    # periods and over the last 1 us stopped low, and the worst counts.
    # The self-test as built (architecture Revision 3, R16) sits between the bench's drivers and
    # the all-0 copy as in the product (cells/plumram_bist.sp), TM = 0, on its own measured
    # supply: its VDDT switch off, the controller as the flow routes it on VDDT, left free from
    # 0 V, the test mux and isolation on that copy's VDDP (their current flows through the copy's
    # header and is part of the copy's) but for the clock gate and the TDONE, TFAIL and TADDR
    # stages, on the self-test's supply. Its GCLK is the all-0 copy's and the controller's Q
    # inputs that copy's Q. Each other copy has a test mux of its own on its own VDDP (the
    # product's), fed by the bench's drivers and by the one controller's outputs and VDDT_OK
    # (the same nets, taken inside xbist); its VDD stages have their own measured supply,
    # printed (i_mux_NAME_..._na) but not added: the self-test's supply carries an equal set.
    # The self-test's current is added to each copy's, so a pattern's figure is the whole macro's.
    # VDDT, left free from 0 V, is printed at the start and the end
    # of each window (the header's off-current flows across nearly all of VDD while VDDT stays a
    # few mV up). Each copy's periphery rail VDDP (off in SLEEP) and PRE_N, and the all-0 copy's
    # bitlines, are printed over each window (R14), and the largest pull-up current of the all-0
    # copy's 16 write drivers (R14: the xpu1 stack's channel current, PULLUP_XPU1 below).
    # lost_cells counts cells not holding their pattern at
    # the end (the figures are of the stated data only when it is 0).
    patterns = standby_patterns()
    settle, run, low = 6e6, 100.0, 2000.0  # ns: 6 ms stopped high, 100 ns of clock, 2 us stopped low
    lines = ["* standby: macro standby current in SLEEP with worst-case stored data (R3, R5, R6), CLK stopped and running",
             "* Generated by benches/gen_macro.py; edit the generator, not this file.",
             ".include cells/column.sp",
             ".include cells/plumram_core.sp",
             ".include cells/vddt_switch.sp",
             ".include cells/plumram_testmux.sp",
             ".include cells/plumram_bist_ctrl_routed.sp",
             ".include cells/plumram_bist.sp",
             "* the bench's drivers have their own supply; each macro copy and the self-test have their own, measured",
             "Vddb vddb 0 {vdd}",
             "* static pins: SLEEP = 1, CEN = 1, WEN = 1, TM = 0, TSTART = 0, WADIS = 0, address and data 0,",
             "* each through a kit buffer"]
    static = {"sleep": 1, "cen": 1, "wen": 1, "tm": 0, "tstart": 0, "wadis": 0}
    static.update({f"a{i}": 0 for i in range(4)})
    static.update({f"d{b}": 0 for b in range(BITS)})
    for name, level in static.items():
        lines.append(f"V{name}_s {name}_s 0 {'{vdd}' if level else '0'}")
        lines.append(f"Xdrv_{name} {name} {name}_s vddb 0 sg13g2_buf_2")
    edges = [f"{sec(1)} 0", f"{sec(1.05)} {{vdd}}", f"{sec(settle)} {{vdd}}", f"{sec(settle + 0.05)} 0"]
    t = settle
    while t < settle + run:
        edges += [f"{sec(t + 5)} 0", f"{sec(t + 5.05)} {{vdd}}", f"{sec(t + 10)} {{vdd}}", f"{sec(t + 10.05)} 0"]
        t += PERIOD
    lines.append(f"Vclk_s clk_s 0 pwl(0 0 {' '.join(edges)})")
    t_end = t + low
    lines.append("Xdrv_clk clk clk_s vddb 0 sg13g2_buf_4")
    a, d = " ".join(f"a{i}" for i in range(4)), " ".join(f"d{b}" for b in range(BITS))
    ac, dc = " ".join(f"a_c{i}" for i in range(4)), " ".join(f"d_c{b}" for b in range(BITS))
    lines.append("* self-test, TM = 0: functional pins in from the bench's drivers, the all-0 copy's pins out,")
    lines.append("* its test mux on that copy's VDDP")
    lines.append("Vdd_bist vdd_bist 0 {vdd}")
    lines.append(f"Xbist gclk_all0 tm tstart wadis cen wen {a} {d} " + " ".join(f"q{b}_all0" for b in range(BITS))
                 + " " + core_pins("all0") + " tdone tfail " + " ".join(f"taddr{i}" for i in range(4))
                 + " vddp_all0 vdd_bist 0 plumram_bist")
    for name in ["tdone", "tfail"] + [f"taddr{i}" for i in range(4)]:
        lines.append(f"xw_{name} {name} 0 cparasitic c={Q_LOAD}")
    lines.append(".ic v(xbist.vddt)=0")
    ctl_t = " ".join(f"xbist.{n}" for n in ["cen_t", "wen_t", "adis_t"] + [f"a_t{i}" for i in range(4)]
                     + ["d_t", "tdone_t", "tfail_t"] + [f"taddr_t{i}" for i in range(4)])
    for name in patterns:
        if name == "all0":
            continue
        lines.append(f"* the {name} copy's test mux on its VDDP, the controller's side from xbist; its VDD")
        lines.append("* stages (clock gate, TDONE, TFAIL, TADDR) on a measured supply of their own")
        lines.append(f"Vdd_mux_{name} vdd_mux_{name} 0 {{vdd}}")
        lines.append(f"Xmux_{name} gclk_{name} tm xbist.vddt_ok cen wen {a} {d} {ctl_t} gclk_t_{name} "
                     + core_pins(name) + f" tdone_{name} tfail_{name} "
                     + " ".join(f"taddr{i}_{name}" for i in range(4))
                     + f" vdd_mux_{name} vddp_{name} 0 plumram_testmux")
        for pin in ["tdone", "tfail"] + [f"taddr{i}" for i in range(4)]:
            lines.append(f"xw_{pin}_{name} {pin}_{name} 0 cparasitic c={Q_LOAD}")
    for name, words in patterns.items():
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
        pins = f"clk cen_c_{name} wen_c_{name} sleep adis_c_{name} " + " ".join(f"a_c{i}_{name}" for i in range(4)) + " " \
            + " ".join(f"d_c{b}_{name}" for b in range(BITS))
        lines.append(f"X{name} {pins} " + " ".join(f"q{b}_{name}" for b in range(BITS)) + f" gclk_{name} vddp_{name} 0 vdd_{name} 0 plumram_core")
        for b in range(BITS):
            lines.append(f"xwq{b}_{name} q{b}_{name} 0 cparasitic c={Q_LOAD}")
        for w in range(WORDS):
            for b, v in enumerate(bits_of(words[w])):
                cell = CELL.replace("xcore", f"x{name}").format(bit=b, word=w)
                lines.append(f".ic v({cell}q)={'{vdd}' if v else '0'} v({cell}qz)={'0' if v else '{vdd}'}")
        # powered up long before (as the whole-macro decks): the power-on delay is over
        lines.append(f".ic v(x{name}.xslp.r)=0 v(x{name}.xslp.rb)={{vdd}} v(x{name}.xslp.q)=0 v(x{name}.xslp.s)={{vdd}}")
    cells = [(name, w, b, v) for name, words in patterns.items() for w in range(WORDS)
             for b, v in enumerate(bits_of(words[w]))]
    muxes = [n for n in patterns if n != "all0"]
    save = [f"vdd_{n}#branch" for n in list(patterns) + ["bist"]] + ["v(clk)", "v(vddb)", "v(xbist.vddt)"]
    save += [f"vdd_mux_{n}#branch" for n in muxes]
    # R14: each copy's switched rail VDDP and PRE_N, and the all-0 copy's bitlines and write
    # drivers' pull-up stacks, printed settled
    save += [f"v(vddp_{name})" for name in patterns] + [f"v(x{name}.pre_n)" for name in patterns]
    save += [f"v(xall0.xcol{b}.bl)" for b in range(BITS)]
    save += [pullup_vector(b, dev) for b in range(BITS) for dev in PULLUP_XPU1]
    save += [f"v({CELL.replace('xcore', f'x{name}').format(bit=b, word=w)}q)" for name, w, b, _ in cells]
    lines.append(".save " + " ".join(save))
    # reltol 1e-4: at 1e-3 the tt run stopped with "timestep too small" at 6.5 ns, in the four
    # copies' power-on delay, and printed zeros (CI run of 9f47d9e; doc/failures.md)
    lines.append(".option method=gear reltol=1e-4 klu")
    lines += [".control", "set num_threads=1",
              f"* TMAX 20 us while everything is static; the clock's edges are breakpoints of its source",
              f"tran 1n {sec(t_end)} 0 20u uic",
              "let i_standby_na = 0",
              "let i_core_standby_na = 0"]
    windows = {"stopped_high": (settle - 5e5, settle), "clocked": (settle + 20, settle + run),
               "stopped_low": (t_end - 1000, t_end)}
    for kind, (t0, t1) in windows.items():
        lines.append(f"meas tran bist_{kind} avg vdd_bist#branch from={sec(t0)} to={sec(t1)}")
        lines.append(f"let i_bist_{kind}_na = -bist_{kind}*1e9")
        lines.append(f'echo "i_bist_{kind}_na = $&i_bist_{kind}_na"')
        for end, at in (("from", t0), ("to", t1)):
            lines.append(f"meas tran vddt_{kind}_{end} find v(xbist.vddt) at={sec(at)}")
            lines.append(f"let vddt_{kind}_{end}_mv = vddt_{kind}_{end}*1e3")
            lines.append(f'echo "vddt_{kind}_{end}_mv = $&vddt_{kind}_{end}_mv"')
    for name in patterns:
        for kind, (t0, t1) in windows.items():
            for end, at in (("from", t0), ("to", t1)):
                lines.append(f"meas tran vddp_{name}_{kind}_{end} find v(vddp_{name}) at={sec(at)}")
                lines.append(f"let vddp_{name}_{kind}_{end}_mv = vddp_{name}_{kind}_{end}*1e3")
                lines.append(f'echo "vddp_{name}_{kind}_{end}_mv = $&vddp_{name}_{kind}_{end}_mv"')
            lines.append(f"meas tran pren_{name}_{kind} min v(x{name}.pre_n) from={sec(t0)} to={sec(t1)}")
            lines.append(f'echo "pre_n_min_{name}_{kind}_v = $&pren_{name}_{kind}"')
    for kind, (t0, t1) in windows.items():
        for b in range(BITS):
            lines.append(f"meas tran bl_{kind}_{b} find v(xall0.xcol{b}.bl) at={sec(t1)}")
            lines.append(f'echo "bl_all0_{kind}_{b}_v = $&bl_{kind}_{b}"')
    # R14: each write driver's pull-up current (the magnitude of the PSP channel current, ids, of
    # xpu1's two drawn fingers, both gates held off in SLEEP), averaged over each window; the
    # largest of the 16 and its bit, printed only when all 16 measured (a failed meas keeps the
    # -1 that it starts from, and PSP's ids is never negative)
    for b in range(BITS):
        lines.append(f"let ipu{b} = " + " + ".join(pullup_vector(b, dev) for dev in PULLUP_XPU1))
    for kind, (t0, t1) in windows.items():
        lines.append(f"let i_pullup_max_{kind}_pa = 0")
        lines.append(f"let pullup_bit_{kind} = -1")
        lines.append(f"let pullup_missing_{kind} = 0")
        for b in range(BITS):
            m = f"pu_{kind}_{b}"
            lines.append(f"let {m} = -1")
            lines.append(f"meas tran {m} avg ipu{b} from={sec(t0)} to={sec(t1)}")
            lines.append(f"let pullup_missing_{kind} = pullup_missing_{kind} + ({m} lt 0)")
            lines.append(f"if {m}*1e12 gt i_pullup_max_{kind}_pa\n  let i_pullup_max_{kind}_pa = {m}*1e12\n"
                         f"  let pullup_bit_{kind} = {b}\nend")
        lines.append(f"if pullup_missing_{kind} eq 0")
        lines.append(f'  echo "i_pullup_max_{kind}_pa = $&i_pullup_max_{kind}_pa"')
        lines.append(f'  echo "pullup_bit_{kind} = $&pullup_bit_{kind}"')
        lines.append("else")
        lines.append(f'  echo "pullup_unmeasured_{kind}: $&pullup_missing_{kind} of 16 write drivers"')
        lines.append("end")
    for name in muxes:
        for kind, (t0, t1) in windows.items():
            lines.append(f"meas tran mux_{name}_{kind} avg vdd_mux_{name}#branch from={sec(t0)} to={sec(t1)}")
            lines.append(f"let i_mux_{name}_{kind}_na = -mux_{name}_{kind}*1e9")
            lines.append(f'echo "i_mux_{name}_{kind}_na = $&i_mux_{name}_{kind}_na"')
    for name in patterns:
        for kind, (t0, t1) in windows.items():
            lines.append(f"meas tran {kind}_{name} avg vdd_{name}#branch from={sec(t0)} to={sec(t1)}")
            lines.append(f"let i_{name}_{kind}_core_na = -{kind}_{name}*1e9")
            lines.append(f"let i_{name}_{kind}_na = i_{name}_{kind}_core_na + i_bist_{kind}_na")
            lines.append(f"if i_{name}_{kind}_core_na gt i_core_standby_na\n  let i_core_standby_na = i_{name}_{kind}_core_na\nend")
            lines.append(f"if i_{name}_{kind}_na gt i_standby_na\n  let i_standby_na = i_{name}_{kind}_na\nend")
            lines.append(f'echo "i_{name}_{kind}_core_na = $&i_{name}_{kind}_core_na"')
            lines.append(f'echo "i_{name}_{kind}_na = $&i_{name}_{kind}_na"')
    lines.append("let vh = 0.5*v(vddb)[0]")
    lines.append("let lost_cells = 0*vh")
    for k, (name, w, b, v) in enumerate(cells):
        cell = CELL.replace("xcore", f"x{name}").format(bit=b, word=w)
        lines.append(f"meas tran c{k} find v({cell}q) at={sec(t_end)}")
        lines.append(f"let lost_cells = lost_cells + ((c{k} gt vh) ne {v})")
    # figures only from a transient that reached its end (an aborted run leaves none)
    lines += ["let t_done = time[length(time)-1]", f"if t_done ge {sec(t_end * 0.9999)}",
              '  echo "lost_cells = $&lost_cells"', '  echo "i_core_standby_na = $&i_core_standby_na"',
              '  echo "i_standby_na = $&i_standby_na"', "else",
              '  echo "run_incomplete: the transient stopped at $&t_done s"', "end",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"write_read": write_read, "read_access": read_access, "checkerboard": checkerboard,
         "checkerboard_inverse": checkerboard_inverse,
         "active_current": active_current, "weak_write": weak_write, "sleep": sleep, "standby": standby,
         "wake_write": wake_write}


def main(argv):
    names = argv[1:] or list(DECKS)
    for name in names:
        (HERE / f"{name}.sp").write_text(DECKS[name]())
        print(f"wrote benches/{name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
