# CI time: attempts

Bound (issue 13, part 6): the whole `.ci/run` within 45 minutes on 8 cores, aiming at 200
CPU-minutes so that CI's 120 minutes hold on a 2-core machine.

## Attempt 1 (this stage): the loop bench's records cut, run times printed

What was changed: the loop bench's closed-loop run from 3.5 to 2.0 µs of simulated time (settling
1.5 → 1.2 µs, static-phase window 50 → 20 cycles, step record 50 → 20 cycles), the power deck
200 → 80 ns (benches/loop.py); the port deck's record 400 → 160 ns once the fast replica loop had
settled (benches/port.py); each bench prints its wall and CPU time (benches/runtime.py) and
`.ci/run` its own CPU time. Evidence that the cuts moved no figure beyond its tolerance:
docs/review.md, RV-11 (loop bench by hand at typ and slow_cold on the previous stage's cells) and
benches/port.py's docstring (the five corners' port records).

What was run: `.ci/run` on a clean clone at 5fc1136 (2026-12-23, 03:08 to 04:03), two by-hand
`startup` runs at low priority beside it for its first 40 minutes.

Figures: 55.1 minutes of wall time and 309.6 CPU-minutes (the previous stage: 54.7 and 56.3
minutes, about 305 CPU-minutes). The loop bench 35.1 to 42.3 minutes a corner (194 CPU-minutes for
the five; its closed-loop part 25.0 to 29.3 minutes against 29.8 to 33.2 before), the model bench
12.5 to 15.0, bands 6.9 to 9.2 (the port step added about 1.5 minutes), logic 9.9, `make test`
20.3 beside them.

Outcome: not met. The closed loop is 43% shorter in simulated time but this stage's ring_ctrl
(a larger bank and differential V-to-I) costs more a nanosecond, so the loop bench's closed-loop
part fell only about 15%; the bands bench gained the port step. Next: the loop deck's time step
where RV-5's comparison shows the static phase holds, fewer passes in the model fit that every
loop bench repeats (benches share no results), and `make test`'s seven block benches.

## Attempt 2 (this stage): no second fit in the loop bench, a start that leaves no slow tail

What was tried first and not kept (by hand, at typ and slow_cold on the cells of the CI run at
4968fa0, `MAJCLK_TSTEP_MAX_PS=50` and `=100 signoff sim signoff/majclk.toml loop --corner C`): the
25 ps step cap binds almost everywhere in the loop deck (86,117 points over 2.08 µs), but a 50 ps
cap moved typ's static phase from −6.2 to −12.5 ps (RV-5's tolerance is 5 ps; slow_cold from 11.0 to 13.6 ps)
for about 20% less time, and 100 ps left the window's halves 23 ps apart. KLU instead of ngspice's
sparse solver gave no gain on a start-pass deck (66.9 against 66.0 s, the same frequency to
0.001 MHz). The step record was not cut: with the new start its largest difference comes in its
last cycles at typ and fast_hot.

What was changed:
- `benches/model.py --loop` (the loop bench) reads the committed fit, model/fits/CORNER.json,
  instead of fitting again; the model bench, which fits anyway, compares its fresh fit with that
  file (`model/params.py`, fit_differences: every number within 1e-4 of the larger, the
  provenance's run-only entries aside) and fails, naming the keys, if they differ or the file is
  missing. It prints `fit_file_differences`. The cocotb bench already read the same files.
- `benches/loop.py`: the offset probes' vpp − vpn at the loop's static phase moves the start's
  vint by −Kvp/Kvi times it (the model's gains at the band), and the reference is placed for the
  earlier fb edge; the closed loop then settles 0.6 µs instead of 1.2 (docs/review.md, RV-11, for
  the evidence: runs by hand at all five corners, the 1.2 µs run's own cycles).

What was run: `.ci/run` on a clean clone at 7e543b6 (2026-12-23, 08:07 to 08:41), two by-hand
`startup` runs at low priority beside it for its first 19 and 28 minutes.

Figures: 34.5 minutes of wall time and 193.1 CPU-minutes (attempt 1: 55.1 and 309.6). The loop
bench 16.4 to 20.7 minutes a corner (83.2 CPU-minutes for the five; was 194), the model bench 15.4
to 18.5, bands 8.0 to 10.5, logic 9.2, `make test` 24.2 beside them; `fit_file_differences = 0` at
every corner.

Outcome: met, 34.5 against 45 minutes and 193 against the aim of 200 CPU-minutes. `ci.time` leaves
`signoff/pending`. The drawn ring, jitter, spur, duty and flow benches of the next issues will add
to it.

## Attempt 3 (issue 7, the drawn ring and the jitter bench): the jitter bench's records cut

The drawn ring and the jitter bench came in this issue. The first `.ci/run` with them, on a clean
clone at a1e8987 (2026-12-23, 14:50 to 15:43), took 53.2 minutes and 348.3 CPU-minutes and failed
(the model bench at fast ran past its 25-minute time-out, and a harness fault in the logic bench:
docs/failures.md). Against the previous stage's 195 CPU-minutes the extracted ring costs more a
simulated nanosecond in every bench that runs it (the loop bench 15.4 to 19.1 → 21.4 to 27.2
CPU-minutes a corner, the model bench 10.0 to 11.8 → 16.6 to 19.1, bands 5.4 to 7.0 → 9.1 to 11.8,
`make test` 24.2 → 25 to 29 minutes, its blk_ring 10.5 of them), and the jitter bench added 30
CPU-minutes at each of its two corners.

What was changed: the jitter bench's four injection records (most of its time) from 450 to 250 ns,
with the tones at 20, 60 and 100 MHz instead of 10, 30 and 50 (benches/ringnoise.py; rj moved from
60.83 to 60.81 ps, docs/failures.md). The model bench's time-out went from 25 to 45 minutes (it is
20 to 28 minutes a corner beside the rest of the run).

What was run: `.ci/run` on a clean clone at 1b9ca24 (2026-12-23, 17:08 to 18:02), with four
helpers' by-hand runs at nice 19 beside it (their session groups set to nice 19 from 17:15 UTC;
before that they took about a third of the machine for 6 minutes).

Figures: **53.8 minutes** of wall time and 329.8 CPU-minutes (exit 0). The jitter bench 14.1 and
13.9 minutes, 18.9 and 18.6 CPU-minutes (was 22.3 and 22.2, 30.0 and 29.8); the loop bench 23.2
to 26.3 minutes a corner (22.8 to 26.6 CPU-minutes), the model bench 20.7 to 27.5 (15.5 to 19.5),
bands 12.9 to 16.0 (8.7 to 11.1), logic 9.7, `make test` 29.2 beside them.

Outcome: **not met** (53.8 against 45 minutes; the best of this issue's two runs). The run is
throughput-bound: about 330 CPU-minutes on 8 cores cannot end much under 45 minutes, and the loop
bench, which starts after the bands and model runs have taken the cores, is the long pole (about 50
minutes from the start to its end). What would meet it: fewer passes in the model fit's ring table
(64 of its ~110 passes are vlo, vhi and Kvp at every band; Kvp at a few bands with Kvi/f's
measured spread between them), the block benches of `make test` trimmed to what their budgets read
(blk_ring alone is 10.5 minutes), and the loop bench first in signoff's queue. Each changes what a
bench measures and needs its own check against the present figures; not done in this issue.
`ci.time` stands on signoff/pending with this figure.

### Run times of the CI runs at 1b9ca24 and 4c185e2, by bench (the README's of issues 7 and 8)

Measured on this project's 8-core machine, in the `.ci/run` on a clean clone at 1b9ca24
(2026-12-23, 17:08 to 18:02). Beside it, four helpers' by-hand runs at nice 19 (their session
groups at nice 19 from 17:15; before that they took about a third of the machine). Each bench
prints its own wall and CPU time (`wall_minutes`, `cpu_minutes`: benches/runtime.py; CPU is the
script's and its ngspice children's), and `.ci/run` lists them and its own CPU time (the shell's
`times`):

| what | wall time (minutes) | CPU time (minutes) |
|---|---|---|
| the whole `.ci/run` | 53.8 | 329.8 (user + system of everything it ran) |
| `make test` (84 tests and 2 listed misses; the block benches at typ, the model, the RTL, the sideband reader, a short cocotb run) | 29.2, beside the sign-off runs | not split out (blk_ring 10.5 and blk_d2s 4.8 of it in a run by hand) |
| `signoff run signoff/ring_core.toml` (DRC, LVS, extraction, the ring bench at five corners, one planted fault) | 1.4 | about 2 |
| `signoff run signoff/majclk.toml` (bands, model, loop at five corners, jitter at two, logic, sideband, four planted faults) | 53.7 | in the whole |
| `loop`, one corner | typ 26.3, slow 23.9, slow_cold 23.9, fast 26.0, fast_hot 23.2 | 26.6, 22.8, 23.8, 26.1, 23.6 |
| `model`, one corner | typ 26.8, slow 23.2, slow_cold 27.5, fast 23.9, fast_hot 20.7 | 17.2, 15.5, 17.9, 19.5, 16.8 |
| `bands`, one corner | typ 14.6, slow 12.9, slow_cold 14.7, fast 16.0, fast_hot 13.7 | 9.9, 8.7, 9.9, 11.1, 9.4 |
| `jitter` (two ngspice processes inside) | slow 14.1, typ 13.9 | 18.9, 18.6 |
| `logic` (22 cocotb tests, Icarus) | 9.7 | 9.2 |

Against the 45 minutes the run is held to (architecture, RV-11): **not met**, 53.8 minutes
(`ci.time` on signoff/pending; attempt 3 above). The drawn ring costs more a simulated nanosecond in
every bench that runs it, and the jitter bench is new; its injection records were cut to 250 ns for
this run (30 → 19 CPU-minutes a corner). On a 2-core machine the run's 330 CPU-minutes would take
about 165 minutes if the two cores stayed busy (an estimate: not run on such a machine), over CI's
120. The benches' `minutes` in `signoff/majclk.toml` (loop 90, model 45, bands 20, jitter 40, logic
30) leave room for a slower machine.

The `.ci/run` on a clean clone at 4c185e2, with the machine to itself after its first 14 minutes
(a by-hand `--release` run beside it until 19:40): **85.6 minutes** and 471.8 CPU-minutes, exit 0.
Issue 8's benches in it: `flow` 12.6 minutes (22.8 CPU-minutes; its planted fault reruns it, 18.5
and 34.1), `spur` at slow 23.5 (18.1), `duty` 0.6 to 0.7 minutes a sample over 50 samples,
`bringup` 0.04; `make test` 37.4 beside them.
Within the 100 minutes the issue allows, not the 45 the run is held to (`ci.time`).

After attempt 3, issue 8 added the flow (and its planted fault, which reruns it), spur, duty (50
samples) and bring-up benches: `.ci/run` on a clean clone at 4c185e2 took 85.6 minutes and 471.8
CPU-minutes (exit 0), a by-hand `--release` run beside it for its first 14 minutes. No attempt at
the bound was made in issue 8; `ci.time` stays on signoff/pending with this figure.

## Attempt 4 (issue 18, part 2): each bench cut to what its figures need, on two cores

Bound (issue 18, design review RV-17): the whole `.ci/run` on a clean clone with an empty HOME,
pinned to two cores (`taskset -c 0,1 bash .ci/run`), within 110 minutes of wall time and 180
CPU-minutes (its own `times`: itself and its children). Every row, corner, sample count, bench and
planted fault stays. The run at 356ba5f (tried as a new user) read 427.3 CPU-minutes; by bench,
in CPU-minutes: loop 110, model 91, bands 52, flow 22 and its planted fault 29, jitter 40, duty 32,
`make test` 29, spur 16, logic 8.

How it was done: one worker a bench, each on its own branch from 356ba5f, each cut shown on the
same cells and committed fits (356ba5f's) before it was merged: a table of each figure before,
after, its tolerance and the run. All these runs were by hand on this project's 8-core machine on
2026-12-24 between 00:28 and 02:45 UTC, with eight workers' runs side by side (load average 8 to 15),
so their CPU-minutes read as a busy machine's (the loop bench's HEAD run at typ read 26.32 against
the CI run's 26.6). The cells then changed (RV-14: the PFD's outputs and both pumps' unit currents;
docs/calibration.md, "The pumps' gain near lock") and the fits were regenerated; the cuts' evidence
stands on the cells it was taken on, and the final run below reads the new cells.

Besides the cuts: `.ci/run` gives each sign-off run `-j $(nproc)` (two under the pin), and the
planted fault `flow_ref_period` runs the flow only to the floorplan's setup slack. The start order
of the benches is not the order of `[[bench]]` entries in `signoff/majclk.toml` (watched on
throwaway copies: the first start follows the locked limits file's row order), so "the longest
first" was not set from the project's side.

Budgets set (CPU-minutes, in each bench's comment in signoff/majclk.toml) and reached by hand:

| bench | before (CI at 4c185e2 / 356ba5f) | budget | after, by hand (busy machine) |
|---|---|---|---|
| loop, a corner | 22.8 to 26.6 | 10 | 12.3 to 16.8 (not met) |
| model, a corner | 15.5 to 19.5 | 5 | 9.3 to 12.4 (not met); 11.9 to 14.1 with the pumps' gain step (fits' regeneration on the final cells) |
| bands, a corner | 8.7 to 11.1 | 4 | 3.0 to 4.1 (fast 4.11, just over) |
| jitter, a corner (slow, typ) | 18.1, 18.4 | 8 | 5.9, 6.3 |
| duty, 50 samples | 32 | 10 | 12.8 (not met) |
| spur (slow) | 15.1 to 16 | 6 | 13.9 (not met) |
| `make test` | 29 | 8 | 7.0 by hand (about 9 to 10 at the CI run's ratio) |
| flow's planted fault | 29 to 34 | - | 1.1 (two short runs: clean and patched) |
| flow | 22.7 | - | 22.7 (unchanged: no step ran twice) |

Each worker's record follows: what was cut, what was tried and not kept, the evidence table with
its runs, and the CPU before and after. Run folders are under each worker's `build/byhand/` (not
committed); commits are on the branches named, merged into main.

### The loop bench (branch loopcut)


Bound: the whole `.ci/run` within 180 CPU-minutes on two cores; the loop bench at most 10
CPU-minutes a corner (it was 22.8 to 26.6 in the CI run at 1b9ca24, 110 for the five corners at
4c185e2, the largest bench).

What was changed (benches/loop.py; commits 5f38135, f0c7eba, b2ef666, 52ae783 on branch loopcut):
- two start passes instead of three: the first corrects vint by the model's gain, the second by
  the gain the two passes measured, and the second pass's first fb edge, moved for the frequency
  its correction and the port's offset give (the ring runs from t = 0, so the edge goes as 1/f),
  places the reference. HEAD's third pass only measured that edge: at typ the moved edge of pass
  2 fell within 0.8 ps of pass 3's (HEAD's run by hand, loop_typ_before).
- the offset probes: 5 reference cycles instead of 7, both beside pass 2. In slow's probes at
  HEAD (every cycle read by hand) the integral pump's net charge a cycle is the same to 0.1% from
  the third cycle on; vpp - vpn at the static phase from cycles 4-5 reads 0.547 against 0.557 mV
  from cycles 6-7 (0.01 mV of vint).
- settling 0.6 -> 0.2 us and the static-phase window 20 -> 10 cycles; the step record kept at 20
  cycles (fast_hot's largest difference is at its last cycle).
- MAJCLK_JOBS=1 now runs one deck at a time (HEAD's ran each start pass beside its probe anyway).
- signoff/majclk.toml: the loop's CPU beside `minutes`; minutes 90 -> 60.

What was tried and not kept:
- a 50 or 100 ps step cap in the probes only (pumps, PFD and bias: 4 to 5x fewer points): at slow
  the 80 ps probe's net charge went from +0.200 to -0.014 fC at 50 ps, which moves the start's
  static phase estimate from 29.5 to 39.6 ps; 100 ps moved it 1.7 ps and vpp - vpn 0.35 mV (about
  half the port's correction). The probes keep 25 ps.
- one fb period instead of two in the start passes (24% of each pass): at slow, pass 2 reads
  799.524 MHz over period 1-2 and 799.414 over period 2-3 (0.014%), so the start's vint would
  move; not tried in a loop run.
- a step record of 12 cycles (a 0.16 us cut): the maximum is at cycle 9 at typ, 8 at slow and
  slow_cold, but at cycle 20 of 20 at fast_hot (6.6% against 4.1% over the first 15).
- a looser cap during the settling only: ngspice sets the largest step once a transient (TRANinit
  copies it from the .tran line on a resume too), so it can't change within the one closed-loop
  run, and a second run can't take over the first's state.

Evidence (same cells and fits: HEAD 356ba5f and its committed model/fits; "before" is the README's
table from the CI run at 1b9ca24, equal to 4c185e2's, which HEAD's own run at typ reproduced to the
last digit; "after" the runs by hand at f0c7eba, build/byhand/loop_C_after, MAJCLK_JOBS=1 except
where said):

| corner | static phase, row figure (ps): before → after (Δ; after's halves) | up − dn (ps) | step error (% of 0.5 ns), cycle of its maximum | step overshoot (ps) | power (mW) | CPU-minutes a corner: before (CI run at 1b9ca24) → after (by hand) |
|---|---|---|---|---|---|---|
| typ | 2.51 → 2.89 (+0.38; −2.91, −2.86) | 14.15 → 14.72 | 8.598 → 8.630, cycle 9 (9 before) | 41.7 → 42.0 | 5.18336 → 5.1837 (+0.007%) | 26.6 (26.32 at HEAD by hand) → 16.79 |
| slow | 28.8 → 26.89 (−1.9; 26.65, 27.13) | 22.7 → 20.38 | 17.9 → 17.85, cycle 8 | 48.1 → 48.4 | | 22.8 → 12.58 |
| slow_cold | 11.9 → 13.63 (+1.7; 13.90, 13.37) | 8.1 → 10.85 | 15.2 → 15.76, cycle 8 | 42.3 → 43.2 | | 23.8 → 14.20 (the default MAJCLK_JOBS: two decks at a time, as in CI) |
| fast | 14.2 → 11.32 (−2.9; 10.68, 11.96) | 9.5 → 6.43 | 10.1 → 9.55, cycle 9 | 55.7 → 58.5 | | 26.1 → 14.14 |
| fast_hot | 19.4 → 20.98 (+1.6; −21.31, −20.64) | 29.4 → 30.87 | 6.9 → 6.60, cycle 20 of 20 | 45.0 → 46.4 | | 23.6 → 12.30 |

Tolerances: static phase within RV-5's 5 ps (its limit 100 ps): met at every corner, fast the
nearest (−2.9 ps; its window's halves 1.3 ps apart, rising). up − dn is no row; RV-5's 5 ps too:
met (fast −3.1, slow_cold +2.7). step error within about 1 point and never across 20%: met (+0.56 at slow_cold and −0.55 at fast the largest moves; slow 17.85, 2.15 under the limit). Power within 1%: 0.007%.
Before figures: the README's table (CI run at 1b9ca24, rounded to 0.1 there; typ's to the last
digit from HEAD's run by hand, build/byhand/loop_typ_before). Runs: build/byhand/loop_C_after,
f0c7eba (b2ef666 and 52ae783 change only comments and signoff/majclk.toml), 2026-12-24 01:25 to 02:25 UTC.
The step-record maxima of the runs at 0.4 us of settling (loop_fast_hot_t2, loop_slow_cold_t3, same
code otherwise) were at the same cycles (fast_hot 20, slow_cold 8), and the run at 0.1 us
(loop_slow_t1) at slow's cycle 8 too.

CPU: how busy. Every figure above is `cpu_minutes` as the bench prints it (the script and its
ngspice children). Beside them the other helpers' runs kept the machine at load 8 to 15 on 8
cores (13 to 15 while typ and slow ran, 8 to 10 later); under that load a deck runs slower in CPU
time too (shared cores), so the "after" figures read high against the "before" run: typ's after run
(16.79) ran at load 13 to 15, HEAD's typ run (26.32) at 8 to 9. Load-free measure, the points the
decks took at typ: loop deck 61,281 → 36,437, start passes 3 × 4,345 → 2 × 4,345, probes
6,683 + 6,627 → 5,019 + 4,979 (about a third of a full-deck point each), power 5,352 → 5,351:
weighting as that, about 35% less work at typ, about 40% at the other corners (no power pass).

Outcome: **not met** (budget 10 CPU-minutes a corner): after, 12.3 to 14.1 at slow, fast and
fast_hot, 14.2 at slow_cold, 16.8 at typ (with its power pass, about 2.5 of it), against 22.8 to
26.6: 70.0 CPU-minutes for the five corners (by hand, summed) against 110 at 4c185e2. Wall times by hand:
16.6 to 26.0 minutes with MAJCLK_JOBS=1, 13.8 at slow_cold with the default.

Other run folders (build/byhand/): loop_typ_before (HEAD, typ), loop_slow_before (HEAD, slow,
stopped after its start passes and probes to free a core), loop_slow_t1 (settling 0.1 us),
loop_fast_hot_t2 and loop_slow_cold_t3 (settling 0.4 us), probecap/ (the probe decks by hand).


### The model bench (branch modelfit)

#### 2. What was cut (commit 0d6df35 and the fits' regeneration after it)

model/fit.py (step 4, the oscillator; fit()'s top-level sequence untouched, the pumps' step untouched):
- **No `reset` between ring passes**: band bits, vint and vpp - vpn are set by `alter` on their
  sources; the tran's own op starts each pass. `alterparam ... reset` re-read and re-expanded the
  whole circuit every pass (about 0.6 to 0.9 s a pass, ~110 passes). By hand at typ, five passes in
  one deck: the same frequencies within 3e-6 (the op starts from the previous solution), 28.8 s
  against 31.6 s. The temperature passes keep `reset` + `option temp`.
- **Kvp measured at six bands** (KVP_BANDS = 0, 3, 6, 9, 12, 15: 12 passes instead of 32); at the
  bands between, Kvp/Kvi(vmid) is interpolated linearly over the band code and multiplied by the
  band's own Kvi at vmid from the table (fit.kvp_between; Kvi(vmid) as Params.f_and_kvi takes it).
  On the HEAD fits Kvp/Kvi(vmid) spans 0.96 to 1.06 over every band and corner, where Kvp/f spans
  0.34 to 1.18 /V; ratios tried: Kvp/Kvi(vmid), Kvp/chord(vlo..vhi), Kvp/f, at 4, 5, 6 and 8 bands;
  Kvp/Kvi(vmid) at six bands was the best of them but for one outlier (table in section 3).
- **N_PER 6 -> 4** periods a pass. By hand (exp decks, one pass read both ways at typ and
  slow_cold): 4 periods read within 0.012 % of 6 (3 periods: 0.021 %); the kicked ring still drifts
  down about 0.02 % from 6 ns to 12 ns, and the pass's own time-step error is about -0.05 % at 77
  steps a cycle (-0.12 % at 55; a 5 ps step reads 785.13 MHz where the fit's pass reads 784.77 at
  typ, band 7, vmid). The regenerated fits moved more than those six sampled passes said at
  two corners: up to 0.15 % at slow_cold (bands 3 to 8) and 0.26 % at fast_hot (bands 13 to 15),
  0.013 to 0.05 % elsewhere (section 3a); judged on the figures (3b).
- **The probe passes are estimates** (18 ps, 2 periods, as benches/spice.py's estimate passes: 4 x
  1465 points instead of 4 x 5287); they set steps and stops only, and bands 0 and 15 at the
  compliance edges are measured in fit_ring_c like every other band (they were the probe's 10 ps
  values before).
- **The control port's record** (benches/port.py gained a Record argument; the port and bands
  benches keep theirs): the edge at 60 ns as before, 60 ns after it (not 100) and a 10 ps step (not
  5): 12k points instead of 32k. By hand at typ, band 7: tau 2.2419 against 2.2491 ns (-0.3 %),
  a 0.680 against 0.671, t50 3.138 against 3.136 ns. Not kept: the edge at 36 ns (PRE 10 ns): tau
  +6.7 %, a 0.53, at 5 ps and at 10 ps alike, so something still settles between 36 and 60 ns
  that the frequency does not show (it reads within 0.0003 % of settled from 10 ns on).
- Tried and not kept: the 64 pump ops as two DC sweeps of a code source driving the trim bits
  through B sources (the same currents within 1e-8, but ngspice still went through gmin stepping
  at every point: 26.7 s against 25.8); `option reltol=1e-3` after reset (no time saved); KLU
  (7 % on one pass, not tried further); `save` of two vectors (no time saved).

model/timemodel.py, model/seq.py (the same figures to the last digit):
- seq.run()'s closed loop no longer solves for the clk4 edges (Analog.cycle(clk4=False); the
  sequence reads fb alone there; the cocotb bench and regbus keep them), and the state at an fb
  edge comes from the same segment's closed form instead of a second _segment call. On the typ
  committed fit (build/byhand/figs.py, the bench's main() on that fit, both changes in): every
  figure of the model bench equal to the HEAD run's to its last printed digit; DR-2 49 -> 39 s,
  DR-6 44 -> 28 s (2026-12-24 02:24, two other runs of mine beside it).
  tests/test_model.py checks a sequence with and without the clk4 edges.

#### 3. Evidence: the new fits against the committed (HEAD) fits, and the model bench's figures

Runs: the five fits regenerated by `signoff sim signoff/majclk.toml modelfit --corner C --out
build/byhand/regen/modelfit_C` in the modelfit worktree at 0d6df35 (2026-12-24, 01:09 to about 02:05
UTC, three at a time, the machine oversubscribed: load 10 to 12 on 8 cores with the other helpers;
wall about twice CPU). "Before" is the committed fit at 356ba5f (model/fits/C.json, which is HEAD's
fit to 1e-4 by construction) and the figures computed from it by the model bench's own code
(build/byhand/figs_light.py: benches/model.py's calibrate, zloop.bw_pm, k0_design, ct_check, the
per-N figures; at typ also the HEAD run by hand, model_typ_before, whose every printed figure the
new code reproduces to the last digit on the committed fit). The DR-2/4/6 "before" figures at typ
are the HEAD run's; at the other corners the README's (CI run at 4c185e2 / 1b9ca24: DR-2 every case
locked, no false unreachable; DR-4 within 3.45 %; DR-6 stays locked at every corner).

##### 3a. Fit entries (new / committed - 1)

| corner | f at vlo, vmid, vhi (largest) | f at the compliance edges (largest) | f(vhi) - f(vlo) (largest) | Kvp at the 6 measured bands | Kvp, all 16 bands (largest) | port tau, a | Ii, Ip, C_int, Rp, Cp, ladder, compliance, release |
|---|---|---|---|---|---|---|---|
| typ | 0.013 % | 0.059 % (band 0: was the probe's 10 ps value) | 0.049 % | within 0.09 % | 0.59 % (band 1) | -0.32 %, +0.0095 | identical |
| slow | 0.049 % | 0.061 % | 0.13 % | within 0.69 % | -2.55 % (band 14) | +0.04 %, +0.0015 | identical |
| slow_cold | 0.15 % (band 4 vhi, band 7 vlo) | 0.15 % | 0.48 % (band 4) | within 0.13 % | -1.72 % (band 5) | -0.10 %, +0.0032 | identical |
| fast | 0.005 % | 0.055 % (band 0) | 0.018 % | within 0.05 % | -0.66 % (band 5) | -0.30 %, +0.0032 | identical |
| fast_hot | 0.26 % (bands 13 to 15, 1.4 to 1.7 GHz) | 0.25 % | 1.17 % (band 14) | within 1.4 % | +8.9 % (band 14, finds 4) | -0.20 %, +0.0038 | identical |

Tolerances: the table's points move by less than the pass's own time-step error (about 0.05 % at 77
steps a cycle, 0.12 % at 55, between which the fit's steps already vary with the estimate) except
at slow_cold (0.15 %, where N_PER 4 reads a little earlier in the kicked ring's settling at the
steep bands 4 to 8): what this moves is judged on the figures (3b). Kvp: the row figures go as Kvp
through the proportional path (bw about in proportion); within 2.6 % at every band any N uses, at
every corner (3d); the one larger change, fast_hot band 14 (+8.9 %, no N uses it), is where the
committed value itself broke its neighbours' pattern (3c, finds 4). fast_hot's high bands (13 to 15,
1.4 to 1.7 GHz) moved most (0.26 %): there 4 periods are under 3 ns after a 6 ns start, and only
DR-2's sweep reaches them (every case locks).

##### 3c. Kvp interpolated (kvp_between on HEAD's table and HEAD's Kvp at bands 0, 3, 6, 9, 12, 15) against HEAD's Kvp measured at every band (%, build/byhand/kvp_check.py)

| corner | bands 0 to 15 | largest |
|---|---|---|
| typ | +0.0 +0.6 +0.5 +0.0 -0.5 -0.5 +0.0 +0.0 -0.1 +0.0 -0.0 +0.1 +0.0 +0.1 -0.0 +0.0 | +0.6 |
| slow | +0.0 -0.5 +1.2 +0.0 +0.1 -0.4 +0.0 +0.0 -0.4 +0.0 -1.1 -1.6 +0.0 -1.6 -1.9 +0.0 | -1.9 |
| slow_cold | +0.0 +1.1 +0.5 +0.0 +0.3 -2.0 +0.0 +0.9 +0.7 +0.0 +0.2 -0.1 +0.0 -0.2 -0.2 +0.0 | -2.0 |
| fast | +0.0 +0.7 +0.7 +0.0 -0.6 -0.6 +0.0 +0.2 -0.0 +0.0 +0.0 -0.0 +0.0 -0.0 +0.0 +0.0 | +0.7 |
| fast_hot | +0.0 -0.0 -0.1 +0.0 -0.1 +0.1 +0.0 +0.2 +0.2 +0.0 +0.3 -0.8 +0.0 -1.1 +7.0 +0.0 | +7.0 |

Bands the eight N use (HEAD's fits): typ 4 to 9, slow 6 to 12, slow_cold 7 to 10, fast 2 to 6, fast_hot 1 to 7. Within them the interpolation is within 1.6 % (slow band 11) at every corner; fast_hot band 14 (1.57 GHz, reached only in DR-2's sweep) is the one larger difference, where the measured value itself breaks its neighbours' pattern (Kvp/Kvi(vmid) 0.96 against 1.01 to 1.03 at bands 0 to 13 and 1.03 at 15): a 0.1 % error in either of its two passes' frequencies is 3 % of Kvp there (0.1 V x 546 MHz/V is 3.5 % of 1565 MHz).

##### 3d. What the loop, jitter, spur and duty benches read (the calibration at N from the fit)

| corner | N = 16: band, trim, vint (mV), Kvi, Kvp at the band | N = 19 | N = 12 |
|---|---|---|---|
| typ | 7, 10 both; 628.61 -> 628.52; Kvi -0.00 %; Kvp -0.03 % | 9; trim 14 -> 15; vint -0.07 mV | 4, 7; Kvp -0.50 % |
| slow | 10, 22 both; 488.59 -> 488.27; Kvi -0.27 %; Kvp -1.52 % | 12, 27; vint -0.22 mV; Kvp -0.53 % | 6, 15; Kvp 0.00 % |
| slow_cold | 9, 7 both; 582.41 -> 582.28; Kvi -0.05 %; Kvp +0.01 % | 10, 11; Kvp +0.21 % | 7, 2; Kvp +0.73 % |
| fast_hot | 4, 18 both; 694.53 -> 694.54; Kvi +0.01 %; Kvp -0.10 % | 7; trim 21 -> 20; Kvp +0.33 % | 1, 17; Kvp -0.04 % |

Tolerance: the loop bench starts its transistor loop at this band, trim and vint (its settle rests on
vint within a few mV: RV-11's 0.6 us settle); 0.3 mV at most here. Kvp at N = 16's band within 1.6 %
(the spur bench's proportional ripple and the jitter bench's loop go as Kvp: 0.13 dB of spur).

##### 3b. The model bench's figures, before (HEAD fit) -> after (new fit)

Before: figs_light on the committed fits (benches/model.py's own per-N code; equal to the HEAD run
at typ to the last digit) and the HEAD run at typ for DR-2/4/6. After: the modelfit runs (section 3's
folders; the model bench's run at typ printed the same figures and fit_file_differences = 0).

| corner | bw_mhz over N | pm_deg over N | lock_us over N | bands over N | trim codes over N | DR-2 (cases = locked, false unreachable, worst vint margin mV) | DR-4 k error % | DR-6 (stays, lost, margin mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 1.958..2.065 -> 1.972..2.064 (N = 19: 1.958 -> 2.031, its trim code) | 66.99..68.66 -> 66.99..68.62 | 30.7 -> 30.7 | 4 5 6 6 7 8 9 9, same | 7 7 8 9 10 12 13 14 -> N = 19: 15 | 1458, 0, 337.2 -> 1458, 0, 340.6 | 2.06 -> 2.70 | 1, 0, 393.3 -> 1, 0, 393.4 |
| slow | 2.003..2.069 -> 1.963..2.043 (largest change -0.040, N = 18) | 67.30..68.04 -> 67.24..68.04 | 30.7 -> 30.7 | 6 7 8 9 10 10 11 12, same | 15 17 18 20 22 24 25 27, same | 1373, 0, 281.9 -> 1374, 0, 283.8 | 1.61 -> 1.63 | 1, 0, 92.5 -> 1, 0, 92.9 |
| slow_cold | 1.919..2.120 -> 1.923..2.134 (N = 17: 2.067 -> 1.929, its band) | 65.70..68.48 -> 65.82..68.67 (N = 17: 65.70 -> 68.67) | 30.7 -> 30.7, N = 17: 31.98 | 7 8 8 9 9 10 10 10 -> N = 17: 10 -> 9 | 2 3 4 6 7 9 10 11 -> N = 17: 9 -> 8 | 1685, 0, 346.2 -> 1685, 0, 346.3 | 3.45 -> 3.18 | 1, 0, 302.9 -> 1, 0, 293.4 (N = 19 -> N = 17, its band) |
| fast | 2.016..2.130 -> 2.028..2.121 (largest change 0.012) | 66.44..68.33 -> 66.56..68.34 | 30.7 -> 30.7 | 2 3 4 4 5 5 6 6, same | 7 5 4 5 4 6 6 7, same | 1453, 0, 387.3 -> 1453, 0, 387.4 | 2.92 -> 3.37 | 1, 0, 427.0 -> 1, 0, 427.0 |
| fast_hot | 2.075..2.097 -> 2.038..2.095 (N = 19: 2.092 -> 2.038, its trim code) | 67.31..67.96, within 0.02 | 30.7 -> 30.7 | 1 2 3 4 4 5 6 7, same | 17 16 16 16 18 19 20 21 -> N = 19: 20 | 1202, 0, 313.5 -> 1205, 0, 313.6 | 1.76 -> 1.77 | 1, 0, 317.2 -> 1, 0, 306.0 (N = 18's -40 C calibration: band 6 -> 7, a tie) |

DR-2's case count is the number of 0.1 % steps from band 0's vmid frequency to band 15's, so it
follows those two table entries (slow +1, fast_hot +3); every case locks in every run.
The "before" DR-2/4/6 figures at slow, slow_cold, fast and fast_hot: build/byhand/figs.py (the model
bench's main() on the committed fit, by hand) - they agree with the README's CI figures (DR-2 1202
to 1685 cases, DR-4 within 3.45 %).

Other figures (every corner): vint at each N within 0.53 mV (slow_cold N = 17 aside: its band);
port_tau within 0.32 %, port_a within 0.010; release_step and tau_bank unchanged (the same decks);
k0_design typ 217.24 -> 216.46, slow 212.12 -> 215.01, slow_cold 223.74 -> 223.01, fast_hot 208.28
-> 208.44; ct_bw/ct_pm at N = 16 within 0.04 MHz and 0.01 deg; fit_falling_bands 0.

Tolerances and why:
- bw, pm at an N whose band and trim code stay: 0.04 MHz and 0.12 deg at most (slow N = 18, from
  Kvp -1.5 % at band 11 and Dcount4 +2): 2 % of bw, against the rows' margins of 0.46 MHz (1.5 to 2.5)
  and 10 deg (pm >= 55).
- A trim code moves by one where Dcount4 moves by a count at a tie between codes (typ N = 19,
  fast_hot N = 19), a band by one at a tie between bands (slow_cold N = 17, finds 5): the same
  happens between window phases on one fit (DR-4's 32 phases; at slow_cold N = 17 HEAD's fit picks
  band 9 in 2 of them). Tolerance: one code (about 3.3 to 4 % of k, so bw within 4 %) and one band,
  with every row still met: bw 1.92 to 2.13, pm >= 65.8, lock <= 31.98 us (limit 40), codes 2 to 27
  (RV-11: 2 to 29).
- lock_us: one lock window (64 cycles, 1.28 us) where the band moved (slow_cold N = 17).
- DR-6 margin: moves where a calibration at -40 C picks the other band of a tie (fast_hot N = 18:
  nearest-band counts 248, 264 -> 247, 264 against 256; slow_cold N = 17 as above): 293 mV at least,
  against 0 (vint inside compliance); slow's 92.9 mV (RV-9.slow's margin) moved +0.4 mV.
- DR-2: every case locked within 40 us, no false unreachable; worst margin within 3.4 mV. DR-4
  within the trim's quantisation (a code is 3.3 to 4 %): at most 3.37 % (fast) against the 6 % limit.

#### 4. CPU a corner, before and after

| corner | before: CI run at 1b9ca24 (README) | before: by hand at 356ba5f | after: modelfit run (wall) | after: model bench run (wall), fit_file_differences |
|---|---|---|---|---|
| typ | 17.2 | 16.85 (16.93; load 8 to 11) | 10.68 (19.80) | 10.92 (26.95), 0 |
| slow | 15.5 | | 9.60 (17.94) | 9.33 (16.78), 0 |
| slow_cold | 17.9 | | 11.41 (21.62) | 11.52 (20.10), 0 |
| fast | 19.5 | | 12.20 (20.92; modelfit2_fast, the first run timed out, section 6) | 12.39 (12.42; model2_fast, load lighter by then), 0 |
| fast_hot | 16.8 | | 10.61 (26.57) | 10.54 (10.57; model2_fast_hot), 0 |

All "after" runs three at a time beside the other helpers' runs (load 10 to 12 on 8 cores): CPU
read that way is higher than alone (the typ fit's first trial, lighter load: 10.65 CPU-minutes,
546 s of ngspice; DR-2 37 s and DR-6 30 s alone against 53 and 62 s in the regeneration). The fit's
decks at typ (model_typ_after1, the same fit as the regenerated one to the last digit): comp 1.9,
pumps 26.7, ac 2.7, probe 26.8, ring 73.2, port 48.0, release 18.5, ring_b 202.9 (44 passes),
ring_c 131.2 (32 passes), temp 14.1: 546 s against 919.

**Budget (5 CPU-minutes a corner, 1 of them kept for the pumps' gain step): not met.** About 10 to
11.5 a corner on a busy machine, perhaps 9 alone: 35 to 40 % less than before. What is left: the
80 table passes (16 vmid, 32 vlo/vhi, 32 edges) at 3.5 to 4.6 s each are 60 % of it; the port 48 s;
the pumps 27 s; DR-2 and DR-6 about 70 s together.


### The bands bench (branch bandscut)


Budget: at most 4 CPU-minutes a corner (it was 8.7 to 11.1 in the CI run at 4c185e2).

Where the time went (typ, before, 9.65 CPU-minutes; time points from the decks' logs): the band
passes 211 s (43,800 points, a third of them on bands 0 and 15 at a fixed 6 ps: band 0's low edge
ran 590 steps a cycle), DR-10's two passes 155 s (each 330 ns of ring for 4 periods), the port step
127 s (160 ns at 5 ps, 32,000 points), the probe 36 s, the other seven review passes 34 s, release
18 s. Every pass also re-read the kit's model files (`reset`, about 0.5 s) and stored every node.

What was cut (benches/bands.py; benches/port.py and benches/spice.py gain options whose defaults
leave the port bench's and the model fit's decks unchanged, text for text):

1. Band passes: one period read after 8 ns instead of six after 6 ns (the stop time follows).
2. Bands 0 and 15: 150 steps a cycle of their estimate, or 6 ps where that is coarser (band 15 above
   1.1 GHz keeps 6 ps), instead of a fixed 6 ps.
3. Probe and band passes without `reset`: the band bits' and vint's DC sources set with `alter`
   (spice.freq_pass(sources=True)); every ring pass keeps v(o2p) and v(o2n) alone (`save`; the
   same time points and the same frequency to the tenth digit, about 7 % less time a pass).
4. Probe: one period after 6 ns instead of two (stop 19.3 ns instead of 26).
5. The seven review passes (kvi, pushing, DR-6): two periods after 12 ns instead of six after 6 ns.
6. DR-10: the step read 60 ns after it instead of 320 ns; band 8's reference read at 20 ns with the
   same step instead of at 325 ns.
7. release_f (ring_core at the three vbn levels): 4 periods instead of 12 in the bench's own call;
   the model fit's call (model/fit.py, bands.release with its default) is unchanged.
8. Port step (RV-7): benches/port.py's deck with a `port.Record`: the edge still at 60 ns, the record
   to 120 ns (f1 from its last 30 ns) at a 20 ps step, instead of 160 ns (40 ns) at 5 ps. The port
   bench and the model fit keep port.RECORD (the old values): the model's port_tau and port_a do not
   change (no effect on the committed fits).

What was tried and not kept: two periods from 6 ns (moved band points by up to 0.13 % at slow and
0.50 % at slow_cold: the start-up, below); one period from 8 ns for the review passes too (moved the
pushing 5.6 % at slow: two readings 1.2 % apart, each in the start-up's tail); the port's edge at
30 ns (tau 2.25 → 2.66 ns and a 0.67 → 0.34 at typ: the fit depends on where the edge falls in the
ring's period, below); `option reltol` and `option klu` inside the passes' `.control` (neither took
effect: the same points and values, to the last digit).

Per deck at typ (before → after, seconds of the deck's run, time points): probe 35.6 → 19.5
(5,888 → 4,380), bands 211.0 → 112.3 (43,782 → 23,549), review 189.2 → 55.0 (40,005 → 11,764),
release and release_f 18.1 → 9.9, port 126.5 → 27.3 (32,026 → 6,019); the whole 9.65 → 3.71
CPU-minutes.

Evidence (before: build/byhand/bands_C_before, 356ba5f's benches; after: build/byhand/bands_C_after,
c7b6c11 for typ, slow, slow_cold and 7bfe54b for fast, fast_hot, which differ in a docstring; all on
356ba5f's cells and committed fits, 2026-12-24 00:29 to 02:18 UTC; C = typ, slow, slow_cold, fast,
fast_hot in that order):

| figure | tolerance | before (typ, slow, slow_cold, fast, fast_hot) | after | largest change |
|---|---|---|---|---|
| low_mhz | 0.2 % | 283.66, 239.62, 217.59, 361.03, 405.83 | 283.61, 239.57, 217.80, 360.98, 405.78 | 0.097 % |
| high_mhz | 0.2 % | 1642.7, 1260.2, 1518.7, 2123.7, 1841.8 | 1642.5, 1259.4, 1518.4, 2123.8, 1840.3 | 0.080 % |
| overlap_pct | 1 | 68.24, 65.76, 64.13, 70.56, 69.70 | 68.23, 65.68, 63.89, 70.56, 69.66 | 0.2416 |
| band points f_bK (32) | 0.2 % | (printed per band) | | 0.395 % |
| span_min_pct | 0.2 | 26.34, 22.72, 25.57, 28.28, 26.33 | 26.35, 22.68, 25.58, 28.27, 26.37 | 0.0407 |
| span_max_pct | 0.2 | 50.10, 43.12, 56.64, 54.16, 38.73 | 50.09, 43.10, 56.61, 54.16, 38.74 | 0.0286 |
| pitch_max_pct | 1 | 38.99, 40.73, 42.82, 36.31, 35.80 | 39.05, 40.88, 42.94, 36.36, 35.85 | 0.1462 |
| kvif_mean | 1 % | 0.4208, 0.4146, 0.4425, 0.4138, 0.3589 | 0.4207, 0.4144, 0.4424, 0.4138, 0.3583 | 0.172 % |
| kvif_spread_pct | 2 | 90.2, 89.8, 121.5, 91.5, 47.1 | 90.1, 90.0, 121.3, 91.5, 46.9 | 0.2593 |
| band_800 | 0 | 7, 10, 9, 4, 5 | 7, 10, 9, 4, 5 | 0 |
| f800_mid_mhz | 0.2 % | 784.60, 832.97, 791.79, 738.47, 841.55 | 784.48, 832.82, 791.61, 738.46, 841.52 | 0.023 % |
| kvi_mhz_v | 1 % | 530.7, 383.4, 646.2, 619.1, 403.2 | 530.7, 382.5, 646.0, 619.1, 403.2 | 0.238 % |
| push_mhz_mv | 2 % | 0.1846, 0.2558, 0.1728, 0.1900, 0.2220 | 0.1849, 0.2572, 0.1739, 0.1901, 0.2222 | 0.637 % |
| dr6_tm40_pct | 0.3 | 2.69, 28.55, 0.00, 0.00, -3.45 | 2.70, 28.60, 0.00, 0.00, -3.45 | 0.0552 |
| dr6_t125_pct | 0.3 | 0.56, 0.00, -10.16, 8.61, 0.00 | 0.58, 0.00, -10.24, 8.61, 0.00 | 0.0815 |
| dr6_drift_span_pct | 0.3 | 2.13, 28.55, 10.16, 8.61, 3.45 | 2.12, 28.60, 10.24, 8.61, 3.45 | 0.0815 |
| dr10_settle_pct | 0.01 | 0.0123, 0.0336, 0.0133, 0.0000, 0.0050 | 0.0134, 0.0400, 0.0202, 0.0013, 0.0065 | 0.006966 |
| fast_release_pct_2us | 0.01 | 0.4442, 0.2692, 0.1574, 0.4746, 1.4855 | 0.4443, 0.2691, 0.1579, 0.4763, 1.4855 | 0.001714 |
| fast_release_pct_5us | 0.01 | 0.2737, 0.2059, 0.0871, 0.2262, 1.0636 | 0.2732, 0.2063, 0.0858, 0.2259, 1.0635 | 0.00131 |
| port_t50_ns | 0.05 | 3.136, 4.266, 3.464, 2.577, 3.172 | 3.139, 4.270, 3.468, 2.585, 3.161 | 0.01106 |
| port_wrong_pct | 0.5 | 0.0, 0.0, 0.0, 0.0, 0.0 | 0.0, 0.0, 0.0, 0.0, 0.0 | 0 |
| port_tau_ns | 3 % | 2.249, 3.909, 2.973, 2.045, 2.468 | 2.212, 3.894, 2.947, 2.014, 2.443 | 1.642 % |
| port_a | 0.05 | 0.671, 0.217, 0.326, 0.419, 0.455 | 0.710, 0.224, 0.342, 0.449, 0.476 | 0.03947 |
| port_lag_deg | 0.05 | 2.705, 3.423, 2.837, 2.090, 2.584 | 2.723, 3.430, 2.847, 2.100, 2.595 | 0.01844 |
| port_f0_mhz | 0.2 % | 785.03, 833.31, 792.15, 738.94, 842.01 | 784.36, 832.63, 791.42, 738.37, 841.30 | 0.092 % |
| port_kvp_mhz_v | 1 % | 527.7, 376.7, 641.8, 624.3, 399.0 | 526.8, 376.3, 640.9, 623.0, 398.1 | 0.235 % |
| port_fit_rms_pct | - | 2.68, 4.59, 3.89, 2.36, 2.97 | 3.30, 5.87, 4.93, 2.99, 3.82 | 1.288 |
| comp_lo_v, comp_hi_v, iup_ua, idn_ua, rel_vbn_* | equal | | | equal at every corner |
| cpu_minutes | - | 9.65, 8.38, 9.12, 10.40, 9.65 | 3.71, 2.99, 3.60, 4.11, 3.39 | 6.29 |
| wall_minutes | - | 9.72, 8.41, 9.16, 10.45, 9.70 | 3.78, 3.05, 3.64, 4.15, 3.40 | 6.3 |


Tolerances, and why:
- Band frequencies (band points, low_mhz, high_mhz, f800_mid_mhz, port_f0): 0.2 %, or a move toward
  the settled frequency where the before's own error is larger. The bench's own reading error is of
  that size and more, before and after: the kicked ring's start-up, read by the six periods after
  6 ns, put slow_cold's band 7 and 8 low edges and band 3's high edge 0.26 to 0.30 % above their
  settled frequencies, and fast_hot's band 12 and 14 high edges 0.48 and 1.35 % above (records of
  those passes to 40 ns by hand, the same decks; after the cut 0.12 to 0.37 % and 0.29 and 0.95 %);
  the f_est step reads 0.04 to 0.08 % low (the module's docstring). The one band point over 0.2 %:
  fast_hot's band 14 high edge, -0.395 % (1758.3 → 1751.3 MHz, settled 1734.8); bands 11 to 13 high
  there -0.18 to -0.22 %, the same way; everything else within 0.17 %. The rows' margins: band_low 218 to 406 MHz against 600,
  band_high at least 1260 MHz against 950 (25 % and more). low_mhz and high_mhz moved at most
  0.097 % (low_mhz, slow_cold) and 0.080 % (high_mhz, fast_hot) at the five corners.
- overlap_pct 1 point (54 points of margin against 10 %); span 0.2 points, pitch 1 point (RV-1's 50 %
  limit, pitch at most 41 %), kvif_mean 1 %, kvif_spread 2 points (RV-1's spread, about 90 to 120 %,
  is open against 15 %).
- kvi 1 %, pushing 2 % (a difference of two readings 1 % apart: 0.005 % of reading moves it 0.5 %;
  no limit, the datasheet prints it).
- DR-6 (RV-9, RV-15): 0.3 points of the span (slow's 28.5 % is 3.5 points over the 25 % limit and
  stays open; read noise about 0.02 points).
- dr10_settle_pct: 0.01 points (5 % of DR-10's 0.2 % limit; the meas results carry 7 significant
  digits, so a 4-period reading at 325 ns resolves 0.1 ps in 4.9 ns, 0.002 %).
- fast_release: 0.01 points (0.27 to 0.86 %).
- Port: t50 0.05 ns and lag 0.05° (1 % of RV-7's 5 ns and 5°; slow's margins 0.73 ns and 1.6°);
  tau 3 %, a 0.05, the pole 3 %, the zero 10 % (the fit's own sensitivity to where the edge falls in
  the ring's period is 18 % in tau and 0.33 in a at typ); wrong way 0.5 points (0 everywhere);
  port_fit_rms is information (fewer flat points after the settling raise it).
- comp_*, iup/idn, rel_vbn_*: the same decks, equal to the last digit.

CPU a corner (cpu_minutes, the bench's own): before typ 9.65, slow 8.38, slow_cold 9.12, fast 10.40, fast_hot 9.65 (the CI run at 4c185e2: 9.9, 8.7, 9.9, 11.1, 9.4); after typ 3.71, slow 2.99, slow_cold 3.60, fast 4.11, fast_hot 3.39; 47.2 → 17.8 CPU-minutes for the five (52 in the CI run). fast is 0.11 over the budget of 4 at load 12.5 (the before runs read 2 to 8 % under the CI run's figures, so fast would read about 4.2 to 4.4 there): **met at four corners, not at fast** (budget 4).


### The jitter bench (branch jittercut)


Where the time went (by hand at 356ba5f, slow, `signoff sim signoff/majclk.toml jitter --corner slow
--out build/byhand/jitter_slow_before`, 2026-12-24 00:29 to 00:43 UTC, deck logs in the run folder):
the six ring transients 1,290 s of wall time (base 237, kick 241, d1 226, d2 223, t1 170, t2 168),
the two probe frequency passes 74 s, the edge deck 76 s, everything else (pump, d2s, noise, vbp and
tail decks) under 20 s. The step cap of the transients bound throughout (the base run: 34,821 points
over 217 ns, 200 a cycle), so their cost went with the cap.

What was cut (benches/ringnoise.py unless said):
- the four injection records' step cap from 1/200 to 1/50 of a cycle (`STEPS_INJ`); a trial at 1/25
  halved their points but not their CPU time (more iterations a step) and moved the phase indices
  1.3 to 1.7 %;
- the base and kick runs' step cap from 1/200 to 1/100 (`STEPS_ISF`); a trial at 1/50 moved the kicks'
  gamma_rms 1.8 % at typ and the ISF cross-check 0.13 dB (see the failure note below);
- the base run carries the kicks' PWL source at 0 A, so that the two runs have the same breakpoints
  and so the same time points (checked: 15,471 rows each, equal times); the kicks' phase steps are
  then differences of like with like;
- the kicks 5 cycles apart instead of 6, read at cycles 3 and 4 instead of 3 to 5 (24 kicks kept):
  the 200-step records of the before runs, read again both ways by a scratch script, agree in
  gamma_dc within 0.06 % at slow and 0.004 % at typ; base and kick 217 -> 187 ns at slow;
- the injection records' settling 40 -> 30 ns (the base run's period is within 1e-9 of its final
  value by 30 ns at slow); each record 250 -> 240 ns;
- one frequency pass at the fit's vint with 800 MHz as its estimate (spice.freq_pass: 17.5 ps steps,
  17 ns) instead of two probe passes (6 ps steps to 53 ns): 74 -> 5 s; the probe settings and the
  secant's second point only where needed (a failed pass, or more than 0.2 % off 800 MHz);
- benches/jitter.py's edge deck (step 5): its transient 50 -> 32 ns (fb's first rise and fall at
  24.8 and 29.8 ns and the PFDs' first reset at 25 ns; the slopes' medians move the PFD and divider
  part 0.7 % at slow, 0.25 % at typ); 76 -> 53 s.
Not cut: the tones (20, 60, 100 MHz) and records' length (k_tail falls 12 % from 20 to 100 MHz, so
higher tones would change the tail path's figure, not only its cost), the two amplitudes (the
bench's own linearity check), K_POINTS and the .noise grids (the noise deck is 3 to 8 s), the number
of kicks (24: 20 sample the cycle at other phases and moved the kicks' gamma_dc 1.7 % in a trial).

Evidence: the same cells and fits (356ba5f's), `signoff sim signoff/majclk.toml jitter --corner C
--out build/byhand/jitter_C_before` at 356ba5f and `... jitter_C_after` at 4c29518, in the worktree
/work/wt/jittercut, 2026-12-24 (slow before 00:29 to 00:43, typ before 00:44 to 00:58, slow after
01:40 to 01:46, typ after 01:47 to 01:53 UTC). Tolerances: rj within 1 % or 0.5 ps (the brief);
each source within 0.2 ps (the next oscillator cut aims rj at 10 ps with 2 to 5 ps a source, so a
source must stay good to about 0.2 ps there); L(1 MHz) and FoM within 0.1 dB (1.2 % in power, under
the 2 % that 0.2 ps of a 10 ps source allows); the ISF cross-check within 0.05 dB (it reads 0.24 dB:
a fifth of it); the injection's against the kicks' gamma_dc within 0.2 dB (the kicks' gamma_dc is a
mean 0.3 times the rms of a signed function and moved 1.7 % = 0.15 dB with the kicks' phases alone);
linearity under the bench's own 10 %; sidebands over the reader's 40 dB.

Slow (row jitter):

| figure | before | after | difference | tolerance |
|---|---|---|---|---|
| rj, ps (row jitter) | 60.815 | 60.822 | +0.007 | 1 % or 0.5 ps |
| replica path, ps | 57.806 | 57.830 | +0.023 | 0.2 ps |
| stages' thermal, ps | 12.289 | 12.276 | -0.013 | 0.2 ps |
| tail path, ps | 12.188 | 12.135 | -0.053 | 0.2 ps |
| ring low-frequency, ps | 6.942 | 6.924 | -0.019 | 0.2 ps |
| pumps, ps | 2.981 | 2.981 | 0 | 0.2 ps |
| PFD and divider, ps | 0.317 | 0.319 | +0.002 | 0.2 ps |
| reference, ps | 0.236 | 0.236 | 0 | 0.2 ps |
| L(1 MHz) in the loop, dBc/Hz | -77.616 | -77.615 | +0.001 | 0.1 dB |
| L(1 MHz) free-running, dBc/Hz | -74.775 | -74.774 | +0.001 | 0.1 dB |
| FoM, dB | -128.635 | -128.634 | +0.001 | 0.1 dB |
| ISF cross-check (isf_vs_nsf), dB | 0.242 | 0.259 | +0.017 | 0.05 dB |
| injection vs kicks (inj_vs_isf), dB | 0.869 | 0.809 | -0.060 | 0.2 dB |
| linearity drain / tail, % | 0.005 / 0.003 | 0.008 / 0.042 | | < 10 |
| least sideband over floor, dB | 66.2 | 66.3 | +0.1 | > 40 |
| ring f0, MHz | 801.48 | 801.29 | -0.19 | (record) |
| **CPU-minutes** | **18.37** | **5.92** | -12.45 | budget 8 |
| wall minutes | 13.27 | 5.49 | | |

Typ (row ring_fom):

| figure | before | after | difference | tolerance |
|---|---|---|---|---|
| FoM, dB (row ring_fom) | -126.030 | -126.028 | +0.002 | 0.1 dB |
| rj, ps | 76.781 | 76.803 | +0.022 | 1 % or 0.5 ps |
| replica path, ps | 74.231 | 74.245 | +0.014 | 0.2 ps |
| stages' thermal, ps | 11.049 | 11.042 | -0.006 | 0.2 ps |
| tail path, ps | 13.288 | 13.356 | +0.068 | 0.2 ps |
| ring low-frequency, ps | 8.649 | 8.622 | -0.027 | 0.2 ps |
| pumps, ps | 3.391 | 3.391 | 0 | 0.2 ps |
| PFD and divider, ps | 0.204 | 0.204 | +0.001 | 0.2 ps |
| reference, ps | 0.236 | 0.236 | 0 | 0.2 ps |
| L(1 MHz) in the loop, dBc/Hz | -75.400 | -75.397 | +0.002 | 0.1 dB |
| L(1 MHz) free-running, dBc/Hz | -72.655 | -72.652 | +0.002 | 0.1 dB |
| ISF cross-check (isf_vs_nsf), dB | 0.111 | 0.127 | +0.016 | 0.05 dB |
| injection vs kicks (inj_vs_isf), dB | 0.443 | 0.391 | -0.052 | 0.2 dB |
| linearity drain / tail, % | 0.009 / 0.002 | 0.009 / 0.002 | | < 10 |
| least sideband over floor, dB | 65.5 | 65.5 | 0 | > 40 |
| ring f0, MHz | 800.20 | 799.98 | -0.22 | (record) |
| **CPU-minutes** | **18.14** | **6.33** | -11.81 | budget 8 |
| wall minutes | 12.97 | 5.48 | | |

How busy the machine was: the before runs at a load average of about 9 on 8 cores (8.6 read during
the slow run), the after runs at 12 to 15 (other helpers' runs); CPU-minutes read higher on a busier machine, so the after
figures are if anything high. Deck by deck after (slow, wall s): base 125 and kick 125 (100 steps a
cycle), d1 66, d2 69, t1 65, t2 63, edges 53, vbp 13, noise 6, frequency pass 6, pumps and d2s 2.

The sideband reader's bench after (`signoff sim signoff/majclk.toml sideband --out
build/byhand/sideband_after`, 8a55a66): row sideband_reader met, 0.0181 dB (at most 0.1); sideband.py
itself is unchanged.

README and review text to change after the next CI run: "the impulse-sensitivity cross-check within
0.24 dB" reads 0.26 dB at slow after the cut (0.259); rj 60.8 ps and every source to 0.1 ps are
unchanged; the jitter row of README's run-time table (18.9 and 18.6 CPU-minutes) and its sentence
"(30 -> 19 CPU-minutes a corner)".


### The duty and spur benches (branch dutyspur)


##### duty (benches/duty.py), commit e41c9f5

What was cut (each sample repeats all of it; the sample count stays 50):
- the short pass 17.9 ns -> 8.1 ns: its kick 50 -> 200 uA (the ring is on its final frequency within
  0.1 % from 3.5 ns instead of 8), frequency over 2 periods from 3.5 ns instead of 6 from 8;
- the full pass 27.7 -> 24.1 ns: the duty window 10 periods from 15 ns -> 4 periods (one presc45
  divide-by-4 cycle) from 18 ns, the same middle (~20 ns after the kick), so the same d2s settling
  state is read; T_SET itself could not be cut: the duty falls ~0.01 point a ns there (d2s's
  AC coupling), and a larger kick makes d2s settle later, not sooner;
- passes by `alter` (vint's source, the load capacitor c.xload.cpins, the kick's pulse) and a new
  `tran` instead of `alterparam` + `reset` (no new parse: ~1.7 s a pass less; the circuit and its
  mismatch stay as they are);
- time step 10 -> 20 ps and the deck's reltol 1e-4 -> 1e-3 (device evaluation is 89 % of the
  CPU, so time goes as time points x iterations);
- the cpin flop's ideal clock: two edges (1 and 3.1 ns, the only ones read) instead of one every 2 ns.

Evidence (figure / before / after / tolerance / run):

| figure | before | after | tolerance (why) | run |
|---|---|---|---|---|
| duty row, mean +- 3 sigma of 50 | 50.175 to 51.742 % | 50.168 to 51.718 % | 0.1 point (brief; the row's margin 3.26 points) | before: CI run at 356ba5f (README); after: build/byhand/duty_slow_after50 (01:17 to 01:31 UTC) |
| duty_pct, samples 1 to 10 | 50.695 to 51.309 | each 0.012 to 0.024 lower (mean 0.019) | 0.05 point each (brief) | before: build/byhand/duty_slow_before10 (356ba5f's bench, 00:30 to 00:37); after: samples 1 to 10 of duty_slow_after50 |
| f_mhz, samples 1 to 10 | 947.47 to 951.77 | -0.62 to +0.79 MHz | within F_TOL 0.5 % (the bench's own acceptance) | same |
| cpin_ff, samples 1 to 10 | 3.543 to 3.605 | 0.015 to 0.032 fF lower (reltol) | load: 16 x 0.03 fF of ~207 fF | same |
| f_fit_mhz (record) | 912.0 to 985.7 | -1.7 to -0.25 MHz | record only (the secant's start) | same |
| duty_div_pct (record) | 49.15 to 50.20 | -0.12 to +0.03 (window 4 periods) | record only | same |
| passes | 2 each | 2 each; sample 19 of 50 took 3 (885 MHz at the fit's vint) | - | same |

Per sample (duty before / after / diff; CPU min before / after):
1 51.270/51.247/-0.023 0.63/0.23; 2 50.858/50.837/-0.021 0.62/0.26; 3 50.695/50.678/-0.018 0.68/0.27;
4 51.056/51.033/-0.023 0.61/0.29; 5 50.752/50.734/-0.018 0.57/0.23; 6 51.268/51.246/-0.022 0.62/0.22;
7 51.082/51.069/-0.012 0.78/0.38; 8 50.867/50.851/-0.016 0.64/0.27; 9 51.309/51.293/-0.016 0.58/0.23;
10 51.175/51.155/-0.020 0.60/0.22.
Why 10 samples for the per-sample comparison: one core (HEAD's 50 would have cost 32 CPU-minutes);
signoff seeds sample k (from 1) with k at --seed 0, so `--samples 10` runs the first 10 of the row's
50 with the same seeds; the full 50 after, for the statistic, against the CI run's 50 before.

Scratch decks behind the step/reltol choice (sample 2's accepted pass, one 40 ns transient, duty over
the old window; /tmp/ds_exp, copies of build/byhand/duty_slow_before10's sample 2, 00:35 to 00:50):
10 ps/1e-4 50.859 (the bench: 50.8585), two flop edges 50.857, 10 ps/1e-3 50.859, 20 ps/1e-4 50.848,
20 ps/1e-3 50.836, 15 ps/1e-3 50.848, 25 ps/1e-3 50.814, 40 ps/1e-3 50.680; CPU 32.0, 27.8, 25.8,
23.0, 16.3, 20.0, 13.5, 14.4 s. KLU: no gain (27.7 against 27.8 s); gear: slower (20.5 against 16.3 s).

CPU: before 0.57 to 0.78 CPU-min a sample (10 samples, 6.33), 32 for 50 in the CI run;
after 0.21 to 0.38 (50 samples, 12.76 CPU-min). Budget 10 for 50: NOT MET (12.8, 28 % over,
on a busy machine). What is left: per sample ~3 s fixed (parse of the kit's mismatch libraries,
~1.7 s, and two operating points), ~4 s the short pass (startup iterations), ~8 s the 24 ns full
pass. The full pass's 18 ns of settling is the figure's own definition (the duty read ~20 ns after
the kick); reading it earlier moves the duty by more than the tolerance (from 15 ns with 4 periods
+0.03, from 12 ns +0.10 on sample 2). A further cut would change what the row reads: e.g. reading
the settled duty (~0.05 lower) from a continued transient. Not done.

##### spur (benches/spur.py)

Outcome: only the probe was cut (7 + 7 cycles read over the last two -> 6 + 6 read over the last
one: 566 -> 526 ns a N, about 7 %). Budget 6 CPU-minutes: NOT MET, not close. Commit 53c8bfe.
Evidence run: build/byhand/spur_slow_after2 (the committed defaults, 02:04 to 02:18 UTC): 13.86
CPU-minutes (before 15.12; the machine busier in the later run, so the ~7 % fewer time points show
only as ~8 %).

| figure (slow) | before (spur_slow_before) | after (spur_slow_after2) | tolerance (why) |
|---|---|---|---|
| spur_dbc (row, N = 16) | -61.892 | -61.917 | 1 dB (brief; margin ~30 dB) |
| spur_nNN_dbc, N = 12..19 | -80.09 .. -61.89 | each within 0.17 dB (N = 12 +0.17) | 1 dB |
| spur_worst_dbc / _n | -61.892 / 16 | -61.917 / 16 | 1 dB |
| static_phase_nNN_ps | -15.18 .. 22.77 | each within 0.11 ps | a few ps (brief; RV-5's 5 ps) |
| probe_phase_nNN_ps | -15.11 .. 22.40 | each within 0.16 ps | a few ps; pdgain reads it |
| probe_vd_nNN_uv | -738 .. 744 | each within 3.9 uV (2 %) | sets the loop's start; the loop settled at every N |
| the probe's charges (log) | e.g. N = 16: 0.038 fC at 25.3 ps, -0.478 fC at -13.8 ps | 0.038 at 25.3, -0.471 at -13.4 | slope 13.2 aC/ps both |
| residual_phase_nNN_ps | -0.57 .. 0.24 | within 0.10 ps | bench's check 1 ps |
| halves (settled checks) | all settled | all settled | bench's own |

Before: build/byhand/spur_slow_before (356ba5f's bench, by hand, 00:38 to 01:01 UTC, paused at times
for scratch runs; 15.12 CPU-minutes on the busy machine), spur_dbc -61.8924 (the README's -61.892:
the same to its last digit).

What was tried (all at slow, by hand, on 356ba5f's cells; build/byhand/spur_*), and why each was
not kept:

| run | probe (a,b / read) | settle | record | step | result |
|---|---|---|---|---|---|
| spur_e3 (N = 16) | 6,6 / 1 | 2 | 6 | 50 ps | -61.84 dBc, static 22.85 ps: within tolerance; 89 s a N |
| spur_e4 (N = 16) | 6,6 / 1 | 2 | 6 | 100 ps | -61.70, 23.41 ps; 62 s a N |
| spur_e5 (N = 16) | 6,6 / 1 | 2 | 6 | 100 ps, reltol 1e-3 | probe_vd 331 against 744 uV; not settled |
| spur_e7 (all N) | 5,5 / 1 | 2 | 4 | 100 ps | 6.4 CPU-min; N = 15, 18 +2.2 and +2.2 dB, N = 18 not settled |
| spur_e9 (N = 15, 18) | 6,6 / 1 | 3 | 4 | 100 ps | both not settled (halves 1.3 to 3.6 dB apart) |
| spur_e10 (N = 15) | 6,6 / 1 | 3 | 4 | 50 ps | -77.75 (+0.48 dB), settled; 71 s |
| spur_e11 (N = 15) | 7,7 / 2 | 4 | 10 | 100 ps | not settled (fb - ref halves 8.42, 7.13 ps) |
| spur_e12 (N = 15, 18) | 6,6 / 1 | 3 | 4 | 100 ps gear | settled, +0.9 and +0.5 dB, no faster than trap |
| spur_e13 (N = 15) | 6,6 / 1 | 3 | 4 | 200 ps, chgtol 1e-16 | 125 s a N (slower) |
| spur_s2 (all N) | 5,5 / 1 | 2 | 4 | 50 ps | 8.7 CPU-min; N = 12, 13, 19 not settled; N = 15 +1.8 dB |
| spur_s4 (all N) | 6,6 / 1 | 3 | 6 | 50 ps | 10.2 CPU-min; N = 12, 13, 19 not settled (halves 0.75 to 1.3 dB); all figures within 0.85 dB, 0.5 ps |
| spur_slow_after (all N) | 6,6 / 1 | 4 | 6 | 50 ps | 11.25 CPU-min; N = 13, 19 not settled (halves 0.71, 0.55 dB against 0.5); all figures within 0.43 dB, 0.27 ps |
| spur_slow_after2 (all N) | 6,6 / 1 | 4 | 10 | 50 ps | the committed defaults: settled, all figures within 0.17 dB, 0.16 ps; 13.86 CPU-min |

Why the budget cannot be met by the levers of the brief: the deck's time goes as its time points
(~400 a reference cycle at the 50 ps cap, ~9 ms a point: 553 PSP devices), and the bench needs
~26 reference cycles a N (the probe's two segments of 5 settling cycles each for vd through Rp Cp,
the loop's 4 settling cycles and 10 of record for its own halves check) at 8 N. The 50 ps cap is
needed (100 ps moved the low spurs by 2 to 3 dB and left N = 15 unsettled even with the old
lengths); the halves check (0.5 dB) needs halves of 5 cycles at N = 13 and 19. 6 CPU-minutes is
~45 s a N on this machine, i.e. ~12 cycles at 50 ps.

What would meet it (each a decision for the lead, not taken):
- ring_core as vbn's load is 139 of the deck's 553 PSP devices (25 %); it stands only as ring_ctrl's
  output load (its outputs shorted) and also draws from vmid (its swing reference, DR-6) and ib3.
  A measured equivalent load would cut ~25 % of every point; it changes what the bench covers.
- The halves check over 3-cycle halves with a threshold scaled to the shorter halves (a 3-cycle
  half is a noisier estimate); the figures themselves held within 0.43 dB and 0.27 ps with a
  6-cycle record (spur_slow_after). Loosening a check is not mine to do.
- Fewer N than 12..19 (the row reads N = 16 only; spur_worst reads all): a coverage decision.



### make test and the flow's planted fault (branch testsflow)


##### What was cut

`make test` (pytest over tests/), the block benches of tests/test_blocks.py at typ:
- **blk_ring**: the deck keeps the three passes its budgets read (band 0 at vint 0.3 V: f_b0_lo;
  band 15 at 0.9 V: f_b15_hi; band 5 at vmid: power_mw, also the datasheet's power row). Its other
  14 passes (band 0's high and band 15's low edge, Kvi and Kvp at band 8, the bounded top, Kvi/f at
  both ends) move unchanged to `benches/blk_ring_gain.sp`, bench `blk_ring_gain` (by hand, listed in
  signoff/majclk.toml). No budget, review row or tool reads those figures (grep of docs/, tools/,
  tests/; RV-1 reads Kvi/f from the bands bench). blk_ring_gain keeps the 10 ps cap and 100 ns
  passes; blk_ring keeps 10 ps at band 15 and takes 20 ps at bands 0 and 5 (170 and 77 steps a
  cycle at typ).
- **blk_d2s**: keeps its 950 MHz run (duty_pct, delay) and its 800 MHz run (power_mw); the 600 MHz,
  0.4 V-low and small-swing (1950 MHz) runs move unchanged to `benches/blk_d2s_range.sp`, bench
  `blk_d2s_range` (by hand; the small-swing case is the d2s repair's check at every corner,
  docs/failures.md). blk_d2s's step 1/(200 f) -> 1/(100 f).
- **blk_pfd**: `tran 5p 47n` (a fixed 5 ps cap over 47 ns, mostly idle) -> at most 50 ps with
  `trtol=1` (ngspice's default 7), so the edges take small steps and the idle stretches large ones.
  Tried and not kept: 20 ps at trtol 7 (reset_ps +1.39 ps, up_ps_m20 +0.24 ps), 10 ps at trtol 7
  (reset_ps +0.70, up_ps_p20 +0.13).
- **blk_cp_prop**: `tran 10p 320n` -> at most 100 ps a step (breakpoints at the pulse edges; tau is
  18 ns).
- Not cut, and why: **blk_div** (a 25 ps cap, with or without trtol 1, made div_n12 read 12.0005 or
  11.9999, and the budget is exactly 12; power_divctl_mw moved 1.5%), **blk_cp_int** (its lock
  transient is 44 of its 82 s; a 50 ps cap with trtol 1 moved q_fc_* by 0.13 to 0.18 fC, RV-4's
  figures; the deck's own note already records that 50 ps failed), **blk_ring**'s 10 ps cap at band 15 (20 ps
  moved f_b15_hi by -4.0 MHz, -0.25%). The RTL lint/synthesis (2.5 s), the short
  cocotb run (8 s), test_behav (6 s) and test_model (under 1 s) repeat nothing worth cutting.

The flow's planted fault `flow_ref_period`: `fails = "spec:flow_setup"` (the whole flow bench again
in a copy: ORFS from scratch, STA at two corners, KLayout DRC and LVS; 29 to 34 CPU-minutes in the
CI runs) -> `command = "python3 benches/flow.py --through floorplan"`, `says = "setup_slack_ns = -"`.
`--through STAGE` (floorplan or place) is a documented option of the bench: ORFS from scratch
up to that stage (`make -C flow UPTO=STAGE`, flow/Makefile's new variable, default finish), then
flow/early.tcl at slow and fast on the stage's database with ideal clocks and no parasitics; prints
setup_slack_ns etc. and exits 1 when the setup slack is negative. The full bench (no option) is
unchanged. signoff runs a command fault twice (on a clean copy, which must exit 0 and not print
`says`, and on the patched copy), so the fault now costs two short runs.

##### Evidence: figures before / after at typ

Before: HEAD 356ba5f's decks (blk_ring and blk_d2s by hand from a `git archive` of HEAD in
build/byhand/head, `signoff sim ... --corner typ --out build/byhand/head_blk_{ring,d2s}`; the other
decks from the profile `pytest -q --durations=0 tests` at HEAD, build/byhand/pytest_before.log).
After: `pytest -q --durations=0 tests` at 34c154b's decks (build/byhand/pytest_after.log; logs
copied to build/byhand/after/) and again at 901a796 (build/byhand/pytest_after2.log, after2/: only
blk_ring's figures differ between the two, as listed). Same cells (cells/ untouched). All in the testsflow worktree.

| figure | before | after | tolerance (why) |
|---|---|---|---|
| blk_ring.f_b0_lo (MHz) | 290.20373753 | 290.17679021 | 0.1% (RV-2 quotes band edges to 1 MHz; budget <= 540) |
| blk_ring.f_b15_hi | 1614.9609987 | 1614.9609987 | equal |
| blk_ring.power_mw | 2.73997332 | 2.739972 | 0.1% (datasheet 2.74; budget <= 4.6) |
| blk_ring.amp_min_v (V) | 0.2718759 (min of 17 passes) | 0.2727453 (min of its 3) | 5 mV (2% of the value; budget >= 0.05, margin 0.22 V). The 14 moved passes' least is blk_ring_gain's amp_min_v |
| blk_ring f_pwr_mhz, swing_v | 651.66798494, 0.3598938 | 651.35175845, 0.359818 | not budgets: 0.05%, 0.02% |
| blk_d2s.duty_pct (%) | 50.1583 | 50.1581 | 0.01 points (budget 47.5 to 52.5, margin 2.34) |
| blk_d2s.power_mw | 1.2768 | 1.27746 | 0.5% (datasheet quotes 1.28; budget <= 3.0) |
| blk_d2s duty800_pct, duty_div_pct | 50.0382, 50.3516 | 50.0342, 50.3555 | 0.01 points |
| blk_d2s delay_ps, power950_mw | 308.44, 1.39908 | 308.80, 1.39971 | not budgets: 0.1%, 0.05% |
| blk_pfd.reset_ps (ps) | 164.496 | 164.562 | 0.2 ps (design review quotes to 0.1 ps; budget 100 to 250) |
| blk_pfd.up_ps_p20 | 23.833 | 23.8106 | 0.1 ps (a tenth of the 1.17 ps margin to 25) |
| blk_pfd.up_ps_m20 | -23.8854 | -23.9033 | 0.1 ps (a tenth of the 1.11 ps margin to -25) |
| blk_pfd lkd_0, lkd_m3000, lkd_en0 | 0, 1, 0 | 0, 1, 0 | exact |
| blk_pfd.power_mw | 0.0306448 | 0.0306597 | 1% (datasheet 0.0306; budget <= 0.2) |
| blk_pfd up_ps_p500/m500, skew_* | 506.318/-507.683, 14.24/8.3/-0.03 | 506.315/-507.565, 14.26/8.28/-0.03 | not budgets |
| blk_cp_prop.fp_mhz | 8.9441 | 8.94435 | 0.01 MHz (budget >= 7.8) |
| blk_cp_prop.ip_ua (listed miss) | 6.55208 | 6.55208 | equal; still an expected failure |
| blk_cp_prop.power_mw | 0.0657452 | 0.0657452 | equal |
| blk_cp_prop vstep2_mv, vcm_dev_mv | 33.3268, 0.828 | 33.3278, 0.8281 | not budgets |
| blk_cp_int (all 46 figures, iup_ua 5.22809 a listed miss) | | equal | unchanged deck |
| blk_div, blk_bias (all figures) | | equal | unchanged decks |

The moved passes and runs, by hand at 34c154b (`signoff sim signoff/majclk.toml blk_ring_gain
--corner typ --out build/byhand/new_blk_ring_gain`, 483 s; blk_d2s_range likewise, 152 s): all 11
of blk_ring_gain's figures (f_b0_hi 403.13579176, f_b15_lo 1287.9813629, f_b8_mid, kvi_mhz_v
535.28818164, kvp_mhz_v, f_top_mhz 1816.0726974, kvif_b0/b8/b15, kvp_kvi, amp_min_v 0.2718759) and
all 8 of blk_d2s_range's (duty600_pct 49.9428, duty_lo04_pct 50.1811, small_cycles 20.0002,
small_div_cycles 20.0001, duty_small_pct 51.3555, ...) equal HEAD's joined decks to the last digit.
So nothing the block decks printed is lost: `signoff sim ... blk_ring --corner C` plus
`blk_ring_gain` print what blk_ring printed, likewise blk_d2s plus blk_d2s_range (blk_d2s's four
kept duty/power/delay figures within the tolerances above).

pytest: 88 passed, 2 xfailed (blk_cp_int.iup_ua, blk_cp_prop.ip_ua, the same figures) before and
after.

##### CPU before and after (`make test`'s pytest; user + system; seconds)

| what | before | after |
|---|---|---|
| blk_ring | 594 (HEAD by hand, 17 passes) | 101 (3 passes at 10 ps), 79 (901a796) |
| blk_d2s | 252 (HEAD by hand, 5 runs) | 59 |
| blk_pfd | 142 in the profile (114 alone by ngspice) | 43 |
| blk_cp_int | 87 | 82; 105 in the second run (unchanged deck: the load) |
| blk_div | 86 | 89; 90 (unchanged deck) |
| blk_cp_prop | 63 | 9 |
| blk_bias, behav, cocotb short, RTL, model, rest | ~25 | ~25 |
| **pytest over tests/ in all** | **about 20.7 CPU-minutes** (the profile's 9.87, whose blk_ring and blk_d2s had already read the split decks, plus HEAD's blk_ring and blk_d2s by hand) | **6.70 CPU-minutes** at 34c154b (6 min 45 s wall, load about 10); **6.99** at 901a796 (7 min 3 s, load 10 to 11: its unchanged decks read 5 to 28% higher than in the first run, so the run-to-run spread here is about 0.3 CPU-minutes) |

The CI run at 356ba5f read 29 CPU-minutes for the same pytest beside the sign-off runs, about 1.4x
this machine's by-hand figure; at that ratio the cut `make test` would read about 9 to 10 in CI,
over the 8 it is held to (not met on that estimate; met on this machine's by-hand figure). Left for it: blk_div (89 s) and blk_cp_int (82 s), whose figures did not hold
under the step caps tried, and blk_ring's three 100 ns passes (a shorter settle than 70 ns was not
tried: it needs runs at every corner showing the frequency settled earlier).

Profile note: the "before" profile was started at HEAD, but benches/blk_ring.sp and blk_d2s.sp were
edited in the worktree while it ran, so its blk_ring and blk_d2s tests ran the split decks; HEAD's
two decks were then run by hand on a `git archive` of HEAD (figures above).

##### The fault flow_ref_period

| run | result | wall, CPU |
|---|---|---|
| before: the whole flow bench on the patched copy (CI runs at 4c185e2 and 356ba5f) | flow_setup fails | 29 to 34 CPU-minutes |
| clean copy (`git ls-files` of the worktree at 1fe7008 into build/byhand/fcopy_clean), `bash -eo pipefail -c "python3 benches/flow.py --through floorplan"` | setup_slack_ns = 0.0681 (slow; fast 1.4260), exit 0, no "setup_slack_ns = -" | 29 s wall, 0.50 CPU-minutes |
| patched copy (`patch -p1 --batch --forward -i tests/faults/flow_ref_period.patch`, build/byhand/fcopy_fault) | setup_slack_ns = -2.8560 (slow; fast -0.6805), exit 1, prints "setup_slack_ns = -2.8560" | 35 s wall, 0.67 CPU-minutes |

| again at 39ea2b1 (`git archive HEAD` into build/byhand/fcopy2_clean and fcopy2_fault, the latter patched as above) | clean 0.0681, exit 0; patched -2.8560, exit 1 with the line | 35 and 45 s wall, 0.40 and 0.59 CPU-minutes |

`--through place` on the clean logic (by hand): +0.4436 ns, 72 s. Synthesis alone was tried and is
not offered: the unrepaired netlist reads -0.172 ns at slow on the clean logic.

So the fault costs about 1.0 to 1.2 CPU-minutes in all (signoff runs both), against 29 to 34. signoff's
`--only faults` was not used: it plants every fault, and the two `fails = "spec:..."` faults would
then run the whole spec check on the clean tree. The clean floorplan slack is small (+0.068 ns) by
ORFS's own setup repair to SETUP_SLACK_MARGIN = 0.05 at floorplan; the early check is optimistic
in wires and pessimistic on unbuffered high-fanout nets (the reset tree reads 3.8 ns at floorplan),
both said in flow.py's docstring. If a later logic change made the clean floorplan slack negative,
signoff would report the fault as unable to run ("the command fails without the fault"), not pass it.

##### The flow bench itself

Not changed: no step of it is repeated. A full run by hand at 34c154b (`SIGNOFF_DIR=build/byhand/flow_full
python3 benches/flow.py` in the worktree, 01:28 to 01:50 UTC; flow/Makefile's new UPTO defaults to
finish, so this is also the check that the full bench runs as before): 21.70 minutes wall, 22.66
CPU-minutes (the bench's own figures; CI: 22.8). Figures: setup_slack_ns 0.2769, hold_slack_ns
0.0686, violations 0, lvs_errors 0 (the CI run at 4c185e2: 0.277, 0.0686, 0, 0). Where the time
goes: ORFS 617 s (detailed route 500 s of it, 5_1_grt 54, global place 16, 6_report 11, the rest
under 10 each; ORFS's own per-stage STA reports are its only overlap with flow/report.tcl, seconds
in all), the kit's KLayout DRC 561 s (its sg13g2_maximal deck 558 s in one process beside the
tables' pool of two: the maximal deck's 272 rules and the tables' 110 share no rule name, so it
is no repeat), LVS and the two report sessions the rest. Nothing in it runs twice; the fault no
longer reruns it.

### The runs on the merged cells, and the outcome

After the merge the cells changed (RV-14: the PFD's outputs, both pumps 1.15x lower) and the fits
were regenerated with the pumps' gain step (modelfit, five corners at once on an otherwise idle
machine: 11.9 to 14.1 CPU-minutes a corner). Runs by hand on those cells (2026-12-24, the lead's
tree, `build/check/`): the loop bench at typ 16.6 CPU-minutes (static phase 17.4 ps, step error
3.5 %, 5.20 mW), slow 12.7 (33.2 ps, 1.4 %); the spur bench failed its own settling check at N = 12
(−1.63 ps still to go after 4 cycles) with the cut probe, and settles at every N with the probe back
at 7 + 7 cycles read over two (−0.37 to −0.93 ps); the loop bench at fast_hot gave no static-phase
figure after 0.2 µs of settling (its window's halves 24.9 and 17.4 ps): 12.3 and 9.4 after 0.4 µs,
7.7 and 6.2 after 0.6 µs (20.99 and 23.15 CPU-minutes), so the settling is back at 0.6 µs. Both
reverts cost CPU that attempt 4 had cut.

The pinned run: `taskset -c 0,1 bash .ci/run` on a clean clone at f364901 with an empty HOME, from
2026-12-24 03:18 UTC, stopped by hand at 04:18 (60 minutes) once the fast_hot finding above showed
that commit would fail. By then: `make test` 14.4 minutes of wall (90 passed, 2 listed misses);
ring_core's run (the ring bench 0.25 to 0.35 CPU-minutes a corner); bands 3.8 to 6.0 CPU-minutes a
corner; the model bench 13.8, 15.0, 17.5, 17.6 CPU-minutes (slow, typ, fast, slow_cold; fast_hot
unfinished); jitter at slow 7.4; no loop corner had started. About 110 CPU-minutes in 60 minutes of
wall: the two cores were busy throughout. What was left, by the benches' by-hand CPU (loop about
110 with the 0.6 µs settling, spur 15, duty 13, flow 24, logic 8, the rest about 15), puts the whole
run near 300 CPU-minutes and 150 minutes on two cores: an estimate, not a run.

Outcome: **not met.** Attempt 4 cut the benches' own CPU by a third to two thirds on the cells it
was taken on (427 to about 240 CPU-minutes summed by bench), but the RV-14 mend added the pumps'
gain step to every model run and took back the loop's settling and the spur probe's cut. `ci.time`
stays on signoff/pending. What would meet it, from the workers' finds: the model fit's ring table
from operating points and f(vbn) measured on ring_core alone (the ring's frequency is a function of
vbn to 4 ppm at typ, band 7: perhaps 60 to 90 s of the fit's 450 s of ring passes), a loop start
that leaves no slow tail (so the window can follow the release), and the spur's ring_core replaced
by its measured load (25 % of that deck).

## Attempt 5 (issue 18, part 2, again): the model's ring table from f(vbn), the loop's start mended, the flow's DRC in one flat session, spur's ring as its load

Bound as in attempt 4 (RV-17): the whole `.ci/run` on a clean clone with an empty HOME, pinned to
two cores, within 110 minutes and 180 CPU-minutes. The run before this attempt (clean clone at
5061920, 8 cores, not pinned, 2026-12-24 04:18 to 05:07 UTC) read 330.1 CPU-minutes; by bench, in
CPU-minutes: loop 123 (22.3 to 27.7 a corner), model 74 (13.5 to 16.5), flow 30.6, bands 24, spur
19.9, duty 18, jitter 15.3, logic 11.3, `make test` about 12, ring 1.8.

How it was done: four workers, one a bench group, each on its own branch from d8c9b43 (loop5,
model5, flow5, ds5), runs by hand on this project's 8-core machine on 2026-12-24 from 05:32 UTC,
four workers side by side (load average 5 to 13.5), so by-hand CPU-minutes read about 1.5 to 2.2
times a CI run's for the same work; each record gives a load-free measure (points, iterations,
transient steps) beside them. Each cut was shown on the same cells and fits before it was merged.
The lead's runs (the loop's settling, section "The loop's settling with the mended start") were
made on the merged tree.

### The loop bench (branch loop5, attempt 5)

Worker's brief: test the hypothesis that a DC load on vint (which the offset probes cannot see)
makes the static phase creep at fast_hot after the RV-14 mend, aim the start where the loop
settles, and bring the settling from 0.6 back to 0.2 us if the window's halves then agree.

#### 1. The vint-load hypothesis: wrong, by three orders of magnitude

Deck by hand (build/byhand/vintload/rc_fh.sp, fast_hot models, 2026-12-24 05:33 UTC): bias and
ring_ctrl alone at fast_hot's calibration (band 4, fast = 0), vint, vpp and vpn held by sources at
0.6944, 0.63, 0.63 V; `op`, then vint swept 0.6 to 0.8 V.

| what | figure |
|---|---|
| DC current ring_ctrl draws from vint (op, 0.694 V; 0.6 to 0.8 V) | 5.2 pA (2.4 to 8.1 pA) |
| charge a reference cycle (20 ns) | 0.10 aC |
| cp_int's charge a ps of phase near lock (the fit's pdgain at fast_hot; probes below) | 6.7 aC/ps a cycle |
| phase that the load moves the static phase by | 0.016 ps |
| DC current into vpp, vpn (each into a 21.8 kOhm Rp) | 3.6, 3.2 pA: 0.08 uV |
| rshunt = 1e12 of the loop deck on vint | 0.7 pA |

Everything else on vint (C_int, A2's and A3's input gates, the preset switch) is inside cp_int,
which the probe has. No DC load on vint explains a creep of tens of ps; the model needs no vint
load (nothing for the lead to add to model/*.py).

#### 2. What crept: the probes' charge, read at the loop decks' numerics

The offset probes (bias, pfd, cp_int, cp_prop, vint held) integrate the current into vint over two
cycles; the zero crossing between two offsets places the start, and vpp - vpn there sets the
start's vint correction (Kvp/Kvi times it). They ran at the loop decks' numerics (reltol 2e-3,
25 ps cap). At fast_hot that read the net charge wrong by up to 0.9 fC over two cycles, its
sign too. Probe decks by hand at fast_hot (the HEAD run's probe deck, build/byhand/fh_head,
vint 0.7249 V, fb - ref moved; build/byhand/vintload/, 05:38 to 05:58 UTC):

| fb - ref (ps) | HEAD numerics (reltol 2e-3, 25 ps cap): q over 2 cycles (fC) | reltol 1e-4, 5 ps cap (fC) | reltol 1e-4, 20 ps steps around each edge, 300 ps cap (fC) | vpp - vpn (mV), HEAD numerics / fine |
|---|---|---|---|---|
| -37.3 | +0.083 | | | -0.768 / |
| -16.6 | -1.012 | | -0.142 | -0.389 / -0.398 |
| 3.5 | -0.238 | | | -0.019 / |
| 23.05 (HEAD's probe) | -0.505 | +0.421 (its 4 cycles 210.6, 210.5, 210.5, 210.4 aC) | +0.399 (199.5, 199.3, 199.3, 199.2 aC) | 0.283 / 0.343 |
| 43.4 | | | +0.646 | / 0.693 |
| 64.0 | -0.150 | | | 0.969 / |
| 103.2 (HEAD's probe) | +1.314 | | | 1.587 / |

With HEAD's numerics the charge goes up and down; HEAD's two probes (23 and 103 ps, from a
fixed 175 ps of reference path where fast_hot's is 152 ps) put the zero at +45.3 ps and
vpp - vpn there at about +0.65 mV. With fine steps the charge is smooth (13.5 aC/ps over two
cycles, 6.7 a cycle, as pdgain's 6.69), the zero is at -6 ps and vpp - vpn there -0.20 mV. The
start was thus 51 ps and (Kvp/Kvi) 0.85 mV = 0.8 mV of vint off the loop's state. What the
start leaves in vint goes only through the integral path's slow pole, which holds the phase off
with it: in HEAD's run (build/byhand/fh_head, trace below) fb - ref starts at 47.4 ps and falls
4.9 ps every 3 cycles at 0.24 us, 1.0 at 0.6 us and still 0.3 ps a cycle in the window's last
cycles, while vint rises 0.6 mV over 0.8 us towards the 727.76 mV at which the new start's run
sits from its first cycle. The start's error decaying, not a load pulling.

What was changed (commit 5e89aab, benches/loop.py):
- the probes at reltol 1e-4, steps of at most 20 ps from 0.3 ns before to 1.0 ns after each
  reference edge at the PFD (breakpoints of an unconnected PWL source, as benches/pdgain.py),
  300 ps elsewhere;
- the probes placed by the reference path's delay measured in start pass 1 (its first edge at
  the PFD; 150.2 ps at fast_hot, 175.1 at typ), at fb - ref = -25 and +55 ps, which bracket the
  static phases pdgain found in the fits (-8.2 ps at fast_hot to 38.5 at slow_cold). Fast_hot:
  the line between -16.6 and 43.4 ps crosses zero at -5.8 ps, between the nearest two at -6.1.

#### 3. Runs with the mended probes, settling 0.2 us (MAJCLK_SETTLE_US=0.2), by hand

All at commit 5e89aab (634a418 and later change comments and docs only), `signoff sim
signoff/majclk.toml loop --corner C --out build/byhand/NAME` in /work/wt5/loop5, 2026-12-24. The
machine was shared with four other workers' runs: load average 8 to 13 on 8 cores throughout, so
the CPU figures read high (HEAD's fast_hot by hand: 46.8 CPU-minutes against the CI run's 23.75).

| run folder | code | corner | settling | MAJCLK_JOBS | UTC | wall / CPU minutes | load |
|---|---|---|---|---|---|---|---|
| fh_head | HEAD d8c9b43 | fast_hot | 0.6 us | 2 | 05:32 to 06:40 | 67.96 / 46.83 | 2 rising to 12 |
| fh_p5_s02 | 5e89aab | fast_hot | 0.2 us | 2 | 05:58 to 06:45 | 47.13 / 34.16 | 9 to 13 |
| typ_p5_s02 | 5e89aab | typ | 0.2 us | 1 | 06:06 to 07:01 | 54.84 / 41.35 | 8 to 13 |
| slow_p5_s02 | 5e89aab | slow | 0.2 us | 1 | 06:49 to 07:20 | 30.49 / 29.47 | 7 to 9 |

Every cycle of fast_hot's settling (fb - ref at the PFD, ps; from each run's cycle_trace.txt):

| cycle after release | 0 | 3 | 6 | 9 | 12 | 15 | 18 | 21 | 24 | 30 | 36 | 39 (window's end) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| HEAD (start aimed at +45.3 ps), 0.6 us | 47.40 | 44.25 | 37.12 | 30.49 | 24.69 | 19.81 | 16.08 | 13.07 | 10.72 | 8.37 | 6.56 | 5.45 |
| mended probes (aimed at -4.1 ps), 0.2 us | -1.78 | -3.25 | -6.07 | -6.89 | -7.06 | -7.04 | -6.94 | (step) | | | | |

With the mended start fast_hot's fb - ref lies within 0.3 ps of -7.0 from cycle 8 to cycle 20 and
vint within 15 uV of 727.76 mV from release to the step (HEAD's vint rose 0.62 mV over its
settling and ended 0.15 mV under it, still rising). Typ: within 0.4 ps of 9.4 from cycle 6 to 20,
rising 0.07 ps a cycle in the window (vint falling 1.5 uV a cycle). Slow: within 0.4 ps of 27.8
from cycle 9 to 20 (vint within 14 uV of 509.14 mV from release to the step).

Evidence table. "Before": fast_hot HEAD's run by hand (fh_head; its step error 4.4079 % is the
README's to the last digit); typ and slow the README's results table (the CI run at 5061920, 0.6 us,
the old start; it prints only the worst corner and typ, so up - dn and the overshoot have no
"before" there).

| corner | figure | before | after (0.2 us, mended probes) | change | tolerance | within? |
|---|---|---|---|---|---|---|
| fast_hot | static phase, row figure (ps) | 6.912 (signed +6.912; halves 7.66, 6.17) | 7.005 (signed -7.005; halves -7.04, -6.97) | +0.09 (signed -13.9) | RV-5: 5 ps | the row figure yes; the signed reading no (HEAD's was unsettled) |
| fast_hot | up - dn (ps) | 2.821 (signed +2.82) | 10.385 (signed -10.39) | +7.6 (signed -13.2) | 5 ps | no |
| fast_hot | step error (% of 0.5 ns) | 4.408, maximum at cycle 6 | 3.340, maximum at cycle 6 | -1.07 points | about 1 point | just outside |
| fast_hot | step overshoot (ps) | 60.03 (record's last cycle) | 69.88 (record's last cycle) | +9.9 | - | - |
| typ | static phase, row figure (ps) | 4.840 | 9.383 (signed +9.383; halves 9.22, 9.55) | +4.54 | 5 ps | yes, by 0.46 |
| typ | up - dn (ps) | n/a | 0.480 | | | |
| typ | step error (%) | 1.216 | 2.564, maximum at cycle 7 | +1.35 points | about 1 point | no |
| typ | step overshoot (ps) | n/a | 60.78 (record's last cycle) | | | |
| typ | power (mW) | 5.2015 | 5.20165 | +0.003 % | 1 % | yes |
| slow | static phase, row figure (ps) | 31.041 | 27.752 (signed +27.75; halves 27.67, 27.84) | -3.29 | 5 ps | yes |
| slow | up - dn (ps) | n/a | 15.329 | | | |
| slow | step error (%) | n/a | 0.977, maximum at cycle 10 | | | |
| slow | step overshoot (ps) | n/a | 53.10 (record's last cycle) | | | |

Reading: the mended start settles where HEAD's settling was heading (fast_hot: vint 727.76 mV in
both, HEAD's fb - ref still falling through +5.5 ps at 0.3 ps a cycle), so the "before" figures at
fast_hot are HEAD's unsettled readings, and the differences above are the start's correction and
the settling cut together. They cannot be told apart without the mended start at 0.6 us, which
was not run (no time left). **The settling cut is therefore not kept:** SETTLE_US stays 0.6 us
in the branch; its comment records these runs. The probes' mend is kept (commit 5e89aab): it
removes a numerical error from the start and costs less (below); its effect on the five corners'
figures at 0.6 us has not been run, and the lead should see it before merging.

#### 4. CPU

| item | before | after | how measured |
|---|---|---|---|
| one offset probe (fast_hot) | 5,017 points, 11,354 iterations, 59.0 s user | 2,314 points (127 rejected), 7,844 iterations, 39.5 s user | the two decks by hand one after the other with `rusage all` and /usr/bin/time (build/byhand/vintload/cost_*), 06:49 to 06:53, load 9 |
| loop deck, fast_hot (points) | 53,135 (0.6 us) | 36,516 (0.2 us) | rows of loop_wave.txt |
| loop deck, typ (points) | not run at 0.6 us | 36,437 (0.2 us) | rows of loop_wave.txt |
| bench, fast_hot (cpu_minutes) | 46.83 (load 10 to 12) | 34.16 (load 9 to 13) | the bench's own line |
| bench, typ (cpu_minutes) | 27.71 (CI at 5061920) | 41.35 (load 8 to 13, MAJCLK_JOBS=1) | the bench's own line |
| bench, slow (cpu_minutes) | 22.26 (CI at 5061920) | 29.47 (load 7 to 9, MAJCLK_JOBS=1) | the bench's own line |
| loop deck, slow (points) | not run at 0.6 us | 36,321 (0.2 us) | rows of loop_wave.txt |

At 0.2 us the loop deck takes 31 % fewer points at fast_hot; the probes take 31 % fewer Newton
iterations (they run beside start pass 2, so no wall time either way). What the branch keeps
(the probes' mend only, settling 0.6 us) saves only the probes' share: about 40 CPU-seconds a
corner.

#### 5. STEP_CYCLES

Not cut. With the mended start the step error's maximum comes at cycle 6 (fast_hot) and 7 (typ),
and 10 (slow), no longer at fast_hot's last cycle, but the overshoot figure (largest shift less the step) is at
the record's last cycle in every run here (fast_hot 569.9 ps at cycle 19 of 0 to 19, typ 560.8,
slow 553.1, HEAD's fast_hot 560.0): the response is still rising at 0.4 us, so a shorter record would lower
that figure.

#### 6. Tried and not kept, or not done

- The vint-load hypothesis: measured, 5 pA, three orders of magnitude too small (section 1).
- The settling 0.6 -> 0.2 us: fast_hot's, typ's and slow's halves agree (0.07, 0.33 and 0.17 ps)
  with the mended start; slow_cold and fast were not run; but typ's step error moved 1.35 points from the CI run's and fast_hot's up - dn
  13 ps; not kept until the mended start at 0.6 us is run as the "before" at every corner.
- An open-loop drift of the pll's frequency (the bank filter's 9 us at fast_hot) as a second
  creep: started by hand (build/byhand/vintload/drift_fh.sp), stopped for cores; the mended
  start's run shows vint flat within 15 uV over 0.4 us, so no drift of that size is left.
- The start passes' cost (76 + 70 s a corner unloaded): not looked at (no time).

#### 7. For the lead

- The model needs no vint load (section 1).
- The probes' mend (5e89aab) changes the start at every corner and so every corner's loop figures
  at 0.6 us; it was run only at 0.2 us (fast_hot, typ, slow). Before merging: the mended start at
  0.6 us at all five corners (the new "before"), then 0.2 us at all five (the cut), same cells
  and fits. Commands: `signoff sim signoff/majclk.toml loop --corner C --out build/byhand/NAME`,
  with `MAJCLK_SETTLE_US=0.2` for the cut.
- Typ's static phase with the mended start reads 9.4 ps after 0.2 us (still rising 0.07 ps a
  cycle) against the CI run's 4.84 at 0.6 us; HEAD's typ reading may have been unsettled as
  fast_hot's was (no HEAD trace at typ was run).
- `step_overshoot_ps` is the record's last cycle in every run here (the response still rises at
  0.4 us): it reads the record's length, not an overshoot peak.
- `make layout` failed once (05:32) with FileNotFoundError on /tmp/bondpad_code_pre.py inside the
  kit's sg13g2_pycell_lib (its __init__ writes and removes a fixed /tmp file, so helpers running
  `make layout` at the same moment race); the rerun passed. The kit's file was not touched.

### The loop's settling with the mended start (the lead's runs on the merged tree)

The loop worker's runs could not separate the mended start from the settling cut (its section 3).
On the merged tree (commit 3c8fdf0: the mended probes, and the fits regenerated from f(vbn)), the
loop bench by hand at every corner, once at 0.6 us and once at 0.2 us of settling
(`MAJCLK_SETTLE_US=0.6` or `0.2`, `MAJCLK_JOBS=1`, `signoff sim signoff/majclk.toml loop --corner C
--out build/byhand/s06_C` and `s02_C` in the lead's tree), all ten side by side from 07:23 UTC on
2026-12-24 (load about 10 on 8 cores until 08:05, then falling; the last ended 08:18):

| corner | figure | 0.6 us (s06_C) | 0.2 us (s02_C) | change | tolerance | within? |
|---|---|---|---|---|---|---|
| typ | static phase, signed (ps) | 10.55 | 9.32 | -1.23 | RV-5: 5 ps | yes |
| typ | window halves (ps) | 10.31 / 10.79 | 9.153 / 9.488 | | HALF_AGREE_PS 5 | yes |
| typ | up - dn, signed (ps) | 1.799 | 0.4093 | -1.39 | 5 ps | yes |
| typ | step error (% of 0.5 ns) | 2.762 | 2.61 | -0.152 | about 1 point | yes |
| typ | step overshoot (ps) | 60.33 | 60.78 | +0.453 | - (the record's last cycle) | - |
| typ | power (mW) | 5.202 | 5.202 | +0 | 1 % | yes |
| typ | wall / CPU minutes | 55.0 / 45.94 | 46.83 / 36.82 | | | |
| slow | static phase, signed (ps) | 28.75 | 27.79 | -0.97 | RV-5: 5 ps | yes |
| slow | window halves (ps) | 28.67 / 28.84 | 27.71 / 27.86 | | HALF_AGREE_PS 5 | yes |
| slow | up - dn, signed (ps) | 16.51 | 15.37 | -1.14 | 5 ps | yes |
| slow | step error (% of 0.5 ns) | 1.389 | 1.322 | -0.0665 | about 1 point | yes |
| slow | step overshoot (ps) | 52.22 | 52.69 | +0.473 | - (the record's last cycle) | - |
| slow | wall / CPU minutes | 47.02 / 37.63 | 37.0 / 28.12 | | | |
| slow_cold | static phase, signed (ps) | 39.28 | 39.73 | +0.453 | RV-5: 5 ps | yes |
| slow_cold | window halves (ps) | 39.35 / 39.21 | 39.5 / 39.97 | | HALF_AGREE_PS 5 | yes |
| slow_cold | up - dn, signed (ps) | 33.05 | 33.32 | +0.276 | 5 ps | yes |
| slow_cold | step error (% of 0.5 ns) | 2.19 | 2.135 | -0.0548 | about 1 point | yes |
| slow_cold | step overshoot (ps) | 46.75 | 46.69 | -0.06 | - (the record's last cycle) | - |
| slow_cold | wall / CPU minutes | 49.09 / 39.29 | 40.22 / 29.56 | | | |
| fast | static phase, signed (ps) | 7.053 | 3.418 | -3.63 | RV-5: 5 ps | yes |
| fast | window halves (ps) | 6.653 / 7.454 | 3.09 / 3.746 | | HALF_AGREE_PS 5 | yes |
| fast | up - dn, signed (ps) | 1.547 | -1.423 | -2.97 | 5 ps | yes |
| fast | step error (% of 0.5 ns) | 3.204 | 2.625 | -0.579 | about 1 point | yes |
| fast | step overshoot (ps) | 73.96 | 75.98 | +2.02 | - (the record's last cycle) | - |
| fast | wall / CPU minutes | 51.9 / 42.2 | 42.3 / 32.92 | | | |
| fast_hot | static phase, signed (ps) | -6.54 | -7.572 | -1.03 | RV-5: 5 ps | yes |
| fast_hot | window halves (ps) | -6.628 / -6.453 | -7.699 / -7.444 | | HALF_AGREE_PS 5 | yes |
| fast_hot | up - dn, signed (ps) | -9.963 | -10.91 | -0.948 | 5 ps | yes |
| fast_hot | step error (% of 0.5 ns) | 3.436 | 3.417 | -0.0183 | about 1 point | yes |
| fast_hot | step overshoot (ps) | 69.63 | 70.24 | +0.611 | - (the record's last cycle) | - |
| fast_hot | wall / CPU minutes | 47.82 / 38.79 | 39.21 / 29.85 | | | |

Every figure moves within its tolerance; the window's halves agree within 0.7 ps at 0.2 us at
every corner (fast the widest, 3.09 / 3.75 ps, and its static phase the largest move, 3.6 ps
against RV-5's 5: fast and typ are still settling by a few tenths of a ps a cycle at 0.6 us too,
their halves 0.8 and 0.5 ps apart). So the settling is 0.2 us again (commit 7c6e418). CPU: 28.1 to
36.8 CPU-minutes a corner at 0.2 us against 37.6 to 45.9 at 0.6 us, the same load: 22 to 25 % less
(the loop deck 36.5k points against 53k at fast_hot). The 20 ps check of RV-14 (the lead's
`build/byhand/loop20_typ` and `loop20_slow` at d8c9b43, 0.6 us and the old start) is in
docs/calibration.md.

### The model bench (branch model5)

Bench: `model` (benches/model.py; the fit is model/fit.py; `modelfit` writes model/fits/CORNER.json).
Worktree /work/wt5/model5, branch model5 from main's d8c9b43. All runs by hand on this project's
8-core machine on 2026-12-24 between 05:33 and 07:33 UTC, with the other helpers' runs beside them
(load average 9 to 13.5 on 8 cores until about 06:40, 7 to 10 after): every CPU figure below reads
high against an idle machine (section 4 gives a load-free measure beside it). Run folders are under
/work/wt5/model5/build/byhand/ (not committed).

#### 1. What was cut (commit 68fd309; the fits regenerated with it, commit 31cd13c; the CPU comment in signoff/majclk.toml, 37487d2 and f040b55)

model/fit.py, step 4 (the oscillator's table and Kvp):

- **The premise.** At a corner the ring's frequency is a function of vbn alone. ring_core's ports are
  vbn, vsw (the ladder's vmid), ib (from bias), vdd and vss (cells/ring_core.spice); vbp is its own
  replica loop's node, driven from vbn and vsw; the band bits, vint and vpp - vpn act only inside
  ring_ctrl (cells/ring_ctrl.spice: the bank's legs, band3's half diode, the two V-to-I pairs), whose
  one output to the ring is vbn. So f(band, vint, vd) = F(vbn(band, vint, vd)).
- **What the fit now measures**: ring passes at every band's vmid (16, the same deck and passes as
  before; they also name the band nearest 800 MHz for the port and the release) and at the map's two
  ends (band 0 at comp_lo and vlo, band 15 at vhi and comp_hi: 4 passes, deck fit_ring_b, stopped
  early from the vmid passes as before); vbn by DC sweeps of the same oscillator deck (new deck
  fit_vbn: per band one sweep of vint over compliance in 20 steps, read at the table's five points
  by a cubic spline of the sweep, and one 2 x 2 sweep of vpp's and vpn's half-sources at vmid for
  vd = +-0.05 V). The table's other 60 entries are F at their vbn, F a cubic spline (not-a-knot
  ends) of ln f over vbn through the 20 passes (fit.frequency_map); Kvp at every band is
  (F(vbn at +0.05 V) - F(vbn at -0.05 V)) / 0.1 V.
- **What went**: the 32 vlo/vhi passes and the 12 Kvp passes (deck fit_ring_b, 44 passes) and the
  32 compliance-edge passes (deck fit_ring_c); Kvp is no longer interpolated between six bands
  (kvp_between and kvi_vmid are gone, their test replaced by one of the map). 98 transient passes
  a corner become 26 (4 probe estimates, 16 vmid, 4 map ends, 2 temperatures) plus 32 DC sweeps.
- Nothing else in the fit changed (the pumps, AC, port, release, temperature and pdgain decks are
  text for text the same); the model's own closed-loop work (benches/model.py's calibration, DR-2,
  DR-4, DR-6) is untouched.

#### 2. The premise, checked before the cut (vbn by op, the committed fits' passes)

By hand, build/byhand/ops_C (signoff sim of a throwaway copy of signoff/majclk.toml with one extra
bench, build/byhand/scratch.toml; 05:33 to 05:45 UTC): a DC op of the oscillator deck (fit.RING_DECK:
bias, ring_ctrl, ring_core's extraction) at every band and table point and at vd = +-0.05 V (112 ops
a corner, 122 s at typ at load under 7); the map through the committed fit's 20 passes (every vmid, band 0 at
comp_lo and vlo, band 15 at vhi and comp_hi) against the committed fit's other 60 transient-measured
entries and its 6 transient-measured Kvp (build/byhand/check.py):

| corner | vbn over the table (V) | other 60 entries: largest (where) | largest at the bands the eight N use | Kvp at bands 0, 3, 6, 9, 12, 15 (%) |
|---|---|---|---|---|
| typ | 0.408 to 0.623 | +0.018 % (band 5, vhi) | +0.018 % (bands 4 to 9) | +0.26 -0.13 +0.24 +0.10 +0.09 +0.09 |
| slow | 0.411 to 0.672 | +0.108 % (band 13, comp_hi) | +0.068 % (bands 6 to 12: band 11, comp_lo) | +0.36 +0.12 -0.61 +1.12 +1.64 +2.60 |
| slow_cold | 0.466 to 0.635 | +0.149 % (band 8, comp_lo) | +0.149 % (bands 7 to 10: band 8, comp_lo; band 7 at vlo -0.108 %) | +0.60 -0.17 -1.19 -0.04 +0.28 +0.21 |
| fast | 0.391 to 0.582 | -0.021 % (band 3, vlo) | -0.021 % (bands 2 to 6) | +0.28 -0.00 +0.16 -0.04 +0.16 +0.07 |
| fast_hot | 0.347 to 0.640 | -0.157 % (band 15, vlo) | +0.016 % (bands 1 to 7: band 7, vhi) | +0.08 +0.10 +0.05 -0.61 -0.20 +1.11 |

The band 3 halving of ring_ctrl's diode (bands 7 and 8 sit 4 to 6 mV of vbn apart) leaves no step in
the map: band 7's vhi and band 8's vlo, on either side of it, read within 0.04 % at every corner (slow_cold's
band 8 vlo +0.039 %, the rest within 0.021 %).
The interpolant: a not-a-knot spline of ln f (natural ends put typ's band 0 Kvp 0.53 % off, these
0.26 %); ln f, f or sqrt f over vbn gave the same Kvp to 0.1 % (build/byhand/check2.py), so the Kvp
differences at slow are not the interpolation's. vbn from the sweeps read through their spline is
within 0.49 uV of the op at every point (20 steps; 0.44 uV with 40, 19 uV with 10: build/byhand/sw_typ).

Which is nearer the settled ring, where they differ: fine passes (2 ps cap, counted from 10 ns,
8 periods; build/byhand/truth_slow, truth_slow_cold, stopped after 3 passes each to free the cores):

| point | settled (fine pass) | committed transient (6 ns, 4 periods, ~77 steps a cycle) | the map | the fine pass read at 6 ns, 4 periods |
|---|---|---|---|---|
| slow, band 12, Kvp | 395.42 MHz/V | 388.17 (-1.83 %) | 394.55 (-0.22 %) | 388.81 (-1.67 %) |
| slow, band 10, vd = +0.05 V | 852.360 MHz | | 852.167 (-0.023 %) | 852.604 (+0.029 %) |
| slow_cold, band 8, comp_lo | 506.794 MHz | 507.345 (+0.11 %) | 508.101 (+0.26 %) | 509.020 (+0.44 %) |
| slow_cold, band 7, vlo | 491.750 MHz | 493.741 (+0.40 %) | 493.208 (+0.30 %) | 493.881 (+0.43 %) |

So where the map and the committed passes differ most (slow's high bands' Kvp, slow_cold's steep
bands 4 to 8) the difference is the short passes' own start-up: the kicked ring is still settling at
6 ns by 0.1 to 0.4 % at slow_cold (attempt 4 saw the same, 3a), and a Kvp from two such passes takes
the difference of two unlike settlings (1.7 % at slow band 12). The map, built from 20 passes of the
same kind, carries their error too but not a pair's difference of it.

#### 3. Evidence: the regenerated fits against the committed ones (d8c9b43), and the bench's figures

Runs: the five fits regenerated with the cut's code by `signoff sim signoff/majclk.toml modelfit
--corner C --out build/byhand/mf1_C` (05:47 to 07:00 UTC, three at a time; the working tree held
68fd309's code, whose later edits before the commit were docstrings only), committed as 31cd13c. The
model bench on them at typ: build/byhand/model_typ_after (06:31 to 06:56), **fit_file_differences = 0**.
"Before": the committed fits at d8c9b43 (kept in build/byhand/fits_committed) through the model bench's
own code, benches/model.py's main() with the fit read from the file instead of fitted
(build/byhand/figs.py; folders build/byhand/figs_before_C, 06:51 to 07:08 UTC); "after": the modelfit
runs' own printed figures (the same code on the new fit).

##### 3a. Fit entries (new / committed - 1)

| corner | bands the eight N use | the 60 entries from the map: largest (where) | largest within the N's bands | Kvp, largest (band) | Kvp within the N's bands | Kvp at bands 0, 3, 6, 9, 12, 15 (%) | anything else |
|---|---|---|---|---|---|---|---|
| typ | 4 to 9 | +0.018 % (band 5, vhi) | +0.018 % | +0.66 % (band 5) | +0.66 % (band 5) | +0.26 -0.13 +0.24 +0.10 +0.09 +0.09 | none |
| slow | 6 to 12 | +0.107 % (band 13, comp_hi) | +0.068 % (band 11, comp_lo) | +3.31 % (band 14) | +1.77 % (band 11) | +0.36 +0.12 -0.61 +1.11 +1.64 +2.60 | gi/gp ratios and chords within 0.2 % (pdgain at code 21, below) |
| slow_cold | 7 to 10 | +0.149 % (band 8, comp_lo) | +0.149 % (band 8, comp_lo), -0.117 % (band 7, vlo) | -1.19 % (band 6) | -0.94 % (band 8) | +0.55 -0.17 -1.19 -0.04 +0.28 +0.21 | gi_ratio -0.10 %, gp_ratio +0.04 % |
| fast | 2 to 6 | -0.021 % (band 3, vlo) | -0.021 % | +0.75 % (band 5) | +0.75 % (band 5) | +0.28 -0.01 +0.16 -0.04 +0.16 +0.07 | chords within 0.02 % |
| fast_hot | 1 to 7 | -0.158 % (band 15, vlo) | +0.016 % (band 7, vhi) | -3.37 % (band 14) | +0.21 % (band 2) | +0.07 +0.09 +0.05 -0.62 -0.21 +1.11 | chords within 0.02 % |

The 20 passes' own entries (every vmid, band 0's comp_lo and vlo, band 15's vhi and comp_hi) are the
same to the last digit (the same decks and passes); ladder, compliance, Ii, Ip, C_int, Rp, Cp, port
tau and a, release and drift identical; provenance "measured" says what is measured now.

Tolerances: the table's entries within the short passes' own error against a settled ring (section
2: 0.1 to 0.4 % at slow_cold, the corner that moved most; attempt 4 took 0.15 % at slow_cold and
0.26 % at fast_hot on the same argument) and within a pass's time-step error (about 0.05 % at 77 steps
a cycle, 0.12 % at 55) at the bands any N uses but slow_cold's. Kvp: the rows go as Kvp through the
proportional path; attempt 4 judged Kvp within 2.6 % at every band an N uses on the figures (3b there);
here within 1.8 % at the bands the N use (slow band 11), the larger moves at bands no N uses (slow
14: +3.3 %, fast_hot 14: -3.4 %, both reached only in DR-2's sweep) and the moves go toward the
settled value where it was measured (slow band 12: section 2).

##### 3b. The model bench's figures, before (committed fit) -> after (new fit)

| corner | bw_mhz over N (largest change) | pm_deg over N (largest change) | lock_us over N | bands over N | trim codes over N | DR-2 (cases locked / all, false unreachable, worst vint margin mV) | DR-4 k error % | DR-6 (stays, lost windows, margin mV) | k0_design |
|---|---|---|---|---|---|---|---|---|---|
| typ | 2.018..2.111 -> 2.019..2.116 (+0.013, N = 13) | 66.96..68.57 -> 66.97..68.61 (+0.05) | 30.7 -> 30.7 | 4 5 6 6 7 8 9 9, same | 7 7 8 9 10 12 13 15, same | 1458/1458, 0, 348.4 -> 1458/1458, 0, 348.5 | 2.70 -> 2.73 | 1, 0, 398.0 -> 1, 0, 398.0 | 211.9 -> 211.7 |
| slow | 1.971..2.052 -> 2.006..2.060 (-0.035, N = 16; +0.035, N = 18) | 67.22..68.02 -> 67.39..68.00 (+0.17, N = 16) | 30.7 -> 30.7, N = 16: 31.98 | 6 7 8 9 10 10 11 12, same | 15 17 18 20 22 24 25 27 -> N = 16: 21 | 1374/1374, 0, 291.9 -> 1374/1374, 0, 292.3 | 1.63 -> 1.61 | 1, 0, 98.0 -> 1, 0, 98.1 | 214.2 -> 212.7 |
| slow_cold | 1.828..2.028 -> 1.827..2.020 (-0.017, N = 14) | 65.74..68.66 -> 65.71..68.64 (-0.10) | 30.7 / 31.98, same at every N | 7 8 8 9 9 9 10 10, same | 2 3 4 6 7 8 10 11, same | 1685/1685, 0, 353.0 -> 1685/1685, 0, 353.2 | 3.19 -> 3.50 | 1, 0, 300.1 -> 1, 0, 300.1 | 233.8 -> 233.9 |
| fast | 2.080..2.175 -> 2.071..2.188 (+0.014, N = 15) | 66.52..68.30 -> 66.43..68.29 (+0.11) | 30.7 -> 30.7 | 2 3 4 4 5 5 6 6, same | 7 5 4 5 4 6 6 7, same | 1453/1453, 0, 395.0 -> 1453/1453, 0, 395.1 | 3.35 -> 2.97 | 1, 0, 434.5 -> 1, 0, 434.5 | 204.5 -> 203.3 |
| fast_hot | 2.125..2.186 -> 2.123..2.190 (+0.004) | 67.63..68.27 -> 67.64..68.28 (+0.02) | 30.7 -> 30.7 | 1 2 3 4 4 5 6 7, same | 17 16 16 16 18 19 20 20, same | 1205/1205, 0, 322.7 -> 1205/1205, 0, 322.7 | 1.76 -> 1.76 | 1, 0, 312.4 -> 1, 0, 312.5 | 200.2 -> 199.9 |

Other figures at every corner: vint at each N within 0.11 mV (slow_cold N = 12; 0.06 mV elsewhere);
port_tau_ns, port_a, release_step_pct, tau_bank_us unchanged; fit_falling_bands 0; trim_min and
trim_max unchanged (codes 2 to 27 over the corners, RV-11's 2 to 29); ct_bw/ct_pm at N = 16 within
0.042 MHz and 0.24 deg (slow, its code).

Tolerances and why (attempt 4's, on the same rows):
- bw, pm where band and code stay: within 0.035 MHz (1.8 % of bw: slow N = 18, band 11, where Kvp
  moved +1.77 % from kvp_between's interpolated value to the map's; N = 17 and 19 +0.028 and +0.032
  likewise; 0.017 MHz at the other corners) and 0.11 deg; attempt 4 took 0.04 MHz and 0.12 deg at
  the same N on the same argument. Against the rows' margins (bw 1.5 to 2.5: the nearest is
  slow_cold's 1.827, 0.33 MHz over; pm >= 55: 65.7 the least).
- slow N = 16: Dcount4 183 -> 184, code 22 -> 21, bw 2.047 -> 2.012, pm 67.22 -> 67.39, lock 30.7 ->
  31.98 us (one lock window of 64 cycles more). A tie between two codes: over DR-4's 32 window phases
  at N = 16 the committed fit itself picks code 21 (Dcount4 184) in 5 and the new fit in 6 (by hand,
  seq.Sequencer at seeds 1000 + 37 N + phase); the bench's own seed (16) fell on the other side.
  Tolerance: one code at a tie (3.3 to 4 % of k) and one lock window, with every row met (lock 31.98
  is the rows' worst already, at slow_cold; limit 40).
- DR-2: every case locked, no false unreachable, margins within 0.4 mV; DR-4 within the trim's
  quantisation (3.50 % the largest, limit 6 %); DR-6 stays locked, margins within 0.2 mV.

##### 3c. What the loop, jitter, spur, duty and logic benches read (N = 16's calibration from the fit)

| corner | band | trim code | vint (mV) | Kvi at the band (MHz/V) | Kvp at the band (MHz/V) |
|---|---|---|---|---|---|
| typ | 7 -> 7 | 10 -> 10 | 628.48 -> 628.47 (-0.01) | 542.70 -> 542.89 (+0.03 %) | 531.17 -> 531.63 (+0.09 %) |
| slow | 10 -> 10 | **22 -> 21** | 488.43 -> 488.47 (+0.04) | 417.80 -> 418.07 (+0.06 %) | 377.85 -> 382.89 (+1.33 %) |
| slow_cold | 9 -> 9 | 7 -> 7 | 582.28 -> 582.27 (-0.00) | 651.47 -> 651.68 (+0.03 %) | 646.89 -> 646.64 (-0.04 %) |
| fast | 5 -> 5 | 4 -> 4 | 585.54 -> 585.58 (+0.04) | 750.19 -> 750.96 (+0.10 %) | 673.33 -> 678.41 (+0.75 %) |
| fast_hot | 4 -> 4 | 18 -> 18 | 694.40 -> 694.36 (-0.03) | 411.31 -> 411.55 (+0.06 %) | 386.40 -> 386.93 (+0.14 %) |

(build/byhand/n16.py: benches/model.py's calibrate at N = 16 with the register's reset K0, seed 16.)
The loop bench starts its transistor loop at this band, code and vint (vint within 0.04 mV: RV-11's
settle rests on a few mV); slow's code 21 changes the loop bench's pump gain at slow by one code
(about 4 % of k) and with it the jitter (slow) and spur (slow, every N's calibration: N = 16's code)
benches' loop: their figures at slow will move by what one code moves them, not run here (the rows'
worst figures in the CI run at 5061920: static phase 31.0 ps at slow against 100, spur -69.3 dBc at
slow against -32, step difference 4.4 % at fast_hot against 20). The duty bench takes no calibration but N; the logic's cocotb bench reads the fits'
tables (not run here). The bring-up bench on the new fits: row met, 0 wrong verdicts
(build/byhand/bringup_after, 07:01). tests/test_model.py: 22 passed.

#### 4. CPU a corner, before and after

| corner | before: CI run at 5061920 (README) | before: HEAD (d8c9b43) by hand, same hour | after: modelfit run (wall) | after: model bench run (wall), fit_file_differences | ring decks' transient steps at the cap, before -> after |
|---|---|---|---|---|---|
| typ | 14.56 | **29.90** (30.0; 07:00 to 07:30, load 5.5 to 7.5; fit_file_differences = 0 on the committed fit) | 21.29 (39.1; load 9 to 13) | 20.56 (25.0; load 8 to 9), 0 | 99,622 -> 30,473 (-69 %) |
| slow | 13.48 | **26.77** (26.8; 07:06 to 07:33, side by side with the cut's 15.85, load 5.5 to 7; fit_file_differences = 0 on the committed fit) | 19.02 (23.7) | **15.85 (15.9; load 5.5 to 7), 0** | 88,455 -> 27,165 (-69 %) |
| slow_cold | 15.67 | | 22.40 (38.6) | | 96,693 -> 28,137 (-71 %) |
| fast | 16.45 | | 22.01 (25.9) | | 109,329 -> 31,379 (-71 %) |
| fast_hot | 14.14 | | 20.11 (35.0) | | 102,961 -> 30,471 (-70 %) |

Runs: modelfit build/byhand/mf1_C (05:47 to 07:00 UTC); model build/byhand/model_typ_after (06:31 to
06:56) and model_slow_after (07:06 to 07:22); HEAD: an export of d8c9b43 (`git archive`, with this
worktree's build/layout/ring_core.gds, the same cells) run by hand from build/byhand/head_src,
folders build/byhand/model_typ_head (from 07:00) and model_slow_head (from 07:06).

**How busy.** Every run above ran beside the other helpers' (load average 9 to 13.5 on 8 cores until
06:40, 5.5 to 10 after); the decks ran 3 to 7 times slower in wall time than alone (fit_ring at typ
460 s in mf1_typ, 305 s in model_typ_after, 221 s in HEAD's run at 07:00, against 70.5 s in the
morning's run by hand) and their CPU reads high too (shared cores): the "after" CPU-minutes are not
comparable with the CI run's, and not with each other across the hour. Same-hour measures:
- HEAD's run at typ (07:00, load about 7): fit_ring 220.6 s, fit_ring_b (44 passes) 454.9 s,
  fit_ring_c (32 passes) 237.2 s: the two decks the cut replaces were 3.14 times fit_ring. After
  (model_typ_after, load 8 to 9): fit_ring 305.1 s, fit_ring_b (4 passes) 39.1 s, fit_vbn 39.4 s:
  0.26 times fit_ring. So the cut takes out about 2.9 fit_rings a corner: at the morning's by-hand
  fit_ring (70.5 s at typ) about 3.4 CPU-minutes (200 s); as a share, 635 s of HEAD's run's decks
  (the two decks less the new ones at HEAD's fit_ring), about 37 % of its wall time.
- At slow, HEAD and the cut side by side from 07:06 (load 5.5 to 7): HEAD fit_ring 181.9 s, fit_ring_b
  339.8 s and fit_ring_c 216.6 s (3.06 times fit_ring); the cut fit_ring 204.0 s, fit_ring_b 34.2 s
  and fit_vbn 34.9 s (0.34 times). The whole fit ("model: fit at slow", wall): **HEAD 1293 s, the cut
  759 s (-41 %)**, the same hour and load; the whole bench **HEAD 26.77, the cut 15.85 CPU-minutes
  (-41 %)**.
- Load-free: the ring decks' transient steps at the step cap, sum of t_stop / t_max over the passes
  (build/byhand/steps.py: HEAD's model/fit.py and the new one replayed on the same probe and tables;
  the probe, vmid and temperature decks unchanged), 69 to 71 % fewer a corner; the new vbn deck is
  16 x 2 DC sweeps (400 points and 32 operating points through gmin stepping).
Same hour at typ: HEAD 29.90 CPU-minutes (07:00 to 07:30, load 5.5 to 7.5), the cut 20.56 (06:31 to
06:56, load 8 to 9): -31 % at the higher load. Estimate for a quiet machine: the CI run's 13.5 to 16.5
less 3.4 a corner, or less 31 to 41 %: **about 8 to 12 CPU-minutes a corner** (not met: budget 5); the steps at the cap (below the same-hour figures)
say more (69 to 71 % of the ring decks' steps, 4.1 fit_rings at typ against the wall time's 2.9),
since every pass's own operating point (about 1 s of gmin stepping) does not scale with steps. What is left, by HEAD's same-hour run at typ: fit_ring
(the 16 vmid passes) 221 s, the port 154 s, the pumps 56 s, the probe 82 s, release 52 s, the pumps'
gain step (pdgain) about 270 s in model_typ_after, the model's own DR-2/DR-4/DR-6 about 3.4
CPU-minutes under load (figs_before_typ: 3.36 CPU-minutes for the calibration at every N, DR-2, DR-4
and DR-6 on a read fit).

#### 5. Tried and not kept

- The vbn sweeps with the band as the outer sweep of one `dc` (band bits from B sources of a swept
  code, vpn's source mirrored from vpp's): 89.9 s against 66.2 s for one sweep per band
  (build/byhand/sw4_typ, sw_typ): ngspice still went through gmin stepping at most band changes.
- 112 separate `op`s instead of sweeps: 122 s at typ at load under 7 (every op through dynamic
  gmin stepping: about 1.1 s each); the sweeps (32 `dc` commands) took 66 s at load 10 with 40 steps.
- A natural spline for the map (zero curvature at the ends): typ band 0's Kvp 0.53 % off against
  0.26 % with not-a-knot ends; ln f, f and sqrt f over vbn gave the same Kvp to 0.1 %.
- Not tried (no time left for a regeneration): `option noopiter` (every op here goes to gmin
  stepping after 100 failed Newton iterations: the pumps' 64 ops, every ring pass's own op, the
  sweeps' first points); the port record, the pumps' step and DR-2/DR-6 (untouched).

#### 6. Left half done, and files the worker may not touch

- The "before" CPU at the same hour was read at typ (HEAD 29.90 CPU-minutes from 07:00 against the
  cut's 20.56 from 06:31, at a higher load: -31 %) and at slow (side by side: 26.77 against 15.85,
  -41 %). No run on a quiet machine: the CPU a corner there is an estimate until the pinned CI run
  reads it.
- The loop, jitter, spur and logic benches were not run on the new fits; at slow their calibration's
  code at N = 16 moves 22 -> 21 (3c).
- signoff/majclk.toml: the model bench's CPU comment updated (commits 37487d2, f040b55); its 45 minutes stay.

### The flow bench, the logic bench and `make test` (branch flow5)

Bound (issue 18, part 2; design review RV-17): the whole `.ci/run` within 180 CPU-minutes and 110
minutes on two cores. This worker's benches: flow (30.58 CPU-minutes, 17.07 wall, in the CI run at
5061920), logic (11.27), `make test` (about 12). Worktree /work/wt5/flow5, branch flow5 from main's
d8c9b43. All runs below are by hand on this project's 8-core machine on 2026-12-24 between 05:32
and 07:17 UTC, beside the other helpers' runs (load average 8 to 13), so every CPU figure reads
high against an idle machine (the baseline flow bench read 62.96 CPU-minutes here against 22.66 by
hand in attempt 4 and 30.58 in the CI run: the same work). Compare figures only within this record.
Run folders are under /work/wt5/flow5/build/byhand/ (not committed).

#### What was changed (commits 3e13915 and 2299dbf on flow5: benches/flow.py, signoff/majclk.toml's comment)

The kit's KLayout DRC (step 4 of the flow bench): `run_drc.py --run_mode=deep --mp=2` ->
`--run_mode=flat --mp=1`, the same rule decks and switches otherwise (`--no_density`, the default
tables, the sg13g2_maximal deck). The bench now also prints `klayout_drc_rules`, the count of rules
that ran (the report's categories: KLayout makes a rule's category when the rule runs, with or
without items), as information.

Why, read from the baseline run's logs (build/byhand/flow_before/drc, by hand):
- `--mp=2` is not "two halves of the rules": run_drc.py then starts one KLayout session a rule
  table (37 sessions: 14 FEOL tables, 19 BEOL, offgrid, angle, forbidden and pin) in a pool of two,
  beside one session of the sg13g2_maximal deck. Every table session reads the GDS, counts every
  layer (layers_def.drc) and derives its shared layers (pwell, n/p active, gates, contacts) again:
  the smallest table (gatpolyfiller) took 8 s, most of it that overhead; the 37 sessions'
  spans add to 848 s. `--mp=1` runs all tables in one session (the kit's "main" table) and
  then the maximal deck: the same rules, the shared work once.
- No rule runs twice, in either mode: the tables' 590 rule categories and the maximal deck's 272
  share no name (862 in all, before and after), and the geometry tables (offgrid, angle) run only
  as their own tables (their decks test `TABLES.include?('main')`).
- The DRC reads 6_final.gds, which holds the filler cells (sg13g2_fill_1/2, no devices) but no
  metal fill: ORFS's 6_1_fill step only copies the database (USE_FILL defaults to 0), and every
  filler layer (Activ, GatPoly, Metal1 to Metal5, TopMetal1/2) holds 0 polygons in the DRC's own
  log; the density rules stay off (`--no_density`, as before). Nothing changed there.
- Flat against deep mode: the routed block is one top cell holding every wire over 3,820
  placements of 76 small cells, so deep (hierarchical) mode has little hierarchy to exploit and
  pays for its bookkeeping: the maximal deck ran in 437 CPU-seconds flat against 709 deep, the
  tables in 193 flat against 237 deep, with the same rules and the same result. Flat mode is the
  kit's reference semantics (deep mode is its speed-up), so it checks no less.
- Threads: run_drc.py passes `-rd threads=$(--density_thr)`, whose default is `os.cpu_count()`
  (8, even under the two-core pin, as the tool notes warn). Each deep session ran 9 to 17 threads
  at 70 to 90 % of one core on this loaded machine. In flat mode without tiles KLayout runs
  single-threaded, so the setting no longer matters; it was left at the kit's default.

#### Evidence: the same GDS, the same rules, the same result

All on the baseline run's 6_final.gds (HEAD d8c9b43, copied to build/byhand/drcx/6_final.gds),
`run_drc.py` or the maximal deck by hand (`build/byhand/drcx/run.sh`, `maxonly.sh`: the switches
run_drc.py passes), CPU by `/usr/bin/time` (user + sys), 2026-12-24 UTC:

| run (build/byhand/drcx/) | what | wall s | CPU s | rules (categories) | items | time (UTC) |
|---|---|---|---|---|---|---|
| flow_before/drc (the bench at HEAD) | deep, `--mp=2`: 37 table sessions + maximal, two at a time | 1125 (05:54:22 to 06:13:07); the sessions' spans: tables 848 (8 to 147 each), maximal 1090 | not measured alone (see "CPU before and after") | 862 | 0 | 05:54 |
| e1_main_deep | deep, `--mp=1`, tables only | 288 | 237.1 | 590 | 0 | 06:14 |
| e5_main_flat | flat, `--mp=1`, tables only | 244 | 193.3 | 590, the same names | 0 | 06:27 |
| e3_max_deep8 | the maximal deck alone, deep, threads 8 | 834 | 709.0 | 272 | 0 (292 rule lines, every one 0) | 06:22 |
| e2_max_flat | the maximal deck alone, flat | 519 | 436.7 | 272 | 0 (the same 292 lines, same order) | 06:16 |
| e6_mp1_flat | the new command: flat, `--mp=1`, tables then maximal | 531 | 503.9 | 862, the same names | 0 | 06:33 (load 8 to 10 by then) |

Tolerance: the DRC result is a count; it must be 0 items, and the rules that ran (categories) must
be the same 862 names. Met: both hold in every run above.

The flow bench's figures (before: the bench by hand at HEAD d8c9b43, build/byhand/flow_before,
05:32 to 06:16 UTC, load 10 to 13; the README's CI run at 5061920 reads the same figures; after:
the bench by hand at 3e13915, `SIGNOFF_DIR=build/byhand/flow_after python3 benches/flow.py`,
06:44 to 07:16 UTC, load 7 to 10, exit 0). ORFS left the same routed design in both runs (6_final.v,
6_final.def and 6_final.spef equal, dates aside), so the DRC read the same layout:

| figure | before (flow_before, HEAD d8c9b43) | README (CI at 5061920) | after | tolerance |
|---|---|---|---|---|
| setup_slack_ns | 0.2769 (slow; fast 1.5231) | 0.2769 | 0.2769 (slow; fast 1.5231) | equal |
| hold_slack_ns | 0.0686 (fast; slow 0.0887) | 0.0686 | 0.0686 (fast; slow 0.0887) | equal |
| violations (drt, klayout DRC, antennas, unrouted, slew, cap, fanout) | 0 (every one 0) | 0 | 0 (every one 0) | 0 |
| lvs_errors | 0 | 0 | 0 | 0 |
| instances, die_area_um2 | 20767, 142706.4 | | 20767, 142706.4 | equal |
| klayout_drc_rules (new) | 862 (the report's categories, read by hand) | | 862 | not fewer |
| cpu_minutes, wall_minutes | 62.96, 44.19 (load 10 to 13) | 30.58, 17.07 | 44.95, 31.88 (load 7 to 10) | |

#### Where the flow bench's time goes (baseline, read by hand from the logs)

ORFS 1,889 CPU-seconds (user + sys from each stage's log) of the bench's 3,778: detailed route
1,534, global route 179, place and CTS under 80, synthesis 17. The kit's DRC 18.75 minutes of wall
(its maximal deck's session 1,090 s of it), LVS 204 s, the two STA sessions 11 s.

Detailed route: four iterations, 1,259 -> 565 -> 557 -> 0 violations (Metal2 spacing and shorts
near the cells' Metal1 pins). Iterations 0 to 2 are the router's rip-up-everything passes and cost
the same each (455, 385, 407 CPU-seconds here); iteration 3 (DRC-only rip-up) cleans the rest
in 134. So the time is not spent on a tail of violations, and neither the iteration cap (64) nor
`-droute_end_iter` would change it. The die (378 um square at 45 % core utilisation; global
routing used 32 % of Metal2 and 21 % of Metal3) is not congested. The tracks (flow/make_tracks.tcl)
lie on the rows' grid: row origin (17.76, 18.90) um = 37 x 0.48 and 45 x 0.42. Pin access runs
twice: once in global routing (ORFS's global_route.tcl, 141 CPU-seconds) and again in detailed
routing (130 CPU-seconds); `detailed_route -no_pin_access` would reuse the first, but global
routing's repair resizes a cell after it (one SizeUpMove and a pin swap in this run), so the stored
access points are stale: not tried.

#### Tried and not kept, and not tried

- Deep mode with `--mp=1` (e1): the same rules and result, 237 against 193 CPU-seconds for the
  tables; flat kept.
- A floorplan change for the router (a higher CORE_UTILIZATION or PLACE_DENSITY, fewer and
  shorter wires): not tried. A full ORFS run to route took 22 minutes of wall on this loaded
  machine and every figure (slack at both corners, antennas, DRC, LVS, and the gate-level bench's
  routed netlist) would need a rerun; it did not fit the time box. It is the one lever left on
  the route's 1,534 CPU-seconds.
- LVS (run_lvs.py deep, 204 s): not changed or measured in flat mode.
- logic (benches/logic.py, Icarus, 22 tests): read, not run (cocotb is not installed on this
  machine and a profile plus a full rerun did not fit). Its cost is per reference cycle in Python
  (the time model and a dozen or more signal reads a cycle); seven tests (lock detection, the four DR-5
  tests, the two case-3 tests) each calibrate and lock N = 16 at the nominal parameters from reset
  before their own part, and the five DR-2 corner tests calibrate up to 165 targets each (15 band pairs, 8 + 3 points). Every
  test and case stays; Icarus to Verilator was not tried (tb_top's run-time real delays would need
  `--timing`, and a changed simulator needs the whole bench's figures shown equal).
- `make test`: no deck runs twice (tests/test_blocks.py runs each block bench once, lru_cache);
  tests/test_cocotb_short.py repeats the logic bench's test_sequencer and test_trim (about 8 s),
  kept as `make test`'s quick check. Nothing cut beyond attempt 4's decks.

#### CPU before and after

| what | before | after |
|---|---|---|
| the kit's DRC step, wall (the bench's own runs) | 1,125 s (05:54:22 to 06:13:07) | 633 s (07:03:03 to 07:13:36) |
| the kit's DRC step, CPU (same GDS) | not measured alone: the maximal deck deep 709 CPU-s (e3) plus 37 deep table sessions whose spans add to 848 s; from the two runs' totals, about 1,500 to 1,600 CPU-s (below) | 504 CPU-s (e6, by `/usr/bin/time`) |
| ORFS (user + sys of its stage logs) | 1,888.8 CPU-s (route 1,534.1) | 1,808.5 CPU-s (route 1,464.5): the same work, less load |
| the rest of the bench (DRC, LVS, STA, the script) = cpu_minutes less ORFS | 1,888.8 CPU-s | 888.5 CPU-s |
| the flow bench, cpu_minutes | 62.96 (load 10 to 13) | 44.95 (load 7 to 10) |
| the flow bench, wall_minutes | 44.19 | 31.88 |

Reading: the rest of the bench fell by 1,000 CPU-seconds between the two runs, and the DRC step is
the only step that changed; the load fell too (13 to 7), which lowers every figure a little (ORFS
by 4 %), so the DRC's own saving is about 900 to 1,000 CPU-seconds here. On the CI run's scale
(the flow bench read 30.58 there against 62.96 here, a ratio of about 0.49) that is about 7 to 8
CPU-minutes of the flow bench's 30.6: an estimate, not a run. The flow bench keeps every step,
rule and figure; it now prints klayout_drc_rules = 862 besides.

Outcome: the flow bench's kit DRC cut to about a third of its CPU (flat mode, one part), with the
same 862 rules and 0 items on the same layout; every flow figure equal (setup 0.2769 ns, hold
0.0686 ns, 0 violations, 0 LVS errors). Detailed routing (about half the bench now) is unchanged:
its cost is three full rip-up passes, not a tail of violations; the floorplan lever was not tried.
The logic bench and `make test`: read, nothing changed (above).

### The spur, duty, bands and jitter benches (branch ds5)

Worker ds5, from main at d8c9b43, worktree /work/wt5/ds5. All runs by hand at slow (bands also at
fast) on d8c9b43's cells and committed fits, 2026-12-24 05:32 to 07:22 UTC, with `make layout`
first; at most two ngspice processes of this worker at a time (but for a few seconds of scratch .ac
decks), the machine's 8 cores shared with other workers (load average 3.8 to 12.4, read with
`uptime` at each start), so every CPU-minute below reads
high against a CI run's (the spur bench at HEAD: 43.6 by hand against 19.9 in the CI run at
5061920). Where the load makes CPU time noisy, the load-free measure is given beside it: time
points, Newton iterations and equations from ngspice's `rusage all` on copies of the decks.
Run folders are under /work/wt5/ds5/build/byhand/ (not committed).

Summary (CPU-minutes; "CI" is the README's run at 5061920 on 8 cores; the by-hand figures read
about 2.2x a CI run's on this loaded machine, so the ratio is the measure):

| bench | CI at 5061920 | budget | what was cut | by hand before -> after | load-free | estimate for a CI run |
|---|---|---|---|---|---|---|
| spur (slow) | 19.9 | 6 | ring_core -> its measured pin load | 43.6 -> 33.6 (side by side, load 10 to 12) | equations 2444 -> 1848, PSP 553 -> 415, equal points and iterations | about 15: not met |
| duty (50 samples) | 18 | 10 | short + full pass -> one transient with cpin, the early reading, a vint step and the window | samples 1 to 10: 7.08 -> 6.38 (457abb3) -> 3.80 (4edfdfc), loads 10-11, 7-9, 4-5 | sample 2: iterations 7350 -> 6421 -> 5846 (-20 %) | about 14.3: not met |
| bands (a corner) | 4.15 to 5.58 | 4 | DR-6's pass at the corner's own temperature run once (slow, fast, slow_cold, fast_hot) | slow 9.66 -> 9.55, fast 11.79 -> 11.81 (noise) | review passes 9 -> 8; review.sp 153 -> 135 s, 179 -> 152 s | 0.1 to 0.15 less a corner: not met at four corners |
| jitter (slow, typ) | 7.16, 8.10 | 8 | nothing | - | - | unchanged: typ 0.1 over |

Commits on branch ds5 (from d8c9b43): c5ef470 and 8655dbf (spur), 457abb3, 4edfdfc and 863b678
(duty), 15800d1 (bands). Each bench's comment in signoff/majclk.toml and its docstring say what
was cut; no time-out was changed.

Tried and not kept: the duty bench's cpin transient at a 100 ps or 40 ps cap (cpin 1.5 and 1.0 %
high). Not tried (leads): ring_ctrl's input load in the spur decks modelled the same way (about
20 % more of that deck, if its ripple path is shown not to matter); bands' and jitter's repeats
listed in their sections were judged not cuttable without changing what they read.

#### spur (benches/spur.py), commits c5ef470 and 8655dbf (the same deck text, a comment): ring_core as its pins' measured load

What was cut. Each N's two decks (the offset probe, 7 + 7 cycles, and the closed loop, 4 + 10
cycles) carried the drawn ring_core, outputs shorted pairwise, only as the load of vbn (ring_ctrl's
output), vmid and ib3: 139 of the deck's 553 PSP devices and 389 extracted capacitors, on no node
that the spur reads (vint, vpp, vpn). Now one deck a run (ringload.sp: bias, ring_ctrl and the drawn
ring_core, vint and the band of each N set by `alter`, vpp = vpn = vcm) reads ring_core's
admittance at fref at each of its three pins (.op, then .ac with 1 A into the pin behind a 0 V
series source, one pin at a time), and the spur decks carry on vbn and vmid the capacitance read
there and on ib3 ring_core's own ib diode (its DC current and gm) beside that pin's capacitance.
ring_ctrl stays transistors (it is the read nodes' own load and its ripple path). The run prints the
load at each N (load_vbn_nNN_pf etc.). MAJCLK_SPUR_RING_CORE=1 (by hand) puts ring_core back.

The load, measured (build/byhand/vbnload, scratch .ac decks at N = 12's point, and the bench's own
ringload.sp):

| pin | at fref | over frequency and N | DC |
|---|---|---|---|
| vbn | 1.036 pF (N = 12) to 1.091 pF (N = 19), following vbn | 1.032 pF at 1 MHz, 1.05 at 100 MHz, a peak of 1.18 pF near 250 MHz, 0.96 pF at 10 GHz; real part -2 nS at 1 MHz, -8 uS at fref, -88 uS at 160 MHz (susceptance 0.33 and 1.1 mS): left out, printed | 0.14 nA (gate leakage; 0.3 nS): left out |
| vmid (vsw) | 4.34 fF | 4.0 to 5.5 fF | 1 pA |
| ib3 | 48.5 fF | 43 to 49 fF, G 87 to 113 uS | the diode's 11.7 uA: kept as the diode (2u/1u, ring_core's XMib) |

The diode's own gate is counted twice on ib3 (about 15 fF on a bias leg the spur does not read).

Evidence (before: build/byhand/spur_slow_head, the bench at d8c9b43, `signoff sim
signoff/majclk.toml spur --corner slow`, 05:32 to 06:27 UTC; after: build/byhand/spur_slow_load,
this commit's bench before its docstring was finished, 05:41 to 06:23 UTC; side by side, load 9.6 to
12.4):

| figure (slow) | before | after | change | tolerance (why) |
|---|---|---|---|---|
| spur_dbc (row ref_spur, N = 16) | -69.3254 | -69.3254 | 0 | 0.5 dB (the bench's own halves check is 0.5 dB; the row's margin 37 dB) |
| spur_worst_dbc / _n | -69.3254 / 16 | -69.3254 / 16 | 0 | 0.5 dB |
| spur_nNN_dbc, N = 13..19 | -78.515, -88.554, -73.569, -69.325, -78.238, -72.315, -69.422 | the same to 4 digits after the point | 0 | 0.5 dB (1 dB under FLOOR_DBC -75, where the halves need not agree) |
| spur_n12_dbc | -79.169 | -79.273 | -0.104 | 1 dB (under FLOOR_DBC) |
| every harmonic k = 1..3 and each half, N = 12 | | | -0.08 to -0.12 dB | 1 dB |
| static_phase_nNN_ps, N = 13..19 | 8.573, 1.977, 13.264, 18.543, 7.026, 13.044, 16.511 | within 1e-5 ps | 0 | 0.5 ps (the bench's halves and residual checks are 1 ps) |
| static_phase_n12_ps | 8.631 | 8.534 | -0.097 | 0.5 ps |
| probe_phase_nNN_ps | N = 12: 7.653 | 7.502 | -0.152; N = 13..19 0 | 0.5 ps |
| probe_vd_nNN_uv | N = 12: 108.07 | 106.38 | -1.7 (1.6 %); N = 13..19 within 0.001 | 5 % (sets the loop's start) |
| residual_phase_nNN_ps | -0.37 .. -0.93 | the same but N = 12 -0.766 -> -0.655 | +0.11 | bench's check 1 ps |
| ripple_vint, ripple_vd, df_k, drift, split int/prop | | N = 13..19 within 1e-4 relative; N = 12 within 1.7 uV, 0.1 dB | | as their spur |
| halves (settled checks) | all settled | all settled | | bench's own |
| port_db_kK | | equal | | |

Why N = 12 alone moved: it is the N whose settling was marginal in attempt 4 (it failed the check
with the cut probe); its probe read 0.15 ps and 1.7 uV differently, the loop started from there.
At the other seven N the figures agree to 4 to 6 digits, so vbn's load reaches the read nodes
not at all at this resolution.

CPU (the bench's cpu_minutes): before 43.62, after 33.62 (-23 %), the two runs side by side at
load 9.6 to 12.4; a N's wall time 331 to 421 s before, 269 to 329 s after. Load-free: N = 16's loop
deck cut to 60 ns, run twice each way one after the other (build/byhand/rus, 06:27 to 06:30 UTC,
load 11): 1451 time points and 4026 transient iterations both ways, 2444 -> 1848 circuit
equations, PSP devices 553 -> 415; transient time 34.4 and 37.3 s -> 30.6 and 26.6 s. At the CI
run's 19.9 for the bench this is about 15 CPU-minutes. Budget 6: **not met**.

What would take more (not done, a lead): ring_ctrl's input load on vint, vpp and vpn modelled the
same way (82 PSP devices more, about 20 % of what is left); the brief keeps ring_ctrl in
transistors where its ripple path matters, and whether it does was not measured here (the result
above says the path through vbn does not).

#### duty (benches/duty.py), commits 457abb3 and 4edfdfc: the early reading, the window and cpin in one transient

What was cut (each sample repeated it; the sample count stays 50). A sample ran two transients, each
from its own operating point: the short pass (8.1 ns, kicked at 200 uA: the frequency over 2 periods
from 3.5 ns at the fit's vint, and cpin) and the full pass at the secant's vint (24.1 ns, kicked at
50 uA: the window of 4 periods from 18 ns). The full pass repeated the ring's start-up and d2s's
settling that the short pass had already begun. Now:
- cpin is read in its own 4.9 ns transient with the ring unkicked at its operating point (the flop's
  two clock edges alone move; 270 quiet points at the deck's 20 ps cap);
- each pass is one transient: kicked at 200 uA at 0.5 ns, the early frequency over 2 periods from
  3.5 ns, `stop when time = 8.1 ns`, vint stepped by the secant (`alter` of its DC source), `resume`,
  the window 4 periods from 18 ns as before (so d2s is read at the same time after the kick, about
  10 ns after the step). A window off by more than F_TOL starts the next pass from the window's
  secant point (N_PASS 3 such passes; before: the short one and three full ones).
What it reads differently: the kick before the window is 200 uA instead of 50 uA (attempt 4 read
about +0.03 points at a given time from the larger kick), and the ring runs 8 ns at the fit's vint
before the step.

Evidence (samples 1 to 10 of the row's 50, the same seeds: `signoff sim signoff/majclk.toml duty
--corner slow --samples 10 -j 1`; before build/byhand/duty_head10, the bench at d8c9b43, 06:24 to
06:32 UTC, load 10 to 11; after build/byhand/duty_new10, this commit's bench, 06:40 to 06:47 UTC,
load 7.4 to 9.0):

| sample | duty before | after | change | f (MHz) before / after | cpin (fF) before / after | CPU-min before / after |
|---|---|---|---|---|---|---|
| 1 | 51.2483 | 51.2554 | +0.007 | 947.08 / 946.41 | 3.5205 / 3.5200 | 0.62 / 0.43 |
| 2 | 50.8356 | 50.8545 | +0.019 | 947.17 / 946.51 | 3.5469 / 3.5465 | 0.49 / 0.62 |
| 3 | 50.6786 | 50.7042 | +0.026 | 949.87 / 949.97 | 3.5207 / 3.5147 | 0.59 / 0.63 |
| 4 | 51.0324 | 51.0499 | +0.018 | 948.58 / 948.30 | 3.5506 / 3.5480 | 0.77 / 0.82 |
| 5 | 50.7332 | 50.7423 | +0.009 | 948.22 / 947.59 | 3.5350 / 3.5291 | 0.65 / 0.48 |
| 6 | 51.2463 | 51.2566 | +0.010 | 947.30 / 946.88 | 3.5745 / 3.5765 | 0.62 / 0.44 |
| 7 | 51.0666 | 51.0944 | +0.028 | 952.63 / 953.40 | 3.5446 / 3.5437 | 1.17 / 0.96 |
| 8 | 50.8505 | 50.8475 | -0.003 | 948.79 / 948.16 | 3.5654 / 3.5641 | 0.75 / 0.61 |
| 9 | 51.2930 | 51.3050 | +0.012 | 950.20 / 950.20 | 3.5489 / 3.5493 | 0.73 / 0.74 |
| 10 | 51.1547 | 51.1857 | +0.031 | 951.45 / 952.10 | 3.5282 / 3.5198 | 0.69 / 0.65 |

Tolerances: 0.05 points a sample (attempt 4's; the row's margin 3.3 points), the frequency within
F_TOL (0.5 %, the bench's own acceptance), cpin 0.5 %. Every sample within them: the duty +0.016 on
average (-0.003 to +0.031), the frequency -0.67 to +0.77 MHz, cpin -0.008 to +0.002 fF; one pass each
(before: the short one and one full). f_fit_mhz within 0.14 MHz, vint_v within 0.0003 V,
duty_div_pct -0.03 to +0.20 (a record). The ten's mean +- 3 sigma: 50.336 to 51.692 % before, 50.352
to 51.707 % after. The row's 50 samples after (build/byhand/duty_new50, `--samples 50 -j 1`, 06:47
to 07:19 UTC, load 7 to 9): mean +- 3 sigma 50.172 to 51.742 % (mean 50.957, sigma 0.262) against
50.168 to 51.718 in the README's results table (the CI run at 5061920): +0.004 and +0.024 (tolerance
0.1 point on the statistic, attempt 4's); samples 19 and 20 took two passes, the rest one. Sample 50
of that run started after the next change (below) was written into the file, so it ran that
version; without it, 49 samples: 50.171 to 51.750 %. CPU of the 50: 31.2 minutes (0.37 to 1.08 a
sample) at load 7 to 9.

CPU: the ten 7.08 -> 6.38 CPU-minutes (-10 %; the before run at a higher load). Load-free, sample
2's deck by hand with `rusage all` (build/byhand/dh and dx, 06:36 to 06:40 UTC): transient iterations
6226 -> 5297, total iterations with the two operating points each 7350 -> 6421 (-13 %), time points
1661 -> 1508 (270 of them the quiet cpin transient). At the CI run's 18 for the 50 this is about 16.
Budget 10: **not met**.

Tried and not kept: the cpin transient at a 100 ps or 40 ps cap (88 or 154 points instead of 270):
cpin read 1.5 % and 1.0 % high (3.601 and 3.583 against 3.546 fF), so it keeps the deck's 20 ps.

Then (commit 4edfdfc) the cpin transient and the first pass as one transient: the first pass
stops at 4.9 ns, reads cpin, sets the load's capacitor and the kick's amplitude by `alter`, and
resumes; the kick at 5.5 ns and every time of a pass 5 ns later (a second or third pass keeps the
quiet start). `alter` of a capacitor mid-run keeps its charge (a scratch RC deck: the node jumps by
C_old/C_new), so clk_out takes a step while the ring is not running, which d2s drives back before
the kick. One operating point a sample instead of two. Sample 2's deck by hand (build/byhand/dm,
07:17 UTC): total iterations 5846 (6421 at 457abb3, 7350 at d8c9b43), transient iterations 5284,
time points 1508, duty 50.8539, cpin 3.54647 (as at 457abb3).
Evidence, samples 1 to 10 (build/byhand/duty_opm10, `--samples 10 -j 2`, 07:18 to 07:22 UTC, load
3.8 to 5.3), against d8c9b43's bench (duty_head10):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| duty before | 51.2483 | 50.8356 | 50.6786 | 51.0324 | 50.7332 | 51.2463 | 51.0666 | 50.8505 | 51.2930 | 51.1547 |
| duty after (4edfdfc) | 51.2548 | 50.8422 | 50.7053 | 51.0506 | 50.7442 | 51.2569 | 51.0938 | 50.8465 | 51.3034 | 51.1894 |
| change | +0.007 | +0.007 | +0.027 | +0.018 | +0.011 | +0.011 | +0.027 | -0.004 | +0.010 | +0.035 |
| f (MHz) after | 946.31 | 946.68 | 950.01 | 948.33 | 947.56 | 946.93 | 953.50 | 948.20 | 950.21 | 952.26 |
| CPU-min after | 0.38 | 0.38 | 0.42 | 0.38 | 0.31 | 0.30 | 0.47 | 0.37 | 0.34 | 0.45 |

All within 0.05 points; frequencies within F_TOL; cpin equal to 457abb3's (3.5147 to 3.5765 fF); one
pass each; the ten's mean +- 3 sigma 50.348 to 51.709 % (50.336 to 51.692 before). CPU of the ten
3.80 minutes at load 4 to 5 (7.08 at d8c9b43 at load 10 to 11: the loads differ too much to read the
ratio from these; the iterations say -20 %). At the CI run's 18 for the 50, by the iterations about
14.3. The row's 50 samples were not run again on 4edfdfc (duty_new50 is 457abb3's, but for its
sample 50): **not done**, for the lead's next run.

#### bands (benches/bands.py), commit 15800d1: DR-6's pass at the corner's own temperature run once

What was cut. The review deck ran DR-6's two passes at -40 C and 125 C beside mid, with mid's step,
stop and circuit, and `option temp` after the pass's reset. At slow and fast_hot (125 C) and at
fast and slow_cold (-40 C) one of the two is mid again: the same deck, the same temperature, and
(attempt 4's table) dr6_t125_pct 0.00 at slow and fast_hot, dr6_tm40_pct 0.00 at fast and slow_cold.
That pass is no longer run: mid's frequency stands for it (SIGNOFF_TEMP says the corner's own
temperature; without it both passes run). One review pass of nine fewer at four corners; typ (27 C)
runs both. The passes of that deck are independent (each after `alterparam` and `reset`), so no other
figure can move.

Evidence at slow (before build/byhand/bands_slow_head, the bench at d8c9b43, 06:30 to 06:41 UTC,
load 9 to 11; after build/byhand/bands_slow_new, 06:42 to 06:52 UTC, load 7.7 to 9.1): all 86
figures equal to the last printed digit, among them dr6_tm40_pct 28.5243, dr6_t125_pct 0,
dr6_drift_span_pct 28.5243, low_mhz, high_mhz, overlap_pct, the 32 band points and the port's fit;
review.sp 153.4 -> 134.5 s of wall (9 -> 8 passes), the whole bench 612 -> 588 s of wall, cpu_minutes
9.66 -> 9.55 (inside the load's noise; at the CI run's 4.2 for slow, about 0.1 to 0.15 CPU-minutes a
corner). At fast (the -40 C pass; before build/byhand/bands_fast_head, 06:52 to 07:05 UTC, after
bands_fast_new, 07:05 to 07:17, load 6.8 to 9): all 86 figures equal to the last printed digit
(dr6_tm40_pct 0, dr6_t125_pct 8.60785), review.sp 178.7 -> 151.5 s, cpu_minutes 11.79 -> 11.81
(noise). Tolerance: equal (the same deck less one independent pass). Commit 15800d1.

Budget 4 a corner: the CI run at 5061920 read 4.15 (slow) to 5.58 (fast); this cut takes about
0.1 to 0.15 of that at four corners: **not met** at fast, slow_cold, typ, fast_hot by the CI run's
figures.

Other repeats looked at in bands, not cut: seven decks each read the kit's models (the comp deck's
whole run is 5.5 to 6.1 s with its two DC sweeps, release.sp 2.7 to 3.9 s: a parse is a few seconds,
about 3 % of the bench); the review's mid and the port deck's f0 are the same band and vint but read
differently (2 periods after 12 ns at 50 steps a cycle against the port's settled record at 20 ps),
and DR-6's differences need mid read with its own step and stop, so neither stands for the other;
release.sp's C_VBN (0.25 pF, "ring_core's tail and sref gates") is about a quarter of the load
ringload.sp measures on vbn at slow (1.04 to 1.09 pF): vbn is a diode's low-impedance node (a pole
near 30 MHz with either value), so the microsecond release figures should not see it, but the
comment's value is off; not changed here (a figure change, not a cut: for the lead).

#### jitter (benches/jitter.py, benches/ringnoise.py): nothing cut

Looked at: the six ring transients are nearly all of it (attempt 4: base 125 s and kick 125 s at
100 steps a cycle, d1, d2, t1, t2 about 65 s each at 50, at slow). Each starts from its operating
point and settles 30 ns (about 180 of their 1,330 ns); sharing that start would need a saved state
(ngspice keeps none for its OSDI devices; `.ic` on every node would change the base and kick runs'
shared time points, which attempt 4 found worth 1 % of gamma_dc). The base and kick runs are the
same transient up to the first kick, but ngspice cannot fork one. The two amplitudes are the bench's
own linearity check and the tones' frequencies set k_tail (12 % from 20 to 100 MHz), so the drain
and tail records cannot share a record at other tones. No run was made; the bench is unchanged.
The CI run at 5061920 read 7.16 (slow) and 8.10 (typ) CPU-minutes against a budget of 8.

### The run on the merged tree, and the outcome

The whole `.ci/run` on a clean clone at 7c6e418 with an empty HOME, on this project's 8 cores and not pinned, ran on 2026-12-24 from 08:19 to 09:37 UTC. It exited 0 in 78.0 minutes of wall time and 497.2 CPU-minutes; ring_core read SIGNOFF PASS and majclk SIGNOFF OPEN (jitter the one missed row), with all six planted faults caught. A pinned run was not made: at this machine's speed it would not have ended within the session.

This machine (the project's, after a restart at 05:23 UTC) ran about 2.7 times slower per CPU-second than the one the run at 5061920 (330.1 CPU-minutes) and the attempt-4 figures ran on. The pdgain bench at typ (the same deck, cells and calibration; gi_ratio 1.1728 both times) read 2.88 CPU-minutes by hand at a load of 3 here (the lead's build/byhand/pdgain_cal, 09:24 UTC), against 1.06 by hand on the earlier machine in the previous session (its folder was lost with that machine). No CPU figure of this run is therefore comparable with the 5061920 run's.

CPU by bench in this run, in CPU-minutes: loop 168.6 (30.4 to 41.0 a corner), model 99.9 (18.8 to 21.2), bands 53.1, jitter 34.7, flow 34.6, duty 31.6, spur 30.5, logic 17.1, ring 3.8, and `make test` 21.9 minutes of wall time. Divided by the 2.7 of the pdgain comparison, the whole comes to about 185 CPU-minutes on the earlier machine. That is an estimate, not a run.

The bound (180 CPU-minutes and 110 minutes pinned to two cores) is not met on this machine. It is not shown met on any machine.
