#!/usr/bin/env python3
"""Prints the README's results table from the report of a `signoff run` (report.json), one line per
row of the spec check as signoff judged it, with the commit that the run was made on.

    python3 scripts/results_table.py [build/signoff/plumram/report.json] [COMMIT]

Every figure comes from signoff's own text for the row (value, limit, corner); this script only
lays it out. A report without a spec check is an error, never an empty table."""
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def benches_of_rows():
    """Row name -> the bench that prints its figure, from the configuration and the locked limits."""
    rows = {}
    for name in ("signoff/plumram.limits.toml", "signoff/plumram.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[spec["name"]] = spec["figure"].split(".")[0]
    return rows


def table(report, commit):
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise SystemExit("results_table: the report has no spec check")
    items = checks["spec"].get("items", [])
    if not items:
        raise SystemExit("results_table: the spec check has no items")
    bench = benches_of_rows()
    lines = [f"From `signoff run signoff/plumram.toml` on commit {commit}, verdict {report.get('verdict')}; "
             "the whole-macro benches simulate the drawn column from its extraction in all 16 places, "
             "the other blocks (control, row decoder, replica) from their schematics with estimated wire "
             "loads; the block benches run on schematics (signoff prints \"met on the schematic\" while "
             "any block has no layout).",
             "",
             "| row | bench | status | figure (limit) and corners |",
             "|---|---|---|---|"]
    for item in items:
        text = str(item.get("text", "")).replace("|", "/").replace("\n", " ")
        row = str(item.get("name"))
        status = str(item.get("status"))
        if item.get("pending"):
            status += " (in signoff/pending)"
        lines.append(f"| {row} | {bench.get(row.split('/')[0], '?')} | {status} | {text} |")
    return "\n".join(lines)


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "build/signoff/plumram/report.json")
    commit = argv[2] if len(argv) > 2 else "(not given)"
    print(table(json.loads(path.read_text()), commit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
