"""Two of the cocotb bench's tests, the sequencer and the trim, run on their own: a short check of
the RTL against the model (the whole bench is signoff's `logic` bench). The planted fault
tests/faults/reach_target_swapped.patch is aimed at it."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_and_trim(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "test_sequencer", "test_trim"],
                         cwd=ROOT, env={**__import__("os").environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=600)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text[-3000:]
    assert "tests = 2" in out.stdout, text[-3000:]
    assert "failures = 0" in out.stdout, out.stdout
