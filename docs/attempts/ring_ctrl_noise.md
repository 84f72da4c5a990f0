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
