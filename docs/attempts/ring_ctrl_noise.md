# ring_ctrl's tail-current noise (RV-8): attempts

Budget (architecture, ring_ctrl; DR-10): the relative noise of the ring's tail current,
S_I/I², at most 8e−16 /Hz at 1 MHz at slow, at the slow lock point (N = 16). The bench is
`benches/blk_ctrl_noise.sp` (`signoff sim signoff/majclk.toml blk_ctrl_noise --corner slow`):
`.noise` of ring_ctrl driving copies of the ring's four tails (16u/0.5u ng=4, drains held),
band 9 and vint 0.537 V (slow's N = 16 lock point in the previous stage's CI run).

## Attempt 1 (this stage): lower mirror ratio, degenerated bank, differential V-to-I

What was changed (cells/ring_ctrl.spice; ports and parameters unchanged):
- The vbn diode carries 7.9× the first cut's current: two halves of 11.53u/0.5u ng=8, ratio 1.39
  into each ring tail with band3 on (was 10.5), 0.69 with it off. Fingers of 1.44 µm, as the first
  cut's narrow diode (3 µm fingers read the ring current 4 to 9% low).
- Every pmos source on the filtered bank reference is a whole number of reference cells, 24u/2u
  over rppd of 0.75·Rref (about 0.14 V of degeneration, a fixed share of vr, following iunit).
- The V-to-I pairs' outputs are taken differentially: side 1 copied into vbn, side 2 through an
  nmos sink out of vbn, so the pairs' tail noise cancels; their standing current (It/K a unit)
  comes from the filtered bank. The pairs run at 2× current with Rd halved (Gm and the saturation
  point, DR-7, unchanged).

What was run and read (the bench above, and the same bench on the previous cell through a scratch
configuration; slow and typ):

| | slow, previous cell | slow, this cell | typ, previous | typ, this cell |
|---|---|---|---|---|
| tail current (mA) | 1.669 | 1.677 | 2.027 | 2.008 |
| S_I/I² at 10 kHz (/Hz) | 8.95e−12 | 1.14e−12 | 1.05e−11 | 1.12e−12 |
| at 100 kHz | 2.57e−13 | 2.91e−14 | 3.80e−13 | 3.53e−14 |
| **at 1 MHz** | **2.64e−14** | **3.48e−15** | 2.55e−14 | 3.27e−15 |
| at 10 MHz | 1.20e−14 | 1.57e−15 | 9.88e−15 | 1.29e−15 |
| L(1 MHz) from it alone (dBc/Hz) | −80.9 | −89.7 | −81.1 | −90.0 |

Each lever on its own (scratch decks at slow, 1 MHz): the ratio alone 2.64e−14 → 7.2e−15; with
the degeneration, the differential output and the bank's standing current 4.36e−15; the pairs at
3× current 3.29e−15 (2× kept); bank cells 24u/2u instead of 12u/1u −0.26e−15; fine mirrors at
l = 1 µm −0.14e−15 (not kept: the port's share went to 2.8 ns).

Split of this cell's noise at slow, 1 MHz, by swapping groups of devices for ideal sources at their
operating point (the swaps are not independent; the shares add to 3.8e−15 against 3.48e−15):
vbn diode and ring tails 1.92e−15 (the tails alone 0.32e−15), pairs and their diodes 0.71e−15,
side-2 copies and sink 0.60e−15, side-1 copies 0.39e−15, bank 0.20e−15.

Outcome: not met, 3.48e−15 against 8e−16 (4.3× over; was 33×). What limits it: the ring's tails
and the diode that must match them like for like are flicker-bound at 1.9e−15 (a longer diode
alone changed the ring current by −22 to −39% over the corners). Scratch decks of diode and tails
alone give 7.9e−16 with both at l = 1 µm (tails 32u/1u ng=8, four times the gate area on vbn,
vbn's pole from about 0.15 to 0.5 ns) and 3.9e−16 with 0.2 V of rppd under the tails and the
diode at ratio 1; either needs ring_core's tails changed with the diode. Not tried on the whole
oscillator in this stage. ring_ctrl's power is 1.42 mW at typ (budget 1.5 mW), and its share of
the control port's step (vpp step to tail current) 1.2 to 1.6 ns (previous cell 1.3 to 1.9 ns).

Side effect measured: the new cell's tail current falls about 8% over −40 to 125 C (the previous
one 2 to 4%; scratch run of a tail copy on vbn at band 8), since its output now follows the V/R
reference alone; ring_core's swing reference was re-sized for it (RV-9, docs/review.md).

## Attempt 2 (this stage): the vbn diode and the ring's tails at l = 1 µm

What was changed (ports and parameters unchanged):
- `cells/ring_core.spice`: each stage tail (XMt) and the replica tail (XMrt) 32u/1u ng=8 (were
  16u/0.5u ng=4): W/L kept, four times the gate area.
- `cells/ring_ctrl.spice`: the vbn diode's two halves (XMd, XMdh) 23.06u/1u ng=16 (were 11.53u/0.5u
  ng=8): the same fingers of 1.44 µm, the same ratio (1.39 into each tail with band3 on, 0.69 off).
  Comments: the noise paragraph carries this attempt's figures and split; XMt1's comment said the
  pairs' tail noise cancels in I1 − I2, and the split below shows it does not.
- `benches/blk_ctrl_noise.sp`: its four tail copies follow ring_core (32u/1u ng=8), and their drains
  sit at 0.50 V instead of 0.35 V: stage 0's tail node in the oscillator at the bench's lock point
  averages 0.50 V (0.48 V least) at slow (scratch transient of bias, ring_ctrl and ring_core at band
  9, vint 0.537 V, from the bands run's port deck: `build/h8/tailchk`, deck `t9.sp`; 0.41 V average,
  0.38 V least at band 15's high edge, deck `t15.sp`). The comment's "0.3 to 0.4 V" was not true of
  this ring. At 0.50 V the tails carry 4.5% more and the figure reads 3 to 4% higher, for the cells
  before as for these.

What was run. Noise: `signoff sim signoff/majclk.toml blk_ctrl_noise --corner C --out
build/h8/final_noise_C` at all five corners (the committed cells and bench). The cells before the
change: the same bench with the old tail copies through a scratch configuration on copies of the
unchanged cells, `signoff sim build/h8/h8.toml blk_ctrl_noise --corner C`, runs `build/h8/n050_C`
(drains at 0.50 V) and `build/h8/n0_C` (at 0.35 V); the new cells with the drains at 0.35 V:
`build/h8/h8F.toml`, runs `build/h8/F_noise_C`. Bands: `signoff sim build/h8/h8A.toml bands --corner
C --out build/h8/A_bands_C` at all five corners, on copies whose devices equal the committed cells
(only comments differ); the figures before are the last CI run's
(`/work/ci_main2/build/signoff/majclk/spec/bands/C/command.log`, whose ring_core and ring_ctrl equal
the cells before this change). RV-10: `MAJCLK_DR8=1 signoff sim build/h8/h8A.toml bands --corner
slow --out build/h8/A_dr8_slow`, and vbp read from a copy of its deck `dr8_05.sp` (band 15 at the
high compliance edge, wire loads ×1.617, iunit 3.6 µA) with a `meas` of v(xring.vbp) added
(`build/h8/vbpchk`, new and previous cells). The committed cells and bench were then run again at
all five corners, `signoff sim signoff/majclk.toml bands --corner C --out build/h8/final_bands_C`:
every figure equals the scratch run's at that corner (the run times aside).

Noise, relative tail-current noise S_I/I² (/Hz), band 9, vint 0.537 V, the tails' drains at 0.50 V
(the bench as committed):

| | slow, before | slow, this cell | typ, before | typ, this cell |
|---|---|---|---|---|
| tail current (mA) | 1.779 | 1.795 | 2.115 | 2.132 |
| at 10 kHz | 1.19e−12 | 1.10e−12 | 1.12e−12 | 1.01e−12 |
| at 100 kHz | 3.05e−14 | 1.94e−14 | 3.53e−14 | 2.43e−14 |
| **at 1 MHz** | **3.63e−15** | **2.52e−15** | 3.26e−15 | 2.16e−15 |
| at 10 MHz | 1.62e−15 | 1.53e−15 | 1.28e−15 | 1.18e−15 |
| L(1 MHz) from it alone (dBc/Hz) | −89.5 | −91.1 | −90.0 | −91.8 |

At 1 MHz at the other corners (drains at 0.50 V): slow_cold 3.48e−15 → 2.21e−15, fast 2.78e−15 →
1.82e−15, fast_hot 2.82e−15 → 2.01e−15. With the drains at the earlier 0.35 V, the basis of attempt
1's table: slow 3.48e−15 → 2.43e−15, typ 3.27e−15 → 2.19e−15, slow_cold 3.57e−15 → 2.28e−15, fast
2.82e−15 → 1.86e−15, fast_hot 2.60e−15 → 1.86e−15.

Bands, before → after (every row of the limits file that reads bands stays met at every corner):

| corner | low_mhz (≤ 600) | high_mhz (≥ 950) | overlap_pct (≥ 10) | drift, % of a span (≤ 25) | port_t50_ns (≤ 5) | port_lag_deg (≤ 5) | wrong-way % |
|---|---|---|---|---|---|---|---|
| typ | 389.6 → 396.8 | 1931 → 1957 | 66.4 → 66.4 | 5.8 → 2.0 | 2.76 → 2.93 | 2.25 → 2.43 | 0 → 0 |
| slow | 357.1 → 364.1 | 1428 → 1448 | 63.5 → 63.4 | 7.0 → 19.1 | 3.57 → 3.80 | 2.83 → 3.09 | 0 → 0 |
| slow_cold | 301.6 → 315.2 | 1869 → 1906 | 62.3 → 62.3 | 4.6 → 3.9 (band 5 → 4) | 2.87 → 3.17 | 2.43 → 2.63 | 0 → 0 |
| fast | 466.2 → 473.9 | 2431 → 2460 | 69.2 → 69.2 | 4.3 → 0.5 | 2.13 → 2.33 | 1.73 → 1.89 | 0 → 0 |
| fast_hot | 538.5 → 536.5 | 2070 → 2079 | 68.0 → 67.9 | 6.5 → 0.7 | 2.71 → 3.00 | 2.06 → 2.35 | 0 → 0 |

Other figures that moved: supply pushing 0.20 to 0.24 MHz/mV (was 0.22 to 0.29); the band nearest
800 MHz at slow_cold is now band 4 (757 MHz at its middle; was band 5 at 806). The tail current is
0.9% higher at slow and 0.8% at typ (band 9, the bench with drains at 0.50 V; 2.2% and 1.9% at 0.35
V), and vbn 40 mV lower (0.598 V at slow, band 9: more vsd for the bank legs). The slow drift rose
from 7.0 to 19.1% of a span (band 5, f(−40 C) above f(125 C)); it is the figure with the least
margin left. Its cause was not looked into in this attempt; the swing reference (RV-9) was sized
with the tails at l = 0.5 µm.

RV-10 (DR-8 at slow, the 0.45/0.6 end, wire loads ×1.617): band 15's high edge 1104.4 MHz at iunit
3.6 µA (was 1091.3; vbp 29 mV, was 34 mV in the same deck on the previous cells, which read 1092.1
MHz there) and 1085.6 MHz at 4.8 µA (was 1072.8). As before, the bench's own aim at that end (1312.5
MHz) is not reached, so it prints no dr8_iunit045 and exits 1; dr8_iunit08 2.36 µA (was 2.40).

Power: ring_ctrl 1.42 to 1.43 mW at typ in bands 0, 7, 8, 9 and 15 (a scratch operating-point deck
of the cell driving the four tails, `build/h8/exp/pw_vA_typ`; the same before,
`build/h8/exp/pw_c0_typ`); `blk_ring` at typ (`signoff sim build/h8/h8F.toml blk_ring --corner typ
--out build/h8/F_ring_typ`; before: `build/h8/h8.toml`, `build/h8/n0_ring_typ`) reads power_mw 3.633
(was 3.627) at band 5, vint 0.6 V: ring_ctrl 1.436 mW with its 10 µA ib leg (1.436), ring_core 2.197
mW (2.191). ring_core at band 15 was not measured; its tail current there is 2.5% above the previous
cell's at typ (3.30 against 3.22 mA, the operating-point deck).

Split of the new cell's noise at slow, 1 MHz, device by device: each device's own noise from PSP's
operating-point values `sid` (white) and `sfl` (flicker at 1 Hz, ÷ f), 4kT/R for each rppd (its
`r_ac`), times the transfer from a unit AC current across the device (drain to source) to the tail
current, one AC run a device (script `build/h8/exp/split.py`, scratch). It adds to 2.34e−15 without
the ring's four tails, against the bench's 2.43e−15 with them; on the previous cell 3.19e−15 against
3.48e−15 (both with the drains at 0.35 V). Unlike attempt 1's swaps of groups for ideal sources,
these shares add.

| group | white | flicker | sum (/Hz) | previous cell, sum |
|---|---|---|---|---|
| vbn diode | 0.24e−15 | 0.36e−15 | 0.60e−15 | 1.49e−15 |
| bank legs and their rppd | 0.32e−15 | 0.02e−15 | 0.34e−15 | 0.33e−15 |
| pmos diodes dsum, dsub and their rppd | 0.23e−15 | 0.15e−15 | 0.38e−15 | 0.37e−15 |
| copies A and B, their rppd and switches | 0.19e−15 | 0.13e−15 | 0.31e−15 | 0.30e−15 |
| sink (nsk diode, its copy, rppd) | 0.09e−15 | 0.21e−15 | 0.30e−15 | 0.29e−15 |
| the pairs' tails | 0.14e−15 | 0.05e−15 | 0.19e−15 | 0.18e−15 |
| Rd (both pairs) | 0.13e−15 | — | 0.13e−15 | 0.12e−15 |
| the pairs | 0.03e−15 | 0.02e−15 | 0.05e−15 | 0.05e−15 |
| reference, filter, amplifier | 0.05e−15 | 0.00e−15 | 0.05e−15 | 0.05e−15 |
| **sum** | **1.41e−15** | **0.93e−15** | **2.34e−15** | 3.19e−15 |

The pairs' tails (XMt1..XMt4) carry 0.19e−15: a unit current across XMt1 reaches the tails with |H|
= 4.8 against the vbn diode's 5.0. With Rd (9.5 kΩ) between the two sources and a tail on each,
Mi1's 1/gm takes most of XMt1's noise into side 1, so it does not cancel in I1 − I2 as attempt 1
assumed.

Tried and not kept (scratch noise decks at slow on the new cells, drains at 0.35 V, and the port
bench `signoff sim build/h8/h8A1.toml port --corner slow --out build/h8/A1_port_slow`):
- the sink's two devices 16u/2u ng=2 (were 4u/0.5u): 2.30e−15 (−0.13e−15), port_t50 at slow 4.13 ns
  against this cell's 3.80 (`build/h8/A_port_slow`), lag 3.30°; 5% of the noise for a quarter of the
  port's remaining margin.
- the pmos diodes dsum and dsub at 53u/1u ng=16 (were 26.5u/0.5u): 2.27e−15 (−0.16e−15); not kept,
  for the port (attempt 1 measured the fine mirrors at l = 1 µm at 2.8 ns of port share).

Outcome: **not met.** 2.52e−15 /Hz at slow, 1 MHz, against 8e−16 (3.2× over; 2.43e−15 and 3.0× with
the drains at attempt 1's 0.35 V, where attempt 1 read 4.3× and the first cut 33×). Every other
figure listed above holds at all five corners.

What limits it: the white floor. The bench reads 1.53e−15 at 10 MHz, and the split puts 1.41e−15 of
white noise at 1 MHz, so even with no flicker at all the budget is missed by 1.8×. White relative
noise of a mirror chain goes as 4kT·γ·(gm/I)/I: it falls only with more current or more
degeneration. The degeneration is at its headroom (the bank legs keep about 0.2 V of vsd at band 15,
slow, under 0.14 V of Rs, as ring_ctrl's comment says; the ring's tail node averages 0.50 V at slow,
band 9, and 0.41 V at band 15's high edge (least 0.38 V), against the diode's PSP saturation voltage
vdss of 0.33 V at band 9 (vgs 0.60 V) and a higher one at band 15 (vbn 0.75 V), so 0.2 V of rppd
under the tails, the other route this attempt was given, leaves them at or below the edge of
saturation at band 9 and in triode at the top; that route also needs the diode at ratio 1, that is
1.39× the bank current, over ring_ctrl's power). And the current is at ring_ctrl's power row (1.43
of 1.5 mW). Scratch decks at slow with every ring_ctrl current scaled and the diode widened to keep
the ring current (iunit and diode width ×2 and ×4, not re-centred: the ring current fell 7% and 20%;
drains at 0.35 V): 1.33e−15 /Hz at 2.64 mW (typ) and 7.8e−16 at 4.49 mW (`build/h8/exp/P2n_slow`,
`P4n_slow`, `pw_P2_typ`, `pw_P4_typ`). So this topology reaches the budget only at about three times
ring_ctrl's power row; the fine path, with its two mirrored sides, is 1.36e−15 of the 2.34e−15 by
itself.

What would reach it (not tried): tails that are themselves the quiet source, not a mirror of a small
one: the ring's tails degenerated on rppd as V/R legs with their gates on a filtered reference, so
no mirror ratio multiplies anything (by hand, not run: four tails of ~0.45 mA over 0.2 V of rppd
give about 4e−17 /Hz of white noise at 125 C), and the fine control applied where it costs no
standing current; this needs the tail node's headroom (the stage's common mode, 0.38 V least at band
15, slow) re-planned in ring_core. Or, in this topology, ring_ctrl's power row raised to at least
about 4.5 mW (the ×4 scratch deck above, whose ring current was 20% low).

Not done in this attempt: the model fits (model/fits/CORNER.json) and the bench's lock point (band
9, vint 0.537 V) were not refreshed for the new cells (the tuning curves moved by up to 4%, table
above); the model bench's fit will differ from the committed fits until `modelfit` is rerun at each
corner. The loop, model, jitter and spur benches were not run on the new cells.

After attempt 2 (the lead, same stage): ring_ctrl's reference became four cells for DR-3 (docs/review.md,
DR-3; the noise paragraph of cells/ring_ctrl.spice), and the model fits were regenerated on these cells
(`signoff sim signoff/majclk.toml modelfit --corner C`, five corners). slow's N = 16 lock point is now
band 5, vint 0.560 V, and the bench was moved there (its drains stay at 0.50 V, the reading at band 9).
`signoff sim signoff/majclk.toml blk_ctrl_noise --corner slow`: tail current 1.375 mA, S_I/I² 1.07e−12
at 10 kHz, 1.67e−14 at 100 kHz, **2.01e−15 at 1 MHz**, 1.25e−15 at 10 MHz, L(1 MHz) −92.1 dBc/Hz from
it alone; at typ (the same band and vint) 1.73e−15 at 1 MHz. At the earlier point, band 9, the
four-cell reference reads 2.52e−15 at slow, as without it. Not met: 2.5× over the budget.
