"""The cocotb tests of tb/test_majclk.py, unchanged, on the routed gate-level netlist.

`harness` is bound to tb/harness_gl.py before tb/test_majclk.py is imported, so every test runs
as written, through the gate-level view of the registers (tb/harness_gl.py) and tb/tb_top_gl.sv.
Order: DR-5's cases first (ref stopped, runt, fb stopped, the sweep of 10^4 locked windows), then
the rest in tb/test_majclk.py's order, so that a run cut short has done DR-5's.
"""
import sys

import harness_gl

sys.modules["harness"] = harness_gl

import test_majclk as _t  # noqa: E402

DR5 = ["test_dr5_ref_stop", "test_dr5_runt", "test_dr5_fb_stop", "test_dr5_sweep"]
REST = ["test_sequencer", "test_band_search", "test_trim", "test_dr4", "test_lock_detect",
        "test_registers", "test_dr1", "test_dr2_nominal", "test_dr2_typ", "test_dr2_slow",
        "test_dr2_slow_cold", "test_dr2_fast", "test_dr2_fast_hot", "test_case3_fb_early",
        "test_case3_ring_fast", "test_case4_nearest", "test_bad_n", "test_unreachable"]
ORDER = DR5 + REST

_all = {k for k, v in vars(_t).items() if type(v).__name__ in ("Test", "TestGenerator")}
if _all != set(ORDER):
    raise RuntimeError(f"tb/test_majclk.py's tests changed: missing here {_all - set(ORDER)}, "
                       f"gone there {set(ORDER) - _all}")

for _name in ORDER:
    globals()[_name] = getattr(_t, _name)
