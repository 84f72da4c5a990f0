# The jitter row: attempts

Bound (specification, row `jitter`): jitter.rj_ps ≤ 10 ps at slow, 10 kHz to 25 MHz at 800 MHz,
on the extracted ring (an estimate). The architecture's noise budget (DR-10) gives the ring with
its tail path 5 ps, i.e. L(1 MHz) ≤ −96 dBc/Hz at slow.

Starting point (the lead's `signoff sim signoff/majclk.toml jitter --corner slow`, drawn ring,
16:57 UTC, build/lead/jit_slow): rj 60.8 ps; ring replica path 57.8 ps (ring_replica_l1m_dbc
−75.2 dBc/Hz, ring_kvbp_mhz_v −5067), stage thermal 12.3, tail path 12.2, ring low-frequency part
6.9, pumps 3.0, PFD and divider 0.3, assumed crystal 0.2 ps.

## Attempt 1 (h25, 2026-12-23): the replica path's noise, analysed, and a trial on the schematic

Everything below is on copies of the cells (build/h25/cells/, build/h25/cells_base/); nothing has
been adopted into cells/ or into the drawn cell.

### Analysis: where vbp's noise comes from

Method. The deck is ringnoise's `replica` deck rebuilt by hand (build/h25/ana/split.py): slow
corner (ss, 125 C, 1.14 V), ring_core alone, its six outputs forced to the balanced level
0.946719 V and vbn to 0.554102 V (the values of the lead's slow run's ringnoise_noise deck), ib an
ideal 10 µA, vsw an ideal vdd/2, `.noise` of v(vbp) with vbp free. The kit's OSDI devices print no
per-device split, so the split is by **swapping devices for noiseless copies**: the kit's lv PSP
cards copied with fnto, fntedgeo and every flicker coefficient (nfalw, nfblw, nfclw, nfaedgelw,
nfbedgelw) at 0; a resistor's noiseless copy is a G element of the resistance read at the op
(rppd's flicker and thermal both off). Each group's figure is the run with only that group noisy
and everything else quiet; the groups' powers add up to the total within 0.3 % at 100 kHz, 1 MHz and 10 MHz (the
sources are uncorrelated), and the run with everything quiet leaves 0.55 nV/√Hz (junction and
gate noise, left on). The schematic and the lead's extracted deck give the same total at 1 MHz
(48.63 against 48.61 nV/√Hz).

To turn a spectrum into picoseconds: the lead's slow run's closed-loop high-pass
|1/(1 + H)|² (its phase_noise.csv, closed over free-running replica column), times 1/f², integrated
over 10 kHz to 25 MHz, against the same integral of the lead's vbp spectrum, scaled to its 57.8 ps
(`rj_share` below; the shares add in power). The loop weights 100 kHz to 3 MHz most (the loop's
high-pass is −30 dB at 100 kHz, −2.9 dB at 1 MHz, +1.4 dB of peaking at 3 MHz).

vbp noise at slow (nV/√Hz, only that group noisy) and its share of the replica path's rj
(run build/h25/ana/base, 17:14 UTC):

| group (devices) | 100 kHz | 1 MHz | 10 MHz | rj share, ps |
|---|---|---|---|---|
| all | 105.0 | 48.6 | 38.1 | 57.8 |
| swing-reference resistors Ra, Rb (XRa, XRb) | 17.3 | 17.3 | 17.3 | 20.8 (XRb 20.1, thermal) |
| XMrp (the \|vgs\| device) | 26.8 | 16.4 | 15.0 | 19.7 |
| iref's mirror XMnd, XMnc and pass XMps | 41.1 | 24.7 | 22.3 | 29.5 (XMnd 21.0, XMnc 20.7, mostly thermal) |
| iref's resistor R1 (XR1) | 6.5 | 6.5 | 6.0 | 7.7 |
| swing reference's OTA and its bias (XMib … XMqd) | 22.5 | 12.1 | 7.9 | 14.1 |
| replica amplifier input pair XMa1, XMa2 | 23.2 | 11.2 | 9.1 | 13.3 |
| its followers and sinks XMf1, XMf2, XMs1, XMs2 | 17.4 | 9.5 | 8.3 | 11.4 |
| its mirror load XMl1, XMl2 | 19.4 | 8.3 | 6.1 | 9.8 |
| its tail and bias XMpt, XMpr, XMin | 1.9 | 1.1 | 1.0 | 1.3 |
| replica half stage XMri, XMrt, XMrd, XMrb | 80.9 | 26.7 | 11.5 | 31.6 (XMrb 28.1, XMrd 11.3, XMrt 9.2, XMri 0.7) |
| stage devices (vbp's gate loads) | 0.6 | 0.6 | 0.5 | 0.7 (the quiet floor) |

Reading. The swing reference side (sref: Ra, Rb, XMrp, iref's mirror and R1, its OTA) makes
44 ps of the 57.8 (in power, 58 %), mostly **thermal** current noise of XMnd, XMnc, XMrp and Rb
into sref's ~10 kΩ; the replica half stage makes 31.6 ps, mostly the **flicker of the bias load
XMrb** (and XMrd, XMrt), which the replica loop copies onto all six loads at once; the replica
amplifier 20 ps. The two halves differ in what can be done: sref carries no signal (the port goes
through the tails and the replica loop), so it can be filtered far below the loop's band; vbp and
the replica loop cannot be filtered without losing RV-7's port speed, so their noise must come
down by area and current.

### What was changed (a copy: build/h25/cells/ring_core.spice)

Variants, each alone, by the same deck (build/h25/ana/var.py, total vbp noise and the weighted
estimate; 18:11 UTC):

| variant | vbp @1 MHz, nV/√Hz | est. replica rj, ps | ring_core supply at the op |
|---|---|---|---|
| baseline | 48.6 | 57.8 | 1.63 mA |
| replica ×2 | 44.8 | 53.3 | 1.99 mA |
| replica ×4 | 42.8 | 51.0 | 2.70 mA |
| amplifier devices larger (below) | 48.1 | 57.0 | 1.65 mA |
| 2 pF MIM on sref to vdd, no series R | 47.7 | 53.8 | 1.63 mA |
| sref RC: rhigh 0.5u×400u (~1.1 MΩ) + 2 pF MIM | 32.1 | 38.9 | 1.63 mA |
| sref RC: 10 nmos 0.15u/10u in triode + 4 pF MIM | 31.6 | 37.5 | 1.63 mA |
| replica ×4 + amplifier + OTA current ×1.5 | 41.9 | 49.8 | 2.73 mA |
| all of it (the trial) | 19.5 | 23.2 | 2.73 mA |

The trial (all of it):
- **Replica half stage ×4** (XMri, XMrt, XMrd, XMrb at four times the width, same finger width and
  length, so the same low level at four times the current): −6 dB on its noise; three more stage
  tails' worth of current, about +1.08 mA at slow (a tail carries ~359 µA there: the lead's run's
  tail_ua; ring_core's supply at the analysis op 1.63 → 2.73 mA with the amplifier's extra
  current, 1.14 V); vbp's gate load 7 → 10 loads.
- **Replica amplifier**: inputs XMa1, XMa2 at l = 0.5u (was 0.26u), the mirror XMl1, XMl2 16u/1u
  (was 8u/0.5u), followers XMf1, XMf2 32u/0.5u and sinks XMs1, XMs2 32u/2u (W/L kept, four times the
  area), the OTA tail XMpt six times its diode (was four) for the heavier vbp.
- **sref filter**: the multiplier's output is now srq; ten nmos 0.15u/10u in series with their
  gates at vdd (triode, no DC current so no flicker) from srq to sref, and a 4 pF MIM (51.6 µm
  square) from sref to **vdd**: sref is a drop below vdd and the loads hang from vdd, so a cap to vdd
  keeps the swing following the supply as the unfiltered reference does; a cap to vss would turn
  supply noise above the filter's corner into swing noise. The follower XMf2's gate is the only
  load on sref.

What is left in the trial (split.py on the trial copy, build/h25/ana/s_v7, 18:12 UTC): replica
half stage 15.9 ps (XMrb 14.2), amplifier inputs 11.5, followers and sinks 9.2, mirror 7.8, the
filter chain 2.4, the whole sref side 1.0 ps.

### What was run

All at slow, on the schematic ring (the private configurations build/h25/majclk_h25.toml and
build/h25/majclk_h25_base.toml: copies of signoff/majclk.toml with `[library] schematic` on
build/h25/cells/ (the trial) or build/h25/cells_base/ (unchanged copies of cells/), the `[[cell]]`
ring_core layout entry removed, and the jitter bench's time-out raised from 40 to 90 minutes in
these copies only), each command under `nice -n 19` from the repository's root:

| run (UTC) | command | figures |
|---|---|---|
| jit_base_try1, 17:18 | `signoff sim build/h25/majclk_h25_base.toml jitter --corner slow --out build/h25/jit_base` | timed out at 40 minutes beside the CI run (its own edge deck ran 23 minutes against 75 s in the lead's run); no figures |
| jit_v7, 18:20 to 18:30 | `signoff sim build/h25/majclk_h25.toml jitter --corner slow --out build/h25/jit_v7` | below |
| jit_base, 18:30 to 18:39 | `signoff sim build/h25/majclk_h25_base.toml jitter --corner slow --out build/h25/jit_base` | below |
| port_v7, 18:39 | `signoff sim build/h25/majclk_h25.toml port --corner slow --out build/h25/port_v7` | below |
| port_base, 18:43 to 18:55 | `signoff sim build/h25/majclk_h25_base.toml port --corner slow --out build/h25/port_base` | below |
| settle, 18:55 | build/h25/ana/settle/settle.sp by hand (`ngspice -b`): the trial's ring_core alone, vsw stepped from vdd (iref = 0) to vdd/2 at 1 µs | below |
| bands_v7, 18:55 to 19:01 | `signoff sim build/h25/majclk_h25.toml bands --corner slow --out build/h25/bands_v7` | below |
| bands_base, 19:02 to 19:07 | `signoff sim build/h25/majclk_h25_base.toml bands --corner slow --out build/h25/bands_base` | below |

Jitter bench at slow (figures in ps unless named; both runs at band 10 of the committed
model/fits/slow.json, which is the drawn ring's fit: on the schematic ring 800 MHz is out of reach in
band 10, ringnoise left vint at the range's floor 0.35 V, ring_vint_in_reach = 0, at 807.9 MHz
(baseline) and 811.6 MHz (trial)):

| figure | lead, drawn ring (16:57) | jit_base, schematic | jit_v7, trial |
|---|---|---|---|
| rj_ps | 60.8 | 66.0 | **32.1** |
| rj_ring_replica_ps | 57.8 | 62.9 | **25.1** |
| ring_replica_l1m_dbc | −75.2 | −74.4 | −82.3 |
| ring_kvbp_mhz_v | −5067 | −5513 | −5525 |
| rj_ring_thermal_ps | 12.3 | 12.4 | 12.4 |
| rj_tail_ps | 12.2 | 13.5 | 13.7 |
| rj_ring_lowfreq_ps | 6.9 | 7.4 | 7.4 |
| rj_pumps_ps | 3.0 | 3.0 | 3.0 |
| rj_pfd_div_ps | 0.3 | 0.3 | 0.3 |
| rj_ref_ps | 0.2 | 0.2 | 0.2 |
| ring_l_1mhz_dbc (ring with tail path, free-running) | −74.8 | −74.1 | −80.4 |
| l_1mhz_dbc (closed loop) | −77.6 | −76.9 | −83.2 |
| fom_db | −128.6 | −128.1 | −132.8 |
| ring_mw (ring_core + ring_ctrl) | 2.63 | 2.52 | 3.69 |

The measured replica share (25.1 ps) agrees with the analysis deck's estimate for the trial
(23.2 ps, which is scaled to the drawn ring's kvbp; the schematic's is 9 % higher).

Control port (RV-7: 50 % within 5 ns, lag ≤ 5° at 2 MHz), band 9 at vmid 0.57 V:

| figure | port_base | port_v7 (trial) |
|---|---|---|
| port_t50_ns | 4.28 | **4.98** |
| port_lag_deg | 3.45 | 4.15 |
| port_tau_ns, port_a | 4.01, 0.19 | 3.88, 0.48 |
| port_wrong_pct | 0 | 0 |
| port_kvp_mhz_v | 398 | 404 |

Start of the sref filter (settle): sref's error against the unfiltered srq 0.45 V 3 µs after
iref starts, 0.30 V at 40 µs, 0.11 V at 100 µs, 12 mV at 200 µs, 1.1 mV at 400 µs (a final time
constant of about 46 µs, i.e. about 10 MΩ for the chain; at the start the chain's devices sit near
vdd with little gate drive and the filter is slower still). At the op the filter leaves sref
1.0 mV above the trial's srq (3.2 mV below it at iref = 0): the chain's leakage at 125 C.

Bands bench at slow (schematic ring):

| figure | bands_base | bands_v7 (trial) |
|---|---|---|
| low_mhz (band 0, low edge) | 262.9 | 261.1 |
| high_mhz (band 15, high edge) | 1354.9 | 1357.3 |
| overlap_pct | 65.6 | 65.6 |
| band_800, f800_mid_mhz | 9, 817.6 | 9, 821.3 |
| band 10's edges, MHz | 758.1 .. 1020.7 | 761.0 .. 1027.0 |
| kvi_mhz_v | 403.2 | 409.2 |
| dr6_tm40_pct, dr6_drift_span_pct (RV-9; within 25 %) | 12.4, 12.4 | 16.0, 16.0 |
| port_t50_ns, port_lag_deg | 4.28, 3.45 | 4.98, 4.15 |

Only slow was run; typ, slow_cold, fast and fast_hot were not.

### Outcome

Not met, and not adoptable as it stands.

- The trial halves the jitter on the schematic at slow: rj 66.0 → 32.1 ps, the replica path
  62.9 → 25.1 ps (ring_replica_l1m_dbc −74.4 → −82.3 dBc/Hz), the other sources unchanged within
  0.2 ps (jit_base against jit_v7). The row (10 ps) stays far off, and not only because of the
  replica path: with the replica path at zero the trial's other sources would still make about
  20 ps (stage thermal 12.4, tail path 13.7, low-frequency 7.4, pumps 3.0, in power), each of the
  first two alone over 10 ps, and DR-10's 5 ps for the ring with its tail path is exceeded four
  times over by them.
- RV-7 holds on the schematic with no margin: t50 4.98 ns (limit 5 ns; 4.28 ns unchanged), lag
  4.15° (limit 5°). vbp carries 10 load gates instead of 7 and the OTA's inputs are twice as long;
  the drawn ring adds wiring to vbp, so the drawn trial would very probably fail RV-7 (not run:
  there is no drawn trial).
- The sref filter has no fast-start bypass: it settles in about 200 µs at slow (12 mV left; 0.45 V
  still off 3 µs after iref starts; the sequencer's band search starts about 2.6 µs after rdy,
  32 + 100 reference cycles by model/seq.py), against
  the 40 µs lock row. ring_core has no `fast` port, and adding one changes cells/pll.spice, the
  drawn cell and every bench that wires ring_core's ports (benches/spice.py ring_bench,
  benches/ringnoise.py's two circuits, benches/bands.py's decks). The filter's noise benefit is
  the largest single step (57.8 → 37.5 ps estimated on its own; it adds no load to vbp, but the
  port was not run on the filter alone).
- Power: ring_mw 2.52 → 3.69 mW at slow (the replica ×4 is most of it).
- Bands at slow: the ends and overlap unchanged within 0.7 % (band 0 262.9 → 261.1 MHz, band 15
  1354.9 → 1357.3 MHz), band 10 +0.4 to +0.6 %; RV-9's drift of the band nearest 800 MHz (9) at −40 C grew 12.4 → 16.0 % of
  a span (within 25 %; the cause, replica, amplifier or the filter's chain at −40 C, not isolated).

Whether it should go into cells/ring_core.spice and the drawn cell: not as a whole. The sref
filter is worth adopting once it has a bypass (and a start-up bench shows the band search sees
the settled swing); the replica ×4 and the amplifier's larger devices only with RV-7's margin
restored on the drawn ring (more OTA current or a lighter vbp). Cost of adoption: the 4 pF MIM is
a 51.6 µm square, about 40 % of the cell's area by the brief's measure (10 pF about the whole
cell), unless it can sit over the devices with the cell's routing kept below Metal5 (not checked);
the replica ×4 adds three half stages' devices (3 × 32u/0.26u, 3 × 32u/1u, 6 × 12u/0.26u), the
amplifier's followers, sinks and mirror four times their area, its inputs twice; the chain is ten
0.15u/10u nmos. All the changes are DC-neutral by construction (the replica at the same current
density, matched follower shifts, no DC current in the filter), and the trial's band 10 at vint
0.35 V moved only +0.46 % (807.9 → 811.6 MHz), so no iunit re-centring is expected at slow (the
other four corners not run); but ring_core's re-extraction and the model bench's refit of all five
model/fits (kvbp, the port's tau and a: a 0.19 → 0.48, Kvi 403 → 409 MHz/V at slow) are needed,
and the bands bench with RV-9's drift at all five corners.

### Next step

1. The sref filter with a fast-start bypass (a switch across the chain while `fast` = 1, as
   ring_ctrl's bank filter has): a `fast` port on ring_core and the bench and top-level wiring
   that goes with it, or a bypass timed inside the cell from iref's start; then the start-up bench.
   The chain's resistance rises steeply at slow_cold (less gate drive): size it at that corner.
2. The replica half stage's flicker (15.9 ps left, XMrb 14.2): area costs current here (the
   replica must match a stage), so ×4 bought only 6 dB for 1.1 mA. Compare with the
   architecture's alternative in RV-7 (control at the loads, the replica amplifier setting the
   tails), where the replica's noise would enter through the tails and RV-8's filtering.
3. The replica amplifier (16.7 ps left: inputs 11.5, followers and sinks 9.2, mirror 7.8): the
   inputs' flicker with longer devices and more current, with the port's margin bought back first.
4. The row itself needs the stage thermal (12.4 ps) and the tail path (13.7 ps) down as well:
   more ring current (the ring is at 2.5 mW against the architecture's 4 to 8 mW for ring_core) and
   RV-8's tail-path work; this attempt did not touch them.

## Attempt 2 (issue 19, part 1, 2026-12-24): the third cut's topology on study copies at slow

Session 22 (11:03 to 15:45 UTC). Three helpers worked on copies of the cells outside the repository (a study folder, with a private
signoff configuration that points its schematic at the copies and drops ring_core's layout entry),
from 11:03 UTC with a time box of 13:45 UTC. The machine was suspended from about 12:50 to 14:28
UTC (no file anywhere in the work folders changed in that window) and the helpers' sessions broke
off from about 11:50; each stopped at 14:29 to 14:35 UTC with its part unfinished. **No jitter figure
was made on the third cut**, so this attempt has no figure by source yet; it goes on in the next
session. What was built and measured, each figure read by hand from the named run's log (run
folders under each study's build/byhand/, not committed):

**ring_core, first pass** (docs/attempts/jitter_attempt2/ring_core_study.spice; ports `vbn vtune vsw
vbp_fast o0p o0n o1p o1n o2p o2n ib vdd vss`, no `vtc` port):
- stages 6× today's (pair 192u/0.26u ng=24, tail 192u/1u ng=48, loads 72u/0.26u ng=12, load MIM
  6 × 118 fF); a tuning share of 48u/0.26u ng=8 a side beside each bias load, gate vtune, the same
  6u/0.26u finger as ring_ctrl's vtune diode (docs/attempts/jitter_attempt2/interface.md);
- the replica half stage at today's size (1/6 of a stage), its share (8u/0.26u) at a fixed gate vtc
  made inside the cell (an nmos 2.4u/1u on vbn sinks I_tail/80 from one diode finger: vtc read
  0.5916 V against vtune's centre 0.5864 V at slow, band 10);
- vbp behind rhigh 0.5u/440u (about 1.4 MΩ at slow) into an hv pmos MOS capacitor to vdd (84 × 8u/8u,
  about 20 pF at slow) plus the stages' 12 bias-load gates (about 2.5 pF): a corner of about 5 kHz
  at slow; an nmos switch across the resistor while vbp_fast = 1; the replica loop's own output
  `vbpr` with 0.5 pF to vdd for its dominant pole (its stability not checked);
- the drawn ring's slow extraction (Magic, capacitance only, the run s02_slow of 2026-12-24) summed by
  net and scaled ×6 on the stage nets (outputs 22.2 to 22.5 → 133 to 135 fF), as if the 6× stage
  were drawn as six rows of today's stage in parallel.

Probes (slow unless named, build/byhand/probe, about 11:25 UTC): an lv pmos 8u/8u as a MOS capacitor
is 736 fF and leaks 0.53 nA at slow, 2.2 nA at fast; across a filter at a 10 kHz corner that is
about 12 mV (slow) and 42 mV (fast) of offset whatever its area, so an lv MOS capacitor can't serve.
The hv pmos 8u/8u is 243 fF at slow with no gate current in the model. rhigh 0.5u/400u reads 1.29 MΩ
at slow and 1.13 MΩ at fast.

f against vint with an ideal stand-in for ring_ctrl (vbn from an ideal I_tail into a diode equal to
a stage tail, I_tail 2.204 mA at slow band 10; vtune from a 48u/0.26u ng=8 pmos diode fed
I_t = 8·I_tail·(1/80 + 0.0241·(vint − vmid)); vbp_fast = 0):

| run (slow) | f over vint 0.30 → 0.90 V | Kvi | single-ended swing (pp) |
|---|---|---|---|
| s2_fv_slow_b10 (band 10, 11:50 to 12:05 UTC) | 731.0 → 989.5 MHz (833.5 at 0.57 V) | 430 MHz/V averaged; 356 to 509 by segment | 0.310 → 0.086 V |
| s2_fv_slow_b0 (band 0, same time) | 250.2 → 282.9 MHz | about 55 MHz/V | 0.41 to 0.47 V |

- df/dvtune about −1.9 GHz/V at band 10's centre; ring_core's supply 7.09 mA there (8.1 mW at 1.14 V).
- vbp − vbpr (the load gates' leakage across the filter resistor): 1.19 mV at band 10, 0.32 mV at
  band 0 (op, slow). At fast one 72u load leaks 1.17 nA, so about 10 mV of offset is expected there
  (an estimate from one device, not a run).

**ring_ctrl, a draft** (docs/attempts/jitter_attempt2/ring_ctrl_draft.spice, new ports; not put
into the study's copy): the bank's structure kept with a cell of 12u/1u ng=2 (a quarter of today's
gate area, so a ~3× bank keeps about 25 pF on preff and DR-3's quick start), a unit of 8 cells, the
vbn diode as two halves of 64u/1u ng=16 (mirror ratio 3 with band3 = 1, 1.5 with band3 = 0); the
V-to-I as two nmos pairs cut into band slices (8, 1, 2, 4) switched under their tails so that G and
the standing current go as 8 + band[2:0], side 1 into vtune and side 2 back through a degenerated
1:1 pmos copy; vmid through a triode filter onto 1.5 pF; the vtune diode a placeholder, not the
interface's device. Run once at slow (n1_slow, 11:43 to 11:49 UTC: three 192u/1u tail copies, band 5,
vint 0.56 V, ideal vr, vmid and vcm, 1 pF on vtune):
- tail-current relative noise at 1 MHz 5.8e−16 /Hz (target about 7e−16 for the tail path's 3 ps at
  a sensitivity of −0.4; today 2.0e−15), at 1.36 mA a tail, not yet re-centred on the interface's
  2.20 mA at band 10;
- the V-to-I's noise referred to the input, both pairs: 49.3 nV/√Hz at 1 MHz, 28.0 at 10 MHz
  (target 15 at 1 MHz: **3.3× over**); dvtune/dvint 0.242;
- ring_ctrl's own supply 1.81 mA at slow (2.07 mW), the tail copies apart.

**Benches**: the private configuration was checked on the unchanged copies (schematic, old ports):
`signoff sim <study configuration> jitter --corner slow` at 11:09 to 11:16 UTC read rj 66.96 ps
(replica 63.85, thermal 12.50, tail 13.57, low-frequency 7.54, pumps 3.01, PFD and divider 0.30,
reference 0.23; kvbp −5513 MHz/V; fom −128.11 dB; 6.97 minutes of wall time, 10.68 CPU-minutes),
within about 1.5 % of attempt 1's schematic baseline (66.0). `benches/spice.py`'s ring_bench was
rewritten to wire both cells by the names of their ports (branch bench3, commit 6fd4339, not merged:
it lands with the cells); ringnoise.py's tuning-path and gain passes are half written (not
committed); jitter.py (rj_tuning_ps, the budget by source) and port.py are not changed yet.

**Not run**: band 15 and the band pitch against the fine range, the port step (RV-7), vbp's noise
and df/dvbp, the start and vbp_fast's release step, RV-9's drift, slow_cold and fast, the two copies
together, and every jitter source on the third cut.

**Findings of session 22** (settled in session 23, below):
1. With the share's standing current a fixed fraction of the tail current, band 0 tunes only about
   55 MHz/V (Kvi/f 0.21 /V against band 10's 0.52 /V): RV-1's fine range as a fixed share of the band
   does not hold, because at band 0 vbp sits high and the share is a small part of the load's
   conductance. To try: the share sized against the bias load's conductance; the standing current
   set against vbp's level.
2. At band 10 the swing falls from 0.31 to 0.09 V as vint rises, since the share adds load
   conductance at a fixed tail current; near vint 0.9 V the ring is close to stopping, and Kvi rises
   356 → 509 MHz/V over the range. The V-to-I's saturation must bound I_t at about 1.6 I_c.
3. The stages' lv gates leak across vbp's filter resistor (about 1 mV at slow, about 10 mV at fast
   estimated): a lower resistor on more capacitance (MIM stacked over the hv MOS capacitor), or a slow
   replica loop with the filter inside it (RV-19's alternative), which absorbs the leakage.
4. The V-to-I's white floor goes as 1/current: 15 nV/√Hz needs about 3 to 4× the draft's pair
   current (an estimate from gm arithmetic, no split run), which presses on ring_ctrl's 3.5 mW. The
   interface's vtune diode alone is about 12.8 nV/√Hz referred to the input at 8 fingers and about 9
   at 16 (gm arithmetic).

### Session 23 (2026-12-24, 17:05 to 21:30 UTC): the second pass, and the first figure by source

Helpers worked on the study copies again, each in its own worktree, one ngspice thread a run, at
slow (ss, 1.14 V, 125 C, passives wcs) unless named; their run folders are under each worktree's
build/byhand/ and are not committed. The copies as they stood at the end are in
docs/attempts/jitter_attempt2/ (ring_core_v4.spice, ring_ctrl_study.spice, the interface file as
interface.md); the first pass's copies stay beside them. The benches' changes are on branches
bench3 and ripple3 (not merged: they land with the cells). Nothing in cells/ changed.

**ring_core v3, then v4** (ports unchanged; the stand-in for ring_ctrl as in the first pass):
- **vbp's leakage**: a slow servo of thick-oxide devices (about 2.5 nA, integrating on 2 pF) sinks the
  stages' load-gate leakage at vbp, so the filter resistor carries none: vbp − vbpr at DC 27 µV at slow
  and 23 µV at fast (1.19 and 4.19 mV before; op runs s5_op_v2/v3 at slow and fast). The slow
  transconductor into the capacitor that the brief preferred was not built: with one integrator its
  offset is I_leak/(ω_u·C), the resistor's at the same bandwidth (worked by hand, not simulated).
  After a 1 nA leakage step vbp − vbpr is back within 10 % in 3.4 ms at slow and 0.32 ms at fast
  (s8_istep_v3_slow/fast). vbp's step at vbp_fast's release once the servo has learned the
  leakage: −0.07 mV, +0.03 mV after 300 µs (s8_release_v3_slow). Open: the first release after
  power-up, before the servo has learned, still sees 1.2 mV at slow for a few ms.
- **vbp's MOS capacitor in short fingers**: 336 hv pmos fingers of 8u/2u in place of 84 of 8u/8u
  (same area, about 20 pF at slow). The long fingers' channel noise put a floor on vbp: 1.83 nV/√Hz at
  1 MHz before, 1.01 after, 0.95 with an ideal capacitor (.noise with the ring held still, runs
  s7_noise_v2_slow, s7_noise_v3b_slow).
- **Tail adders (v4)**: a split of a static half stage (s4_split) showed the share's current coming
  out of the diode and bias loads at a fixed tail: at band 0 the bias load is saturated and the diode
  near threshold, so the share barely moves the swing; at band 10 the swing collapses at the top.
  Each stage's tail now gets a copy of I_t (a pmos at vtune the size of a side's share into an nmos
  diode, node vta), so the share's current adds to the stage's instead: the swing holds and f rises
  about linearly with I_t. One weight gives Kvi/f 0.49 to 0.53 /V over bands 5 to 15 and 0.34 to 0.36
  at band 0 (needs about 1.45× G there; not built).
- **The diode's finger count**: ring_ctrl's helper needed 16 fingers of 6u/0.26u in the vtune diode
  for the V-to-I's headroom; the lead settled N_d = 16, and v4's shares and adders went to 16 fingers
  (ns = ndr = 16), kc = 0.2 (vtc's sink the same 2.4u/1u device ring_ctrl's I_c copies), and a new
  parameter kr = 0.1 that keeps the replica's share at 10 % of its tail (at kr = kc = 0.2 band 10 ran
  14 % slow: docs/failures.md).
- **With ring_ctrl's copy** (v4 at ns = 16, slow, runs t2_fvctrl_b10, t2_fvctrl_b15, t2_fvctrl_b0):

| band | f at vint 0.30 / 0.57 / 0.90 V (MHz) | Kvi by segment (MHz/V) | single-ended swing pp (V) |
|---|---|---|---|
| 0 | 261.1 / 288.0 / 320.7 | about 99 | 0.48 → 0.46 |
| 10 | 720.6 / 840.1 / 946.6 | 433 to 454 up to 0.70 V, then 341 and 149 | 0.345 → 0.249 |
| 15 | 1039.2 / 1197.9 / 1316.7 | 588, then 360 | 0.309 → 0.186 |

  The top of band 10 compresses above vint 0.70 V: ring_ctrl's integral pair runs out of drain
  voltage (below). ring_core's supply at band 10 is 10.2 to 11.9 mA at slow over vint.
- Port step with ring_ctrl's copy at band 10 (t3_portctrl_b10): Kvp 433.7 MHz/V, t50 1.90 ns, lag at
  2 MHz 1.87°, no wrong-way start (limits 5 ns and 5°).
- Band 10 over temperature with the stand-in at vint = vmid (currents and vsw held; the ring alone,
  not RV-9's check): 770.5 / 812.1 / 835.9 MHz at −40 / 27 / 125 C.

**ring_ctrl, the copy in the new ports** (installed 18:01 UTC, last netlist change 18:03):
- the bank as the first pass's draft with iunit 2.85u: band 10's vbn diode carries 734.7 µA
  (2.204 mA a stage at ratio 3); diode halves 64u/1u (ratio 3 or 1.5);
- the vtune diode 16 fingers of 6u/0.26u; band3 doubles the V-to-I slices;
- the integral port single-ended nmos pair slices whose standing current makes about 0.8 of I_c (the
  rest 3.4 copies of ring_core's vtc sink on vbn); the proportional port differential slices (a = 1);
  tails degenerated by 0.15 V of rppd; the tail line and vmid filtered by 4 MΩ of rhigh on about
  10 pF of hv MOS capacitance;
- centre I_t = 16 vtc-sink currents within −2.4 to +2.5 % over bands 0, 7, 8, 10, 15 at slow
  (−4.5 to +3.6 % over typ, fast and slow_cold, op only); G 834 µA/V at band 10, both ports within
  1 %; I_t tops out at 1.47 I_c (the integral pair's side 1 runs out of vds against vtune);
- the V-to-I's noise at 1 MHz referred to the input, both ports, the bias cell's vmid and vcm: 33.2
  nV/√Hz against RV-20's 15. By device: the vtune diode 29.2 (82 % flicker), the proportional mirror
  8.9, Rd 7.1, the bank through the vbn copies 6.7, the pairs 5.0, the I_c copies 5.0, the pair
  tails 4.7 (ngspice's `.noise` with one point per summary lists each of the kit's devices' parts;
  their sum equals inoise). 16 fingers of 24u/1.04u would give 14.2 for the diode, but the shares
  must use the same finger;
- the tail current's relative noise at 1 MHz, band 10, vr from the ladder: 6.13e−16 /Hz (vbn diode
  46 %, preff's filter nmos 18 %);
- power 2.74 mW at slow band 10, 3.40 mW at typ band 10, 4.19 mW at typ band 15 (about 3.5 allowed);
- DR-3's start at slow without the ring: at fast's release the tail current is 0.42 % below its
  settled value.

**The benches** (branch bench3): ringnoise holds vtune at its operating value in the thermal part,
reads vbp's noise with the filter and servo in the deck, and forces vbp and vtune by ±3 mV through
1 Ω for df/dvbp and df/dvtune (a DC current sized for the filter put vbp at −0.19 V once the servo was
in); its frequency passes count from 20 ns (the 6× ring still grows at 6 ns, and kicks placed by the
early frequency drifted off the cycle: the ISF check read +6.4 dB before, +0.36 after). jitter.py adds
the tuning path (ring_ctrl's .noise on vtune with ring_core's gates as its load, times df/dvtune,
through 1/(1 + H)) as rj_tuning_ps, and prints each source beside its budget.

**The figure by source at slow** (`signoff sim <study configuration> jitter --corner slow`, the
schematic copies with the drawn ring's extraction scaled 6× inside ring_core; the copies named by
their md5 in each run's record):

| source (budget, ps) | stub ring_ctrl (stub_jit2, 17:14 UTC) | v3 + ring_ctrl (s2_jit2, 18:40 UTC) | v4 + ring_ctrl (s2_jit3, 19:45 UTC) |
|---|---|---|---|
| replica path, vbp with its filter (3) | 3.00 | 2.23 | 2.08 |
| stages' thermal noise (5) | 5.18 | 5.18 | 4.92 |
| tail path (3) | 3.15 | 6.57 | 6.31 |
| ring's low-frequency part (3) | 3.03 | 3.02 | 3.17 |
| pumps and Rp (3) | 3.01 | 3.01 | 3.01 |
| tuning path (2) | 3.76 | 2.82 | 3.01 |
| PFD, divider, reference (2) | 0.38 | 0.38 | 0.38 |
| **rj_ps** (row ≤ 10) | 8.85 | 10.06 | **9.83** |
| fom_db (stretch −140 at typ) | −140.05 | −139.53 | −139.12 |

The stub column is an ideal ring_ctrl (an ideal V/R bank and V-to-I into the 16-finger diode), not
a design. In s2_jit3: ring f0 800.3 MHz at vint 0.484 V, band 10, trim 21, df/dvtune −1666 MHz/V,
df/dvbp −4978 MHz/V, Kvp 432.9 MHz/V (port bench). The loop's model is still the second cut's fit.
Read against its physics by splitting copies of the decks by hand (bench3's record):
- the tail path lies mostly below 1 MHz: the bank's reference about 2.6 ps, the bank filter's triode
  resistor about 3.5, the legs and the vbn diode at ratio 3 about 4.4, the tails' own noise about 2.2;
  and ringnoise counted the tail adders' current as tail current on v4 (8.00 against 6.82 mA), which
  makes rj_tail_ps about 1.17× high;
- the tuning path is mostly the vtune diode's flicker (about 28 nV/√Hz at the input from it alone);
- the tail and tuning paths share the bank, but their correlation is worth only ±0.25 ps (a .noise of
  both together with each sign of the coupling).

**Second round (20:10 to 21:30 UTC).**
- The bench's miscount was mended on bench3: ringnoise now tells ring_core's tail adders from the
  stage tails, so the tail path's sensitivity is the bank's own tail current. Run s2_jit4 (the same
  copies as s2_jit3): rj 9.28 ps, the tail path 5.41.
- ring_ctrl's tail path cut (copy of 20:44 UTC; the 18:34 copy kept beside it in the study folder):
  20 pF of hv MOS capacitance on the bank's gate preff (the cells' gates gave only about 12 pF), the
  reference amplifier's pair 32u/2u and mirror 4u/2u for flicker, 0.3 V of degeneration in the bank
  cells, the reference diode and the tail line (was 0.15), the reference at twice its current into 8
  diode cells so that preff still settles within fast's 0.8 µs, iunit 2.865u. By hand at slow, band
  10 (ctrl3 worktree, t5): the tail current's relative noise 4.48e−15 /Hz at 100 kHz (was 2.07e−14)
  and 4.34e−16 at 1 MHz (was 6.13e−16); the centre and G unchanged within 0.2 % over five corners;
  3.48 mW at typ band 10, 4.29 at band 15; the tail current at fast's release 0.80 % below its
  settled value (was 0.42 %; a count with the ring and divider not run).
- **Run s2_jit5** (20:50 to 21:02 UTC, ring_core v4 md5 e39792c5…, ring_ctrl md5 dde13491…):

| source (budget, ps) | s2_jit5 |
|---|---|
| replica path (3) | 2.08 |
| stages' thermal noise (5) | 4.92 |
| tail path (3) | 4.02 |
| ring's low-frequency part (3) | 3.17 |
| pumps and Rp (3) | 3.01 |
| tuning path (2) | 3.01 |
| PFD, divider, reference (2) | 0.38 |
| **rj_ps** (row ≤ 10) | **8.55** |
| fom_db | −139.93 |

- At typ (the FoM's stretch row is judged there): s2_jit_typ1 (20:36 to 20:49 UTC, ring_ctrl of
  18:34, the miscount mended) rj 10.81 ps, fom_db −137.72; **s2_jit_typ2** (21:04 to 21:17 UTC, the
  same copies as s2_jit5) rj 9.42 ps (replica 2.46, thermal 5.10, tail 4.04, low-frequency 3.75,
  pumps 3.36, tuning 3.86, PFD/divider/reference 0.31), fom_db −138.43 against −140.
  The typ point is off-centre: jitter.py took band 7 from the second cut's typ fit and moved vint
  to 0.77 to 0.80 V to reach 800 MHz, where the tuning gain is about 1.7× slow's; a centred band at
  typ was not run, so how much of the FoM's miss that explains is not known.
- The port bench on the copies (ring_ctrl of 18:34): fast, band 6 at vmid, Kvp 410.5 MHz/V, t50
  1.74 ns, lag 1.59° at 2 MHz (s2_port_f1); fast_hot, band 4, Kvp 278.4 MHz/V, t50 2.19 ns, lag 1.93°
  (s2_port_fh1); no wrong-way start (limits 5 ns and 5°).
- The bands bench on the copies (branch ripple3: the third cut's ports, and every frequency pass
  read in a late window after a settling check, since the 6× ring starts slowly where its swing is
  small and the edges of bands 9 to 13 read up to 4.7 % high before; the edges now agree with a
  late reading by hand within 0.07 % at slow). ring_core e39792c5…, ring_ctrl dde13491…:

| figure | slow (bands7_slow) | fast (bands6_fast) | slow_cold |
|---|---|---|---|
| band 0 low / band 15 high edge (MHz) | 253.95 / 1317.09 | 399.18 / 2108.37 | 252.31 / 1464.0 (bands6_slow_cold, failed at DR-10's step pass; read from its log) |
| least overlap (%) | 58.87 | 64.10 | 70.92 (ring_ctrl of 18:34, by hand) |
| span, least / most (% of f) | 24.06 / 34.40 | 23.04 / 37.02 | 2.09 / 50.51 (the same) |
| band nearest 800 MHz, its Kvi (MHz/V) | 10, 442.8 | 5, 360.5 | 10, 725.1 |
| drift −40..125 C (% of a span; RV-9 ≤ 25) | 17.73 | **31.11** | about 12.2 |
| DR-10 (%) | 8.20 | 5.52 | failed |
| port t50 / lag at 2 MHz | 2.167 ns / 1.911° | 1.774 ns / 1.608° | not measured |

  At slow_cold band 0 barely tunes (4.3 % of its centre) and its low edge lies above band 1's: not
  explained yet. DR-10's shortfall is vbp's: after a band step with vbp_fast = 1 vbp moves with a
  time constant of about 100 ns (the bypass switch or the replica amplifier's drive into about 22 pF;
  not split). The bands bench costs 13.3 CPU-minutes at slow with the settling check (8.5 before).
- What stands in the way of the budget: the tail path, now mostly the vbn diode at mirror ratio 3
  (76 % at 1 MHz; ratio 1.5 estimated at about 3.2 ps for about 1 mW more at typ); the tuning path,
  the vtune diode's flicker (longer fingers for the diode and the shares together); the ring's
  low-frequency part. The power: ring_core 10.2 to 11.9 mA at slow band 10 and ring_ctrl 3.48 mW at
  typ put the PLL near the 18 mW planned at typ (not measured on the copies).

**Outcome of attempt 2 so far.** The topology meets the jitter row on schematic copies at slow (8.55
ps against 10), with four of the seven sources over their budgets. It is not the product: the cells,
their drawing, the loop's fits and the five corners are issue 19's parts 2 and 3 and issue 20, and
the row stays on signoff/pending until the sign-off run reads it met. Not run on the copies: every
corner but slow and typ for jitter, the loop, model, duty, spur and startup benches.
