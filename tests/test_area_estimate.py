"""Short tests of scripts/area_estimate.py: a known answer, and bad input that must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area_estimate as ae  # noqa: E402

LEF = """MACRO cellA
  CLASS CORE ;
  SIZE 2.0 BY 3.0 ;
END cellA
MACRO cellB
  SIZE 1.5 BY 4.0 ;
END cellB
"""


def test_known_answer():
    net = """* t
.subckt top a b
x1 y a VDD VSS cellA
x2 y b VDD VSS cellB
xs a b sub
.ends top
.subckt sub a b
xm a b VSS VSS sg13_lv_nmos w=1.38u
+ l=0.04u ng=1
.ends sub
"""
    subs = ae.subckts(net)
    got = ae.area("top", subs, ae.lef_sizes(LEF))
    # 6 + 6 + 2 x (1.38 + 0.62) x (0.04 + 0.96) = 16
    assert got == pytest.approx(16.0)


def test_mim_counts_its_plate():
    subs = ae.subckts(".subckt top a\nxc a VSS cap_cmim w=3u l=2u\nxd VSS a cap_cmim w=2u l=3u\n.ends top\n")
    # 3 x 2 + 2 x 3 = 12, whichever plate is named first
    assert ae.area("top", subs, ae.lef_sizes(LEF)) == pytest.approx(12.0)


def test_mim_without_size_fails():
    subs = ae.subckts(".subckt top a\nxc a VSS cap_cmim w=3u\n.ends top\n")
    with pytest.raises(SystemExit):
        ae.area("top", subs, ae.lef_sizes(LEF))


def test_unknown_model_fails():
    subs = ae.subckts(".subckt top a\nx1 a VDD VSS nocell\n.ends top\n")
    with pytest.raises(SystemExit):
        ae.area("top", subs, ae.lef_sizes(LEF))


def test_device_without_width_fails():
    subs = ae.subckts(".subckt top a\nxm a a VSS VSS sg13_lv_nmos l=0.13u\n.ends top\n")
    with pytest.raises(SystemExit):
        ae.area("top", subs, ae.lef_sizes(LEF))


def test_lef_without_sizes_fails():
    with pytest.raises(SystemExit):
        ae.lef_sizes("MACRO x\nEND x\n")
