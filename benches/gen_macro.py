#!/usr/bin/env python3
"""Types out the whole-macro benches (plain ngspice decks) from their access lists.

    python3 benches/gen_macro.py            writes benches/{write_read,read_access,checkerboard,
                                            checkerboard_inverse,
                                            active_current,sleep,weak_write,standby}.sp

Every deck instantiates plumram_core (cells/plumram_core.sp) and drives its pins the same way: a
piecewise-linear source per pin through a kit buffer (sg13g2_buf_2, CLK through sg13g2_buf_4) with
its own supply, so each pin sees real edges and a real source impedance and the macro's supply
current is only the macro's. Each Q drives a kit flip-flop's D input (sg13g2_dfrbpq_1) and 10 fF of
wire. Inputs change 5 ns before the CLK rise they are sampled at (half a 100 MHz period of setup).
Data that is not under test is preset in the cells by .ic; a cell's storage nets are q and qz.

Figures are taken with 'meas ... find ... at=' (which always measures) or, for delays, 'when'
(which voids the run if an edge never comes: then the figure is missing and the row fails).
"""
import sys
from pathlib import Path

WORDS, BITS = 16, 16
PERIOD = 10.0          # ns, 100 MHz
EDGE = 0.05            # ns, source edge before the kit buffer shapes it
CELL = "xcore.xcol{bit}.xcell{word}"   # a cell's instance path: bit = column, word = row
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

    def source(self):
        if len(self.points) == 1:
            return f"V{self.name}_s {self.name}_s 0 {'{vdd}' if self.points[0][1] else '0'}"
        pairs = " ".join(f"{t:g}n {{{lvl}*vdd}}" if lvl else f"{t:g}n 0" for t, lvl in self.points)
        return f"V{self.name}_s {self.name}_s 0 pwl({pairs})"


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
        self.reads = []                              # (sample time, expected word, label)
        self.cell_checks = []                        # (time, expected memory, label)
        self.log = []                                # what went in, for the deck to echo
        self.probes = []                             # more nodes that the deck's own figures read

    # -- cycles ------------------------------------------------------------------------------
    def cycle(self, op=None, addr=0, data=0, clock=True, inputs_at=0.0, expect=None):
        """One 10 ns cycle: inputs set at its start (or inputs_at ns from it: -4.7 is 0.3 ns after the
        previous CLK rise), CLK rises 5 ns in and falls at 10 ns. `expect` is what a write leaves in
        the word where that is not the data (an unassisted write)."""
        t0 = self.t
        t_in = t0 + inputs_at
        self.pins["cen"].set(t_in, 0 if op else 1)
        self.pins["wen"].set(t_in, 0 if op == "w" else 1)
        if op:
            for i in range(4):
                self.pins[f"a{i}"].set(t_in, (addr >> i) & 1)
        if op == "w":
            for b, v in enumerate(bits_of(data)):
                self.pins[f"d{b}"].set(t_in, v)
            self.mem[addr] = data if expect is None else expect
            self.log.append(f'echo "write word {addr} <- {data} (0x{data:04X}) at the CLK rise at {t0 + PERIOD / 2:g} ns"')
        edge = t0 + PERIOD / 2
        if clock:
            self.pins["clk"].set(edge, 1)
            self.pins["clk"].set(t0 + PERIOD, 0)
        if op == "r":
            # Q is valid within the access time and held to the next read: sample before the next edge
            label = f"r{len(self.reads)}w{addr}"
            self.reads.append((edge + PERIOD - 0.5, self.mem[addr], label))
            self.log.append((label, addr, self.mem[addr]))
        self.t = t0 + PERIOD
        return edge

    def idle(self, n=1, clock=True):
        for _ in range(n):
            self.cycle(None, clock=clock)

    def check_cells(self, label, at=None):
        self.cell_checks.append((self.t - 0.5 if at is None else at, list(self.mem), label))

    # -- deck --------------------------------------------------------------------------------
    def deck(self, extra_control="", tran=None, figures=("errors",), reltol="1e-3"):
        t_end = self.t + 1.0
        lines = [f"* {self.name}: {self.title}",
                 "* Generated by benches/gen_macro.py from its access list; edit the generator, not this file.",
                 ".include cells/column.sp",
                 ".include cells/plumram_core.sp",
                 "Vdd vdd 0 {vdd}",
                 "* the bench's drivers have their own supply, so i(Vdd) is the macro's current alone",
                 "Vddb vddb 0 {vdd}",
                 "XCORE clk cen wen sleep adis a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)) + " "
                 + " ".join(f"q{b}" for b in range(BITS)) + " 0 vdd 0 plumram_core"]
        lines.append("* pin drivers: a source through a kit buffer, with a short wire to the pin")
        for name, pin in self.pins.items():
            lines.append(pin.source())
            buf = "sg13g2_buf_4" if name == "clk" else "sg13g2_buf_2"
            lines.append(f"Xdrv_{name} {name} {name}_s vddb 0 {buf}")
            lines.append(f"xw_{name} {name} 0 cparasitic c=5f")
        lines.append("* Q loads: a kit flip-flop's D input (its clock held low) and 10 fF of wire each")
        lines.append("Vqclk qclk 0 0")
        for b in range(BITS):
            lines.append(f"Xld{b} ldq{b} qclk q{b} vddb vddb 0 sg13g2_dfrbpq_1")
            lines.append(f"xwq{b} q{b} 0 cparasitic c=10f")
        lines.append("* stored data before the first cycle (the words not under test hold their own pattern)")
        for w in range(WORDS):
            for b, v in enumerate(bits_of(self.preset[w])):
                cell = CELL.format(bit=b, word=w)
                lines.append(f".ic v({cell}.q)={'{vdd}' if v else '0'} v({cell}.qz)={'0' if v else '{vdd}'}")
        save = ["clk", "sleep", "vdd"] + [f"q{b}" for b in range(BITS)] + ["vdd#branch"]
        save += self.probes
        for t, m, label in self.cell_checks:
            for w in range(WORDS):
                for b in range(BITS):
                    save.append(f"{CELL.format(bit=b, word=w)}.q")
        lines.append(".save " + " ".join(sorted(set(f"v({s})" if "#" not in s else s for s in save))))
        # reltol 1e-3 and KLU for the 3,800-device macro: write_read at tt took 769 s of CPU at reltol
        # 1e-4 (SPARSE), 676 s with KLU and 264 s at 1e-3 with KLU, with the same reads and cell states.
        lines.append(f".option method=gear reltol={reltol} klu")
        lines.append(".control")
        lines.append("set num_threads=1")
        # uic: the transient starts from the .ic states (the DC operating point of 3,000 devices with
        # 512 forced nodes did not converge in 15 minutes); two idle cycles settle the rest first.
        lines.append(tran or f"tran 20p {t_end:g}n 0 0.2n uic")
        lines.append("let vh = 0.5*v(vdd)[0]")
        lines.append("let errors = 0")
        for t, word, label in self.reads:
            for b, v in enumerate(bits_of(word)):
                lines.append(f"meas tran {label}b{b} find v(q{b}) at={t:g}n")
                lines.append(f"let errors = errors + (({label}b{b} gt vh) ne {v})")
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
                    lines.append(f"meas tran {label}_{w}_{b} find v({CELL.format(bit=b, word=w)}.q) at={t:g}n")
                    lines.append(f"let cell_errors = cell_errors + (({label}_{w}_{b} gt vh) ne {v})")
        lines.append(extra_control.rstrip())
        for f in figures:
            lines.append(f'echo "{f} = $&{f}"')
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
    return b.deck(figures=("errors", "cell_errors"))


def read_access():
    # Far word 15 and word 0 hold complements, so every Q bit moves on every read; the figure is
    # the slowest bit of the two reads of word 15 (bits 0-7 rise, bits 8-15 fall on each).
    preset = [0x0F0F] * WORDS
    preset[15], preset[0] = 0x00FF, 0xFF00
    b = Bench("read_access", "read access time, CLK 50% at the pin to Q 50%, far word 15, both Q "
              "transitions (4 reads)", preset)
    b.idle(2)
    edges = [b.cycle("r", w) for w in (0, 15, 0, 15)]
    b.idle(1)
    ctl = ["let t_access_ns = 0", "let t_rise_ns = 0", "let t_fall_ns = 0"]
    for k in (1, 3):
        e = edges[k]
        ctl.append(f"meas tran tclk{k} when v(clk)=vh rise=1 td={e - 1:g}n")
        for bit in range(BITS):
            ctl.append(f"meas tran tq{k}b{bit} when v(q{bit})=vh cross=1 td={e:g}n")
            ctl.append(f"let d = (tq{k}b{bit} - tclk{k})*1e9")
            kind = "rise" if bit < 8 else "fall"
            ctl.append(f"if d gt t_{kind}_ns\n  let t_{kind}_ns = d\nend")
    ctl.append("let t_access_ns = t_rise_ns")
    ctl.append("if t_fall_ns gt t_access_ns\n  let t_access_ns = t_fall_ns\nend")
    # reltol 1e-4 here: at 1e-3 the ss_hot run stopped with "timestep too small" at the flops' clock
    # (doc/failures.md); this deck is short, so the tighter tolerance costs little.
    return b.deck("\n".join(ctl), figures=("errors", "t_access_ns", "t_rise_ns", "t_fall_ns"), reltol="1e-4")


def checkerboard_deck(name, pattern, title):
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
    return b.deck("\n".join(ctl), figures=("errors", "flips", "cell_errors"))


def checkerboard_pattern():
    """Bit b of word w is (w + b) & 1."""
    return [sum(((w + bit) & 1) << bit for bit in range(BITS)) for w in range(WORDS)]


def checkerboard():
    return checkerboard_deck("checkerboard", checkerboard_pattern(),
                             "checkerboard written over its inverse in all 16 words and read back "
                             "(32 accesses); errors = bits read wrong, flips = cells whose value "
                             "changed during the reads")


def checkerboard_inverse():
    return checkerboard_deck("checkerboard_inverse", [complement(x) for x in checkerboard_pattern()],
                             "inverse checkerboard written over the checkerboard in all 16 words and "
                             "read back (32 accesses); errors = bits read wrong, flips = cells whose "
                             "value changed during the reads")


def active_current():
    # Alternating writes and reads at 100 MHz; each write flips every bit of its word.
    preset = [0x0000] * WORDS
    b = Bench("active_current", "average supply current, alternating reads and writes at 100 MHz, "
              "every written bit flipping (8 measured cycles)", preset)
    b.idle(2)
    b.cycle("w", 5, 0xFFFF); b.cycle("r", 10)
    start = b.t
    data = 0x0000
    for k in range(4):
        b.cycle("w", 5, data); b.cycle("r", 5)
        data = complement(data)
    stop = b.t
    b.idle(1)
    ctl = [f"meas tran iavg avg vdd#branch from={start:g}n to={stop:g}n",
           "let i_avg_ma = -iavg*1e3"]
    return b.deck("\n".join(ctl), figures=("errors", "i_avg_ma"))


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
    b.probes += [f"{CELL.format(bit=bit, word=6)}.q" for bit in range(BITS)]
    for bit in range(BITS):
        ctl.append(f"meas tran ww{bit} find v({CELL.format(bit=bit, word=6)}.q) at={t:g}n")
        ctl.append(f"let weak_kept_bits = weak_kept_bits + (ww{bit} lt vh)")
    ctl.append("let weak_flipped_bits = 16 - weak_kept_bits")
    return b.deck("\n".join(ctl), figures=("errors", "weak_flipped_bits"))


def sleep():
    # R4 and the second review's case 1: SLEEP raised 0.2, 0.8, 2 and 4 ns after a write's CLK edge,
    # with CLK running or stopped, released in either CLK phase with CEN = 1, and once released with
    # the first access's CEN, WEN, address and data arriving 0.3 ns after a CLK rise (CLK high).
    # Every written word is read back and every cell checked at the end.
    preset = [(0x3C3C + 0x0101 * w) & 0xFFFF for w in range(WORDS)]
    b = Bench("sleep", "data written just before SLEEP survives and reads back; SLEEP at 0.2, 0.8, 2 and "
              "4 ns after a write edge, CLK running and stopped, released in both CLK phases (R4)", preset)
    sl = b.pins["sleep"]
    b.idle(2)
    cases = [(3, 0.2, True, "high"), (5, 0.8, False, "low"), (9, 2.0, True, "low"), (12, 4.0, False, "high")]
    for word, delay, running, release in cases:
        data = complement(b.mem[word])
        edge = b.cycle("w", word, data)
        sl.set(edge + delay, 1)
        b.idle(3, clock=running)                    # SLEEP with CEN = 1; CLK running or stopped
        if not running:
            b.idle(1, clock=True)
        # release: in the CLK-high phase (edge + 1 ns) or the low phase (edge + 6 ns) of the next cycle
        t_rel = b.t + (PERIOD / 2 + 1.0 if release == "high" else 1.0)
        sl.set(t_rel, 0)
        b.idle(1)
        b.cycle("r", word)
    # Second review, case 1: asleep with CLK running; at a CLK rise the user's flops launch SLEEP = 0
    # with CEN = 0, WEN = 0, address and data, arriving 0.3 ns later while CLK is high. The next CLK
    # rise must be the first access: a write of word 7, no partial access at the earlier edge.
    b.cycle(None)
    sl.set(b.t - PERIOD + 0.3, 1)
    b.idle(2)
    word, data = 7, complement(b.mem[7])
    b.cycle("w", word, data, inputs_at=-PERIOD / 2 + 0.3)
    sl.set(b.t - PERIOD - PERIOD / 2 + 0.3, 0)
    b.cycle("r", word)
    b.idle(1)
    b.check_cells("end")
    return b.deck(figures=("errors", "cell_errors"))


def sec(ns):
    """A time in ns written in seconds, exactly enough for a long run."""
    return f"{ns * 1e-9:.12g}"


def standby():
    # Four copies of the macro in one deck, each on its own supply and holding one pattern (all 0,
    # all 1, checkerboard, inverse) set by .ic: the patterns are simulated at once and the worst is
    # printed. SLEEP = 1, CEN = 1, WEN = 1 throughout (the pin contract). CLK is stopped while the
    # floating bitlines settle to the level that their own leakage sets (their time constant is
    # milliseconds at tt, so the settling runs with a long TMAX), then runs at 100 MHz: the current
    # is averaged over the last 0.5 ms of the settling and over 8 clock periods, and the worse counts.
    cb = checkerboard_pattern()
    patterns = {"all0": [0] * WORDS, "all1": [0xFFFF] * WORDS, "cb": cb, "icb": [complement(x) for x in cb]}
    settle, run = 6e6, 100.0              # ns: 6 ms static, then 100 ns of clock
    lines = ["* standby: macro standby current in SLEEP with worst-case stored data (R3, R6), CLK stopped and running",
             "* Generated by benches/gen_macro.py; edit the generator, not this file.",
             ".include cells/column.sp",
             ".include cells/plumram_core.sp",
             "* the bench's drivers have their own supply; each macro copy has its own, measured",
             "Vddb vddb 0 {vdd}",
             "* static pins: SLEEP = 1, CEN = 1, WEN = 1, ADIS = 0, address and data 0, each through a kit buffer"]
    static = {"sleep": 1, "cen": 1, "wen": 1, "adis": 0}
    static.update({f"a{i}": 0 for i in range(4)})
    static.update({f"d{b}": 0 for b in range(BITS)})
    for name, level in static.items():
        lines.append(f"V{name}_s {name}_s 0 {'{vdd}' if level else '0'}")
        lines.append(f"Xdrv_{name} {name} {name}_s vddb 0 sg13g2_buf_2")
    edges = []
    t = settle
    while t < settle + run:
        edges += [f"{sec(t + 5)} 0", f"{sec(t + 5.05)} {{vdd}}", f"{sec(t + 10)} {{vdd}}", f"{sec(t + 10.05)} 0"]
        t += PERIOD
    lines.append(f"Vclk_s clk_s 0 pwl(0 0 {' '.join(edges)})")
    lines.append("Xdrv_clk clk clk_s vddb 0 sg13g2_buf_4")
    pins = "clk cen wen sleep adis " + " ".join(f"a{i}" for i in range(4)) + " " + " ".join(f"d{b}" for b in range(BITS))
    for name, words in patterns.items():
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
        lines.append(f"X{name} {pins} " + " ".join(f"q{b}_{name}" for b in range(BITS)) + f" 0 vdd_{name} 0 plumram_core")
        for b in range(BITS):
            lines.append(f"Xld{b}_{name} ldq{b}_{name} 0 q{b}_{name} vddb vddb 0 sg13g2_dfrbpq_1")
        for w in range(WORDS):
            for b, v in enumerate(bits_of(words[w])):
                cell = CELL.replace("xcore", f"x{name}").format(bit=b, word=w)
                lines.append(f".ic v({cell}.q)={'{vdd}' if v else '0'} v({cell}.qz)={'0' if v else '{vdd}'}")
    lines.append(".save " + " ".join(f"vdd_{n}#branch" for n in patterns) + " v(clk)")
    lines.append(".option method=gear reltol=1e-3 klu")
    lines += [".control", "set num_threads=1",
              f"* TMAX 20 us while everything is static; the clock's edges are breakpoints of its source",
              f"tran 1n {sec(settle + run)} 0 20u uic",
              "let i_standby_na = 0"]
    for name in patterns:
        lines.append(f"meas tran st_{name} avg vdd_{name}#branch from={sec(settle - 5e5)} to={sec(settle)}")
        lines.append(f"meas tran ck_{name} avg vdd_{name}#branch from={sec(settle + 20)} to={sec(settle + run)}")
        lines.append(f"let i_{name}_stopped_na = -st_{name}*1e9")
        lines.append(f"let i_{name}_clocked_na = -ck_{name}*1e9")
        for kind in ("stopped", "clocked"):
            lines.append(f"if i_{name}_{kind}_na gt i_standby_na\n  let i_standby_na = i_{name}_{kind}_na\nend")
            lines.append(f'echo "i_{name}_{kind}_na = $&i_{name}_{kind}_na"')
    lines += ['echo "i_standby_na = $&i_standby_na"', "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"write_read": write_read, "read_access": read_access, "checkerboard": checkerboard,
         "checkerboard_inverse": checkerboard_inverse,
         "active_current": active_current, "weak_write": weak_write, "sleep": sleep, "standby": standby}


def main(argv):
    names = argv[1:] or list(DECKS)
    for name in names:
        (HERE / f"{name}.sp").write_text(DECKS[name]())
        print(f"wrote benches/{name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
