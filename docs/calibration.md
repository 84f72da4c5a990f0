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

## The analog side of the time model

The time model (`model/timemodel.py`) that the cocotb bench and the model bench run against the
logic holds, beside the bands, pumps and filters: the control port (the ring follows its control,
band and bank included, through (1 − a·sτ)/(1 + sτ) with the fit's `port_tau` and `port_a`), and the
bank filter's release when `fast` falls (a relative frequency step `release_step` decaying with
`tau_bank`, fitted from the frequency 2 µs and 5 µs after `fast` falls; second review, case 2). A
fit without the port response is refused (regenerate it with the `modelfit` bench).
