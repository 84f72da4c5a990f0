#!/usr/bin/env python3
"""startup: design review DR-3, the start from enable up to the first band-search count, in transistors.

A command bench run by hand (`signoff sim signoff/majclk.toml startup --corner slow_cold`); no row
reads it. It follows docs/calibration.md's START state on the `pll` deck (cells/pll.spice) with the
loop open as the logic holds it (pfd en low, cp_prop hold high, cp_int preset to vmid, trim 16,
band 8, N = 16, the divider running):

1. rdy: the bias cell alone from en (deck rdy.sp) gives the time at which rdy rises, t_rdy.
2. the logic's schedule from it: rdy seen two reference edges later (its synchroniser), then 32
   cycles, then `fast` falls, then SETTLE cycles (the register's reset value) and the search's 16
   cycles of settling: the first search count runs over the next 64 reference cycles.
3. the pll deck from bias en, with `fast` falling at that time (deck start.sp): fb's rising edges in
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

TREF = 20e-9
SYNC = 2                  # rdy's two-flop synchroniser in the ref domain
WAIT = 32                 # START: cycles after rdy
SETTLE = 100              # the SETTLE register's reset value (docs/calibration.md)
SEARCH_SETTLE = 16
WINDOW = 64
BAND = 8                  # START's band, the search's first trial band (bit 3)
N = 16
T_EN = 20e-9              # bias en rises here, on a reference edge

RDY_DECK = """* startup: the bias cell alone from en
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten_r} {vdd})
xbias en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
* each leg into a diode as the blocks take it (the amplifiers' ib diodes: w=2u l=1u)
{legs}
.tran 1n 5u
.control
set num_threads=1
run
meas tran t_rdy when v(rdy)={half} rise=1
echo RES t_rdy $&t_rdy
.endc
.end
"""

START_DECK = """* startup: the pll from bias en, loop open as in calibration, fast released on the logic's schedule
.include {header}
.include {netlist}
.include {root}/cells/pll.spice
.options {options}
vdd vdd 0 {vdd}
vref ref 0 0
vbias_en bias_en 0 pwl(0 0 {ten} 0 {ten_r} {vdd})
vfast fast 0 pwl(0 {vdd} {tfast} {vdd} {tfast_r} 0)
ven en_pfd 0 0
vhold hold 0 {vdd}
vpreset preset 0 {vdd}
vpsel1 psel1 0 0
vpsel0 psel0 0 {vdd}
{bands}{trims}{ns}vrst rst_n 0 pwl(0 0 {ten} 0 {ten_r} {vdd})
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
    names = [f"{prefix}{k}" for k in reversed(range(width))]
    return "".join(f"v{nm} {nm} 0 {b * loop.VDD}\n" for nm, b in zip(names, loop.bits(value, width)))


def main():
    vdd = loop.VDD
    legs = "\n".join(f"xd{k} ib{k} ib{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(8))
    t_rdy = loop.run_deck("rdy", RDY_DECK.format(header=loop.HEADER, netlist=loop.NETLIST, vdd=vdd,
                                                 ten=T_EN, ten_r=T_EN + 20e-12, legs=legs,
                                                 half=vdd / 2), ["t_rdy"])["t_rdy"]
    seen = (int(t_rdy / TREF) + 1 + SYNC) * TREF          # the ref edge at which the logic sees rdy
    t_fast = seen + WAIT * TREF
    t_w0 = t_fast + (SETTLE + SEARCH_SETTLE) * TREF
    t_w1 = t_w0 + WINDOW * TREF
    wave = os.path.join(loop.RUNDIR, "start_wave.txt")
    loop.run_deck("start", START_DECK.format(
        header=loop.HEADER, netlist=loop.NETLIST, root=loop.ROOT, options=loop.OPTIONS, vdd=vdd,
        ten=T_EN, ten_r=T_EN + 20e-12, tfast=t_fast, tfast_r=t_fast + 20e-12,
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
