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
