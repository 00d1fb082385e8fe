#!/usr/bin/env python3
"""model_access: the model's read access time against the extracted transistors at one corner.

Run by signoff as a command bench (signoff/plumram.toml, bench model_access) once a corner, in
$SIGNOFF_DIR, with $SIGNOFF_HEADER (models, .temp, vdd) and $SIGNOFF_NETLIST (the listed blocks, the
column from its extraction). Steps, each a separate simulation:

  1. sense_amp.sp   the sense amplifier alone, SAE held high, BL swept by DC: its threshold v_sa.
  2. read_path.sp   the read path as blocks: control, row decoder, replica and the two far columns
                    (bits 14 and 15, extracted) with the other 14 columns as their loads on WL,
                    SAE, PRE_N and WE (two cells, precharge, sense amp and write driver each). Two
                    reads (word 0, then the far word 15): CLK to far WL, WL to SAE, SAE to Q, and
                    the read-0 bitline's fall.
  3. model          model/plumram_model.sv with those parameters, in Icarus, through the same two
                    reads: its access time (t_clk2wl + t_replica + t_sae2q) and whether it reads
                    right (the read-0 bitline at SAE below v_sa).
  4. full_read.sp   the whole macro as transistors (plumram_core with the extracted column), the
                    same two reads; its access time is the slowest Q bit of the far-word read.

Prints the parameters, t_model_ns, t_tran_ns and error_pct = 100 |t_model - t_tran| / t_tran.
Exits non-zero when a simulation fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_macro as gm  # noqa: E402

WORD0, WORD15 = 0xAAAA, 0x5555      # complements: every Q bit moves on the far-word read
REAL = (14, 15)                     # the far columns simulated in the read-path deck
NGSPICE_TIMEOUT = 3600
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def fail(msg):
    print(f"model_access: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set (this bench runs under signoff)")
    return v


def run_ngspice(deck, work):
    path = work / deck[0]
    path.write_text(deck[1])
    log = work / (path.stem + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                           timeout=NGSPICE_TIMEOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M):
        fail(f"ngspice failed on {path.name} (exit {r.returncode}); see {log}")
    return text


def figures(text, names, where):
    out = {}
    for n in names:
        m = re.findall(rf"^{n} = (\S+)\s*$", text, re.M)
        if not m:
            fail(f"{where}: {n} was not printed")
        try:
            out[n] = float(m[-1])
        except ValueError:
            fail(f"{where}: {n} = {m[-1]} is not a number")
    return out


# ---- 1. sense amplifier threshold ----------------------------------------------------------
def sense_amp_deck(header, netlist, vdd):
    return ("sense_amp.sp", f"""* model_access: sense amplifier threshold, SAE high, BL swept by DC
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vsae sae 0 {{vdd}}
vbl bl 0 0
xsa bl sae q vdd 0 sense_amp
* Q load: a kit flop's D input and 10 fF of wire
xwq q 0 cparasitic c={gm.Q_LOAD}
.control
set num_threads=1
dc vbl 0 {vdd:g} 1m
let vh = 0.5*v(vdd)[0]
meas dc vsa when v(q)=vh rise=1
echo "v_sa = $&vsa"
rusage totalcputime
.endc
.end
""")


# ---- 2. the read path as blocks ------------------------------------------------------------
def read_path_subckt(bl_wire_f):
    """plumram_core's pins and blocks with the far two columns real and the rest as loads."""
    core = (ROOT / "cells" / "plumram_core.sp").read_text().splitlines()
    head = next(l for l in core if l.startswith(".subckt plumram_core"))
    ports = head.split()[2:]
    body = [l for l in core if l.startswith(("xslp ", "xpsw ", "xctl ", "xrow ", "xrep ", "xw"))]
    cols = {int(m.group(1)): l for l in core if (m := re.match(r"xcol(\d+) ", l))}
    lines = [f".subckt plumram_readpath {' '.join(ports)}"] + body
    for b in range(gm.BITS):
        if b in REAL:
            lines.append(cols[b])
        else:
            lines.append(cols[b].replace(f"xcol{b} ", f"xld{b} ", 1).replace(" column", " colload"))
    lines.append(".ends plumram_readpath")
    lines += [
        "* one column as a load: the cells of rows 0 and 15 (the rows read), precharge, sense amp",
        "* and write driver on a bitline with the drawn column's wire capacitance",
        ".subckt colload " + " ".join(f"WL{i}" for i in range(16)) + " "
        + " ".join(f"WAZ{i}" for i in range(16)) + " PRE_N SAE WE D Q FGND VDD VSS",
        "xc0 bl WL0 WAZ0 FGND VDD VSS wacell",
        "xc15 bl WL15 WAZ15 FGND VDD VSS wacell",
        "xpre bl PRE_N VDD precharge",
        "xsa bl SAE Q VDD VSS sense_amp",
        "xwd bl D WE VDD VSS write_driver",
        f"xwbl bl VSS cparasitic c={bl_wire_f:.3f}f",
        ".ends colload",
    ]
    return "\n".join(lines)


def bl_wire_ff(netlist):
    """The drawn column's bitline wire capacitance: every extracted capacitor on net bl."""
    text = Path(netlist).read_text()
    start = text.find(".subckt column ")
    if start < 0:
        fail("the column is not in $SIGNOFF_NETLIST")
    body = text[start:text.find(".ends", start)]
    total = 0.0
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", body, re.M):
        if "bl" in (m.group(1), m.group(2)):
            total += float(m.group(3).rstrip("F").replace("f", "e-15").replace("a", "e-18").replace("p", "e-12"))
    if total <= 0:
        fail("no extracted capacitance on the column's bitline")
    return total * 1e15


def two_reads(name, title):
    preset = [0x0F0F] * gm.WORDS
    preset[0], preset[15] = WORD0, WORD15
    b = gm.Bench(name, title, preset)
    b.idle(2)
    edges = [b.cycle("r", w) for w in (0, 15)]
    b.idle(1)
    return b, edges[1]


def bench_deck(b, header, netlist, ctl, figs, core_include, drop_ic_bits=()):
    text = b.deck("\n".join(ctl), figures=figs, reltol="1e-4")
    out = []
    for i, l in enumerate(text.splitlines()):
        if l == ".include cells/column.sp":
            # the bench's drivers are kit cells that the listed blocks may not use
            out += [f".include {header}", f".include {netlist}", f".include {STDCELL}"]
            continue
        if l == ".include cells/plumram_core.sp":
            out.append(core_include)
            continue
        m = re.match(r"\.ic v\(xcore\.xcol(\d+)\.", l)
        if m and int(m.group(1)) in drop_ic_bits:
            continue
        out.append(l)
    return "\n".join(out) + "\n"


def read_path_deck(header, netlist, work):
    b, e = two_reads("read_path", "the read path as blocks, two reads, far word 15 last")
    sub = read_path_subckt(bl_wire_ff(netlist))
    (work / "plumram_readpath.sp").write_text(sub + "\n")
    b.probes += ["xcore.wl15", "xcore.sae", "xcore.xcol15.bl"]
    ctl = ["let v90 = 0.9*v(vdd)[0]",
           f"meas tran tclk when v(clk)=vh rise=1 td={e - 1:g}n",
           f"meas tran twl when v(xcore.wl15)=vh rise=1 td={e:g}n",
           f"meas tran tsae when v(xcore.sae)=vh rise=1 td={e:g}n",
           f"meas tran tq14 when v(q14)=vh rise=1 td={e:g}n",
           f"meas tran tq15 when v(q15)=vh fall=1 td={e:g}n",
           f"meas tran tbl90 when v(xcore.xcol15.bl)=v90 fall=1 td={e:g}n",
           f"meas tran tbl50 when v(xcore.xcol15.bl)=vh fall=1 td={e:g}n",
           "meas tran vblsae find v(xcore.xcol15.bl) when v(xcore.sae)=vh rise=1 td=" + f"{e:g}n",
           "let t_clk2wl_ns = (twl - tclk)*1e9",
           "let t_replica_ns = (tsae - twl)*1e9",
           "let t_sae2q_rise_ns = (tq14 - tsae)*1e9",
           "let t_sae2q_fall_ns = (tq15 - tsae)*1e9",
           "let slew_bl = 0.4*v(vdd)[0]/((tbl50 - tbl90)*1e9)",
           "let t_bl0_ns = (tbl90 - twl)*1e9 - 0.1*v(vdd)[0]/slew_bl",
           "let v_bl_sae = vblsae"]
    figs = ("errors", "t_clk2wl_ns", "t_replica_ns", "t_sae2q_rise_ns", "t_sae2q_fall_ns", "slew_bl",
            "t_bl0_ns", "v_bl_sae")
    deck = bench_deck(b, header, netlist, ctl, figs, f".include {work / 'plumram_readpath.sp'}",
                      drop_ic_bits=[x for x in range(gm.BITS) if x not in REAL])
    deck = deck.replace(" plumram_core", " plumram_readpath")
    # the load columns' two cells hold their words' bits
    ic = []
    for bit in range(gm.BITS):
        if bit in REAL:
            continue
        for w, word in ((0, WORD0), (15, WORD15)):
            v = (word >> bit) & 1
            ic.append(f".ic v(xcore.xld{bit}.xc{w}.q)={'{vdd}' if v else '0'} "
                      f"v(xcore.xld{bit}.xc{w}.qz)={'0' if v else '{vdd}'}")
    deck = deck.replace(".control", "\n".join(ic) + "\n.control", 1)
    return ("read_path.sp", deck), figs


# ---- 4. the whole macro --------------------------------------------------------------------
def full_read_deck(header, netlist):
    b, e = two_reads("full_read", "the whole macro as transistors, two reads, far word 15 last")
    ctl = [f"meas tran tclk when v(clk)=vh rise=1 td={e - 1:g}n", "let t_tran_ns = 0"]
    for bit in range(gm.BITS):
        ctl.append(f"meas tran tq{bit} when v(q{bit})=vh cross=1 td={e:g}n")
        ctl.append(f"let d = (tq{bit} - tclk)*1e9")
        ctl.append("if d gt t_tran_ns\n  let t_tran_ns = d\nend")
    core = f".include {ROOT / 'cells' / 'plumram_core.sp'}"
    return ("full_read.sp", bench_deck(b, header, netlist, ctl, ("errors", "t_tran_ns"), core)), \
        ("errors", "t_tran_ns")


# ---- 3. the model in Icarus ----------------------------------------------------------------
def run_model(params, work):
    pfile = work / "model_params.txt"
    pfile.write_text("".join(f"{k} {v:.6g}\n" for k, v in params.items()))
    vvp = work / "model_access.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "tb_model_access.sv"),
                        str(ROOT / "model" / "plumram_model.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed: " + r.stderr.strip())
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={pfile}"], capture_output=True, text=True,
                       timeout=300)
    (work / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        fail("the model's run failed; see model.log")
    return figures(r.stdout, ("t_model_ns", "model_errors"), "model")


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))

    sa = figures(run_ngspice(sense_amp_deck(header, netlist, vdd), work), ("v_sa",), "sense_amp.sp")
    deck, names = read_path_deck(header, netlist, work)
    rp = figures(run_ngspice(deck, work), names, "read_path.sp")
    if rp["errors"] != 0:
        fail(f"the read-path deck misread {rp['errors']:g} bits")
    params = {"vdd": vdd, "temp_c": temp, "t_clk2wl_ns": rp["t_clk2wl_ns"],
              "t_replica_ns": rp["t_replica_ns"],
              "t_sae2q_ns": max(rp["t_sae2q_rise_ns"], rp["t_sae2q_fall_ns"]),
              "slew_bl": rp["slew_bl"], "t_bl0_ns": rp["t_bl0_ns"], "v_sa": sa["v_sa"]}
    md = run_model(params, work)
    deck, names = full_read_deck(header, netlist)
    fr = figures(run_ngspice(deck, work), names, "full_read.sp")

    for k, v in params.items():
        if k not in ("vdd", "temp_c"):
            print(f"{k} = {v:.6g}")
    print(f"v_bl_sae = {rp['v_bl_sae']:.6g}")
    print(f"model_errors = {md['model_errors']:g}")
    print(f"tran_errors = {fr['errors']:g}")
    print(f"t_model_ns = {md['t_model_ns']:.6g}")
    print(f"t_tran_ns = {fr['t_tran_ns']:.6g}")
    err = 100.0 * abs(md["t_model_ns"] - fr["t_tran_ns"]) / fr["t_tran_ns"]
    print(f"error_pct = {err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
