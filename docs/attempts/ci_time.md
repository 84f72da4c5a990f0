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
