#!/usr/bin/env python3
"""model_runs: the records too long for CI, run on the model, written to doc/model_runs.md.

    python3 model/model_runs.py            (make model-runs)
    python3 model/model_runs.py --reuse    the model part again on the transistor runs already made

Transistor runs first, each by `signoff sim` into build/model_runs/ (fresh folders):
  access_tt    model_access at tt: the read path's parameters (and the model against the macro)
  drv_tt       hold_drv at tt, 30 samples at -40, 27 and 125 C: each temperature's DRV mean, sigma
  drv_skew     hold_drv at fs and sf (signoff/crossings.toml), 30 samples at -40 and 125 C
  standby_tt   standby at tt: the macro's SLEEP current per pattern, for the periphery's share
Then the model in Icarus (model/tb_model_runs.sv with the self-test, rtl/plumram_bist.sv): all ones, all zeros,
March C- with the screen, and retention sweeps (VDD stepped down by 10 mV in SLEEP until every
bit is lost) at -40, 27 and 125 C and at the skewed processes. The standby curve per column is
model/standby_pattern.csv (make standby-pattern). Every result, a failure too, goes in the page.
"""
import csv
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model_runs"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CELLS_V = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def fail(msg):
    print(f"model_runs: {msg}", file=sys.stderr)
    sys.exit(1)


def sim_start(config, bench, name, *args, reuse=False):
    """Starts one signoff sim run (or, with reuse, takes the folder of an earlier one)."""
    out = OUT / name
    if reuse:
        if not out.is_dir():
            fail(f"--reuse: {out} does not exist")
        return None, out, " ".join(["signoff", "sim", config, bench, *args])
    cmd = [SIGNOFF, "sim", config, bench, "--out", str(out), *args]
    print("running:", " ".join(cmd), flush=True)
    log = open(OUT / f"{name}.log", "w")
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return proc, out, " ".join(["signoff", "sim", config, bench, *args])


def sim_wait(run):
    proc, out, cmd = run
    if proc is not None and proc.wait() != 0:
        print(f"model_runs: {cmd} exited with {proc.returncode} (its rows may have missed; read on)")
    return out, cmd


def printed(path, name):
    m = re.findall(rf"^{name} = (\S+)\s*$", Path(path).read_text(errors="replace"), re.M)
    if not m:
        fail(f"{path}: {name} was not printed")
    return float(m[-1])


def drv_stats(folder):
    """{(corner, temp): [drv_v per sample]} from each sample's post.log."""
    got = {}
    for log in sorted(Path(folder).glob("spec/hold_drv/*/post.log")):
        m = re.match(r"(\w+?)_temp_(-?\d+)(?:\.0)?_sample_\d+$", log.parent.name)
        if not m:
            fail(f"unparsed run folder {log.parent.name}")
        got.setdefault((m.group(1), int(m.group(2))), []).append(printed(log, "drv_v"))
    if not got:
        fail(f"no hold_drv samples in {folder}")
    return got


def model(params, mode):
    pfile = OUT / f"params_{mode}_{abs(hash(tuple(params.items())))}.txt"
    pfile.write_text("".join(f"{k} {v:.6g}\n" for k, v in params.items()))
    kit = OUT / "kit_cells.v"
    r = subprocess.run(["bash", str(ROOT / "tb/kit_cells.sh"), str(kit)], capture_output=True, text=True)
    if r.returncode:
        fail("tb/kit_cells.sh: " + r.stderr)
    vvp = OUT / "runs.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_model_runs", "-o", str(vvp),
                        str(ROOT / "model/tb_model_runs.sv"), str(ROOT / "model/plumram_model.sv"),
                        str(ROOT / "rtl/plumram_bist.sv"), str(ROOT / "rtl/plumram_bist_ctrl.sv"),
                        str(ROOT / "rtl/plumram_testmux.sv"), str(ROOT / "tb/vddt_switch_model.sv"),
                        str(kit), str(CELLS_V / "sg13g2_udp.v")],
                       capture_output=True, text=True)
    if r.returncode:
        fail("iverilog: " + r.stderr)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={pfile}", f"+mode={mode}"],
                       capture_output=True, text=True, timeout=600)
    if r.returncode:
        fail(f"model run {mode} failed: {r.stdout}{r.stderr}")
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def main():
    reuse = "--reuse" in sys.argv[1:]
    OUT.mkdir(parents=True, exist_ok=True)
    if reuse:
        at = (OUT / "commit.txt").read_text().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        at = commit + (" with uncommitted changes" if dirty else "")
        (OUT / "commit.txt").write_text(at + "\n")

    runs = [sim_start("signoff/plumram.toml", "model_access", "access_tt", "--corner", "tt", reuse=reuse),
            sim_start("signoff/plumram.toml", "hold_drv", "drv_tt", "--corner", "tt", reuse=reuse),
            sim_start("signoff/crossings.toml", "hold_drv", "drv_skew", "--corner", "fs_cold_lv,sf_cold_lv",
                      "--at", "temp=-40,125", "--samples", "30", reuse=reuse),
            sim_start("signoff/plumram.toml", "standby", "standby_tt", "--corner", "tt", reuse=reuse)]
    (acc, acc_cmd), (drv, drv_cmd), (skew, skew_cmd), (stb, stb_cmd) = [sim_wait(r) for r in runs]
    alog = acc / "spec/model_access/tt/command.log"
    if not alog.exists():
        fail(f"model_access left no log in {acc}")
    params = {k: printed(alog, k) for k in ("t_clk2wl_ns", "t_replica_ns", "t_sae2q_ns", "slew_bl",
                                            "t_bl0_ns", "v_sa")}
    access = {k: printed(alog, k) for k in ("t_model_ns", "t_tran_ns", "error_pct")}

    drvs = drv_stats(drv) | drv_stats(skew)

    slog = next(iter(sorted(stb.glob("spec/standby/*/run.log"))), None)
    if slog is None:
        fail("standby left no run.log")
    curve = {}
    with open(ROOT / "model/standby_pattern.csv") as f:
        for row in csv.DictReader(f):
            if row["corner"] == "tt":
                curve[int(row["zeros"])] = float(row["i_col_na"])
    if sorted(curve) != list(range(17)):
        fail("model/standby_pattern.csv lacks tt counts 0 to 16")
    all0 = max(printed(slog, f"i_all0_{k}_na") for k in ("stopped_high", "clocked", "stopped_low"))
    params["i_periph_na"] = all0 - 16 * curve[16]
    params.update({f"i_col_z{k}_na": v for k, v in curve.items()})

    lines = ["# plumram: model runs", "",
             f"Written by model/model_runs.py (`make model-runs`) at {at}. Every figure below names "
             "the run that made it; transistor figures are signoff sim runs, model figures are "
             "model/plumram_model.sv in Icarus with the parameters they list.", "",
             "## Parameters (tt, 1.2 V, 27 C)", "",
             f"From `{acc_cmd}` (read path as blocks, the column extracted): "
             + ", ".join(f"{k} {v:.4g}" for k, v in params.items() if not k.startswith("i_col")) + ".",
             f"The model's access time {access['t_model_ns']:.3f} ns against {access['t_tran_ns']:.3f} ns "
             f"of the whole macro as transistors in the same run: error {access['error_pct']:.2f}%.", "",
             f"Standby: i_periph_na = the macro's all-0 SLEEP current ({all0:.2f} nA, worst clock case, "
             f"`{stb_cmd}`) less 16 columns holding 16 zeros (model/standby_pattern.csv), so the model's "
             "all-zeros standby equals that run's by construction; its all-ones figure is the model's "
             "own.", ""]

    lines += ["## All ones, all zeros, March C-", "", "| run | result |", "|---|---|"]
    for mode in ("ones", "zeros"):
        r = model(params, mode)
        lines.append(f"| all {mode}: write every word, read it back | {r['errors']:g} bits wrong; "
                     f"model standby {r['i_standby_na']:.2f} nA |")
    r = model(params, "march")
    lines.append(f"| March C- and the weak-write screen (plumram_bist, WADIS = 1) | "
                 f"TDONE {r['tdone']:g} after {r['march_cycles']:g} CLK cycles, TFAIL {r['tfail']:g} |")

    lines += ["", "## Retention sweeps and DRV", "",
              "Transistor DRV of one cell (hold_drv, 30 samples each): `" + drv_cmd + "` and `"
              + skew_cmd + "`. The model draws each of its 256 cells' DRV from that mean and sigma "
              "(fixed seed), holds a checkerboard in SLEEP and steps VDD down by 10 mV until every "
              "bit is lost, then raises it to 1.2 V and reads back.", "",
              "| process, temp | DRV mean | sigma | mean + 3 sigma | model: first bit lost at | all lost at | bits wrong after |",
              "|---|---|---|---|---|---|---|"]
    for (corner, temp), vals in sorted(drvs.items(), key=lambda x: (x[0][0] != "tt", x[0])):
        mean, sd = statistics.mean(vals), statistics.stdev(vals)
        p = dict(params, drv_mean_v=mean, drv_sigma_v=sd, temp_c=temp)
        r = model(p, "retention")
        proc = {"tt": "tt", "fs_cold_lv": "fs", "sf_cold_lv": "sf"}.get(corner, corner)
        lines.append(f"| {proc}, {temp} C | {mean:.3f} V | {sd * 1000:.1f} mV | {mean + 3 * sd:.3f} V | "
                     f"{r['first_loss_v']:.2f} V | {r['all_lost_v']:.2f} V | {r['errors_after']:g} |")
    (ROOT / "doc/model_runs.md").write_text("\n".join(lines) + "\n")
    print("wrote doc/model_runs.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
