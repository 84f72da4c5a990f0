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
