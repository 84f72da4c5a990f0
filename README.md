# majclk

majclk is a clock PLL for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump loop that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock. Its oscillator
is a three-stage differential ring with replica-biased symmetric loads and a 4-bit V/R tail band
bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices, resistors
(rppd) and MIM capacitors (cap_cmim).

This is the second stage of the IP: the first cut's repairs from its review (RV-1 to RV-6), the
calibration logic in SystemVerilog (`rtl/`), the loop model in Python (`model/`), cocotb closing
the logic's loops around the model (`tb/`), and the band, model and loop benches at all five
corners. The drawn ring, the jitter estimate, the logic's flow, the spur and duty benches, the
bring-up code and the datasheet come next; `signoff/pending` lists every row and part that is not
met or not built yet.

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

From `signoff run signoff/majclk.toml` inside `.ci/run` on a clean clone of this stage
(2026-12-22, 19:21 to 20:16, 54.7 minutes, exit 0; signoff's `spec/table.md`, verdict **SIGNOFF
OPEN**). "Where" is the corner of the worst figure; every figure is a transistor schematic with
wire-load capacitors, or the model fitted to them, not yet an extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 418.33 | MHz | fast_hot | 222.79 | 418.33 | met on the schematic |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 1183.8 | MHz | slow | 1183.8 | 2005.6 | met on the schematic |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 65.484 | % | slow | 65.484 | 69.439 | met on the schematic |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 | 2.3496 | MHz | fast_hot | 1.9291 | 2.3496 | met on the schematic |
| phase margin after trim, every N from 12 to 19 | at least 55 | 65.309 | deg | slow_cold | 65.309 | 69.808 | met on the schematic |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 | 30.7 | us | typ | 30.7 | 30.7 | met on the schematic |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch limit | at most 7 |  | ps |  |  |  | not measured (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 |  | dB |  |  |  | not measured (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 |  | dBc |  |  |  | not measured |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 | 54.736 | ps | slow_cold | 28.018 | 54.736 | met on the schematic |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 | 29.991 | % | slow_cold | 14.506 | 29.991 | missed on the schematic |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 4.8451 | mW | typ | 4.8451 | 4.8451 | met on the schematic |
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
204):

| corner | band, trim code | static phase, fb − ref (ps) | up − dn (ps) | step error (% of 0.5 ns) | step overshoot (ps) | bench minutes |
|---|---|---|---|---|---|---|
| typ | 6, 11 | 35.2 (halves −34.6, −35.7) | 7.0 | **20.6** | 109.1 | 42.0 |
| slow | 9, 24 | 38.7 (−38.5, −38.8) | 7.3 | **28.1** | 144.2 | 39.2 |
| slow_cold | 7, 6 | 54.7 (−53.7, −55.8) | 6.7 | **30.0** | 149.5 | 41.8 |
| fast | 4, 5 | 28.0 (−28.2, −27.9) | 10.7 | 16.6 | 90.6 | 43.1 |
| fast_hot | 4, 20 | 28.2 (−28.0, −28.4) | 17.1 | 14.5 | 74.4 | 38.3 |

Limits: static phase 100 ps, step 20%, power 20 mW (4.85 mW at typ). The open items, each on
`signoff/pending` with its reason:
- **step_agreement at typ, slow and slow_cold**: the transistor response starts late and
  overshoots more than the model's. Located (docs/attempts/step_agreement.md): the oscillator's
  control port lags about a reference cycle, since ring_core's replica loop must move vbp before a
  tail-current change shows as frequency, and its first response goes the wrong way. The model
  has no such lag; the slow_cold record matches the model with 40 ns of added delay within 4.5%.
- **model.vco_lag**: for the same reason the model's bandwidth and phase-margin figures, met on
  signoff's rows, are optimistic: 40 ns of loop delay costs about 20° at slow_cold's fc, a phase
  margin near 45 to 49° there against 55 (an estimate from the step record's fit, not a bench
  figure).
- **DR-6 at slow**: the time model's temperature ramp loses lock at N = 17 and 19; DR-3 at
  slow_cold: the first search count is 5.5 edges short of the settled one (docs/review.md).
- **RV-6.time**: the loop bench took 38.3 to 43.1 minutes a corner against 40 (below).
- the rows whose benches come in later issues (jitter, spur, duty, sideband, flow, bring-up).

The model at every corner (the same run): bandwidth 1.93 to 2.35 MHz, phase margin 65.3 to 69.8°,
lock 30.7 µs, for every N from 12 to 19, with K0 = 204; the trim's k error within 3.03% over 32
window phases (DR-4). The continuous-time check at typ, N = 16, reads 2.37 MHz and 64.7° against
the sampled loop's 2.15 MHz and 69.2° (the continuous loop's e^(−sT/2) also delays the integral
path, which the sampled loop does not); neither has the oscillator's control-port lag above. The
band plan (`docs/tuning_typ.png`, `tuning_slow.png`, `tuning_fast.png`): band 0's low edge 223 to
418 MHz, band 15's high edge 1184 to 2006 MHz, overlap at least 65.5%. The lock transient from
enable, from the time model at typ (`docs/lock_enable.png`). Design-review runs and their figures:
`docs/review.md`.

## Set-up and use

On a fresh machine of this project's kind (ngspice, Icarus, Verilator, Yosys, the IHP kit under
`$PDK_ROOT` and signoff on the PATH), two commands do all the set-up and the work:

    make sim      # the main job: the model's calibration, then the transistor loop at typ, 800 MHz
    make test     # installs the Python packages the project imports, then runs the project's tests

Both run `make deps` first (pytest, cocotb, numpy, matplotlib from PyPI). `make sim` prints the
loop bench's figures and the state of each row it judges (static_phase, step_agreement, power at
typ); it exits non-zero while one of them is open. Tried on a clean clone of this stage with an
empty HOME on 2026-12-22 (after the CI run, the machine otherwise idle): `make sim` took 43.8
minutes and printed the CI run's typ figures (35.1712 ps, 20.5922%, 4.84508 mW); make exits 2
because step_agreement is missed at typ. `make test` is what `.ci/run` runs (65 passed, 2 listed
misses).

Other commands: `make sim BENCH=model CORNER=slow` (any bench, any corner), `make signoff` (the
whole sign-off run), `make behav` (the behavioural reference loop), `make dr8` (the DR-8
sensitivity run), `make plots` (the PNGs in docs/), `python3 benches/logic.py [TEST ...]` (the
cocotb bench, or some of its tests), `python3 tools/regmap.py` (the register table's generated
files). Benches run by hand, which no row reads: `startup` (DR-3), `div_sweep` (RV-3, DR-7),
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
| `benches/` | `bands.py`, `model.py` (bench `model`, and with `--loop` bench `loop`, which goes on to `loop.py`'s transistor deck), `logic.py` (the cocotb bench), `startup.py`, `div_sweep.py`, `acquire.py`, `spice.py` (the shared deck runner), `behav_loop.sp`, `blk_*.sp` (one block bench a block) |
| `signoff/` | `majclk.toml` (cells, benches, faults), the locked `majclk.limits.toml` and `ring_core.limits.toml`, `pending` |
| `tests/` | the project's tests: ports, the behavioural loop, the loop script, block budgets, the model, the RTL (lint, synthesis, generated files), a short cocotb run; `faults/` the planted faults |
| `docs/` | `blocks.md` (ports, levels, targets), `calibration.md` (the contract of the logic and the model), `review.md` (the review table), `failures.md`; the PNG plots, generated by `tools/plots.py` (`make plots`) from the runs its docstring names |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine, in the `.ci/run` of this stage on a clean clone
(RV-6, DR-9); by-hand runs at low priority (a start-up run, a divider sweep and seven short
oscillator decks) shared the machine for its first hour:

| what | wall time |
|---|---|
| the whole `.ci/run` | 54.7 minutes (3281 s) |
| `make test` (67 tests; the block benches at typ, the model, the RTL, a short cocotb run) | 18.8 minutes, beside the sign-off run |
| `loop`, one corner, all five in parallel (model fit about 9 minutes, three start passes, 3.5 µs of closed loop, the 200 ns power deck beside it at typ) | typ 42.0, slow 39.2, slow_cold 41.8, fast 43.1, fast_hot 38.3 minutes (the closed-loop part 29.8 to 33.2) |
| `model`, one corner | 11.1 to 12.6 minutes |
| `bands`, one corner | 5.0 to 6.3 minutes |
| `logic` (22 cocotb tests, Icarus) | 8.9 minutes |

A second `.ci/run` on a clean clone at bf8188f (docs and pending reasons changed only; 56.3
minutes, exit 0, the same signoff table), with nothing else on the machine: loop typ 42.6, slow
39.5, slow_cold 43.0, fast 46.2, fast_hot 41.3 minutes. RV-6's bound of 40 minutes a corner for
the loop bench is missed at most corners, by up to 6.2 minutes (`RV-6.time` in
`signoff/pending`). divctl in hand
TSPC transistors took 303 devices out of the pll deck (388 to 85). The bench's `minutes` in
`signoff/majclk.toml` (loop 90, model 25, bands 20, logic 30) leave room for a slower machine.
By hand on this stage's cells: `div_sweep` 15.7 to 17.6 minutes a corner on its six-frequency
grid, `startup` at slow_cold 56 minutes at low priority.
