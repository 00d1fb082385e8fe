#!/usr/bin/env python3
"""Datasheet results from a sign-off run

    python3 scripts/collect_results.py RUN --commit COMMIT [--out doc/data]
    python3 scripts/collect_results.py --standby-temp RUN --commit COMMIT [--csv doc/standby_temp.csv]

RUN is the folder of a `signoff run` or `signoff sim` (build/signoff/plumram, or the folder given to
--out), holding spec/BENCH/RUN/run.log and post.log. The first form writes one small CSV a bench
under doc/data/; the second writes the standby currents of a temperature sweep of the standby
bench (`signoff sim ... standby --at temp=...`). Values are copied as the runs printed them
("name = number"), with the corner, supply and temperature from ngspice's title line.

A missing folder or log, a run with no title line, a wanted figure missing, printed twice or not
a finite number, a sample missing from a sequence, or a standby figure of unknown form fails (exit
1), and nothing is written."""
import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# csv file: (bench folder, log holding the figures, figures)
TABLES = {
    "read_access.csv": ("read_access", "run.log", ["t_access_ns", "t_rise_ns", "t_fall_ns"]),
    "read_snm.csv": ("read_snm", "post.log", ["snm_mv", "snm_read1_mv"]),
    "hold_drv.csv": ("hold_drv", "post.log", ["drv_v"]),
    "read_margin.csv": ("read_margin", "run.log", ["margin_mv", "bl_sae_mv", "vth_sa_mv"]),
    "active_current.csv": ("active_current", "run.log", ["i_avg_ma"]),
    "t_wake.csv": ("sleep", "run.log", ["t_wake_ns"]),
}
STANDBY = ("standby.csv", "standby")
CLOCK_CASES = ("stopped_high", "clocked", "stopped_low")

TITLE = re.compile(r"^Circuit: \* run at (\w+), ([-+0-9.eE]+) v, ([-+0-9.eE]+) c\b", re.M | re.I)
RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_temp_(?P<temp>-?[0-9.]+))?"
                      r"(?:_vdd_(?P<vdd>[0-9.]+))?(?:_sample_(?P<sample>[0-9]+))?$")
STANDBY_NAME = re.compile(r"^i_(?P<pattern>\w+?)_(?P<case>" + "|".join(CLOCK_CASES) + r")(?P<core>_core)?_na$")
# the worst over patterns and clock cases: the macro's (the row's figure), and the core's alone
STANDBY_WORST = {"i_standby_na": "total", "i_core_standby_na": "core"}


class ResultError(Exception):
    pass


def number(text, where):
    """A printed value: one finite number and nothing after it."""
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ResultError(f"{where}: '{text}' is not a finite number")
    return text


def figure(log, text, name):
    """The one value printed as 'name = number' in a log."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M)
    if not lines:
        raise ResultError(f"{log}: no '{name} = ' line")
    if len(lines) > 1:
        raise ResultError(f"{log}: '{name}' printed {len(lines)} times")
    return number(lines[0].strip(), f"{log}: {name}")


def read(path):
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    return path.read_text(errors="replace")


def runs(run_dir, bench):
    """(folder, corner, vdd, temp, sample) of each run of a bench, sorted; the title line sets
    process, supply and temperature, and must agree with the folder's name."""
    folder = Path(run_dir) / "spec" / bench
    if not folder.is_dir():
        raise ResultError(f"{folder}: missing")
    found = []
    for sub in sorted(p for p in folder.iterdir() if p.is_dir()):
        name = RUN_NAME.match(sub.name)
        if not name:
            raise ResultError(f"{sub}: run folder name not understood")
        log = sub / "run.log"
        title = TITLE.search(read(log))
        if not title:
            raise ResultError(f"{log}: no 'Circuit: * run at ...' title line")
        process, vdd, temp = title.groups()
        if not name["corner"].startswith(process.lower()):
            raise ResultError(f"{log}: run at process {process}, folder says corner {name['corner']}")
        for key, printed in (("temp", temp), ("vdd", vdd)):
            if name[key] is not None and float(name[key]) != float(printed):
                raise ResultError(f"{log}: run at {key} {printed}, folder says {name[key]}")
        sample = int(name["sample"]) if name["sample"] else None
        found.append((sub, name["corner"], vdd, temp, sample))
    if not found:
        raise ResultError(f"{folder}: no runs")
    groups = {}
    for _, corner, vdd, temp, sample in found:
        groups.setdefault((corner, vdd, temp), []).append(sample)
    for key, samples in groups.items():
        if None in samples and len(samples) > 1:
            raise ResultError(f"{folder}: {key[0]} has a nominal run and samples")
        if None not in samples and sorted(samples) != list(range(1, len(samples) + 1)):
            missing = sorted(set(range(1, max(samples) + 1)) - set(samples))
            raise ResultError(f"{folder}: {key[0]} at {key[2]} C misses samples {missing}")
    order = {"tt": 0, "ss_hot": 1, "ss_cold": 2, "ff_hot": 3, "fs_hot": 4}
    found.sort(key=lambda r: (order.get(r[1], 9), r[1], float(r[3]), float(r[2]), r[4] or 0))
    return found


def bench_table(run_dir, bench, log_name, names):
    found = runs(run_dir, bench)
    sampled = found[0][4] is not None
    header = ["corner", "vdd_v", "temp_c"] + (["sample"] if sampled else []) + names
    rows = []
    for sub, corner, vdd, temp, sample in found:
        if (sample is not None) != sampled:
            raise ResultError(f"{sub}: nominal runs and samples mixed in {bench}")
        log = sub / log_name
        text = read(log)
        rows.append([corner, vdd, temp] + ([sample] if sampled else []) + [figure(log, text, n) for n in names])
    return header, rows


def standby_table(run_dir):
    """One row per pattern, clock case and part (i_<pattern>_<case>_na for the macro, with the
    self-test where the deck has one; i_<pattern>_<case>_core_na for the core alone; pattern bist
    is the self-test's own current), and the worst (i_standby_na, i_core_standby_na)."""
    header = ["corner", "vdd_v", "temp_c", "figure", "pattern", "clock_case", "part", "i_na"]
    rows = []
    for sub, corner, vdd, temp, sample in runs(run_dir, STANDBY[1]):
        if sample is not None:
            raise ResultError(f"{sub}: the standby bench has no samples")
        log = sub / "run.log"
        text = read(log)
        names = list(dict.fromkeys(re.findall(r"^\s*(i_\w*_na)\s*=", text, re.M)))
        cases = [n for n in names if n not in STANDBY_WORST]
        if not cases:
            raise ResultError(f"{log}: no i_<pattern>_<case>_na lines")
        for name in cases:
            match = STANDBY_NAME.match(name)
            if not match:
                raise ResultError(f"{log}: '{name}' is not i_<pattern>_<{'|'.join(CLOCK_CASES)}>[_core]_na")
            part = "core" if match["core"] else "total"
            rows.append([corner, vdd, temp, name, match["pattern"], match["case"], part, figure(log, text, name)])
        for name, part in STANDBY_WORST.items():
            if name in names or name == "i_standby_na":
                rows.append([corner, vdd, temp, name, "worst", "worst", part, figure(log, text, name)])
    return header, rows


def csv_text(note, header, rows):
    out = io.StringIO()
    out.write(f"# {note}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return out.getvalue()


def note(run_dir, what, commit):
    return (f"generated by scripts/collect_results.py from {run_dir} ({what}), commit {commit}; "
            "do not edit")


def collect(run_dir, commit):
    """{csv name: text} for every table; raises ResultError on the first fault."""
    files = {}
    for name, (bench, log_name, names) in TABLES.items():
        header, rows = bench_table(run_dir, bench, log_name, names)
        files[name] = csv_text(note(run_dir, f"spec/{bench}/*/{log_name}", commit), header, rows)
    header, rows = standby_table(run_dir)
    files[STANDBY[0]] = csv_text(note(run_dir, f"spec/{STANDBY[1]}/*/run.log", commit), header, rows)
    return files


def standby_temp(run_dir, commit):
    """The standby sweep's table; it must hold at least two temperatures."""
    header, rows = standby_table(run_dir)
    temps = {r[2] for r in rows}
    if len(temps) < 2:
        raise ResultError(f"{run_dir}: standby at {len(temps)} temperature(s); a sweep needs two or more")
    what = "spec/standby/*/run.log, signoff sim standby --at temp"
    return csv_text(note(run_dir, what, commit), header, rows)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet results from a sign-off run")
    parser.add_argument("run", help="folder of the run, holding spec/")
    parser.add_argument("--commit", required=True, help="commit (and working state) the run was made on")
    parser.add_argument("--out", default=str(ROOT / "doc" / "data"), help="folder for the CSVs")
    parser.add_argument("--standby-temp", action="store_true",
                        help="RUN is a standby temperature sweep; write --csv only")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "standby_temp.csv"))
    args = parser.parse_args(argv)
    try:
        if args.standby_temp:
            files = {Path(args.csv): standby_temp(args.run, args.commit)}
        else:
            files = {Path(args.out) / name: text for name, text in collect(args.run, args.commit).items()}
    except ResultError as error:
        print(f"collect_results: {error}; nothing written", file=sys.stderr)
        return 1
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{path}: {text.count(chr(10)) - 2} rows, {len(text.encode())} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
