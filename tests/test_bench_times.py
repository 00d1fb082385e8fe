"""Short tests of scripts/bench_times.py: decks and command benches, finished and not."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times as bt  # noqa: E402

T = "Total elapsed time (seconds) = {}\n"


def run(folder, bench, corner, files):
    d = folder / bench / corner
    d.mkdir(parents=True)
    for name, text in files.items():
        (d / name).write_text(text)


def test_decks_and_commands(tmp_path):
    run(tmp_path, "deck", "tt", {"run.log": "Circuit: x\n" + T.format(10.5)})
    run(tmp_path, "deck", "ss_hot", {"run.log": "Circuit: x\n" + T.format(2.0)})
    run(tmp_path, "cmd", "tt", {"command.log": "x = 1\n", "a.log": "Circuit: a\n" + T.format(3),
                                "b.log": "Circuit: b\n" + T.format(4)})
    run(tmp_path, "logic", "tt", {"command.log": "failures = 0\n", "sim.log": "no spice here\n"})
    got = bt.times(tmp_path)
    assert got["deck"] == (2, 12.5, [])
    assert got["cmd"] == (1, 7.0, [])
    assert got["logic"] == (1, 0.0, [])


def test_unfinished_runs_are_listed_not_counted(tmp_path):
    run(tmp_path, "deck", "tt", {"run.log": "Circuit: x\nno end\n"})
    run(tmp_path, "cmd", "ff_hot", {"command.log": "", "a.log": "Circuit: a\n" + T.format(3),
                                    "b.log": "Circuit: b\ncrashed\n"})
    got = bt.times(tmp_path)
    assert got["deck"] == (1, 0.0, ["tt"])
    assert got["cmd"] == (1, 0.0, ["ff_hot"])
