"""The bias cell's start at every crossing of supply, temperature and passives (benches/bias_start.py).

One test a corner's transistors: typ (tt, and sf and fs at the grid's ends), slow (ss) and fast
(ff). slow_cold and fast_hot would run the same decks again (the bench sweeps temperature itself,
and each pair shares its transistors), so they are left out. A corner passes when every crossing
passes: one equilibrium, rdy up within 3 us and every leg within 3 % of the operating point after
en, after a power-down and after a supply step. A corner that does not is listed in
signoff/pending under bias_start.CORNER with its reason: it stays here as an expected failure,
and passing while listed fails (the row must then go).
"""
import re
import subprocess
from pathlib import Path

import pytest
from test_blocks import pending_keys  # the pending file's own keys (no colon)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow", "fast"]


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_start(corner):
    out = subprocess.run(["signoff", "sim", "signoff/majclk.toml", "bias_start", "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True, timeout=1800)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and re.search(rf"^bias_start {corner}: ", text, re.M), \
        f"bias_start did not run at {corner}:\n{text[-3000:]}"
    log = (ROOT / "build" / "signoff" / "majclk.sim.bias_start" / "spec" / "bias_start" / corner /
           "command.log").read_text()
    oks = dict(re.findall(r"^ok_(\w+) = ([01])\s*$", log, re.M))
    counted = re.search(r"^crossings = (\d+)\s*$", log, re.M)
    assert counted and oks and len(oks) == int(counted[1]), \
        f"bias_start at {corner} printed {len(oks)} crossings' verdicts against its count"
    failed = [tag for tag, ok in oks.items() if ok == "0"]
    why = "\n".join(re.findall(r"^fail .*$", log, re.M))
    key = f"bias_start.{corner}"
    if key in pending_keys():
        assert failed, f"{key}: every crossing passes: remove its row from signoff/pending"
        pytest.xfail(f"{key}: {len(failed)} of {len(oks)} crossings fail: listed in signoff/pending")
    assert not failed, f"{len(failed)} of {len(oks)} crossings fail at {corner}:\n{why}"
