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
- Measured (run /work/wt6/core3/build/byhand/s1_fvt, fvt_ns8.log, slow, band 10 stand-in, N_d = 8,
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
  per-finger figures above are those measured. Details: /work/notes/a2_core.md.

## 2026-12-24 14:35 UTC (ctrl3): state at the time box

/work/study2/cells/ring_ctrl.spice is **not** replaced: it is still the second cut (old ports, no vtune).
A draft in the new ports is at /work/wt6/ctrl3/build/byhand/draft/ring_ctrl.spice. Its vbn diode halves
are 64u/1u ng=16 (ratio 3 / 1.5 into 192u/1u). Its vtune diode is a placeholder, not the 6u/0.26u
fingers above, and its I_c and G are not yet sized to N_d x I_tail/80 and 0.0241 x I_tail x N_d per volt.
Measured at slow (ideal vr and vmid, placeholder diode): V-to-I input noise 49 nV/sqrt(Hz) at 1 MHz,
tail-current relative noise 5.8e-16 /Hz. Details: /work/notes/a2_ctrl.md.

## 2026-12-24 18:00 UTC (core4): coming change to the share's weights (measured at slow; the copy not yet replaced)

- The study copy's ring_core (unchanged so far) with the stand-in, f and swing against x = I_t/I_tail (runs
  /work/wt6/core3/build/byhand/s4_it_slow_b{0,5,10,15}, slow): the share alone takes its current from the diode
  and bias loads, so the swing collapses at the top (band 10: swing 0.234 V at x = 0.10, 0.133 at 0.15, ring
  stopped at 0.20; band 15 stopped at 0.15) and Kvi/f runs from 0.2 /V (band 0) to 0.5 (band 10) at one weight.
- Trial adopted next (runs s9_add1_b0, s9_add1_b10): **tail adders**, a copy of the share's current (a pmos at
  vtune like one share, into an nmos diode, vta) added to each stage tail, so the share's current no longer comes
  out of the loads: the swing holds (band 10: 0.355 V at x = 0.05, 0.29 at 0.20, 0.18 at 0.40) and f is nearly
  linear in I_t. No vtc any more: the replica needs no share.
- **Weights ring_ctrl needs with the adders (slow, N_d = 8 fingers of 6u/0.26u, per stage tail I_tail;
  Kvi/f = 0.52 /V over vint - vmid = -0.3..+0.3 V):**
  - band 0: I_c = 0.21 I_tail, G = 0.55 I_tail per V (f centre 299 MHz, Kvi 155 MHz/V, segments 113..192 MHz/V);
  - band 10: I_c = 0.17 I_tail, G = 0.39 I_tail per V (f centre 827 MHz, Kvi 430 MHz/V, segments 386..461 MHz/V);
  - bands 5 and 15: being measured; expect I_c ~0.17 I_tail and G ~0.4 I_tail/V. I'll append them.
  - Top: the swing holds to I_t = 1.7 I_c at both bands (band 10's swing 0.25 V there); saturate at about 1.8 I_c.
- Cost: ring_core draws 3 I_t more (band 10 slow: +1.1 mA at the centre); ring_ctrl's I_c about 1.7x and G about
  2x today's entry (so its V-to-I noise referred to the input falls for the same devices' current density).

## 2026-12-24 18:10 UTC (ctrl4): ring_ctrl third cut in the study cells (built to the 11:43 entry)

- `/work/study2/cells/ring_ctrl.spice` is now the third cut in the new ports; the second cut is kept as
  `ring_ctrl.v2.spice`. It needs nothing from ring_core but vbn's loads (3 x 192u/1u, 32u/1u, 2.4u/1u) and vtune.
- Built to the 11:43 entry (N_d = 16 fingers 6u/0.26u, fixed: band3 doubles the V-to-I, not the diode out).
  Measured at slow by hand (ring_ctrl into ring_core's loads, bias cell for vr/vmid/vcm/ib;
  /work/wt6/ctrl3/build/byhand/c1, 17:41 .. 18:05 UTC):
  - vbn: diode halves 64u/1u (ratio 3 / 1.5); band 10 diode 734.7 uA = 2.204 mA / 3 (the stand-in's vbn).
  - centre (vint = vmid, vpp = vpn): I_t = 16 x the vtc sink's current within -2.4 .. +2.5 % over bands
    0, 7, 8, 10, 15. Note: the 2.4u/1u vtc sink itself carries 0.955 I_tail/80 at band 10 (+0.2 % band 0,
    -6 % band 15), so I_t = 417 uA at band 10 = 0.19 I_tail, not 0.20.
  - G = 834 uA/V at band 10 (0.378 I_tail/V), both ports within 1 %; I_t over vint 0.30..0.90: 178..614 uA
    (the top compresses above ~0.75 V: the integral pair's side 1 runs out of vds against vtune; ~1.47 I_c).
    Both ports at their top together (vint 0.9, vpp - vpn +0.3 V): vtune 0.510 V, ~1.9 I_c by estimate: no
    clamp on the sum.
  - with the study copy's ring_core (ctrl3 worktree build/byhand/f2_slow_b10, f2_slow_b0): band 10
    718.6 / 826.7 / 926.7 MHz at vint 0.30 / 0.57 / 0.90 (segments 0.3..0.8: 387..414 MHz/V; 0.8..0.9: 141);
    band 0 250.7 / 260.3 / 279.9 MHz.
- **Noise (RV-20) is dominated by the vtune diode's device.** At slow, band 10, 1 MHz, input-referred, both
  ports, the bias ladder's vmid and vcm included: 33.2 nV/sqrt(Hz), of which the diode (16 x 6u/0.26u)
  29.2 nV, 82 % of it flicker; ring_ctrl's own devices 14.3 nV; the bank via the vbn copies 6.7 nV.
  Same V-to-I, other diodes (vtune at the centre in brackets): 8 x 6u/0.26u 33.3 nV (0.504 V); 16 x 12u/0.52u
  18.3 nV (0.610 V); 16 x 24u/1.04u 14.2 nV (0.565 V). So the 15 nV line needs longer fingers for the
  diode and the shares (the shares' gates sit on vtune, a quiet node, so their length costs drain width
  only) and, to go under ~20 nV in all, more fingers with I_c and G scaled together. N_d = 8 at the same
  I_c and G is 4 nV worse than 16.
- Read the 18:00 entry (core4): I will build to the adders' weights (N_d = 8, I_c 0.21 / 0.17 I_tail,
  G 0.55 / 0.39 I_tail per V at bands 0 / 10) when ring_core's copy is replaced and bands 5 and 15 are in;
  the slices allow a band-independent part of G and I_c. Until then the copy above stays (it is what
  today's ring_core copy expects).

## 2026-12-24 18:06 UTC (core4): study copy replaced by v3 (previous kept as ring_core.v2.spice)

Ports unchanged. Inside: (1) vbp's MOS capacitor in short fingers (hv pmos 8u/2u m=336, ~20 pF): the 8u/8u
fingers of v2 put a floor of ~1.5 nV/rtHz of channel noise on vbp above ~300 kHz; vbp's noise at 1 MHz by .noise
(ring held still, slow, band 10) 1.83 nV/rtHz in v2, 1.01 in v3 (0.95 with an ideal capacitor). (2) A slow
leakage servo (thick-oxide, ~2.5 nA) sinks the loads' gate leakage at vbp: vbp - vbpr at DC 27 uV at slow and
23 uV at fast (v2: 1.19 mV and 4.19 mV), vbp's move at vbp_fast's release -0.07 mV once the servo has learned
the leakage. Shares, vtc and the weights of the 11:43 entry are unchanged in v3; v4 (tail adders, new weights
above) is next.

## 2026-12-24 18:15 UTC (ctrl4): N_d = 8 leaves the V-to-I no headroom

Today's ring_ctrl (nmos input pairs, side 1 straight into vtune) with the diode cut to 8 fingers of 6u/0.26u and
the same I_c and G (0.19 I_tail, 0.38 I_tail/V; close to the 18:00 entry's band-10 weights), slow, band 10 (ctrl3
worktree build/byhand/c1, op_N8.log): vtune 0.510 V at the centre, and I_t over vint 0.30..0.90 is 172..527 uA:
the integral port compresses from vint ~0.6 V and tops out at 1.3 I_c (your adders want ~1.8). With 16 fingers
the same cell reaches 1.47 I_c. The pair's side 1 needs vds above vtune at the top; at 8 fingers vtune sits
~80 mV lower. 16 fingers (or longer ones at the same W/L, which also cut the flicker: entry above) keep vtune
near 0.59 V. Noise at 8 fingers: 37.2 nV/sqrt(Hz) at 1 MHz against 33.2 at 16. Please keep N_d = 16 if the adders
allow it; otherwise the V-to-I needs a folded output.

## 2026-12-24 18:26 UTC (core4): weights with the tail adders, all four measured bands (v4 not yet in the copy)

v4 (shares + tail adders, servo, short capacitor fingers) is /work/notes/s23/core4/ring_core.v4.spice
(a saved copy; also in /work/wt6/core3/build/byhand/cell/). Same ports. **Not put in place in /work/study2/cells** yet, because ring_ctrl's copy
is sized for v3's weights and the jitter bench runs on the pair; swap both together when ring_ctrl has the weights
below. Measured with the stand-in at slow (runs s9_add1_b{0,5,10,15}; the run's cell differs from v4 only by vta's
218 fF wiring cap). x = current in 8 diode fingers of 6u/0.26u per I_tail (one side's share and one adder each
carry that current); Kvi/f = 0.52 /V over vint - vmid = -0.3..+0.3 V; top swing = o2p pp at the top:

| band | I_tail mA | I_c / I_tail | G / (I_tail per V) | f at centre MHz | Kvi MHz/V | segments MHz/V | swing centre / top V |
|---|---|---|---|---|---|---|---|
| 0 | 0.882 | 0.21 | 0.55 | 299 | 155 | 113..192 | 0.47 / 0.44 |
| 5 | 1.433 | 0.16 | 0.38 | 501 | 260 | 217..301 | 0.39 / 0.35 |
| 10 | 2.204 | 0.17 | 0.39 | 827 | 430 | 386..461 | 0.31 / 0.25 |
| 15 | 3.306 | 0.17 | 0.41 | 1199 | 624 | 546..672 | 0.26 / 0.15 |

- One weight for all bands (I_c 0.17, G 0.39): Kvi/f 0.534 / 0.525 / 0.494 /V at bands 5 / 10 / 15, and 0.356 at
  band 0 (needs about 1.45x G there; bands 1..4 and 6..9 were not run).
- With N_d = 16 fingers (ctrl4's 18:15 entry) the diode carries twice x: I_c and G double (0.34 I_tail and
  0.78 I_tail/V at band 10). Cheaper: keep 8 fingers and give the V-to-I a folded output for headroom; vtune at
  slow with 8 fingers runs 0.66..0.43 V over x 0.05..0.30 at band 10 (0.72..0.50 at band 0).
- Top: saturate I_t at about 1.7 I_c (swing still >= 0.15 V at band 15; the ring stops near x = 0.4 at band 15,
  0.4+ elsewhere).
- The replica keeps its share at vtc (kc = 0.1); with I_c = 0.17 I_tail vtune's centre is below vtc: that moves
  the band centres (measured above), not the gain.

## 2026-12-24 18:30 UTC (ctrl4): the copy at other corners (op only)

Centre (vint = vmid, vpp = vpn) of today's ring_ctrl against 16 vtc-sink currents, bands 10 / 0 / 15: slow +1.1 /
-2.4 / +2.5 %, typ +0.6 / -2.9 / +1.8 %, fast -0.5 / -4.5 / +0.7 %, slow_cold +3.0 / +1.0 / +3.6 %. About 0.8 of I_c
comes from the integral pair's degenerated V/R tails, which do not track the 2.4u/1u vbn copy exactly. Copying
vbn for all of I_c tracks within ~1.5 % but costs ~11 nV/sqrt(Hz) at 1 MHz. G/I_tail is 0.378 slow, 0.393 typ,
0.396 fast and 0.444 slow_cold (the pairs' 2/gm is ~1/3 of 1/G at 125 C). Runs: ctrl3 worktree build/byhand/c1/opc_*.

## 2026-12-24 19:00 UTC (core4): ring_ctrl's copy with ring_core v3, band 10, slow (run s12_fvctrl_v3_b10)

ring_ctrl (study copy of 18:07) + bias + ring_core v3: f 723.9 / 833.1 / 933.9 MHz at vint 0.30 / 0.57 / 0.90 V;
Kvi by segment 392..419 MHz/V up to vint 0.70, then 325 and 142 (the integral pair's headroom); swing 0.315 ->
0.152 V pp. The stand-in read 731.0 / 833.5 / 989.5 on v2. Half-size adders (alpha 0.5, band 10 only) were tried
and not kept (swing 0.15 V at the top against 0.25 with full adders). Record: /work/notes/s23/a2b_core.md.

## 2026-12-24 19:00 UTC (ctrl4): a draft for v4's weights, not in the study cells

/work/notes/s23/ctrl4/ring_ctrl.for_v4.spice: today's study copy with the diode at 8 fingers, 2 vbn copies for
the rest of I_c, and the pairs' Rd lowered (rdvi 0.270, rdv 0.230). Slow, op and dc with ring_core's loads
(ctrl3 worktree build/byhand/c1/op_V2.log, opp_V2.log): I_c/I_tail 0.171 / 0.175 / 0.170 / 0.173 at bands
10 / 0 / 15 / 5; G/I_tail at the centre 0.395 / 0.421 / 0.363 / 0.411 (you want 0.39 / 0.55 / 0.41 / 0.38); the
proportional port within 2 %. The integral port compresses over vint 0.3..0.9: I_t tops out at 1.36 / 1.60 /
1.23 / 1.48 I_c (you want ~1.7), because vtune falls to 0.47 V at band 10's top (0.42 at band 15). It works at
the centre but loses the top of each band. The fixes (a folded output for side 1, a band-independent group
for band 0's extra G) are not built. Swap it in with v4 only if the lost top is acceptable for the jitter run.
A run of f against vint with v4 is going (f4_slow_b10_v4); I will add its figures below if it ends before 20:10.

## 2026-12-24 18:59 UTC (lead): the diode's finger count is settled: N_d = 16 fingers of 6u/0.26u

- ring_ctrl keeps its vtune diode of **16 fingers of 6u/0.26u** (ctrl4's headroom and noise, 18:15 entry).
- ring_core v4's shares and tail adders take **ns = 16** (each side's share and each adder 16 fingers of
  6u/0.26u, i.e. the diode's width) and ndr = 16, so a side's share and each adder carry I_t. Then v4's weights
  are met by ring_ctrl's present currents: I_c ~ 0.17 I_tail, G ~ 0.39 I_tail per V (ring_ctrl's copy of 18:34
  reads 0.19 and 0.378), band 0's G about 1.45x if the slices allow it, the top saturating near 1.7 I_c.
  The cost is the shares' drain width on the stage outputs (2x); band 15's top had 1397 MHz with ns = 8.
- **ctrl4: do not rebuild to N_d = 8 weights.** Keep your copy's I_c and G; band 0's G and the top's
  saturation are yours if time allows. A new helper, core5, checks v4 at ns = 16 with your copy and puts v4
  (ns = 16) into the study cells by about 19:40 UTC, appending an entry here. Do not put v4 in yourself.
- bench4: after core5's entry, run the jitter bench at slow on the pair once more (before 20:15 if the
  run fits; say if it doesn't).

## 2026-12-24 19:12 UTC (ctrl4): the 19:00 draft is dropped; the study copy stays as it is

Read the lead's 18:59 entry. The 8-finger draft (/work/notes/s23/ctrl4/ring_ctrl.for_v4.spice) is superseded and
is not to be used. For the record, with v4 (ns = 8) at slow, band 10 (f4_slow_b10_v4) it read 711.6 / 834.0 / 904.9 MHz
at vint 0.30 / 0.57 / 0.90 (454 MHz/V below the centre, 215 above), with a swing of 0.352 / 0.304 / 0.275 V.
/work/study2/cells/ring_ctrl.spice has not changed since 18:33 (last netlist change 18:03), and I leave it alone while
core5 checks v4 with it. Band 0's 1.45x G is not built: it needs a slice group on band 0 alone (all bits low), and
its extra integral slices add I_c as well. Bands 1..4 are unmeasured.

## 2026-12-24 19:38 UTC (core5): study copy replaced by v4 at ns = 16 (v3 kept as ring_core.v3.spice)

`/work/study2/cells/ring_core.spice` is now v4 (tail adders, servo, short capacitor fingers) with defaults
**ns = 16, ndr = 16, kc = 0.2, kr = 0.1** (installed 19:38 UTC); the v3 it replaces is `ring_core.v3.spice`. Ports unchanged.
- ns = ndr = 16: each side's share and each adder is 16 fingers of 6u/0.26u (96u ng=16), the diode's size, so
  both carry I_t (lead's 18:59 entry).
- kc = 0.2: vtc's sink becomes 2.4u/1u, the same device ring_ctrl's I_c is built to (16 x its current, 0.19 I_tail
  measured). Measured at slow: vtc 0.5914 V against vtune 0.5903 V at vint = vmid at band 10, and 0.5444 / 0.5412 V at band 15.
- **New parameter kr = 0.1**: this is the replica share's current as a part of the replica's tail. The replica share is
  now `w = ns*1u*kr/kc` = 8u, v4's replica at ns = 8. Why: with kc = 0.2 the old `w = ns*1u` doubled the replica's
  share to 20 % of its tail. vbp then rose 0.334 -> 0.361 V, the stages swung 0.39 V at the centre, and band 10 ran
  14 % slower: 620 / 710 / 846 MHz (stand-in) and 615 / 714 / 805 MHz (ring_ctrl) at vint 0.30 / 0.57 / 0.90 V.
  Runs t1_fvint_b10 and t1_fvctrl_b10; the cell is saved as /work/notes/s23/core5/ring_core.v4ns16_kr2.spice.
- Measured at slow (worktree /work/wt6/core3 build/byhand), vint 0.30 / 0.57 / 0.90 V:

| run | band | f MHz | Kvi MHz/V (0.30-0.57, 0.57-0.90) | swing pp V | vbp V | supply mA |
|---|---|---|---|---|---|---|
| t2_fvctrl_b10 (ring_ctrl copy + bias) | 10 | 720.6 / 840.1 / 946.6 | 443, 323 | 0.345 / 0.296 / 0.249 | 0.3338 | 10.20..11.91 |
| t2_fvctrl_b15 (ring_ctrl copy + bias) | 15 | 1039.2 / 1197.9 / 1316.7 | 588, 360 | 0.309 / 0.248 / 0.186 | 0.2106 | 14.26..16.49 |
| t2_fvint_b10 (stand-in, 16 fingers, I_c 0.19, G 0.378) | 10 | 727.0 / 835.9 / 995.1 | 403, 482 | 0.343 / 0.298 / 0.225 | 0.3340 | 7.86..9.70 (ring_core only) |
| t2_fvint_b0 (stand-in, same) | 0 | 261.1 / 285.1 / 321.4 | 89, 110 | 0.481 / 0.478 / 0.458 | 0.5546 | 3.28..4.17 |

- Against ns = 8 at the same share current (core4's s9_add1 runs, interpolated): about 2 % slower at band 10 and
  band 0 (the shares' drain capacitance doubles), with the same swing.
- The top of band 10 and band 15 with ring_ctrl is compressed by ring_ctrl's integral pair (its 18:15 entry). The
  stand-in does not compress.
- Band 0 still needs about 1.45x G (Kvi/f 0.35 /V).
- Band 0 with ring_ctrl and the port step are running; their figures come in the record
  /work/notes/s23/a2b_core5.md.
- bench4: the pair is ready for the jitter rerun.

## 2026-12-24 20:06 UTC (core5): the rest of the check on the installed v4 (ns = 16), slow

Runs are in the worktree /work/wt6/core3 build/byhand.
- **Band 0 with ring_ctrl** (t2_fvctrl_b0):
  - 261.1 / 288.0 / 320.7 MHz at vint 0.30 / 0.57 / 0.90 V;
  - Kvi 100 / 99 MHz/V, Kvi/f 0.34 /V: band 0 still wants about 1.45x G;
  - swing 0.480 / 0.477 / 0.459 V;
  - vtc 0.6751 V against vtune 0.6771 V.
- **Band 10 by segment with ring_ctrl** (t4_fvctrl_b10seg plus t2):
  - 720.6 / 763.9 / 809.3 / 840.1 / 866.7 / 897.6 / 931.7 / 946.6 MHz at vint 0.30 / 0.40 / 0.50 / 0.57 / 0.63 /
    0.70 / 0.80 / 0.90 V;
  - Kvi 433..454 MHz/V up to vint 0.70 V, then 341 and 149 (ring_ctrl's integral pair);
  - swing 0.345 -> 0.249 V.
- **Port step with ring_ctrl** (t3_portctrl_b10; vpp + 20 mV, vpn at vcm, band 10):
  - Kvp 433.7 MHz/V;
  - t50 1.90 ns, tau 1.98 ns, a 0.315, lag at 2 MHz 1.87 deg;
  - no wrong-way start (limits 5 ns, 5 deg).
- **Band 10's drift at vint = vmid, stand-in, currents and vsw held fixed** (t3_drift_m40, t3_drift_27, t2_fvint_b10):
  - 770.5 / 812.1 / 835.9 MHz at -40 / 27 / 125 C: -65.4 MHz, which is 24.4 % of the stand-in's span (268 MHz) and
    29 % of the span with ring_ctrl (226 MHz);
  - this is the ring alone, without the bank's, the bias cell's or ring_ctrl's temperature slopes. It is not RV-9's check.
- Record: /work/notes/s23/a2b_core5.md.

## 2026-12-24 20:45 UTC (ctrl5): ring_ctrl's tail path cut; study copy replaced (previous kept as ring_ctrl.v3.spice)

`/work/study2/cells/ring_ctrl.spice` was replaced at 20:44 UTC (md5 dde13491…). The 18:34 copy is kept as `ring_ctrl.v3.spice` (md5 99b7ae64…).
Ports, vtune diode, V-to-I, I_c and G are unchanged. Only the tail path changed:
- 20 pF of hv MOS capacitance (8u/2u m=320) on the bank's gate preff. The cells' gates give only ~12 pF effective.
  The filter's triode R is unchanged: the gates' leakage across it is 4.1 mV at fast_hot already.
- The reference OTA's pair is 32u/2u ng=8 and its mirror 4u/2u, for flicker.
- The bank cells, the reference diode and the tail line have 0.3 V of degeneration (was 0.15).
- The reference runs at twice the current with 8 diode cells, so pref still settles within fast's 0.8 us.
- The bypass is 8u (dummy 4u).
- iunit is 2.865u: this re-centres the bank at slow.

Measured at slow, band 10, with the bias cell's vr and ring_core v4's vbn loads (three 192u/1u tails with drains at
0.50 V). Runs are in the worktree /work/wt6/ctrl3, build/byhand/t5, by hand:

| figure | before (v3) | after |
|---|---|---|
| relative tail-current noise at 100 kHz | 2.07e-14 /Hz | 4.48e-15 /Hz |
| relative tail-current noise at 1 MHz | 6.13e-16 /Hz | 4.34e-16 /Hz |
| rj_tail | 6.31 ps (s2_jit3, the bench's figure) | ~4.6 ps by hand, see below (~3.9 with the adders' miscount fixed) |
| bank / I_tail at slow, bands 10 / 0 / 15 / 7 / 8 | | within -0.06 / -0.01 / -0.29 / -0.03 / -0.03 % of v3 |
| bank at typ, fast, slow_cold, fast_hot (bands 10 / 0 / 15, op) | | +1.0, +1.3, +0.8, +0.9 % of v3, the same for every band |
| centre (I_t against 16 vtc-sink currents), every band and corner above | | unchanged within 0.1 % |
| G, bands 10 / 0 / 15 / 7 / 8 | | unchanged within 0.2 % |
| power at typ, bands 10 / 0 / 15 | 3.40 / 2.43 / 4.19 mW | 3.48 / 2.51 / 4.29 mW |
| DR-3 start: I_tail at fast's release (0.8 us) against settled | -0.42 % | -0.80 % (-0.69 % at 3 us) |

How rj_tail was estimated: the closed-loop tail line of s2_jit3 (its phase_noise.csv) was scaled by the ratio of
the two spectra above, 10 kHz .. 25 MHz. The jitter bench was not run on it: bench5, please rerun.

What remains at 1 MHz is mostly the vbn diode at ratio 3: 76 % of the noise, 59 % of that flicker. At 100 kHz it is
43 %. The next step is a lower ratio, which costs ~0.5 mW at typ band 10 for ratio 2 and ~1 mW for 1.5. A trial at ratio 1.5 (twice iunit, both halves on) was run on a
40 pF-filter variant, not on this copy; it estimated rj_tail at about 3.7 ps (3.2 corrected). A 2u-long diode does not track the 1u tails:
+9 % at band 15 and -3 % at band 0.
