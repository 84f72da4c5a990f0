# majclk

majclk is a clock PLL for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump loop that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock. Its oscillator
is a three-stage differential ring with replica-biased symmetric loads and a 4-bit V/R tail band
bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices, resistors
(rppd) and MIM capacitors (cap_cmim).

This is the fourth stage of the IP: the ring core drawn, extracted and back in the loop, and the
jitter estimate. `layout/ring_core.py` draws the ring core (three stages, the replica and its
amplifier, the swing reference, six matched MIM loads and the amplifier's MIM) with the kit's
PCells; signoff's KLayout DRC, Magic extraction and netgen LVS pass on it, and every bench that
simulates ring_core now reads its extraction. The bands were re-centred on it (DR-8) and the loop
model refitted at every corner. The jitter bench estimates the PLL's random jitter from the ring
analysis on the drawn ring, and misses its limit six times over (the replica path's noise, below).
Before it: the oscillator's second cut, the calibration logic in SystemVerilog (`rtl/`), the loop
model in Python (`model/`), cocotb closing the logic's loops around the model (`tb/`), and the band,
model and loop benches at all five corners. The logic's flow, the spur and duty benches, the
bring-up code and the datasheet come next; `signoff/pending` lists every row and part that is not
met or not built yet.

![ring core layout](docs/ring_core_layout.png)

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

The table below is still the previous stage's (schematic ring with wire loads). This stage's `.ci/run` on a
clean clone at a1e8987 had not ended when this was written (15:20 UTC, 30 minutes in: ring_core SIGNOFF PASS,
`make test` 84 passed and 2 listed misses, bands met at all five corners on the drawn ring); its table replaces
this one when it has. The drawn ring's own figures are in docs/review.md ("Review of the drawn ring").

From `signoff run signoff/majclk.toml` inside `.ci/run` on a clean clone of this stage at 7e543b6
(2026-12-23, 08:07 to 08:41, 34.5 minutes, exit 0; signoff's `spec/table.md`, verdict **SIGNOFF
OPEN**; a last `.ci/run` on a clean clone at 205f4b0, after a review change to the loop bench's
argument list and a comment, read the same table: 30.2 minutes, 195.3 CPU-minutes, exit 0). "Where" is the corner of the worst figure; every figure is a transistor schematic with
wire-load capacitors, or the model fitted to them, not yet an extraction. The bandwidth and phase
margin rows include the oscillator's control-port response as measured at each corner (the model
fit's port step, (1 − a·sτ)/(1 + sτ), in the sampled loop).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 536.86 | MHz | fast_hot | 315.25 | 536.86 | met on the schematic |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 1447.6 | MHz | slow | 1447.6 | 2460.3 | met on the schematic |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 62.302 | % | slow_cold | 62.302 | 69.152 | met on the schematic |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 | 1.8708 | MHz | slow_cold | 1.8708 | 2.1176 | met on the schematic |
| phase margin after trim, every N from 12 to 19 | at least 55 | 65.993 | deg | slow_cold | 65.993 | 69.711 | met on the schematic |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 | 31.98 | us | slow_cold | 30.7 | 31.98 | met on the schematic |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch limit | at most 7 |  | ps |  |  |  | not measured (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 |  | dB |  |  |  | not measured (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 |  | dBc |  |  |  | not measured |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 | 28.361 | ps | fast_hot | 0.76587 | 28.361 | met on the schematic |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 | 13.884 | % | slow | 5.9911 | 13.884 | met on the schematic |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 5.6136 | mW | typ | 5.6136 | 5.6136 | met on the schematic |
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
| typ | 3, 11 | 0.8 (halves −0.7, −0.8) | −11.5 | 9.2 | 41.4 | 20.7, 19.1 |
| slow | 5, 22 | 10.7 (10.7, 10.6) | −2.4 | **13.9** | 41.2 | 19.2, 15.4 |
| slow_cold | 4, 6 | 5.7 (6.1, 5.4) | −2.0 | 11.4 | 34.2 | 19.4, 15.8 |
| fast | 2, 5 | 23.3 (23.2, 23.5) | 22.0 | 10.0 | 57.2 | 18.9, 17.3 |
| fast_hot | 1, 20 | 28.4 (−27.8, −28.9) | −39.5 | 6.0 | 46.2 | 16.4, 15.7 |

Limits: static phase 100 ps, step 20%, power 20 mW (5.61 mW at typ). step_agreement is met at
every corner: the control port reaches half its step in 2.3 to 3.8 ns, and the model carries what
is left of it. The loop bench now reads the committed fit (model/fits/CORNER.json), which the model
bench of the same run holds to its own fresh fit (`fit_file_differences = 0` at every corner), and
its start moves vint by the proportional port's offset, so it settles 0.6 µs instead of 1.2.

The oscillator in the same run (bands bench, the band nearest 800 MHz):

| corner | port t50 (ns) | wrong way | τ (ns), a | lag at 2 MHz | drift −40..125 C, share of span | pushing (MHz/mV) |
|---|---|---|---|---|---|---|
| typ | 2.93 | 0 | 2.27, 0.49 | 2.43° | 2.0% | 0.204 |
| slow | 3.81 | 0 | 2.79, 0.54 | 3.09° | 19.1% | 0.247 |
| slow_cold | 3.18 | 0 | 2.77, 0.32 | 2.63° | 3.9% | 0.122 |
| fast | 2.33 | 0 | 2.25, 0.16 | 1.88° | 0.4% | 0.207 |
| fast_hot | 3.01 | 0 | 2.42, 0.34 | 2.34° | 0.7% | 0.236 |

Limits (RV-7, RV-9): 5 ns, 5°, 25% of the span. The model at every corner (the same run):
bandwidth 1.87 to 2.12 MHz, phase margin 66.0 to 69.7°, lock 30.7 to 32.0 µs, trim codes 2 to 27,
for every N from 12 to 19, with K0 = 217 (still named by `tools/regmap.py --k0-scan` on this
stage's regenerated fits); the trim's k error within 3.16% over 32 window phases (DR-4); the
temperature ramp (DR-6) stays locked at every corner and N; DR-2 locks every case within 40 µs at
every corner, with no false unreachable. The continuous-time check at N = 16 reads 2.17 to 2.34
MHz and 61.7 to 63.8° (its e^(−sT/2) also delays the integral path, which the sampled loop does
not). The band plan (`docs/tuning_typ.png`, `tuning_slow.png`, `tuning_fast.png`, from this run):
band 0's low edge 315 to 537 MHz, band 15's high edge 1448 to 2460 MHz, overlap at least 62.3%.
The lock transient from enable, from the time model at typ (`docs/lock_enable.png`, on the
regenerated typ fit). Design-review runs and their figures: `docs/review.md`.

By hand on this stage's final cells (not in CI): DR-3's startup bench reads the first band-search
count −0.46 (slow) and +0.34 (slow_cold) against the settled count (limit ±1; −5.22 and −7.55
before ring_ctrl's reference became four cells); blk_ctrl_noise reads 2.01e−15 /Hz at 1 MHz at
slow's lock point.

Open, each on `signoff/pending` with its reason:
- **RV-8.noise**: ring_ctrl's relative tail-current noise at slow is 2.01e−15 /Hz at 1 MHz
  against 8e−16 (33× over before this stage, 2.5× now; two attempts in
  docs/attempts/ring_ctrl_noise.md: what is left is mostly white noise of the fine path).
- **DR-3.fast_hot**: +1.10 counts at fast_hot in a scratch deck (the bank's gate leakage across
  the filter resistor); slow and slow_cold are met.
- **DR-7**: the ring reaches 2460 MHz at fast, above the divider sweep's grid; not rerun.
- the rows whose benches come in later issues (jitter, spur, duty, sideband, flow, bring-up).

## Set-up and use

On a fresh machine of this project's kind (ngspice, Icarus, Verilator, Yosys, Magic, Netgen,
KLayout, the IHP kit under `$PDK_ROOT`, the kit's KLayout Python as `$PYTHON_EXE`, and signoff on
the PATH), two commands do all the set-up and the work:

    make sim      # the main job: the model's calibration, then the transistor loop at typ, 800 MHz
    make test     # installs the Python packages the project imports, then runs the project's tests

Both run `make deps` first (pytest, cocotb, numpy, matplotlib from PyPI) and `make layout` (gdstk
from PyPI into `$PYTHON_EXE`, then `layout/ring_core.py` writes `build/layout/ring_core.gds`, which
is never committed). `make sim` prints the
loop bench's figures and the state of each row it judges (static_phase, step_agreement, power at
typ); it exits non-zero while one of them is open. Tried on a clean clone of this stage at 7e543b6
with an empty HOME on 2026-12-23 (alone but for three by-hand div_sweep runs): `make sim` took 15.5
minutes, exited 0 and printed the CI run's typ figures (static phase 0.765875 ps, step error
9.15147%, 5.61357 mW); it reads the committed typ fit instead of fitting.
`make test` is what `.ci/run` runs (75 passed, 2 listed misses, in the last CI run of this stage).

Other commands: `make sim BENCH=model CORNER=slow` (any bench, any corner), `make signoff` (the
whole sign-off run: `signoff run signoff/ring_core.toml`, the drawn ring alone, then
`signoff run signoff/majclk.toml`), `make layout`, `make behav` (the behavioural reference loop),
`make dr8` (DR-8: the ring bench on the schematic and the drawn ring, and the bands' iunit window,
at five corners), `make plots` (the PNGs in docs/), `python3 benches/logic.py [TEST ...]` (the
cocotb bench, or some of its tests), `python3 tools/regmap.py` (the register table's generated
files; `--k0-scan` chooses K0 from the five fits). Benches run by hand, which no row reads: `port` (RV-7), `blk_ctrl_noise` (RV-8), `startup` (DR-3), `div_sweep` (RV-3, DR-7),
`acquire`, `python3 tools/plot_phase_noise.py RUN_FOLDER` (docs/phase_noise_slow.png from a jitter
run's phase_noise.csv), `modelfit` (writes `model/fits/CORNER.json`, the cocotb bench's per-corner
parameters) and the `blk_*` block benches, each with `signoff sim signoff/majclk.toml BENCH
--corner C`.

**signoff** is the project's sign-off tool and the project needs it on the PATH: `signoff run
signoff/ring_core.toml` judges the drawn ring core alone (DRC, LVS, extraction and its row), and `signoff run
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
| `benches/` | `bands.py`, `model.py` (bench `model`, and with `--loop` bench `loop`, which goes on to `loop.py`'s transistor deck), `logic.py` (the cocotb bench), `port.py` (the control-port step and its fit, bench `port`, also called by `bands` and the model fit), `startup.py`, `div_sweep.py`, `acquire.py`, `ring.py` (the drawn ring alone, bench `ring` of ring_core.toml), `jitter.py` (the jitter estimate) with `ringnoise.py` (the ring's own phase noise) and `sideband.py` (the sideband reader; `sideband_bench.py` its test on tests/cases/sideband_carriers.json), `spice.py` (the shared deck runner), `runtime.py` (each bench's wall and CPU time), `behav_loop.sp`, `blk_*.sp` (one block bench a block) |
| `layout/` | `ring_core.py` (the drawn ring core: gdstk and the kit's PCells), `plot_layout.py` (docs/ring_core_layout.png) |
| `signoff/` | `majclk.toml` (cells, benches, faults), `ring_core.toml` (the drawn ring core alone), the locked `majclk.limits.toml` and `ring_core.limits.toml`, `pending` |
| `tests/` | the project's tests: ports, the behavioural loop, the loop script, block budgets, the model, the RTL (lint, synthesis, generated files), a short cocotb run; `faults/` the planted faults |
| `docs/` | `blocks.md` (ports, levels, targets), `calibration.md` (the contract of the logic and the model), `review.md` (the review table), `failures.md`, `attempts/` (the recorded attempts at each unmet row or budget); the PNG plots, generated by `tools/plots.py` (`make plots`) from the runs its docstring names |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine, in the `.ci/run` of this stage on a clean clone at
7e543b6 (08:07 to 08:41). Beside it, by hand and at low priority: two `startup` runs (slow until
about 08:26, slow_cold until about 08:35). Each bench prints its own wall and CPU time
(`wall_minutes`, `cpu_minutes`: benches/runtime.py; CPU is the script's and its ngspice
children's), and `.ci/run` lists them and its own CPU time (the shell's `times`):

| what | wall time (minutes) | CPU time (minutes) |
|---|---|---|
| the whole `.ci/run` | 34.5 | 193.1 (user + system of everything it ran) |
| `make test` (75 tests and 2 listed misses; the block benches at typ, the model, the RTL, a short cocotb run) | 24.2, beside the sign-off run | not split out (its tests take 24.1 minutes, one at a time) |
| `signoff run` (bands, model, loop at five corners, logic, three planted faults) | 34.5 | in the whole |
| `loop`, one corner, all five in parallel (the committed fit, three start passes and two probes, 1.4 µs of closed loop; the 80 ns power deck beside it at typ) | typ 20.7, slow 19.2, slow_cold 19.4, fast 18.9, fast_hot 16.4 | typ 19.1, slow 15.4, slow_cold 15.8, fast 17.3, fast_hot 15.7 |
| `model`, one corner (the fit with its port and release decks, compared with the committed fit; DR-2, DR-4, DR-6) | typ 17.2, slow 15.5, slow_cold 18.5, fast 17.2, fast_hot 15.4 | 10.9, 10.0, 11.6, 11.8, 10.4 |
| `bands`, one corner (with the port step, the temperature and pushing passes) | typ 8.9, slow 8.0, slow_cold 9.8, fast 10.5, fast_hot 8.8 | 6.2, 5.4, 6.3, 7.0, 5.9 |
| `logic` (22 cocotb tests, Icarus) | 9.2 | 8.1 |

Against issue 13's 45 minutes and its aim of 200 CPU-minutes: both met in this run (the stage's
first CI run took 55.1 minutes and 309.6 CPU-minutes). Two changes did it (docs/attempts/ci_time.md,
attempt 2; docs/review.md, RV-11): the loop bench no longer fits the model again (it reads the
committed fit, which the model bench compares with its own fresh fit in the same run; 10 to 13
CPU-minutes a corner saved), and its start moves vint by Kvp/Kvi times the proportional port's
offset at lock, so the closed loop settles 0.6 µs instead of 1.2 (2.0 → 1.4 µs of simulated
time). On a 2-core machine the run's 193 CPU-minutes would take about 97 minutes if the two cores
stayed busy (an estimate: not run on such a machine), within CI's 120. The benches' `minutes` in
`signoff/majclk.toml` (loop 90, model 25, bands 20, logic 30) leave room for a slower machine.
By hand on this stage's final cells: `startup` at slow 55.7 and slow_cold 57.9 minutes (34.3 and
36.5 CPU-minutes) at low priority; `port` about 1.5 minutes a corner; `modelfit` 10 to 15 minutes
a corner.

The last `.ci/run` of this stage, on a clean clone at 205f4b0 with nothing beside it: 30.2 minutes
and 195.3 CPU-minutes, exit 0, the same results table; the loop bench 16.1 to 18.4 minutes a
corner (15.6 to 19.8 CPU-minutes), the model bench 11.6 to 14.1, bands 6.0 to 7.8, logic 9.0,
`make test` 18.5.
