# Design failures

Each entry: what failed, its cause, its fix. Newest last within each block. "Scratch" means a
private sweep deck outside the repository; every other figure names its bench.

## bias

- **rdy rose at 88% of the settled current, not 80%.** Cause: the rdy comparator's replica
  resistor was set to R/√0.8 from the square law, but in moderate inversion the core current
  goes as about R^−1.3 (a DC sweep of R). Fix: the replica resistor at 1.19 R; rdy now rises at
  80 to 85% of the settled leg current (scratch transients at typ, slow, fast).
- **The core started by itself at 125 C with the start-up device removed** (slow after 1.1 µs,
  fast_hot after 0.2 µs), so a missing start-up device would go unseen at the hot corners.
  Cause: the loop gain of the beta multiplier is about 4 in weak inversion, and hot leakage is
  enough to start it. Fix: a current-limited hold (an NMOS with its gate at vlo, on only while
  the start-up node is high) keeps the zero state dead without the start-up device at all five
  corners, and lets go once the start-up device has kicked the core.
- **The first hold latched the core at 1.4 to 2.9 µA** at typ, fast and slow_cold. Cause: a
  resistive hold (24 µS) gated by the analog start-up node fought the kick and settled in a
  partial state. Fix: the current-limited hold above.
- **The bias started into a second, partial-current state at ff and cold with wcs or typical
  passives** (issue 27): legs 2.9 to 3.4 µA against 7.2 to 9.0 at the operating point, rdy low,
  after en, after a power-down and after a supply step; `bias_start` at fast failed 6 of its 45
  crossings (1.26 V at −40, −20 and 0 C with wcs passives, −40 and −20 C with typical ones, 1.20 V
  at −40 C with wcs), and its sweep of forced vbn showed three equilibria at five of them. blk_bias
  missed it: it ran at the locked corners only, which pair ff with bcs passives, and counted any
  leg current over 1 µA as started. Cause: at vbn ≈ 0.28 V the sense XMsn1 could not pull stk
  below its pull-up, so the kick XMstart and the current-limited hold XMh1/XMh2 stayed on together
  and balanced. Fix: the hold is gone; the kick only adds current to the loop, so the cell has one
  equilibrium. The zero state is unstable by the loop's gain of 4 but slow to leave by leakage (39
  pA in the legs 5 µs after en at typ without XMstart, blk_bias by hand), so the kick stays needed
  and the planted fault still reads startup_ok = 0. After the fix every crossing of `bias_start`
  passes at typ, slow and fast (tests/test_bias_start.py), and blk_bias's figures at the operating
  point move by at most 0.009 % (fast_hot) at the five corners, by hand. The model fits still moved
  past the model bench's 1e-4 (gi_ratio at typ 1.1728 to 1.1752, where the bias's operating point
  did not move in six digits: the pumps' small-signal decks see the smaller circuit's own time
  steps), so all five were regenerated with `modelfit` on the repaired cell; the old cell's
  `modelfit` at typ and fast_hot reproduced the committed fits exactly. Bandwidth and phase margin
  moved by at most 0.03 % (modelfit's figures, by hand, 2026-12-25).

## d2s

- **Duty-cycle σ of 0.62% under mismatch** (scratch, 20 seeds, slow, 950 MHz). Cause: the offset
  of a 3u/0.13u input pair and 1u first inverters. Fix: the pair at 4u/0.2u and the first
  inverters at 2u: σ 0.40%.
- **The first blk_d2s run was void.** Cause: the falling crossing was counted from the wrong
  start, so one measure failed and voided the run. Fix: each fall is counted from its rise, and
  a failed crossing sets its figure to −1 rather than keeping an old value.
- **At slow_cold, clk_out runs at a third of the ring in the pll deck.** Seen in the loop bench's
  first start pass at slow_cold (the `.ci/run` of this stage: "start1: no value for f_mhz"); a
  rerun of that deck with more measures (scratch) read the ring's o2p − o2n at 783 MHz with o2p
  swinging 0.894 to 1.104 V (0.21 V), and clk_out at 262 MHz (3.82 ns a period), so fb came
  every 61 ns. Cause: the repaired ring's swing (a pmos |vgs| at the ib leg's current) is about
  0.21 V at slow_cold, and d2s's input pair and coupled inverters do not follow that at 783 MHz
  (div_sweep, with a 0.3 V input, already showed d2s failing above 1.4 GHz at slow_cold). A closer
  cause (scratch runs at slow_cold): the ib4 leg is 6.3 µA there, which starved the first
  self-biased inverter behind the single pair. Tried first: a second nmos pair alone, which still
  dropped cycles at 1.9 GHz, and removing the cross-coupled pair, which was worse. Fix: a second
  nmos pair (1:30 tail, 3.75 kΩ loads) behind the first (1:20 tail, 2.5 kΩ loads), 150 fF coupling
  and 4 µm first inverters; blk_d2s gained a small-swing run (0.15 V peak-to-peak a side around
  0.95 V at 1950 MHz). Runs by hand: blk_d2s at all five corners (20 of 20 small-swing cycles,
  duty 49.9 to 50.7%), div_sweep at slow and slow_cold exact, and the loop bench at slow_cold
  locks (static phase 54.9 ps).

## ring_core and ring_ctrl

- **The ring was dead, with the bank reference at 0.15 V.** Cause: the filter PMOS and the
  `fast` bypass NMOS had their terminals in the wrong order, so the bypass grounded the
  reference. Fix: the order corrected (found by printing node voltages).
- **blk_ring read Kvi 56 and Kvp 149 MHz/V, then stopped on a vector one short.** Cause: in
  `compose cp values … 0 -0.1 …` ngspice reads "0 -0.1" as a subtraction. Fix: `(-0.1)`.
- **Bands not monotonic and narrow with vsw = vdd/3** (534 to 1027 MHz at typ, and frequency
  rising as the current fell below the tuning range). Cause: at a fixed swing of 0.8 V the
  symmetric load carries a narrow range of current; below it the swing collapses. Fix: vsw on
  vmid (swing vdd/2), and band 0 kept above the limit by the bank's base leg.
- **A first stage ran at 3 to 5 GHz bare at 600 µA.** Cause: loads at l = 0.26 µm were too fast
  for a 0.6-of-bare wire load at the power budget. Fix: l = 0.5 µm loads.
- **No oscillation at low current.** Cause: an 8 µm input pair gave a stage gain below 1. Fix:
  a 40 µm pair in weak inversion.
- **The band plan is not met** (open: signoff/pending, `blk_ring.f_b0_lo`, `ring.kv_spread`, `majclk:spec:band_low`). Cause:
  with its swing held fixed, the symmetric load tunes only between the diode alone and the bias
  PMOS fully on, about 2:1 to 3:1 in current, and the frequency rises less than linearly with
  the current near the top; a fixed V-to-I then gives Kvi that falls about 6× from band 0 to
  band 15 (blk_ring at typ: band 0 spans 551 to 1051 MHz, band 15 1305 to 1392 MHz).

- **The fine-tune range was fixed in current, so the loop gain moved about 11× (RV-1).** Cause:
  the V-to-I tails were a fixed 8 units against a bank of 3 to 18. Fix: the pairs' output goes
  into a diode (`dsum`), and a second, unfiltered bank copies it with the main bank's leg weights
  at 1/15.4 of a unit: each band's fine current is then ±14% of its own current (DC check at typ),
  and the degeneration resistors scale as 1/iunit like Rref, so iunit still re-centres all.
  Still open (`ring.kv_spread`): Kvi/f spreads 72% (fast_hot) to 212% (slow) over the bands
  against ±15%, and the span S runs 13 to 62% of f against 15 to 25% (bands at each corner):
  the core's f(I) is steep near its lower limit and compressed near the top.
- **Band 15 topped out at 965 MHz at slow and band 0 sat at 634 MHz at slow_cold (RV-2).** Cause:
  at a fixed swing of vdd/2 the load's window sat at different currents at each corner. Fix:
  loads 24 µm (20), band3 doubling the mirror ratio (the bank runs 8 to 30 units), and the swing
  from a pmos diode carrying a copy of the ib leg, so it follows the loads' threshold: band 0's low
  edge 279 to 500 MHz and band 15's high edge 1096 to 2121 MHz over the five corners (bands).
  The cost, open (`DR-6.drift`): a band now moves with temperature by more than its span (the
  pmos |vgs| at fixed current moves with the threshold).
- **A band moved with temperature by more than its span (DR-6).** Cause: the swing followed a
  pmos |vgs| at the ib leg's current, so it moved with the threshold (bands in the CI run of the
  first repairs: the band nearest 800 MHz moved +62 / −64% of its span at −40 / 125 C, typ).
  First tries (scratch runs at typ, band 5, vmid, over −40..125 C): a temperature-flat swing (an
  ideal 0.6 V source in place of the reference) still moved the band +13 / −17%, since the ring
  runs RC-limited (o2p swings well short of vdd − sref) and its frequency follows the loads'
  overdrive, not the swing; a V/R current into a pmos diode at 0.5 µA/µm with 0.16 V of R2
  over-compensated (−9 / +11%). Fix: iref = (vdd − vsw)/R1 (R1 ≈ 75 kΩ, an OTA forcing xr = vsw)
  through a pmos diode at 1 µA/µm in series with R2 ≈ 10 kΩ, a swing falling about 0.3 mV/K:
  +1.3 / −2.0% in the scratch runs; bands (the CI run of this stage) read the band nearest 800 MHz
  +8.6 / −9.3% of its span at typ and −22% at 125 C at slow_cold, and the model bench's temperature
  ramp stays locked at typ, fast, fast_hot and slow_cold but not at slow, where the band moves
  +53.8% of its span at −40 C (open: `DR-6.drift`). The cost: band 0's low edge at
  slow_cold fell to 223 MHz, below the bands bench's probe floor of 250 MHz, so the probe failed
  on its seventh rise; the probe floor is now 150 MHz.
- **The oscillator's control port lags by about a reference cycle** (found from step_agreement's
  miss; docs/attempts/step_agreement.md). A step of vpp − vpn first moves the frequency the wrong
  way (−0.4 to −0.56 of the step for ~10 ns) and reaches half the step 21 ns (typ) to 28 ns
  (slow_cold) later (scratch oscillator decks). Cause: ring_core's replica loop (0.6 pF MIM plus
  the load gates on vbp, a 10 µA OTA, ~12 MHz) must move vbp before a tail-current change shows as
  frequency. Not fixed in this stage: no MIM and 4× the OTA current brought half the step to about
  15 ns in a scratch run but moved the bands 2.3%; the model has no such lag either.
- **Intermediate designs dropped.** A swing that scaled with the ring current sat near the
  threshold, the loop gain fell below 1, and the bench read a decaying kick as a frequency (the
  bands bench now checks the amplitude of every pass and fails a ringing-down ring). A narrow
  diode load beside a wide bias load settled at its balanced point at slow. NMOS steering
  switches stopped conducting with vbn near 0.8 V at band 15 (620 MHz at slow): PMOS switches.
- **The band step moved the shared bank reference (DR-10).** Fix: each leg is steered by a PMOS
  pair between vbn and a dummy node, which a two-stage follower holds at vbn's voltage, so no leg
  ever turns off: 0.010 to 0.095% 320 ns after a band step (bands, five corners). The follower
  first rang (±5 mV at 20 ns) with a plain 150 fF to ground between two high-impedance nodes;
  a Miller capacitor across its sink fixed it.
- **The first cut's DR-10 figure was mostly a measurement error.** Cause: the band-8 reference
  point was read 6 ns after start-up, while ring_core's replica loop was still settling (0.8% at
  slow by itself). Fix: both points are read late with the same step. The other band points are
  still read at 6 ns and may be off by up to about 0.8% (slow, band 8); the first cut's
  0.22 to 0.56% was not rerun.
- **The bypass release still moves the frequency 0.20 to 0.63%** 2 to 5 µs after `fast` falls
  (bands, `fast_release_pct_*`), though a half-size dummy switch takes back the bypass switch's
  charge and the filter is 2 pF (4 pF changed neither). Cause: gate leakage through the 10 MΩ
  filter resistor (the filtered node sits 0.47 mV from the reference at typ). Open
  (`case-2.release`): the logic waits SETTLE cycles for it.

Issue 13 (the oscillator's second cut; scratch decks outside the repository unless a bench is named):

- **The control port started the wrong way and reached half its step after 21 to 29 ns (RV-7).**
  Cause: the ring runs RC-limited, so its frequency follows vbp; at fixed vbp more tail current
  widens the swing and slows the ring, and only the replica loop (0.6 pF of MIM plus the loads'
  gates against a 10 µA OTA on the beta-multiplier leg, 6.3 µA at slow_cold) turned a current step
  into frequency. Fix: no MIM on vbp, loads at a quarter of their gate area (12u/0.26u), the OTA at
  about 42 µA from ring_core's own V/R current: t50 2.2 to 3.5 ns, no wrong-way start
  (docs/attempts/step_agreement.md, attempt 2).
- **A fast replica amplifier sized with 16 to 64 µm single fingers read t50 10 ns and 31% wrong way.**
  Cause: the kit's PSP cards are not valid for wide single fingers (a pmos 48u/0.5u with one finger
  carried 3 µA where four fingers carry 106 µA at the same bias). Fix: fingers of 8 µm or less in
  every device of ring_core.
- **Input pairs of 20 µm stopped the ring at slow, band 15, at the compliance floor** (10 mV peak).
  Cause: too little stage gain at the lowest tail overdrive. Fix: 32 µm pairs (234 mV there).
- **With the lighter ring, fast's band 15 outran the bands bench's 8 ps probe step (2515 MHz) and
  fast_hot's band 0 sat at 553 MHz** (iunit 3.6 µA, the previous ring_ctrl). Fix: ring_core's swing
  level, set by the swing reference's pmos width (below), puts fast_hot's band 0 at 540 MHz with
  iunit unchanged (scratch runs; the bands bench in the CI run gives the figures).
- **The band nearest 800 MHz drifted 54% of its span at slow over −40 to 125 C (RV-9).** Cause: the
  swing reference (a pmos |vgs| at a V/R current plus R2) was sized at typ; a |vgs| at a V/R current
  falls by the same amount at ss, tt and ff, while the RC-limited ring needs about 50 mV of swing
  fall at ff, 63 at tt and 69 to 77 at ss to hold a band. Fix: a |vgs| multiplier (pmos 7u/1u, Ra
  and Rb of rppd, gain 1.26) spreads the swing level across process so each corner sits on the slope
  it needs.
- **The swing reference's first re-sizing (10u, Rb 84u) over-corrected on the final pair of cells**
  (fast_hot +18% of a span, band 0 at 618 MHz). Cause: it was tuned on the earlier stage sizes; the
  lighter stage at ff needs less fall and a larger swing. Fix: 7u with Rb 74u, tuned on the cells
  that landed.
- **ring_ctrl's tail-current noise was 33× its budget (RV-8).** Cause: ~150 µA mirrored 1:10.5 into
  the ring through undegenerated legs, and the V-to-I pairs' tail noise landing whole on one side.
  Fix (in part): ratio 1.39, degenerated bank cells, differential V-to-I outputs, standing current
  from the filtered bank: 3.48e−15 /Hz at 1 MHz at slow against 8e−16, still 4.3× over; the ring's
  own tails and their matched diode are flicker-bound at 1.9e−15 (docs/attempts/ring_ctrl_noise.md).
- **The degenerated bank's pmos triode filter turned off at slow_cold** (the filtered reference sat
  38 mV off). Cause: degeneration lowered the reference by 0.14 V, out of the gate-at-vss pmos's
  triode range. Fix: an nmos triode with its gate at vdd.
- **Gate leakage of about 25 pF of leg gates through the 10 MΩ filter moved the reference by 11 mV at
  125 C** (bank −4.5%). Fix: about 0.6 MΩ (nmos, l = 10 µm); the filter's pole stays near 9 kHz.
- **A vbn diode with 3 µm fingers read the ring current 4 to 9% low.** Cause: the plan rests on the
  first cut's narrow 1.52 µm finger, whose model differs from wide fingers. Fix: 1.44 µm fingers.
- **The differential V-to-I output gave 78% of the previous vint slope.** Cause: the old
  single-ended side gained from its tail going into triode at low vint. Fix: the copy gain refitted.
- **2.3 kΩ under the output sink put it in triode at band 15, vint 0.3 V (fine current 4.5% high).**
  Fix: 1 kΩ.
- **Fine mirrors at l = 1 µm put ring_ctrl's share of the port at 2.8 ns.** Fix: l = 0.5 µm, at 10%
  more noise.
- **A wide dummy-node sink leaked 22 µA at 125 C and left dmy 80 mV under vbn** (band step 0.135% at
  slow). Fix: a 4-cell keep-alive, a 2 µm follower pair and a 12 µm sink (0.079%).
- **The noise deck's .noise did not converge at slow after an op.** Fix: .noise runs first.
- **A longer vbn diode (l = 1 µm, against the tails' 0.5 µm) changed the ring current by −22 to −39%.**
  Fix: none in ring_ctrl alone; the diode and the tails must be like for like (open, RV-8).
- **The V-to-I pairs' tail noise did not cancel in the differential output, as attempt 1 of RV-8
  assumed.** Cause: with a tail on each side and Rd (9.5 kΩ) between the sources, the input device's
  1/gm takes most of a tail's noise into its own side (|H| 4.8 into the ring's tails against the
  vbn diode's 5.0, at slow, 1 MHz). Fix: none yet; the comment now says so (a single tail with Rd
  split needs headroom that low vint does not leave).
- **blk_ctrl_noise held the tails' drains at 0.35 V**, while the ring's tail node sits at 0.50 V at
  that lock point (slow): the bench read the ring current 4.5% low and its noise about 4% low.
  Fix: 0.50 V, measured in a transient of the oscillator.
- **The first band-search count read 5 to 8 low at slow and slow_cold (DR-3).** Cause: while `fast`
  is high the bypass joins the bank's filtered gate to its reference, so about 27 pF of bank gates
  hang on a node that one reference cell drives (τ ≈ 0.4 µs); 0.8 µs after enable it is still
  24 to 32 mV high, and after the release that error leaves only through the 9 kHz filter (tau_bank
  5 to 11 µs). The previous stage's bank had about 60 µm² of gate on that node, this one about
  2,700 µm². Fix: see DR-3 in docs/review.md.
- **From power-up the bank's gates were still far from the reference when `fast` fell** (issue 28).
  The startup bench and the model's release had started from ngspice's DC operating point with
  bias_en low, where the unbiased reference amplifier floats at about 0.4 V and holds the reference
  partly on. After a supply ramp the reference and the ~27 pF of bank gates sit near vdd instead.
  The 2 µm bypass switch then carried the gates down in saturation (about 27 µA at slow_cold): 0.84 µs
  after bias_en, preff was 0.568 V against pref's 0.495 V (0.453 V settled). The first search count
  read −25.3 at slow_cold and −8.3 at typ (startup from power-up, by hand, 2026-12-25 11:31 UTC), and
  the model fit's own calibration ended in ERROR at slow_cold. Fix: the bypass at 16 µm (its dummy
  8 µm). The count now reads −0.13 to +0.23, and +0.96 at fast_hot, where the leakage step remains
  (startup in the run at 61d64e6).
  Both benches start from the supply's ramp, and start_count judges the count at every corner.

## presc45 and divctl

- **A three-flop divide-by-4/5 could not be built from these inverting TSPC flops with merged
  gates alone.** Cause: each flop inverts, and a gate merged into a flop's first stage cannot
  invert its inputs (an exhaustive search of the gate choices found none). Fix: one static
  inverter (bn) on b feeds the first flop's merged gate.
- **The first blk_div bench took over 20 minutes and 1 GB for one pass.** Cause: a 2 ps print
  step also set ngspice's largest time step, and every vector was saved. Fix: a 10 ps step (60
  a cycle at the top rate), only the needed vectors saved, three fb edges a pass.
- **mc_slack_ps was not printed at typ.** Cause: values set with `let` before a `tran` are lost
  when the next run starts. Fix: carried in shell variables and computed after the run.
- **presc45 divided by 4 with mc = 1 at 500 MHz at the fast corner (RV-3)** (blk_div at fast:
  fmin_ok = 0, N = 19 divided by 16). The 20 ps step was ruled out first: the old cell's pass
  with a 2 ps cap still read 16, and presc45 alone with mc held at 1 divided by 4. Cause: in each
  flop's first stage the clock pmos sat at vdd and the input pmos at the output node x; on the
  edge into the swallowed state 010, c falls while clk is high, the pmos on c joins x1 to the
  stack node above it (held at vdd through the low phase), the shared charge lifts x1 to about
  0.5 V, above the nmos threshold at ff, the second stage slowly discharges its precharged node,
  and through a long clk-high phase 010 becomes 110. The fault was wider than reported: 450 to
  500 MHz at fast and every frequency up to 1 GHz at fast_hot. Fix: the clock pmos next to x in
  all three flops, same widths and devices: exact at 450 MHz and 2.25 GHz with mc 0 and 1 at all
  five corners (blk_div at each corner).
- **divctl in kit reset flops cost 388 devices (RV-6).** Fix: four TSPC flops (reset synchroniser,
  2-bit counter, fb flop) and a few static gates, 85 sg13_lv devices; the function is unchanged
  and reset clears within 0.25 ns without a clock edge (by hand at typ).
- **The divider benches' operating point failed at slow_cold.** Cause: TSPC outputs and
  precharged nodes have no DC path while clk is low, and at ss −40 C their leakage is too small.
  Fix: `.options rshunt=1e12` in both divider benches and in the loop and startup decks.
- **A failing simulation in the first div_sweep did not stop the bench.** Cause: the error exit
  ran in a worker thread. Fix: it raises, cancels the remaining decks and exits 1.
- **Open: d2s's clk_div drops input cycles at the top of the range** (div_sweep through d2s,
  0.3 V peak-to-peak input: above 1.8 GHz at slow, above 1.4 GHz at slow_cold; exact at typ, fast
  and fast_hot from 450 MHz to 2.25 GHz). The divider itself divides at 2.25 GHz there from an
  ideal clock. Listed (`d2s.top_rate`).

## pfd, cp_int and cp_prop

- **lkd's delayed copies came out inverted.** Cause: the delay chains had three inversions
  (inverter, RC, two inverters). Fix: inverter, RC, one inverter.
- **The PFD's transfer had excess gain near zero** (blk_pfd: 34 ps of up − dn at a 20 ps offset,
  539 ps at 500 ps). Causes: the reset NAND loaded the output nodes with a load that depends on
  the other input's state, which delayed the later flop; a cross-coupled latch on the outputs
  had memory; the evaluate devices were slow. Fix: a separate small inverter feeds the reset
  and lkd logic, no latch, 2 µm evaluate devices: 22.0 ps and 503.8 ps (blk_pfd at typ).
- **cp_int up/dn mismatch of 11.7%** over 0.3 to 0.9 V with plain L = 2 µm mirrors. Cause: the
  mirrors' output resistance against the swing of vint. Fix: cascoded mirrors self-biased by a
  resistor, with wide cascodes: 0.85% at typ (blk_cp_int); half-width cascodes gave 2.2%.
- **Bench mistakes.** In `.control`, `vdd` is the node's vector, not the parameter, so measures
  with `val=vh` failed; a `let` made after an `op` is lost when the next analysis opens a new
  plot; `>` inside `.control` is an output redirect (use `gt`). The first PFD bench (7
  instances, 110 ns at a 2 ps step) ran over 11 minutes; it is now 47 ns at a 5 ps step.
- **The PFD's reset pulse was 262 ps at slow** (blk_pfd), over the 100 to 250 ps budget (191 ps
  at typ). Cause: the reset NAND's 1 µm two-high NMOS stack and the 2 µm yu restore device set
  the reset loop's delay. Fix: both at 3 µm: 224.6 ps at slow, 214.6 at slow_cold, 164.5 at typ,
  121.0 at fast, 129.9 at fast_hot (blk_pfd at each corner); the 20 ps offset now reads 24.5 ps
  at slow against 15 to 25.
- **blk_pfd's operating point then failed at slow_cold.** Cause: with `en` high from t = 0 the
  dynamic flops have several DC solutions, and gmin and source stepping both failed. Fix: `en`
  starts low and rises at 1 ns, as the logic drives it.
- **cp_int's up/dn match read 5.8% at slow.** Cause: the bench judged 0.3 to 0.9 V, above slow's
  vdd − 0.3 = 0.84 V. Fix: the bench judges 0.30 V to the corner's vdd − 0.30 V. That showed
  2.47% at fast_hot (cascode headroom: dn 2.3% low at 0.3 V, up 2.5% low at 0.96 V); the
  cascode resistors at 12 kΩ (15), NMOS cascodes 16 µm (8), PMOS switches 2 µm, NMOS switches
  0.75 µm give 1.95% there (1 µm NMOS switches also met it but doubled the charge per lock
  cycle at 0.2 V).
- **The dummy-node follower stopped tracking below 0.45 V (RV-4).** Cause: an NMOS-input
  amplifier has no input range near the compliance floor. First fix: NMOS- and PMOS-input
  five-transistor amplifiers in parallel driving dm (the PMOS pair in its own n-well tied to its
  source): dm followed from 0.15 V up but within ±7 to 19 mV only (a gain of about 30), so the
  per-pulse match held 2% only near 0.45 V. Second fix: each half a two-stage Miller amplifier
  (5 µA five-transistor first stage, a common-source second stage onto dm loaded by a copy of the
  half's own first-stage current, 1 pF + 10 kΩ): dm − vint within −1.4 to +1.3 mV from 0.2 V to
  vdd − 0.3 V at all five corners, and the net charge per lock cycle at vdd − 0.3 V falls from
  −0.66 to −0.084 fC at fast_hot (blk_cp_int, `dm_mv_*`, `q_fc_*`). The per-pulse match at
  fast_hot is still 4.9% at 0.3 V and 15.6% at 0.2 V with dm within 1.3 mV there: cause not
  found (not a budget figure).
- **A push-pull second stage left +2.6 mV (typ) and +5.9 mV (slow) at vdd − 0.3 V.** Cause: a half
  with no headroom drops its output device's current and the other half must absorb it. Fix: the
  copied-current load above, so a half out of headroom takes its own output stage down with it.
- **Wide PMOS fingers.** A 32 µm `sg13_lv_pmos` finger carried half the current of a 16 µm one at
  the same bias (2.9 against 5.6 µA; 20 µm 6.2, 24 µm 5.3; the NMOS model also drifts at 32 µm),
  which read as −6 to −14 mV of follower offset. Fix: fingers of 16 µm or less, with `m=`.
- **The preset settled with τ ≈ 0.3 µs from the ladder's taps**, against the calibration's 16
  cycles. Fix: a gated preset buffer (NMOS- and PMOS-input amplifiers, 40 µA tails switched off
  with preset = 0) drives C_int through the preset switch: 130 to 256 ns to within 1 mV
  (blk_cp_int, five corners). It lands 6 to 9 mV above vlo and 9 to 15 mV below vhi, so the gain
  windows see vhi − vlo 3.7 to 5.8% short: open, `cp_int.preset_offset` in signoff/pending. A
  two-stage buffer with its feedback from its own output (no DC current through the switch) landed
  within 0.8 mV at slow and fast_hot, but its operating point did not converge at slow_cold
  (floating Miller and copy nodes while it is off, most likely), so it is not in the cell. An idle
  half left on outside its range had its Miller node kicked and took microseconds to recover
  (538 ns to settle at slow); switching halves off added about 80 ns of wake-up.
- **Bench mistakes (blk_cp_int).** An `.ic` on a capacitor node behind a 0 V meter crashed
  ngspice (the levels are now held through 10 MΩ); `foreach` with `$lv` inside vector names
  substituted wrongly (unrolled); a 50 ps step cap misread the lock charge by up to 0.04 fC (now
  20 ps, within 0.035 fC of a 5 ps cap); a leftover current source fed a floating node (removed).

- **The trim clamped at code 0 at fast (DR-4).** Cause: the ring's Kvi came out about 1.7× the
  plan's at fast (1.5× at typ), so the trim needed k of 0.43 to 1.11 (model bench at the five
  corners, codes 0 to 19 of 31) and the design point sat low in the DAC. Fix: both pumps' unit
  currents 1.21× lower (cp_int Rr 114.5 µm, cp_prop R' 91.0 µm, their cascode resistors with
  them) and K0_RESET 189 (tools/regmap.py). With the V/R swing reference the codes then ran from
  0 (slow_cold, clamped: k error 10.8%) to 29 (slow), a 3.3× spread against the DAC's 3.13×; K0
  204 splits the clamps: k error within 3.03% at every corner (model bench in the CI run).

## bands bench (benches/bands.py)

- **`echo $&x` printed only 6 significant digits.** Fix: `print` with `numdgt=10`.
- **DR-6 read exactly 0 on stand-in cells.** Cause: `option temp` set before `reset` was undone
  by the reset. Fix: set after the reset; the log's "Doing analysis at TEMP" lines confirm it.
- **Band 8 ran 0.1 to 0.25% high and drifted for microseconds after `fast` fell** (typ, scratch).
  Cause, most likely: charge from ring_ctrl's bypass switch onto the 1 pF bank filter. Fix in
  the benches: `fast` = 0 throughout, the filter at its operating point. The switch itself is
  listed (second review, case 2, in signoff/pending).
- **The first version took 750 s a corner.** Cause: a fixed 10 ps step and 40 ns of settling.
  Fix: the kicked ring settles in 5 ns, and each point's step follows from the probe results:
  about 5.5 minutes a corner.
- **A band that did not rise killed the run with no figures.** Fix: every figure that exists is
  printed, the search says what it reached, and the bench then exits non-zero.
- **The bench measured the ring with vsw on vlo while the pll wires vmid.** Cause: the ring's
  swing reference moved to vmid after the bench was written. Fix: the bench's tap is vmid, as in
  cells/pll.spice, and unused bias legs stay open as there.

- **The port step's edge at 100 ns fell on a ring still settling** (the previous core's replica
  loop, about 16 ns). Fix: the edge after 150 ns, with a check that the record before it has
  settled (an exponential tail from three windows; the first, linear check predicted 3.6% of drift
  at slow_cold where 0.2% remained).
- **ngspice ended some transients with "timestep too small" exactly at their stop time**, every
  measurement complete. Fix: spice.py lets that message through only at one of the deck's own stop
  times.
- **Band 0 and 15 edges measured at the main deck's coarser step read 0.04 to 0.08% low.** Fix: the
  probe is a coarse estimate only, and the edges are measured at 8 ps.
- **The temperature passes carried a step-size bias** (dr6_t125 read 0.18% at slow, whose own
  temperature is 125 C). Fix: those passes use the vmid pass's step and stop time; they now read 0
  at the corner's own temperature.

## loop bench and integration (benches/loop.py, cells/pll.spice)

- **One open-loop pass of the whole pll (280 ns) ran over 8 minutes.** Cause: about 630 PSP
  devices at 3.4 s of wall time a simulated ns (a 30 ns deck: 2774 time points, 11 k Newton
  iterations, 88% of the time in device evaluation). A binary band search on the pll and a
  3.5 µs closed loop would take hours a corner (DR-9). Fix: the band curves on the oscillator
  alone (0.25 s/ns), two short open-loop start passes on the pll, reltol 2e-3 (0 rejected
  points against 20%, the frequency within 0.02% of reltol 1e-3), and the closed loop started
  from the measured locked state: the start pass measures fb over two periods and corrects
  vint once (800.05 MHz at typ), and the reference goes onto the next fb edge.
- **800 MHz lay below band 0 at vmid at typ** (band 0 at vmid: 837 MHz on the oscillator
  deck), and the first loop bench stopped there. Fix: outside bands 0..15 the end band is taken
  and vint moves off vmid (0.568 V at typ).
- **serializer wire counted twice.** Cause: d2s carries the serializer's 150 fF as its own
  `cw_out` by default, and sload adds the same wire. Fix: the pll gives d2s `cw_out=5f`.
- **The block tests read figures from signoff's one-line summary,** which shortens a long list
  ("and 17 more"), so present figures read as missing. Fix: the figures come from the deck's
  own log.

- **The first CI run of this stage's loop bench read no static phase at typ, slow and fast_hot,**
  and with it lost the step and the power figures. Causes: after one vint correction the locked
  start was still 0.035% off in frequency (typ), and the pumps' offset builds up with a tail of
  about 0.4 µs, so 0.5 µs after closing the loop the window's halves still differed by 10 ps
  (typ), 22 ps (slow) and 8 ps (fast_hot); and an unsettled reading made the bench exit, which
  voided the run's other figures. Fix: a second vint correction (a third start pass: 799.99 MHz at
  typ), 1.5 µs of settling, and an unsettled reading leaves only its own figures out. The second CI
  run read all four corners' halves within 2.8 ps.

- **An offset probe that sets the reference on the pumps' zero-charge phase did not shorten the
  settling.** Cause: what is left after the start is vint's slow tail (about 1 mV, 0.6 µs), not the
  phase; a 0.8 µs settle read slow_cold's static phase 7.6 ps off with its 20-cycle halves still
  within 5 ps. Fix: 1.2 µs of settling (2 to 3 ps left), the probe kept to place the buffered
  reference edge.
- **The loop bench's static phase still crept 8 to 23 ps after 0.2 µs of closed loop at typ, slow
  and fast_hot (CI run at 4968fa0).** Cause: the proportional port settles at an offset (−0.6 mV
  typ, −1.3 mV fast_hot) that the open-loop start passes (hold on) can't see; Kvp times it moved
  the frequency, and vint crept back by Kvp/Kvi times it (0.67 and 1.48 mV) through the integral
  path. Fix: the start moves vint by that amount from the offset probes' vpp − vpn, and places the
  reference for the earlier fb edge; 2.5 and 6.0 ps left at 0.2 µs, 1.8 ps at most at 0.6 µs, so
  the settling went from 1.2 to 0.6 µs.
- **The kit buffer for the reference (RV-11) was not in signoff's netlist**, which holds only the kit
  cells that the listed cells use. Fix: loop.py takes sg13g2_buf_1's definition from the kit's
  standard-cell SPICE into the run folder.
- **ngspice rejects `meas avg v(a,b)`.** Fix: the difference as a vector first.
- **After the RV-14 mend the static phase crept again at fast_hot** (window halves 24.9 / 17.4 ps
  after 0.2 µs of settling), which took the settling back to 0.6 µs. A DC load on vint was
  suspected and is not it: ring_ctrl draws 5 pA from vint at fast_hot, 0.016 ps of phase. Cause:
  the offset probes integrated the integral pump's net charge at the loop decks' numerics
  (reltol 2e-3, 25 ps cap), and that charge, the small difference of two pulses, read up to 0.9 fC
  off over two cycles, its sign too (−0.505 against +0.421 fC at reltol 1e-4 with a 5 ps cap at
  fb − ref = 23 ps); and a fixed 175 ps of reference path placed the probes 23 ps late at
  fast_hot. The start aimed at +45 ps against −6 ps, its vint 0.8 mV off, and vint's offset
  decayed through the integral path's slow pole (about 0.2 µs). The earlier finding that the
  probe "did not shorten the settling" (above) may have had the same cause. Fix: the probes at
  reltol 1e-4 with 20 ps steps forced around each reference edge, placed by the reference path's
  delay measured in start pass 1, at −25 and +55 ps (CI time, attempt 5).

## logic (rtl/) and its cocotb bench (tb/)

- **A 10-bit clk4 counter broke the gain windows.** Cause: at P = 4 the target 256·P = 1024 wraps
  to 0 modulo 1024, so c_hi aliased (the contract first said 10 bits for both). Fix: the clk4
  Gray counter is 12 bits (docs/calibration.md follows).
- **The search took 337 cycles**: the decision waited a cycle after the last window. Fix: it
  decides on the last window's count, the retreat test included (336).
- **X in the fb and clk4 counters at start (simulation).** Cause: the bench started `por_n` low at
  time 0, so those domains never saw a reset edge. Fix: `por_n` starts high and is driven low,
  then high. A write in the first cycles after reset was lost because the ref domain leaves reset
  two edges after `por_n`: the harness waits 4 cycles.
- **The DR-5 handover from model edges to the HDL clock generator dropped one fb edge,** a window
  of 62 and a false loss of lock. Fix: the generator's first edge replaces the model's edge in the
  last 1 ns of that period.
- **A reference toggle sampled by fb = ref/2 never appears to change** (found in design, before
  any run): the watchdog counts ref in a 3-bit Gray code sampled by fb.
- **The logic bench exited without its counts when a test failed.** Cause: cocotb's runner ends
  the process (SystemExit) on a failed test, which `except Exception` does not catch. Fix: caught,
  so failures are a printed figure; found by the planted fault's clean run in signoff's copy.
- **In signoff's copy of the project the cocotb harness imported benches/model.py as `model`.**
  Cause: a PYTHONPATH holding the root further back left the harness's own root insert out.
  Fix: the root always goes first.
- **DR-2 at the slow_cold fit ended 24 band-0 cases in ERROR (dead divider)** in the CI run at
  a1e8987 (logic_failures = 1). Cause: the time model puts an fb edge that meets the reference
  edge at exactly 0 s of the period, and the harness dropped every edge within 2 fs of the tick
  (it cannot schedule one earlier than 1 fs after the tick), so a loop that settled at zero phase
  delivered no fb edges at all. Fix: such an edge goes out at 2 fs (tb/harness.py); the 24 cases
  lock in 193 cycles (a by-hand cocotb run of the eleven band-0 targets from 240 to 280 MHz).

## model (model/) and its bench

- **Pump currents 2× apart in the first fit.** Cause: vint, vpp and vpn were held on the ladder's
  taps through 0 V sources, and the taps' impedance let the pump current move them. Fix: ideal
  sources at the ladder voltages read from the operating point (0.75% up/dn mismatch).
- **Unreadable values**: ngspice's notes on stderr split value lines in the merged log. Fix:
  stdout and stderr go to separate files.
- **Temperature passes ran out before the seventh rise.** Cause: step and stop time estimated
  from the corner's own frequency. Fix: probe settings for them and a 1.8× stop-time allowance.
- **benches/model.py shadowed the `model` package** when run as a script. Fix: its own folder
  goes last on `sys.path`.
- **DR-2 read 151 of 894 cases over 40 µs.** Cause: the scaled reference that stands for the
  target stretched the sequence's fixed cycle counts. Fix: lock judged in reference cycles (2000
  = 40 µs at 50 MHz).
- **The fit failed a whole corner on band 0 at slow**, which falls from 279 to 274 MHz between
  comp_lo and vlo. Fix: a band must rise from vlo to vhi; a fall elsewhere is kept as measured
  and counted (`fit_falling_bands`).
- **The model's bandwidth and phase-margin rows read met while the transistor loop had about 46° of
  phase margin (RV-7).** Cause: the oscillator was a static table, without the control port's lag.
  Fix: the port's fitted response P(s) = (1 − a·sτ)/(1 + sτ) at each corner in the sampled loop,
  its continuous-time check, the step response and the time model.
- **The fit's temperature pass at the corner's own temperature re-measured the table point with
  probe settings**, a spurious drift point (+0.035% at slow). Fix: that pass is not run.
- **The model bench's check of the committed fit read three differences at typ where there were
  none.** Cause: the fit in memory keeps drift_pts as tuples, the file's JSON as lists, and the
  comparison took the two for different types. Fix: lists and tuples compare entry by entry; a
  unit test compares a fit with its own file. Found by a model run at typ before the CI run.
- **The time model lost an fb edge now and then in a long lock** (found by the bring-up code's
  register model: at fast, N = 16, seed 16, fb sat at 0.000 ps from the reference edge for
  thousands of cycles, then one period had no edge at 0 and the next came 18.9 ns late: lkd and
  4 to 13 losses of lock in 8000 cycles at typ and fast, N = 12, 16 and 19). Cause: the next fb
  edge was taken as floor(theta/N) + 1 with a 1e-12 tolerance; a loop settled at zero phase leaves
  theta a rounding hair short of a boundary, which the floor read as passed, so that edge was
  never emitted. Fix: the time model keeps the next edge's index as an integer (model/timemodel.py,
  k_next); the same runs read 0 losses and lock in 30.7 µs. The model bench stops 150 cycles after
  lock and the DR-6 ramp keeps the phase off zero, which is why neither had shown it.

## the drawn ring core (layout/ring_core.py) and DR-8

- **The drawn ring's wiring was a sixth of the first cut's estimate, and iunit could not re-centre the
  bands.** The first cut carried 140 fF of wire load on every stage output; the drawn core's extraction
  gives 21.8 fF a net (signoff extract, 11:22 UTC). At the same tail current the drawn ring ran 0.89 to
  0.92 of the bare schematic (ring bench, five corners, drawn against `--schematic`), band 15 at 2.6 to
  4.4 GHz. DR-8 planned to re-centre through ring_ctrl's iunit, but the symmetric load holds its swing
  over a fixed ~3:1 window of tail current, and with a sixth of the capacitance that window sits 1.7×
  higher in frequency: below it the ring does not slow in proportion. `MAJCLK_DR8=1` bands by hand on
  the drawn ring (12:07 to 12:30 UTC): band 0's low edge read 664, 677, 576, 613 and 622 MHz at iunit
  1.62, 1.26, 2.26, 2.54 and 1.83 µA at typ (not monotonic, never 540 MHz); fast did not reach 540 MHz
  either; slow gave a window of 0.86 to 2.57 µA, slow_cold 0.87 to 2.70, fast_hot 0.62 to 1.42 µA.
  Fix: a MIM of 8.8 × 8.8 µm (~118 fF) on each stage output inside the drawn core (ring_stage's XCp,
  XCn), which restores the capacitance the loads were sized for and keeps the ring's current, the noise
  budget's knob, instead of cutting it 1.7×. iunit then re-centres what is left.
- **Cnt.d, 54 errors, in the first DRC run.** Cause: the gate poly bar ended flush with the outer
  fingers, leaving 0.05 µm of poly around the end contacts where 0.07 µm is needed. Fix: the bar runs
  0.05 µm past the outer fingers.
- **V1.c1, 4 errors.** Cause: the spines' Via1 stacks sat on the Metal1 rails' end edges. Fix: the rails
  run 0.4 to 0.6 µm past the spines.
- **The first output bus coupled the stage outputs to each other** (about 5.3 fF each to its neighbours,
  o2p to o2n 5.45 fF, which the differential mode sees twice), although the totals matched within
  0.1%. Cause: six adjacent tracks, shielded only at the bus's edges. Fix: vdd and vss shields between
  every pair of outputs; coupling between outputs fell to about 2.6 fF, totals 21.80 fF within 0.3%.

## sideband reader (benches/sideband.py)

- **A line at fm moved the zero crossings** (the injected current seen directly at the output: 5 mV
  gave +28 to +46 dB of error in the crossings' PM reading). Fix: the mean and the lines at fm, 2 fm and
  3 fm are fitted out first.
- **That fit, unweighted, took in the carrier's leakage** (about 1/(π × cycles)) and moved the crossings
  again (3 to 35 dB). Fix: the fit is weighted with the Kaiser window.
- **A 2 ppm drift over a 5.4 µs record smeared the lines** (0.083 dB at fm = 1 MHz). Fix: the drift
  from the crossing fit warps the time grid (0.0000 dB after).
- **numpy's dot product ran on every core through OpenBLAS** (40 s of CPU for 6.5 s of wall time).
  Fix: plain numpy sums; the bench runs in about 4 s on one core.
- **A case's nominal step was mistyped** (1.25e-12 for 6.25e-12 s). Fix: corrected; the unit test checks
  every case's step against 1/(200 f0).

## the ring's phase noise (benches/ringnoise.py) and the jitter bench (benches/jitter.py)

- **`.noise` wrote no spectra.** Cause: the input source had no AC value, and after `noise` the current
  plot is the integrated one. Fix: `ac 1` on the input source and `setplot noise1` before `wrdata`.
- **A Python error inside ringnoise waited for every queued ngspice run** (about 10 minutes lost). Fix:
  queued runs are cancelled on a failure.
- **The first injected amplitudes were past the reader's small-index range** (2 µA at the drain gave a
  phase index of 0.33). Fix: 0.1 and 0.2 µA at the drain, 0.02 and 0.04 µA at the tail (0.031 and 0.016
  at 10 MHz; the two amplitudes agree within 0.02%).
- **The replica's noise was counted inside the stage nodes' noise** (vbp carried 80% of the white
  differential node noise on the schematic). Fix: vbp held through 1 Ω in the node-noise runs; its
  noise is booked as the `replica` source.
- **k_tail scattered 0.9 to 3.0 GHz across tones** while the frequency deviation was flat within 1%.
  Cause: the record's slow drift leaked into the fm lines of a plain projection. Fix: one least-squares
  fit of a cubic trend and all tones.
- **d2s's node capacitance read 587 fF** at its balanced point, where the admittance carries the
  cross-coupled chain's gain. Fix: in the AC passes only, 20 µA forced through each feedback resistor so
  the chains sit at opposite rails (26 fF).
- **The tail path metered one finger of a tail** on the extracted ring (each tail is 8 finger devices),
  overstating the relative noise about 3× (8.3e-15 against 2.55e-15 /Hz). Fix: devices grouped by the
  terminal not on the bulk's net.
- **The jitter bench's four injection records were most of its time** (450 ns each at 200 steps a
  cycle, for tones at 10, 30 and 50 MHz; 22 minutes of wall time and 30 CPU-minutes a corner in the
  CI run at a1e8987). Fix: tones at 20, 60 and 100 MHz in a 210 ns record (still 8.4 bins apart,
  4.2 periods of the lowest), with twice the injected currents so the phase indices stay as large;
  by hand at slow (`signoff sim ... jitter --corner slow`, 16:57 UTC) 10.9 minutes and 19.0
  CPU-minutes, rj 60.81 ps against the CI run's 60.83, linearity within 0.006%.
- **Jitter attempt 1's swing-reference filter settled in about 200 µs at slow** (a trial on a
  schematic copy, docs/attempts/jitter.md), against a 40 µs lock. Cause: the ~46 µs time constant
  the filter needs to beat its own resistors' noise, with no start path. Fix (not adopted yet): a
  bypass while `fast` = 1.
- **The same trial's replica stage ×4 and larger amplifier put the port's t50 at 4.98 ns** (limit
  5 ns; 4.28 before), since vbp carries 10 load gates instead of 7 and the inputs are twice as long.
  Fix (not adopted yet): more amplifier current or a lighter vbp before the cell is drawn.
- **The jitter bench's edges deck found no operating point at slow after the bias repair of issue
  27** (the CI run on a clean clone at c20f96c): with d2s's feedback resistors forced for the AC
  passes, gmin and source stepping both failed from a start with the bias at 0 (the same deck
  with the old cell converged; the plain op with the new one needed source stepping). Fix: a nodeset for the bias (vbn 0.45 V, stk 0) in the
  bench's decks; the forced op then converges in one gmin stepping (by hand on the run's deck).

## bring-up code (sw/) and its register model (model/regbus.py)

- **An enabling write was taken twice** in the first register model: the CTRL write that enabled
  the sequence from IDLE stayed pending and restarted START a cycle later (seen in a script whose
  first access was that write; the C code writes en = 0 first, so the bench's cases passed).
  Cause: leaving IDLE did not consume the write, as rtl/seq.sv does. Fix: IDLE clears the pending
  CTRL, OVR and restart events when it starts the sequence.

## duty bench (benches/duty.py)

- **The multi-pass deck's second pass ran at the default vint.** Cause: values made with `let`
  after a transient belong to that transient's plot, so the `destroy all` before the next pass
  removed vint and the pass count; only the runner's "no such variable" caught it. Fix: every
  value that lives across passes is made before the first transient, in the constant plot.
- **Sample 29 at slow ended with no duty after the bias repair of issue 27** (the CI run on a clean
  clone at c20f96c): the bias lost two devices, so every later device's mismatch draw moved and
  sample 29 became a new chip, 924 MHz at the fit's vint. Its window read 0.5 MHz for a 60 mV step
  of vint, so the secant's slope was near 0 and threw vint to the rails (1064 MHz at 1.14 V, 800
  at 0 V) for three passes. Fix: a window's slope is kept only within a factor of 4 of the fit's
  Kvi, else the last one; the sample's deck by hand then ends in its second pass at 952.6 MHz,
  duty 51.04 %.


## spur bench (benches/spur.py)

- **The start left a slow tail**: from the calibration's vint with vpp = vpn the loop still crept
  after 0.8 µs (static phase 14 → 20 ps, spur −67.9 → −63.6 dBc at slow, N = 16). Cause: the
  proportional port's mean offset pulled vint through the integral path. Fix: an offset probe
  finds the static phase first, and vint starts lower by Kvp/Kvi times vd there.
- **A dip after the start**: vpp and vpn started at the cycle's mean, but at the point just before
  a kick. Fix: their values 5 ns before an edge, with the first edge 5 ns after t = 0.
- **The probe was too short and too wide** (3 cycles, points at +25 and −53 ps across a non-linear
  charge curve): the start missed the settled phase by 3 to 10 ps. Fix: 7 + 7 cycles at +25 and
  −15 ps, and a drift check that fails the bench when more than 1 ps of phase is still to go.
- **A 200 ps time step moved the spur by 1.3 dB.** Fix: 50 ps (25 ps at reltol 1e-5 reads within
  0.2 dB of it at slow, N = 16).

## the logic's flow (flow/) and the gate-level bench (benches/logic_gl.py)

- **Yosys recoded the state machines one-hot** (band_search's `ph`, seq's `sp`), so the registers
  the gate-level harness reads were gone. Fix: `SYNTH_ARGS = -nofsm`.
- **Registers that reset to 1 sit complemented in reset-to-0 flops** (Yosys's `$_DFF_PN1_`): the
  first gate-level run read band 0 for 8 and trim 0 for 16. Fix: those probes read ~Q.
- **Icarus refused the kit's cell models** ("ifnone with an edge-sensitive path is not supported").
  Fix: the `ifnone` lines dropped in a generated copy in the run folder.
- **The SDF at first annotated no delays**: a `write_sdf -divider .` left the flattened names
  unresolvable, Icarus splits escaped names at their dots, cannot parse OpenSTA's `COND`
  expressions and reads the port `hold` as a keyword. Fix: the default divider, plain names, the
  `COND` arcs and the top-port interconnects (all 0 ps) dropped in the run folder's copy.
- **Model edges moved past the harness's 2.5 ns output lag were packed too closely** (1.7 ns, under
  clk4's 2.5 ns), and the gates counted a gain window's 1240 as 984. Fix: every moved edge keeps
  at least min(its own spacing, 2.5 ns) to its neighbours, across periods too. DR-2 at the fast
  fits still meets a clash (DR-5.gatelevel on signoff/pending).
- **The clash counter was cumulative**, so one clash failed every later test. Fix: counted from each
  reset.


## issue 18: the pumps' gain near lock (RV-14) and the CI time (RV-17)

- **The pumps' charge per ps near lock was about twice their current (RV-14).** Cause: the PFD's
  output drivers (one 2u/1u inverter a signal, the complement through an always-on TG) were sized
  for blk_pfd's 8 fF load but drive the pumps' switch gates and wires (~35 fF, an estimate): 64 ps
  edges (20-80 %) on pulses of 150 to 160 ps near lock. (1) The later, shorter pulse had not settled
  when the reset came, so it fell early: up − dn width moved 1.28 ps a ps of phase (the flops end
  both pulses within 1 ps); (2) on such slow edges the pumps deliver 1.75x their current a ps of
  width (ideal pulses into the same pumps: 1.02 to 1.07x with 20 ps edges, 1.36x with 100 ps).
  Product: 2.2x at typ, 1.9 to 2.8x over the corners, the same ratio at trim codes 0 and 31 (bench
  pdgain, by hand). The model had taken the DC currents, and the 500 ps step the loop bench compares
  hid it (a chord of 1.24 to 1.48x); a 20 ps step in the transistor loop followed the small-signal
  gain (8.7 % off it at typ, 30.7 % off the DC model). Fix: the PFD splits each flop output at a
  small size and drives up, upb, dn, dnb each through three tapered inverters (2/1, 5/2.5, 12/6),
  u1/d1 inverters 3/1.5: 22 to 24 ps edges, ratios 1.09 to 1.19 at five corners (pdgain by hand);
  both pumps' unit currents 1.15x lower so that K0 217 keeps codes 2 to 27 near 2 MHz; the model
  carries the measured gain (fit step 7). The block bench's 8 fF load hid it.
- **A linear loop model could not match both step sizes.** Cause: with the first PFD the charge a ps
  was ~2.2x the DC current within ±30 ps of the static phase and ~1.35x over ±250 ps (typ); a linear
  model with the small-signal gains read the 500 ps step 33.6 % off at typ, one with the DC currents
  the 20 ps step 30.7 % off. Fix: the model's step response and the time model take each pump's
  charge a pulse as e + (g − 1) e_k tanh(e/e_k) times the DC current, e_k from the measured chord.
- **A 50 ps step cap misread the pumps' charge a cycle** by 10 to 20 aC (1 to 2 ps of phase) in the
  pdgain deck. Fix: fine steps forced around each reference edge by breakpoints of an unconnected
  PWL source, coarse steps elsewhere.
- **The band passes read the kicked ring's start-up, not its settled frequency**, at slow_cold's low
  bands and fast_hot's top bands (found while cutting the bands bench). Cause: each pass starts the
  ring with a 0.3 ns kick; on the drawn ring the start-up runs about 8 periods at slow_cold's low
  bands and 12 to 20 ns at fast_hot's top bands (small swing), so band 3's high edge and bands 7 and
  8's low edges at slow_cold read 0.26 to 0.30 % high and fast_hot's band 12 and 14 high edges 0.48
  and 1.35 % (records to 40 ns by hand, 356ba5f's cells); the cut reading (one period from 8 ns)
  has a like error (0.12 to 0.37 %; 0.29 and 0.95 %). Not fixed (it costs time points at every
  band): the rows' margins are 25 % and more, but the tuning curve, span, pitch and Kv/f at those
  bands carry it. Fix when the ring is redrawn: read from the 10th rising crossing.
- **The jitter bench's kicked and base runs took different time steps** (the kicks' PWL corners are
  breakpoints the base run lacked), so the crossings' difference carried integration error beside
  the kick (the kicks' gamma_dc 3.3 % off at 100 steps a cycle). Fix: the base run carries the same
  source at 0 A. At 50 steps a cycle the ISF cross-check moved 0.13 dB at typ (trap's phase error):
  the base and kick runs stay at 100 steps, the injection records go to 50.
- **The spur bench's halves check ties its record length**: halves of 3 cycles failed the 0.5 dB
  check at N = 13 and 19 with every figure within 0.43 dB (the loop's slow integral tail). The
  record stays 10 cycles.
- **A modelfit run by hand timed out** at a 30-minute `minutes` set from its CPU time alone (12.4
  CPU-minutes took 30 minutes of wall three at a time on an oversubscribed machine). Fix: `minutes`
  stays 45 for model and modelfit.
- **A profile read the wrong decks**: block decks were edited in the worktree while the "before"
  pytest ran from it. Fix: HEAD's decks rerun on an exported copy; edits wait for the runs that read
  them.
- **The loop bench's MAJCLK_JOBS=1 still ran two decks at once** (each start pass was started before
  its probe was waited for). Fix: one deck at a time with MAJCLK_JOBS=1 (benches/loop.py).

## issue 19: the oscillator's third cut, study copies at slow (attempt 2 in docs/attempts/jitter.md)

- **An lv MOS capacitor can't hold vbp behind a 10 kHz filter**: its gate leakage (0.53 nA per
  8u/8u at slow, 2.2 nA at fast) across the filter's resistor gives about 12 mV (slow) and 42 mV
  (fast) of offset whatever its area, since the offset goes as J/(2π·fc·Cox). Fix in the study: an hv
  pmos MOS capacitor (no gate current in the model). Still open: the stages' own lv bias-load gates
  leak about 1 nA at slow (1 mV of vbp − vbpr) and about 14 nA at fast (about 10 mV, estimated).
  Next: a lower resistor on more capacitance, or a slow replica loop with the filter inside it.
  Fixed in the study's v3 (session 23): a slow thick-oxide servo sinks the loads' leakage at vbp
  (the note below on the filter resistor): vbp − vbpr 27 µV at slow, 23 µV at fast.
- **A tuning share fed a fixed fraction of the tail current barely tunes band 0**: 55 MHz/V at slow
  against band 10's 430 (Kvi/f 0.21 against 0.52 /V), because vbp sits high at band 0 and the share
  is a small part of the load's conductance (RV-1). The cause, found in session 23 (below, "The
  tuning share alone collapsed the swing"): at band 0 the bias load is saturated and the share's
  current comes out of the diode load near its threshold. Mostly fixed in the study by tail adders
  (Kvi/f 0.34 /V at band 0 against 0.53 at band 10); band 0 still needs about 1.45× G (not built).
- **The share's current collapses the swing at the top of vint**: band 10's single-ended swing fell
  0.31 → 0.09 V over vint 0.30 → 0.90 V at a fixed tail current, and Kvi rose 356 → 509 MHz/V.
  Fixed in the study's v4 by tail adders (below): band 10's swing 0.345 → 0.249 V over the same vint
  with ring_ctrl's copy (session 23, run t2_fvctrl_b10).

Session 23 (the study's second pass on copies at slow; records in docs/attempts/jitter.md, attempt 2):

- **vbp's MOS capacitor made noise of its own** (third cut, study copy, slow): 84 hv pmos fingers of
  8u/8u put a floor of about 1.5 nV/√Hz on vbp above 300 kHz (1.83 nV/√Hz at 1 MHz against 0.95 with
  an ideal capacitor; .noise, ring held still). The channel's noise reaches the gate and grows as
  the finger's length squared over the area; the capacitor's AC impedance does not show it. Fix: 336
  fingers of 8u/2u in the same area: 1.01 nV/√Hz.
- **The filter resistor carried the loads' gate leakage** (third cut): vbp − vbpr was 1.19 mV at slow
  and 4.19 mV at fast, and appeared at vbp_fast's release. A slow transconductor into the capacitor
  instead of the resistor would not help: with one integrator its offset is I_leak / (ω_u C), the
  resistor's at the same bandwidth (worked by hand, not simulated). Fix: a thick-oxide servo (2.5 nA)
  that sinks the leakage at vbp: 27 µV at slow, 23 µV at fast. Open: the first release after power-up
  still sees I_leak·R for a few ms.
- **Thin-oxide devices can't bias nanoamp circuits at 125 C**: a thin-oxide nmos 10u/10u passes 27 nA
  at Vgs = 0 at slow (1u/4u: 2 nA at 8 mV), more than the servo's whole current. Fix: hv devices.
- **The tuning share alone collapsed the swing** (third cut, stand-in, slow): the share's current came
  out of the diode and bias loads at a fixed tail, so band 10's swing fell from 0.23 to 0.13 V between
  I_t = 1.0 and 1.5 I_c and the ring stopped at 2 I_c; Kvi/f ran 0.2 /V at band 0 (saturated bias load,
  diode near threshold) to 0.5 /V at band 10. Fix: a copy of I_t added to each tail: the swing holds
  (0.31 V at band 10's centre, 0.25 at its top) and one weight gives Kvi/f 0.49..0.53 /V over bands 5..15
  (band 0 0.36).
- **Doubling the share fingers doubled the replica's share** (third cut, v4, stand-in and ring_ctrl's copy,
  slow): moving the shares and adders to 16 fingers with vtc's centre at 0.2 I_tail also sized the replica's
  share as ns x 1u, so it took 20 % of the replica's tail instead of 10 %. vbp rose 0.334 -> 0.361 V, the
  stages swung 0.39 V at the centre and band 10 ran 14 % slow (710 against 836 MHz at vint = vmid). Fix: the
  replica share's part of its tail is its own parameter (kr = 0.1, w = ns*1u*kr/kc = 8u): vbp 0.334 V and
  band 10 at 836 MHz, 2 % below ns = 8 at the same share current (the shares' drain width).
- **ring_ctrl third cut (study copy): the integral pair's side 1 runs out of vds at the top.** Side 1
  drains into vtune (0.55 V at band 10's top, slow) while its source follows vint (0.9 V) down by one
  vgs: the tuning current compresses above vint ~0.75 V (band 10 stops at 927 MHz, not the stand-in's
  990). Not fixed; it also bounds I_t at ~1.5 I_c, which the ring's swing needs.
- **The vtune diode's flicker sets the V-to-I's noise.** With 16 fingers of 6u/0.26u it gives 29 of
  the 33 nV/sqrt(Hz) at 1 MHz at slow (15 allowed). Longer fingers (24u/1.04u) give 14; the shares
  must use the same finger, so the fix belongs to ring_core and ring_ctrl together (interface file).
- **A filtered tail line still reached vtune.** Once the integral pair's standing current fed I_c
  (single-ended), the tail line's two triode nmos on 1 pF put ~10 to 19 nV/sqrt(Hz) at the input at
  1 MHz. Fix: 4 MOhm of rhigh onto ~10 pF of hv MOS capacitance and degenerated tails (0.5 nV).
- **The jitter bench's frequency passes counted from 6 ns** (third cut, study copies, slow): the 6× ring
  still grows then (829 MHz at 6 ns, a steady 796.5 MHz from 13.5 ns on a stub ring_ctrl), so the
  kicks placed by that frequency drifted off the cycle (the ISF check read +6.4 dB off) and df/dvbp
  and df/dvtune read about 14 % high. Fix (branch bench3, lands with the cells): ringnoise's passes
  count from 20 ns and a kick set that leaves part of the cycle unsampled fails the bench.
- **A DC probe current sized from vbp's resistance met the leakage servo** (ring_core v3): −0.41 µA put
  vbp at −0.19 V. Fix (branch bench3): df/dvbp and df/dvtune with the node forced through 1 Ω at its op
  value ± 3 mV.
- **k_tail counted the third cut's tail adders as tail current** (ring_core v4, study copies, slow):
  I_tails was ring_core's supply less its supply with vbn = 0, and the adders still conduct there
  through the forced outputs: 8.00 against the bank's 6.86 mA, so rj_tail read about 1.17× high (6.31
  against 5.41 ps, runs s2_jit3 and s2_jit4). Fix (branch bench3): I_tails is ring_core's ground
  current at the balanced point less its value with vbn = 0, all else held; the devices on the tail
  nodes are classed by name and node, and one that can't be classed fails the bench.
