# majclk blocks: ports, levels and first-cut targets

This page is the contract between the cells in `cells/`. Ports follow the architecture's table, in
its order, with `vdd vss` last. Buses are written out MSB first, without brackets:
`band[3:0]` is `band3 band2 band1 band0`, `trim[4:0]` is `trim4 .. trim0`, `ib[7:0]` is
`ib7 .. ib0`, `psel[1:0]` is `psel1 psel0`, `n[4:0]` is `n4 .. n0`.

**One addition to the table: `ib`.** The architecture gives the beta-multiplier legs `ib[7:0]` of
`bias` to the amplifiers, d2s and comparators, but names no input for them on those blocks. A
block that holds an amplifier therefore takes one leg on a port `ib`, placed just before
`vdd vss`. A leg is 10 uA (typical) sourced by a PMOS mirror in `bias` into a diode-connected
NMOS in the receiving block; it biases amplifiers only and never sets a frequency or a loop gain.

**One addition from the second review (case 2): `fast` on ring_ctrl.** A sequencer-driven switch
that bypasses the bank gate reference's filter resistor until the reference has settled; it comes
just before `ib`.

| cell | ports (then `ib` where marked, then `vdd vss`) | ib leg |
|---|---|---|
| bias | en ib7..ib0 rdy vlo vmid vhi vcm vr | (source) |
| pfd | ref fb en up upb dn dnb lkd | — |
| cp_int | up upb dn dnb vr trim4..trim0 preset psel1 psel0 vlo vmid vhi vint ib | ib0 |
| cp_prop | up upb dn dnb vr trim4..trim0 hold vcm vpp vpn ib | ib1 |
| ring_ctrl | vint vmid vpp vpn band3..band0 vr vbn fast ib | ib2 |
| ring_core | vbn vsw o0p o0n o1p o1n o2p o2n ib | ib3 |
| d2s | inp inn clk_out clk_div ib | ib4 |
| presc45 | clk mc clk4 | — |
| divctl | clk4 n4..n0 rst_n mc fb clk4_out | — |

ib5 to ib7 are spare legs (later comparators); `pll` leaves them open: a PMOS leg into an open node carries no current.

## Levels

- Logic signals swing rail to rail (0 / vdd); a logic 1 is vdd.
- Ladder (bias): vr = vdd/6, vlo = vdd/3, vmid = vdd/2, vcm = vdd/2 (its own tap), vhi = 2vdd/3.
  Ladder outputs drive gates and high-impedance inputs only; vcm is decoupled in cp_prop.
- Loop polarity: `up` raises frequency. cp_int sources into vint on up and sinks on dn; higher
  vint is a higher frequency. cp_prop on up drives vpp above vcm and vpn below it; a higher
  vpp − vpn is a higher frequency.
- psel selects the preset: 0 vlo, 1 vmid, 2 vhi, 3 vmid. preset = 1 closes the switch.
- hold = 1 shorts vpp and vpn to vcm. en = 0 holds both PFD flops reset. fast = 1 bypasses the
  bank reference filter. rst_n = 0 holds divctl reset.
- presc45: mc = 1 divides by 5, mc = 0 by 4. divctl: P = 3 for N 12..15, 4 for N 16..19,
  S = N mod 4; the prescaler divides by 5 for S of each P clk4 cycles; fb has one rising edge
  each N ring cycles.
- divctl is hand TSPC flops and static gates in sg13_lv transistors (85 devices; RV-6: the kit's
  reset flops cost 388 devices and most of the loop deck's time). It reads P from n2 alone (n2 = 1:
  P = 3), exact for N 12..19; n4 and n3 carry only their wire loads.
- PFD: rising-edge triggered; lkd is a flop output, updated once a reference cycle. It samples up
  after a delay of about 1 ns from the ref edge, and a copy of dn delayed by about 1 ns at the ref
  edge (second review, case 3: fb early). The 1 ns is that delay, not the phase error that sets
  lkd: the error must be wider than it, by an amount that depends on the corner (blk_pfd at typ,
  which make test runs: lkd clear with fb aligned, set with fb 3 ns early).

## First-cut loop numbers (typical, 800 MHz, N = 16, trim code 16)

| quantity | target | where |
|---|---|---|
| Kvi | about 270 MHz/V, near constant over bands | ring_ctrl + ring_core |
| Kvp | about Kvi, per volt of vpp − vpn | ring_ctrl + ring_core |
| Ii0 | 8 uA = vr/R at code 16 | cp_int |
| C_int | about 10 pF cap_cmim | cp_int |
| Ip0 | 10 uA = vr/R' at code 16, R' the same rppd as Rp | cp_prop |
| Rp, Cp | about 24 kOhm and 0.7 pF each side (2·Kvp·Ip0·Rp ≈ 130 MHz; fp ≈ 7 fc) | cp_prop |
| trim | one code scales both pumps, about 4% a step, k(16) = 1, range ≥ 2.7× | both pumps |
| compliance | vint range where up and dn currents stay within 10% of their value at vmid: at least 0.30 V to vdd − 0.30 V | cp_int |

These set fc ≈ 1.3 MHz, fz ≈ fc/5 and fp ≈ 7 fc; the behavioural loop (`benches/behav_loop.sp`)
redoes them from the measured gains.

**As measured** (the first repairs: model bench at typ): the repaired ring's Kvi came out about
1.7× the target (455 MHz/V near 780 MHz, band 5), so with the unit currents above the calibration
trimmed both pumps to about k = 0.68 at N = 16 (code 6 with K0 = 157), and at N = 12 and 13 at fast
the code reached 0, the trim's floor (DR-4). **The second stage** lowers both unit currents 1.21× (Ii0
6.65 µA, Ip0 8.32 µA at typ: blk_cp_int, blk_cp_prop; the two budgets above stay listed in
signoff/pending as `blk_cp_int.iup_ua` and `blk_cp_prop.ip_ua`) and sets K0 = 204, so the codes
the five corners need (0 at slow_cold, N = 12, to 31 at slow, N = 19) fit the DAC: the trim's k
error is within 3.03% and the bandwidth 1.93 to 2.35 MHz at every corner and N (model bench in the
CI run of that stage). **The oscillator's second cut** (issue 13) lowers both again, 1.28× (5.23 and
6.55 µA at code 16, typ: blk_cp_int, blk_cp_prop in that CI run's `make test`), and K0 = 217 from `tools/regmap.py --k0-scan` with the control port in the model:
every trim code within 2 to 28, bandwidth 1.88 to 2.13 MHz and phase margin at least 65.8° at
every corner and N (model bench in the CI run of that stage, RV-11). The trim law the logic assumes, k = (14 + code)/30, is what the pumps give
within 1.3% (cp_int at typ: k 0.473 at code 0, 1.492 at code 31).

## Band plan (every corner; revised after the review of the first cut, RV-1 and RV-2)

16 bands from a binary V/R tail bank: each band's current is (8 + band[2:0]) units, with band3
doubling ring_core's mirror ratio, so a step is at most 1/8 of a band. The V-to-I pairs' output is
mirrored by a second bank of the same leg weights, so the fine-tune current is a fixed share of
the band's current (±14% of it from 0.3 to 0.9 V) and Kvi, Kvp follow the band (RV-1). Targets at
every corner: band 0's low edge at most 540 MHz and band 15's high edge at least 1050 MHz within
the integral pump's compliance (RV-2); each band's span S 15 to 25% of its frequency; pitch at most
S/2; Kvi/f within ±15% over the bands. The bands bench prints each (`benches/bands.py`).

**ring_core's swing** comes from an internal reference: a V/R current iref = (vdd − vsw)/R1
(vsw on the ladder's vmid) through a pmos |vgs| multiplier (pmos 7u/1u with Ra and Rb of rppd,
gain 1.26), so the swing's level spreads across process and each corner sits on the temperature
slope that holds its band (RV-9: the band nearest 800 MHz moves 4.3 to 7.0% of its span over −40 to
125 C, bands in this stage's CI run). The same iref biases the replica amplifier (about 42 µA of
OTA tail at typ), which has no capacitor on vbp: the control port reaches half its step in 2.1 to
3.6 ns with no wrong-way start (RV-7; docs/attempts/step_agreement.md, attempt 2).

**ring_ctrl's mirror** into the ring is 1.39 per tail (was 10.5), its bank cells are degenerated
by rppd (about 0.14 V), the V-to-I outputs are taken differentially, and the vbn diode and the
ring's tails are at l = 1 µm (RV-8). Its relative tail-current noise at slow, 1 MHz, is 2.01e−15 /Hz
at slow's lock point against the 8e−16 budget (blk_ctrl_noise; docs/attempts/ring_ctrl_noise.md).
From power-up (the supply ramped with the bias off) its 16 µm bypass switch and four-cell reference
bring the bank's filtered gates within 0.05 mV of the reference, and the reference within 1.0 mV of
its settled level, before `fast` falls at every corner (DR-3; `startup`, by hand on these cells);
its power is 1.47 mW at typ (budget 1.5 mW; a scratch operating-point deck at band 8).

## Wire loads

Every net that will be wired carries a capacitor set by a `cw_*` subcircuit parameter. The ring's
put it at about 0.6 of its bare schematic's frequency.

## Power budgets (typical, 800 MHz)

bias 0.2 mW, pfd 0.2, cp_int 0.1, cp_prop 0.3, ring_ctrl 0.6, ring_core 4, d2s 3 (with load),
presc45 1, divctl 0.5: 9.9 mW of blocks, against a 20 mW limit with the logic.

## Rules for the logic and the model (second review, cases 1, 2 and 4)

These bind the logic (`rtl/`) and the model (`model/`) when they are built; they are listed in
`signoff/pending` until then.

- **clk4 is f·P/N, not f/4** (case 1). With the prescaler swallowing S of every P clk4 cycles,
  clk4 averages f·P/N (at N = 15, P = 3: f/5). The gain windows therefore use
  k = K0·4P/Δcount4, the reach target is 256·P counts, the model generates clk4 as f·P/N, and
  Δcount4 stays at least 50 with clk4 at f/5.
- **The bank filter settles before the search** (case 2). The sequencer drives ring_ctrl's
  `fast` high from enable until the gate reference has settled, releases it before the band
  search with time for the release step (at typ the frequency steps 0.31% and decays with
  6.2 µs: the model fit at typ), and the time model holds the filter and that step.
- **Nearest band by clk4** (case 4). Between the two candidate bands the logic counts clk4 over
  64 reference cycles for each, against 64·P, and keeps the nearer (about 84 cycles more).
- **lkd cases** (case 3): the cocotb bench drives fb 3 ns early and the ring 1% fast with vint at
  its limit, and expects loss of lock.
