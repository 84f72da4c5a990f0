# majclk

majclk is a clock PLL for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump loop that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock. Its oscillator
is a three-stage differential ring with replica-biased symmetric loads and a 4-bit V/R tail band
bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices, resistors
(rppd) and MIM capacitors (cap_cmim).

This is the third stage of the IP, the oscillator's second cut (the second stage's review, RV-7 to
RV-11): a control port that reaches half its step in 2.2 to 3.6 ns with no wrong-way start (its
replica loop about ten times faster), a quieter control path (ring_ctrl's tail noise 7.6 times
lower, still 4.3 times over its budget), a band that holds over temperature at every corner, a top
that survives the 0.45 end of extraction, and a model whose sampled loop, step response and time
model carry each corner's measured port response. Before it: the calibration logic in
SystemVerilog (`rtl/`), the loop model in Python (`model/`), cocotb closing the logic's loops around
the model (`tb/`), and the band, model and loop benches at all five corners. The drawn ring, the
jitter estimate, the logic's flow, the spur and duty benches, the bring-up code and the datasheet
come next; `signoff/pending` lists every row and part that is not met or not built yet.

## Block diagram

```
 ref 50M ──►┌─────┐ up/upb ┌────────┐ vint ┌───────────┐ vbn ┌───────────┐ o2p/o2n ┌─────┐ clk_out ► serializer
            │ pfd │───────►│ cp_int │─────►│ ring_ctrl │────►│ ring_core │────────►│ d2s │ clk_div ─┐
    fb ────►│ en  │ dn/dnb │ +C_int │      │ V-to-I +  │     │ 3 stages +│ (swing  └─────┘          │
     ▲      │ lkd │────┐   └────────┘ vpp  │ V/R band  │     │ replica   │  inside)                 │
     │      └─────┘    └──►┌────────┐ vpn ►│ bank,fast │     └───────────┘                          │
     │                     │cp_prop │      └───────────┘                                           │
     │                     │ hold   │            ▲ band[3:0]   trim[4:0] (both pumps)  preset psel   │
     │   ┌────────┐  clk4  └────────┘  ┌─────────┐                                                │
     └───│ divctl │◄────────────────────│ presc45 │◄───────────────────────────────────────────────┘
         │ P, S   │──── mc ────────────►└─────────┘
         └────────┘ n[4:0], rst_n, clk4_out ◄──► majclk_ctrl (rtl/, ref domain) ◄── register bus
  bias: beta multiplier on rppd (ib legs for amplifiers, rdy) + rppd ladder: vr vlo vmid vcm vhi
```

## Results

From `signoff run signoff/majclk.toml` inside `.ci/run` on a clean clone of this stage at 5fc1136
(2026-12-23, 03:08 to 04:03, 55.1 minutes, exit 0; signoff's `spec/table.md`, verdict **SIGNOFF
OPEN**). "Where" is the corner of the worst figure; every figure is a transistor schematic with
wire-load capacitors, or the model fitted to them, not yet an extraction. The bandwidth and phase
margin rows include the oscillator's control-port response as measured at each corner (the model
fit's port step, (1 − a·sτ)/(1 + sτ), in the sampled loop).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 538.53 | MHz | fast_hot | 301.57 | 538.53 | met on the schematic |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 1427.7 | MHz | slow | 1427.7 | 2430.8 | met on the schematic |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 62.258 | % | slow_cold | 62.258 | 69.218 | met on the schematic |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 | 2.1253 | MHz | slow_cold | 1.8814 | 2.1253 | met on the schematic |
| phase margin after trim, every N from 12 to 19 | at least 55 | 65.777 | deg | slow_cold | 65.777 | 70.13 | met on the schematic |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 | 31.98 | us | slow_cold | 30.7 | 31.98 | met on the schematic |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch limit | at most 7 |  | ps |  |  |  | not measured (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 |  | dB |  |  |  | not measured (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 |  | dBc |  |  |  | not measured |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 | 26.577 | ps | fast_hot | 3.2281 | 26.577 | met on the schematic |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 | 15.599 | % | slow_cold | 6.0673 | 15.599 | met on the schematic |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 5.5895 | mW | typ | 5.5895 | 5.5895 | met on the schematic |
| output duty cycle at 950 MHz into the serializer load, mean +/- 3 sigma, no correction | at least 45, at most 55 |  | % |  |  |  | not measured |
| sideband reading error on phase-modulated carriers of known index | at most 0.1 |  | dB |  |  |  | not measured |
| failed cocotb tests of the logic against the loop model | at most 0 | 0 |  | typ | 0 | 0 | met |
| cocotb tests run: sequencer, band search, trim, lock detection, registers | at least 5 | 22 |  | typ | 22 | 22 | met |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC, antenna, routing and slew, capacitance or fanout violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| layout-versus-schematic mismatches of the routed logic | at most 0 |  |  |  |  |  | not measured |
| bring-up cases whose verdict is wrong, an unreachable band among them | at most 0 |  |  |  |  |  | not measured |

The loop bench at each corner in the same run (calibrated band and trim code from the model, K0 =
217; the reference through a kit buffer, RV-11):

| corner | band, trim code | static phase, fb − ref (ps) | up − dn (ps) | step error (% of 0.5 ns) | step overshoot (ps) | bench minutes (wall, CPU) |
|---|---|---|---|---|---|---|
| typ | 3, 11 | 6.2 (halves −5.7, −6.6) | −19.7 | 6.9 | 39.2 | 39.1, 41.2 |
| slow | 5, 22 | 3.2 (3.6, 2.8) | −11.9 | 11.2 | 38.7 | 35.1, 34.2 |
| slow_cold | 5, 6 | 11.0 (11.0, 11.0) | 6.7 | **15.6** | 42.5 | 39.0, 38.3 |
| fast | 2, 5 | 13.6 (13.7, 13.5) | 8.8 | 10.0 | 56.8 | 42.3, 41.9 |
| fast_hot | 1, 20 | 26.6 (−26.0, −27.2) | −37.1 | 6.1 | 45.8 | 38.2, 38.1 |

Limits: static phase 100 ps, step 20%, power 20 mW (5.59 mW at typ). step_agreement is met at
every corner (was 14.5 to 30.0%): the control port now reaches half its step in 2.1 to 3.6 ns,
and the model carries what is left of it.

The oscillator in the same run (bands bench, the band nearest 800 MHz):

| corner | port t50 (ns) | wrong way | τ (ns), a | lag at 2 MHz | drift −40..125 C, share of span | pushing (MHz/mV) |
|---|---|---|---|---|---|---|
| typ | 2.76 | 0 | 2.09, 0.50 | 2.25° | 5.8% | 0.245 |
| slow | 3.57 | 0 | 2.73, 0.44 | 2.83° | 7.0% | 0.286 |
| slow_cold | 2.87 | 0 | 2.43, 0.39 | 2.43° | 4.6% | 0.223 |
| fast | 2.13 | 0 | 2.06, 0.16 | 1.73° | 4.3% | 0.250 |
| fast_hot | 2.71 | 0 | 2.29, 0.25 | 2.06° | 6.5% | 0.264 |

Limits (RV-7, RV-9): 5 ns, 5°, 25% of the span. The model at every corner (the same run):
bandwidth 1.88 to 2.13 MHz, phase margin 65.8 to 70.1°, lock 30.7 to 32.0 µs, trim codes 2 to 28,
for every N from 12 to 19, with K0 = 217; the trim's k error within 4.09% over 32 window phases
(DR-4); the temperature ramp (DR-6) stays locked at every corner and N. The continuous-time check
at N = 16 reads 2.16 to 2.35 MHz and 62.2 to 63.5° (its e^(−sT/2) also delays the integral path,
which the sampled loop does not). The band plan (`docs/tuning_typ.png`, `tuning_slow.png`,
`tuning_fast.png`, from this run): band 0's low edge 302 to 539 MHz, band 15's high edge 1428 to
2431 MHz, overlap at least 62.3%. The lock transient from enable, from the time model at typ
(`docs/lock_enable.png`). Design-review runs and their figures: `docs/review.md`.

Open, each on `signoff/pending` with its reason:
- **RV-8.noise**: ring_ctrl's relative tail-current noise at slow is 3.48e−15 /Hz at 1 MHz
  against 8e−16 (33× over before this stage, 4.3× now; docs/attempts/ring_ctrl_noise.md).
- **DR-3**: at slow and slow_cold the first band-search count is 5.2 and 7.5 edges short of the
  settled one on this stage's cells (startup by hand); not located.
- **ci.time**: this `.ci/run` took 55.1 minutes and 309.6 CPU-minutes against 45 and the aim of 200.
- **DR-7**: the lighter ring reaches 2431 MHz at fast, above the divider sweep's grid; not rerun.
- the rows whose benches come in later issues (jitter, spur, duty, sideband, flow, bring-up).

## Set-up and use

On a fresh machine of this project's kind (ngspice, Icarus, Verilator, Yosys, the IHP kit under
`$PDK_ROOT` and signoff on the PATH), two commands do all the set-up and the work:

    make sim      # the main job: the model's calibration, then the transistor loop at typ, 800 MHz
    make test     # installs the Python packages the project imports, then runs the project's tests

Both run `make deps` first (pytest, cocotb, numpy, matplotlib from PyPI). `make sim` prints the
loop bench's figures and the state of each row it judges (static_phase, step_agreement, power at
typ); it exits non-zero while one of them is open. Tried on a clean clone of this stage at 4968fa0
with an empty HOME on 2026-12-23 (beside a second `.ci/run`): `make sim` took 40.2 minutes, exited
0 and printed the CI run's typ figures (static phase 6.1953 ps, step error 6.92891%, 5.58947 mW).
`make test` is what `.ci/run` runs (74 passed, 2 listed misses, in both CI runs of this stage).

Other commands: `make sim BENCH=model CORNER=slow` (any bench, any corner), `make signoff` (the
whole sign-off run), `make behav` (the behavioural reference loop), `make dr8` (the DR-8
sensitivity run), `make plots` (the PNGs in docs/), `python3 benches/logic.py [TEST ...]` (the
cocotb bench, or some of its tests), `python3 tools/regmap.py` (the register table's generated
files; `--k0-scan` chooses K0 from the five fits). Benches run by hand, which no row reads: `port` (RV-7), `blk_ctrl_noise` (RV-8), `startup` (DR-3), `div_sweep` (RV-3, DR-7),
`acquire`, `modelfit` (writes `model/fits/CORNER.json`, the cocotb bench's per-corner
parameters) and the `blk_*` block benches, each with `signoff sim signoff/majclk.toml BENCH
--corner C`.

**signoff** is the project's sign-off tool and the project needs it on the PATH: `signoff run
signoff/majclk.toml` judges every row of the specification at every corner, plants the listed
faults, and compares the locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. This stage ends SIGNOFF OPEN: everything that fails is on `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: bias, pfd, cp_int, cp_prop, ring_ctrl, ring_core, d2s, presc45, divctl; `pll.spice` instantiates them with the serializer load |
| `rtl/` | `majclk_ctrl` (top) with `seq`, `band_search`, `gain_trim`, `lock_detect`, `gray_count`, `ref_watchdog`, `regs`; `majclk_regs_pkg.sv` is generated by `tools/regmap.py` |
| `model/` | `params` (one corner's fit), `fit` (the block benches that fit it), `zloop` (the sampled loop and its continuous-time check), `calib` (the calibration arithmetic, once), `timemodel` (the analog side cycle by cycle), `seq` (the sequencer); `regmap.py` and `fits/` are generated |
| `tb/` | the cocotb bench: `tb_top.sv` (clock generators), `harness.py` (the time model in the loop), `test_majclk.py` |
| `benches/` | `bands.py`, `model.py` (bench `model`, and with `--loop` bench `loop`, which goes on to `loop.py`'s transistor deck), `logic.py` (the cocotb bench), `port.py` (the control-port step and its fit, bench `port`, also called by `bands` and the model fit), `startup.py`, `div_sweep.py`, `acquire.py`, `spice.py` (the shared deck runner), `runtime.py` (each bench's wall and CPU time), `behav_loop.sp`, `blk_*.sp` (one block bench a block) |
| `signoff/` | `majclk.toml` (cells, benches, faults), the locked `majclk.limits.toml` and `ring_core.limits.toml`, `pending` |
| `tests/` | the project's tests: ports, the behavioural loop, the loop script, block budgets, the model, the RTL (lint, synthesis, generated files), a short cocotb run; `faults/` the planted faults |
| `docs/` | `blocks.md` (ports, levels, targets), `calibration.md` (the contract of the logic and the model), `review.md` (the review table), `failures.md`, `attempts/` (the recorded attempts at each unmet row or budget); the PNG plots, generated by `tools/plots.py` (`make plots`) from the runs its docstring names |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine, in the `.ci/run` of this stage on a clean clone at
5fc1136 (RV-6, DR-9, RV-11). Beside it, by hand and at low priority for its first 40 minutes: two
`startup` runs (slow, slow_cold) and, for its first 20 minutes, a `logic` run. Each bench prints its
own wall and CPU time (`wall_minutes`, `cpu_minutes`: benches/runtime.py; CPU is the script's and
its ngspice children's), and `.ci/run` lists them and its own CPU time (the shell's `times`):

| what | wall time (minutes) | CPU time (minutes) |
|---|---|---|
| the whole `.ci/run` | 55.1 | 309.6 (user + system of everything it ran) |
| `make test` (74 tests and 2 listed misses; the block benches at typ, the model, the RTL, a short cocotb run) | 20.3, beside the sign-off run | not split out |
| `signoff run` (bands, model, loop at five corners, logic, three planted faults) | 54.9 | in the whole |
| `loop`, one corner, all five in parallel (model fit, three start passes, 2.0 µs of closed loop; the 80 ns power deck beside it at typ) | typ 39.1, slow 35.1, slow_cold 39.0, fast 42.3, fast_hot 38.2 (the closed-loop part 25.0 to 29.3) | typ 41.2, slow 34.2, slow_cold 38.3, fast 41.9, fast_hot 38.1 |
| `model`, one corner (the fit with its port and release decks, DR-2, DR-4, DR-6) | typ 14.2, slow 12.5, slow_cold 14.6, fast 15.0, fast_hot 12.8 | 11.6, 10.1, 12.0, 13.1, 10.9 |
| `bands`, one corner (with the port step, the temperature and pushing passes) | typ 8.3, slow 6.9, slow_cold 8.1, fast 9.2, fast_hot 7.8 | 6.5, 5.5, 6.5, 7.4, 5.9 |
| `logic` (22 cocotb tests, Icarus) | 9.9 | 8.9 |

A second `.ci/run` on a clean clone at 4968fa0 (docs, pending reasons, comments and test_rtl's
no-skip changed; `make sim` on another clone beside it): 53.4 minutes, 302.5 CPU-minutes, exit 0,
SIGNOFF OPEN.

The loop bench's closed-loop run was cut from 3.5 to 2.0 µs of simulated time (settling 1.5 to
1.2 µs, the static-phase window and the step record 50 to 20 cycles each; docs/review.md, RV-11,
for the evidence that no figure moved beyond its tolerance), but this stage's cells cost more a
nanosecond (the larger ring_ctrl), so the bench takes 35 to 42 minutes a corner, about what it
took before. The whole run missed the issue's 45 minutes and the aim of 200 CPU-minutes
(`ci.time` in `signoff/pending`): the loop benches are 194 of the 310 CPU-minutes, and each one
fits the model again (10 to 13 CPU-minutes) since benches share no results. The bench's `minutes`
in `signoff/majclk.toml` (loop 90, model 25, bands 20, logic 30) leave room for a slower machine;
on 2 cores the run's 310 CPU-minutes would take about 155 minutes, over CI's 120, so the cut is
still owed. By hand on this stage's cells: `startup` at slow 72.9 and slow_cold 76.1 minutes
(39.3 and 42.5 CPU-minutes) at low priority beside the CI run; `port` about 1.5 minutes a corner.
