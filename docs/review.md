# majclk review table

Every finding of the design review of the plan (DR-1 to DR-10), of the review of the first cut
(RV-1 to RV-6 and the two smaller items with them), of the review of the second stage (RV-7 to
RV-11), of the review of the whole brief and its one-reviewer check (RV-12 to RV-21), and every
case of the second review, with its test or run, where it lives, and its state. "Done" means the
run was made and its result is given, with the run that made it; a finding whose test needs a part
not built yet names it, and its key in `signoff/pending` carries it. "CI run" is `.ci/run` on a
clean clone of the section's stage (that stage's README, "Results"; from issue 7 on,
docs/datasheet.md, section 10). The newest review comes first.

The model figures below come from `signoff sim signoff/majclk.toml modelfit --corner C` (the model
bench writing model/fits/C.json; the same script and figures as bench `model`), one run a corner on
this stage's cells, K0 = 157 (the first repairs). Where a row says "model bench in the CI run", the figure is from
the bench `model` in `.ci/run` on a clean clone of this stage's end (54.7 minutes, exit 0), K0 = 204.

## Findings filed as issues

| finding | test or run | where | state |
|---|---|---|---|
| issue 27: bias starts into a partial-current state (ff, cold, wcs) | `bias_start`: equilibria, rdy, legs after en, power-down, supply step, every crossing | `cells/bias.spice`, `tests/test_bias_start.py` | **met**: hold removed; every crossing passes at typ, slow, fast (run at d0b6702) |
| issue 28: after power-up the bank reference was unsettled when `fast` fell | `startup` and the model's release from power-up, five corners | `cells/ring_ctrl.spice` (bypass 16 µm), `benches/powerup.py` | **met**: first count −0.13 to +0.96 (was −25.3 at slow_cold; run at 61d64e6) |
| issue 29: lkd's 1 ns read as its phase window | the datasheet's block table and blocks.md's Levels reworded: 1 ns is the delay, the window is wider and set by the corner | `docs/datasheet.md`, `docs/blocks.md` | **done**: documents only |

## Review of the whole brief (RV-12 to RV-17) and one reviewer on the revision (RV-18 to RV-21)

From the design review's sections "Review of the whole brief" and "One reviewer on the revision";
the architecture was revised for them (its "Frequency plan and ring": the ports at a tuning share of
the loads, vbp behind a filter with its own bypass, the ring's current set by its noise). The state
names the issue that carries each finding: issue 18 (CI time and the pumps' gain, in progress),
issue 19 (the oscillator's third cut) and issue 20 (the start, the ring's top and the jitter at
every corner), the last two not started. "Today" is the design as of the CI run at 4c185e2
(2026-12-23; its per-corner figures from the run at 1b9ca24, docs/datasheet.md, section 10).

| finding | test or run | where | state |
|---|---|---|---|
| RV-12 the replica path puts 58 ps of jitter on the ring at slow | the review's test: the jitter bench prints the replica path ≤ 3 ps at slow; the port step at every corner still reaches 50% within 5 ns with ≤ 5° of lag at 2 MHz; the start and a band step settle within the sequence's counts with the bypass (DR-3). The fix it asks for: the ports act on a tuning share of each load (gate vtune from ring_ctrl's V-to-I through a pmos diode), and vbp only holds the swing, filtered, with its own bypass (RV-18, RV-19) | `cells/ring_core.spice`, `cells/ring_ctrl.spice`, `layout/ring_core.py`, `benches/jitter.py`, `benches/ringnoise.py` | **open; issue 19.** Study (docs/attempts/jitter.md, attempt 2, session 23; schematic copies at slow with the drawn ring's extraction scaled 6×, jitter bench on branch bench3, run s2_jit5): the replica path 2.08 ps, rj 8.55 ps, the ports acting at the loads through vtune (port step with ring_ctrl's copy: t50 1.90 ns, lag 1.87° at 2 MHz, slow, band 10). Not yet in cells/; the product's run at 7c6e418 still reads the replica path 58.66 ps of rj 61.70. Before the study, today: the replica path 57.8 ps of rj 60.8 ps at slow (jitter bench in the CI run at 1b9ca24, equal at 4c185e2); attempt 1 (docs/attempts/jitter.md): a trial on a schematic copy read 32.1 ps against the copy's 66.0, not adopted. `majclk:spec:jitter` in signoff/pending |
| RV-13 the ring is under-powered for its noise | the jitter bench prints each source against a budget by source at slow, summed in power to about 8.3 ps: replica path ≤ 3 ps, stages' thermal ≤ 5, tail path ≤ 3, ring low-frequency ≤ 3, pumps and Rp ≤ 3, tuning path ≤ 2 (RV-20), PFD, divider and reference ≤ 2; the ring scaled about six times in width, load capacitance and current; power ≤ 18 mW at typ (RV-21) | `cells/ring_core.spice`, `cells/ring_ctrl.spice`, `layout/ring_core.py`, `benches/jitter.py`, bench `loop` (power) | **open; issue 19.** Study (attempt 2, run s2_jit5, slow, copies): stages' thermal 4.92 ps, tail path 4.02, ring low-frequency part 3.17, pumps 3.01, tuning path 3.01, replica path 2.08, PFD/divider/reference 0.38; rj 8.55 against the budget's 8.3 and the row's 10; ring_core about 10.2 to 11.9 mA at slow band 10 and ring_ctrl 3.48 mW at typ band 10 (by hand); not yet in cells/. Before the study, today: stages' thermal noise 12.3 ps, tail path 12.2, ring low-frequency part 6.9 at slow (jitter bench in the CI run at 1b9ca24); the PLL 5.18 mW at typ (loop bench), ring_ctrl and ring_core 2.74 mW (blk_ring), both in the CI run at 4c185e2 (docs/datasheet.md, section 7) |
| RV-14 the pumps' gain near lock is not the gain the model uses | a small-signal bench of the PFD and both pumps at phase offsets within ±30 ps of the static phase, at every corner, whose charge per ps goes into the model; the review's test: a reference phase step of ≤ 20 ps (or a small phase modulation at 1 to 3 MHz) in the loop deck at typ and slow against the model's H/(1 + H), within 20% | bench `pdgain` (`benches/pdgain.py`, by hand) and the model fit's step 7 (`model/fit.py`, every model-bench run); `model/zloop.py` `gains()` and `step_response`, `model/timemodel.py` (charge a pulse), `benches/jitter.py`; the loop bench's `MAJCLK_STEP_PS`; `cells/pfd.spice` (the mend), `cells/cp_int.spice`, `cells/cp_prop.spice` | **done in issue 18** (docs/calibration.md, "The pumps' gain near lock"). On the first PFD the charge per ps near lock was 1.89 to 2.79× the DC current (pdgain by hand, five corners, d38a25b) and 1.24 to 1.48× over ±250 ps; a 20 ps reference step in the loop deck followed it: step error 8.7 % (typ) and 9.7 % (slow) against the model with the measured gains, 30.7 % and 46.2 % against the DC model (loop bench by hand, `build/byhand/loop20_*` in the pdgain worktree). With the model taking it, bandwidth read 4.1 to 6.1 MHz and no K0 held it. Cause: the PFD's slow output drivers (docs/failures.md). Mend: three tapered inverters a PFD output, both pumps 1.15× lower. The fits regenerated on the mended cells (modelfit, five corners, commit 2f13523): gi_ratio 1.10 to 1.18, gp_ratio 1.09 to 1.19, chord 1.02 to 1.06; bandwidth 1.83 to 2.19 MHz, least PM 65.7°, codes 2 to 27 at K0 217. The 20 ps check on the mended cells (loop bench by hand with MAJCLK_STEP_PS=20 at d8c9b43, committed fits, `build/byhand/loop20_typ` and `loop20_slow` in the lead's tree, 2026-12-24 05:32 to 06:40 UTC): step error 3.15 % at typ and 13.04 % at slow against the model's response, within 20 %; static phase 15.5 and 31.6 ps in the same runs; step_agreement's 500 ps step on the final cells and fits: 1.32 % (slow) to 3.42 % (fast_hot), typ 2.61, slow_cold 2.14, fast 2.62 (loop bench by hand at 3c8fdf0 with the 0.2 us settling that 7c6e418 made the default, the lead's build/byhand/s02_C, 2026-12-24 07:23 to 08:10 UTC; limit 20); the run at 7c6e418 read the same figures to the last digit (worst 3.4174 % at fast_hot). `cp_int.pd_gain` and the bandwidth row left signoff/pending |
| RV-15 the drawn ring drifts 28.5% of a span at slow | the swing reference's slope set on the scaled, drawn ring against slow and typ together; the review's test: bands prints the drift ≤ 25% at every corner, and the model's DR-6 ramp stays locked at every corner and N | `cells/ring_core.spice`, `benches/bands.py`, bench `model` | **not started; issue 19.** Today: typ 2.1%, slow **28.5%**, slow_cold 10.2%, fast 8.6%, fast_hot 3.4% (bands in the CI run at 1b9ca24); the DR-6 ramp stays locked at slow with vint 92 mV inside compliance (model bench, same run). `RV-9.slow` in signoff/pending |
| RV-16 the start and the top are not run at every corner | the startup bench (with the new bypass), the divider at the ring's top and the jitter bench by hand at all five corners after each change to the oscillator, each figure in the datasheet with its run; the jitter row stays at slow in the sign-off run | `benches/startup.py`, `benches/div_sweep.py` and DR-7's own test (not built), `benches/jitter.py` | **not started; issue 20.** Today: startup from power-up at all five corners, judged by the row start_count (−0.13 to +0.96; the whole pll deck with `MAJCLK_STARTUP_PLL=1` not run at every corner); div_sweep on the 2.85 GHz grid at typ, fast and slow_cold only; the jitter bench at slow and typ only. `DR-3.fast_hot` and `DR-7` in signoff/pending |
| RV-17 CI cannot land on a two-core machine | the whole `.ci/run` ≤ 180 CPU-minutes, each bench with a CPU budget in its comment in `signoff/majclk.toml`, every cut shown to move no figure beyond its tolerance, no row, corner, sample count or planted fault removed; the review's test: `.ci/run` prints its CPU time ≤ 180, and the run pinned to two cores (`taskset -c 0,1`) ends within 110 minutes | `.ci/run`, `signoff/majclk.toml`, the benches; docs/attempts/ci_time.md | **open after issue 18's attempts 4 and 5** (docs/attempts/ci_time.md): attempt 5 took the model fit's ring table from f(vbn) (98 transient passes a corner -> 26), mended the loop's start (its probes' numerics) and put its settling back at 0.2 us, ran the flow's DRC in one flat session, the spur's ring as its measured load, duty's sample in one transient; each with its table on the same cells. The whole `.ci/run` on a clean clone at 7c6e418 with an empty HOME, on this project's 8 cores and not pinned, ran on 2026-12-24 from 08:19 to 09:37 UTC. It exited 0 in 78.0 minutes of wall time and 497.2 CPU-minutes; ring_core read SIGNOFF PASS and majclk SIGNOFF OPEN (jitter the one missed row), with all six planted faults caught. A pinned run was not made: at this machine's speed it would not have ended within the session. This machine (the project's, after a restart at 05:23 UTC) ran about 2.7 times slower per CPU-second than the one the run at 5061920 (330.1 CPU-minutes) and the attempt-4 figures ran on. The pdgain bench at typ (the same deck, cells and calibration; gi_ratio 1.1728 both times) read 2.88 CPU-minutes by hand at a load of 3 here (the lead's build/byhand/pdgain_cal, 09:24 UTC), against 1.06 by hand on the earlier machine in the previous session (its folder was lost with that machine). No CPU figure of this run is therefore comparable with the 5061920 run's. CPU by bench in this run, in CPU-minutes: loop 168.6 (30.4 to 41.0 a corner), model 99.9 (18.8 to 21.2), bands 53.1, jitter 34.7, flow 34.6, duty 31.6, spur 30.5, logic 17.1, ring 3.8, and `make test` 21.9 minutes of wall time. Divided by the 2.7 of the pdgain comparison, the whole comes to about 185 CPU-minutes on the earlier machine. That is an estimate, not a run. The bound (180 CPU-minutes and 110 minutes pinned to two cores) is not met on this machine. It is not shown met on any machine. `ci.time` in signoff/pending |
| RV-18 one `fast` cannot both release the bank filter before the search and keep vbp fast through it | vbp's bypass on a signal of its own, `vbp_fast`, held through band search and nearest band and released at the start of the gain step, with a release step ≤ 1 mV of vbp; the time model carries the release; the review's test: a cocotb test that `vbp_fast` is high through search and nearest band and low before the first gain count, and the startup bench at every corner (RV-16) reads the first count within 1 and the release step | `rtl/`, `tb/test_majclk.py`, `cells/ring_core.spice`, `model/timemodel.py`, `benches/startup.py` | **open; issue 19.** Study, session 23: on ring_core's study copy vbp settles within 1 mV 0.36 µs after a band step with vbp_fast = 1, and the release moves vbp −0.07 mV once the servo has learned the leakage (attempt 2). Logic: branch logic6 now also carries the calibration contract and the datasheet's start-up table. Session 22: Logic part built on branch logic6 (not merged: `.ci/run` not yet run on it; its logic bench read failures 0 of 23 tests, build/byhand/logic_full in that worktree, 14:49 to 15:13 UTC, and make test's four logic files 32 passed): `vbp_fast` from rtl/seq.sv, high from reset through start, search and nearest band, low from the gain step to lock, high again on every restart; the time model carries the release from the fit (none for today's ring, which has no vbp_fast port); test_vbp_fast passed alone (branch logic6's build/byhand/logic_t2, 2026-12-24); the flow on it: setup 0.296 ns, hold 0.0742 ns, 0 violations, 0 LVS errors (build/byhand/flow_vbp). The oscillator's bypass: a first pass on a study copy (docs/attempts/jitter.md, attempt 2); the startup bench not run |
| RV-19 a vbp filter "under 100 kHz" is not quiet | the replica path budgeted as ≤ 3 ps integrated, not as a spot density: ≥ 20 pF to vdd at ≤ 10 kHz (about 2.8 ps in power, the filter's resistor and today's sources); the review's test: the jitter bench's replica path ≤ 3 ps at slow with the filter in the deck | `cells/ring_core.spice`, `benches/jitter.py` | **open; issue 19.** Study, session 23 (attempt 2): the leakage offset removed by a thick-oxide servo at vbp (vbp − vbpr 27 µV at slow, 23 µV at fast), the capacitor in 8u/2u fingers (vbp 1.01 nV/√Hz at 1 MHz), the replica path 2.08 ps in the jitter bench at slow (run s2_jit5). Session 22: Study copy (docs/attempts/jitter.md, attempt 2): rhigh about 1.4 MΩ into about 20 pF of hv MOS capacitor, a corner of about 5 kHz at slow; the stages' gate leakage puts about 1 mV across the resistor at slow (about 10 mV at fast, estimated); the replica path's jitter not yet run on it |
| RV-20 the tuning path has no room in the ports' 3 ps | the tuning path as a line of its own, ≤ 2 ps: the V-to-I of both ports ≤ 15 nV/√Hz at 1 MHz at slow referred to the input (Rd about 4× lower at 4× the pairs' current, a narrower share to keep Kvi); the review's test: the jitter bench prints the tuning path apart from the pumps, and a .noise run of ring_ctrl's V-to-I prints its input-referred density at 1 MHz at slow | `cells/ring_ctrl.spice`, `benches/jitter.py`, the V-to-I's noise bench (not built) | **open; issue 19.** Study, session 23 (attempt 2): ring_ctrl's copy reads 33.1 nV/√Hz at 1 MHz at slow referred to the input, both ports with the bias cell's vmid and vcm, 29.2 of it the vtune diode's flicker; the jitter bench's tuning line 3.01 ps at slow (run s2_jit5) against 2. Session 22: A ring_ctrl draft into a vtune diode read 49.3 nV/√Hz at 1 MHz at slow referred to the input, both pairs, ideal vmid and vcm (docs/attempts/jitter.md, attempt 2: 3.3× over 15). In the product the fine path is still part of the tail path (12.32 ps at slow, the jitter bench in the run at 7c6e418) and of `RV-8.noise` |
| RV-21 the power budgets did not add up | ring_ctrl about 3.5 mW, the PLL ≤ 18 mW at typ (limit 20), the other blocks at their measured 2.5 mW; the review's test: the loop bench's power at typ ≤ 18 mW, and the datasheet's power by block | the cells, bench `loop`, `tools/datasheet.py` | **not started; issue 19.** Today: 5.20 mW at typ (loop bench in the run at 7c6e418; docs/datasheet.md, section 7) |

## Review of the drawn ring (issue 7)

"By hand" below is `signoff sim` on the cells of 2bba6a3 (ring_core with its six load MIMs, ring_ctrl
at iunit 2.55 µA) unless a row says otherwise. "The CI run" is `.ci/run` on a clean clone at 1b9ca24
(2026-12-23, 17:08 to 18:02, exit 0; docs/datasheet.md, section 10); the one before it, at a1e8987, failed on
two faults found there (the logic bench's DR-2 at slow_cold and the model bench's time-out at fast:
docs/failures.md).

| finding | test or run | where | state |
|---|---|---|---|
| the drawn ring core | `layout/ring_core.py` (gdstk and the kit's PCells), `signoff run signoff/ring_core.toml`: KLayout DRC, Magic extraction (capacitance only), netgen LVS, and the row ring_top (bench `ring`: band 15's tail current at the integral pump's high compliance edge) | `layout/`, `signoff/ring_core.toml`, `benches/ring.py` | **drawn checks pass** (`--only drc,lvs,pex`, 12:42 UTC): no DRC violation, LVS 62 devices and 11 ports match, 508.6 fF of wiring, 93.74 × 69.00 µm; the six stage outputs 25.88 to 26.01 fF of wiring each. ring_top by hand (13:35 UTC): typ 1642, slow 1260, slow_cold 1518, fast 2124, fast_hot 1841 MHz (≥ 950). Planted fault `ring_layout_o1p_open` (one Via2 left out): LVS fails. The CI run: `signoff run signoff/ring_core.toml` **SIGNOFF PASS** (DRC, LVS, extraction, ring_top at five corners, the planted fault caught); the amplifier rows' pin wiring later moved into one helper with the geometry unchanged (the same 3476 shapes, compared shape by shape, and the same SIGNOFF PASS by hand at 17:02 UTC) |
| DR-8 (extracted) | the ring bench on the drawn ring against `--schematic` at the same tail current, five corners; `MAJCLK_DR8=1` bands (iunit window); then `bands` at five corners on the drawn ring | `make dr8` | **done.** The wiring was 21.8 fF a stage output against the first cut's 140 fF estimate, and iunit alone could not re-centre (docs/failures.md): six 8.8 µm MIMs (~118 fF) went on the outputs. With them, drawn against schematic, f_top at iunit 2.55 µA: typ 1642.1/1762.8 = 0.932, slow 1259.7/1354.4 = 0.930, slow_cold 1518.1/1629.6 = 0.932, fast 2123.5/2268.9 = 0.936, fast_hot 1841.4/1957.2 = 0.941 (ring bench, 13:35 UTC). iunit window (band 15 high ≥ 1050, band 0 low ≤ 540 MHz): typ 1.40–4.47, slow 1.91–5.09, slow_cold 1.61–5.26, fast 1.07–3.75, fast_hot 1.17–3.41 µA; iunit 2.55 µA, also under fast_hot's swing bound (~2.8 µA). bands by hand at 2.55 µA: band 0 low 218 to 406 MHz, band 15 high 1260 to 2124 MHz, overlap ≥ 64.1% at every corner. The loop: fits regenerated (modelfit, five corners): codes 2 to 27, bandwidth 1.92 to 2.13 MHz, phase margin ≥ 65.7°, lock 30.7 µs; K0 217 kept (`tools/regmap.py --k0-scan` names 215; 217 keeps codes 2 to 27) |
| DR-10 (jitter) | bench `jitter` at slow (and typ for the figure of merit): each source in ps, L(1 MHz) | `benches/jitter.py`, `benches/ringnoise.py` | **bench runs; the row is missed.** By hand (14:40 UTC, `--out build/h13/js2`, jt2): rj 61.5 ps at slow (limit 10): the ring's replica path 58.9 ps, the stages' thermal noise 12.4, the tail path 9.95 (RV-8), pumps 2.9 (cp_prop's Rp), PFD and divider 0.3, the assumed crystal 0.2 ps; free-running L(1 MHz) −74.8 dBc/Hz against −96; FoM −125.7 dB at typ (stretch −140). ISF cross-check within 0.25 dB of the noise-shaping estimate. The CI run (injections now in 210 ns records at 20, 60 and 100 MHz: docs/failures.md): **rj 60.8 ps** at slow: replica path 57.8, stage thermal 12.3, tail path 12.2, ring low-frequency 6.9, pumps 3.0, PFD and divider 0.3, crystal 0.2 ps; L(1 MHz) −77.6 dBc/Hz closed loop, −74.8 free-running; ISF within 0.24 dB; FoM −126.0 dB at typ. `majclk:spec:jitter` in signoff/pending |
| the replica path's noise (new, this stage) | `benches/ringnoise.py`'s `replica` source: vbp's noise (43 nV/√Hz at 1 MHz, typ) times the frequency's sensitivity to vbp (−11.5 GHz/V typ, −7.8 slow) | `cells/ring_core.spice` | **open**: the swing reference's 75 to 150 kΩ rppd and the replica OTA sit directly on vbp inside the port's ~40 MHz bandwidth (RV-7). Split by device at slow (docs/attempts/jitter.md, attempt 1, noiseless device copies in a scratch deck): the swing reference side about 44 ps of the 57.8 (thermal noise of XMnd, XMnc, XMrp and Rb into sref), the replica half stage 31.6 ps (the bias load's flicker) and the replica amplifier about 20 ps, in power; a trial on a schematic copy read rj 32.1 ps against 66.0, not adopted (the sref filter has no fast-start bypass; the port's t50 4.98 ns against 5) |
| RV-9 on the drawn ring | `bands` prints the band nearest 800 MHz at −40 and 125 C against the corner's own temperature (`dr6_drift_span_pct`) | `benches/bands.py` | **open at slow**: the CI run: typ 2.1 %, slow **28.5 %**, slow_cold 10.2 %, fast 8.6 %, fast_hot 3.4 % of the span (limit 25 %; slow was 19.1 % on the schematic ring); the model's DR-6 ramp still stays locked at slow at every N with vint 92 mV inside compliance (model bench, the CI run). `RV-9.slow` in signoff/pending |
| the top bands at fast_hot | `bands` at fast_hot: band 14's high edge read 47 mV of peak swing at iunit 3.2 µA (band 13's at 3.6) | `cells/ring_ctrl.spice` (iunit) | **held by iunit 2.55 µA**, 11% under the ~85 µA of vbn current where the swing collapses |

## Review of the second stage (issue 13, the oscillator's second cut)

"By hand" below is `signoff sim signoff/majclk.toml BENCH --corner C` on this stage's final cells
(ring_core c039d25, ring_ctrl cb2c9fc), with the pumps of ee62cab for the model rows, except where
a row names the final cells (ring_core and ring_ctrl of 026372e: RV-8's attempt 2 and DR-3's four-cell
reference); "CI run" is `.ci/run` on a clean clone of this stage (that stage's README, "Results"), the last one at
7e543b6 on the final cells.

| finding | test or run | where | state |
|---|---|---|---|
| RV-7 the control port starts the wrong way and lags ~22 ns | ring_core: no MIM on vbp, the replica OTA at ~42 µA from ring_core's own V/R current, loads 12u/0.26u (a quarter of the gate area on vbp), 32u pairs, fingers of 8 µm or less; `port` (benches/port.py): vpp − vpn stepped 20 mV in 50 ps at the band nearest 800 MHz, vint = vmid, frequency period by period, (1 − a·sτ)/(1 + sτ) fitted; `bands` prints it at every corner; the model fit takes it at every corner into the sampled loop, its continuous check, the step response and the time model | `cells/ring_core.spice`, `benches/port.py`, `benches/bands.py`, `model/` | **port met at every corner.** bands by hand: t50 2.71 ns typ, 3.57 slow, 2.95 slow_cold, 2.23 fast, 2.74 fast_hot (limit 5 ns); lag at 2 MHz 2.16, 2.80, 2.60, 1.78, 2.04° (limit 5°); no wrong-way start at any corner (port_wrong_pct 0); τ 1.74 to 2.81 ns, a 0.14 to 0.82. The previous core on the same bench: typ 22.1 ns, 43.7% wrong way, 21.9°; slow 25.1 ns, 24.4° (docs/attempts/step_agreement.md, attempt 2). Model with the port, K0 217 (tools/regmap.py --k0-scan on the five fits of modelfit by hand): bandwidth 1.881 to 2.125 MHz and phase margin ≥ 65.8° at every corner and N = 12..19; the model bench in the CI run reads the same (1.881 to 2.125 MHz, 65.78 to 70.13°), trim codes 2 to 28, and its continuous-time check at N = 16 2.16 to 2.35 MHz and 62.2 to 63.5°. step_agreement in the CI run (loop bench, K0 217): typ 6.9%, slow 11.2%, slow_cold 15.6%, fast 10.0%, fast_hot 6.1% against 20% (the previous stage: 20.6, 28.1, 30.0, 16.6, 14.5%); the step overshoot 38.7 to 56.8 ps (was 74 to 150) On the final cells (RV-8's attempt 2 and the four-cell reference), CI run at 7e543b6: t50 2.93 typ, 3.81 slow, 3.18 slow_cold, 2.33 fast, 3.01 fast_hot ns; lag 2.43, 3.09, 2.63, 1.88, 2.34°; no wrong-way start; the model with K0 217 (still named by the scan on the regenerated fits) 1.871 to 2.118 MHz and ≥ 66.0°, trim codes 2 to 27; step_agreement 9.2, 13.9, 11.4, 10.0, 6.0% |
| RV-8 the control path makes about 28 ps of jitter | ring_ctrl: mirror ratio 1.39 into each ring tail (was 10.5), 0.14 V of rppd under every bank cell, the V-to-I outputs taken differentially, the pairs' standing current from the filtered bank (attempt 1); the vbn diode and ring_core's tails at l = 1 µm, W/L kept (attempt 2); `blk_ctrl_noise`: .noise of ring_ctrl into copies of the ring's four tails (drains at 0.50 V, the ring's own tail node) at slow's N = 16 lock point (band 5, vint 0.560 V from this stage's fit) | `cells/ring_ctrl.spice`, `cells/ring_core.spice`, `benches/blk_ctrl_noise.sp` | **not met.** blk_ctrl_noise by hand at slow, 1 MHz: 2.01e−15 /Hz at band 5, vint 0.560 V (1.73e−15 typ) against 8e−16; at the earlier point (band 9, vint 0.537 V) 2.52e−15 against attempt 1's 3.63e−15 and the first cut's 2.64e−14 (the same bench on the earlier cells); L(1 MHz) from it alone −92.1 dBc/Hz against −96. A device-by-device split (PSP's own sid and sfl times each device's transfer to the tail current) puts 1.4e−15 of the 2.3e−15 in white noise, 1.36e−15 in the fine path's two mirrored sides: it falls only with more current (7.8e−16 in a scratch deck at about 3× ring_ctrl's power) or with tails that are themselves degenerated V/R sources (ring_core's headroom re-planned). Attempt 2 cost slow's band drift over temperature 7.0 → 19.1% of a span (limit 25) and the port's t50 at slow 3.57 → 3.80 ns (limit 5) (bands by hand, five corners). Open: `RV-8.noise` (docs/attempts/ring_ctrl_noise.md, attempts 1 and 2); the jitter bench will judge the whole |
| RV-9 a band drifts 54 to 65% of its span at slow | ring_core's swing reference as a |vgs| multiplier (pmos 7u/1u, Ra 288u, Rb 74u of rppd): the swing's level spreads across process so each corner sits on the temperature slope it needs; `bands` prints the band nearest 800 MHz at −40 and 125 C against the corner's own temperature and `dr6_drift_span_pct`; the model bench's temperature ramp (DR-6) at every corner and N | `cells/ring_core.spice`, `benches/bands.py`, bench `model` | **met.** bands by hand, drift from −40 to 125 C as a share of the span: typ 5.8%, slow 7.1%, slow_cold 4.6%, fast 4.3%, fast_hot 6.6% (limit 25%; slow was 53.8%). DR-6 ramp, model bench in the CI run: dr6_stays_locked = 1 and 0 lost windows at all five corners, every N (least vint margin 257 mV, fast_hot) On the final cells, CI run at 7e543b6: typ 2.0%, slow **19.1%**, slow_cold 3.9%, fast 0.4%, fast_hot 0.7% (the tails at l = 1 µm moved slow's the most; not looked into); DR-6 stays locked at every corner and N (least vint margin 191 mV, slow) |
| RV-10 after extraction the ring can't reach 950 MHz at slow | lighter stage (32u pairs, 12u/0.26u loads); `MAJCLK_DR8=1` bands at slow | `cells/ring_core.spice` | **met.** `MAJCLK_DR8=1 signoff sim signoff/majclk.toml bands --corner slow` by hand: at the 0.45/0.6 end (cw_o ×1.62, ratio 0.750) band 15's high edge reads 1091.3 MHz at iunit 3.6 µA (1072.8 at 4.8 µA) against 1.0 GHz (was 909 MHz). vbp there was 32 mV at 1093 MHz on a scratch deck of the core before its swing reference's last change (attempt 2), so the top sits at vbp's floor; the bench's own aim at that end (1312.5 MHz) is not reached, so it prints no dr8_iunit045 On the final cells (RV-8's attempt 2, by hand with the same command, before the four-cell reference, which moves no band figure at slow): 1104.4 MHz at iunit 3.6 µA, 1085.6 at 4.8 µA; vbp 29 mV in a scratch copy of that deck |
| RV-11 smaller items | the loop bench's reference through a kit `sg13g2_buf_1` from a 1 kΩ source with 100 ps edges (the step switched before it); `bands` prints the supply pushing (`push_mhz_mv`); the trim codes within 2 to 29: both pumps' unit currents 1.28× lower and K0 217 from `tools/regmap.py --k0-scan`; `.ci/run` prints its CPU time and each bench's wall and CPU time (benches/runtime.py); the loop bench cut to 1.2 µs of settling, a 20-cycle window and a 20-cycle step record; then (CI time, attempt 2) the loop bench on the committed fit, which the model bench compares with its own, and a start that moves vint by Kvp/Kvi times the proportional port's offset, with 0.6 µs of settling | `benches/loop.py`, `benches/bands.py`, `cells/cp_int.spice`, `cells/cp_prop.spice`, `tools/regmap.py`, `.ci/run` | **done.** Pushing by hand: 0.245 MHz/mV typ, 0.286 slow, 0.223 slow_cold, 0.250 fast, 0.264 fast_hot (was 0.33 at slow). Trim codes 2 to 28 over every corner and N at K0 217 (the scan). Cuts (by hand at 8170d41's cells, ideal reference, against that stage's CI run): typ static phase 32.9 against 35.1 ps and step error 20.59 against 20.59% (cycles of the long run read in the new windows), slow_cold 51.7 against 54.7 ps and 30.68 against 30.0%: within 5 ps and 2 points; a 0.8 µs settle read 7.6 ps off and was dropped. The buffered reference moves the static phase itself (typ 6.3, slow_cold 11.5 ps on those cells): its edge is slower than fb's at the PFD. Times: docs/attempts/ci_time.md. Attempt 2 of the CI time (docs/attempts/ci_time.md): runs by hand of the loop bench with the moved start and 1.2 µs of settling, five corners, on the cells of the CI run at 4968fa0 (`MAJCLK_JOBS=1 signoff sim signoff/majclk.toml loop --corner C`): the 20-cycle window from 0.6 µs reads within 1.8 ps of the window from 1.2 µs at every corner (typ 1.1, slow 1.2, slow_cold 0.6, fast 0.0, fast_hot 1.8 ps; halves at most 1.1 ps apart), against RV-5's 5 ps; before the moved start the same reading was 4.7, 3.6, 0.3, 0.3 and 10.0 ps off (the CI run at 4968fa0's own cycles). vint ended 0.12, 0.21, 0.09, −0.04, 0.28 mV from its start (0.67, 0.62, −0.03, −0.08, 1.48 mV before). The cut loop bench then ran in the CI run at 7e543b6: static phase 0.8 to 28.4 ps, step error 6.0 to 13.9%, every window's halves within 1.2 ps; the whole `.ci/run` 34.5 minutes and 193.1 CPU-minutes (docs/attempts/ci_time.md, attempt 2). A 50 ps step cap moved typ's static phase 6.3 ps and was not kept |
| DR-3 (rerun on the new cells) | `startup` at every corner from power-up (row start_count); the cause of the earlier misses located with scratch decks of the bank alone and of the oscillator alone (docs/attempts/dr3_startup.md) | `cells/ring_ctrl.spice`, `benches/startup.py`, `benches/powerup.py` | **met at every corner** (−0.13 at slow_cold to +0.96 at fast_hot; startup in the run at 61d64e6). What holds it: the reference as four cells (m = 4 on the reference diode, its Rs, the pass device and Rref; +0.05 mW) and the 16 µm bypass switch, which together bring the ~27 pF of filtered gates from near vdd to the reference within START's 32 cycles. fast_hot's +0.96 is the bank's leakage step across the filter resistor, which the bypass removes until the release: `DR-3.fast_hot` |
| case 2 the bank filter's release | the model fit measures vbn 2 and 5 µs after `fast` falls (the bands bench's release decks, from power-up) and fits release_step and tau_bank into the time model | `model/fit.py`, `model/timemodel.py` | **done.** Model bench in the run at 61d64e6: release step 0.31% typ, 0.24% slow, −0.37% slow_cold, 0.68% fast, 1.93% fast_hot; tau_bank 6.2, 11.2, 5.1, 4.1, 9.0 µs; with them the time model's DR-2 sweep locks every case within 40 µs at every corner (typ 1458 of 1458, slow 1374, slow_cold 1685, fast 1453, fast_hot 1205; no false unreachable) and the lock time is 30.7 to 32.0 µs |

## Review of the first cut

| finding | test or run | where | state |
|---|---|---|---|
| RV-1 the fine-tune range fixed in current: loop gain moves 11× | ring_ctrl mirrors the V-to-I pairs' output through a second bank of the main bank's leg weights, so the fine current is ±14% of the band's own current; `bands` prints Kvi/f at each band's centre (`kvif_bK`), its mean and spread, span and pitch; the model bench prints the bandwidth after trim at every N and corner | `cells/ring_ctrl.spice`, `benches/bands.py`, bench `model` | **partly met.** Runs: bands in the CI run, every corner. Kvi/f spread over the 16 bands: typ 137%, slow 220%, slow_cold 191%, fast 121%, fast_hot 124%, against ±15%; span S 14.2 to 68.7% of f against 15 to 25%; pitch at most 49.4% of a span (limit 50%). The cause is ring_core's curved f(I), not the share (exact by construction). The trim still holds the rows: bandwidth 1.93 to 2.35 MHz and PM 65.3 to 69.8° over every N and corner (model bench in the CI run). Open: `RV-1.spread` |
| RV-1 (band step, DR-10) | `bands`: frequency 320 ns after band 7 → 8 against band 8 settled (`dr10_settle_pct`), both read late with the same step | `benches/bands.py` | **done, met**: 0.038% typ, 0.071% slow, 0.024% slow_cold, 0.022% fast, 0.064% fast_hot against 0.2% (bands in the CI run): each leg is steered between vbn and a followed dummy node, so no leg turns off. The first cut's 0.22 to 0.56% was mostly a reading 6 ns after start-up, while the replica loop settled (docs/failures.md) |
| RV-2 the ring's top at slow | loads 24 µm, band3 doubling the mirror ratio, the swing from a reference that follows the loads' threshold (now a V/R current into a pmos diode and R2, DR-6); `bands` high_mhz at every corner; DR-8 rerun at slow | `cells/ring_core.spice`, `make dr8` at slow | **top met; DR-8 at slow: see DR-8.** band 15's high edge: typ 1606, slow 1184, slow_cold 1580, fast 2006, fast_hot 1596 MHz (≥ 1050; bands in the CI run). The first repairs' swing law (a pmos |vgs| at the ib leg's current) cost DR-6; the V/R reference of this stage keeps the top (below) |
| RV-3 presc45 fails to swallow at fast; the divider never tested over its range | the 20 ps step ruled out first (2 ps cap: still 16); cause found and fixed in the cell; `div_sweep` drives presc45 and divctl through d2s's clk_div, N 12..19 at 200, 450, 700, 1000, 1500 and 2350 MHz (0.9× band 0's lowest edge, 222.8 MHz at slow_cold, to 1.15× the highest top, 2006 MHz at fast) | `cells/presc45.spice`, `benches/div_sweep.py` (by hand), `benches/blk_div.sp` | **prescaler fixed; d2s repaired; the sweep exact where run.** Cause in presc45: charge sharing from the flops' pmos stack node onto x while clk is high (lost the swallow at fast 450 to 500 MHz and at fast_hot up to 1 GHz); fix: clock pmos next to x. blk_div (ideal clock) exact at every corner. d2s dropped input cycles above 1.8 GHz (slow) and 1.4 GHz (slow_cold) until its repair (docs/failures.md, d2s). `signoff sim signoff/majclk.toml div_sweep --corner C` by hand on this stage's cells: div_ok_all = 1 at typ (16.3 minutes), fast (17.6) and slow_cold (15.7) on the new grid, and at slow on the former grid, 450 MHz to 2.25 GHz (9.6 minutes); fast_hot's run on the new grid, at low priority beside the CI run, did not finish within its 20 minutes. Open: `d2s.top_rate`, `DR-7` |
| RV-4 cp_int's dummy-node follower | two-stage Miller follower halves (NMOS- and PMOS-input), copied-current loads; blk_cp_int's lock transient at 0.15, 0.2, 0.3, 0.45 V, vdd/2 and vdd − 0.3 V, printing dm − vint, net charge per cycle and per-pulse match | `cells/cp_int.spice`, `benches/blk_cp_int.sp` | **done.** `signoff sim signoff/majclk.toml blk_cp_int --corner C`: dm − vint within −1.4 to +1.3 mV from 0.2 V to vdd − 0.3 V at all five corners (7 to 19 mV before); net charge per lock cycle at 0.2 / 0.3 V / vmid / vdd − 0.3 V: typ 0.049 / −0.007 / 0.005 / −0.009 fC, fast_hot 0.19 / 0.027 / −0.015 / −0.084 fC (first cut −0.66 fC at vdd − 0.3 V, fast_hot). Both hold from 0.2 V up; the per-pulse match at fast_hot is 4.9% at 0.3 V with dm within 1.3 mV (cause not found; not a budget figure) |
| RV-5 the static phase figure: accuracy and operating point | the loop bench runs at the band and trim code of the model's calibration at that corner, reads fb − ref edges (the row's figure) and up − dn widths, each as two halves of 50 cycles that must agree within 5 ps; one comparison run at reltol 1e-4 with a 5 ps step cap | `benches/loop.py` via `benches/model.py --loop` | **done.** Comparison run (by hand, at commit 41fd009, whose cells are those of the CI run at fefbed9): `MAJCLK_LOOP_OPTIONS="method=trap reltol=1e-4" MAJCLK_TSTEP_MAX_PS=5 MAJCLK_STEP_CYCLES=2 signoff sim signoff/majclk.toml loop --corner typ` (93 minutes of wall time): band 5 / trim 6, fb − ref 43.57 ps (halves 43.05 / 44.09), up − dn 17.40 ps, against the CI run's 43.7 / 17.7 ps at reltol 2e-3 and a 25 ps cap: within 0.2 ps, against RV-5's 5 ps (its 2-cycle step record is not a step_agreement figure). CI run: typ band 5 / trim 6, fb − ref 43.7 ps, up − dn 17.7 ps; slow 11 / 12, 38.5 / 7.6 ps; fast 1 / 4, 27.5 / 10.1 ps; fast_hot 7 / 10, 6.7 / 10.8 ps (limit 100). The two readings differ by up to 26 ps (typ): the PFD's outputs are not symmetric in time with its inputs. In the first CI run of this stage the 0.5 µs settle left the halves 8 to 22 ps apart at typ, slow and fast_hot (a ~0.4 µs tail as the pumps' offset builds up, after one vint correction left 0.035% of frequency error): the bench now settles 1.5 µs after a second correction. An earlier start of the comparison run was stopped when the settling changed; the run above is on the 1.5 µs settling |
| RV-6 the loop deck's speed | divctl in 85 hand TSPC transistors instead of 388 (kit flops and gates); 50 steps a cycle (25 ps); one closed-loop run for the static phase and then the phase step; every corner in CI | `cells/divctl.spice`, `benches/loop.py` | **done but for the 40-minute bound at most corners.** CI run of this stage, all five corners in parallel beside `make test` (by-hand runs at low priority shared the machine for its first hour): typ 42.0, slow 39.2, slow_cold 41.8, fast 43.1, fast_hot 38.3 minutes a corner, the model fit's 9 minutes included (the closed-loop run itself 29.8 to 33.2 minutes), against 40; the whole `.ci/run` 54.7 minutes against 100 (that stage's README, "Run times"). The first repairs' CI run: typ 38.5, slow 36.7, fast 40.8, fast_hot 39.6. A second CI run at bf8188f with nothing else running: typ 42.6, slow 39.5, slow_cold 43.0, fast 46.2, fast_hot 41.3 minutes; whole `.ci/run` 56.3 minutes. Open: `RV-6.time`. This stage (CI run at 5fc1136, the closed loop cut to 2.0 µs): typ 39.1, slow 35.1, slow_cold 39.0, fast 42.3, fast_hot 38.2 minutes a corner (the closed-loop part 25.0 to 29.3), whole `.ci/run` 55.1 minutes and 309.6 CPU-minutes against issue 13's 45: open, `ci.time`. Then (the loop bench on the committed fit, 0.6 µs of settling after a start that moves vint; RV-11): CI run at 7e543b6, typ 20.7, slow 19.2, slow_cold 19.4, fast 18.9, fast_hot 16.4 minutes a corner; whole `.ci/run` 34.5 minutes and 193.1 CPU-minutes: **met** |
| PFD reset pulse at slow | reset NAND's series NMOS and yu restore at 3 µm | `cells/pfd.spice`, blk_pfd at every corner | **done**: 164.5 ps typ, 224.6 slow, 214.6 slow_cold, 121.0 fast, 129.9 fast_hot (100 to 250); 20 ps offset 23.2 to 24.5 ps (15 to 25); lkd cases unchanged |
| `make plots` needs matplotlib | `make deps` installs the packages the project imports (pytest, cocotb, numpy, matplotlib); `plots`, `test`, `sim` and `signoff` depend on it | `Makefile` | **done** |

## Design review of the plan

| finding | test or run | where | state |
|---|---|---|---|
| DR-1 proportional path holds the count in calibration | transistor: the `pll` deck with the loop open, vint preset to vlo then vhi, fb's frequencies against the oscillator alone (`MAJCLK_DR1=1`); logic: cocotb `test_dr1`, every cycle from bias_en to release has en_pfd 0, hold 1, preset 1, and the release is one edge | `benches/loop.py`, `tb/test_majclk.py` | **done.** Transistor part: `MAJCLK_DR1=1 signoff sim signoff/majclk.toml loop --corner typ` on this stage's cells, at the calibration's band 5 and trim 6: the pll with the loop open reads 670.3 MHz at vlo and 846.2 MHz at vhi, Kvi 439.9 MHz/V, against 448.3 MHz/V of the oscillator alone at the same band and ideal vint: **−1.9%, within 2%** (the preset buffer's landing offsets, `cp_int.preset_offset`, are most of it). cocotb `test_dr1` passes (CI run) |
| DR-2 search ends beside the target; reach too narrow | time model: N·fref swept from band 0's to band 15's vmid frequency in 0.1% steps at every corner (model bench); cocotb: every adjacent band pair at each corner's fit (a subsample of the 0.1% grid: 8 points a pair, 4 plus the points where the nearest band flips, as the test says) | bench `model`, `tb/test_majclk.py` | **done.** Time model, model bench in the CI run (cases / locked within 40 µs / false unreachable / worst vint margin to compliance): typ 1371 / 1371 / 0 / 313 mV; slow 1247 / 1247 / 0 / 264 mV; slow_cold 1654 / 1654 / 0 / 329 mV; fast 1374 / 1374 / 0 / 357 mV; fast_hot 1080 / 1080 / 0 / 294 mV. cocotb (CI run, the RTL with the time model at each corner's fit, K0 204): 165 cases a corner, all locked within 40 µs (worst 32.5 to 34.0 µs), 0 false unreachable, worst vint margin 261 mV (slow) to 358 mV (fast); at the nominal stand-in 105 / 105. On the drawn ring's fits (issue 7's CI run at 1b9ca24; K0 217): 165 of 165 a corner lock within 40 µs, 0 false unreachable; the run before it failed 24 band-0 cases at slow_cold, a harness fault (an fb edge at the reference edge dropped; docs/failures.md), not the logic's. The bring-up case (issue 8): the C bring-up code (sw/) against the register model with N·fref at the midpoint of two adjacent bands' vmid frequencies, at the typ, slow and fast fits: OK and locked each time (bench `bringup`, by hand at 18:00 UTC; typ on band 7 at a reference scale of 1.00538) |
| DR-3 start shorter than the bias settling | `startup`: from power-up (the supply ramped with bias_en low) on the logic's schedule (rdy, its synchroniser, 32 cycles, fast released, SETTLE and 16 cycles), bias and ring_ctrl into ring_core's tails, the ring's frequency at each count window's vbn; the first search window's count against the settled count at every corner (row start_count); `MAJCLK_STARTUP_PLL=1` runs the whole pll deck instead | `benches/startup.py`, `benches/powerup.py` | **met at every corner** (−0.13 to +0.96 counts, the review of the second stage above); fast_hot's +0.96 is inside ±1 by 0.04: `DR-3.fast_hot` |
| DR-4 fb counts too coarse for the trim | model: trim with quantised clk4 counts over 32 window phases at every N (`dr4_k_err_max_pct`); cocotb: code, DCOUNT and reach bit-exact against model/calib.py at N 12..19 and three window phases, and `test_dr4` at each corner's fit | bench `model`, `tb/test_majclk.py` | **met.** Model bench in the CI run, 32 window phases at every N: 2.62% typ, 2.51% slow, 3.03% slow_cold, 1.49% fast, 2.08% fast_hot against ±6%, with the pumps' unit currents 1.21× lower and K0 204, which splits the trim's clamps between slow_cold (code 0 at N = 12) and slow (code 31 at N = 19): the codes the corners need span about 3.3× against the DAC's 3.13×. cocotb (CI run): the RTL's code, DCOUNT and reach equal model/calib.py's bit for bit; `test_dr4` passes, k error 2.54% typ, 2.38% slow, 2.85% slow_cold, 1.39% fast, 2.01% fast_hot |
| DR-5 lock detection blind to dead clocks | cocotb: ref stopped 2 µs, a runt ref pulse, fb stopped, 10⁴ locked windows with fb swept ±300 ps | `tb/test_majclk.py` | **done on the RTL** (CI run): ref stopped 2 µs: locked falls after 15 cycles, `ref_lost` set, relock when it returns; a runt ref pulse: loss of lock after 62 cycles; fb stopped: loss of lock after 63 cycles, then `fb_dead` and ERROR; 10⁴ locked windows with fb swept ±300 ps: 0 false losses of lock. Gate level (issue 8; benches/logic_gl.py on the routed netlist with the kit cells' Verilog models and the slow corner's SDF, by hand, 19:30 UTC): 20 of 22 tests pass, DR-5's four among them (ref stopped: locked falls after 15 cycles and relocks; runt: 63 cycles; fb stopped: 63 cycles, then fb_dead; 10⁴ locked windows with fb swept ±300 ps: 0 falls, counts 63/64/65 = 43/9915/42); test_dr2_fast and test_dr2_fast_hot fail on the bench's own edge-lag check (`DR-5.gatelevel`). Routed logic: setup slack 0.277 ns (slow), hold 0.069 ns (fast), 0 violations, LVS match (bench `flow`) |
| DR-6 a fixed band drifts with the bias law | the time model calibrates at −40 C, ramps to 125 C over 1 ms and back (drift from the fit's −40 and 125 C ring points) | bench `model` (`dr6_stays_locked`) | **met** (this stage, RV-9 above). Model bench in the CI run: dr6_stays_locked = 1 at all five corners and every N, 0 lost windows, least vint margin 257 mV (fast_hot). bands by hand: the band nearest 800 MHz moves 4.3 to 7.1% of its span from −40 to 125 C (slow was +53.8% at −40 C in the previous stage, with the swing reference of a pmos diode plus R2) |
| DR-7 ring outruns its divider | div_sweep through d2s from 200 MHz to 2.35 GHz at every corner (RV-3 above); the run with the real ring at its clamp | `benches/div_sweep.py` | partly done (RV-3 above): exact wherever run on this stage's d2s; open (`DR-7`): fast_hot on the new grid, and the run with the real ring at its clamp. Second stage, final cells (grid up to 2.85 GHz = 1.15× fast's top of 2460 MHz in the CI run at 7e543b6; `signoff sim signoff/majclk.toml div_sweep --corner C` by hand): exact at every N from 200 MHz to 2.85 GHz at typ and fast; at slow_cold exact to 2.35 GHz (1.23× its own top, 1906 MHz), 7 of 8 N fail at 2.85 GHz. Still open: slow and fast_hot on this grid, and the ring-at-its-clamp run |
| DR-8 band plan does not cover extraction loss | `bands` with `MAJCLK_DR8=1` at slow on the repaired ring (RV-2 above) | `make dr8` (at typ) or by hand at slow | **done at slow on the schematic** (RV-10 above): `MAJCLK_DR8=1` bands at slow by hand on this stage's cells: band 15's high edge 1091.3 MHz at iunit 3.6 µA at the 0.45/0.6 end (was 909.4 MHz); at the 0.8/0.6 end dr8_iunit08 2.40 µA. The extracted ring: see "Review of the drawn ring" above (done) |
| DR-9 loop bench cannot run in its time | the loop bench timed at every corner in CI; one long step run outside CI (150 cycles) | `benches/loop.py` | **done.** Times: RV-6 above. The long run: `MAJCLK_STEP_CYCLES=150 signoff sim signoff/majclk.toml loop --corner typ` (3 µs of step record, 57.8 minutes at low priority beside the CI run): step_error_pct 17.69% over 150 cycles, the same as the CI run's 50-cycle figure, since the largest difference comes at the third cycle after the step; beyond 50 cycles the two responses differ by at most 3.4% of the step and end within 1.4 ps of each other. The short window moves step_error_pct by 0 points (bound 2) |
| DR-10 jitter budget books the tail path in the wrong place | band step (RV-1 above) done; the jitter bench comes with the drawn ring | `benches/bands.py` | band step met; the jitter bench runs ("Review of the drawn ring" above): the row is missed, `majclk:spec:jitter` |

## Second review (cases read from the plan)

| case | what was checked | state |
|---|---|---|
| 1 clk4 is f·P/N | the logic's gain windows count clk4 against 256·P, k = (K0/16)·4P/Δ (docs/calibration.md); the time model generates clk4 as f·P/N; cocotb `test_trim` checks the code bit-exact against model/calib.py at N 12..19 (P = 3 and 4) | **done**: `test_trim` passes (CI run) |
| 2 the bank filter still settling in the search | the sequencer holds `fast` until rdy + 32 cycles and waits SETTLE (100 cycles) after it; the bands bench measures the release step: −0.25 to +1.49% 2 µs after `fast` falls, −0.14 to +1.06% at 5 µs (bands in the run at 61d64e6; fast_hot the largest), larger than the counts' resolution, and the time model's release step is a first-cut parameter | **done** (this stage): the model fit measures the release at every corner and the time model carries it (release step −0.37 to +1.93%, tau_bank 4.1 to 11.2 µs: model bench in the run at 61d64e6); DR-2's sweep locks every case within 40 µs with it |
| 3 lkd blind to an early fb | pfd's lkd (blk_pfd: lkd_m3000 = 1 at every corner); cocotb `test_case3_fb_early` and `test_case3_ring_fast` (vint at 0.300 V, ring 1% fast: locked clears) | **done**: both pass (CI run) |
| 4 nearest band too coarse | the logic counts clk4 over 64 cycles in the band found and its neighbour against 64·P; cocotb `test_case4_nearest` at N 12..19 | **done**: passes, and the RTL's clk4 counts equal the bench's own count of delivered edges (CI run) |
| 5 the static-phase window averages the settling | the loop bench starts locked (the open-loop start passes), settles 0.5 µs, and fails unless both readings' halves agree within 5 ps | done in the first cut; kept |

## Benches and tools run by hand

No row reads these benches, so `signoff run` leaves them out; each serves a finding above and runs
with `signoff sim signoff/majclk.toml BENCH --corner C` (or `make sim BENCH=... CORNER=...`):
`port` (RV-7), `blk_ctrl_noise` (RV-8), `bias_start` (issue 27; tests/test_bias_start.py also runs it), `startup` with `MAJCLK_STARTUP_PLL=1` (DR-3 on the whole pll deck; without it the row start_count reads it), `div_sweep` (RV-3, DR-7), `acquire`,
`modelfit` (writes `model/fits/CORNER.json`, the cocotb bench's per-corner parameters; commit the
file), `logic_gl` (DR-5 at gate level) and the `blk_*` block benches (`blk_ring_gain` and
`blk_d2s_range` hold the block passes that no budget reads, split off `blk_ring` and `blk_d2s` in
issue 18 so that `make test` runs only what its budgets read). The tools:

- `python3 benches/flow.py --through floorplan` (or `place`): the logic's flow up to that stage, then
  the setup slack at slow and fast with ideal clocks, a minute's look at whether the constraints
  close (the planted fault flow_ref_period's command);

- `python3 benches/logic.py [TEST ...]`: the cocotb bench, or some of its tests;
- `python3 tools/datasheet.py RUN_ROOT "RUN NAME"`: the datasheet's row and power tables from a CI
  run's checkout;
- `python3 tools/regmap.py`: the register table's generated files (`--k0-scan` chooses K0 from the
  five fits);
- `python3 tools/plot_phase_noise.py RUN_FOLDER`: docs/phase_noise_slow.png from a jitter run's
  phase_noise.csv.

## The front page's commands, tried by hand

`make sim`, on a clean clone at 1b9ca24 (issue 7's stage) with an empty HOME on 2026-12-23 (18:11
to 18:34, with helpers' runs at nice 19 beside it): 22.9 minutes, exit 0, and it printed the CI
run's typ figures (static phase 2.50991 ps, step error 8.59831 %, 5.18336 mW); it reads the
committed typ fit instead of fitting. `make test` is what `.ci/run` runs (84 passed and 2 listed
misses in the CI run at 1b9ca24). `make sim` was not tried again in issue 18; `make test` passed inside the pinned run on a clean
clone with an empty HOME at f364901 (90 passed and 2 listed misses, 14.4 minutes on two cores).
