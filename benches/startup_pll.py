#!/usr/bin/env python3
"""startup_pll: design review DR-3 on the whole pll deck, from power-up to the first band-search count.

benches/startup.py runs this with MAJCLK_STARTUP_PLL=1, by hand (more than 90 minutes a corner: at
typ, slow_cold and fast_hot it outlasted signoff's 90-minute time-out, and its start deck run alone
at slow_cold and fast_hot had not ended after 150 CPU-minutes, 2026-12-25). It follows
docs/calibration.md's START state on the `pll` deck (cells/pll.spice) with the loop open as the
logic holds it (pfd en low, cp_prop hold high, cp_int preset to vmid, trim 16, band 8, N = 16, the
divider running), from the power-up state of benches/powerup.py: the supply ramped from 0 V with
bias_en low, every logic input following the supply as a CMOS output does.

1. rdy: the bias cell alone from the power-up state (benches/powerup.py, deck pu_rdy.sp).
2. the logic's schedule from it (powerup.t_fast): rdy seen two reference edges later (its
   synchroniser), then 32 cycles, then `fast` falls, then SETTLE cycles (the register's reset value)
   and the search's 16 cycles of settling: the first search count runs over the next 64 reference
   cycles.
3. the pll deck from power-up, with `fast` falling at that time (deck start.sp): fb's rising edges in
   the first count window give the count the logic would read (the window's phase as it falls), and
   rdy's rise is read again in the whole deck.
4. the settled count: the same band and vint on the oscillator deck with the bank filter at its
   settled operating point (benches/loop.py's band-curve deck): 64 reference periods of fb at that
   frequency.

Figures: rdy_us (bias alone), rdy_pll_us (in the whole deck), count_first (the first search
window's fb count), count_settled (64 * 20 ns * f / 16, not rounded), count_err (their difference),
f_settled_mhz. DR-3 asks rdy before 3 us and |count_err| <= 1.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402  (the pll's control sources, the band-curve deck and the runner)
import powerup  # noqa: E402  (the power-up state and the logic's schedule)
import spice  # noqa: E402

TREF = powerup.TREF
SETTLE = 100              # the SETTLE register's reset value (docs/calibration.md)
SEARCH_SETTLE = 16
WINDOW = 64
BAND = 8                  # START's band, the search's first trial band (bit 3)
N = 16
T_EN = powerup.T_EN       # bias_en rises here, on a reference edge, after the supply's ramp

START_DECK = """* startup: the pll from bias en, loop open as in calibration, fast released on the logic's schedule
.include {header}
.include {netlist}
.include {root}/cells/pll.spice
.options {options}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 0
vuen uen 0 pwl(0 0 {ten} 0 {ten_r} 1)
vufa ufa 0 pwl(0 1 {tfast} 1 {tfast_r} 0)
bbias_en bias_en 0 v = v(vdd)*v(uen)
bfast fast 0 v = v(vdd)*v(ufa)
ben en_pfd 0 v = 0
bhold hold 0 v = v(vdd)
bpreset preset 0 v = v(vdd)
bpsel1 psel1 0 v = 0
bpsel0 psel0 0 v = v(vdd)
{bands}{trims}{ns}brst rst_n 0 v = v(vdd)*v(uen)
xpll ref clk_out clk4_out lkd rdy bias_en en_pfd hold preset psel1 psel0 band3 band2 band1
+ band0 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 rst_n fast vdd 0 pll
xload clk_out vdd 0 sload flops=0 cpin=3.7f
cclk4 clk4_out 0 20f
.save v(xpll.fb) v(rdy)
.tran 2p {tstop} 0 {tmax}
.control
set num_threads=1
run
set wr_singlescale
option numdgt=9
wrdata {wave} v(xpll.fb) v(rdy)
echo RES done 1
.endc
.end
"""


def sources(prefix, value, width):
    """The logic's outputs prefixK as B sources following the supply (1) or at 0 V."""
    names = [f"{prefix}{k}" for k in reversed(range(width))]
    return "".join(f"b{nm} {nm} 0 v = v(vdd)*{b}\n" for nm, b in zip(names, loop.bits(value, width)))


def main():
    vdd = loop.VDD
    try:
        t_rdy = powerup.t_rdy("pu_rdy")
    except spice.SpiceError as e:
        loop.fail(str(e))
    t_fast = powerup.t_fast(t_rdy)
    t_w0 = t_fast + (SETTLE + SEARCH_SETTLE) * TREF
    t_w1 = t_w0 + WINDOW * TREF
    wave = os.path.join(loop.RUNDIR, "start_wave.txt")
    loop.run_deck("start", START_DECK.format(
        header=loop.HEADER, netlist=loop.NETLIST, root=loop.ROOT, options=loop.OPTIONS, vdd=vdd,
        tramp=powerup.T_RAMP, ten=T_EN, ten_r=T_EN + powerup.T_EDGE, tfast=t_fast,
        tfast_r=t_fast + powerup.T_EDGE,
        bands=sources("band", BAND, 4), trims=sources("trim", 16, 5), ns=sources("n", N, 5),
        tstop=t_w1 + 5e-9, tmax=loop.TSTEP_MAX, wave=wave), ["done"])
    t, vfb, vrdy = loop.read_wave(wave)
    fb = loop.rising_edges(t, vfb, vdd / 2)
    rdy = loop.rising_edges(t, vrdy, vdd / 2)
    if not rdy:
        loop.fail("rdy never rose in the pll deck")
    count_first = sum(1 for e in fb if t_w0 <= e < t_w1)

    # the settled frequency: band 8 at vmid, the bank filter at its operating point
    f = loop.ring_point(BAND, vdd / 2, 3.7) * 1e6
    count_settled = WINDOW * TREF * f / N
    loop.report({"rdy_us": (t_rdy - T_EN) * 1e6, "rdy_pll_us": (rdy[0] - T_EN) * 1e6,
                 "fast_release_us": (t_fast - T_EN) * 1e6, "window_start_us": (t_w0 - T_EN) * 1e6,
                 "count_first": count_first, "count_settled": count_settled,
                 "count_err": count_first - count_settled, "f_settled_mhz": f / 1e6})


if __name__ == "__main__":
    main()
