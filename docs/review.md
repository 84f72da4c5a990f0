# majclk review table

Every finding of the design review of the plan (DR-1 to DR-10) and every case of the second
review, with its test or run, where it lives, and its state. "Done here" means the run was made
in this stage and its result is given, with the run that made it; a later stage is named where
the finding's test needs a part not built yet, and its key in `signoff/pending` carries it.

## Design review of the plan

| finding | test or run | where | state |
|---|---|---|---|
| DR-1 proportional path holds the count in calibration | the `pll` deck with the loop open (pfd `en` low, cp_prop `hold` high), vint preset to vlo then vhi by cp_int's preset switch: the fb frequencies give the oscillator gain, against the oscillator alone at the same band and vint | `benches/loop.py` with `MAJCLK_DR1=1` | done here. Run: `loop.py` with `MAJCLK_DR1=1` at typ, on the header and netlist that `signoff sim` writes for the loop bench (a scratch folder; the command is `MAJCLK_DR1=1 signoff sim signoff/majclk.toml loop --corner typ`). Band 0: the pll with the loop open reads 639.6 MHz at vlo and 973.3 MHz at vhi, Kvi 834.3 MHz/V; the oscillator alone at the same band and vint reads 826.1 MHz/V: **+1.0%, within 2%**. The proportional path is held (hold high) and the count follows vint alone |
| DR-1 (logic part) | cocotb: pfd `en` and `hold` held through calibration | logic stage | pending (`DR-1.cocotb`) |
| DR-2 search ends beside the target; reach too narrow | time model and cocotb sweep of the target across every band pair; bring-up case between two bands | logic and model stage | pending (`DR-2`) |
| DR-3 start shorter than bias settling | bias `rdy` is built (blk_bias at typ: rdy 0.085 µs after en; scratch runs by the bias helper: 0.061 to 0.132 µs over the five corners). The transistor start-up run from `en` at slow and slow_cold with the first search count | corners stage | partly built; pending (`DR-3`) |
| DR-4 fb counts too coarse for the trim | the model and cocotb trim with quantised clk4 counts | logic and model stage | pending (`DR-4`) |
| DR-5 lock detection blind to dead clocks | cocotb ref stopped, runt ref, fb stopped, 10⁴ locked windows; gate-level run | logic stage | pending (`DR-5`) |
| DR-6 a fixed band drifts with the bias law | `bands` prints one band's frequency at −40 C and 125 C at the corner's process, as a share of the band's span (`dr6_tm40_pct`, `dr6_t125_pct`); the time model's temperature ramp comes later | `benches/bands.py` (every corner); model stage | done here for the bench's part. Runs: `signoff sim signoff/majclk.toml bands --corner C`, one a corner. The band nearest 800 MHz at vmid moves, as a share of its span, at −40 C / 125 C against the corner's own temperature: typ +15.3 / −20.6%; slow +25.0 / (own); slow_cold (own) / −24.6%; fast (own) / −12.5%; fast_hot +27.8 / (own). Over −40 to 125 C a band moves 12.5% (fast) to 35.9% (typ) of its span: more than the S/4 (25%) reserve that the plan keeps for it at typ and fast_hot, about equal to it at slow and slow_cold; the time model's ramp is pending (`DR-6.model`) |
| DR-7 ring outruns its divider | a transistor run per corner, band 15 at its clamp into presc45 and divctl at N = 12 and 19 | corners stage; blk_div checks the top rate now | partly built; pending (`DR-7`) |
| DR-8 band plan does not cover extraction loss | `bands` with `MAJCLK_DR8=1` at typ: the ring's wire loads scaled to 0.45/0.6 and 0.8/0.6 of the first cut, and the bank unit each end needs | `make dr8` | done here. Run: `make dr8` (`MAJCLK_DR8=1 signoff sim signoff/majclk.toml bands --corner typ`). Wire loads × 1.75 put the ring at 0.751 of the first cut (the 0.45/0.6 end): band 0 at the low edge needs the bank unit at 4.14 µA or less for 450 MHz, but **no unit brings band 15 to 1312.5 MHz** (1210 MHz at 19.5 µA), so re-centring alone does not recover that end. Wire loads × 0.43 (1.333 of the first cut, the 0.8/0.6 end): the unit between 1.41 µA (band 15) and 2.59 µA (band 0), 1.91 µA in the geometric middle, against the first cut's 3.6 µA. The bench exits non-zero for the missing value, as a check that can't give its figure must |
| DR-8 (extracted) | the bands bench on the extracted ring at all five corners | layout stage | pending (`DR-8.extracted`) |
| DR-9 loop bench cannot run in its time | the typ loop deck timed; its wall time in the README and each bench's `minutes` set from it | `benches/loop.py`, README "Run times" | done here. The typ loop deck (5 band-curve points, 2 open-loop start passes, 1.5 µs closed loop, the 200 ns power deck beside it) took 60 minutes of wall time with seven other simulations running (loop.py on the header and netlist of `signoff sim … loop --corner typ`, scratch folder) and 65.6 minutes inside the whole `.ci/run` on a clean clone (72 minutes in all); the whole pll runs at about 2.6 s a simulated ns. README "Run times" records it; `loop` has `minutes = 100`, `bands` 20. Five corners at an hour each fit CI's two hours only when each has a core of its own, and a later machine may have two; so the loop bench runs at typ only in this stage, and the corners come with the corners stage (pending `majclk:spec:static_phase`) |
| DR-9 (step window) | one long run outside CI: the short window moves step_error_pct by less than 2 points | model stage (step_error_pct needs the model) | pending (`DR-9.step`) |
| DR-10 jitter budget books the tail path in the wrong place | jitter bench with each source in ps and L(1 MHz) at slow | jitter stage | pending (`DR-10.jitter`) |
| DR-10 (band step) | `bands`: frequency within 0.2% 320 ns after a band step (`dr10_settle_pct`) | `benches/bands.py` (every corner) | run here and **missed**. Runs: `bands` by hand at each corner: 0.218% at typ, 0.339% slow, 0.349% slow_cold, 0.435% fast, 0.558% fast_hot against 0.2%. Pending (`DR-10.bandstep`) |

## Second review (cases read from the plan)

| case | what was checked | state |
|---|---|---|
| 1 clk4 is f·P/N, not f/4, when the prescaler swallows | true of the divider as built (divctl: the prescaler divides by 5 for S of P clk4 cycles, so clk4 averages f·P/N). The rule for the logic and model, k = K0·4P/Δcount4 and a reach target of 256·P counts, is in `docs/blocks.md` | not built yet (logic and model); pending (`case-1`) |
| 2 the 30 kHz bank filter still settling in the search | ring_ctrl has `fast`, a bypass of the filter resistor driven by the sequencer. The bypass injects charge when released (`bands` helper, scratch: 0.1 to 0.25% for microseconds at typ), so the release must come before the search with time to settle, and the time model must hold it | switch built; release step and time model pending (`case-2`) |
| 3 lkd blind to an early fb | pfd samples a 1 ns copy of dn at each ref edge and ORs it into lkd: blk_pfd at typ, `lkd_m3000` = 1 (fb 3 ns early), `lkd_0` = 0 | fixed in pfd; cocotb cases pending (`case-3`) |
| 4 nearest band too coarse for the S/4 reserve | rule for the logic: choose between the two candidate bands by counting clk4 over 64 cycles against 64·P | not built yet (logic); pending (`case-4`) |
| 5 the static-phase window averages the settling | The acquire bench shows the case's point: pulling in from 4% slow, up − dn is still 60 ps a cycle 2 µs after closing the loop (`docs/lock_typ.png`). The loop bench therefore starts **locked**: the open-loop start pass measures fb over two periods and corrects vint (800.05 MHz at typ), the reference goes onto an fb edge; it settles 0.5 µs and **fails unless the two halves of its 50-cycle window agree within 5 ps** (typ, `.ci/run`: 23.2 and 25.6 ps, reading 24.4 ps). The locked start stands in for the case's 2.5 µs, which at 2.6 s a simulated ns would not fit CI; **a run with 2.5 µs of settling** (loop.py with `MAJCLK_SETTLE_US=2.5` on the same header and netlist, scratch folder, 133 minutes) reads **27.1 ps** (halves 27.05 and 27.10 ps): the 0.5 µs bench reads 2.7 ps low, inside its 5 ps halves bound and far inside the 100 ps limit | fixed in the measurement |
