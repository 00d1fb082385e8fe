"""model/tb_model_wake.sv: the model's SLEEP wake (Revision 3, R15) and Q through SLEEP, in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = 35          # the bench's checks; fewer printed means a case did not run


def test_model_wake(tmp_path):
    # no Icarus is a failure, not a skip: the check must run to pass
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vvp = tmp_path / "wake.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_model_wake", "-o", str(vvp),
                        str(ROOT / "model/tb_model_wake.sv"), str(ROOT / "model/plumram_model.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # the bench writes its own parameter file into its working folder
    r = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    out = r.stdout
    fails = re.findall(r"^FAIL .*$", out, re.M)
    assert not fails, "\n".join(fails)
    assert re.findall(r"^cases = (\d+)$", out, re.M) == [str(CASES)], out
    assert re.findall(r"^errors = (\d+)$", out, re.M) == ["0"], out
    assert len(re.findall(r"^PASS ", out, re.M)) == CASES, out
