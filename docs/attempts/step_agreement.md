# step_agreement: attempts

Row: the largest difference of the transistor loop's and the model's phase-step responses, as a
share of the 0.5 ns step, at most 20%. Missed at slow (27.1%, the CI run of the first repairs) and
slow_cold (27.2%, below).

## Attempt 1 (this stage): locate the delay the model lacks

What was run:
- The loop bench at slow_cold by hand on this stage's cells (repaired d2s, V/R swing reference,
  pumps 1.21x lower, K0 189): `signoff sim signoff/majclk.toml loop --corner slow_cold`. It locks
  (band 7, trim 4, static phase 54.9 ps) and reads step_error_pct 27.18%, overshoot 134.9 ps. Its
  step record (transistor against model, ps): 20 ns −8.5 / 49.1, 40 ns 17.3 / 114.0, 60 ns 77.0 /
  180.0, 240 ns 634.9 / 503.7.
- The model's step response (model/zloop.py's difference equations, with the gains from
  model/fits/slow_cold.json at band 7, trim 4) refitted by hand to that record (scratch script,
  not committed), over a pure delay of 0 to 2 reference cycles and scales of ki, kp and tau: the
  closest is a delay of 2 cycles (40 ns) with ki x0.8 and kp x1.3, 4.5% largest difference; the
  model as it stands gives 27.2%, one cycle of delay alone 21.7%, kp halved 48.6%. So the
  transistor loop is the model's loop with about 40 ns more delay, not a gain error.
- The oscillator alone (bias, ring_ctrl, ring_core; scratch deck on the model fit's netlist, band 7,
  vint 0.63 V) with vpp − vpn stepped by 20 mV, frequency read period by period: at typ the
  frequency first moves the wrong way (−0.40 of the final step at 3 ns) and reaches 50% of the
  step about 21 ns after it; at slow_cold −0.56 at 3 ns and 50% at about 28 ns (with a 5 ns ramp
  in place of the 50 ps step: −0.53 at 8 ns and 50% about 31 ns after the ramp's start). The oscillator's control port has a lag of a reference cycle or more, with a
  right-half-plane-like first response: the replica loop (vbp, 0.6 pF MIM plus ~0.55 pF of load
  gates against a 10 µA OTA, about 12 MHz) must move vbp before a tail-current change shows as
  frequency; at fixed vbp more tail current first widens the swing.
- The same deck at slow_cold with ring_core's replica loop changed (scratch copies of the cells,
  not committed), the 5 ns ramp, times from its start: MIM 0.15 pF: 50% at about 23 ns; no MIM:
  about 20 ns; no MIM and the OTA at 4x its current (40 µA tail, mirror loads 8 µm): about 15 ns,
  90% at about 27 ns, with the wrong-way start down to −0.20, but the oscillator 2.3% faster at the same
  band and vint (the OTA's offset moves the swing).

Outcome: not met. The delay sits in the oscillator's control port (ring_core's replica loop), which
the model (a static Kvi and Kvp per band) does not have. Next: (a) fit the control port's step
response at each corner and put it in model/zloop.py and the time model, so that the bandwidth and
phase-margin rows see it too; (b) speed the replica loop up (no MIM, OTA current x4) and re-centre
the bands, after which the model's lag is fitted again.

## Attempt 2 (RV-7, RV-10): a fast replica loop and a lighter stage in ring_core

What was changed (cells/ring_core.spice; ports, the four 16u/0.5u tails and vbn unchanged):
- The replica loop's MIM on vbp (0.6 pF) is gone; the loads are 12u/0.26u ng=2 (were 24u/0.5u ng=4,
  the same W/L, a quarter of the gate area on vbp and on every stage output).
- The replica OTA is biased from the V/R current iref that ring_core already makes (node nd), not
  from the ib leg: followers 2 x iref each, OTA tail ~42 uA at typ (was 10 uA from ib, 6.3 uA at
  slow_cold), inputs 64u/0.26u ng=8 in weak inversion, mirror 8u/0.5u.
- Input pairs 32u/0.26u ng=4 (were 40u ng=8).
- Every device's fingers are 8 um or narrower (below).

What was run (scratch decks outside the repository, not committed):
- The port step: bias + ring_ctrl + ring_core as in cells/pll.spice (vsw on vmid, ib2/ib3 legs, 10 fF
  on o2p/o2n), vint = vmid, vpp - vpn stepped 0 -> 20 mV with a 50 ps edge at 60 ns (100 ns on the
  first-cut core), frequency period by period from rising zero crossings of o1p - o1n, reltol 1e-4,
  5 ps max step; t50 from the step; wrong-way share = the least normalised frequency in the first
  30 ns; a and tau by least squares of the step response of (1 - a s tau)/(1 + s tau), averaged over
  each period, to the normalised frequency after the step (final value: the mean of the last 20 ns);
  lag = atan(2 pi 2 MHz tau) + atan(2 pi 2 MHz a tau). Kit corner cards as signoff uses them.
- benches/bands.py itself on a scratch netlist (bias, cp_int, ring_ctrl as committed, the scratch
  ring_core) with a header of the corner's kit cards, .temp and vdd, as signoff writes it; DR-8 with
  MAJCLK_DR8=1 at slow.

Figures, first-cut core (cells/ring_core.spice as it stood), band 7: typ t50 21.4 ns, wrong way 45%,
tau 18.9 ns, a 0.58, lag 21.2 deg at 2 MHz; slow_cold t50 29.1 ns, wrong way 68%, tau 23.1 ns, a 0.80,
lag 29.3 deg (the review's 22 / 25 ns, -0.43 / -0.55).

Steps on the way (scratch, each at typ unless named):
- MIM off, OTA at 4x and 8x its current from iref, stage unchanged, band 7: t50 4.6 and 3.1 ns. Those
  runs and the first lighter-stage runs (t50 1.9 to 2.5 ns at band 7, typ and slow_cold) had OTA
  devices with single fingers of 16 to 64 um, outside the kit's PSP cards: a pmos 48u/0.5u with one
  finger carries 3 uA where four fingers carry 106 uA at the same bias. At band 3 (the band nearest
  800 MHz once the stage was lighter) the starved OTA gave t50 10 ns and 31% wrong way at typ, and a
  loop still drifting 0.9% at slow_cold. Fingers of 8 um or less fixed it (t50 2.8 ns at typ band 3
  and slow_cold band 4, no wrong-way start).
- Input pairs 20u ng=4: at slow, band 15 at the compliance floor the ring stopped (peak of o2p - o2n
  10 mV at 30 to 40 ns; bands bench: "b15lo: the ring is not oscillating"); 32u ng=4 oscillates
  there at 234 mV, 40u at 253 mV. Pairs 32u kept.
- The lighter ring with the committed ring_ctrl at iunit 3.6u: at fast band 15's high edge reads
  2515 MHz, past the 2.5 GHz that the bands bench's 8 ps probe step covers (the bench stops: "b15hi:
  2515 MHz has fewer than 50 time steps a cycle"), and at fast_hot band 0's low edge reads 553 MHz
  (spec 600 met, the 540 MHz architecture margin missed). iunit 3.3u (a scratch copy of ring_ctrl,
  the only change) puts them at 2400 and 510 MHz. iunit is ring_ctrl's parameter (helper H2's file,
  being reworked for RV-8 at the same time): reported, not edited.
- The port decks run 01:11 to 01:19 read cells/ring_ctrl.spice from the shared checkout while H2 was
  editing it: rerun on a copy of the committed ring_ctrl (figures below are those reruns).

Figures of this attempt's ring_core (before its swing reference was re-sized for RV-9; the final cell's port figures are in docs/review.md, RV-7, and on the drawn ring in docs/datasheet.md, section 5),
with the committed ring_ctrl at iunit 3.3u (scratch copy), at the band nearest 800 MHz that the
bands run of the same corner prints (band_800):

| corner | band | t50 ns | wrong way | tau ns | a | lag at 2 MHz | step MHz (20 mV) | ring_core mW |
|---|---|---|---|---|---|---|---|---|
| typ | 4 | 2.76 | 0% | 1.97 | 0.58 | 2.24 deg | 9.44 | 1.59 |
| slow | 6 | 3.54 | 0% | 2.77 | 0.42 | 2.83 deg | 7.04 | 1.47 |
| slow_cold | 5 | 2.79 | 0% | 2.12 | 0.48 | 2.26 deg | 11.11 | 1.37 |
| fast | 2 | 2.18 | 0% | 1.81 | 0.39 | 1.80 deg | 11.07 | 1.70 |
| fast_hot | 2 | 2.76 | 0% | 2.20 | 0.37 | 2.17 deg | 6.96 | 1.67 |

(Runs: a scratch port-step script on this core with the iunit-3.3u copy of ring_ctrl,
step at 60 ns, 160 ns. At iunit 3.6u the same decks gave typ band 3 2.76 ns / 2.20 deg, slow band 5
3.51 ns / 2.84 deg, slow_cold band 4 2.74 ns / 2.21 deg, fast band 1 2.13 ns / 1.89 deg, fast_hot
band 1 2.68 ns / 2.12 deg.) No corner starts the wrong way; the response rises after a short delay
(normalised frequency over the period centred 0.9 ns after the edge +0.08, 2.2 ns +0.26, 3.4 ns +0.77,
4.6 ns +0.98, typ), and the fitted a > 0 stands for that delay.

The project's port bench (benches/port.py, helper H4's, not yet committed) on the working tree at
02:00 to 02:14, i.e. this ring_core with ring_ctrl as helper H2 had it then (being reworked for RV-8;
not the committed one): `signoff sim signoff/majclk.toml port --corner C`:
typ band 3 t50 2.78 ns, lag 2.32 deg (tau 1.87 ns, a 0.72); slow band 5 3.55 ns, 2.75 deg (3.03 ns,
0.26); slow_cold band 3 2.73 ns, 2.25 deg (2.41 ns, 0.30); fast band 2 2.25 ns, 1.78 deg (1.74 ns,
0.42); fast_hot band 2 2.61 ns, 2.03 deg (2.24 ns, 0.26); port_wrong_pct 0 at all five.

Bands (benches/bands.py as committed at 8170d41, on the scratch netlist, iunit 3.3u):

| corner | low_mhz | high_mhz | overlap_pct | band_800 | dr6_tm40_pct | dr6_t125_pct |
|---|---|---|---|---|---|---|
| typ | 361.2 | 1894.8 | 68.9 | 4 | +7.95 | -2.44 |
| slow | 320.1 | 1417.3 | 66.6 | 6 | +30.65 | +0.16 |
| slow_cold | 270.8 | 1808.2 | 67.5 | 5 | +0.13 | -16.43 |
| fast | 444.4 | 2400.2 | 70.7 | 2 | +0.11 | +5.02 |
| fast_hot | 509.8 | 2040.2 | 68.5 | 2 | -7.13 | +0.14 |

At iunit 3.6u (committed value): typ 398.0 / 1955.5 / 68.9, slow 352.6 / 1429.6 / 66.3, slow_cold
300.5 / 1883.9 / 67.6; fast stops in the probe (2515 MHz, above), fast_hot's probe 553 MHz low.

RV-10 (DR-8 at slow, MAJCLK_DR8=1, iunit 3.6u start, committed ring_ctrl): the 0.45/0.6 end is at
cw_o x1.615 (226 fF; dr8_f045_ratio 0.751); band 15's high edge there reads 1094 MHz at iunit 3.6u,
1070 at 4.8u, 1026 at 9.7u, 961 at 2.4u (the search's decks dr8_04 to dr8_07): >= 1.0 GHz, against
909 MHz for the first-cut core. vbp there (scratch deck pw.sh, same point, mean over 30 to 40 ns):
32 mV at 3.6u (1093 MHz), 9 mV at 4.8u (1070 MHz): the top sits where vbp reaches its floor, so
past 3.6u more current only widens the swing. The bench's own aim at that end (1050/0.8 = 1312.5 MHz) is not
reached, so it prints no dr8_iunit045 and exits 1, as it did on the first-cut core. At the 0.8/0.6
end dr8_iunit08 = 2.36u.

ring_core's supply at the top (fast, band 15, vint = vdd, iunit 3.3u, pw.sh): 6.53 mW at 2419 MHz
(6.56 mW at 3.6u), against the 8 mW budget; at the port's operating points 1.37 to 1.70 mW.

Outcome: RV-7's port targets met at all five corners (t50 2.2 to 3.5 ns against 5 ns, lag 1.8 to
2.8 deg against 5 deg); RV-10 met (1094 MHz >= 1.0 GHz); bands met at all five corners with iunit
3.3u, which ring_ctrl's owner has to adopt (with 3.6u fast's top outruns the bench's probe step and
fast_hot's band 0 misses the 540 MHz margin). RV-9 not met at slow (dr6_tm40_pct +30.7% against 25%;
was +53.8%). Not done here: the model's port response refitted from these figures, the loop bench's
step_agreement on the new core.

## Outcome in the CI run of this stage (5fc1136)

With this ring_core, the ring_ctrl of RV-8, both pumps 1.28x lower, the model carrying each corner's
fitted port response (model bench and loop bench fit it from benches/port.py's deck) and K0 217:
step_error_pct 6.9% typ, 11.2% slow, 15.6% slow_cold, 10.0% fast, 6.1% fast_hot against 20%; step
overshoot 38.7 to 56.8 ps. **Met at every corner**; `model.vco_lag` left `signoff/pending`.
