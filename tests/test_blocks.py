"""Each block bench at the typical corner, against the block's budget in the architecture.

A bench runs once (signoff sim ... --corner typ, which prints every `name = number` the deck
prints); each budget below is then one test. A budget that the design does not meet yet is
listed in signoff/pending under its own key (BENCH.FIGURE, no colon) with its reason: it stays
here as an expected failure, and passing while listed fails (the row must then go).
"""
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bench -> (figure, low, high); None is no bound. Numbers are the architecture's budgets
# (docs/blocks.md) at typ, 800 MHz unless the bench says otherwise.
BUDGETS = {
    "blk_bias": [
        ("startup_ok", 1, 1),           # the legs end within 3 % of the operating point's current
        ("rdy_up", 1, 1),               # rdy high at the end
        ("rdy_us", None, 3.0),          # up in <= 3 us
        ("ib_ua", 8.0, 12.0),           # a 10 uA leg
        ("power_mw", None, 0.2),
        ("vr_v", 0.196, 0.204),         # vdd/6 within 2%
        ("vlo_v", 0.392, 0.408),        # vdd/3
        ("vmid_v", 0.588, 0.612),       # vdd/2
        ("vhi_v", 0.784, 0.816),        # 2vdd/3
        ("vcm_v", 0.588, 0.612),        # vdd/2
    ],
    "blk_pfd": [
        ("reset_ps", 100, 250),         # reset pulse 100-250 ps
        ("up_ps_p20", 15, 25),          # linear to +-10 ps: no dead zone at 20 ps
        ("up_ps_m20", -25, -15),
        ("lkd_0", 0, 0),                # aligned: no lock error
        ("lkd_m3000", 1, 1),            # fb 3 ns early is seen (second review, case 3)
        ("lkd_en0", 0, 0),              # en low holds everything reset
        ("power_mw", None, 0.2),
    ],
    "blk_cp_int": [
        ("match_pct", None, 2.0),       # up/down match <= 2%
        ("comp_lo_v", None, 0.30),      # compliance at least 0.30 V ...
        ("comp_hi_v", 0.90, None),      # ... to vdd - 0.30 V
        ("leak_na", None, 1.0),         # leak <= 1 nA
        ("iup_ua", 7.6, 8.4),           # Ii0 = 8 uA at code 16
        ("power_mw", None, 0.1),
    ],
    "blk_cp_prop": [
        ("ip_ua", 9.5, 10.5),           # Ip0 = 10 uA at code 16
        ("fp_mhz", 7.8, None),          # fp >= 6 fc, fc about 1.3 MHz
        ("power_mw", None, 0.3),
    ],
    "blk_ring": [
        ("f_b0_lo", None, 540),         # band plan: band 0's low edge <= 540 MHz (architecture's coverage margin)
        ("f_b15_hi", 1050, None),       # band 15's high edge >= 1050 MHz (RV-2)
        ("amp_min_v", 0.05, None),      # the ring oscillates at every point it measures
        ("power_mw", None, 4.6),        # ring_core 4 mW + ring_ctrl 0.6 mW
    ],
    "blk_d2s": [
        ("duty_pct", 47.5, 52.5),       # 50 +- 2.5% (the 3-sigma budget, nominal here)
        ("power_mw", None, 3.0),
    ],
    "blk_div": [
        ("div_n12", 12, 12),
        ("div_n15", 15, 15),
        ("div_n16", 16, 16),
        ("div_n19", 19, 19),
        ("ftop_ok", 1, 1),              # divides at the top rate
        ("fmin_ok", 1, 1),              # and at 500 MHz
        ("power_mw", None, 1.5),        # presc45 1 mW + divctl 0.5 mW
    ],
}


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        tok = line.split()
        if tok and not tok[0].startswith("#") and ":" not in tok[0]:
            keys.add(tok[0])
    return keys


@lru_cache(maxsize=None)
def run_bench(bench):
    """Run the bench at typ; its figures are the `name = number` lines of the deck's log
    (signoff's one-line summary shortens long lists)."""
    out = subprocess.run(["signoff", "sim", "signoff/majclk.toml", bench, "--corner", "typ"],
                         cwd=ROOT, capture_output=True, text=True, timeout=3600)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and re.search(rf"^{bench} typ: ", text, re.M), \
        f"{bench} did not run:\n{text[-3000:]}"
    log = ROOT / "build" / "signoff" / f"majclk.sim.{bench}" / "spec" / bench / "typ" / "run.log"
    return {k: float(v) for k, v in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)}


CASES = [(b, f, lo, hi) for b, rows in BUDGETS.items() for f, lo, hi in rows]


@pytest.mark.parametrize("bench,figure,lo,hi", CASES, ids=[f"{b}.{f}" for b, f, _, _ in CASES])
def test_budget(bench, figure, lo, hi):
    key = f"{bench}.{figure}"
    vals = run_bench(bench)
    assert figure in vals, f"{bench} printed no {figure} (it printed {sorted(vals)})"
    v = vals[figure]
    ok = (lo is None or v >= lo) and (hi is None or v <= hi)
    if key in pending_keys():
        assert not ok, f"{key} = {v} meets {lo}..{hi}: remove its row from signoff/pending"
        pytest.xfail(f"{key} = {v}, budget {lo}..{hi}: listed in signoff/pending")
    assert ok, f"{key} = {v}, budget {lo}..{hi}"
