# DR-3, the first band-search count short at slow and slow_cold: attempts

Finding (docs/review.md, DR-3): `benches/startup.py` runs the `pll` deck from bias en on the
logic's schedule (rdy, its two synchroniser edges, 32 cycles, `fast` falls, SETTLE 100 and 16
cycles, then the first search window of 64 reference cycles at band 8, trim 16, N 16, loop open).
The lead's runs by hand (build/lead/startup_slow, build/lead/startup_slow_cold) counted 68 fb edges
against 73.22 settled at slow (−5.22) and 72 against 79.55 at slow_cold (−7.55); the limit is ±1.

## Attempt 1: location and the proposed fix

Every deck below is a scratch deck in build/h9 (not committed), on copies of HEAD's cells
(`git show HEAD:cells/X.spice > build/h9/head_X.spice`), run with plain `ngspice -b` from
build/h9/spice (its .spiceinit is signoff's, the kit's OSDI models) with the corner headers that
signoff wrote for the lead's runs (build/h9/hdr_slow.spice, hdr_slow_cold.spice; typ, fast and
fast_hot headers made from them by hand, the kit's corner sections and the limits file's vdd and
temperature). Options as the benches: trap, reltol 2e-3, 25 ps step cap where the ring runs.

### 1. Settling, not a static difference

fb's period read edge by edge from the lead's waveforms (start_wave.txt; build/h9/fbper.py, output
fb_slow.txt and fb_slow_cold.txt; fits by build/h9/fitpll.py):

| | slow | slow_cold |
|---|---|---|
| settled (band-curve deck, vint = vdd/2) | 915.24 MHz | 994.36 MHz |
| at `fast`'s release (0.82 / 0.84 µs) | 833.5 MHz (−8.9%) | 815.2 MHz (−18.0%) |
| mean over the first window | 854.3 MHz (−6.66%) | 896.9 MHz (−9.80%) |
| slope in the window | +5.2 MHz/µs | +18.4 MHz/µs |
| fit f∞ − A·exp(−t/τ) after release | τ 11.35 µs toward 913.8 MHz | τ 5.15 µs toward 992.0 MHz |

Before the release the frequency rises fast (slow: τ ≈ 0.40 µs, from 476 MHz at 0.17 µs); at
the release that rise stops and a slow one with the bank filter's time constant takes over (case 2's
tau_bank: 11.1 µs slow, 5.2 µs slow_cold). The frequency heads for within 0.16% (slow) and 0.24%
(slow_cold) of the settled deck's. That small static part is cp_int's preset: vint sits at
0.5667 V (slow) and 0.5679 V (slow_cold) against the band-curve deck's 0.570 V (deck A below); the
band-curve deck at those vint reads 913.81 MHz (slow, −0.156%) and 993.04 MHz (slow_cold, −0.133%)
(build/h9/R_slow_basevp.sp, R_cold_basevp.sp): about −0.11 count each.

The other conditions compared (deck A, from bias en, and its operating point with fast = 0,
which is the band-curve deck's bank): vpp − vpn in hold is 0 (below 1e−12 V) against vpp = vpn = vcm;
the supply is the same ideal 1.14 V; the swing reference (ring_core's sref and nd) is flat from
0.3 µs on (deck B); vbn and vbp follow the tail current. What differs is the bank's filtered gate
preff: at the window it sits 22.0 mV (slow) and 21.8 mV (slow_cold) above pref, against +1.1 and
+0.5 mV at the operating point.

### 2. The slow node: the bank's gate reference behind one reference cell

Deck A (build/h9/mkA.py → A_TAG.sp; bias, cp_int preset to vmid, cp_prop in hold, ring_ctrl at
band 8, the ring's four tails as copies with drains at 0.3 V so nothing oscillates; 20 µs; then the
operating point with fast = 0). Ring tail current against its operating point, and the bank's gate:

| t (µs) | slow: I/I_op − 1 | pref | preff | slow_cold: I/I_op − 1 | pref | preff |
|---|---|---|---|---|---|---|
| operating point | 0 | 0.4875 | 0.4887 | 0 | 0.4304 | 0.4309 |
| 0.50 | −19.7% | 0.5368 | 0.5476 | −35.9% | 0.4964 | 0.5219 |
| 0.80 (before release) | −9.2% | 0.5119 | 0.5159 | −15.5% | 0.4627 | 0.4692 |
| just after release | −8.7% | 0.4882 | 0.5148 | −13.5% | 0.4320 | 0.4645 |
| 3.14 (window starts) | −7.2% | 0.4881 | 0.5101 | −9.0% | 0.4315 | 0.4533 |
| 4.44 (window ends) | −6.4% | 0.4880 | 0.5078 | −7.1% | 0.4312 | 0.4485 |
| 10 | −3.9% | 0.4878 | 0.5005 | −2.5% | 0.4307 | 0.4371 |
| 20 | −1.6% | 0.4876 | 0.4935 | −0.4% | 0.4304 | 0.4318 |

While `fast` = 1 the bypass joins preff to pref, so the ~27 pF of the bank's gates (57 cells of
24u/2u and the 2 pF MIM) hang on pref, which only the one reference cell drives: the degenerated
diode's 1/gm + Rs (about 17 kOhm by estimate) plus the bypass. pref and preff come down together
with a time constant of about 0.4 µs (slow; the pll deck's frequency shows the same 0.40 µs) and are
still 24 mV (slow) and 32 mV (slow_cold) high when `fast` falls 0.8 µs after en. pref, freed of the
load, reaches its value at once; preff keeps its error and loses it through the filter (11 µs, 5 µs).
The tail current's error over the window (−6.8% slow, −8.0% slow_cold, mean) matches the frequency's
(−6.7%, −9.8%). The previous stage's bank had legs of 3u/1u: about 60 µm² of gate on preff against about
2,700 µm² now (read from the two cells, not run), which would be why it met at slow.

Deck B (build/h9/mkB.py → B_TAG.sp; bias, ring_ctrl, ring_core, d2s into the serializer's load,
oscillating, vint and vpp = vpn held at deck A's values) gives clk_out's frequency period by period
(B_TAG_f.txt) and the same nodes with the ring running. On the committed cell at slow, to 10 µs
(B_slow_base.sp, 23 minutes of wall time): 837.1 MHz at 1 µs, 843.6 at 2, 849.5 at 3, 854.9 at 4,
864.4 at 6, 872.4 at 8, 878.7 MHz at 9.9 µs (−3.99%), within 0.1% of the pll deck's fb at 1 to 4 µs
(837.8, 844.2, 850.1, 855.5 MHz); fit after release τ 11.35 µs toward 913.7 MHz, as the pll deck's.
Its window: 853.71 MHz mean, −4.92 counts (the pll deck's integer count read −5.22). pref, preff,
vbn and vbp move as in deck A (vbp 0.2928 V at 3.14 µs, 0.2903 V at 4.44 µs, falling as the tail
current rises); sref 0.5477 V and nd 0.2537 V are flat from 0.3 µs on. So the small deck holds the
whole effect, and the slow node is preff.

### 3. The fix: a reference of four cells

The fast path covers the filter's resistor but not the reference's own impedance, so the fix gives
the reference more drive: four reference cells in parallel (XMpr and its Rs at m = 4), held at four
times the current by four like V/R pass devices and Rref's (XMref and XRref at m = 4). The reference
voltage is the same by construction (the same cell at the same current density); the source impedance
on pref is a quarter. Patch: build/h9/dr3_fix.patch, against HEAD's cells/ring_ctrl.spice (four
device lines take `m=4`, comments say why); the patched copy is build/h9/dr3_ring_ctrl.spice.

Candidates, deck A (ring tail current against its operating point; the window's mean is about the
value at 3.8 µs):

| variant | slow, window start / end | slow_cold, window start / end |
|---|---|---|
| committed (one cell) | −7.16 / −6.40% | −9.02 / −7.11% |
| bypass switch 4x (XMfs 8u, XMfc 4u), one cell | −4.90 / −4.37% | not run |
| 2 reference cells | −1.51 / −1.35% | −1.69 / −1.31% |
| 3 reference cells | −0.26 / −0.23% | −0.35 / −0.27% |
| **4 reference cells (proposed)** | **+0.09 / +0.08%** | **−0.04 / −0.03%** |
| 8 reference cells | +0.29 / +0.26% | +0.11 / +0.08% |
| 8 cells and bypass 2x | +0.31 / +0.27% | +0.12 / +0.09% |
| committed cell, `fast` held 1.2 µs longer (release at 2.02 / 2.04 µs) | +0.004 / +0.004% | −0.070 / −0.054% |

The bypass switch is a part of the start's time constant but not the cause. More than four cells
lands on the bypass's own error: with `fast` = 1 preff equals pref, while at the operating point it
sits above pref by the gate leakage of the bank's cells across the filter resistor (+1.1 mV slow,
+0.5 mV slow_cold, +1.5 mV typ, +1.6 mV fast, +6.6 mV fast_hot: removing XMfs, XMfc or the MIM does
not change it, deck P variants P_fast_hot_L*), so a fully settled start reads a few tenths of a
percent high and then relaxes with tau_bank (consistent with case 2's release step, which the
model fit measures from a settled start: 0.41% slow, 2.30% fast_hot).

With the ring running (deck B, four cells, 4.5 µs; build/h9/anaB.py reads clk_out):

| | slow (B_slow_k4) | slow_cold (B_cold_k4) |
|---|---|---|
| settled, band-curve deck on the patched cell (R_slow_k4, R_cold_k4) | 915.31 MHz | 994.44 MHz |
| frequency at `fast`'s release | 914.40 MHz (−0.10%) | 991.89 MHz (−0.26%) |
| mean over the window (3.14 to 4.42 / 3.16 to 4.44 µs) | 914.20 MHz (−0.12%) | 992.25 MHz (−0.22%) |
| the window's count (64 · 20 ns · f / 16) against settled | 73.14 against 73.22: **−0.09** | 79.38 against 79.56: **−0.18** |
| clk_out edges in the window / 16 | 73.12 | 79.44 |

What is left is the static part from cp_int's preset (−0.16% and −0.13%, section 1). The swing
reference (sref 0.5477 V slow, 0.4792 V slow_cold; nd 0.2537, 0.3526 V) is flat from 0.3 µs on.

Costs (deck P, build/h9/mkP.py: ring_ctrl's own supply at its operating point, band 8):
- power: ring_ctrl 1.417 → 1.467 mW at typ (+0.050 mW; 1.148 → 1.188 mW at slow), against its
  1.5 mW budget (docs/blocks.md). Three cells: 1.450 mW at typ, and −0.25 to −0.35% in the window.
- noise: the reference reaches the ring only through the 9 kHz filter; four cells carry four times
  the current on four times the area, so its own noise falls. blk_ctrl_noise was not rerun.
- area: three more reference cells (24u/2u with their rppd), three pass devices 4u/0.5u and three
  Rref's: about 5% of the bank's 57 cells. The Iref loop's ga carries four pass gates (about 64 fF
  by estimate beside Ca's 150 fF); its start in deck A at five corners and deck B at three shows no
  ringing in pref (read at 0.1 µs steps only; no loop-gain analysis was run).
- lock time: the logic's schedule is unchanged.
- the model: the release step and tau_bank that the model fit measures change with the cell; the
  modelfit bench must run again on it (not run).

The alternative of the logic's wait (START's 32 cycles after rdy made about 90, `fast` held 1.2 µs
longer) reaches the same window error without a circuit change (table above), costs 1.2 µs of lock
time at every start (the time model's 30.7 to 32.0 µs against the 40 µs row), and keeps the start
0.4 µs slow at slow: a wait of three time constants.

### 4. Other corners, the leakage offset, and what is open

Deck A at typ, fast and fast_hot (`fast` at 0.82 µs; the logic's schedule from deck A's rdy puts it
at 0.80, 0.82 and 0.78 µs), tail current over the window 3.14 to 4.44 µs:

| corner | committed cell | four cells | four cells and the leakage trial |
|---|---|---|---|
| typ | −4.21 / −3.44% | +0.33 / +0.26% | +0.24 / +0.20% |
| fast | −1.51 / −1.11% | +0.32 / +0.23% | +0.18 / +0.14% |
| fast_hot | −0.74 / −0.64% | +1.49 / +1.28% | −0.16 / −0.14% |
| slow | −7.16 / −6.40% | +0.09 / +0.08% | −0.05 / −0.05% |
| slow_cold | −9.02 / −7.11% | −0.04 / −0.03% | −0.15 / −0.12% |

The committed cell misses DR-3 at typ too by this reading (about −3.8% of the tail current; DR-3
was run at slow and slow_cold only). At fast_hot the start is quick even with one cell, and the two
errors there cancel: the patched cell reads **+1.10 counts** with the ring running (B_fh_k4.sp:
1239.73 MHz over the window 3.10 to 4.38 µs, 99.18 against 98.07 at the settled deck's 1225.92 MHz,
R_fh_k4.sp), against the limit of 1. Three cells do the same there (deck A, +1.44 / +1.24%). The
cause is the bank cells' gate leakage into preff across XMrf (6.6 mV at fast_hot, section 3; removing
the 4 keep-alive cells, 7% of the gate area, takes it to 6.17 mV, −7%), which the bypass removes
while `fast` = 1 and the filter restores with tau_bank after release (consistent with case 2's
release step, 2.30% at fast_hot in the model fit). With one cell it was hidden under the start's own error.

Leakage trial (build/h9/dr3_leak_trial.patch, the four cells and one more device): an nmos
10u/10u with its gate on preff and source, drain and bulk at vss, whose gate leakage takes current
out of preff. preff − pref at the operating point (deck P): fast_hot 6.64 → −0.60 mV, typ 1.50 →
1.26, fast 1.60 → 0.93, slow 1.14 → 1.00, slow_cold 0.46 → 0.45 mV; 20u/20u: −18.1 mV at fast_hot.
It tracks poorly (strong at ff and 125 C, weak elsewhere), and it moves band 8 at fast_hot by +1.9%
(settled deck 1225.92 → 1249.19 MHz, R_fh_nc10.sp), so the band plan and the fits would move with it.
With the ring running at fast_hot (B_fh_nc10.sp): 1246.33 MHz over the window against 1249.19,
**−0.23 counts**. At slow_cold (B_cold_nc10.sp, settled 994.496 MHz, R_cold_nc10.sp): 991.13 MHz,
79.29 against 79.56, **−0.27 counts**.
It is a trial, not proposed: a leakage that cancels another only at one corner is not a design. The
offset is the filter resistor's value times the bank's gate leakage; a lower resistor with more MIM
(same corner) would scale it down at an area cost (not tried), and the model already carries it as
the release step.
Which of these DR-3 needs at fast_hot is the lead's call; the ±1 count was asked at slow and slow_cold.

Not done: DR-3 itself (`benches/startup.py` on the whole pll deck, 73 minutes a corner) on the
patched cell; the bands, model fit, blk_ctrl_noise and loop benches on it; deck B at typ and fast;
a loop-gain check of the Iref loop with four pass gates on ga; mismatch (the four cells average four
reference devices, so the reference's own offset falls, but no sample was run).

How the figures were made (in build/h9; decks from the generators, then `cd spice && ngspice -b
../DECK.sp > ../DECK.log`, two at a time at most):
- deck A: `python3 mkA.py CORNER CELL TAG [t_fast]`, read by `python3 anaA.py TAG` (CELL
  head_ring_ctrl.spice, v_k2/k3/k4/k8/k8s2/s4/nc10.spice; v_k4.spice has dr3_ring_ctrl.spice's netlist);
- deck B: `python3 mkB.py CORNER CELL TAG T_US`, read by `python3 anaB.py TAG F_SETTLED` (B_*.ana);
- settled points: `python3 mkR.py CORNER CELL TAG` (R_*.log, `RES f_mhz`);
- power and preff − pref: `python3 mkP.py CORNER CELL TAG` (P_*.log);
- the lead's waveforms: `python3 fbper.py WAVE 1.14 > fb_CORNER.txt`, `python3 fitpll.py`;
- figure: `python3 plot.py` → dr3_start.png (frequency from bias en, pll deck and deck B; tail
  current to 20 µs, deck A).


### Outcome (the lead, on the committed cells)

The four-cell reference was merged into cells/ring_ctrl.spice together with RV-8's attempt 2 (the vbn
diode and the ring's tails at l = 1 µm), and the model fits were regenerated on those cells. The whole
`startup` bench then ran by hand on them, at low priority (`nice -n 19 signoff sim signoff/majclk.toml
startup --corner C`, beside the model fits and then the CI run):

| | slow | slow_cold |
|---|---|---|
| rdy (bias alone / in the pll) | 0.107 / 0.112 µs | 0.132 / 0.143 µs |
| `fast` released, window from | 0.80, 3.12 µs | 0.82, 3.14 µs |
| first window's count against settled | 74 against 74.46: **−0.46** | 83 against 82.66: **+0.34** |
| settled frequency at band 8 | 930.7 MHz | 1033.3 MHz |
| wall / CPU minutes | 55.7 / 34.3 | 57.9 / 36.5 |

Met at slow and slow_cold (limit ±1; before: −5.22 and −7.55). Not met at fast_hot in the scratch
deck B with the ring running (+1.10 counts, section 4), where the bank's gate leakage across the
filter resistor shifts the settled point after the release; the startup bench was not run at
fast_hot, typ or fast. Open as `DR-3.fast_hot` in signoff/pending.
