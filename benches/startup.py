#!/usr/bin/env python3
"""startup: design review DR-3, the start from power-up to the gain windows, in transistors.

A command bench, at every corner (`signoff sim signoff/majclk.toml startup --corner slow_cold`). It
starts where a chip starts: the supply ramped from 0 V with bias_en low, as the logic holds it from
reset (benches/powerup.py). A DC operating point with bias_en low is no chip's state: there the
unbiased reference amplifier's output floats at about 0.4 V and holds ring_ctrl's reference partly
on, where after a ramp the reference and the bank's gates sit near vdd. It follows docs/calibration.md's sequence with the loop open (preset at
vmid, cp_prop in hold) at band 8 throughout:

1. rdy from the power-up state (bias alone, deck pu_rdy.sp) and the logic's schedule from it: rdy
   seen two reference edges after the first edge past it, 32 cycles, then `fast` falls
   (benches/powerup.py: t_fast); SETTLE (the register's reset value) and the search's 16 cycles,
   then the four search windows of 64 cycles (84 apart), NEAREST's two of 64, and GAIN's two
   clk4 windows of 256 (vlo's, then vhi's 20 cycles after it).
2. the power-up deck (pu.sp): bias and ring_ctrl with vbn into four copies of ring_core's tails, to
   the end of GAIN's second window; and its settled operating point (fast = 0, deck pu_set.sp).
3. the ring's frequency at the vbn levels the windows saw (start, middle, end of each) and at the
   settled vbn: ring_core alone with vbn forced (decks pu_f0.sp, pu_f.sp, as benches/bands.py's
   release passes) at GRID levels from the lowest to the highest of them, linear between, and at
   the settled vbn itself; each window's count is 64 (or 256) cycles of its mean frequency (Simpson
   over its start, middle and end).

Figures:
  rdy_us, fast_release_us          rdy and `fast`'s fall after bias_en
  pref_en_v, preff_en_v, ga_en_v   ring_ctrl's reference, its filtered side and the reference
                                   amplifier's output when bias_en rises (after the ramp)
  pref_fast_v, preff_fast_v        the same when `fast` falls; pref_set_v, preff_set_v settled
  itail_fast_pct                   the tails' current when `fast` falls against settled (%)
  itail_s1_pct .. itail_s4_pct     the same, averaged over each search window
  itail_glo_pct, itail_ghi_pct     ... and over GAIN's two windows
  f_settled_mhz                    the ring at the settled vbn
  count_settled                    the first search window's fb count settled (64 * 20 ns * f / 16)
  count_err_s1 .. count_err_s4     each search window's count against it (DR-3: within +-1)
  f_glo_pct, f_ghi_pct             the frequency over GAIN's two windows against settled (%)
  gain_drift_pct                   f_ghi_pct - f_glo_pct: the ring's own drift between the two gain
                                   windows, which the gain estimate reads as Kvi
  wall_minutes, cpu_minutes        the bench's own (benches/runtime.py)

With MAJCLK_STARTUP_PLL=1 it runs instead the whole pll deck (cells/pll.spice, the divider at
N = 16, 2 ps to 25 ps steps) through the same power-up and schedule, and counts fb's rising edges
in the first search window: count_first, count_settled (the band-curve deck of benches/loop.py),
count_err. That deck takes one to two hours a corner (its 10 us ramp at the ring's step cap).

The project's own row start_count (signoff/majclk.toml: design review DR-3's bound) reads
count_err_s1 at every corner. CPU: the default 1.1 to 1.3 minutes a corner by hand (all five
corners at once beside five model fits, 2026-12-25); budget 3 CPU-minutes a corner.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import powerup  # noqa: E402
import runtime  # noqa: E402
import spice  # noqa: E402

TREF = powerup.TREF
SETTLE = 100              # the SETTLE register's reset value (docs/calibration.md)
SEARCH_SETTLE = 16
WINDOW = 64
GAIN_WINDOW = 256
SYNC_OUT = 4              # each window's count synchronised before the next settle
BAND = 8                  # START's band, the search's first trial band (bit 3)
N = 16
TAGS = ("s1", "s2", "s3", "s4", "glo", "ghi")   # the windows read: search 1 to 4, GAIN's vlo and vhi
GRID = 6                  # ring passes from the lowest to the highest vbn the windows saw
SPAN_MIN = 2e-3           # ... at least +-2 mV about the settled vbn

VBN_CIRCUIT = """\
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
Xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core
Cl2p o2p vss 10f
Cl2n o2n vss 10f
Vvbn vbn 0 {{vb}}
""" + spice.KICK


def log(msg):
    print(f"startup: {msg}", file=sys.stderr, flush=True)


def fail(msg):
    print(f"startup: {msg}", file=sys.stderr)
    sys.exit(1)


def windows(tf):
    """{name: (start, end)} of the sequence's count windows after `fast` falls at tf."""
    out, t = {}, tf + SETTLE * TREF
    for k in range(4):
        a = t + SEARCH_SETTLE * TREF
        out[f"s{k + 1}"] = (a, a + WINDOW * TREF)
        t = a + (WINDOW + SYNC_OUT) * TREF
    for j in range(2):
        a = t + SEARCH_SETTLE * TREF
        out[f"n{j + 1}"] = (a, a + WINDOW * TREF)
        t = a + (WINDOW + SYNC_OUT) * TREF
    for tag in ("glo", "ghi"):
        a = t + SEARCH_SETTLE * TREF
        out[tag] = (a, a + GAIN_WINDOW * TREF)
        t = a + (GAIN_WINDOW + SYNC_OUT) * TREF
    return out


def main():
    if os.environ.get("MAJCLK_STARTUP_PLL"):
        import startup_pll
        startup_pll.main()
        return
    try:
        t_rdy = powerup.t_rdy(log=log)
        tf = powerup.t_fast(t_rdy)
        win = windows(tf)
        w = powerup.run("pu", BAND, tf, win["ghi"][1] + 0.1e-6, log=log)
        s = powerup.settled("pu_set", BAND, log=log)
    except spice.SpiceError as e:
        fail(str(e))
    ten = powerup.T_EN
    fig = {"rdy_us": (t_rdy - ten) * 1e6, "fast_release_us": (tf - ten) * 1e6}
    for key in ("pref", "preff", "ga"):
        fig[f"{key}_en_v"] = powerup.at(w, key, ten)
    for key in ("pref", "preff"):
        fig[f"{key}_fast_v"] = powerup.at(w, key, tf)
        fig[f"{key}_set_v"] = s[key]
    fig["itail_fast_pct"] = (powerup.at(w, "itail", tf) / s["itail"] - 1) * 100
    for tag in TAGS:
        fig[f"itail_{tag}_pct"] = (powerup.mean(w, "itail", *win[tag]) / s["itail"] - 1) * 100

    # the ring's frequency at the windows' vbn (start, middle, end) and settled: ring_core alone at
    # GRID levels from the lowest to the highest of them (piecewise linear between), each pass's
    # step and stop from estimates at the two ends
    points = {}
    for tag in TAGS:
        a, b = win[tag]
        for k, t in enumerate((a, (a + b) / 2, b)):
            points[(tag, k)] = powerup.at(w, "vbn", t)
    lo, hi = min(min(points.values()), s["vbn"]), max(max(points.values()), s["vbn"])
    if hi - lo < 2 * SPAN_MIN:
        lo, hi = s["vbn"] - SPAN_MIN, s["vbn"] + SPAN_MIN
    grid = [lo + (hi - lo) * k / (GRID - 1) for k in range(GRID)]
    try:
        est = spice.freq_deck("pu_f0", [(tag, [("vb", f"{v:.9f}")], None, {"estimate": True})
                                        for tag, v in (("lo", lo), ("hi", hi))], VBN_CIRCUIT, "vb=0.5", log=log)
        passes = [(f"g{k}", [("vb", f"{v:.9f}")], est["lo"] + (est["hi"] - est["lo"]) * k / (GRID - 1),
                   {"margin": 1.4}) for k, v in enumerate(grid)]
        passes.append(("set", [("vb", f"{s['vbn']:.9f}")], est["lo"] + (est["hi"] - est["lo"]) *
                       (s["vbn"] - lo) / (hi - lo), {"margin": 1.4}))
        freq = spice.freq_deck("pu_f", passes, VBN_CIRCUIT, "vb=0.5", log=log)
    except spice.SpiceError as e:
        fail(str(e))

    def f_of(v):
        k = min(max(int((v - lo) / (hi - lo) * (GRID - 1)), 0), GRID - 2)
        x = (v - grid[k]) / (grid[k + 1] - grid[k])
        return freq[f"g{k}"] + x * (freq[f"g{k + 1}"] - freq[f"g{k}"])

    f_set = freq["set"]
    f_ref = f_of(s["vbn"])        # the windows' counts against the same interpolation at the settled vbn
    mean_f = {tag: (f_of(points[(tag, 0)]) + 4 * f_of(points[(tag, 1)]) + f_of(points[(tag, 2)])) / 6
              for tag in TAGS}
    fig["f_settled_mhz"] = f_set / 1e6
    fig["count_settled"] = WINDOW * TREF * f_set / N
    for k in range(1, 5):
        fig[f"count_err_s{k}"] = WINDOW * TREF * (mean_f[f"s{k}"] - f_ref) / N
    fig["f_glo_pct"] = (mean_f["glo"] / f_ref - 1) * 100
    fig["f_ghi_pct"] = (mean_f["ghi"] / f_ref - 1) * 100
    fig["gain_drift_pct"] = fig["f_ghi_pct"] - fig["f_glo_pct"]
    for key, value in fig.items():
        print(f"{key} = {value:.6g}")
    runtime.report()


if __name__ == "__main__":
    main()
