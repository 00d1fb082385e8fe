#!/usr/bin/env python3
"""Prints each bench's ngspice time, summed over its corners and samples, from the run logs that
`signoff run` leaves (every deck ends with `rusage totalcputime`, one thread per run).

    python3 scripts/bench_times.py [build/signoff/plumram/spec]

A run whose log has no time line did not finish; it is listed as such, never counted as zero."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def times(folder):
    """{bench: (runs, ngspice seconds, unfinished runs)}. A deck's run folder has run.log; a command
    bench's has command.log and one log per ngspice run it made (an ngspice log names its circuit)."""
    found = {}
    for run in sorted(p for p in Path(folder).glob("*/*") if p.is_dir()):
        bench = run.parent.name
        runs, seconds, unfinished = found.get(bench, (0, 0.0, []))
        if (run / "run.log").is_file():
            logs = [run / "run.log"]
        elif (run / "command.log").is_file():
            logs = [p for p in run.glob("*.log") if p.name != "command.log"
                    and "Circuit:" in p.read_text(errors="replace")]
            if not logs:                      # a command with no ngspice run (Icarus, the flow)
                found[bench] = (runs + 1, seconds, unfinished)
                continue
        else:
            continue
        got = [LINE.search(p.read_text(errors="replace")) for p in logs]
        if all(got):
            found[bench] = (runs + 1, seconds + sum(float(m[1]) for m in got), unfinished)
        else:
            found[bench] = (runs + 1, seconds, unfinished + [run.name])
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/plumram/spec")
    if not folder.is_dir():
        print(f"bench times: {folder} does not exist (signoff run did not get that far)")
        return 1
    found = times(folder)
    total = 0.0
    print(f"{'bench':<16} {'runs':>5} {'ngspice s':>10}  unfinished runs")
    for bench, (runs, seconds, unfinished) in sorted(found.items()):
        total += seconds
        print(f"{bench:<16} {runs:>5} {seconds:>10.1f}  {' '.join(unfinished)}")
    print(f"{'all benches':<16} {'':>5} {total:>10.1f}  ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
