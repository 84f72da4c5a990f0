# majclk datasheet

An integer-N clock PLL for an LVDS serializer: 50 MHz in, 600 to 950 MHz out (N = 12 to 19), on
IHP SG13G2 1.2 V CMOS (sg13_lv devices). A dual-path charge-pump loop of about 2 MHz bandwidth, a
replica-biased three-stage differential ring with a 4-bit band bank, and logic that searches the
band, trims the loop gain and watches lock, behind a small register block, with C bring-up code.

Every figure below names the run that made it. The ring core is drawn and every bench that
simulates it reads its extraction (capacitance only); the other blocks are transistor schematics
without layout. The jitter figure is an estimate (section 6).

## 1. Block diagram

```
 ref 50M ──►┌─────┐ up/upb ┌────────┐ vint ┌───────────┐ vbn ┌───────────┐ o0..o2 p/n ┌─────┐ clk_out ► serializer
            │ pfd │───────►│ cp_int │─────►│ ring_ctrl │────►│ ring_core │──────────►│ d2s │ clk_div ─┐
    fb ────►│ en  │ dn/dnb │ +C_int │      │ V-to-I +  │     │ 3 stages +│           └─────┘          │
     ▲      │ lkd │────┐   └────────┘ vpp  │ V/R band  │     │ replica   │                            │
     │      └─────┘    └──►┌────────┐ vpn ►│ bank      │     └───────────┘                            │
     │                     │cp_prop │      └───────────┘                                             │
     │                     │ hold   │            ▲ band[3:0]  trim[4:0] (both pumps)  preset psel     │
     │   ┌────────┐  clk4  └────────┘  ┌─────────┐                                                  │
     └───│ divctl │◄────────────────────│ presc45 │◄─────────────────────────────────────────────────┘
         │ P, S   │──── mc ────────────►└─────────┘
         └────────┘ n[4:0], rst_n ◄── majclk_ctrl (SystemVerilog; clocks ref, fb, clk4) ◄── register bus
  bias: beta multiplier on rppd (amplifier and logic-level legs, rdy) + ladder vlo vmid vhi vcm vr from vdd
```

| block | file | does |
|---|---|---|
| bias | cells/bias.spice | beta multiplier on rppd with start-up and a ready flag (rdy); ladder vlo, vmid, vhi, vcm, vr as fractions of vdd |
| pfd | cells/pfd.spice | tri-state PFD with a delayed reset; en holds both flops reset; lkd samples up, and dn delayed by about 1 ns, after a delay of about 1 ns from ref. That delay is not the phase error that sets lkd: the error must be wider, by an amount that depends on the corner (blk_pfd at typ, which make test runs: clear with fb aligned, set with fb 3 ns early) |
| cp_int | cells/cp_int.spice | current-steering integral pump onto C_int (MIM), trim DAC, preset to vlo, vmid, vhi |
| cp_prop | cells/cp_prop.spice | differential proportional pump into Rp‖Cp on each side; hold shorts vpp, vpn to vcm |
| ring_ctrl | cells/ring_ctrl.spice | V/R band bank (filtered, with a fast-start bypass) and the V-to-I of both control ports |
| ring_core | cells/ring_core.spice, layout/ring_core.py | three Maneatis stages with symmetric loads, replica stage and amplifier holding the swing; the drawn block |
| d2s | cells/d2s.spice | differential ring output to a rail-to-rail clock: clk_out (serializer) and clk_div (prescaler) |
| presc45 | cells/presc45.spice | TSPC divide by 4/5 |
| divctl | cells/divctl.spice | program and swallow counters (N = 4P + S) in kit cells; clk4 out for the logic |
| majclk_ctrl | rtl/ | sequencer, band search, gain trim, lock detection, reference watchdog, registers |

## 2. Ports and supplies

Analog top (`pll` in cells/pll.spice): one supply pair, vdd (1.2 V ± 5 %) and vss. The serializer's
load on clk_out is 16 clock pins of sg13g2_dfrbp_1 and 150 fF of wire (`sload`).

| pin | dir | what |
|---|---|---|
| ref | in | 50 MHz reference (through a kit buffer on chip, as the benches drive it) |
| clk_out | out | 600 to 950 MHz clock to the serializer |
| clk4_out | out | divctl's clk4 to the logic (average f·P/N) |
| lkd, rdy | out | PFD lock-detect flag; bias ready |
| bias_en, en_pfd, hold, preset, psel1..0, band3..0, trim4..0, n4..0, rst_n, fast | in | from majclk_ctrl |
| vdd, vss | supply | 1.14 to 1.26 V |

Logic (`majclk_ctrl`): ref_clk, por_n (asynchronous reset), fb and clk4 (from divctl), rdy and lkd
(asynchronous, synchronised inside); the register bus addr[3:0], wdata[15:0], we, rdata[15:0]; the
analog controls above; `locked` and `irq` (any error sticky bit set).

Corners the rows are judged at: typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C), slow_cold (ss,
1.14 V, −40 C), fast (ff, 1.26 V, −40 C), fast_hot (ff, 1.26 V, 125 C); passives (rppd, cap_cmim) at
their wcs corner with ss and bcs with ff.

## 3. Operating modes and the start-up sequence

Modes: IDLE (bias off, everything reset), calibration (START to TRIM: the loop open, pfd en low,
cp_prop hold, vint preset; fb runs from the free ring), closed loop (RELEASE, ACQUIRE, LOCKED),
ERROR (loop open, flags set; left by en = 0, a CTRL write or restart). An N outside 12..19 is
refused (bad_n) with no lock claimed; a target outside every band's reach sets unreachable and
goes to ERROR.

The bias has one operating point and starts from bias_en at every crossing of supply (1.14, 1.20,
1.26 V), temperature (−40, −20, 0, 27, 125 C) and rppd and cap_cmim (bcs, typical, wcs) at tt, ss
and ff transistors, and at sf and fs at the grid's ends. After en, after a power-down and after a
1 ns supply step with en high, rdy rises at most 0.14 µs after the start, and the legs end within
0.001 % of the operating point's 6.3 to 17.1 µA (`bias_start` at typ, slow and fast by hand,
2026-12-25, on the cell of this stage; tests/test_bias_start.py runs it in `make test`, where
every crossing passed in the run at d0b6702).

Start-up from en = 1, in cycles of the 50 MHz reference (docs/calibration.md is the contract):

| step | what | cycles |
|---|---|---|
| START | bias on, wait for rdy, then 32 more; the bank filter's fast bypass released and SETTLE cycles waited (reset 100) | ≤ 150 + SETTLE |
| SEARCH | binary band search, 4 steps of settle 16 + count fb 64 + sync 4 | 336 |
| NEAREST | clk4 over 64 cycles in the band found and its neighbour: the nearer to 64·P | 168 |
| GAIN | vint at vlo, then vhi: settle 16 + count clk4 256 + sync 4 each | 552 |
| REACH, TRIM | reach at the compliance edges by extrapolation; trim code from K0 | 2 + ≤ 34 |
| RELEASE | vint back to vmid (16), then pfd en, cp_prop hold and the divider released on one edge | 18 |
| ACQUIRE, lock | two good 64-cycle windows (count 64 ± 1, no lkd) | ≥ 128 |

Lock time from enable is the lock_time row (section 5): 30.7 to 31.98 µs over the corners and N in the model (model bench, the run at 61d64e6).

From power-up (the supply ramped from 0 V in 10 µs with bias_en low, then en), START's 32 cycles
settle the bank reference: the first search window's fb count differs from the settled count by
−0.13 (slow_cold) to +0.96 (fast_hot) counts, within the design review's ±1 (startup bench, bound
start_count, the run at 61d64e6). At fast_hot the ring runs 1.2 % fast in that window (the bank's
leakage across the filter resistor, bypassed until `fast` falls) and relaxes with the filter's 9 µs; the time model
carries that release step at every corner.
Loss of lock: a window off by 2 or more, lkd in 8 of 64 cycles, or the reference watchdog (8 fb
edges with no ref edge) clears locked, sets a sticky flag and restarts the sequence.

The bring-up code (sw/bringup.c, sw/bringup.h; the header sw/majclk_regs.h is generated from the
register table) runs: check N; CTRL with en = 0 and N; clear the sticky flags; K0 if asked; enable;
poll STATUS (a bounded count of polls) until LOCKED or ERROR; read BAND, TRIM, DCOUNT; return OK,
ILLEGAL_N, UNREACHABLE, FB_DEAD, REF_LOST (relocked or not), LOCK_LOST or TIMEOUT.

## 4. Register map

<!-- register map: generated by tools/regmap.py from its register table; do not edit, rerun the generator -->

16-bit registers on a synchronous bus in the reference domain: addr[3:0], wdata[15:0], we;
rdata is valid the cycle after the address. Fields not listed read 0.

| address | register | field | bits | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL (reset 0x0020) | en | 0 | 0 | read/write | enable: 1 starts the sequence; 0 returns to IDLE at once |
|  |  | n | 5:1 | 16 | read/write | divide ratio N, 12 to 19; another value sets STATUS.bad_n |
|  |  | restart | 6 | 0 | write 1: a pulse, reads 0 | write 1: restart the sequence from START; reads 0 |
| 0x1 | OVR (reset 0x0000) | band_ovr | 0 | 0 | read/write | 1: band from OVR.band; search and nearest band skipped |
|  |  | band | 4:1 | 0 | read/write | band used when band_ovr = 1 |
|  |  | trim_ovr | 5 | 0 | read/write | 1: trim from OVR.trim in place of the computed code |
|  |  | trim | 10:6 | 0 | read/write | trim code used when trim_ovr = 1 |
| 0x2 | STATUS (reset 0x0000) | state | 3:0 | 0 | read only | sequencer state (STATES) |
|  |  | locked | 4 | 0 | read only | locked, live |
|  |  | lol_sticky | 5 | 0 | sticky: write 1 clears | a loss of lock was seen |
|  |  | unreachable | 6 | 0 | sticky: write 1 clears | the target lies outside the bands' reach |
|  |  | ref_lost | 7 | 0 | sticky: write 1 clears | the reference watchdog fired |
|  |  | bad_n | 8 | 0 | sticky: write 1 clears | en with an N outside 12..19 was refused |
|  |  | fb_dead | 9 | 0 | sticky: write 1 clears | an fb (or clk4) count of 0 over a window: dead divider |
|  |  | cal_done | 10 | 0 | sticky: write 1 clears | a calibration ended in LOCKED |
| 0x3 | BAND (reset 0x0008) | band | 3:0 | 8 | read only | band driven to ring_ctrl (8 in IDLE) |
| 0x4 | DCOUNT (reset 0x0000) | dcount4 | 15:0 | 0 | read only | count(vhi) - count(vlo) of the clk4 gain windows |
| 0x5 | TRIM (reset 0x0010) | trim | 4:0 | 16 | read only | trim code driven to both pumps (16 in IDLE) |
| 0x6 | K0 (reset 0x00d9) | k0 | 15:0 | 217 | read/write | design dcount4 per 4P, four fractional bits |
| 0x7 | SETTLE (reset 0x0064) | fast_settle | 15:0 | 100 | read/write | cycles waited after fast falls, before the search |

STATUS.state: 0 IDLE, 1 START, 2 SEARCH, 3 RETREAT, 4 NEAREST, 5 GAIN, 6 REACH, 7 TRIM, 8 RELEASE, 9 ACQUIRE, 10 LOCKED, 11 ERROR.

Calibration constants (cycles of the 50 MHz reference unless a count): N_MIN 12, N_MAX 19, BAND_START 8, TRIM_START 16, SETTLE_CYC 16, SYNC_CYC 4, RDY_WAIT 32, WIN_SEARCH 64, WIN_NEAREST 64, WIN_GAIN 256, WIN_LOCK 64, REACH_R 4, TRIM_BASE 14, TRIM_CODES 32, RETREAT_BELOW 32, LKD_LOL 8, WD_FB_EDGES 8.

<!-- end of the generated register map -->

## 5. The specification's rows at each corner

<!-- rows: generated by tools/datasheet.py from a sign-off run; do not edit, rerun it -->

From the run at 61d64e6. Each figure is the worst at that corner (over N where the row holds for each N; mean ± 3σ of 50 mismatch samples for the duty row); margin is the distance to the limit, positive inside it (the nearer edge for a two-sided row). Stretch rows gate nothing.

| row | figure | limit | unit | corner | worst | margin | status |
|---|---|---|---|---|---|---|---|
| band_low | bands.low_mhz | ≤ 600 | MHz | typ | 283.6 | 316.4 | met |
| band_low | bands.low_mhz | ≤ 600 | MHz | slow | 239.5 | 360.5 | met |
| band_low | bands.low_mhz | ≤ 600 | MHz | slow_cold | 217.8 | 382.2 | met |
| band_low | bands.low_mhz | ≤ 600 | MHz | fast | 361.0 | 239.0 | met |
| band_low | bands.low_mhz | ≤ 600 | MHz | fast_hot | 405.4 | 194.6 | met |
| band_high | bands.high_mhz | ≥ 950 | MHz | typ | 1643 | 692.8 | met |
| band_high | bands.high_mhz | ≥ 950 | MHz | slow | 1260 | 309.8 | met |
| band_high | bands.high_mhz | ≥ 950 | MHz | slow_cold | 1519 | 568.6 | met |
| band_high | bands.high_mhz | ≥ 950 | MHz | fast | 2124 | 1174 | met |
| band_high | bands.high_mhz | ≥ 950 | MHz | fast_hot | 1841 | 891.0 | met |
| band_overlap | bands.overlap_pct | ≥ 10 | % | typ | 68.27 | 58.27 | met |
| band_overlap | bands.overlap_pct | ≥ 10 | % | slow | 65.72 | 55.72 | met |
| band_overlap | bands.overlap_pct | ≥ 10 | % | slow_cold | 63.91 | 53.91 | met |
| band_overlap | bands.overlap_pct | ≥ 10 | % | fast | 70.57 | 60.57 | met |
| band_overlap | bands.overlap_pct | ≥ 10 | % | fast_hot | 69.79 | 59.79 | met |
| bandwidth | model.bw_mhz | ≥ 1.5 and ≤ 2.5 | MHz | typ | 2.12 | 0.384 | met |
| bandwidth | model.bw_mhz | ≥ 1.5 and ≤ 2.5 | MHz | slow | 2.06 | 0.439 | met |
| bandwidth | model.bw_mhz | ≥ 1.5 and ≤ 2.5 | MHz | slow_cold | 1.83 | 0.327 | met |
| bandwidth | model.bw_mhz | ≥ 1.5 and ≤ 2.5 | MHz | fast | 2.19 | 0.312 | met |
| bandwidth | model.bw_mhz | ≥ 1.5 and ≤ 2.5 | MHz | fast_hot | 2.19 | 0.31 | met |
| phase_margin | model.pm_deg | ≥ 55 | deg | typ | 66.97 | 11.97 | met |
| phase_margin | model.pm_deg | ≥ 55 | deg | slow | 67.36 | 12.36 | met |
| phase_margin | model.pm_deg | ≥ 55 | deg | slow_cold | 65.60 | 10.60 | met |
| phase_margin | model.pm_deg | ≥ 55 | deg | fast | 66.58 | 11.58 | met |
| phase_margin | model.pm_deg | ≥ 55 | deg | fast_hot | 67.65 | 12.65 | met |
| lock_time | model.lock_us | ≤ 40 | us | typ | 30.70 | 9.30 | met |
| lock_time | model.lock_us | ≤ 40 | us | slow | 31.98 | 8.02 | met |
| lock_time | model.lock_us | ≤ 40 | us | slow_cold | 31.98 | 8.02 | met |
| lock_time | model.lock_us | ≤ 40 | us | fast | 30.70 | 9.30 | met |
| lock_time | model.lock_us | ≤ 40 | us | fast_hot | 30.70 | 9.30 | met |
| jitter | jitter.rj_ps | ≤ 10 | ps | slow | 61.68 | -51.68 | missed |
| jitter_stretch (stretch) | jitter.rj_ps | ≤ 7 | ps | slow | 61.68 | -54.68 | missed |
| ring_fom (stretch) | jitter.fom_db | ≤ -140 | dB | typ | -126.0 | -13.97 | missed |
| ref_spur | spur.spur_dbc | ≤ -32 | dBc | slow | -69.43 | 37.43 | met |
| static_phase | loop.static_phase_ps | ≤ 100 | ps | typ | 9.13 | 90.87 | met |
| static_phase | loop.static_phase_ps | ≤ 100 | ps | slow | 27.61 | 72.39 | met |
| static_phase | loop.static_phase_ps | ≤ 100 | ps | slow_cold | 39.84 | 60.16 | met |
| static_phase | loop.static_phase_ps | ≤ 100 | ps | fast | 10.58 | 89.42 | met |
| static_phase | loop.static_phase_ps | ≤ 100 | ps | fast_hot | 6.96 | 93.04 | met |
| step_agreement | loop.step_error_pct | ≤ 20 | % | typ | 2.62 | 17.38 | met |
| step_agreement | loop.step_error_pct | ≤ 20 | % | slow | 1.31 | 18.69 | met |
| step_agreement | loop.step_error_pct | ≤ 20 | % | slow_cold | 2.15 | 17.85 | met |
| step_agreement | loop.step_error_pct | ≤ 20 | % | fast | 2.71 | 17.29 | met |
| step_agreement | loop.step_error_pct | ≤ 20 | % | fast_hot | 3.41 | 16.59 | met |
| power | loop.power_mw | ≤ 20 | mW | typ | 5.20 | 14.80 | met |
| duty | duty.duty_pct | ≥ 45 and ≤ 55 | % | slow | 51.76 | 3.24 | met |
| sideband_reader | sideband.error_db | ≤ 0.1 | dB | typ | 0.0181 | 0.0819 | met |
| logic_failures | logic.failures | ≤ 0 |  | typ | 0 | 0 | met |
| logic_tests | logic.tests | ≥ 5 |  | typ | 22.00 | 17.00 | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | typ | 0.277 | 0.277 | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | typ | 0.0686 | 0.0686 | met |
| flow_violations | flow.violations | ≤ 0 |  | typ | 0 | 0 | met |
| flow_lvs | flow.lvs_errors | ≤ 0 |  | typ | 0 | 0 | met |
| bringup | bringup.failures | ≤ 0 |  | typ | 0 | 0 | met |

<!-- end of the generated rows -->

Issue 8's benches in the same run: the flow, which times the logic at the kit's slow and fast
corners itself (setup slack 0.277 ns at slow, hold 0.069 ns at fast, 0 violations, LVS match;
12.6 minutes), the spur −61.9 dBc at slow (N = 16), the duty 50.18 to 51.74 % (mean ± 3σ of 50
samples at slow), the bring-up code's 33 cases with 0 failures.

### The loop bench at each corner

In the CI run at 1b9ca24 (issue 7's; the cells are the same, and the 4c185e2 run read the same row
figures; the calibration's band and trim code from the model at N = 16, K0 = 217; the reference
through a kit buffer, RV-11):

| corner | band, trim code | static phase, fb − ref (ps; halves) | up − dn (ps) | step error (% of 0.5 ns) | step overshoot (ps) | bench minutes (wall, CPU) |
|---|---|---|---|---|---|---|
| typ | 7, 10 | 2.5 (−2.4, −2.6) | 14.2 | 8.6 | 41.7 | 26.3, 26.6 |
| slow | 10, 22 | 28.8 (28.8, 28.8) | 22.7 | **17.9** | 48.1 | 23.9, 22.8 |
| slow_cold | 9, 7 | 11.9 (12.2, 11.6) | 8.1 | 15.2 | 42.3 | 23.9, 23.8 |
| fast | 5, 4 | 14.2 (14.4, 14.0) | 9.5 | 10.1 | 55.7 | 26.0, 26.1 |
| fast_hot | 4, 18 | 19.4 (−19.0, −19.9) | 29.4 | 6.9 | 45.0 | 23.2, 23.6 |

The step error at slow, 17.9 %, is the nearest to its limit (20 %); it was 13.9 % on the schematic
ring of the previous stage.

### The oscillator at each corner

The bands bench on the drawn ring in the 1b9ca24 run, the band nearest 800 MHz:

| corner | band | port t50 (ns) | wrong way | τ (ns), a | lag at 2 MHz | drift −40..125 C, share of span | pushing (MHz/mV) | Kvi/f spread over bands |
|---|---|---|---|---|---|---|---|---|
| typ | 7 | 3.14 | 0 | 2.25, 0.67 | 2.70° | 2.1 % | 0.185 | 90 % |
| slow | 10 | 4.27 | 0 | 3.91, 0.22 | 3.42° | **28.5 %** | 0.256 | 90 % |
| slow_cold | 9 | 3.46 | 0 | 2.97, 0.33 | 2.84° | 10.2 % | 0.173 | 122 % |
| fast | 4 | 2.58 | 0 | 2.05, 0.42 | 2.09° | 8.6 % | 0.190 | 92 % |
| fast_hot | 5 | 3.17 | 0 | 2.47, 0.45 | 2.58° | 3.4 % | 0.222 | 47 % |

Limits (RV-7, RV-9): 5 ns, 5°, 25 % of the span: slow's drift, 28.5 %, is over RV-9's 25 %
(docs/review.md; the model's DR-6 ramp still holds lock at slow with vint 92 mV inside
compliance). The tuning curves (section 8) are this run's bands bench.

### The model at each corner

The model bench in the same run, for every N from 12 to 19 with K0 = 217: bandwidth 1.92 to
2.13 MHz, phase margin 65.7 to 68.7°, lock 30.7 µs (the rows above, from the 4c185e2 run, read the
same), trim codes 2 to 27; the fit equal to the committed fit at every corner
(`fit_file_differences = 0`); the trim's k error within 3.45 % over 32 window phases (DR-4); the
temperature ramp (DR-6) stays locked at every corner and N; DR-2 locks every case within 40 µs at
every corner (1202 to 1685 cases a corner), with no false unreachable. The continuous-time check
at N = 16 reads 2.20 to 2.33 MHz and 62.1 to 63.8°.

## 6. The jitter estimate: method and assumptions

The jitter row's figure is an estimate, not a measured jitter (benches/jitter.py, benches/ringnoise.py;
the method follows the ring analysis in A Study of Phase Noise in CMOS Oscillators, its sections on
the noise-shaping function and on the multiplicative noise):

- the ring's additive thermal noise from the linearised noise-shaping function with `.noise` device
  spectra at 16 bias points of the cycle, on the extracted ring at the corner's N = 16 lock point;
- the multiplicative parts from small sinusoids injected at a stage's drain and at the tail, their
  sidebands read by the sideband reader (benches/sideband.py, its own row: sideband_reader);
- cross-checked by the impulse sensitivity function from 24 charge kicks in one transient;
- the replica path: vbp's noise voltage times the measured df/dvbp;
- the tail path (bias leg, band bank, V-to-I, vr and its rppd), the pumps (their on and off noise,
  gated by the PFD's reset pulse), the PFD and divider (kT/C at each switching node with an assumed
  excess factor of 4 over kT/C), through the model's sampled closed loop at that corner;
- **the reference is an assumed crystal**: −150 dBc/Hz floor and −130 dBc/Hz at 1 kHz at 50 MHz;
- correlations between sources (vr feeds the pumps and ring_ctrl) are neglected;
- rj = √(2 ∫ L(f) df) / (2π f0) from 10 kHz to 25 MHz, f0 = 800 MHz.

### By source

The jitter bench in the CI run at 1b9ca24, equal in the 4c185e2 run (slow, N = 16, 800 MHz):
**rj 60.8 ps** against 10 ps; the ring's replica path 57.8 ps, the stages' thermal noise 12.3, the
tail path 12.2, the ring's low-frequency part 6.9, the pumps 3.0, PFD and divider 0.3, the
reference 0.2 ps; L(1 MHz) −77.6 dBc/Hz in the loop and −74.8 dBc/Hz free-running; the
impulse-sensitivity cross-check within 0.24 dB of the noise-shaping estimate. At typ the ring's
figure of merit is −126.0 dB (stretch −140). The attempts at the row: docs/attempts/jitter.md.

`docs/phase_noise_slow.png` shows L(f) by source at slow (tools/plot_phase_noise.py from the
phase_noise.csv of the jitter bench in the 1b9ca24 run).

## 7. Power by block

<!-- power by block: generated by tools/datasheet.py from a sign-off run; do not edit, rerun it -->

At typ (1.20 V, 27 C), from the block benches that `make test` ran in the run at 61d64e6 (each block alone with ideal sources for its neighbours, so the sum is an estimate) and the loop bench's whole PLL with the 16 serializer flops, which is the power row.

| block | mW | conditions |
|---|---|---|
| bias | 0.153 | en = 1, from vdd (blk_bias) |
| pfd | 0.0549 | ref and fb aligned at 50 MHz, on its own supply (blk_pfd) |
| cp_int | 0.0742 | idle: vint at vmid, preset off (blk_cp_int) |
| cp_prop | 0.0608 | idle, without the ib leg and the vcm divider (blk_cp_prop) |
| ring_ctrl + ring_core | 2.74 | band 5 at vmid (near 800 MHz at typ) (blk_ring) |
| d2s | 1.28 | 800 MHz into the serializer load; the buffer alone, the flops on their own supply (blk_d2s) |
| presc45 | 0.0242 | 800 MHz in, N = 16 (blk_div) |
| divctl | 0.0166 | 800 MHz in, N = 16 (blk_div) |
| sum of the blocks | 4.40 | |
| whole PLL, locked, 800 MHz (loop bench) | 5.20 | the power row; logic not included |

<!-- end of the generated power table -->

## 8. Plots

| plot | what | made by |
|---|---|---|
| docs/tuning_typ.png, tuning_slow.png, tuning_fast.png | the 16 bands' frequency against vint at the compliance edges | tools/plots.py from the bands bench of the CI run at 1b9ca24 |
| docs/lock_enable.png | the lock transient from enable (time model, typ) | tools/plots.py on the committed typ fit |
| docs/phase_noise_slow.png | phase noise by source at slow, free-running and in the loop | tools/plot_phase_noise.py from the jitter bench of the CI run at 1b9ca24 |
| docs/ring_core_layout.png | the drawn ring core, 93.74 × 69.00 µm | layout/plot_layout.py |

![tuning curves at slow](tuning_slow.png)
![lock transient](lock_enable.png)
![phase noise by source at slow](phase_noise_slow.png)
![ring core layout](ring_core_layout.png)

## 9. Open items

`signoff/pending` is the list of what is not met or not built; `.ci/run` prints it. The rows
above marked missed or not measured stand there with their reasons.

## 10. Runs, stages and releases

The runs this datasheet names, newest first.

**The run at 61d64e6** (issues 28 and 29). `.ci/run` on a clean clone with an empty HOME, on 8
cores, not pinned (2026-12-25, 12:38 to 13:22 UTC, 44.7 minutes, 265.8 CPU-minutes, exit 0; a by-hand
startup bench on the whole pll deck shared the cores at nice 19): verdict **SIGNOFF OPEN** for
majclk, the one row that fails, jitter (61.68 ps at slow, an estimate), on `signoff/pending`; the
project's own start_count bound (DR-3) met at every corner; every planted fault caught; ring_core
**SIGNOFF PASS**; `make test` 94 passed with 2 expected failures. Sections 5 and 7 and the start from
power-up in section 3 come from this run (tools/datasheet.py and the startup bench); section 6's
sources and section 8's plots are still those named there.

**The run at d0b6702** (issue 27's). `.ci/run` on a clean clone with an empty HOME, on 8 cores, not
pinned (2026-12-25, 09:46 to 10:27 UTC, 40.7 minutes, 255.8 CPU-minutes, exit 0): verdict **SIGNOFF
OPEN** for majclk, the one row that fails, jitter (61.70 ps at slow, an estimate), on
`signoff/pending`; every planted fault caught; ring_core **SIGNOFF PASS**; `make test` 94 passed (the
three `bias_start` tests among them) with 2 expected failures. Sections 5 and 7 come from this
run (tools/datasheet.py); section 6's sources and section 8's plots are still those named there.

**The run at 7c6e418** (issue 18's). `.ci/run` on a clean clone with an empty HOME, on 8 cores, not
pinned (2026-12-24, 08:19 to 09:37 UTC, 78.0 minutes, 497.2 CPU-minutes on a machine about 2.7 times
slower per CPU-second than the 4c185e2 run's; exit 0): verdict **SIGNOFF OPEN** for majclk, the one
row that fails, jitter (61.70 ps at slow, an estimate), on `signoff/pending`; every planted fault caught;
ring_core **SIGNOFF PASS**.

**The CI run at 4c185e2.** `signoff run signoff/majclk.toml` inside `.ci/run` on a clean clone
with an empty HOME (2026-12-23, 19:26 to 20:52, 85.6 minutes, 471.8 CPU-minutes, exit 0): verdict
**SIGNOFF OPEN**, the one row that fails, jitter, on `signoff/pending`; all nine planted faults
caught. In the same run `signoff run signoff/ring_core.toml` read **SIGNOFF PASS** (KLayout DRC,
netgen LVS of 62 devices and 11 ports, Magic's capacitance extraction, the ring row, and the
planted LVS fault caught). Sections 5 and 7 come from this run (tools/datasheet.py).

**The CI run at 1b9ca24** (issue 7's, 2026-12-23, 17:08 to 18:02, 53.8 minutes, exit 0; ring_core
SIGNOFF PASS, majclk SIGNOFF OPEN): the per-corner loop, oscillator and model figures of section 5,
the jitter by source of section 6, and the tuning and phase-noise plots of section 8.

**Stages.** The fifth stage (issue 8) built every part of the specification: the logic through
Yosys and OpenROAD on sg13g2_stdcell (`flow/`, bench `flow`, and DR-5's cocotb tests on the routed
netlist), the reference-spur and duty benches, the C bring-up code (`sw/`) against the loop model
behind its register bus, and this datasheet. Before it: the ring core drawn with the kit's PCells
(`layout/ring_core.py`; signoff's KLayout DRC, Magic extraction and netgen LVS pass on it, and
every bench that simulates ring_core reads its extraction), the jitter estimate on the drawn ring,
the oscillator's second cut, the calibration logic in SystemVerilog (`rtl/`), the loop model in
Python (`model/`), cocotb closing the logic's loops around the model (`tb/`), and the band, model
and loop benches at all five corners. The jitter estimate misses its limit six times over (the
replica path's noise; docs/attempts/jitter.md); `signoff/pending` lists every row and finding that
is not met. The design review's findings and their states are in docs/review.md.

### Releases

`signoff run signoff/majclk.toml --release` was run once, on a clean clone at 1467479 (2026-12-23,
18:41 to 19:40, 58.9 minutes; that commit had the bring-up and duty benches but not yet the flow
and spur benches). Its verdict: **SIGNOFF FAIL**, 14 of 20 rows passed; what stood open: `jitter`
(60.8 ps at slow against 10 ps, the one row measured and missed), and `ref_spur`, `flow_setup`,
`flow_hold`, `flow_violations`, `flow_lvs` (their benches were configured in the next commit,
4c185e2, whose CI run meets them: section 5). The duty row read mean ± 3σ 50.18 to 51.74 % over
50 samples at slow and the bring-up row 0 failures in that run; the five planted faults were all
caught. Of signoff's rows, the jitter row is the one that the design itself misses; the project's
own open findings (RV-9.slow, RV-8.noise, DR-3.fast_hot, DR-5.gatelevel and the rest) are on
`signoff/pending`.
