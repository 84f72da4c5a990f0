"""The loop bench script's own logic: bus order, and that it refuses to run outside signoff."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_loop_script_fails_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT,
                         env=env, capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert out.stdout == ""          # no figure printed, not even a default


def test_bus_order_is_msb_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", "d")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    assert loop.bits(16, 5) == [1, 0, 0, 0, 0]     # n = 16: n4 high
    assert loop.bits(12, 4) == [1, 1, 0, 0]
