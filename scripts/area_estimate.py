#!/usr/bin/env python3
"""area_estimate: the macro's area estimated from its blocks (for the datasheet).

    python3 scripts/area_estimate.py [--column-um2 539.8]

The column is drawn; its area is the sign-off figure (column.area_um2), passed in. The blocks not
drawn are estimated from their netlists: a kit standard cell counts its LEF footprint
(sg13g2_stdcell.lef, SIZE), and each hand-drawn transistor counts a footprint of
(W + 0.62 um) x (L + 0.96 um) (contacted diffusion on both sides of the gate, the gate's poly
extensions), doubled for wells, taps and local wiring; a kit MIM (cap_cmim) counts its plate. Subcircuits are expanded through their
instances. Prints each block's estimate and the macro's sum. An estimate, not a drawn area.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DEVICE_OVERHEAD = 2.0
BLOCKS = ["control", "row_decoder", "replica", "sleep_ctrl", "vddp_switch", "plumram_testmux", "vddt_switch"]


def fail(msg):
    print(f"area_estimate: {msg}", file=sys.stderr)
    sys.exit(1)


def lef_sizes(text):
    sizes = {}
    for m in re.finditer(r"^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M | re.S):
        sizes[m.group(1)] = float(m.group(2)) * float(m.group(3))
    if not sizes:
        fail("no MACRO SIZE in the kit LEF")
    return sizes


def subckts(text):
    """{name: [instance lines]} with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            out[cur] = []
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0].lower() == "x":
            out[cur].append(w)
    return out


def value_um(s):
    m = re.fullmatch(r"([\d.]+)(u?)", s)
    if not m:
        fail(f"unparsed size {s}")
    return float(m.group(1))


def area(name, subs, sizes, seen=()):
    if name in seen:
        fail(f"recursive subcircuit {name}")
    total = 0.0
    for w in subs[name]:
        params = {k: v for k, v in (p.split("=", 1) for p in w if "=" in p)}
        nodes = [p for p in w[1:] if "=" not in p]
        model = nodes[-1]
        if model.startswith("sg13_lv_") or model.startswith("sg13_hv_"):
            if "w" not in params or "l" not in params:
                fail(f"{name}: {w[0]} has no w or l")
            total += DEVICE_OVERHEAD * (value_um(params["w"]) + 0.62) * (value_um(params["l"]) + 0.96)
        elif model == "cap_cmim":
            # a kit MIM: its plate, counted as if it overlapped nothing
            if "w" not in params or "l" not in params:
                fail(f"{name}: {w[0]} has no w or l")
            total += value_um(params["w"]) * value_um(params["l"])
        elif model in sizes:
            total += sizes[model]
        elif model in subs:
            total += area(model, subs, sizes, seen + (name,))
        elif model == "cparasitic":
            continue
        else:
            fail(f"{name}: {w[0]} instances {model}, which is neither a device, a kit cell nor a subcircuit")
    return total


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--column-um2", type=float, required=True, help="the drawn column's area")
    ap.add_argument("--bist-um2", type=float, help="the self-test controller's placed cell area (flow)")
    a = ap.parse_args(argv)
    if not LEF.is_file():
        fail(f"missing {LEF}")
    sizes = lef_sizes(LEF.read_text())
    subs = {}
    for leaf in ("wacell", "precharge", "sense_amp", "write_driver", *BLOCKS):
        path = ROOT / "cells" / f"{leaf}.sp"
        if not path.is_file():
            fail(f"missing {path}")
        subs.update(subckts(path.read_text()))
    rows = [("column x 16 (drawn)", 16 * a.column_um2)]
    for b in BLOCKS:
        rows.append((f"{b} (estimate)", area(b, subs, sizes)))
    if a.bist_um2:
        rows.append(("self-test controller (flow's cell area)", a.bist_um2))
    for name, v in rows:
        print(f"{name}: {v:.0f} um2")
    print(f"macro: {sum(v for _, v in rows):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
