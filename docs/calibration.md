# majclk calibration and lock: the contract between the logic and the model

This page is the one statement of what the logic (`rtl/majclk_ctrl`) does each reference cycle and
of the arithmetic it decides with. The model's Python (`model/calib.py`) implements the same
arithmetic once, and the cocotb bench (`tb/`) checks the RTL against it bit for bit on the same
counts. It follows the architecture ("Calibration and lock", "Logic") and the second review's cases.

## Clocks and counters

- `ref` (50 MHz) clocks all the logic. `fb` (f/N) and `clk4` (average f·P/N) are counted by
  free-running Gray counters in their own domains (`gray_count`: 10 bits for fb, 12 bits for clk4,
  since the gain window's target 256·P = 1024 at P = 4 would wrap a 10-bit count), sampled into the
  ref domain through two flops and converted to binary. A count over a window of W reference
  cycles is the difference of two samples W cycles apart (modulo the counter's range), so no
  handshake can hang and a count in lock reads 63 to 65.
- N = 4P + S, P = N >> 2 (3 for N 12..15, 4 for 16..19), S = N & 3.
- Targets: fb over 64 cycles: 64. clk4 over W cycles: W·P (case 1: clk4 averages f·P/N).

## Register table

One table (`tools/regmap.py`) generates `rtl/majclk_regs_pkg.sv`, `model/regmap.py` and, later,
the C header. Registers are 16 bits on a synchronous bus in the ref domain (addr[3:0], wdata, we;
rdata valid the cycle after the address). Reset values in brackets.

| addr | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | en[0] [0], n[5:1] [16], restart[6] (write 1: restart; reads 0) |
| 1 | OVR | rw | band_ovr[0], band[4:1], trim_ovr[5], trim[10:6] [0] |
| 2 | STATUS | ro, w1c on sticky bits | state[3:0], locked[4], lol_sticky[5], unreachable[6], ref_lost[7], bad_n[8], fb_dead[9], cal_done[10] |
| 3 | BAND | ro | band[3:0] |
| 4 | DCOUNT | ro | dcount4[15:0] (count(vhi) − count(vlo) of the gain windows) |
| 5 | TRIM | ro | trim[4:0] |
| 6 | K0 | rw | k0[15:0] [see below] |
| 7 | SETTLE | rw | fast_settle cycles after `fast` falls [100] |

A write to CTRL or OVR while the sequence runs (state other than IDLE, LOCKED, ERROR) restarts it
from START. A write of en = 0 returns to IDLE at once (all analog controls to their idle values).

## Sequence (states and their outputs)

Outputs: `bias_en`, `fast`, `preset`, `psel[1:0]` (0 vlo, 1 vmid, 2 vhi), `band[3:0]`, `trim[4:0]`,
`en_pfd`, `hold`, `div_rst_n`. While calibrating the loop is open (DR-1): `en_pfd` = 0, `hold` = 1,
`preset` = 1; fb keeps running from the free ring (`div_rst_n` = 1 from START on).

| state | what | cycles |
|---|---|---|
| IDLE | bias_en = 0; everything reset; leaves on en = 1 with a legal N (12..19); an illegal N sets bad_n and stays | — |
| START | bias_en = 1, fast = 1, preset at vmid, band 8, trim 16; wait for `rdy` (synchronised), then 32 cycles; then fast = 0 and wait SETTLE cycles | ≤ 150 + SETTLE |
| SEARCH | binary search, bit 3 down to 0: trial band = found bits \| (1 << bit); settle 16, count fb over 64, sync 4; keep the bit if count < 64 | 4 × 84 = 336 |
| NEAREST | candidates b (the search result) and b + 1 (b − 1 when b = 15): count clk4 over 64 in each (settle 16, count 64, sync 4); keep the one whose \|count − 64·P\| is smaller, b on a tie | 168 |
| GAIN | preset vlo: settle 16, count clk4 over 256 (c_lo), sync 4; preset vhi: settle 16, count 256 (c_hi), sync 4 | 552 |
| REACH | Δ = c_hi − c_lo. Reachable iff 16·c_lo − R·Δ ≤ 4096·P ≤ 16·c_hi + R·Δ, with R = 4 (the compliance edges lie a quarter of vhi − vlo outside vlo and vhi: 0.25·vdd and 0.75·vdd). Δ ≤ 0 or unreachable: `unreachable` = 1, go to ERROR (no lock claimed) | 2 |
| TRIM | code = argmin over 0..31 of \|16·Δ·(14 + code) − 120·K0·P\|, the lowest code on a tie (k(code) = (14 + code)/30 is the pumps' trim law; k = (K0/16)·4P/Δ) | ≤ 34 |
| RELEASE | preset vmid, settle 16; then on one ref edge: preset = 0, hold = 0, en_pfd = 1, divctl reset pulse (div_rst_n low one cycle, then high) | 18 |
| ACQUIRE | lock windows of 64 cycles counting fb; two successive windows with \|count − 64\| ≤ 1 and no `lkd` in them → LOCKED | ≥ 128 |
| LOCKED | locked = 1, cal_done = 1. Loss of lock: a window with \|count − 64\| ≥ 2, or `lkd` in 8 or more of a window's 64 cycles: locked = 0, lol_sticky = 1, restart from START | — |
| ERROR | loop open as in calibration; stays until en falls, CTRL is written or restart | — |

Retreat (DR-7): when the search ends at band 15 and its last fb count was below 32, the sequence
sets band 0, waits 16 cycles and repeats SEARCH once; a second such result goes to ERROR with
`unreachable`.

Dead divider: an fb count of 0 over any 64-cycle window sets `fb_dead` and goes to ERROR.

Reference watchdog (DR-5): in the fb domain, a counter cleared by each (synchronised) ref edge; 8 fb
edges with no ref edge clear `locked` asynchronously and drop `en_pfd` (vint holds), and set
`ref_lost` (sticky). When ref edges return, the sequence restarts from START.

Lock time is the time from en = 1 until the divider's phase error stays within ±100 ps and `locked`
is set.

## K0

k = (K0/16)·4P/Δ sets both pumps' trim so that the loop has its design bandwidth: K0/16 is the
Δcount4 per 4P (K0 carries four fractional bits) at which the loop has its design bandwidth, 2.0 MHz,
with k = 1 (trim code 16). The model finds it with the oscillator's control port in (design review
RV-7: the frequency follows its control as (1 − a·sτ)/(1 + sτ), fitted at each corner): the model
bench prints `k0_design` at each corner, and `python3 tools/regmap.py --k0-scan` takes the five
corners' fits (`model/fits/*.json`, each with its port response), calibrates every N and prints,
for each K0, the trim codes' range, the bandwidths' range and the least phase margin; it names the
K0 whose codes all lie within 2 to 29 (RV-11) with the bandwidth nearest 2.0 MHz, or, when no K0
keeps every code there, the one that oversteps that room least. The register table's reset value
(`tools/regmap.py`, K0_RESET) is set from it.

The codes the corners and N need span `k_spread` (the scan's first line: the largest over the
smallest 4P/Δcount4), which does not depend on K0; codes 2 to 29 hold at most (14 + 29)/(14 + 2) =
2.69. On the fits committed before the port was measured the span is 3.31 (up to 1.58 of it across
N at one corner: 4P/Δcount4 goes as N/Kvi, so it follows the bands' spread of Kv/f), so no K0 keeps
every code within 2 to 29 there: the trim's range or that spread, not K0, is what RV-11 asks to change.

## The pumps' gain near lock (RV-14)

The model's loop gains were the pumps' DC currents per trim code (`model/fit.py` step 2). Near lock
the PFD's pulses are the reset pulse plus a few ps, and the charge a ps of phase moves there is not
the DC current times a ps: bench `pdgain` (`benches/pdgain.py`, by hand:
`signoff sim signoff/majclk.toml pdgain --corner C`) drives bias, pfd, cp_int and cp_prop at N = 16's
calibration (vint held at the lock point, vpp and vpn held on vcm, the reference through its kit
buffer as in the loop deck, fb a 150 ps ramp), finds the static phase (where cp_int's net charge a
cycle is zero), and reads the net charge a cycle at seven fb − ref offsets within ±30 ps of it and
at ±250 ps. The least-squares slope over the seven points, over the fit's DC current at the code, is
`gi_ratio` (cp_int) and `gp_ratio` (cp_prop, one side's charge, as Ip is one source's current); the
chord over ±250 ps is `gi_chord_ratio`, `gp_chord_ratio`. `model/fit.py` step 7 runs the same
measurement in every fit and stores `gi_ratio`, `gp_ratio`, `gi_chord`, `gp_chord` in the fit
(a fit file without them reads 1.0: the DC currents, the model before RV-14).

Runs by hand at d38a25b (the committed fits, the cells of 356ba5f), 24 Dec 2026, folders
`build/byhand/pdgain_CORNER`; slopes in aC per ps of phase (= µA of gain):

| corner | code | static phase (ps) | Ii, Ip at the code (µA) | qi_per_ps, qp_per_ps (aC/ps) | gi_ratio | gp_ratio | neighbour slopes over I (cp_int; cp_prop) | chord over ±250 ps, over I (cp_int, cp_prop) |
|---|---|---|---|---|---|---|---|---|
| typ | 10 | −2.5 | 4.19, 5.26 | 9.28, 11.20 | 2.215 | 2.130 | 1.80 to 2.44; 1.70 to 2.35 | 1.357, 1.349 |
| slow | 22 | 40.9 | 5.31, 6.64 | 11.91, 14.09 | 2.242 | 2.121 | 1.71 to 2.60; 1.67 to 2.43 | 1.451, 1.419 |
| slow_cold | 7 | 26.5 | 3.14, 3.94 | 8.76, 10.46 | 2.787 | 2.654 | 2.40 to 3.02; 2.25 to 2.87 | 1.482, 1.442 |
| fast | 4 | 10.3 | 3.73, 4.69 | 7.40, 9.09 | 1.984 | 1.937 | 1.49 to 2.28; 1.45 to 2.22 | 1.264, 1.274 |
| fast_hot | 18 | −17.8 | 6.57, 8.22 | 12.39, 14.99 | 1.887 | 1.823 | 1.54 to 2.17; 1.46 to 2.16 | 1.239, 1.265 |

(slow: the model fit's step 7 at b043b6d, `build/byhand/modelfit_slow`, which wrote the committed
`model/fits/slow.json`; its ±30 ps points equal to the last digit those of the run by hand.) The
large-signal figure is not the DC fit either: over ±250 ps the charge per ps is 1.24 to 1.48 times
the DC current.

The curve is not a line over ±30 ps: the slope between neighbouring points runs over the ranges
given (at slow it peaks 20 to 30 ps before the static phase). The charge per pulse also has a slow
tail: about a tenth of it arrives 1.5 to 9.5 ns after the pulse (slow), which the cycle's charge
includes. fb's ramp is one value for every corner (the divider's own reads 126 ps at typ, 170 ps at
slow in the loop bench's start pass).

What takes them:
- the sampled loop (`model/zloop.py` `gains()`: Ki and Kp times `gi_ratio`, `gp_ratio`; `dc_gains()`
  keeps the DC currents' figures), so the bandwidth and phase margin rows, `k_for_bw` (the trim's aim,
  `k0_design`), `ct_check` and the step response; one ratio per corner, measured at N = 16's code and
  vint and taken for every code and N (not measured at other codes);
- the jitter bench's closed loop, which goes through `zloop.open_loop_z`; its pump noise converts a
  noise charge to a timing error through the same charge per ps (`benches/jitter.py` step 4);
- the time model (`model/timemodel.py`): a PFD pulse of width e delivers I·e from each pump and, at
  its end, (g − 1)·I·e_k·tanh(e/e_k) more, so that the charge per ps is g·I near lock and the chord
  over ±250 ps is the measured one (`pd_knee`: e_k about 90 ps at slow). The lock time does not move
  with it (30.7 µs at every corner and N with the ratios and without: the sequence's windows set it).

The check against the transistors (RV-14's test): the loop bench with a 20 ps reference step
(`MAJCLK_STEP_PS=20`, by hand; the model's response is computed for the same step), N = 16, and with
its own 500 ps step, against three models: the model as it now stands (`zloop.step_response`: each
pump's charge e + (g − 1)·e_k·tanh(e/e_k) times the DC current, as the time model has it), the
linear loop of the small-signal gains, and the linear loop of the DC currents (the model before
RV-14). The transistor deck does not depend on the ratios (band, trim code, vint and the
oscillator's gains are the fit's), so one run gives all three from its `step_record.txt`.

| corner, step | run (folder, commit) | step_error_pct: model (nonlinear charge) | linear, small-signal gains | linear, DC currents |
|---|---|---|---|---|
| typ, 20 ps | `build/byhand/loop20_typ_old`, 6e63dad with the fit of 356ba5f | 8.4 | 8.7 | 30.7 (printed) |
| slow, 20 ps | `build/byhand/loop20_slow`, b043b6d with the fit of 52dc628 | 10.0 | 9.7 (printed) | 46.2 |
| typ, 500 ps | `build/byhand/loop500_typ`, b043b6d with the fit of 52dc628 | 5.4 | 33.6 (printed) | 8.6 |

A 20 ps step follows the small-signal gains and a 500 ps step the DC currents' nearly (the chord);
the model with the pumps' charge as measured meets both within the 20% limit. The sampled loop's
bandwidth and phase margin, the trim's aim and the jitter bench take the small-signal gains
(the loop's behaviour near lock).

What it does to the rows (`tools/regmap.py --k0-scan` and the model's calibration on the committed
fits with the measured ratios, pure Python): at K0 217 the sampled loop's bandwidth is 4.06 to
6.07 MHz over the corners and N (1.92 to 2.13 with the DC currents) and the least phase margin
55.2° (slow_cold; 65.7° before), against 1.5 to 2.5 MHz and 55°. K0 does not restore it: the codes
stay within 2 to 29 only for K0 215 to 230 (`k_spread` 2.616 of the 2.688 the codes hold), and the
design K0 the fits ask for is 84 to 114. The trim's aim is K0 itself. The ratio also differs from
corner to corner (1.82 to 2.79), which no trim from Δcount4 sees. What would hold the rows is a
cell change (the pumps' unit currents, or the short-pulse gain itself), made next (below).

**The mend (issue 18).** The excess was the PFD's, not the pumps': its output drivers, sized for
blk_pfd's 8 fF load, drove the pumps' switch gates and wires with 64 ps edges, so near lock the later
pulse fell early (up − dn width 1.28 ps a ps of phase) and the pumps gave 1.75x their current a ps
of width on such edges (docs/failures.md). The ratio was the same at trim codes 0 and 31 (pdgain
by hand at typ with `MAJCLK_PDGAIN_CODE`), so it multiplies the current. `cells/pfd.spice` now
splits each flop output at a small size and drives up, upb, dn and dnb through three tapered
inverters (22 to 24 ps edges); both pumps' unit currents went 1.15x lower (Rr, R' and the cascode
resistors 1.15x longer) so that K0 217 keeps the codes and the bandwidth near 2 MHz. The fits,
regenerated on these cells at all five corners (`signoff sim signoff/majclk.toml modelfit --corner
C`, 2026-12-24 02:39 to 02:53 UTC, commit 2f13523), carry:

| corner | gi_ratio | gp_ratio | chord over ±250 ps (cp_int, cp_prop) | bandwidth over N = 12..19 (MHz) | least PM (deg) | codes |
|---|---|---|---|---|---|---|
| typ | 1.173 | 1.170 | 1.054, 1.058 | 2.02 to 2.11 | 67.0 | 7 to 15 |
| slow | 1.147 | 1.148 | 1.057, 1.059 | 1.97 to 2.05 | 67.2 | 15 to 27 |
| slow_cold | 1.105 | 1.092 | 1.022, 1.030 | 1.83 to 2.03 | 65.7 | 2 to 11 |
| fast | 1.182 | 1.173 | 1.050, 1.054 | 2.08 to 2.17 | 66.5 | 4 to 7 |
| fast_hot | 1.165 | 1.195 | 1.045, 1.052 | 2.13 to 2.19 | 67.6 | 16 to 20 |

`tools/regmap.py --k0-scan` on these fits: K0 215 to 219 give codes 2 to 27 and 1.83 to 2.19 MHz;
K0 stays 217 (the register files unchanged). DR-2 locks every case with no false unreachable, DR-4
within 3.35 %, DR-6 stays locked at every corner (the same runs). The 20 ps step check above was run
on the first PFD; on the mended cells and these fits it was run again by hand (loop bench,
`MAJCLK_STEP_PS=20 MAJCLK_JOBS=1`, commit d8c9b43, the lead's `build/byhand/loop20_typ` and
`loop20_slow`, 2026-12-24 05:32 to 06:40 UTC): step_error_pct 3.15 at typ and 13.04 at slow against
the model's response (the model as it stands), within the 20 % limit; the same runs read static
phase 15.5 ps (typ) and 31.6 ps (slow). The loop bench's 500 ps step (row step_agreement) on the
final cells is in the final CI run (README).

## The analog side of the time model

The time model (`model/timemodel.py`) that the cocotb bench and the model bench run against the
logic holds, beside the bands, pumps and filters: the control port (the ring follows its control,
band and bank included, through (1 − a·sτ)/(1 + sτ) with the fit's `port_tau` and `port_a`), and the
bank filter's release when `fast` falls (a relative frequency step `release_step` decaying with
`tau_bank`, fitted from the frequency 2 µs and 5 µs after `fast` falls; second review, case 2). A
fit without the port response is refused (regenerate it with the `modelfit` bench).
