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

RESULTS_TABLE

## Set-up and use

On a fresh machine of this project's kind (ngspice, the IHP kit under `$PDK_ROOT` and signoff on
the PATH), two commands do all the set-up and the work:

    make sim      # the main job: the transistor loop at the typical corner, 800 MHz
    make test     # installs pytest, then runs the project's tests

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
| `docs/` | `blocks.md` (ports, levels, first-cut targets), `review.md` (the design-review table), `failures.md`, `attempts/`, plots |

Ports follow the architecture's table, with two additions explained in `docs/blocks.md`: an `ib`
leg on each block that holds an amplifier, and `fast` on ring_ctrl (the bank filter's bypass).

## Run times

Measured on this project's 8-core machine (design review DR-9):

| what | wall time | run |
|---|---|---|
| `loop` at typ (5 band-curve points, 2 open-loop start passes, 1.5 µs closed loop, the 200 ns power deck beside it) | 60 minutes, with seven other simulations running | loop.py on the header and netlist of `signoff sim … loop --corner typ`, scratch folder |
| `bands`, one corner | 5 to 6 minutes (9 with DR-8) | `signoff sim signoff/majclk.toml bands --corner C` |
| `make test` | 34 minutes (blk_div 12 to 14 of them) | `make test`, beside other simulations |

The whole pll deck runs at about 2.6 s of wall time a simulated nanosecond (about 630 PSP
devices), so the loop bench starts the closed loop from the measured locked state, settles
0.5 µs and reads 50 cycles, and runs only at typ in this stage (`signoff/pending`). The bench's
`minutes` in `signoff/majclk.toml` are set from these runs. `.ci/run` runs `make test` beside the
sign-off run, so the typ loop deck is CI's long pole.
