# majclk

majclk is a clock PLL for the IHP SG13G2 1.2 V CMOS process (sg13_lv devices): an integer-N
dual-path charge-pump loop that takes a 50 MHz reference to 600 to 950 MHz (N = 12 to 19) and
clocks the LVDS data-output serializer of a mixed-signal receiver, one bit a clock. Its oscillator
is a three-stage differential ring with replica-biased symmetric loads and a 4-bit V/R tail band
bank. Every analog block is a hand-written ngspice subcircuit on the kit's devices, resistors
(rppd) and MIM capacitors (cap_cmim).

This is the first stage of the IP: the whole loop in first-cut transistors, locked at the typical
corner. The logic, the loop model, the corners, the drawn ring, the flow and the bring-up code
come next; `signoff/pending` lists every row and part that is not met or not built yet.

## Block diagram

```
 ref 50M ──►┌─────┐ up/upb ┌────────┐ vint ┌───────────┐ vbn ┌───────────┐ o2p/o2n ┌─────┐ clk_out ► serializer
            │ pfd │───────►│ cp_int │─────►│ ring_ctrl │────►│ ring_core │────────►│ d2s │ clk_div ─┐
    fb ────►│ en  │ dn/dnb │ +C_int │      │ V-to-I +  │     │ 3 stages +│ (vsw =  └─────┘          │
     ▲      │ lkd │────┐   └────────┘ vpp  │ V/R band  │     │ replica   │  vmid)                   │
     │      └─────┘    └──►┌────────┐ vpn ►│ bank,fast │     └───────────┘                          │
     │                     │cp_prop │      └───────────┘                                           │
     │                     │ hold   │            ▲ band[3:0]   trim[4:0] (both pumps)  preset psel   │
     │   ┌────────┐  clk4  └────────┘  ┌─────────┐                                                │
     └───│ divctl │◄────────────────────│ presc45 │◄───────────────────────────────────────────────┘
         │ P, S   │──── mc ────────────►└─────────┘
         └────────┘ n[4:0], rst_n, clk4_out ◄──► logic (next stage)
  bias: beta multiplier on rppd (ib legs for amplifiers, rdy) + rppd ladder: vr vlo vmid vcm vhi
```

## Results

From `signoff run signoff/majclk.toml` on a clean clone (`.ci/run`, 2026-12-21; signoff's
`spec/table.md`, verdict SIGNOFF OPEN). "Where" is the corner of the worst figure; every figure
is a transistor schematic with wire-load capacitors, not yet an extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, band 0 at the integral pump's low compliance edge | at most 600 | 633.91 | MHz | slow_cold | 472.53 | 633.91 | missed on the schematic |
| highest frequency reached, band 15 at the integral pump's high compliance edge | at least 950 | 965.1 | MHz | slow | 965.1 | 1955.6 | met on the schematic |
| least overlap of two adjacent bands, as a share of a band's span within compliance | at least 10 | 77.328 | % | slow | 77.328 | 91.123 | met on the schematic |
| closed-loop -3 dB bandwidth after trim, every N from 12 to 19 | at least 1.5, at most 2.5 |  | MHz |  |  |  | not measured |
| phase margin after trim, every N from 12 to 19 | at least 55 |  | deg |  |  |  | not measured |
| enable to lock, band search and trim included, every N from 12 to 19 | at most 40 |  | us |  |  |  | not measured |
| integrated random jitter, 10 kHz to 25 MHz, 800 MHz, extracted ring (estimate) | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch limit | at most 7 |  | ps |  |  |  | not measured (stretch) |
| oscillator figure of merit at 1 MHz offset | at most -140 |  | dB |  |  |  | not measured (stretch) |
| reference spur, PFD and pumps with the measured oscillator gain | at most -32 |  | dBc |  |  |  | not measured |
| static phase error at lock, nominal devices, before any trim, 800 MHz | at most 100 |  | ps |  |  |  | not measured |
| largest difference of transistor and model phase-step responses, share of the step | at most 20 |  | % |  |  |  | not measured |
| supply power of the locked PLL with its output load, 800 MHz | at most 20 | 4.0671 | mW | typ | 4.0671 | 4.0671 | met on the schematic |
| output duty cycle at 950 MHz into the serializer load, mean +/- 3 sigma, no correction | at least 45, at most 55 |  | % |  |  |  | not measured |
| sideband reading error on phase-modulated carriers of known index | at most 0.1 |  | dB |  |  |  | not measured |
| failed cocotb tests of the logic against the loop model | at most 0 |  |  |  |  |  | not measured |
| cocotb tests run: sequencer, band search, trim, lock detection, registers | at least 5 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC, antenna, routing and slew, capacitance or fanout violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| layout-versus-schematic mismatches of the routed logic | at most 0 |  |  |  |  |  | not measured |
| bring-up cases whose verdict is wrong, an unreachable band among them | at most 0 |  |  |  |  |  | not measured |

The static-phase row reads "not measured" because its bench runs only at typ in this stage; at
typ the same run read **24.4 ps** (halves of the 50-cycle window 23.2 and 25.6 ps; limit 100),
with power **4.07 mW** (limit 20), from the loop started locked at band 0, vint 0.568 V. band_high and band_overlap
are met at all five corners, band_low at four: it misses at slow_cold (634 MHz). Every unmet row
is on `signoff/pending` with its reason.

Other runs of this stage (docs/review.md names each):
- the static phase with 2.5 µs of settling in place of the bench's 0.5 µs reads 27.1 ps at typ
  (halves 27.05 and 27.10 ps): the bench reads 2.7 ps low (docs/review.md, second review, case 5);
- the transistor loop pulls in from 4% slow (vint 40 mV low) and settles within 100 ps of phase
  in 1.60 µs at typ (`signoff sim signoff/majclk.toml acquire --corner typ`, `docs/lock_typ.png`);
- the band plan at typ (`bands`, `docs/tuning_typ.png`): band 0 from 508 to 1102 MHz across the
  pump's compliance (0.15 to 1.02 V), band 15 from 1300 to 1407 MHz; 800 MHz falls in band 0;
- the behavioural reference loop (`make behav`, `docs/behav_lock.png`): Kvi = Kvp = 270 MHz/V,
  Ii0 = 8 µA, C_int = 10 pF, Ip0 = 10 µA, Rp = 24 kΩ and Cp = 0.7 pF each side give fc 1.34 MHz,
  PM 66° and a 2.02 MHz closed-loop bandwidth; the first-cut ring's measured Kvi at 800 MHz is
  830 MHz/V, three times that, so the loop runs wider until the trim and the band plan are
  redone (signoff/pending, `ring.kv_spread`).

## Set-up and use

On a fresh machine of this project's kind (ngspice, the IHP kit under `$PDK_ROOT` and signoff on
the PATH), two commands do all the set-up and the work:

    make sim      # the main job: the transistor loop at the typical corner, 800 MHz
    make test     # installs pytest, then runs the project's tests

`make sim` prints the loop's figures and the state of each row it judges; it exits non-zero
while one of them is open, and in this stage step_agreement is (it needs the model). Tried on a
clean clone on 2026-12-21: 63 minutes, static phase 24.4 ps and power 4.07 mW met at typ,
step_agreement not measured, exit 2 from make.

Other commands: `make sim BENCH=bands CORNER=slow`, `make signoff` (the whole sign-off run),
`make behav` (the behavioural reference loop), `make dr8` (the DR-8 sensitivity run).

**signoff** is the project's sign-off tool and the project needs it on the PATH: `signoff run
signoff/majclk.toml` judges every row of the specification at every corner, plants the listed
faults, and compares the locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. This stage ends SIGNOFF OPEN: everything that fails is on `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: bias, pfd, cp_int, cp_prop, ring_ctrl, ring_core, d2s, presc45, divctl; `pll.spice` instantiates them with the serializer load |
| `benches/` | `behav_loop.sp` (the behavioural reference loop), `bands.py` and `loop.py` (the sign-off benches), `blk_*.sp` (one block bench a block) |
| `signoff/` | `majclk.toml` (cells, benches, faults), the locked `majclk.limits.toml`, `pending` |
| `tests/` | the project's tests: port contract, behavioural loop, loop bench script, block budgets; `faults/` the planted faults |
| `docs/` | `blocks.md` (ports, levels, first-cut targets), `review.md` (the design-review table), `failures.md`; the PNG plots, generated by `tools/plots.py` (`make plots`) from the runs its docstring names |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine (design review DR-9):

| what | wall time | run |
|---|---|---|
| `loop` at typ (5 band-curve points, 2 open-loop start passes, 1.5 µs closed loop, the 200 ns power deck beside it) | 60 minutes, with seven other simulations running | loop.py on the header and netlist of `signoff sim … loop --corner typ`, scratch folder |
| `bands`, one corner | 5 to 6 minutes (9 with DR-8) | `signoff sim signoff/majclk.toml bands --corner C` |
| `make test` | 34 to 39 minutes (blk_div 12 to 14 of them) | `make test`, beside other simulations; and in `.ci/run` |
| `loop` at typ inside the sign-off run | 65.6 minutes (its `wall_minutes`) | `.ci/run` on a clean clone, `make test` and other runs beside it |
| the whole `.ci/run` | 72 minutes | a clean clone, 2026-12-21, 21:35 to 22:47 |

The whole pll deck runs at about 2.6 s of wall time a simulated nanosecond (about 630 PSP
devices), so the loop bench starts the closed loop from the measured locked state, settles
0.5 µs and reads 50 cycles, and runs only at typ in this stage (`signoff/pending`). The bench's
`minutes` in `signoff/majclk.toml` are set from these runs. `.ci/run` runs `make test` beside the
sign-off run, so the typ loop deck is CI's long pole.
