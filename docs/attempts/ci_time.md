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
