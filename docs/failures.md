# Design failures

Each entry: what failed, its cause, its fix. Newest last within each block. "Scratch" means a
private sweep deck outside the repository; every other figure names its bench.

## bias

- **rdy rose at 88% of the settled current, not 80%.** Cause: the rdy comparator's replica
  resistor was set to R/√0.8 from the square law, but in moderate inversion the core current
  goes as about R^−1.3 (a DC sweep of R). Fix: the replica resistor at 1.19 R; rdy now rises at
  80 to 85% of the settled leg current (scratch transients at typ, slow, fast).
- **The core started by itself at 125 C with the start-up device removed** (slow after 1.1 µs,
  fast_hot after 0.2 µs), so a missing start-up device would go unseen at the hot corners.
  Cause: the loop gain of the beta multiplier is about 4 in weak inversion, and hot leakage is
  enough to start it. Fix: a current-limited hold (an NMOS with its gate at vlo, on only while
  the start-up node is high) keeps the zero state dead without the start-up device at all five
  corners, and lets go once the start-up device has kicked the core.
- **The first hold latched the core at 1.4 to 2.9 µA** at typ, fast and slow_cold. Cause: a
  resistive hold (24 µS) gated by the analog start-up node fought the kick and settled in a
  partial state. Fix: the current-limited hold above.

## d2s

- **Duty-cycle σ of 0.62% under mismatch** (scratch, 20 seeds, slow, 950 MHz). Cause: the offset
  of a 3u/0.13u input pair and 1u first inverters. Fix: the pair at 4u/0.2u and the first
  inverters at 2u: σ 0.40%.
- **The first blk_d2s run was void.** Cause: the falling crossing was counted from the wrong
  start, so one measure failed and voided the run. Fix: each fall is counted from its rise, and
  a failed crossing sets its figure to −1 rather than keeping an old value.

## ring_core and ring_ctrl

- **The ring was dead, with the bank reference at 0.15 V.** Cause: the filter PMOS and the
  `fast` bypass NMOS had their terminals in the wrong order, so the bypass grounded the
  reference. Fix: the order corrected (found by printing node voltages).
- **blk_ring read Kvi 56 and Kvp 149 MHz/V, then stopped on a vector one short.** Cause: in
  `compose cp values … 0 -0.1 …` ngspice reads "0 -0.1" as a subtraction. Fix: `(-0.1)`.
- **Bands not monotonic and narrow with vsw = vdd/3** (534 to 1027 MHz at typ, and frequency
  rising as the current fell below the tuning range). Cause: at a fixed swing of 0.8 V the
  symmetric load carries a narrow range of current; below it the swing collapses. Fix: vsw on
  vmid (swing vdd/2), and band 0 kept above the limit by the bank's base leg.
- **A first stage ran at 3 to 5 GHz bare at 600 µA.** Cause: loads at l = 0.26 µm were too fast
  for a 0.6-of-bare wire load at the power budget. Fix: l = 0.5 µm loads.
- **No oscillation at low current.** Cause: an 8 µm input pair gave a stage gain below 1. Fix:
  a 40 µm pair in weak inversion.
- **The band plan is not met** (open: signoff/pending, `blk_ring.f_b0_lo`, `ring.kv_spread`, `majclk:spec:band_low`). Cause:
  with its swing held fixed, the symmetric load tunes only between the diode alone and the bias
  PMOS fully on, about 2:1 to 3:1 in current, and the frequency rises less than linearly with
  the current near the top; a fixed V-to-I then gives Kvi that falls about 6× from band 0 to
  band 15 (blk_ring at typ: band 0 spans 551 to 1051 MHz, band 15 1305 to 1392 MHz).

## presc45 and divctl

- **A three-flop divide-by-4/5 could not be built from these inverting TSPC flops with merged
  gates alone.** Cause: each flop inverts, and a gate merged into a flop's first stage cannot
  invert its inputs (an exhaustive search of the gate choices found none). Fix: one static
  inverter (bn) on b feeds the first flop's merged gate.
- **The first blk_div bench took over 20 minutes and 1 GB for one pass.** Cause: a 2 ps print
  step also set ngspice's largest time step, and every vector was saved. Fix: a 10 ps step (60
  a cycle at the top rate), only the needed vectors saved, three fb edges a pass.
- **mc_slack_ps was not printed at typ.** Cause: values set with `let` before a `tran` are lost
  when the next run starts. Fix: carried in shell variables and computed after the run.
- **Open: presc45 divides by 4 with mc = 1 at 500 MHz at the fast corner** (blk_div at fast:
  fmin_ok = 0, N = 19 divides by 16; at 800 MHz and 2.2 GHz it is exact, and at typ and slow
  500 MHz is exact). Cause not found; a dynamic node disturbed through the long clock-high
  phase at −40 C is a guess, not a finding. Listed in signoff/pending.

## pfd, cp_int and cp_prop

- **lkd's delayed copies came out inverted.** Cause: the delay chains had three inversions
  (inverter, RC, two inverters). Fix: inverter, RC, one inverter.
- **The PFD's transfer had excess gain near zero** (blk_pfd: 34 ps of up − dn at a 20 ps offset,
  539 ps at 500 ps). Causes: the reset NAND loaded the output nodes with a load that depends on
  the other input's state, which delayed the later flop; a cross-coupled latch on the outputs
  had memory; the evaluate devices were slow. Fix: a separate small inverter feeds the reset
  and lkd logic, no latch, 2 µm evaluate devices: 22.0 ps and 503.8 ps (blk_pfd at typ).
- **cp_int up/dn mismatch of 11.7%** over 0.3 to 0.9 V with plain L = 2 µm mirrors. Cause: the
  mirrors' output resistance against the swing of vint. Fix: cascoded mirrors self-biased by a
  resistor, with wide cascodes: 0.85% at typ (blk_cp_int); half-width cascodes gave 2.2%.
- **Bench mistakes.** In `.control`, `vdd` is the node's vector, not the parameter, so measures
  with `val=vh` failed; a `let` made after an `op` is lost when the next analysis opens a new
  plot; `>` inside `.control` is an output redirect (use `gt`). The first PFD bench (7
  instances, 110 ns at a 2 ps step) ran over 11 minutes; it is now 47 ns at a 5 ps step.
- **Open: the PFD's reset pulse is 262 ps at slow** (blk_pfd), over the 100 to 250 ps budget
  (191 ps at typ). Listed in signoff/pending.
- **Open: cp_int's up/dn match at slow is 5.8% over 0.3 to 0.9 V** (blk_cp_int), from 0.84 to
  0.9 V, which lies above that corner's vdd − 0.3 V; 1.9% from 0.3 V to vdd − 0.3 V. Listed.

## bands bench (benches/bands.py)

- **`echo $&x` printed only 6 significant digits.** Fix: `print` with `numdgt=10`.
- **DR-6 read exactly 0 on stand-in cells.** Cause: `option temp` set before `reset` was undone
  by the reset. Fix: set after the reset; the log's "Doing analysis at TEMP" lines confirm it.
- **Band 8 ran 0.1 to 0.25% high and drifted for microseconds after `fast` fell** (typ, scratch).
  Cause, most likely: charge from ring_ctrl's bypass switch onto the 1 pF bank filter. Fix in
  the benches: `fast` = 0 throughout, the filter at its operating point. The switch itself is
  listed (second review, case 2, in signoff/pending).
- **The first version took 750 s a corner.** Cause: a fixed 10 ps step and 40 ns of settling.
  Fix: the kicked ring settles in 5 ns, and each point's step follows from the probe results:
  about 5.5 minutes a corner.
- **A band that did not rise killed the run with no figures.** Fix: every figure that exists is
  printed, the search says what it reached, and the bench then exits non-zero.
- **The bench measured the ring with vsw on vlo while the pll wires vmid.** Cause: the ring's
  swing reference moved to vmid after the bench was written. Fix: the bench's tap is vmid, as in
  cells/pll.spice, and unused bias legs stay open as there.

## loop bench and integration (benches/loop.py, cells/pll.spice)

- **One open-loop pass of the whole pll (280 ns) ran over 8 minutes.** Cause: about 630 PSP
  devices at 3.4 s of wall time a simulated ns (a 30 ns deck: 2774 time points, 11 k Newton
  iterations, 88% of the time in device evaluation). A binary band search on the pll and a
  3.5 µs closed loop would take hours a corner (DR-9). Fix: the band curves on the oscillator
  alone (0.25 s/ns), two short open-loop start passes on the pll, reltol 2e-3 (0 rejected
  points against 20%, the frequency within 0.02% of reltol 1e-3), and the closed loop started
  from the measured locked state: the start pass measures fb over two periods and corrects
  vint once (800.05 MHz at typ), and the reference goes onto the next fb edge.
- **800 MHz lay below band 0 at vmid at typ** (band 0 at vmid: 837 MHz on the oscillator
  deck), and the first loop bench stopped there. Fix: outside bands 0..15 the end band is taken
  and vint moves off vmid (0.568 V at typ).
- **serializer wire counted twice.** Cause: d2s carries the serializer's 150 fF as its own
  `cw_out` by default, and sload adds the same wire. Fix: the pll gives d2s `cw_out=5f`.
- **The block tests read figures from signoff's one-line summary,** which shortens a long list
  ("and 17 more"), so present figures read as missing. Fix: the figures come from the deck's
  own log.
