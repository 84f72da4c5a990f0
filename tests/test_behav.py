"""The behavioural reference loop (benches/behav_loop.sp) pulls in from 1% off and locks.

It starts with the band 1% slow and vint at vmid; locked, vint holds the 1% over Kvi
(0.6 + 0.01 * 800 MHz / 270 MHz/V = 0.6296 V) and the mean up - dn pulse width is near zero.
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_behavioural_loop_locks(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = ROOT / "benches" / "behav_loop.sp"
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    vals = dict(re.findall(r"^(sp_ps|vint_end|dvint_mv) = (\S+)$", out.stdout, re.M))
    assert set(vals) == {"sp_ps", "vint_end", "dvint_mv"}, out.stdout[-2000:]
    assert abs(float(vals["vint_end"]) - (0.6 + 0.01 * 800 / 270)) < 1e-3
    assert abs(float(vals["sp_ps"])) < 1.0          # ps: the ideal loop has no offset
    assert abs(float(vals["dvint_mv"])) < 0.1       # settled over the last 2 us
