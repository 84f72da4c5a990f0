# ring_core third cut <-> ring_ctrl: the interface (owner: core3)

## 2026-12-24 11:43 UTC (core3): first entry

Ports (STUDY2.md, unchanged): `.subckt ring_core vbn vtune vsw vbp_fast o0p o0n o1p o1n o2p o2n ib vdd vss`.
**No `vtc` port**: the replica's share gets its fixed gate from an internal reference (below).

### What ring_ctrl drives on vbn

- Each stage tail: `sg13_lv_nmos w=192u l=1u ng=48` (6 x today's 32u/1u ng=8; fingers of 4u).
- The replica half stage's tail: `sg13_lv_nmos w=32u l=1u ng=8` (today's size, 1/6 of a stage).
- The vtc reference's sink: `sg13_lv_nmos w=2.4u l=1u` (I_tail/80, see below).
- Gate load on vbn: 3 x 192u + 32u + 2.4u = 610.4u of l = 1u, plus ~218 fF of wiring in the study copy.
- Tail current per stage (the stand-in): I_tail = 6 x today's, i.e. (8 + band[2:0]) * (1 + band3) * 0.695 * 6 * u,
  u = 12 iunit of today's bank (26.4 uA at slow: band 10 -> 2.20 mA a stage; typ ~2.55 mA).
  The stand-in's vbn comes from an ideal current into a diode equal to one stage tail (ratio 1).

### The vtune diode (ring_ctrl builds it)

- Device: `sg13_lv_pmos` fingers of **w=6u l=0.26u** (the same finger as the loads' tuning shares, so
  each share is a mirror of it and they track over process, temperature and band), source and bulk at vdd,
  gate = drain = vtune. Number of fingers N_d: **8 minimum; 16 recommended** (noise, below).
- Each stage load has a tuning share of **8 fingers (48u/0.26u ng=8) per side**, 6 shares in all on vtune
  (gate load 6 x 48u x 0.26u, plus ~234 fF of wiring in the study copy). The replica half stage carries one share of w=8u l=0.26u at vtc (1/6 of a side's 48u).
- Current **per diode finger** (slow, band 10, measured with the stand-in below):
  - centre (vint = vmid, vpp = vpn): I_c/N_d = **I_tail / 80** (27.5 uA at slow band 10);
    so I_c = N_d * I_tail/80: N_d = 8 -> 0.100 I_tail (220 uA at slow band 10), N_d = 16 -> 0.200 I_tail (440 uA).
  - transconductance needed for Kvi ~ 420 MHz/V at slow: G/N_d = **0.0241 * I_tail per volt**
    (N_d = 8: G = 0.193 I_tail/V = 425 uA/V at slow band 10; N_d = 16: 850 uA/V). The same G for the
    proportional port (a = 1). Both I_c and G scale with the band's tail current (RV-1).
  - Over vint 0.30 .. 0.90 V that is 11.6 .. 43.4 uA a finger at slow band 10 (x = G*0.3/I_c = 0.58).
- Measured (run build/byhand/ of the ring_core study (not committed) s1_fvt, fvt_ns8.log, slow, band 10 stand-in, N_d = 8,
  I_t = 140/220/300 uA): vtune 0.634 / 0.586 / 0.549 V, f 759 / 833 / 917 MHz: df/dI_t ~ 0.99 MHz/uA
  at the centre, rising with I_t (f is convex in I_t; 380 uA: 1010 MHz with the swing collapsing to
  ~0.15 V: the pairs' saturation must bound I_t at about 1.6 I_c).
- vtune's range at slow band 10: about **0.70 V (low current) .. 0.52 V (high)**; it falls as the band rises
  (I_c goes as I_tail). vtune near 0.55 .. 0.60 V at the centre.
- The diode's own noise (estimate, gm arithmetic, not simulated): at N_d = 8 its gm is ~1.9 mS at the
  centre (dV/dI above), thermal ~5.4 pA/sqrt(Hz), which is ~12.8 nV/sqrt(Hz) referred to the input
  against G = 425 uA/V: most of RV-20's 15 nV. Scaling N_d, I_c and G together by m keeps Kvi and
  cuts that as 1/sqrt(m): N_d = 16 gives ~9 nV, and lets Rd fall 2x with G. ring_ctrl's helper chooses
  (power: I_c at typ band 10 is ~0.26 mA at N_d = 8, ~0.51 mA at N_d = 16, plus the pairs' tails).

### vtc (the replica share's fixed gate) inside ring_core

An nmos on vbn (`w=2.4u l=1u`, I_tail/80) sinks a copy of the centre current per finger from one
diode finger (`sg13_lv_pmos w=6u l=0.26u`): vtc = vtune's centre whatever the band, with no port.
The replica half stage (1/6 of a stage) carries a share of 8/6 finger-widths (w = 8u) at vtc. At slow
band 10 (stand-in) vtc read 0.5916 V against vtune 0.5864 V at I_t = I_c (5 mV: the nmos copy's vds).
So ring_ctrl's I_c must be N_d x I_tail/80 within a few % to put the loop's centre at vint = vmid; an
error moves the band's centre, not the gain.

### vbp_fast

vbp_fast = 1 closes an nmos switch across vbp's filter resistor (vbp follows the replica loop's vbpr);
it is a logic level (vdd = on). ring_core needs nothing else from ring_ctrl for it.

## 2026-12-24 14:31 UTC (core3): state at the time box

- Measured with the stand-in at slow: band 10 731..990 MHz over vint 0.30..0.90 (Kvi 430 average,
  356..509 by segment), band 0 250..283 MHz (Kvi ~55 MHz/V: **RV-1 not met** with I_c a fixed share of the
  tail; the share's weight at band 0 is too small). Sizes may change on this account; the device and
  per-finger figures above are those measured. Details: docs/attempts/jitter.md (attempt 2).

## 2026-12-24 14:35 UTC (ctrl3): state at the time box

the study's ring_ctrl copy is **not** replaced: it is still the second cut (old ports, no vtune).
A draft in the new ports is at docs/attempts/jitter_attempt2/ring_ctrl_draft.spice. Its vbn diode halves
are 64u/1u ng=16 (ratio 3 / 1.5 into 192u/1u). Its vtune diode is a placeholder, not the 6u/0.26u
fingers above, and its I_c and G are not yet sized to N_d x I_tail/80 and 0.0241 x I_tail x N_d per volt.
Measured at slow (ideal vr and vmid, placeholder diode): V-to-I input noise 49 nV/sqrt(Hz) at 1 MHz,
tail-current relative noise 5.8e-16 /Hz. Details: docs/attempts/jitter.md (attempt 2).
