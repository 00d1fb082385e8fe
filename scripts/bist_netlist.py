#!/usr/bin/env python3
"""Writes a gate-level netlist of kit standard cells as one SPICE subcircuit for the transistor
decks: the self-test's test mux and isolation (rtl/plumram_testmux.sv, kit cells written cell by
cell) or its controller as the flow routes it (the flow's 6_final.v).

    python3 scripts/bist_netlist.py --top plumram_testmux --gates rtl/plumram_testmux.sv \
        --split-supply --out cells/plumram_testmux.sp
    python3 scripts/bist_netlist.py --top plumram_bist_ctrl --gates build/flow/plumram_bist_ctrl_final.v \
        --source "the flow's routed netlist (flow/run.sh, 6_final.v)" --out cells/plumram_bist_ctrl_routed.sp

Yosys reads the netlist as it stands (read_verilog -sv over the kit's Liberty cells, no
synthesis) and flattens it. The subcircuit has the module's pins in the order of PORTS, buses bit
by bit with bit 0 first (A0..A3, D_C0..D_C15), then VDD VSS; each kit cell is instanced with the
port order of its .subckt line in the kit's sg13g2_stdcell.spice (outputs first). Internal nets
are n1, n2, ... in the order Yosys lists the cells. Any cell that is not a kit cell, any constant,
undriven or unknown bit, a pin list that differs from PORTS or a pin the kit's subcircuit lacks
stops the script (exit 1).

--split-supply (the test mux, architecture Revision 3): every cell goes on VDDP, the periphery's
switched rail, but the cells that drive a pin of ALWAYS_ON (a net that the always-on side holds),
and the cells that drive a pin of SETTLED or feed one through other cells (the pin's whole cone),
which stay on VDD; the subcircuit's supplies are then VDD VDDP VSS. Boundary rule (design review
R14, R18): a VDD cell with an input driven by a VDDP cell stops the script, since such an input
floats or falls when VDDP is off in SLEEP.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Each block's pins in order (name, width), as its port list gives them
PORTS = {
    "plumram_bist_ctrl": [("GCLK", 1), ("RST_N", 1), ("TSTART", 1), ("WADIS", 1), ("Q", 16),
                          ("CEN_T", 1), ("WEN_T", 1), ("ADIS_T", 1), ("A_T", 4), ("D_T", 1),
                          ("TDONE_T", 1), ("TFAIL_T", 1), ("TADDR_T", 4)],
    "plumram_testmux": [("GCLK", 1), ("TM", 1), ("VDDT_OK", 1), ("CEN", 1), ("WEN", 1), ("A", 4),
                        ("D", 16), ("CEN_T", 1), ("WEN_T", 1), ("ADIS_T", 1), ("A_T", 4),
                        ("D_T", 1), ("TDONE_T", 1), ("TFAIL_T", 1), ("TADDR_T", 4), ("GCLK_T", 1),
                        ("CEN_C", 1), ("WEN_C", 1), ("ADIS_C", 1), ("A_C", 4), ("D_C", 16),
                        ("TDONE", 1), ("TFAIL", 1), ("TADDR", 4)],
}
TITLE = {"plumram_bist_ctrl": "the self-test controller (VDDT) as the flow routes it",
         "plumram_testmux": "the self-test's test mux and isolation"}
# --split-supply: pins whose driving cells stay on VDD. TDONE, TFAIL and TADDR are the user's
# outputs (held by the always-on side); GCLK_T clocks the controller on VDDT, which stays powered
# through SLEEP in test mode
ALWAYS_ON = {"plumram_testmux": ["TDONE", "TFAIL", "TADDR", "GCLK_T"]}
# --split-supply: pins whose whole cone stays on VDD. CEN_C and WEN_C reach latches that take them
# while CLK is low: settled before VDDP ramps, they are ready for the first access after a wake
SETTLED = {"plumram_testmux": ["CEN_C", "WEN_C"]}
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


def fail(msg):
    print(f"bist_netlist: {msg}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    lib = Path(pdk) / STDCELL / "lib" / LIBERTY
    spice = Path(pdk) / STDCELL / "spice" / "sg13g2_stdcell.spice"
    for p in (lib, spice):
        if not p.is_file():
            fail(f"missing kit file {p}")
    return lib, spice


def kit_ports(spice):
    """Cell name -> its .subckt port list, from the kit's SPICE (continuation lines joined)."""
    text = spice.read_text().replace("\n+", " ")
    ports = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        ports[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    if not ports:
        fail(f"no .subckt in {spice}")
    return ports


def run_yosys(commands, what):
    """Runs Yosys on the commands and returns its JSON netlist and its version."""
    yosys = shutil.which("yosys")
    if yosys is None:
        fail("yosys is not on PATH")
    version = subprocess.run([yosys, "-V"], capture_output=True, text=True).stdout.strip().split(" (")[0]
    with tempfile.TemporaryDirectory(prefix="bist_netlist_") as tmp:
        out = Path(tmp) / "netlist.json"
        script = "; ".join(commands + ["check -assert", f"write_json {out}"])
        run = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0 or not out.is_file():
            sys.stderr.write(run.stdout + run.stderr)
            fail(f"yosys failed on {what} (exit {run.returncode})")
        return json.loads(out.read_text()), version


def read_gates(gates, lib, top):
    """A gate-level netlist of kit cells read as it stands, no synthesis, flattened."""
    return run_yosys([f"read_liberty -lib {lib}", f"read_verilog -sv {gates}",
                      f"hierarchy -check -top {top}", "flatten", "opt_clean -purge"], gates)


def netlist(data, kit, version, source, top, subckt, split=False):
    mod = data["modules"].get(top)
    if mod is None:
        fail(f"no module {top} in Yosys' netlist")
    got = [(n, len(p["bits"])) for n, p in mod["ports"].items()]
    if sorted(got) != sorted(PORTS[top]):
        fail(f"pins differ from the port list: {got}")
    names = {}                                   # bit -> net name
    pins = []
    for name, width in PORTS[top]:
        for i, bit in enumerate(mod["ports"][name]["bits"]):
            pin = name if width == 1 else f"{name}{i}"
            if not isinstance(bit, int):
                fail(f"pin {pin} is tied to the constant {bit!r}")
            if bit in names:
                fail(f"pins {names[bit]} and {pin} share one net")
            names[bit] = pin
            pins.append(pin)
    lower = {p.lower() for p in pins}
    if split and top not in ALWAYS_ON:
        fail(f"no always-on pins listed for {top}: --split-supply knows {sorted(ALWAYS_ON)}")
    aon_bits, cone_bits = set(), set()
    for name in ALWAYS_ON.get(top, []) if split else []:
        aon_bits.update(mod["ports"][name]["bits"])
    for name in SETTLED.get(top, []) if split else []:
        cone_bits.update(mod["ports"][name]["bits"])
    count = 0

    def net(bit, where):
        nonlocal count
        if not isinstance(bit, int):
            fail(f"{where} is tied to {bit!r}")
        if bit not in names:
            count += 1
            name = f"n{count}"
            if name in lower:
                fail(f"internal net {name} would join a pin")
            names[bit] = name
        return names[bit]

    # supply of each cell: VDD unless split, then VDD only for a cell that drives an always-on pin
    # or lies in a settled pin's cone
    rail, drives, feeds = {}, {}, {}
    for cname, cell in mod["cells"].items():
        dirs = cell.get("port_directions", {})
        outs = [b for p, bits in cell["connections"].items() if dirs.get(p) == "output" for b in bits]
        ins = [b for p, bits in cell["connections"].items() if dirs.get(p) == "input" for b in bits]
        if split and not outs:
            fail(f"cell {cname}: no output pin known")
        rail[cname] = "VDD" if not split or aon_bits.intersection(outs) else "VDDP"
        for b in outs:
            drives[b] = cname
        feeds[cname] = ins
    todo, seen = [drives[b] for b in cone_bits if b in drives], set()
    while todo:
        cname = todo.pop()
        if cname not in seen:
            seen.add(cname)
            rail[cname] = "VDD"
            todo += [drives[b] for b in feeds[cname] if b in drives]
    for cname, ins in feeds.items():
        if rail[cname] == "VDD":
            bad = [drives[b] for b in ins if b in drives and rail[drives[b]] == "VDDP"]
            if bad:
                fail(f"cell {cname} on VDD has an input driven by {bad} on VDDP (boundary rule)")
    body, tally = [], {}
    for k, (cname, cell) in enumerate(mod["cells"].items(), start=1):
        ctype = cell["type"]
        if ctype not in kit:
            fail(f"cell {cname} of type {ctype} is not a kit cell")
        conn = {p.upper(): bits for p, bits in cell["connections"].items()}
        words = []
        for p in kit[ctype]:
            if p.upper() == "VDD":
                words.append(rail[cname])
                continue
            if p.upper() == "VSS":
                words.append("VSS")
                continue
            bits = conn.pop(p.upper(), None)
            if bits is None or len(bits) != 1:
                fail(f"cell {cname} ({ctype}): pin {p} unconnected or not one bit")
            words.append(net(bits[0], f"{cname}.{p}"))
        if conn:
            fail(f"cell {cname} ({ctype}): pins {sorted(conn)} not in the kit's subcircuit")
        body.append(f"x{k} {' '.join(words)} {ctype}")
        tally[ctype] = tally.get(ctype, 0) + 1
    undriven = [p for p in pins if not any(f" {p} " in f" {line} " for line in body)]
    if undriven:
        fail(f"pins reach no cell: {undriven}")
    counts = ", ".join(f"{n} {t}" for t, n in sorted(tally.items()))
    option = " --split-supply" if split else ""
    head = [f"* {subckt}: {TITLE[top]}, kit standard cells",
            f"* Generated by scripts/bist_netlist.py{option} from {source} with {version},",
            "* read as it stands (no synthesis); edit the source or the script, not this file."]
    head += ["* " + line for line in textwrap.wrap(f"{len(body)} cells: {counts}", 96)]
    supplies = "VDD VSS"
    if split:
        n_aon = sum(1 for r in rail.values() if r == "VDD")
        aon = ", ".join(ALWAYS_ON[top])
        settled = " and ".join(SETTLED.get(top, []))
        cone = f" and the cones of {settled} (settled before VDDP ramps on a wake)" if settled else ""
        head += ["* " + line for line in textwrap.wrap(
            f"Supplies (architecture Revision 3, design review R14, R18): {len(body) - n_aon} cells on "
            f"VDDP, the periphery's switched rail; the {n_aon} that drive {aon} (nets the always-on "
            f"side holds){cone} on VDD, none of them fed by a VDDP cell.", 96)]
        supplies = "VDD VDDP VSS"
    head.append(f".subckt {subckt} {' '.join(pins)} {supplies}")
    return "\n".join(head + body + [f".ends {subckt}"]) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--top", required=True, choices=sorted(PORTS))
    ap.add_argument("--gates", required=True, help="a gate-level netlist of kit cells")
    ap.add_argument("--source", help="how the header names the netlist (default: its path)")
    ap.add_argument("--subckt", help="the subcircuit's name (default: the module's)")
    ap.add_argument("--split-supply", action="store_true",
                    help="VDDP for every cell but those that drive the always-on pins (VDD)")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    gates = Path(args.gates)
    if not gates.is_file():
        fail(f"missing {gates}")
    lib, spice = kit_paths()
    data, version = read_gates(gates, lib, args.top)
    text = netlist(data, kit_ports(spice), version, args.source or args.gates, args.top,
                   args.subckt or args.top, split=args.split_supply)
    out = Path(args.out)
    out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
