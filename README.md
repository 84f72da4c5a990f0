# majclk

majclk is a clock PLL for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump loop that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock. Its oscillator
is a three-stage differential ring with replica-biased symmetric loads and a 4-bit V/R tail band
bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices, resistors
(rppd) and MIM capacitors (cap_cmim).

This is the fifth stage of the IP, in which every part of the specification is built: the logic
through Yosys and OpenROAD on sg13g2_stdcell (`flow/`, bench `flow`, and DR-5's cocotb tests on the
routed netlist), the reference-spur and duty benches, the C bring-up code (`sw/`) against the loop
model behind its register bus, and the datasheet (`docs/datasheet.md`). Before it: the ring core
drawn with the kit's PCells (`layout/ring_core.py`; signoff's KLayout DRC, Magic extraction and
netgen LVS pass on it, and every bench that simulates ring_core reads its extraction), the jitter
estimate on the drawn ring, the oscillator's second cut, the calibration logic in SystemVerilog
(`rtl/`), the loop model in Python (`model/`), cocotb closing the logic's loops around the model
(`tb/`), and the band, model and loop benches at all five corners. The jitter estimate misses its
limit six times over (the replica path's noise; one attempt recorded); `signoff/pending` lists
every row and finding that is not met.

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

From `signoff run signoff/majclk.toml` inside `.ci/run` on a clean clone at 4c185e2 with an empty
HOME (2026-12-23, 19:26 to 20:52, 85.6 minutes, 471.8 CPU-minutes, exit 0; signoff's `spec/table.md`,
verdict **SIGNOFF OPEN**: the one row that fails, jitter, is on `signoff/pending`; all nine planted
faults caught). In the same run `signoff run signoff/ring_core.toml` read **SIGNOFF PASS** (KLayout
DRC, netgen LVS of 62 devices and 11 ports, Magic's capacitance extraction, the ring row, and the
planted LVS fault caught). ring_core is the drawn block: every bench that simulates it reads its
extraction; the other blocks are transistor schematics. "Where" is the corner of the worst figure.
The datasheet's tables (docs/datasheet.md) come from the same run (tools/datasheet.py).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 405.83 | MHz | fast_hot | 217.59 | 405.83 | met |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 1260.2 | MHz | slow | 1260.2 | 2123.7 | met |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 64.132 | % | slow_cold | 64.132 | 70.556 | met |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 | 2.1303 | MHz | fast | 1.9193 | 2.1303 | met |
| phase margin after trim, every N from 12 to 19 | at least 55 | 65.701 | deg | slow_cold | 65.701 | 68.659 | met |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 | 30.7 | us | typ | 30.7 | 30.7 | met |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 | 60.815 | ps | slow | 60.815 | 60.815 | **missed** (pending) |
| integrated random jitter, stretch limit | at most 7 | 60.815 | ps | slow | 60.815 | 60.815 | missed (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 | -126.03 | dB | typ | -126.03 | -126.03 | missed (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 | -61.892 | dBc | slow | -61.892 | -61.892 | met |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 | 28.778 | ps | slow | 2.5099 | 28.778 | met |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 | 17.878 | % | slow | 6.8934 | 17.878 | met |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 5.1834 | mW | typ | 5.1834 | 5.1834 | met |
| output duty cycle at 950 MHz into the serializer load, mean +/- 3 sigma, no correction | at least 45, at most 55 | 51.742 | % | slow, 3sigma of 50 samples | 50.175 | 51.742 | met |
| sideband reading error on phase-modulated carriers of known index | at most 0.1 | 0.0181 | dB | typ | 0.0181 | 0.0181 | met |
| failed cocotb tests of the logic against the loop model | at most 0 | 0 |  | typ | 0 | 0 | met |
| cocotb tests run: sequencer, band search, trim, lock detection, registers | at least 5 | 22 |  | typ | 22 | 22 | met |
| worst setup slack of the routed logic | at least 0 | 0.2769 | ns | typ | 0.2769 | 0.2769 | met |
| worst hold slack of the routed logic | at least 0 | 0.0686 | ns | typ | 0.0686 | 0.0686 | met |
| DRC, antenna, routing and slew, capacitance or fanout violations of the routed logic | at most 0 | 0 |  | typ | 0 | 0 | met |
| layout-versus-schematic mismatches of the routed logic | at most 0 | 0 |  | typ | 0 | 0 | met |
| bring-up cases whose verdict is wrong, an unreachable band among them | at most 0 | 0 |  | typ | 0 | 0 | met |

The loop bench at each corner in the CI run at 1b9ca24 (issue 7's; the cells are the same, and the
4c185e2 run read the same row figures; the calibration's band and trim code from the model at N = 16,
K0 = 217; the reference through a kit buffer, RV-11):

| corner | band, trim code | static phase, fb − ref (ps; halves) | up − dn (ps) | step error (% of 0.5 ns) | step overshoot (ps) | bench minutes (wall, CPU) |
|---|---|---|---|---|---|---|
| typ | 7, 10 | 2.5 (−2.4, −2.6) | 14.2 | 8.6 | 41.7 | 26.3, 26.6 |
| slow | 10, 22 | 28.8 (28.8, 28.8) | 22.7 | **17.9** | 48.1 | 23.9, 22.8 |
| slow_cold | 9, 7 | 11.9 (12.2, 11.6) | 8.1 | 15.2 | 42.3 | 23.9, 23.8 |
| fast | 5, 4 | 14.2 (14.4, 14.0) | 9.5 | 10.1 | 55.7 | 26.0, 26.1 |
| fast_hot | 4, 18 | 19.4 (−19.0, −19.9) | 29.4 | 6.9 | 45.0 | 23.2, 23.6 |

Limits: static phase 100 ps, step 20 %, power 20 mW (5.18 mW at typ). The step error at slow,
17.9 %, is the nearest to its limit; it was 13.9 % on the schematic ring of the previous stage.

The oscillator in the 1b9ca24 run (bands bench on the drawn ring, the band nearest 800 MHz):

| corner | band | port t50 (ns) | wrong way | τ (ns), a | lag at 2 MHz | drift −40..125 C, share of span | pushing (MHz/mV) | Kvi/f spread over bands |
|---|---|---|---|---|---|---|---|---|
| typ | 7 | 3.14 | 0 | 2.25, 0.67 | 2.70° | 2.1 % | 0.185 | 90 % |
| slow | 10 | 4.27 | 0 | 3.91, 0.22 | 3.42° | **28.5 %** | 0.256 | 90 % |
| slow_cold | 9 | 3.46 | 0 | 2.97, 0.33 | 2.84° | 10.2 % | 0.173 | 122 % |
| fast | 4 | 2.58 | 0 | 2.05, 0.42 | 2.09° | 8.6 % | 0.190 | 92 % |
| fast_hot | 5 | 3.17 | 0 | 2.47, 0.45 | 2.58° | 3.4 % | 0.222 | 47 % |

Limits (RV-7, RV-9): 5 ns, 5°, 25 % of the span: slow's drift, 28.5 %, is over RV-9's 25 %
(docs/review.md; the model's DR-6 ramp still holds lock at slow with vint 92 mV inside compliance).
The model at every corner (the same run): bandwidth 1.92 to 2.13 MHz, phase margin 65.7 to 68.7°,
lock 30.7 µs, trim codes 2 to 27, for every N from 12 to 19, with K0 = 217; the fit equal to the
committed fit at every corner (`fit_file_differences = 0`); the trim's k error within 3.45 % over
32 window phases (DR-4); the temperature ramp (DR-6) stays locked at every corner and N; DR-2
locks every case within 40 µs at every corner (1202 to 1685 cases a corner), with no false
unreachable. The continuous-time check at N = 16 reads 2.20 to 2.33 MHz and 62.1 to 63.8°. The
band plan (`docs/tuning_typ.png`, `tuning_slow.png`, `tuning_fast.png`, from this run's bands
bench): band 0's low edge 218 to 406 MHz, band 15's high edge 1260 to 2124 MHz, overlap at least
64.1 %. The lock transient from enable (`docs/lock_enable.png`, the time model on the committed
typ fit).

The jitter estimate in the 1b9ca24 run, equal in the 4c185e2 run (at slow, N = 16, 800 MHz; an estimate, with an assumed
crystal: docs/datasheet.md, section 6): **rj 60.8 ps** against 10 ps; by source: the ring's replica
path 57.8 ps, the stages' thermal noise 12.3, the tail path 12.2, the ring's low-frequency part 6.9,
the pumps 3.0, PFD and divider 0.3, the reference 0.2 ps; L(1 MHz) −77.6 dBc/Hz in the loop and
−74.8 dBc/Hz free-running; the impulse-sensitivity cross-check within 0.24 dB of the noise-shaping
estimate. At typ the ring's figure of merit is −126.0 dB (stretch −140). `docs/phase_noise_slow.png`
is this run's phase noise by source.

Open, each on `signoff/pending` with its reason:
- **jitter**: the replica path (the swing reference's resistors and the replica amplifier, on
  vbp); no attempt at the row recorded yet.
- **RV-9.slow**: at slow the band nearest 800 MHz drifts 28.5 % of its span over temperature
  against 25 % (the model's DR-6 ramp still holds lock there).
- **RV-8.noise**: ring_ctrl's relative tail-current noise at slow, 2.01e−15 /Hz at 1 MHz against
  8e−16 (two attempts in docs/attempts/ring_ctrl_noise.md).
- **DR-3.fast_hot**, **DR-7**, **RV-1.spread**, the pump budgets and cp_int's preset offset, as
  listed there.
- **ci.time**: `.ci/run` took 85.6 minutes at 4c185e2 (53.8 at 1b9ca24) against the 45 it is held to,
  within the 100 the issues allow (docs/attempts/ci_time.md).
- **DR-5.gatelevel**: 20 of 22 cocotb tests pass on the routed netlist; the two fast DR-2 cases are listed misses.

Issue 8's parts in the 4c185e2 run: the flow (setup slack 0.277 ns at slow, hold 0.069 ns at fast, 0 violations, LVS match; 12.6 minutes), the spur −61.9 dBc at slow (N = 16), the duty 50.18 to 51.74 % (mean ± 3σ of 50 samples at slow), the bring-up code's 33 cases with 0 failures.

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
typ); it exits non-zero while one of them is open. Tried on a clean clone of this stage at 1b9ca24 with an empty HOME on 2026-12-23 (18:11 to 18:34, with helpers' runs at nice 19 beside it): `make sim` took 22.9 minutes, exited 0 and printed the CI run's typ figures (static phase 2.50991 ps, step error 8.59831 %, 5.18336 mW); it reads the committed typ fit instead of fitting.
`make test` is what `.ci/run` runs (84 passed, 2 listed misses, in the last CI run of this stage).

Other commands: `make sim BENCH=model CORNER=slow` (any bench, any corner), `make signoff` (the
whole sign-off run: `signoff run signoff/ring_core.toml`, the drawn ring alone, then
`signoff run signoff/majclk.toml`), `make layout`, `make behav` (the behavioural reference loop),
`make dr8` (DR-8: the ring bench on the schematic and the drawn ring, and the bands' iunit window,
at five corners), `make plots` (the PNGs in docs/), `python3 benches/logic.py [TEST ...]` (the
cocotb bench, or some of its tests), `python3 tools/datasheet.py RUN_ROOT "RUN NAME"` (the datasheet's row and power tables from a CI run's checkout), `python3 tools/regmap.py` (the register table's generated `--k0-scan` chooses K0 from the five fits). Benches run by hand, which no row reads: `port` (RV-7), `blk_ctrl_noise` (RV-8), `startup` (DR-3), `div_sweep` (RV-3, DR-7),
`acquire`, `python3 tools/plot_phase_noise.py RUN_FOLDER` (docs/phase_noise_slow.png from a jitter
run's phase_noise.csv), `modelfit` (writes `model/fits/CORNER.json`, the cocotb bench's per-corner
parameters) and the `blk_*` block benches (`blk_ring_gain` and `blk_d2s_range` hold the block
passes no budget reads, split off `blk_ring` and `blk_d2s` so that `make test` runs only what its
budgets read), each with `signoff sim signoff/majclk.toml BENCH --corner C`;
`python3 benches/flow.py --through floorplan` (synthesis and floorplan only, then the setup slack
with ideal clocks: a minute's look at whether the constraints close; the planted fault
flow_ref_period's command).

**signoff** is the project's sign-off tool and the project needs it on the PATH: `signoff run
signoff/ring_core.toml` judges the drawn ring core alone (DRC, LVS, extraction and its row), and `signoff run
signoff/majclk.toml` judges every row of the specification at every corner, plants the listed
faults, and compares the locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. This stage ends SIGNOFF OPEN: everything that fails is on `signoff/pending`.

**Release.** `signoff run signoff/majclk.toml --release` was run once, on a clean clone at 1467479 (2026-12-23, 18:41 to 19:40, 58.9 minutes; that commit had the bring-up and duty benches but not yet the flow and spur benches). Its verdict: **SIGNOFF FAIL**, 14 of 20 rows passed; what stood open: `jitter` (60.8 ps at slow against 10 ps, the one row measured and missed), and `ref_spur`, `flow_setup`, `flow_hold`, `flow_violations`, `flow_lvs` (their benches were configured in the next commit, 4c185e2, whose CI run meets them: "Results" above). The duty row read mean ± 3σ 50.18 to 51.74 % over 50 samples at slow and the bring-up row 0 failures in that run; the five planted faults were all caught. Of signoff's rows, the jitter row is the one that the design itself misses; the project's own open findings (RV-9.slow, RV-8.noise, DR-3.fast_hot, DR-5.gatelevel and the rest) are on `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: bias, pfd, cp_int, cp_prop, ring_ctrl, ring_core, d2s, presc45, divctl; `pll.spice` instantiates them with the serializer load |
| `rtl/` | `majclk_ctrl` (top) with `seq`, `band_search`, `gain_trim`, `lock_detect`, `gray_count`, `ref_watchdog`, `regs`; `majclk_regs_pkg.sv` is generated by `tools/regmap.py` |
| `model/` | `params` (one corner's fit), `regbus` (majclk_ctrl's registers and sequence as the model, behind the bus the bring-up code talks to), `fit` (the block benches that fit it), `zloop` (the sampled loop and its continuous-time check), `calib` (the calibration arithmetic, once), `timemodel` (the analog side cycle by cycle), `seq` (the sequencer); `regmap.py` and `fits/` are generated |
| `tb/` | the cocotb bench: `tb_top.sv` (clock generators), `harness.py` (the time model in the loop), `test_majclk.py`; `*_gl.*` their gate-level copies for the routed netlist |
| `flow/` | the logic's OpenROAD-flow-scripts configuration (`config.mk`), constraints (`constraint.sdc`), `Makefile` (`make -C flow WORK=dir`), report and LVS-reading scripts |
| `sw/` | the C bring-up code (`bringup.c`, `bringup.h`), its register header `majclk_regs.h` (generated by `tools/regmap.py --c`), `Makefile` (a shared library for ctypes, g++) |
| `benches/` | `bands.py`, `model.py` (bench `model`, and with `--loop` bench `loop`, which goes on to `loop.py`'s transistor deck), `logic.py` (the cocotb bench), `port.py` (the control-port step and its fit, bench `port`, also called by `bands` and the model fit), `startup.py`, `div_sweep.py`, `acquire.py`, `ring.py` (the drawn ring alone, bench `ring` of ring_core.toml), `jitter.py` (the jitter estimate) with `ringnoise.py` (the ring's own phase noise) and `sideband.py` (the sideband reader; `sideband_bench.py` its test on tests/cases/sideband_carriers.json), `spur.py` (the reference spur), `duty.py` (the duty cycle under mismatch), `bringup.py` (the bring-up code against the model), `flow.py` (the logic's flow and its checks), `logic_gl.py` (the cocotb tests at gate level), `spice.py` (the shared deck runner), `runtime.py` (each bench's wall and CPU time), `behav_loop.sp`, `blk_*.sp` (one block bench a block) |
| `layout/` | `ring_core.py` (the drawn ring core: gdstk and the kit's PCells), `plot_layout.py` (docs/ring_core_layout.png) |
| `signoff/` | `majclk.toml` (cells, benches, faults), `ring_core.toml` (the drawn ring core alone), the locked `majclk.limits.toml` and `ring_core.limits.toml`, `pending` |
| `tests/` | the project's tests: ports, the behavioural loop, the loop script, block budgets, the model, the RTL (lint, synthesis, generated files), a short cocotb run; `faults/` the planted faults |
| `docs/` | `blocks.md` (ports, levels, targets), `calibration.md` (the contract of the logic and the model), `review.md` (the review table), `failures.md`, `attempts/` (the recorded attempts at each unmet row or budget); the PNG plots, generated by `tools/plots.py` (`make plots`) from the runs its docstring names |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine, in the `.ci/run` of this stage on a clean clone at
1b9ca24 (2026-12-23, 17:08 to 18:02). Beside it, four helpers' by-hand runs at nice 19 (their
session groups at nice 19 from 17:15; before that they took about a third of the machine). Each
bench prints its own wall and CPU time (`wall_minutes`, `cpu_minutes`: benches/runtime.py; CPU is
the script's and its ngspice children's), and `.ci/run` lists them and its own CPU time (the
shell's `times`):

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
(`ci.time` on signoff/pending; docs/attempts/ci_time.md, attempt 3). The drawn ring costs more a
simulated nanosecond in every bench that runs it, and the jitter bench is new; its injection
records were cut to 250 ns for this run (30 → 19 CPU-minutes a corner). On a 2-core machine the
run's 330 CPU-minutes would take about 165 minutes if the two cores stayed busy (an estimate: not
run on such a machine), over CI's 120. The benches' `minutes` in `signoff/majclk.toml` (loop 90,
model 45, bands 20, jitter 40, logic 30) leave room for a slower machine.

The last `.ci/run`, on a clean clone at 4c185e2 with the machine to itself after its first 14
minutes (a by-hand `--release` run beside it until 19:40): **85.6 minutes** and 471.8 CPU-minutes,
exit 0. Issue 8's benches in it: `flow` 12.6 minutes (22.8 CPU-minutes; its planted fault reruns
it, 18.5 and 34.1), `spur` at slow 23.5 (18.1), `duty` 0.6 to 0.7 minutes a sample over 50 samples,
`bringup` 0.04; `make test` 37.4 beside them. Within the 100 minutes the issue allows, not the 45
the run is held to (`ci.time`).
