#!/usr/bin/env python3
"""plumram crossings: each block's bench at the corner crossings, recorded in doc/crossings.md.

    python3 scripts/crossings.py [--benches "control_tt replica_tt"] [--corners "tt_hot"] [-j 3]
"""
import argparse
import concurrent.futures
import datetime
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings.toml"
DOC = ROOT / "doc/crossings.md"
OUT = ROOT / "build/crossings"
START = "<!-- crossings: results, written by scripts/crossings.py -->"
END = "<!-- crossings: end of results -->"

CORNERS = ["fs_cold_lv", "sf_cold_lv", "ff_hot_lv", "ff_cold_hv", "ss_hot_hv", "tt_cold", "tt_hot"]
# Bench: the block it judges and rough CPU-s a corner (longest start first).
BENCHES = {
    "read_snm": ("cell", 10),
    "hold_drv": ("cell", 50),
    "write1": ("cell", 60),
    "column_rw": ("column", 90),
    "decoder_tt": ("row decoder", 380),
    "control_tt": ("control", 800),
    "replica_tt": ("replica", 25),
    "read_margin": ("sense amp with replica", 35),
    "bist_power_up": ("self-test controller on VDDT", 500),
}
MISMATCH = {("read_margin", "sf_cold_lv"): 950}  # architecture Revision 2's mismatch run
CALL_TIMEOUT_S = 3 * 3600
ROW = re.compile(r"^row (\S+), (.*)$")
FIGURE = re.compile(r"^[A-Za-z_]\w* = [-+0-9.eE]+\s*$")
CPU = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def jobs(benches, corners):
    found = []
    for bench in benches:
        for corner in corners:
            cost = MISMATCH.get((bench, corner), BENCHES[bench][1])
            found.append((cost, bench, corner))
    return [(b, c) for _, b, c in sorted(found, key=lambda j: -j[0])]


def git_state():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--short", "cells", "benches"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        return "git state not read: " + (head.stderr + status.stderr).strip()
    changed = "; ".join(line.strip() for line in status.stdout.splitlines()) or "clean"
    # Uncommitted edits named by content, so two runs on different edits are told apart.
    diff = subprocess.run(["git", "diff", "HEAD", "--", "cells", "benches"], cwd=ROOT,
                          capture_output=True)
    if changed != "clean":
        changed += f" (diff sha256 {hashlib.sha256(diff.stdout).hexdigest()[:12]})"
    return f"{head.stdout.strip()}, cells and benches: {changed}"


def run(bench, corner, signoff):
    out = OUT / bench / corner
    out.parent.mkdir(parents=True, exist_ok=True)
    cmd = [signoff, "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    # read_margin: mismatch only at its crossing; read_snm and hold_drv keep their rows' samples.
    if bench == "read_margin" and (bench, corner) not in MISMATCH:
        cmd += ["--samples", "0"]
    record = {"bench": bench, "corner": corner, "command": " ".join(cmd), "git": git_state(),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    began = time.monotonic()
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, start_new_session=True)
    try:
        printed, _ = proc.communicate(timeout=CALL_TIMEOUT_S)
        rc = proc.returncode
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGTERM)  # this call's own process group only
        printed, _ = proc.communicate()
        printed += f"\ncrossings: timed out after {CALL_TIMEOUT_S} s\n"
        rc = "timeout"
    record["wall_s"] = round(time.monotonic() - began)
    record["printed"] = printed.rstrip()
    record["rc"] = rc
    # CPU: every deck ends with rusage; a run with no time line is listed, never counted as zero.
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    seconds, unfinished = 0.0, 0
    for log in logs:
        match = CPU.search(log.read_text(errors="replace"))
        if match:
            seconds += float(match[1])
        else:
            unfinished += 1
    record["cpu_s"] = round(seconds)
    record["runs"] = len(logs)
    record["runs_without_time"] = unfinished
    # signoff's summary shortens long lists: a single run's own figure and FAIL lines go in whole.
    record["figures"] = figures(logs[0]) if len(logs) == 1 else ""
    rows = [m.groups() for m in map(ROW.match, printed.splitlines()) if m]
    record["rows"] = [f"{name}: {verdict}" for name, verdict in rows]
    record["result"] = result(rc, [v for _, v in rows])
    return record


def result(rc, verdicts):
    if not verdicts:
        return f"FAILED: no row verdict printed (exit {rc})"
    if any(v.startswith("not measured") for v in verdicts):
        return f"FAILED: not measured (exit {rc})"
    if rc == 0 and all(v.startswith("met") for v in verdicts):
        return "met"
    return f"MISSED (exit {rc})"


def figures(log):
    text = log.read_text(errors="replace").splitlines()
    kept = [line.strip() for line in text if FIGURE.match(line) or line.startswith("FAIL")]
    errors = sorted({line.strip() for line in text if line.startswith("Error")})
    if errors:
        kept.append(f"{len(errors)} distinct ngspice error lines, first: {errors[0]}")
    return "\n".join(kept)


def blocks(text):
    found = {}
    for match in re.finditer(r"<!-- run (\{.*?\}) -->\n.*?<!-- end run -->\n", text, re.S):
        record = json.loads(match[1])
        found[(record["bench"], record["corner"])] = (record, match[0])
    return found


def render(record):
    head = {k: record[k] for k in ("bench", "corner", "result", "cpu_s", "wall_s", "runs",
                                   "runs_without_time", "date", "git", "rows")}
    lines = [f"<!-- run {json.dumps(head)} -->",
             f"### {record['bench']} at {record['corner']}: {record['result']}", "",
             f"`{record['command']}`, {record['date']}, exit {record['rc']}, {record['wall_s']} s wall, "
             f"{record['cpu_s']} ngspice CPU-s over {record['runs']} runs"
             + (f" ({record['runs_without_time']} with no time line)" if record["runs_without_time"] else "")
             + f"; netlists at {record['git']}.", "", "```", record["printed"], "```", ""]
    if record.get("figures"):
        lines += ["Figures and FAIL lines of its run.log:", "", "```", record["figures"], "```", ""]
    lines += ["<!-- end run -->", ""]
    return "\n".join(lines)


def table(found):
    order = {c: i for i, c in enumerate(CORNERS)}
    bench_order = {b: i for i, b in enumerate(BENCHES)}
    lines = ["| crossing | block | bench | result | rows | CPU s | wall s | run |",
             "|---|---|---|---|---|---|---|---|"]
    for (bench, corner), (record, _) in sorted(
            found.items(), key=lambda kv: (order.get(kv[0][1], 99), bench_order.get(kv[0][0], 99))):
        rows = "<br>".join(r.replace("|", "/") for r in record["rows"]) or "none printed"
        lines.append(f"| {corner} | {BENCHES.get(bench, ('?',))[0]} | {bench} | {record['result']} | "
                     f"{rows} | {record['cpu_s']} | {record['wall_s']} | {record['date']} |")
    return "\n".join(lines)


def write_doc(records):
    text = DOC.read_text() if DOC.exists() else "# plumram crossings\n\n"
    if START in text and END in text:
        before, rest = text.split(START, 1)
        region, after = rest.split(END, 1)
    else:
        before, region, after = text.rstrip() + "\n\n", "", "\n"
    found = blocks(region)
    for record in records:
        found[(record["bench"], record["corner"])] = (record, render(record))
    body = [START, "", "## Results", "", "Written by `make crossings`; each row's command, output and netlist state "
            "are in its section below.", "", table(found), "", "## What each run printed", ""]
    order = {c: i for i, c in enumerate(CORNERS)}
    for key in sorted(found, key=lambda k: (list(BENCHES).index(k[0]) if k[0] in BENCHES else 99,
                                            order.get(k[1], 99))):
        body.append(found[key][1])
    DOC.write_text(before + "\n".join(body) + END + after)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=" ".join(BENCHES))
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args(argv)
    benches, corners = args.benches.split(), args.corners.split()
    unknown = [b for b in benches if b not in BENCHES] + [c for c in corners if c not in CORNERS]
    if unknown or not benches or not corners:
        print(f"crossings: unknown or empty: {' '.join(unknown)}; benches {' '.join(BENCHES)}; "
              f"crossings {' '.join(CORNERS)}")
        return 2
    if not 1 <= args.j <= 3:
        print("crossings: -j is 1 to 3 (at most 3 ngspice runs at once)")
        return 2
    signoff = os.environ.get("SIGNOFF", "signoff")
    records = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(run, b, c, signoff) for b, c in jobs(benches, corners)]
        for future in concurrent.futures.as_completed(futures):
            record = future.result()
            records.append(record)
            print(f"{record['bench']:<12} {record['corner']:<11} {record['result']:<28} "
                  f"{record['cpu_s']:>6} CPU-s {record['wall_s']:>6} s wall", flush=True)
            write_doc([record])  # each result as it lands, so a stopped run keeps what it made
    misses = [r for r in records if r["result"] != "met"]
    print(f"crossings: {len(records) - len(misses)} of {len(records)} runs met; results in doc/crossings.md")
    for r in misses:
        print(f"  {r['bench']} at {r['corner']}: {r['result']}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
