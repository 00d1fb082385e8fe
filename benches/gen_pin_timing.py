#!/usr/bin/env python3
"""Types out benches/pin_timing.sp: setup and hold of the synchronous pins at one corner.

    python3 benches/gen_pin_timing.py

The control (cells/control.sp) alone, every pin through the same kit buffer as CLK (sg13g2_buf_2),
so a pin's offset from the CLK edge at the source is its offset at the pin. A pin is moved at a
list of offsets h from a CLK rise (negative: before it) and the registered value is read 3 ns
after the edge:
  D      the 16 data flops are alike: in each of two write cycles every D_i flips at its own
         offset, so one cycle tests 16 offsets (the D figures are over the 16 bits, one offset each)
  A, WEN the same with 5 flops (A0..A3, WEN) a cycle, over nine cycles
  WENW   WEN as the write gate of the data flops' clock (latched while CLK is low, as CEN): one
         offset a cycle; falling (write) before the edge, the data flops' clock must rise; rising
         (read) after it, it must still rise (read 2 ns after the edge)
  CEN    one offset a cycle: falling (enable) before the edge, rising (disable) after it; the
         cycle must run (GO rises) exactly when CEN was 0 at the edge
  SLEEP  one offset a cycle: falling (wake) before the edge must give a cycle; rising just
         after the edge must leave that cycle whole (WLEN rises)
A figure setup_X_ns is minus the latest offset up to which every tested offset was captured new;
hold_X_ns is the earliest offset from which every tested offset kept the old value (CEN and
SLEEP: setup from the falling cases, hold from the rising ones). Both are bounds on the test
grid; 99 means no tested offset passed.
"""
from pathlib import Path

PERIOD = 10.0
HERE = Path(__file__).resolve().parent
D_GRIDS = [[-0.80 + 0.05 * i for i in range(16)], [-0.20 + 0.03 * i for i in range(16)]]
AW_GRIDS = [[-0.8, -0.7, -0.6, -0.5, -0.4], [-0.35, -0.3, -0.25, -0.2, -0.15],
            [-0.1, -0.05, 0.0, 0.05, 0.1], [0.15, 0.2, 0.25, 0.3, 0.4],
            # the hold region in 5 and 10 ps steps for A (0.02 to 0.14 ns) and 30 to 50 ps for
            # WEN (-0.1 to 0.06 ns): the whole-macro decks' launch is chosen beside it
            [0.06, 0.07, 0.08, 0.09, -0.1], [0.10, 0.11, 0.12, 0.13, -0.05],
            [0.14, 0.02, 0.03, 0.04, 0.0], [0.065, 0.075, 0.085, 0.095, 0.03],
            [0.105, 0.115, 0.125, 0.135, 0.06]]
CEN_SETUP = [-0.8, -0.5, -0.3, -0.2, -0.1, 0.0]
CEN_HOLD = [0.0, 0.05, 0.1, 0.2, 0.3]
SLEEP_SETUP = [-0.8, -0.5, -0.3, -0.2, -0.1]
SLEEP_HOLD = [0.05, 0.1, 0.2, 0.3]
WENW_SETUP = [-0.8, -0.5, -0.3, -0.2, -0.1, 0.0]
WENW_HOLD = [0.0, 0.05, 0.1, 0.2, 0.3]


class Wave:
    def __init__(self, level=0):
        self.pts = [(0.0, level)]

    def set(self, t, level):
        if level != self.pts[-1][1]:
            assert t > self.pts[-1][0] + 0.03, (t, self.pts[-1])
            self.pts += [(t, self.pts[-1][1]), (t + 0.03, level)]

    def pwl(self):
        # to the picosecond: times run past 300 ns and offsets are 5 ps apart
        return "pwl(" + " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in self.pts) + ")"


def main():
    pins = ["clk", "cen", "wen", "sleep", "adis"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]
    w = {p: Wave() for p in pins}
    w["wen"] = Wave(1)
    checks = []          # (kind, group, offset, node, time, expected_if_captured_new)
    edges = []
    t = 10.0
    for _ in range(2):   # warm-up cycles, every flop at 0 (WEN 1: reads)
        edges.append(t + 5)
        t += PERIOD
    # D: flip 0 -> 1 in the first cycle, 1 -> 0 in the second; both writes (the data flops are
    # clocked only in a write)
    val = 0
    w["wen"].set(t + 1, 0)
    for grid in D_GRIDS:
        e = t + 5
        edges.append(e)
        val = 1 - val
        for i, h in enumerate(grid):
            w[f"d{i}"].set(e + h, val)
            checks.append(("D", h, f"dr{i}", e + 3, val))
        t += PERIOD
    w["wen"].set(t - 2, 1)
    # A and WEN: A0..A3 0 -> 1 -> 0 ..., WEN 1 -> 0 -> 1 ...
    aval, wval = 0, 1
    for grid in AW_GRIDS:
        e = t + 5
        edges.append(e)
        aval, wval = 1 - aval, 1 - wval
        for i in range(4):
            w[f"a{i}"].set(e + grid[i], aval)
            checks.append(("A", grid[i], f"ar{i}", e + 3, aval))
        w["wen"].set(e + grid[4], wval)
        checks.append(("WEN", grid[4], "xdut.rd", e + 3, wval))
        t += PERIOD
    w["wen"].set(t - 2, 1)
    def active_low_cases(wave, name, setups, holds, node, at):
        """An active-low pin that a latch samples while CLK is low (CEN, and WEN as the write
        gate): setup, high before and falling at e + h, high again at e + 3, so `node` is high at
        e + at only if the fall was caught; hold, low from e - 6 (after the last edge) and rising
        at e + h, so `node` is high only if the rise came too early (the new value caught)."""
        nonlocal t
        for h in setups:
            e = t + 5
            edges.append(e)
            wave.set(e + h, 0)
            wave.set(e + 3, 1)
            checks.append((f"{name}_setup", h, node, e + at, 1))
            t += PERIOD
        for h in holds:
            e = t + 5
            edges.append(e)
            wave.set(e - 6, 0)
            wave.set(e + h, 1)
            checks.append((f"{name}_hold", h, node, e + at, 0))
            t += PERIOD

    # WEN as the write gate: the data flops' clock rises at e (read 2 ns after it) only in a write
    active_low_cases(w["wen"], "WENW", WENW_SETUP, WENW_HOLD, "xdut.fckd", 2)
    # CEN: the cycle runs (GO high 1.5 ns after e) only when CEN was caught low
    cen = w["cen"]
    cen.set(t - 4, 1)
    active_low_cases(cen, "CEN", CEN_SETUP, CEN_HOLD, "xdut.go", 1.5)
    cen.set(t - 4, 0)
    # SLEEP setup: asleep from the previous cycle's low phase, wakes at e + h; a cycle must run
    sl = w["sleep"]
    for h in SLEEP_SETUP:
        e = t + 5
        edges.append(e)
        sl.set(e - 4.5, 1)
        sl.set(e + h, 0)
        checks.append(("SLEEP_setup", h, "xdut.go", e + 1.5, 1))
        t += PERIOD
    # SLEEP hold: awake, SLEEP rises at e + h; the cycle at e must run (GO rises)
    for h in SLEEP_HOLD:
        e = t + 5
        edges.append(e)
        sl.set(e + h, 1)
        sl.set(e + 5.5, 0)
        checks.append(("SLEEP_hold", h, "xdut.go", e + 1.5, 0))
        t += PERIOD
    t_end = t + 2
    clk = w["clk"]
    for e in edges:
        clk.set(e, 1)
        clk.set(e + PERIOD / 2, 0)

    lines = ["* pin_timing: setup and hold of CEN, WEN, A, D and SLEEP of the control at one corner",
             "* Generated by benches/gen_pin_timing.py (see its docstring); edit the generator, not this file.",
             "vc vddc 0 {vdd}", "vb vddb 0 {vdd}"]
    for p in pins:
        lines.append(f"v{p}s {p}s 0 {w[p].pwl()}")
        lines.append(f"xb{p} {p} {p}s vddb 0 sg13g2_buf_2")
    lines += ["xdut clk cen wen sleep adis a0 a1 a2 a3",
              "+ " + " ".join(f"d{i}" for i in range(16)),
              "+ rdet ar0 ar1 ar2 ar3",
              "+ " + " ".join(f"dr{i}" for i in range(16)),
              "+ pre_n wlen rwlen we wa sae gclk idle vddc 0 vddc vddc 0 control",
              "* RDET stand-in (as benches/control_tt.sp): RWLEN AND a kit delay of it",
              "xr1 rd1 rwlen vddb 0 sg13g2_dlygate4sd3_1",
              "xr2 rd2 rd1 vddb 0 sg13g2_dlygate4sd1_1",
              "xr3 rdet rwlen rd2 vddb 0 sg13g2_and2_1",
              "* output wires (the loads of the core's nets, lumped)"]
    for n, c in [("pre_n", 45), ("wlen", 55), ("rwlen", 5), ("we", 70), ("wa", 45), ("sae", 70), ("gclk", 10)]:
        lines.append(f"xw{n} {n} 0 cparasitic c={c}f")
    lines.append(".option method=gear reltol=1e-4 klu")
    lines += [".control", "set num_threads=1", f"tran 10p {t_end:g}n 0 20p",
              "let vh = 0.5*v(vddc)[0]"]
    groups = {}
    for k, (g, h, node, at, new) in enumerate(checks):
        lines.append(f"meas tran c{k} find v({node}) at={at:g}n")
        # captured the value the pin moved to (1) or kept the old one (0)
        lines.append(f"let n{k} = ((c{k} gt vh) eq {new})")
        groups.setdefault(g, []).append((h, k))
    for g, items in groups.items():
        items.sort()
        name, kind = (g.split("_") + ["both"])[:2]
        name = name.lower()
        if kind in ("setup", "both"):
            # setup: -(latest offset such that it and every earlier one captured new)
            lines += ["let su = 99", "let ok = 1"]
            for h, k in items:
                lines.append(f"if ok & (n{k} eq 1)\n  let su = {-h:g}\nelse\n  let ok = 0\nend")
            lines += [f"let setup_{name}_ns = su", f'echo "setup_{name}_ns = $&setup_{name}_ns"']
        if kind in ("hold", "both"):
            # hold: earliest offset such that it and every later one kept the old value
            lines += ["let ho = 99", "let ok = 1"]
            for h, k in reversed(items):
                lines.append(f"if ok & (n{k} eq 0)\n  let ho = {h:g}\nelse\n  let ok = 0\nend")
            lines += [f"let hold_{name}_ns = ho", f'echo "hold_{name}_ns = $&hold_{name}_ns"']
        row = " ".join(f"{h:g}:$&n{k}" for h, k in items)
        lines.append(f'echo "{g} offset:captured-new {row}"')
    lines += ["rusage totalcputime", ".endc", ".end"]
    (HERE / "pin_timing.sp").write_text("\n".join(lines) + "\n")
    print("wrote benches/pin_timing.sp")


if __name__ == "__main__":
    main()
