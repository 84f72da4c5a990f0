# majclk review table

Every finding of the design review of the plan (DR-1 to DR-10), of the review of the first cut
(RV-1 to RV-6 and the two smaller items with them) and every case of the second review, with its
test or run, where it lives, and its state. "Done" means the run was made and its result is given,
with the run that made it; a finding whose test needs a part not built yet names it, and its key in
`signoff/pending` carries it. "CI run" is `.ci/run` on a clean clone of this stage (README,
"Results").

The model figures below come from `signoff sim signoff/majclk.toml modelfit --corner C` (the model
bench writing model/fits/C.json; the same script and figures as bench `model`), one run a corner on
this stage's cells, K0 = 157 (the first repairs). Where a row says "model bench in the CI run", the figure is from
the bench `model` in `.ci/run` on a clean clone of this stage's end (54.7 minutes, exit 0), K0 = 204.

## Review of the first cut

| finding | test or run | where | state |
|---|---|---|---|
| RV-1 the fine-tune range fixed in current: loop gain moves 11× | ring_ctrl mirrors the V-to-I pairs' output through a second bank of the main bank's leg weights, so the fine current is ±14% of the band's own current; `bands` prints Kvi/f at each band's centre (`kvif_bK`), its mean and spread, span and pitch; the model bench prints the bandwidth after trim at every N and corner | `cells/ring_ctrl.spice`, `benches/bands.py`, bench `model` | **partly met.** Runs: bands in the CI run, every corner. Kvi/f spread over the 16 bands: typ 137%, slow 220%, slow_cold 191%, fast 121%, fast_hot 124%, against ±15%; span S 14.2 to 68.7% of f against 15 to 25%; pitch at most 49.4% of a span (limit 50%). The cause is ring_core's curved f(I), not the share (exact by construction). The trim still holds the rows: bandwidth 1.93 to 2.35 MHz and PM 65.3 to 69.8° over every N and corner (model bench in the CI run). Open: `RV-1.spread` |
| RV-1 (band step, DR-10) | `bands`: frequency 320 ns after band 7 → 8 against band 8 settled (`dr10_settle_pct`), both read late with the same step | `benches/bands.py` | **done, met**: 0.038% typ, 0.071% slow, 0.024% slow_cold, 0.022% fast, 0.064% fast_hot against 0.2% (bands in the CI run): each leg is steered between vbn and a followed dummy node, so no leg turns off. The first cut's 0.22 to 0.56% was mostly a reading 6 ns after start-up, while the replica loop settled (docs/failures.md) |
| RV-2 the ring's top at slow | loads 24 µm, band3 doubling the mirror ratio, the swing from a reference that follows the loads' threshold (now a V/R current into a pmos diode and R2, DR-6); `bands` high_mhz at every corner; DR-8 rerun at slow | `cells/ring_core.spice`, `make dr8` at slow | **top met; DR-8 at slow: see DR-8.** band 15's high edge: typ 1606, slow 1184, slow_cold 1580, fast 2006, fast_hot 1596 MHz (≥ 1050; bands in the CI run). The first repairs' swing law (a pmos |vgs| at the ib leg's current) cost DR-6; the V/R reference of this stage keeps the top (below) |
| RV-3 presc45 fails to swallow at fast; the divider never tested over its range | the 20 ps step ruled out first (2 ps cap: still 16); cause found and fixed in the cell; `div_sweep` drives presc45 and divctl through d2s's clk_div, N 12..19 at 200, 450, 700, 1000, 1500 and 2350 MHz (0.9× band 0's lowest edge, 222.8 MHz at slow_cold, to 1.15× the highest top, 2006 MHz at fast) | `cells/presc45.spice`, `benches/div_sweep.py` (by hand), `benches/blk_div.sp` | **prescaler fixed; d2s repaired; the sweep exact where run.** Cause in presc45: charge sharing from the flops' pmos stack node onto x while clk is high (lost the swallow at fast 450 to 500 MHz and at fast_hot up to 1 GHz); fix: clock pmos next to x. blk_div (ideal clock) exact at every corner. d2s dropped input cycles above 1.8 GHz (slow) and 1.4 GHz (slow_cold) until its repair (docs/failures.md, d2s). `signoff sim signoff/majclk.toml div_sweep --corner C` by hand on this stage's cells: div_ok_all = 1 at typ (16.3 minutes), fast (17.6) and slow_cold (15.7) on the new grid, and at slow on the former grid, 450 MHz to 2.25 GHz (9.6 minutes); fast_hot's run on the new grid, at low priority beside the CI run, did not finish within its 20 minutes. Open: `d2s.top_rate`, `DR-7` |
| RV-4 cp_int's dummy-node follower | two-stage Miller follower halves (NMOS- and PMOS-input), copied-current loads; blk_cp_int's lock transient at 0.15, 0.2, 0.3, 0.45 V, vdd/2 and vdd − 0.3 V, printing dm − vint, net charge per cycle and per-pulse match | `cells/cp_int.spice`, `benches/blk_cp_int.sp` | **done.** `signoff sim signoff/majclk.toml blk_cp_int --corner C`: dm − vint within −1.4 to +1.3 mV from 0.2 V to vdd − 0.3 V at all five corners (7 to 19 mV before); net charge per lock cycle at 0.2 / 0.3 V / vmid / vdd − 0.3 V: typ 0.049 / −0.007 / 0.005 / −0.009 fC, fast_hot 0.19 / 0.027 / −0.015 / −0.084 fC (first cut −0.66 fC at vdd − 0.3 V, fast_hot). Both hold from 0.2 V up; the per-pulse match at fast_hot is 4.9% at 0.3 V with dm within 1.3 mV (cause not found; not a budget figure) |
| RV-5 the static phase figure: accuracy and operating point | the loop bench runs at the band and trim code of the model's calibration at that corner, reads fb − ref edges (the row's figure) and up − dn widths, each as two halves of 50 cycles that must agree within 5 ps; one comparison run at reltol 1e-4 with a 5 ps step cap | `benches/loop.py` via `benches/model.py --loop` | **done.** Comparison run (by hand, at commit 41fd009, whose cells are those of the CI run at fefbed9): `MAJCLK_LOOP_OPTIONS="method=trap reltol=1e-4" MAJCLK_TSTEP_MAX_PS=5 MAJCLK_STEP_CYCLES=2 signoff sim signoff/majclk.toml loop --corner typ` (93 minutes of wall time): band 5 / trim 6, fb − ref 43.57 ps (halves 43.05 / 44.09), up − dn 17.40 ps, against the CI run's 43.7 / 17.7 ps at reltol 2e-3 and a 25 ps cap: within 0.2 ps, against RV-5's 5 ps (its 2-cycle step record is not a step_agreement figure). CI run: typ band 5 / trim 6, fb − ref 43.7 ps, up − dn 17.7 ps; slow 11 / 12, 38.5 / 7.6 ps; fast 1 / 4, 27.5 / 10.1 ps; fast_hot 7 / 10, 6.7 / 10.8 ps (limit 100). The two readings differ by up to 26 ps (typ): the PFD's outputs are not symmetric in time with its inputs. In the first CI run of this stage the 0.5 µs settle left the halves 8 to 22 ps apart at typ, slow and fast_hot (a ~0.4 µs tail as the pumps' offset builds up, after one vint correction left 0.035% of frequency error): the bench now settles 1.5 µs after a second correction. An earlier start of the comparison run was stopped when the settling changed; the run above is on the 1.5 µs settling |
| RV-6 the loop deck's speed | divctl in 85 hand TSPC transistors instead of 388 (kit flops and gates); 50 steps a cycle (25 ps); one closed-loop run for the static phase and then the phase step; every corner in CI | `cells/divctl.spice`, `benches/loop.py` | **done but for the 40-minute bound at most corners.** CI run of this stage, all five corners in parallel beside `make test` (by-hand runs at low priority shared the machine for its first hour): typ 42.0, slow 39.2, slow_cold 41.8, fast 43.1, fast_hot 38.3 minutes a corner, the model fit's 9 minutes included (the closed-loop run itself 29.8 to 33.2 minutes), against 40; the whole `.ci/run` 54.7 minutes against 100 (README, "Run times"). The first repairs' CI run: typ 38.5, slow 36.7, fast 40.8, fast_hot 39.6. A second CI run at bf8188f with nothing else running: typ 42.6, slow 39.5, slow_cold 43.0, fast 46.2, fast_hot 41.3 minutes; whole `.ci/run` 56.3 minutes. Open: `RV-6.time` |
| PFD reset pulse at slow | reset NAND's series NMOS and yu restore at 3 µm | `cells/pfd.spice`, blk_pfd at every corner | **done**: 164.5 ps typ, 224.6 slow, 214.6 slow_cold, 121.0 fast, 129.9 fast_hot (100 to 250); 20 ps offset 23.2 to 24.5 ps (15 to 25); lkd cases unchanged |
| `make plots` needs matplotlib | `make deps` installs the packages the project imports (pytest, cocotb, numpy, matplotlib); `plots`, `test`, `sim` and `signoff` depend on it | `Makefile` | **done** |

## Design review of the plan

| finding | test or run | where | state |
|---|---|---|---|
| DR-1 proportional path holds the count in calibration | transistor: the `pll` deck with the loop open, vint preset to vlo then vhi, fb's frequencies against the oscillator alone (`MAJCLK_DR1=1`); logic: cocotb `test_dr1`, every cycle from bias_en to release has en_pfd 0, hold 1, preset 1, and the release is one edge | `benches/loop.py`, `tb/test_majclk.py` | **done.** Transistor part: `MAJCLK_DR1=1 signoff sim signoff/majclk.toml loop --corner typ` on this stage's cells, at the calibration's band 5 and trim 6: the pll with the loop open reads 670.3 MHz at vlo and 846.2 MHz at vhi, Kvi 439.9 MHz/V, against 448.3 MHz/V of the oscillator alone at the same band and ideal vint: **−1.9%, within 2%** (the preset buffer's landing offsets, `cp_int.preset_offset`, are most of it). cocotb `test_dr1` passes (CI run) |
| DR-2 search ends beside the target; reach too narrow | time model: N·fref swept from band 0's to band 15's vmid frequency in 0.1% steps at every corner (model bench); cocotb: every adjacent band pair at each corner's fit (a subsample of the 0.1% grid: 8 points a pair, 4 plus the points where the nearest band flips, as the test says) | bench `model`, `tb/test_majclk.py` | **done but for the bring-up case.** Time model, model bench in the CI run (cases / locked within 40 µs / false unreachable / worst vint margin to compliance): typ 1371 / 1371 / 0 / 313 mV; slow 1247 / 1247 / 0 / 264 mV; slow_cold 1654 / 1654 / 0 / 329 mV; fast 1374 / 1374 / 0 / 357 mV; fast_hot 1080 / 1080 / 0 / 294 mV. cocotb (CI run, the RTL with the time model at each corner's fit, K0 204): 165 cases a corner, all locked within 40 µs (worst 32.5 to 34.0 µs), 0 false unreachable, worst vint margin 261 mV (slow) to 358 mV (fast); at the nominal stand-in 105 / 105. The bring-up case needs sw/ (`DR-2.bringup`) |
| DR-3 start shorter than the bias settling | `startup`: the pll from bias en on the logic's schedule (rdy, its synchroniser, 32 cycles, fast released, SETTLE and 16 cycles), the fb count of the first search window against the settled count | `benches/startup.py` (by hand) at slow and slow_cold | **met at slow (first repairs' run), missed at slow_cold.** `signoff sim signoff/majclk.toml startup --corner slow` (first repairs): rdy 0.107 µs after en (bias alone), 0.112 µs in the pll; `fast` released at 0.80 µs, the first search window from 3.12 µs: fb count 46 against the settled 46.27: −0.27, within 1. At slow_cold, by hand on this stage's cells (repaired d2s): rdy 0.132 µs (bias alone), 0.143 µs in the pll, `fast` released at 0.82 µs, the first window from 3.14 µs counts 59 fb edges against the settled 64.55 (band 8, vmid, 806.9 MHz): −5.55. d2s now follows the ring there (the first repairs' run counted 24); the oscillator itself has not settled by the first count; cause not located. Open: `DR-3` |
| DR-4 fb counts too coarse for the trim | model: trim with quantised clk4 counts over 32 window phases at every N (`dr4_k_err_max_pct`); cocotb: code, DCOUNT and reach bit-exact against model/calib.py at N 12..19 and three window phases, and `test_dr4` at each corner's fit | bench `model`, `tb/test_majclk.py` | **met.** Model bench in the CI run, 32 window phases at every N: 2.62% typ, 2.51% slow, 3.03% slow_cold, 1.49% fast, 2.08% fast_hot against ±6%, with the pumps' unit currents 1.21× lower and K0 204, which splits the trim's clamps between slow_cold (code 0 at N = 12) and slow (code 31 at N = 19): the codes the corners need span about 3.3× against the DAC's 3.13×. cocotb (CI run): the RTL's code, DCOUNT and reach equal model/calib.py's bit for bit; `test_dr4` passes, k error 2.54% typ, 2.38% slow, 2.85% slow_cold, 1.39% fast, 2.01% fast_hot |
| DR-5 lock detection blind to dead clocks | cocotb: ref stopped 2 µs, a runt ref pulse, fb stopped, 10⁴ locked windows with fb swept ±300 ps | `tb/test_majclk.py` | **done on the RTL** (CI run): ref stopped 2 µs: locked falls after 15 cycles, `ref_lost` set, relock when it returns; a runt ref pulse: loss of lock after 62 cycles; fb stopped: loss of lock after 63 cycles, then `fb_dead` and ERROR; 10⁴ locked windows with fb swept ±300 ps: 0 false losses of lock. The gate-level run of the routed logic needs the flow (`DR-5.gatelevel`) |
| DR-6 a fixed band drifts with the bias law | the time model calibrates at −40 C, ramps to 125 C over 1 ms and back (drift from the fit's −40 and 125 C ring points) | bench `model` (`dr6_stays_locked`) | **met at four corners, missed at slow.** ring_core's swing reference is now a V/R current into a pmos diode and R2 (docs/failures.md, ring_core). Model bench in the CI run: dr6_stays_locked = 1 at typ, fast, fast_hot and slow_cold (worst vint margin 181 mV, slow_cold), 0 at slow (266 lost windows, N = 17 and 19). The bands bench's DR-6 figures (the band nearest 800 MHz at −40 / 125 C against the corner's own temperature, share of its span): typ +8.6 / −9.3%, slow +53.8% at −40 C, slow_cold −22.1% at 125 C, fast −1.4%, fast_hot +2.6% (against +62 / −64% at typ with the first repairs' reference). Open: `DR-6.drift` |
| DR-7 ring outruns its divider | div_sweep through d2s from 200 MHz to 2.35 GHz at every corner (RV-3 above); the run with the real ring at its clamp | `benches/div_sweep.py` | partly done (RV-3 above): exact wherever run on this stage's d2s; open (`DR-7`): fast_hot on the new grid, and the run with the real ring at its clamp |
| DR-8 band plan does not cover extraction loss | `bands` with `MAJCLK_DR8=1` at slow on the repaired ring (RV-2 above) | `make dr8` (at typ) or by hand at slow | done at slow, missed at the 0.45/0.6 end: `MAJCLK_DR8=1 signoff sim signoff/majclk.toml bands --corner slow` by hand on this stage's cells (7.8 minutes): with the wire loads ×1.84 (ratio 0.748) band 15's high edge reaches 909.4 MHz at iunit 4.8 µA, not 950 (870 MHz with the first repairs' swing reference); at the 0.8/0.6 end iunit 3.18 µA. Open: `DR-8.slow`; the extracted ring is the layout stage's (`DR-8.extracted`) |
| DR-9 loop bench cannot run in its time | the loop bench timed at every corner in CI; one long step run outside CI (150 cycles) | `benches/loop.py` | **done.** Times: RV-6 above. The long run: `MAJCLK_STEP_CYCLES=150 signoff sim signoff/majclk.toml loop --corner typ` (3 µs of step record, 57.8 minutes at low priority beside the CI run): step_error_pct 17.69% over 150 cycles, the same as the CI run's 50-cycle figure, since the largest difference comes at the third cycle after the step; beyond 50 cycles the two responses differ by at most 3.4% of the step and end within 1.4 ps of each other. The short window moves step_error_pct by 0 points (bound 2) |
| DR-10 jitter budget books the tail path in the wrong place | band step (RV-1 above) done; the jitter bench comes with the drawn ring | `benches/bands.py` | band step met; jitter pending (`DR-10.jitter`) |

## Second review (cases read from the plan)

| case | what was checked | state |
|---|---|---|
| 1 clk4 is f·P/N | the logic's gain windows count clk4 against 256·P, k = (K0/16)·4P/Δ (docs/calibration.md); the time model generates clk4 as f·P/N; cocotb `test_trim` checks the code bit-exact against model/calib.py at N 12..19 (P = 3 and 4) | **done**: `test_trim` passes (CI run) |
| 2 the bank filter still settling in the search | the sequencer holds `fast` until rdy + 32 cycles and waits SETTLE (100 cycles) after it; the bands bench measures the release step: 0.31 to 0.84% 2 µs after `fast` falls, 0.24 to 0.77% at 5 µs (bands in the CI run; slow_cold the largest), larger than the counts' resolution, and the time model's release step is a first-cut parameter | open (`case-2.release`) |
| 3 lkd blind to an early fb | pfd's lkd (blk_pfd: lkd_m3000 = 1 at every corner); cocotb `test_case3_fb_early` and `test_case3_ring_fast` (vint at 0.300 V, ring 1% fast: locked clears) | **done**: both pass (CI run) |
| 4 nearest band too coarse | the logic counts clk4 over 64 cycles in the band found and its neighbour against 64·P; cocotb `test_case4_nearest` at N 12..19 | **done**: passes, and the RTL's clk4 counts equal the bench's own count of delivered edges (CI run) |
| 5 the static-phase window averages the settling | the loop bench starts locked (the open-loop start passes), settles 0.5 µs, and fails unless both readings' halves agree within 5 ps | done in the first cut; kept |
