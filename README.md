# majclk

majclk is clock IP for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump PLL that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock.

Its oscillator is a three-stage differential ring with replica-biased symmetric loads and a 4-bit
V/R tail band bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices,
resistors (rppd) and MIM capacitors (cap_cmim); the ring core is drawn. Logic in SystemVerilog
searches the band, trims the loop gain and watches lock behind a register block, with C bring-up
code. The datasheet is `docs/datasheet.md`.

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

The run: `.ci/run` on a clean clone at 61d64e6 with an empty HOME, on this project's 8 cores, not
pinned (2026-12-25, 12:38 to 13:22 UTC: 44.7 minutes, 265.8 CPU-minutes, exit 0). A by-hand
startup bench on the whole pll deck (fast_hot, at nice 19) shared the cores with it.
The table is signoff's
`spec/table.md` from its `signoff run signoff/majclk.toml`. Its last row, start_count, is the
project's own bound from the design review (DR-3), not a row of the specification.

The bandwidth and phase-margin rows include the oscillator's measured control-port response and
the pumps' small-signal gain near lock, both measured at each corner and carried in the model's
sampled loop (model/fits, regenerated with them at every corner: docs/calibration.md).

ring_core is simulated from its extraction and the other eight blocks from their schematics, hence
signoff's "on the schematic". "Where" is the corner of the worst figure. The datasheet's tables
per corner come from the same run (`tools/datasheet.py`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 405.41 | MHz | fast_hot | 217.8 | 405.41 | met on the schematic |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 1259.8 | MHz | slow | 1259.8 | 2124.1 | met on the schematic |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 63.909 | % | slow_cold | 63.909 | 70.575 | met on the schematic |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 | 2.19 | MHz | fast_hot | 1.8267 | 2.19 | met on the schematic |
| phase margin after trim, every N from 12 to 19 | at least 55 | 65.601 | deg | slow_cold | 65.601 | 68.618 | met on the schematic |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 | 31.98 | us | slow | 30.7 | 31.98 | met on the schematic |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 | 61.68 | ps | slow | 61.68 | 61.68 | missed on the schematic |
| integrated random jitter, stretch limit | at most 7 | 61.68 | ps | slow | 61.68 | 61.68 | missed on the schematic (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 | -126.03 | dB | typ | -126.03 | -126.03 | missed on the schematic (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 | -69.433 | dBc | slow | -69.433 | -69.433 | met on the schematic |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 | 39.841 | ps | slow_cold | 6.9641 | 39.841 | met on the schematic |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 | 3.4146 | % | fast_hot | 1.3051 | 3.4146 | met on the schematic |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 5.2019 | mW | typ | 5.2019 | 5.2019 | met on the schematic |
| output duty cycle at 950 MHz into the serializer load, mean +/- 3 sigma, no correction | at least 45, at most 55 | 51.755 | % | slow, 3sigma of 50 samples | 50.399 | 51.755 | met on the schematic |
| sideband reading error on phase-modulated carriers of known index | at most 0.1 | 0.0181 | dB | typ | 0.0181 | 0.0181 | met |
| failed cocotb tests of the logic against the loop model | at most 0 | 0 |  | typ | 0 | 0 | met |
| cocotb tests run: sequencer, band search, trim, lock detection, registers | at least 5 | 22 |  | typ | 22 | 22 | met |
| worst setup slack of the routed logic | at least 0 | 0.2769 | ns | typ | 0.2769 | 0.2769 | met |
| worst hold slack of the routed logic | at least 0 | 0.0686 | ns | typ | 0.0686 | 0.0686 | met |
| DRC, antenna, routing and slew, capacitance or fanout violations of the routed logic | at most 0 | 0 |  | typ | 0 | 0 | met |
| layout-versus-schematic mismatches of the routed logic | at most 0 | 0 |  | typ | 0 | 0 | met |
| bring-up cases whose verdict is wrong, an unreachable band among them | at most 0 | 0 |  | typ | 0 | 0 | met |
| design review DR-3: the first band-search window's fb count from power-up against the settled count | at least -1, at most 1 | 0.9616 | counts | fast_hot | -0.13483 | 0.9616 | met on the schematic |

The verdict is signoff's last line. Only **SIGNOFF PASS** is signed off; **SIGNOFF OPEN** means
that every check that failed is on `signoff/pending`, so the run exits 0 but the IP is not signed
off. The run's verdict lines: SIGNOFF PASS ring_core: 6 passed; not applicable: lef, rebuilt, goals; SIGNOFF OPEN majclk (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals (`signoff run
signoff/ring_core.toml`: the drawn ring's DRC, LVS, extraction and its row).

What is open, each with its reason and figure in `signoff/pending`:
- the jitter row, an estimate at slow, most of it the ring's replica path (RV-12, RV-13 and RV-18
  to RV-21: issue 19; attempt 2 in `docs/attempts/jitter.md` studies the third cut on copies of
  the cells: 8.55 ps at slow on the schematic copies, not yet in `cells/`);
- RV-9.slow (RV-15, issue 19), RV-8.noise, RV-1.spread; DR-3.fast_hot and DR-7 (RV-16, issue 20);
- DR-5.gatelevel, the pumps' unit-current budgets, cp_int's preset offset, d2s.rppd_vmax,
  and the finds toolnotes.noise_split, spice.t_meas_third_cut and third_cut.landing;
- `ci.time` (RV-17): the run pinned to two cores is still over 110 minutes and 180 CPU-minutes.

Per-corner figures, the oscillator's, the jitter by source and the runs behind them:
`docs/datasheet.md`. Each design-review finding with its test and state: `docs/review.md`.

## Set-up and use

Two commands, each of which does all its own set-up on a fresh machine of this project's kind
(make, g++, ngspice, Icarus, Verilator, Yosys, OpenROAD, Magic, Netgen, KLayout, the IHP kit
under `$PDK_ROOT`, the kit's KLayout Python as `$PYTHON_EXE`, and `signoff` on the PATH):

    make sim      # the main job: the model's calibration, then the transistor loop at typ, 800 MHz
    make test     # the project's tests (tests/): what .ci/run runs

Both first run `make deps` (pytest, cocotb, numpy, matplotlib from PyPI) and `make layout` (gdstk
into `$PYTHON_EXE`, then `build/layout/ring_core.gds`, never committed). `make sim` prints the
loop bench's figures and the state of each row it judges, and exits non-zero while one is open.

Other commands:
- `make sim BENCH=model CORNER=slow`: any bench of `signoff/majclk.toml` at any corner;
- `make signoff`: the whole sign-off, `signoff run signoff/ring_core.toml` then `signoff run
  signoff/majclk.toml` (every row at every corner, the planted faults, the locked limits); its
  flow bench needs `$FLOW_HOME`, OpenROAD-flow-scripts' flow/ folder, as `.ci/run` checks;
- `make layout`, `make plots` (the PNGs in docs/), `make behav` (the behavioural loop), `make dr8`
  (DR-8's runs);
- the benches no row reads, and the tools, run by hand: `docs/review.md`, "Benches and tools run
  by hand".

## Repository

| folder | what |
|---|---|
| `cells/` | one block a file: bias, pfd, cp_int, cp_prop, ring_ctrl, ring_core, d2s, presc45, divctl; `pll.spice` instantiates them with the serializer load |
| `layout/` | `ring_core.py` (the drawn ring core: gdstk and the kit's PCells), `plot_layout.py` |
| `rtl/` | `majclk_ctrl` (top) with `seq`, `band_search`, `gain_trim`, `lock_detect`, `gray_count`, `ref_watchdog`, `regs`; `majclk_regs_pkg.sv` generated by `tools/regmap.py` |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, constraints and report scripts (`make -C flow WORK=dir`) |
| `model/` | the loop model: one corner's fit (`params`, `fit`), the sampled loop (`zloop`), the calibration arithmetic (`calib`), the time model (`timemodel`, `seq`), the register model (`regbus`); `fits/` and `regmap.py` generated |
| `tb/` | the cocotb bench (`tb_top.sv`, `harness.py`, `test_majclk.py`) and its gate-level copies (`*_gl.*`) |
| `sw/` | the C bring-up code (`bringup.c`, `bringup.h`) and its generated register header |
| `benches/` | one script or deck a bench, named as in `signoff/majclk.toml` (bands, model and loop, port, jitter with ringnoise and sideband, spur, duty, bringup, flow, logic and logic_gl, ring, startup, bias_start, div_sweep, acquire, `blk_*.sp`); `spice.py` runs the decks, `runtime.py` times them |
| `signoff/` | `majclk.toml` and `ring_core.toml` (cells, benches, faults), their locked limits, `pending` |
| `tests/` | the project's tests; `faults/` the planted faults |
| `tools/` | `datasheet.py` (the datasheet's row and power tables), `regmap.py` (the register table's generated files), `plots.py` and `plot_phase_noise.py` (the PNGs) |
| `docs/` | `datasheet.md`, `review.md` (the review table), `failures.md`, `attempts/` (each unmet row's attempts), `blocks.md` (ports and levels), `calibration.md` (the logic's and the model's contract), the PNG plots |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`.

## Run times

From the run named in "Results" (8 cores, not pinned; the cuts' load-free measures are in
`docs/attempts/ci_time.md`, attempts 4 and 5). Each bench prints its own wall and CPU time
(`wall_minutes`, `cpu_minutes`: benches/runtime.py); `.ci/run` lists them and its own CPU time (the
shell's `times`).

| what | wall time (minutes) | CPU time (minutes) |
|---|---|---|
| the whole `.ci/run` | 44.7 (two-core bound: 110) | 265.8 (bound: 180) |
| `make test` (94 passed, 2 xfailed in 1398.21s (0:23:18)) | 23.5 | in the whole |
| `bias_start` in `make test`, by corner (pytest's durations) | typ 4.41, slow 3.15, fast 2.35 | in the whole |
| `signoff run signoff/ring_core.toml` | 1.6 | in the whole |
| `signoff run signoff/majclk.toml` | 44.3 | in the whole |
| `bands`, by corner | fast 10.80, fast_hot 9.24, slow 8.72, slow_cold 10.05, typ 9.75 | fast 8.42, fast_hot 7.28, slow 6.81, slow_cold 7.61, typ 7.56 (37.7 in all) |
| `model`, by corner | fast 14.59, fast_hot 12.77, slow 15.59, slow_cold 16.97, typ 16.69 | fast 9.99, fast_hot 9.08, slow 11.39, slow_cold 12.33, typ 12.08 (54.9 in all) |
| `loop`, by corner | fast 18.86, fast_hot 17.07, slow 17.33, slow_cold 17.84, typ 18.54 | fast 15.86, fast_hot 14.35, slow 13.94, slow_cold 14.42, typ 18.51 (77.1 in all) |
| `startup`, by corner | fast 1.22, fast_hot 0.80, slow 0.96, slow_cold 1.08, typ 0.90 | fast 0.92, fast_hot 0.78, slow 0.83, slow_cold 0.86, typ 0.80 (4.2 in all) |
| `jitter`, by corner | slow 7.42, typ 8.06 | slow 8.38, typ 9.27 (17.7 in all) |
| `spur`, by corner | slow 19.17 | slow 13.78 |
| `duty`, 50 samples at slow | 0.19 to 0.49 a sample, 13.8 summed | 0.17 to 0.40 a sample, 11.2 in all |
| `logic`, by corner | typ 9.44 | typ 8.75 |
| `flow`, by corner | typ 13.61 | typ 17.36 |
| `bringup` (typ), and its planted fault's run | 0.06; 0.12 | 0.04; 0.11 |
| the planted fault flow_ref_period (the flow to its floorplan) | 0.52 | 0.70 |
| `ring`, by corner | fast 1.42, fast_hot 1.22, slow 1.20, slow_cold 1.38, typ 1.27 | fast 0.76, fast_hot 0.64, slow 0.62, slow_cold 0.73, typ 0.70 (3.5 in all) |
