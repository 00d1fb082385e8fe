"""Post scripts of the read_snm and hold_drv benches: read the curves that the deck wrote in
$SIGNOFF_DIR and print the figures as 'name = number'. Any missing or garbled curve fails the run.

  python3 -m measure.post read_snm    prints snm_mv (the read-0 lobe) and snm_read1_mv
  python3 -m measure.post hold_drv    prints drv_v (worst lobe, worst bitline level)
"""
import os
import re
import sys
from pathlib import Path

from measure.butterfly import MeasureError, retention_voltage, snm_from_files


def read_snm(folder):
    lobe0, lobe1 = snm_from_files(folder / "snm_a.txt", folder / "snm_b.txt")
    return {"snm_mv": 1e3 * lobe0, "snm_read1_mv": 1e3 * lobe1}


HOLD = re.compile(r"hold_bl([01])_([ab])_(\d+)mv\.txt")


def hold_drv(folder):
    found = {}
    for path in folder.iterdir():
        match = HOLD.fullmatch(path.name)
        if match:
            found[(int(match[3]), match[1], match[2])] = path
    supplies = sorted({mv for mv, _, _ in found})
    if not supplies:
        raise MeasureError(f"{folder}: no hold_bl*_*_*mv.txt curves")
    margins = []
    for mv in supplies:
        worst = None
        for bl in "01":
            missing = [side for side in "ab" if (mv, bl, side) not in found]
            if missing:
                raise MeasureError(f"{folder}: supply {mv} mV, bitline {bl}: curve {' '.join(missing)} missing")
            lobe0, lobe1 = snm_from_files(found[(mv, bl, "a")], found[(mv, bl, "b")])
            smaller = min(lobe0, lobe1)
            worst = smaller if worst is None else min(worst, smaller)
        margins.append(worst)
    return {"drv_v": retention_voltage([mv / 1e3 for mv in supplies], margins)}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("read_snm", "hold_drv"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = (read_snm if argv[1] == "read_snm" else hold_drv)(Path(folder))
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
