#!/usr/bin/env python3
"""bands: the oscillator's band plan at one corner, measured in transistors.

Run by signoff once per corner (bench `bands` in signoff/majclk.toml) from the repository's root,
with SIGNOFF_HEADER (corner models, .temp, .param vdd), SIGNOFF_NETLIST (bias, cp_int, ring_ctrl,
ring_core), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_TEMP set. It writes plain ngspice
decks into SIGNOFF_DIR, runs them one at a time in batch mode, and prints its figures on stdout as
`name = number`; it exits non-zero when a simulation fails or a value cannot be read.

CPU time (CI time, attempt 4: docs/attempts/ci_time.md): 8.4 to 10.4 CPU-minutes a corner before
(356ba5f's bench by hand on its cells and committed fits, 2026-12-24, build/byhand/bands_C_before),
3.0 to 4.1 after (typ 3.7, slow 3.0, slow_cold 3.6, fast 4.1, fast_hot 3.4; commits c7b6c11 and
7bfe54b, which differ in a docstring, on the same cells, build/byhand/bands_C_after), one run at a
time on a machine at load 8 to 14.5 of its 8 cores; the budget is 4 a corner. The cuts, each named
beside its setting below with what it was: the band passes read one period after 8 ns (T_MEAS_BAND,
N_PER_BAND), bands 0 and 15 take 150 steps a cycle (K_EDGE), the probe reads one period
(EST_PERIODS), the probe and band passes run without a reset and keep two vectors (SAVE), the review
passes read two periods after 12 ns (REVIEW), DR-10 reads 60 ns after the step and band 8 at 20 ns
(T_AFTER, T_B8), release_f reads 4 periods (N_PER_REL_BANDS) and the port step a shorter record at
20 ps (PORT_RECORD). Every figure moved within its tolerance at the five corners (the attempt's
table: band frequencies 0.2 %, overlap 1 point, DR-6 0.3 points of span, DR-10 0.01 points, port
t50 0.05 ns and lag 0.05 deg, tau 3 %, a 0.05, pushing 2 %, kvi 1 %), but for fast_hot's top bands'
high edges, which moved up to 0.4 % toward their settled frequencies: there the kicked ring's
start-up lasts 12 to 20 ns, and six periods from 6 ns read band 14's high edge 1.35 % above its
settled frequency, one period from 8 ns 0.95 % (records to 40 ns by hand; slow_cold's low bands
0.26 to 0.30 % before, 0.12 to 0.37 % now). The rows' margins are 25 % and more. Attempt 5: DR-6's
pass at the corner's own temperature (t125 at slow and fast_hot, tm40 at fast and slow_cold) is not
run again; mid's frequency stands for it (review below), one review pass of nine fewer at four
corners; every figure the same to its last digit (build/byhand/bands_slow_head, bands_slow_new).

1. Compliance (deck comp.sp): bias and cp_int, vint forced by a source and swept 0..vdd with the
   pump's up current on, then its dn current on (trim code 16, preset open). Each edge is the first
   point, searching outward from vmid, where either current leaves +-10 % of its value at vmid
   (linear interpolation between the 5 mV points); a current that stays within 10 % to the sweep's
   end puts the edge there.
2. Bands (decks probe.sp, bands.sp): bias (en = 1), ring_ctrl and ring_core as in the PLL: ladder
   and legs from bias, vsw on the ladder tap ring_core names, band bits and vint from ideal sources,
   vpp = vpn = vcm (proportional path at rest), a 10 fF d2s input on o2p and o2n, fast = 0 with the
   bank filter at its operating point (settled), a 0.3 ns current kick to start the ring (the deck
   pieces and the passes are benches/spice.py's ring_bench and freq_pass, shared with port.py).
   Frequency = N_PER_BAND periods of v(o2p) - v(o2n) after T_MEAS_BAND. The passes of these two
   decks set the band bits' and vint's sources with `alter` and run without a reset (the kit's
   models are not read again for each pass; the transient's operating point starts from the last
   solution: at typ the same frequencies within 0.001 %, a by-hand deck of three passes each way).
   Bands 0 and 15 run first as coarse estimates (18 ps, one period); every point's stop time, and
   its step (>= 50 a cycle), follow from an estimate that interpolates those four over the band
   code, but bands 0 and 15 take 150 steps a cycle of theirs, or the probe's 6 ps
   (spice.T_MAX_PROBE) where that is coarser (band 15 above 1.1 GHz) (see band_sweep); a point that
   then has fewer than 50 steps a cycle fails the bench. Every pass also reads the peak of v(o2p) -
   v(o2n) over its window: below AMP_MIN the kicked ring is ringing down, not oscillating, and the
   bench fails (a first cut of a swing-tracking core read plausible "frequencies" from a decaying
   kick).
3. Review runs (deck review.sp), at the band nearest 800 MHz (the midpoint of its two edges), each
   read over 2 periods after 12 ns (REVIEW; the start-up there is over by about 8 ns at typ, 10 ns
   at slow_cold and 12 ns at slow: the port decks' records): kvi from vint = vmid -+ 0.1 V; RV-11's
   supply pushing, push_mhz_mv, from vdd = corner -+ 20 mV (the bias ladder, ring_ctrl, ring_core
   and the band bits on the moved supply, vint held at vmid by its source against vss); DR-6, its
   frequency at vmid at -40 C and at 125 C (`option temp` after the pass's reset; the step and stop
   of the pass at vmid, so the pass at the corner's own temperature repeats it) against the corner's
   own temperature (the pass at the corner's own temperature is mid's: not run twice), as a share
   of its span S (the band's own span between its two compliance edges,
   f_hi - f_lo, at the corner's temperature): dr6_tm40_pct, dr6_t125_pct, and RV-9's
   dr6_drift_span_pct = |f(-40 C) - f(125 C)| / S * 100; DR-10, band 7 -> 8 at vint = vmid (fast =
   0, filter settled), the frequency T_AFTER = 60 ns after the step against band 8 from its own
   operating point, read at T_B8 = 20 ns with the same time step, after the ring's start-up (a
   reading within the start-up booked it as band-step error: band 8 read at 6 ns was 0.8 % off its
   own value 320 ns later at slow on the first cut's ring). Until attempt 4 of the CI time both were
   read 320 ns after the step. On the drawn ring the step's error still falls slowly from 10 ns
   after the step on (typ: 0.067 % at 10 ns, 0.017 % at 60 ns, 0.011 % at 320 ns), and band 8 alone
   reads its 320 ns value within 0.004 % from 8 ns on (records of both by hand at typ on the cells
   of 356ba5f, 2026-12-24): the earlier reading is the stricter one. Kv/f of every band (RV-1) from
   its two compliance edges, without more passes: kvif_bK = (f_hi - f_lo) / (comp_hi - comp_lo) /
   ((f_hi + f_lo) / 2), in 1/V.
4. Fast release (decks release_rdy.sp, release.sp, release_set.sp, release_e.sp, release_f.sp), at
   the band nearest 800 MHz and vint = vmid: bias and ring_ctrl from the power-up state, vbn into
   four copies of ring_core's tails, `fast` falling on START's schedule (benches/powerup.py); vbn
   read T_REL2 = 2 us and T_REL5 = 5 us later, and settled (the operating point with fast = 0).
   ring_core alone then runs with vbn forced to each of the three levels (N_PER_REL_BANDS periods;
   the model fit calls the same function with N_PER_REL; the two levels after the release each
   with an estimate pass first), and fast_release_pct_2us, _5us are the frequency's departures from
   the settled one in %. The frequency follows vbn alone (ring_ctrl feeds ring_core only through
   vbn).
5. Control port (RV-7; deck port.sp, benches/port.py's measure, whose docstring gives the deck, the
   settling checks and the fit): at the band nearest 800 MHz and vint = vmid, vpp - vpn stepped by
   20 mV with a 50 ps edge, the frequency period by period, normalised to its settled final value;
   here with PORT_RECORD (the edge at 60 ns as in port.py, the record to 120 ns, f1 from its last
   30 ns, a 20 ps step) instead of port.py's own (160 ns, 40 ns, 5 ps), which the port bench and
   the model fit keep.
6. DR-8 (MAJCLK_DR8 set: compliance and this alone; a design-review run done by hand): on the ring the netlist gives
   (the drawn ring's extraction), the ring_ctrl unit current that puts band 15 (high edge) on
   DR8_TOP = 1050 MHz (`dr8_iunit_top`: at or above it the top holds) and band 0 (low edge) on
   DR8_BOT = 540 MHz (`dr8_iunit_bot`: at or below it the bottom holds), by secant searches; the
   re-centred iunit lies inside [top, bot] at every corner.

Figures: low_mhz, high_mhz, overlap_pct, span_min_pct, span_max_pct, pitch_max_pct, kvif_mean,
kvif_spread_pct (max/min - 1 over the 16 bands, %), kvi_mhz_v, push_mhz_mv, dr6_tm40_pct,
dr6_t125_pct, dr6_drift_span_pct, dr10_settle_pct, fast_release_pct_2us, fast_release_pct_5us,
port_t50_ns, port_wrong_pct, port_tau_ns, port_a, port_pole_mhz, port_zero_mhz, port_lag_deg,
port_fit_rms_pct (benches/port.py defines them); for the record comp_lo_v, comp_hi_v, iup_ua,
idn_ua (at vmid), band_800, f800_mid_mhz, port_f0_mhz, port_f1_mhz, port_kvp_mhz_v, rel_vbn_*_v and
the tuning curve f_bK_lo_mhz, f_bK_hi_mhz with kvif_bK; dr8_* with MAJCLK_DR8. A band whose
frequency does not rise across the compliance range leaves overlap and pitch (shares of a span)
undefined: the bench prints the rest and exits non-zero.
"""

import math
import os
import re
import sys
import time

import port   # benches/port.py: the control-port step (RV-7)
import powerup  # benches/powerup.py: the power-up deck (the bank filter's release from the power-up state)
import runtime  # benches/runtime.py: the bench's own wall and CPU time as figures
import spice  # benches/spice.py: the deck runner, ring bench, frequency passes, compliance edges and netlist readers

# ---- what the bench reads from the cells (names as their authors wrote them) ----------------------
IUNIT = "iunit"          # ring_ctrl: the bank's unit current (DR-8 re-centring knob)
VSW_TAP = "vmid"         # ring_core's vsw: the tap cells/pll.spice wires (swing vdd/2)

# ---- measurement settings ---------------------------------------------------------------------------
# The frequency passes (benches/spice.py: freq_pass) count N_PER = 6 periods after T_MEAS = 6 ns, with an
# 6 ps step and 7 periods at 150 MHz to spare where nothing is known yet (probe settings), else a step
# of 50 a cycle and a stop time from an estimate known within a factor 1.3. The first cut's kicked ring
# was settled to 0.01 % by 5 ns (50-cycle record of band 8 at typ); the present ring_core's replica loop
# still moves it after that: band 8 at slow read 578.8 MHz at 6 ns and 574.1 MHz 325 ns later (0.8 %).
# The band edges and kvi carry that error; DR-10 reads both its points late.
T_MEAS_BAND = 8e-9       # band and review passes: the first rise counted comes after this, and this
N_PER_BAND = 1           # many periods are read (6 ns and 6 periods before attempt 4 of the CI time). The
                         # kicked ring's start-up is over by about 8 ns at typ and 12 ns at slow: from 6 ns
                         # 6 periods read 0.013 % (typ), 0.015 % (slow) and 0.022 % (slow_cold) above the
                         # settled frequency of the band nearest 800 MHz, one period from 8 ns 0.004 %,
                         # 0.022 % and 0.027 % (the port decks' records, 5 ps, 356ba5f's cells); 2 periods
                         # from 6 ns moved band points at slow by up to 0.13 % against 6 (a trial by hand)
REVIEW = {"t_meas": 12e-9, "periods": 2}   # the review passes: 2 periods after 12 ns (the start-up is
                         # over at slow's band 10, vmid; one period from 8 ns moved push_mhz_mv 5.6 % at slow)
EST_PERIODS = 1          # the probe's estimate passes read this many periods after 6 ns (2 before attempt 4)
K_EDGE = 150             # bands 0 and 15: a step of 1/(K_EDGE f_est), or spice.T_MAX_PROBE if coarser
SAVE = "v(o2p) v(o2n)"   # every ring pass keeps these two vectors alone (the same points and values)
T_STEP = 5e-9            # DR-10: band 7 -> 8 at this time
T_AFTER = 60e-9          # DR-10: frequency read this long after the step (320 ns before attempt 4) ...
T_B8 = 20e-9             # ... and band 8 from its own operating point read at this time (325 ns before)
N_PER_STEP = 4           # DR-10: periods read from there
DV_KVI = 0.1             # kvi: vint = vmid -+ this
DV_PUSH = 0.02           # supply pushing: vdd +- this, vint held at vmid against vss
SWEEP_STEP = 0.005       # compliance sweep step in volts
T_REL2, T_REL5 = 2e-6, 5e-6   # fast release: vbn read this long after `fast` falls (benches/powerup.py) ...
N_PER_REL = 12           # ... periods read at each of the three vbn levels (model/fit.py's call) ...
N_PER_REL_BANDS = 4      # ... and this bench's own (12 before attempt 4 of the CI time); the two levels after the
                         # release get an estimate pass each (deck release_e.sp) for their step and stop: a
                         # bank that START leaves unsettled puts them far from f_mid (35 % slow 5 us after the
                         # release at slow_cold with ring_ctrl's first bypass switch)
# control port (RV-7): benches/port.py's deck with the edge at 60 ns as there (where the edge falls in the
# ring's period moves the fit's tau and a: an edge at 30 ns read tau 2.66 ns and a 0.34 against 2.25 and
# 0.67 at typ), 60 ns after it (f1 from the last 30 ns) and a 20 ps step (port.py: 100 ns, 40 ns, 5 ps)
PORT_RECORD = port.Record(t_step=60e-9, t_end=120e-9, t_max=20e-12, pre=20e-9, final=30e-9)
DR8_TOP = 1050.0         # DR-8 (MAJCLK_DR8): band 15's high edge aimed at, MHz (the plan's top margin) ...
DR8_BOT = 540.0          # ... and band 0's low edge, MHz (the plan's bottom margin)


def fail(message):
    print(f"bands: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = env("SIGNOFF_DIR")
VDD = float(env("SIGNOFF_VDD"))

# ---- the cells' parameters, read from the netlist signoff gives -----------------------------------
number = spice.number


def subckt_params(name):
    """{parameter: default} of a subcircuit in the netlist (continuation lines joined)."""
    try:
        return spice.subckt_params(name, NETLIST)
    except spice.SpiceError as e:
        fail(str(e))


# ---- running ngspice --------------------------------------------------------------------------------
def ngspice(name, body):
    """Write deck NAME.sp (header, netlist, body) in the run folder, run it, return its log."""
    try:
        return spice.deck(name, body, title=f"bands: {name}", log=log)
    except spice.SpiceError as e:
        fail(str(e))


def log(msg):
    print(f"bands: {msg}", file=sys.stderr, flush=True)


# ---- the decks' texts -------------------------------------------------------------------------------
# the bias cell with en = 1; the legs a deck does not use stay open, as in cells/pll.spice
BIAS = spice.BIAS


COMP_DECK = """\
* cp_int compliance: vint forced and swept, up on then dn on; trim code 16, preset open
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{bias}\
Xcp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0 vdd vss cp_int
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vt4 trim4 0 {{vdd}}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpre preset 0 0
Vps1 psel1 0 0
Vps0 psel0 0 {{vdd}}
Vvint vint 0 {vmid}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let bandpt_vmid_v = v(vmid)
print bandpt_vmid_v
dc Vvint 0 {vdd} {step}
wrdata comp_up.txt i(Vvint)
alter Vup dc=0
alter Vupb dc={vdd}
alter Vdn dc={vdd}
alter Vdnb dc=0
dc Vvint 0 {vdd} {step}
wrdata comp_dn.txt i(Vvint)
.endc
"""

VBN_CIRCUIT = """\
* ring_core alone, vbn forced: the frequency at the vbn levels the release deck read
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{bias}\
Xring vbn {vsw} o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core
Cl2p o2p vss 10f
Cl2n o2n vss 10f
Vvbn vbn 0 {{vb}}
{kick}"""


# ---- 1. compliance ----------------------------------------------------------------------------------
def compliance():
    text = ngspice("comp", COMP_DECK.format(bias=BIAS, vmid=VDD / 2, vdd=VDD, step=SWEEP_STEP))
    vmid = spice.values(text).get("bandpt_vmid_v")
    if vmid is None:
        fail("comp.sp printed no v(vmid)")
    try:
        lo_up, hi_up, i_up = spice.compliance_edges(spice.read_sweep(os.path.join(RUN, "comp_up.txt")), vmid, +1)
        lo_dn, hi_dn, i_dn = spice.compliance_edges(spice.read_sweep(os.path.join(RUN, "comp_dn.txt")), vmid, -1)
    except spice.SpiceError as e:
        fail(str(e))
    return max(lo_up, lo_dn), min(hi_up, hi_dn), vmid, i_up, i_dn


# ---- 2. bands ---------------------------------------------------------------------------------------
# band bits: level a until T_STEP, then level b (a = b except in the DR-10 step), on the supply
BITS = {f"b{i}": f"PWL(0 {{b{i}a*(vdd+dvdd)}} {T_STEP:g} {{b{i}a*(vdd+dvdd)}} {T_STEP + 50e-12:g} {{b{i}b*(vdd+dvdd)}})"
        for i in range(4)}
PASS = {"t_meas": T_MEAS_BAND, "periods": N_PER_BAND}   # the band and review passes' reading
BAND_PARAMS = "vi=0.6 dvdd=0 " + " ".join(f"b{i}{s}=0" for s in "ab" for i in (3, 2, 1, 0))


def run_points(name, specs, ctl_params="", ring_params="", sources=False):
    """Run one ring deck of passes (spice.ring_bench: the ring as in the pll, band bits and vint from
    ideal sources, vpp = vpn = vcm, the supply at vdd + dvdd); specs: (tag, band before T_STEP, band
    after, vint, f_est, options), options as spice.freq_pass's plus dvdd (V, default 0).
    sources: the passes set the band bits' and vint's DC sources (`alter`, no reset: spice.freq_pass),
    for passes at one supply and temperature without a band step (dvdd 0, band after = band before).
    Returns {tag: frequency in MHz}; a pass without a frequency fails the bench."""
    if sources:
        passes = []
        for tag, band_a, band_b, vint, f_est, options in specs:
            if band_b != band_a or "dvdd" in options or "temp" in options:
                fail(f"run_points: pass {tag} is not one for sources")
            alters = [(f"Vb{i}", f"{VDD * ((band_a >> i) & 1):g}") for i in (3, 2, 1, 0)]
            alters.append(("Vvint", f"{vint:.6f}"))
            passes.append((tag, alters, f_est, {"save": SAVE, "sources": True} | dict(options)))
        bench = spice.ring_bench(vint="0.6", bits={f"b{i}": "0" for i in range(4)}, ctl_params=ctl_params,
                                 ring_params=ring_params)
        try:
            found = spice.freq_deck(name, passes, bench, log=log)
        except spice.SpiceError as e:
            fail(str(e))
        return {tag: f / 1e6 for tag, f in found.items()}
    passes = []
    for tag, band_a, band_b, vint, f_est, options in specs:
        options = {"save": SAVE} | dict(options)
        alters = [(f"b{i}a", (band_a >> i) & 1) for i in (3, 2, 1, 0)] + [(f"b{i}b", (band_b >> i) & 1) for i in (3, 2, 1, 0)]
        alters += [("vi", f"{vint:.6f}"), ("dvdd", f"{options.pop('dvdd', 0.0):g}")]
        passes.append((tag, alters, f_est, options))
    try:
        found = spice.freq_deck(name, passes, spice.ring_bench(vint="{vi}", bits=BITS, supply="{vdd+dvdd}",
                                                                ctl_params=ctl_params, ring_params=ring_params),
                                BAND_PARAMS, log=log)
    except spice.SpiceError as e:
        fail(str(e))
    return {tag: f / 1e6 for tag, f in found.items()}


def band_sweep(lo, hi):
    """{(band, "lo"|"hi"): MHz}. Bands 0 and 15 first as coarse estimates (spice.freq_pass's estimate
    passes: 18 ps, EST_PERIODS periods); every point's stop time and, but for bands 0 and 15, its step then
    follow from those four by linear interpolation over the bank's current, (8 + band[2:0]) times 1 or 2
    (band3 doubles the mirror ratio: ring_ctrl), not over the code: on the drawn ring the code's line put
    band 5's low edge at slow_cold more than 1.3x too high, and its pass stopped before its seventh
    rise (bands by hand, 13:15 UTC). Bands 0 and 15 take a finer step than the f_est step (50 a cycle
    within 1.3), at which they read 0.04 to 0.08 % lower at slow (band 0 low 261.88 against 262.08 MHz
    at 8 ps), 100 times the change of the other bands' points between the two runs: until attempt 4
    of the CI time the probe's fixed 6 ps (spice.T_MAX_PROBE, since the drawn ring's band 15 reached
    2.6 GHz at fast; 8 ps in the first cut), 590 steps a cycle on band 0's low edge at typ; now
    K_EDGE = 150 steps a cycle, or 6 ps where that is coarser (band 15 keeps 6 ps above 1.1 GHz).
    (The first cut ran the four probes for 7 periods at 150 MHz, 71 s of its 5.6 minutes at typ.)"""
    edges = (("lo", lo), ("hi", hi))
    probe = run_points("probe", [(f"b{k}{e}", k, k, v, None, {"estimate": True, "est_periods": EST_PERIODS})
                                 for k in (0, 15) for e, v in edges], sources=True)
    def share(k):    # the bank's current at code k between band 0's (8 units) and band 15's (30)
        return ((8 + (k & 7)) * (2 if k & 8 else 1) - 8) / 22
    def options(k, f_est):    # bands 0 and 15: K_EDGE steps a cycle, or the probe's 6 ps where that is coarser
        return PASS | ({"t_max": max(spice.T_MAX_PROBE, 1 / (K_EDGE * f_est))} if k in (0, 15) else {})
    every = []
    for k in range(16):
        for e, v in edges:
            f_est = 1e6 * (probe[f"b0{e}"] + (probe[f"b15{e}"] - probe[f"b0{e}"]) * share(k))
            every.append((f"b{k}{e}", k, k, v, f_est, options(k, f_est)))
    found = run_points("bands", every, sources=True)
    return {(k, e): found[f"b{k}{e}"] for k in range(16) for e, _ in edges}


def plan(freq):
    """overlap_pct, span_min_pct, pitch_max_pct and the spans. Overlap and pitch are shares of a span:
    where a band's frequency does not rise from the low edge to the high edge they are undefined
    (None), and the bench prints its other figures and fails."""
    spans = [freq[k, "hi"] - freq[k, "lo"] for k in range(16)]
    span_min = min(spans[k] / ((freq[k, "hi"] + freq[k, "lo"]) / 2) * 100 for k in range(16))
    if min(spans) <= 0:
        return None, span_min, None, spans
    overlap = min((freq[k, "hi"] - freq[k + 1, "lo"]) / spans[k] * 100 for k in range(15))
    # pitch: the step between adjacent bands' midpoints, as a share of the lower band's span
    pitch_max = max(((freq[k + 1, "hi"] + freq[k + 1, "lo"]) - (freq[k, "hi"] + freq[k, "lo"])) / 2 / spans[k] * 100
                    for k in range(15))
    return overlap, span_min, pitch_max, spans


# ---- 3. review runs ---------------------------------------------------------------------------------
def review(band, vmid, freq):
    """Kvi, pushing, DR-6 and DR-10 passes at the band nearest 800 MHz (and bands 7, 8): {tag: MHz}."""
    f_mid = 1e6 * (freq[band, "lo"] + freq[band, "hi"]) / 2
    f_b8 = 1e6 * (freq[8, "lo"] + freq[8, "hi"]) / 2
    late = {"t_meas": T_STEP + T_AFTER, "periods": N_PER_STEP, "margin": 1.1}   # f_est from band 8's own edges
    settled = late | {"t_meas": T_B8}
    passes = [
        ("kvm", band, band, vmid - DV_KVI, f_mid, REVIEW),
        ("kvp", band, band, vmid + DV_KVI, f_mid, REVIEW),
        ("mid", band, band, vmid, f_mid, REVIEW),
        ("step", 7, 8, vmid, f_b8, late),          # DR-10: band 7 -> 8 at T_STEP, read T_AFTER later
        ("b8", 8, 8, vmid, f_b8, settled),         # DR-10: band 8 from its operating point, with the same step,
                                                   # read at T_B8, after the ring's own start-up (read at 6 ns, vbp
                                                   # still settling, it differed by 0.8 % at slow on the first cut)
        ("pushp", band, band, vmid, f_mid, REVIEW | {"dvdd": DV_PUSH}),    # RV-11: supply pushing, vdd + 20 mV ...
        ("pushm", band, band, vmid, f_mid, REVIEW | {"dvdd": -DV_PUSH}),   # ... and - 20 mV, vint held against vss
        # DR-6: the corner's process at -40 C and at 125 C, with mid's step and stop (f_mid within a
        # factor 1.3: RV-9 saw 15 % between the two at slow), so the pass at the corner's own
        # temperature repeats mid. The first cut ran these two with probe settings (8 ps, 53 ns):
        # dr6_t125_pct at slow (125 C) read 0.18 % of the span where it is 0.
        ("tm40", band, band, vmid, f_mid, REVIEW | {"temp": -40}),
        ("t125", band, band, vmid, f_mid, REVIEW | {"temp": 125})]
    # DR-6's pass at the corner's own temperature (125 C at slow and fast_hot, -40 C at fast and
    # slow_cold) is mid's pass again (the same step, stop and circuit: `option temp` restores the
    # deck's own .temp), so mid's frequency stands for it instead of a second run of it (CI time,
    # attempt 5: dr6_t125_pct at slow read 0 to the last digit when it ran)
    temp = os.environ.get("SIGNOFF_TEMP")      # without it both passes run
    own = [tag for tag, t in (("tm40", -40.0), ("t125", 125.0)) if temp is not None and float(temp) == t]
    rev = run_points("review", [spec for spec in passes if spec[0] not in own])
    for tag in own:
        rev[tag] = rev["mid"]
    return rev



# ---- fast release ---------------------------------------------------------------------------------
def release(band, f_mid, periods=N_PER_REL):
    """The bank filter's bypass released (fast 1 -> 0) on START's schedule from the power-up state
    (benches/powerup.py: the supply ramped with bias_en low, bias_en, rdy, 32 cycles), at `band` with
    vint on the bias's vmid: vbn 2 us and 5 us after `fast` falls and settled (the operating point
    with fast = 0), then the ring's frequency at those three vbn levels. Returns (pct at 2 us, pct at
    5 us, levels), each pct the frequency's departure from the settled one in %."""
    try:
        t_fast = powerup.t_fast(powerup.t_rdy("release_rdy", log=log))
        wave = powerup.run("release", band, t_fast, t_fast + T_REL5 + 0.2e-6, log=log)
        levels = {"rel2": powerup.at(wave, "vbn", t_fast + T_REL2),
                  "rel5": powerup.at(wave, "vbn", t_fast + T_REL5),
                  "relset": powerup.settled("release_set", band, log=log)["vbn"]}
    except spice.SpiceError as e:
        fail(str(e))
    circuit = VBN_CIRCUIT.format(bias=BIAS, vsw=VSW_TAP, kick=spice.KICK)
    try:
        est = spice.freq_deck("release_e", [(key, [("vb", f"{levels[key]:.9f}")], None, {"estimate": True})
                                            for key in ("rel2", "rel5")], circuit, "vb=0.5", log=log)
        est["relset"] = f_mid
        freq = spice.freq_deck("release_f", [(key, [("vb", f"{levels[key]:.9f}")], est[key], {"periods": periods})
                                             for key in ("rel2", "rel5", "relset")], circuit, "vb=0.5", log=log)
    except spice.SpiceError as e:
        fail(str(e))
    return ((freq["rel2"] - freq["relset"]) / freq["relset"] * 100,
            (freq["rel5"] - freq["relset"]) / freq["relset"] * 100, levels)


# ---- 6. DR-8 ----------------------------------------------------------------------------------------
def dr8(lo, hi):
    """The bank's unit current that puts band 15's high edge on DR8_TOP MHz (iunit at or above it keeps
    the top) and band 0's low edge on DR8_BOT MHz (at or below it keeps the bottom), on the ring that
    the netlist gives (the drawn ring's extraction once it is drawn). Returns (iunit now, i_top, i_bot);
    a search that does not converge gives None."""
    ctl = subckt_params("ring_ctrl")
    if IUNIT not in ctl:
        fail(f"ring_ctrl has no parameter {IUNIT}: DR-8 cannot re-centre the bands")
    iunit0 = number(ctl[IUNIT])
    runs, memo = [0], {}

    def freq_at(iunit, band, vint, f_est):
        """The frequency (MHz) of one (band, vint) point at one unit current; f_est (MHz) known within 3x."""
        key = (round(iunit * 1e12), band, round(vint, 6))
        if key not in memo:
            runs[0] += 1
            memo[key] = run_points(f"dr8_{runs[0]:02d}", [("p", band, band, vint, f_est * 1e6, {"margin": 3.0})],
                                   ctl_params=f"{IUNIT}={iunit:.6g}")["p"]
        return memo[key]

    def solve(what, fun, target, x0, x1, count=8, tol=0.003):
        """Secant search in log x of fun(x) = target, at most count steps of at most 2x each; a search
        that stalls (a saturated frequency) or does not converge says what it reached and gives None."""
        u0, u1 = math.log(x0), math.log(x1)
        g0, g1 = math.log(fun(x0) / target), math.log(fun(x1) / target)
        for _ in range(count):
            if abs(g1) < tol:
                return math.exp(u1)
            if abs(g1 - g0) < 0.002:  # under 0.2 % of change for a step: saturated
                break
            u2 = u1 - g1 * (u1 - u0) / (g1 - g0)
            u2 = max(min(u2, u1 + 0.7), u1 - 0.7)   # at most 2x a step
            u0, g0 = u1, g1
            u1, g1 = u2, math.log(fun(math.exp(u2)) / target)
        if abs(g1) < tol:
            return math.exp(u1)
        print(f"bands: DR-8 {what}: {target:.1f} MHz not reached; {target * math.exp(g1):.1f} MHz at {math.exp(u1):.4g}",
              file=sys.stderr)
        return None

    # the searches start at the present unit current and 0.8 of it (the drawn ring with its load MIMs
    # sits near the first cut's plan: windows 1.9 to 5.1 uA at slow, 1.2 to 3.4 uA at fast_hot); below
    # about 0.45 of it the load's current window runs out and the kicked ring rings down at slow_cold
    x0, x1 = iunit0, 0.8 * iunit0
    i_top = solve(f"{IUNIT} for band 15", lambda i: freq_at(i, 15, hi, DR8_TOP), DR8_TOP, x0, x1)
    i_bot = solve(f"{IUNIT} for band 0", lambda i: freq_at(i, 0, lo, DR8_BOT), DR8_BOT, x0, x1)
    return iunit0, i_top, i_bot


# ---- main -------------------------------------------------------------------------------------------
def main():
    start = time.time()
    lo, hi, vmid, i_up, i_dn = compliance()
    if os.environ.get("MAJCLK_DR8"):
        # DR-8 alone: the drawn ring before re-centring may run past the band passes' fixed probe step
        iunit0, i_top, i_bot = dr8(lo, hi)
        figures = [("comp_lo_v", lo), ("comp_hi_v", hi), ("dr8_iunit_now", iunit0), ("dr8_iunit_top", i_top),
                   ("dr8_iunit_bot", i_bot)]
        report([f for f in figures if f[1] is not None])
        runtime.report()
        if undefined := [name for name, value in figures if value is None]:
            fail(f"DR-8 gave no value for {', '.join(undefined)} (see the lines above)")
        return
    freq = band_sweep(lo, hi)
    overlap, span_min, pitch_max, spans = plan(freq)
    band = min(range(16), key=lambda k: abs((freq[k, "lo"] + freq[k, "hi"]) / 2 - 800))
    rev = review(band, vmid, freq)
    rel2, rel5, levels = release(band, 1e6 * rev["mid"], N_PER_REL_BANDS)
    try:
        step = port.measure(band, vmid, 1e6 * rev["mid"], log=log, record=PORT_RECORD)
    except spice.SpiceError as e:
        fail(str(e))
    # Kv/f at each band's centre from its two compliance edges: (f_hi - f_lo) / (hi - lo) / f_centre
    kvif = [(freq[k, "hi"] - freq[k, "lo"]) / (hi - lo) / ((freq[k, "hi"] + freq[k, "lo"]) / 2) for k in range(16)]
    spans_pct = [(freq[k, "hi"] - freq[k, "lo"]) / ((freq[k, "hi"] + freq[k, "lo"]) / 2) * 100 for k in range(16)]
    figures = [
        ("comp_lo_v", lo), ("comp_hi_v", hi), ("iup_ua", i_up * 1e6), ("idn_ua", i_dn * 1e6),
        ("low_mhz", freq[0, "lo"]), ("high_mhz", freq[15, "hi"]), ("overlap_pct", overlap),
        ("span_min_pct", span_min), ("span_max_pct", max(spans_pct)), ("pitch_max_pct", pitch_max),
        ("kvif_mean", sum(kvif) / 16),
        ("kvif_spread_pct", (max(kvif) / min(kvif) - 1) * 100 if min(kvif) > 0 else None),
        ("band_800", band), ("f800_mid_mhz", rev["mid"]),
        ("kvi_mhz_v", (rev["kvp"] - rev["kvm"]) / (2 * DV_KVI)),
        ("dr6_tm40_pct", (rev["tm40"] - rev["mid"]) / spans[band] * 100 if spans[band] > 0 else None),
        ("dr6_t125_pct", (rev["t125"] - rev["mid"]) / spans[band] * 100 if spans[band] > 0 else None),
        ("dr6_drift_span_pct", abs(rev["tm40"] - rev["t125"]) / spans[band] * 100 if spans[band] > 0 else None),
        ("push_mhz_mv", (rev["pushp"] - rev["pushm"]) / (2 * DV_PUSH * 1e3)),
        ("dr10_settle_pct", abs(rev["step"] - rev["b8"]) / rev["b8"] * 100),
        ("fast_release_pct_2us", rel2), ("fast_release_pct_5us", rel5),
        ("rel_vbn_2us_v", levels["rel2"]), ("rel_vbn_5us_v", levels["rel5"]), ("rel_vbn_settled_v", levels["relset"]),
    ] + step.figures()
    for k in range(16):
        figures += [(f"f_b{k}_lo_mhz", freq[k, "lo"]), (f"f_b{k}_hi_mhz", freq[k, "hi"]), (f"kvif_b{k}", kvif[k])]
    report(figures)
    runtime.report()
    print(f"bands: {time.time() - start:.0f} s at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    if undefined := [name for name, value in figures if value is None]:
        fail(f"{', '.join(undefined)} undefined: band(s) {[k for k in range(16) if spans[k] <= 0]} do not rise "
             "with vint across the compliance range")


def report(figures):
    """Print each figure as name = number; None (undefined, see plan) is left out for main to fail on."""
    for name, value in figures:
        if value is not None and not math.isfinite(value):
            fail(f"{name} is not a number")
    for name, value in figures:
        if value is not None:
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
