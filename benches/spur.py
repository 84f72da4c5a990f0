#!/usr/bin/env python3
"""spur: the reference spur at lock, from the PFD and both pumps in transistors (signoff bench `spur`).

signoff runs it once a corner from the project's root, with SIGNOFF_HEADER (the corner's models,
.temp, .param vdd), SIGNOFF_NETLIST (bias, pfd, cp_int, cp_prop, ring_ctrl and the drawn ring_core's
extraction), SIGNOFF_DIR (this run's folder), SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER set; row
ref_spur reads `spur_dbc` at the slow corner. Figures go to stdout as `name = number`; a simulation
that fails, a figure that can't be read or a record that has not settled exits non-zero.

For each N from 12 to 19:

1. The model's calibration at N from the committed fit model/fits/CORNER.json (benches/model.py's
   fit_and_calibrate: band, trim code, vint at lock), and the oscillator's gains there: Kvi, the
   local slope of the fitted f(band, vint) at that vint, and Kvp, the fitted proportional-port gain
   of the band (Params.kvp).
2. The blocks, as cells/pll.spice wires them: bias; the reference at 50 MHz as benches/loop.py
   drives it (a source with 100 ps edges behind 1 kOhm into the kit's sg13g2_buf_1, RV-11); pfd;
   cp_int (its C_int) and cp_prop (its Rp || Cp) in transistors at the trim code; ring_ctrl on vint,
   vpp and vpn at the band, as their load (what hangs on those nodes in pll); ring_core as its pins'
   measured load (step 2a). fb comes from an ideal divide-by-N: its source is
   vdd/2 * (1 + tanh(K sin(2 pi fref (t - t0) + th))), edges of about 60 ps, through the same kit
   buffer as the reference (the real divider's fb is a kit-size inverter, cells/divctl.spice) and
   15 fF of wire and logic-counter load beside the PFD's own; th is fb's excess phase in radians.
2a. ring_core's load (ringload.sp, one deck for every N): bias, ring_ctrl and the drawn ring_core
   (its stage outputs shorted pairwise, so that it holds its balanced operating point), vint at
   each N's calibration and band by `alter`, vpp = vpn = vcm; .op, then .ac at fref into each of
   ring_core's pins vbn, vsw (vmid) and ib (ib3) in turn, through a 0 V source in series. The spur
   decks then carry on vbn and vmid the capacitance read there, and on ib3 ring_core's own ib diode
   (the leg's DC current and gm) beside that pin's capacitance. Until CI time's attempt 5 the decks
   carried ring_core itself (its outputs shorted as here): 139 of the deck's 553 PSP devices, about a
   quarter of every time point, for a load that sits on none of the nodes the spur reads. What the
   model leaves out, by hand at slow (build/byhand/vbnload, 2026-12-24): vbn's capacitance is
   1.032 pF at 1 MHz, 1.036 at fref, 1.05 at 100 MHz, peaks at 1.18 pF near 250 MHz and falls to
   0.96 pF at 10 GHz (N = 12's point); the real part of its admittance falls as f^2 (-2 nS at 1 MHz,
   -8 uS at fref, -88 uS at 160 MHz against a susceptance of 0.33 and 1.1 mS); its DC current is
   0.14 nA (gate leakage). vmid: 4.0 to 5.5 fF, ib: 48 fF beside the diode's 87 uS. Across the N it
   moves with vbn (1.036 pF at N = 12, 1.068 at N = 16, 1.106 at band 14 and vint 0.45 V), hence a
   reading at each N. The spur figures with this load against ring_core itself: the CI time record
   (docs/attempts/ci_time.md, attempt 5, the spur bench).
3. Offset probe (probe_nNN.sp): vint held at the calibration's vint by a source, th fixed at TH_A
   for PROBE_A cycles, then at TH_B for PROBE_B; over the last PROBE_READ cycle of each, the
   integral pump's net charge a cycle (the current into vint's source), fb - ref at the PFD's
   inputs, the mean of vd = vpp - vpn and vpp, vpn 5 ns before the reference edge. Where the net
   charge is zero (linear between the two) is the loop's static state to first order: th, vd and
   vpp, vpn there.
4. The closed loop (spur_nNN.sp): the oscillator is a phase integrator,

       d th / dt = (2 pi / N) * [ Kvi * (vint - vint_lock) + Kvp * (vpp - vpn) ]

   so it runs at f0 + Kvi (vint - vint_lock) + Kvp (vpp - vpn) with f0 = N * 50 MHz, at the fit's
   gains for this corner, band and vint, driving the divide-by-N above. It starts at lock from the
   probe's static state: .ic on th, on vpp and vpn (their values 5 ns before an edge; the first
   reference edge comes 5 ns after t = 0) and on vint, lower than the calibration's by Kvp/Kvi
   times the probe's mean vd, so that the oscillator starts on f0 (from vint_lock and vd = 0 the
   loop crept there through the integral path: a tail of ~0.7 us at slow, 2 ps of static phase and
   1 dB of spur still moving after 0.8 us). pfd en rises 2 ns before the first reference edge.
5. SETTLE_CYCLES reference cycles of settling, then a record of RECORD_CYCLES whole reference
   periods, from a time 5 ns before a reference edge. On it:
   - the control ripple: dv_int(t) = vint(t) minus the straight line through its values at the
     record's two ends (a slow drift is not a spur, and a periodic ripple has equal ends), and the
     same for vd = vpp - vpn; the frequency deviation
         df(t) = Kvi * dv_int(t) + Kvp * dvd(t)
     and its Fourier components at k * fref, k = 1, 2, 3 (trapezoid on the simulator's own points),
     of amplitude dF_k (Hz, the amplitude of the cosine at k fref);
   - narrowband FM: a tone of amplitude dF_k at k fref modulates the phase by beta_k = dF_k / (k fref)
     and puts a sideband of beta_k / 2 beside the carrier on each side, so
         spur_k = 20 log10(beta_k / 2)   dBc.
   The oscillator's control-port response (the fit's port_tau, port_a: RV-7) is left out of df and
   of the deck's phase integrator: it filters the ripple by |P(j 2 pi k fref)| (printed as port_db_kK,
   -3.7 dB at fref at slow), so leaving it out reads the spur high, never low. Kvp is the fit's
   per-band gain (measured at vint = vmid); Kvi is the table's slope at the lock point.
   Settled: the record's two halves give each harmonic's spur within HALF_AGREE_DB of each other
   (or both under FLOOR_DBC), fb - ref at the PFD's inputs within HALF_AGREE_PS, and the static
   phase still to go, -C_int (dvint/dt) T / (dQ/de) from the record's vint drift and the probe's
   slope of net charge against phase, within RESIDUAL_PS; otherwise the bench fails.

Printed: spur_nNN_dbc (the worst of the three harmonics at N), spur_nNN_kK_dbc (each harmonic) and
spur_nNN_kK_h1_dbc, _h2_dbc (over each half of the record), spur_dbc (N = 16, 800 MHz: the row's
figure, equal to spur_n16_dbc), spur_worst_dbc and spur_worst_n (over every N), and for each N:
band_nNN, trim_nNN, static_phase_nNN_ps (mean fb - ref at the PFD's inputs over the record),
probe_phase_nNN_ps and probe_vd_nNN_uv (the probe's static state), ripple_vint_nNN_uv and
ripple_vd_nNN_uv (peak to peak of the detrended ripple), df_nNN_kK_khz (dF_k), drift_vint_nNN_uv_us
(the vint drift the detrend took out), residual_phase_nNN_ps (the phase it says is still to go),
spur_nNN_k1_int_dbc and spur_nNN_k1_prop_dbc (the
fundamental from Kvi dv_int alone and from Kvp dvd alone: which path sets it), load_vbn_nNN_pf,
load_vbn_g_nNN_us, load_vsw_nNN_ff and load_ib_nNN_ff (ring_core's pins' load read at fref, step
2a; vbn's conductance is printed, not modelled); port_db_kK (the
control port's response at k fref, left out); runtime.report() last (benches/runtime.py).

The spur depends on what makes the control nodes move inside a reference cycle: the proportional
pump's charge at the static phase (a pulse on vd that decays through Rp || Cp within the cycle) and
its up/dn mismatch over the PFD's reset pulse, the integral pump's up/dn mismatch and leakage
(repaid each cycle by a static phase), the switches' charge injection and clock feed-through onto
vint, vpp and vpn, and ring_ctrl's gate load there.

The CPU cut (issue 18; the bench took 15 to 18 CPU-minutes at slow, 16 in the CI run at 356ba5f;
budget 6): the probe's 7 + 7 cycles read over the last two of each became 6 + 6 read over the last
one (566 -> 526 ns a N). Nothing else held, all by hand at slow on 356ba5f's cells
(build/byhand/spur_*, 2026-12-24 00:50 to 02:03 UTC). The closed loop's record: 6 cycles (halves of
3) after the same 4 cycles of settling read every figure within 0.43 dB and 0.27 ps of the old
bench's, but N = 13 and 19's halves came 0.71 and 0.55 dB apart (the settled check's 0.5 dB:
spur_slow_after); with 3 cycles of settling N = 12, 13 and 19 failed it (spur_s4); 5 + 5 probe
cycles and 2 of settling failed it at N = 12, 13 and 19 as well (spur_s2). The time goes as the time
points (~400 a reference cycle at the 50 ps cap, ~9 ms each), so the step was tried first: a 100 ps
cap read N = 16 within 0.2 dB and 0.6 ps (spur_e4), but with shorter records the low spurs (N = 15
and 18, -78 to -80 dBc) read 2 to 3 dB high and did not settle (spur_e7, spur_e9), and N = 15 did
not settle with the old probe, settling and record either (fb - ref halves 1.3 ps apart: spur_e11);
reltol 1e-3 at 100 ps read the probe's vd at N = 16 at 45 % of its value and did not settle
(spur_e5); gear at 100 ps settled but cost as much as trap at 100 ps (spur_e12); chgtol 1e-16 at 200
ps cost more than the 50 ps cap (spur_e13). The evidence run: this bench, 2026-12-24 02:04 to 02:18
UTC (build/byhand/spur_slow_after2) against 356ba5f's (spur_slow_before, 00:38 to 01:01): spur_dbc
-61.917 dBc against -61.892, every N's spur within 0.17 dB, static phase within 0.11 ps, probe_phase
within 0.16 ps, probe_vd within 3.9 uV (2 %), segment a's charge the same to 1 aC, every N settled;
CPU 13.9 against 15.1 minutes, the machine busier in the later run (load average 10 to 14 on 8
cores). (On the issue-18 cells the probe went back to 7 + 7 cycles read over two: PROBE_A above.)

CI time, attempt 5 (20 CPU-minutes in the CI run at 5061920): ring_core as its measured load (step
2a) instead of its 139 PSP devices: the decks' equations 2444 -> 1848 at the same time points and
iterations (N = 16's loop deck cut to 60 ns: 1451 points, 4026 iterations both ways; its transient
26.6 to 30.6 s against 34.4 to 37.3 s in two pairs of runs one after the other at load 11). The whole
bench at slow by hand at load 11 to 12 on 8 cores, two runs side by side (2026-12-24 05:32 to 06:27
UTC): 33.6 CPU-minutes against 43.6 for the bench with ring_core (build/byhand/spur_slow_load and
spur_slow_head); every figure at N = 13 to 19 the same to 4 or more digits, N = 12 0.10 dB lower
(-79.27 against -79.17 dBc at k = 1, static phase 8.53 against 8.63 ps), spur_dbc -69.3254 both.

By hand only: MAJCLK_SPUR_NS (e.g. "16" or "12,19") runs some N; MAJCLK_SPUR_SETTLE sets the
settling in reference cycles, MAJCLK_SPUR_RECORD the record's, MAJCLK_SPUR_PROBE ("a,b") the probe's
two segments and MAJCLK_SPUR_PROBE_READ the cycles read at the end of each; MAJCLK_SPUR_TMAX_PS and
MAJCLK_SPUR_OPTIONS the largest time step and the simulator options (the convergence check below);
MAJCLK_SPUR_KEEP=1 keeps the whole run's waveforms (for plots); MAJCLK_SPUR_RING_CORE=1 puts
ring_core itself back as the load (the comparison of step 2a). signoff's runs use the defaults.
"""
import importlib.util
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# this script's own folder goes last: benches/model.py would shadow the model package
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import runtime  # noqa: E402  benches/runtime.py
import spice  # noqa: E402  benches/spice.py: the deck runner
from model import params as mparams  # noqa: E402

FREF = 50e6
NS = [int(n) for n in os.environ.get("MAJCLK_SPUR_NS", "12,13,14,15,16,17,18,19").split(",")]
N_ROW = 16                 # the row's N: 800 MHz
HARMONICS = (1, 2, 3)
SETTLE_CYCLES = int(os.environ.get("MAJCLK_SPUR_SETTLE", "4"))
RECORD_CYCLES = int(os.environ.get("MAJCLK_SPUR_RECORD", "10"))   # two halves of 5
HALF_AGREE_DB = 0.5
HALF_AGREE_PS = 1.0
RESIDUAL_PS = 1.0          # the static phase the record's vint drift says is still to go
FLOOR_DBC = -75.0          # below this (30 dB under the architecture's -45 dBc target) halves need not agree
                           # in dB: slow, N = 18 read -79.59 then -80.61 dBc (a few uV of vd ripple) with
                           # 0.25 ps of phase still to go, settled by the other checks
T_REF0 = 5e-9              # first reference edge of the source (fb's source is low at t = 0): the closed
                           # loop's .ic on vpp, vpn is their settled value 5 ns before an edge (the probe's)
T_EN = T_REF0 - 2e-9       # pfd en rises 2 ns before it
FB_EDGE = 60e-12           # fb source's 10 to 90 % edge (divctl's fb inverter: ~40 ps), before the kit buffer
# largest step 50 ps (400 a reference cycle): between the edges nothing forces small steps, and at
# reltol 1e-4 the truncation-error control alone lets vd's ~1 mV ripple go (200 ps moved the static
# phase by 1.1 ps and the spur by 1.3 dB). Runs by hand at slow, N = 16, from the probe's start: 50 ps
# with reltol 1e-4 read -61.69 to -61.74 dBc over records from 2 to 40 cycles after the start, 25 ps
# with reltol 1e-5 -61.58 dBc (0.16 dB higher) at about twice the time
TMAX = float(os.environ.get("MAJCLK_SPUR_TMAX_PS", "50")) * 1e-12
# offset probe: PROBE_A cycles at fb phase TH_A, then PROBE_B at TH_B, each read over its last
# PROBE_READ cycle: the pumps' amplifiers settle after en, and vd through Rp Cp (~22 ns at slow) needs
# 5 cycles after the step (3 cycles left vd_b 30 to 50 % short, and where the zero lay near b the loop
# started ~0.3 mV of vd off and ran 10 ps away in its first cycles: slow, N = 14, run by hand). At
# slow, N = 16, vd's mean a cycle falls short of its settled value by a factor of ~0.4 a cycle (1 % in
# a segment's 5th cycle, 3 % in its 4th); 5 + 5 cycles read at the 5th left the loop's start off
# enough that N = 12, 13 and 19 had not settled after 2 cycles (issue 18, build/byhand/spur_s2). The
# two phases sit near the loop's static phases (-15 to +25 ps at slow): the net charge is not linear in
# the phase over -53 .. +25 ps (an interpolation there missed the settled phase by 3 to 10 ps at N = 12
# to 19). Issue 18 cut the probe to 6 + 6 cycles read over the last one on 356ba5f's cells; on the
# issue-18 cells (the PFD's new outputs, pumps 1.15x lower) that start left N = 12 unsettled after 4
# cycles (-1.63 ps still to go, by hand 2026-12-24, build/check/spur_slow), where 7 + 7 read over the
# last two left -0.77 ps (build/check/spur12_p7): the probe is back at 7 + 7 over two
PROBE_A, PROBE_B = (int(x) for x in os.environ.get("MAJCLK_SPUR_PROBE", "7,7").split(","))
PROBE_READ = int(os.environ.get("MAJCLK_SPUR_PROBE_READ", "2"))
TH_A, TH_B = -0.025, -0.012   # rad of fb: fb - ref about +25 and -15 ps at slow, N = 16
OPTIONS = os.environ.get("MAJCLK_SPUR_OPTIONS", "method=trap reltol=1e-4") + " rshunt=1e12"


def log(msg):
    print(f"spur: {msg}", file=sys.stderr, flush=True)


def out(name, value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


BLOCKS = """\
.options {options}
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
ven en_pfd 0 pwl(0 0 {ten} 0 {ten_r} {vdd})
vhold hold 0 0
vpreset preset 0 0
vpsel1 psel1 0 0
vpsel0 psel0 0 {vdd}
{band_sources}{trim_sources}* reference: as benches/loop.py (RV-11)
{ref_sources}
{kit_buffer}\
* ---- the blocks, wired as cells/pll.spice wires them
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
xpfd ref fb en_pfd up upb dn dnb lkd vdd 0 pfd
xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0
+ vdd 0 cp_int
xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd 0 cp_prop
xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd 0 ring_ctrl
{ring_load}* ideal divide-by-N: fb's source rises where 2 pi fref (t - t0) + th crosses 0 upwards (th: fb's
* excess phase in rad), through a kit buffer and the wire and logic-counter load beside the PFD's
bfb fbsrc 0 v = {half} * (1 + tanh({kfb:.4f} * sin({wref:.9e} * (time - {t0:.9e}) + v(th))))
xfbbuf fb fbsrc vdd 0 sg13g2_buf_1
cwfb fb 0 15f
"""

# ring_core as its pins' load, measured in this run (ringload.sp) at each N's band and vint: vbn (its
# tails', replica tail's and the swing reference's gates and the extraction's wiring) and vsw (the
# vmid follower's gate) as the capacitance read at fref, ib3 as ring_core's own ib diode (its 10 uA
# and its gm: bias's leg stays where ring_core holds it) beside the capacitance read on that pin (the
# diode's own gate counted twice, ~15 fF on a leg the spur does not read). Their conductances: vbn's
# and vsw's DC (gate) currents 0.1 nA and 1 pA at slow (0.3 nS, 2 pS), and the real part of vbn's
# admittance falls as f^2 (-8 uS at fref, -0.05 of the susceptance at 2 fref): left out (see the
# docstring: the figures with this load against the transistor ring_core)
RING_LOAD = """\
* ring_core as its pins' load (ringload.sp, this run): {c_vbn_pf:.5f} pF on vbn, {c_vsw_ff:.3f} fF on vmid,
* its ib diode and {c_ib_ff:.3f} fF on ib3
cring_vbn vbn 0 {c_vbn:.6e}
cring_vsw vmid 0 {c_vsw:.6e}
XMring_ib ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
cring_ib ib3 0 {c_ib:.6e}
"""

# by hand only (MAJCLK_SPUR_RING_CORE=1): ring_core itself as the load, as before the load was measured
RING_CORE = """\
* ring_core as vbn's load: stage outputs shorted pairwise, so it holds its balanced operating point
xring vbn vmid o0 o0 o1 o1 o2 o2 ib3 vdd 0 ring_core
"""

# the load measurement: bias, ring_ctrl and ring_core alone (wired as in BLOCKS), vpp and vpn on vcm,
# each N's band and vint set by alter; a 0 V source in series with each of ring_core's pins vbn, vsw
# and ib and an AC current of 1 A into the pin's side, one pin at a time: the pin's admittance is
# (1 + i(series source)) / v(pin)
RING_LOAD_DECK = """\
.options {options}
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vfast fast 0 0
{band_sources}vvint vint 0 {vint:.9f}
vvpp vpp vcm 0
vvpn vpn vcm 0
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd 0 ring_ctrl
vxb vbn pvbn 0
ixb 0 pvbn dc 0 ac 0
vxs vmid pvsw 0
ixs 0 pvsw dc 0 ac 0
vxi ib3 pib 0
ixi 0 pib dc 0 ac 0
xring pvbn pvsw o0 o0 o1 o1 o2 o2 pib vdd 0 ring_core
.control
set num_threads=1
{steps}.endc
"""
RING_LOAD_STEP = """\
{alters}op
let vbn_n{n} = v(vbn)
print vbn_n{n}
alter @ixb[acmag] = 1
ac lin 1 {fref:.6e} {fref:.6e}
let c_vbn_n{n} = imag((1 + i(vxb)) / v(pvbn)) / {w:.9e}
let g_vbn_n{n} = real((1 + i(vxb)) / v(pvbn))
print c_vbn_n{n} g_vbn_n{n}
alter @ixb[acmag] = 0
alter @ixs[acmag] = 1
ac lin 1 {fref:.6e} {fref:.6e}
let c_vsw_n{n} = imag((1 + i(vxs)) / v(pvsw)) / {w:.9e}
print c_vsw_n{n}
alter @ixs[acmag] = 0
alter @ixi[acmag] = 1
ac lin 1 {fref:.6e} {fref:.6e}
let c_ib_n{n} = imag((1 + i(vxi)) / v(pib)) / {w:.9e}
print c_ib_n{n}
alter @ixi[acmag] = 0
"""

# the offset probe: vint held at the calibration's vint by a source (the current into it is the
# integral pump's net current), fb at a fixed phase th_a, then th_b from t_sw (both inputs low)
PROBE = """\
vvint vint 0 {vint:.9f}
vth th 0 pwl(0 {th_a:.9e} {t_sw:.9e} {th_a:.9e} {t_sw1:.9e} {th_b:.9e})
.tran 2p {tstop:.9e} 0 {tmax:.4g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {wave} v(ref) v(fb) i(vvint) v(vpp) v(vpn)
.endc
"""

# the closed loop: the oscillator as a phase integrator,
# d th/dt = 2 pi/N (Kvi (vint - vint_lock) + Kvp (vpp - vpn))
LOOP = """\
cth th 0 1
bth 0 th i = {two_pi_n:.9e} * ({kvi:.6e} * (v(vint) - {vint_lock:.9f}) + {kvp:.6e} * (v(vpp) - v(vpn)))
.ic v(vint)={vint0:.9f} v(vpp)={vpp0:.9f} v(vpn)={vpn0:.9f} v(th)={th0:.9e}
.tran 2p {tstop:.9e} 0 {tmax:.4g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {wave} v(vint) v(vpp) v(vpn) v(ref) v(fb) v(th)
.endc
"""


def kit_buffer_include(run):
    """The kit's sg13g2_buf_1 (for ref and fb), copied from the kit's cells into the run folder:
    signoff's netlist holds only the kit cells that the listed cells use."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    path = os.path.join(run, "sg13g2_buf_1.spice")
    try:
        text = open(kit).read()
    except OSError as e:
        raise spice.SpiceError(f"the kit's standard cells ({kit}): {e}")
    m = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends\b[^\n]*\n", text, re.S | re.M | re.I)
    if not m:
        raise spice.SpiceError(f"no sg13g2_buf_1 in {kit}")
    with open(path, "w") as f:
        f.write("* sg13g2_buf_1, from " + kit + "\n" + m.group(0))
    return f".include {path}\n"


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def sources(names, value, vdd):
    return "".join(f"v{nm} {nm} 0 {b * vdd}\n" for nm, b in zip(names, bits(value, len(names))))


def read_wave(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000:
        raise spice.SpiceError(f"{path}: {0 if data.ndim != 2 else data.shape[0]} points")
    return data


def rising(t, v, level):
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def window(t, y, a, b):
    """t, y on [a, b]: the simulator's points inside plus both ends, linearly interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return tt, yy


def detrended(t, y, a, b):
    tt, yy = window(t, y, a, b)
    line = yy[0] + (yy[-1] - yy[0]) * (tt - a) / (b - a)
    return tt, yy - line, (yy[-1] - yy[0]) / (b - a)


def harmonic(tt, y, a, b, k):
    """Amplitude of the cosine at k*fref in y over [a, b] (a whole number of periods)."""
    w = 2 * np.pi * k * FREF
    c = np.trapezoid(y * np.exp(-1j * w * (tt - a)), tt) / (b - a)
    return 2 * abs(c)


def spur_dbc(df_amp, k):
    beta = df_amp / (k * FREF)
    return 20 * np.log10(max(beta, 1e-30) / 2)


def ripple(data, kvi, kvp, a, b):
    """{k: dF_k}, peak-to-peak of dv_int and dvd, vint's drift (V/s) over [a, b]."""
    t = data[:, 0]
    ti, dvi, drift = detrended(t, data[:, 1], a, b)
    tp, dvd, _ = detrended(t, data[:, 2] - data[:, 3], a, b)
    if len(ti) != len(tp):
        raise spice.SpiceError("vint and vd records differ in length")
    df = kvi * dvi + kvp * dvd
    split = {"int": harmonic(ti, kvi * dvi, a, b, 1), "prop": harmonic(ti, kvp * dvd, a, b, 1)}
    return ({k: harmonic(ti, df, a, b, k) for k in HARMONICS},
            float(np.ptp(dvi)), float(np.ptp(dvd)), drift, split)


def edge_phases(t, ref, fb, level, a, b, n):
    """fb - ref (ps) at the PFD's inputs for each reference edge in [a, b): fb's nearest rising edge."""
    r_edges = rising(t, ref, level)
    f_edges = rising(t, fb, level)
    e = []
    for r in r_edges[(r_edges >= a) & (r_edges < b)]:
        near = f_edges[np.argmin(np.abs(f_edges - r))]
        if abs(near - r) > 2e-9:
            raise spice.SpiceError(f"N = {n}: no fb edge within 2 ns of the reference edge at {r:.6g} s")
        e.append((near - r) * 1e12)
    return e


def ring_loads(cals):
    """{N: {c_vbn, c_vsw, c_ib (F), g_vbn (S), vbn (V)}}: ring_core's pins' load at each N's band and
    vint, from one deck (ringload.sp) of bias, ring_ctrl and ring_core."""
    vdd = spice.vdd()
    steps = []
    for n, fc in cals.items():
        alters = "".join(f"alter v{nm} dc = {b * vdd}\n"
                         for nm, b in zip(["band3", "band2", "band1", "band0"], bits(fc["band"], 4)))
        alters += f"alter vvint dc = {fc['vint']:.9f}\n"
        steps.append(RING_LOAD_STEP.format(alters=alters, n=n, fref=FREF, w=2 * math.pi * FREF))
    first = next(iter(cals.values()))
    text = spice.deck("ringload", RING_LOAD_DECK.format(
        options=OPTIONS, vdd=vdd, band_sources=sources(["band3", "band2", "band1", "band0"], first["band"], vdd),
        vint=first["vint"], steps="".join(steps)), title="spur: ring_core's pins' load at each N", log=log)
    names = [f"{key}_n{n}" for n in cals for key in ("vbn", "c_vbn", "g_vbn", "c_vsw", "c_ib")]
    v = spice.values(text, names)
    loads = {n: {key: v[f"{key}_n{n}"] for key in ("vbn", "c_vbn", "g_vbn", "c_vsw", "c_ib")} for n in cals}
    for n, ld in loads.items():
        if not (0 < ld["c_vbn"] < 1e-10 and 0 <= ld["c_vsw"] < 1e-11 and 0 <= ld["c_ib"] < 1e-11):
            raise spice.SpiceError(f"N = {n}: ring_core's load reads {ld} (ringload.log)")
    return loads


def one_n(n, p, fc, load, run, kit):
    band, code, vint = fc["band"], fc["trim"], fc["vint"]
    kvi, kvp = fc["kvi_hz_v"], p.kvp[band]
    vdd = spice.vdd()
    log(f"N = {n}: band {band}, trim {code}, vint {vint:.4f} V, Kvi {kvi / 1e6:.1f} MHz/V, "
        f"Kvp {kvp / 1e6:.1f} MHz/V (fit)")
    # fb's source: the tanh edge's 10 to 90 % (tanh = +-0.8 at +-1.0986) in FB_EDGE
    kfb = 2 * 1.0986 / (2 * math.pi * FREF * FB_EDGE)
    ref = (f"vref refsrc 0 pulse(0 {vdd} {T_REF0} 100p 100p {10e-9 - 100e-12:.6g} 20n)\n"
           "rsrc refsrc refin 1k\nxrefbuf ref refin vdd 0 sg13g2_buf_1\ncwref ref 0 10f")
    ring_load = RING_CORE if os.environ.get("MAJCLK_SPUR_RING_CORE") else RING_LOAD.format(
        c_vbn=load["c_vbn"], c_vsw=load["c_vsw"], c_ib=load["c_ib"], c_vbn_pf=load["c_vbn"] * 1e12,
        c_vsw_ff=load["c_vsw"] * 1e15, c_ib_ff=load["c_ib"] * 1e15)
    blocks = BLOCKS.format(
        options=OPTIONS, vdd=vdd, ten=T_EN, ten_r=T_EN + 20e-12,
        band_sources=sources(["band3", "band2", "band1", "band0"], band, vdd) + "vfast fast 0 0\n",
        trim_sources=sources(["trim4", "trim3", "trim2", "trim1", "trim0"], code, vdd),
        ref_sources=ref, kit_buffer=kit, ring_load=ring_load, half=vdd / 2, kfb=kfb, wref=2 * math.pi * FREF,
        t0=T_REF0)
    res = {"band": band, "trim": code}
    t0 = time.time()

    # 1. the offset probe: where the integral pump's net charge a cycle is zero
    t_sw = T_REF0 + (PROBE_A - 1) / FREF + 15e-9      # 15 ns after segment a's last edge: both inputs low
    wave = os.path.join(run, f"probe_n{n}.txt")
    spice.deck(f"probe_n{n}", blocks + PROBE.format(
        vint=vint, th_a=TH_A, th_b=TH_B, t_sw=t_sw, t_sw1=t_sw + 1e-9,
        tstop=T_REF0 + (PROBE_A + PROBE_B) / FREF, tmax=TMAX, wave=wave),
        title=f"spur: offset probe, N = {n}, band {band}, trim {code}")
    pr = read_wave(wave)
    pt = pr[:, 0]
    seg = {}
    for name, k_end in (("a", PROBE_A), ("b", PROBE_A + PROBE_B)):
        lo, hi = T_REF0 + (k_end - PROBE_READ) / FREF - 5e-9, T_REF0 + k_end / FREF - 5e-9
        tt, ii = window(pt, pr[:, 3], lo, hi)
        e = edge_phases(pt, pr[:, 1], pr[:, 2], vdd / 2, lo, hi, n)
        tv, vd = window(pt, pr[:, 4] - pr[:, 5], lo, hi)
        before = [lo + k / FREF for k in range(PROBE_READ)]      # 5 ns before each edge read
        seg[name] = {"q": float(np.trapezoid(ii, tt)) / PROBE_READ, "e": float(np.mean(e)),
                     "vd": float(np.trapezoid(vd, tv)) / (hi - lo),
                     "vpp": float(np.mean(np.interp(before, pt, pr[:, 4]))),
                     "vpn": float(np.mean(np.interp(before, pt, pr[:, 5])))}
    qa, qb = seg["a"]["q"], seg["b"]["q"]
    said = f"{qa * 1e15:.3f} fC at {seg['a']['e']:.1f} ps, {qb * 1e15:.3f} fC at {seg['b']['e']:.1f} ps"
    if abs(qb - qa) < 1e-18:
        raise spice.SpiceError(f"N = {n}: offset probe: the integral pump's charge does not follow fb's phase ({said})")
    x = -qa / (qb - qa)
    at = {key: seg["a"][key] + x * (seg["b"][key] - seg["a"][key]) for key in ("e", "vd", "vpp", "vpn")}
    th0 = TH_A + x * (TH_B - TH_A)
    if abs(at["e"]) > 300:
        raise spice.SpiceError(f"N = {n}: offset probe: zero net charge at {at['e']:.0f} ps ({said})")
    vd0 = at["vd"]                     # the cycle's mean: the frequency's offset through Kvp
    # the net charge's slope against fb - ref (C/ps): turns the record's vint drift into the phase
    # that the loop still has to move (the settling check below)
    slope = (qa - qb) / (seg["a"]["e"] - seg["b"]["e"])
    res.update(probe_phase=at["e"], probe_vd=vd0, probe_said=said)

    # 2. the closed loop from that state: vint lower by Kvp/Kvi times vd, so that the oscillator
    # starts on f0 (otherwise vint creeps there through the integral path: a tail of ~0.7 us at slow)
    t_rec0 = T_REF0 + SETTLE_CYCLES / FREF - 5e-9
    t_rec1 = t_rec0 + RECORD_CYCLES / FREF
    wave = os.path.join(run, f"spur_n{n}.txt")
    spice.deck(f"spur_n{n}", blocks + LOOP.format(
        two_pi_n=2 * math.pi / n, kvi=kvi, kvp=kvp, vint_lock=vint, vint0=vint - kvp / kvi * vd0,
        vpp0=at["vpp"], vpn0=at["vpn"], th0=th0, tstop=t_rec1 + 1e-9, tmax=TMAX, wave=wave),
        title=f"spur: closed loop, N = {n}, band {band}, trim {code}")
    res["seconds"] = time.time() - t0
    data = read_wave(wave)
    if not os.environ.get("MAJCLK_SPUR_KEEP"):
        # keep only the record (the settling is read above and left out of the folder)
        keep = data[data[:, 0] >= t_rec0 - 1e-9]
        np.savetxt(wave, keep, fmt="%.10e", header="time vint vpp vpn ref fb th")
    t = data[:, 0]
    half = vdd / 2
    mid = t_rec0 + RECORD_CYCLES / 2 / FREF
    whole, pv, pd, drift, split = ripple(data, kvi, kvp, t_rec0, t_rec1)
    h1 = ripple(data, kvi, kvp, t_rec0, mid)[0]
    h2 = ripple(data, kvi, kvp, mid, t_rec1)[0]
    res.update(df=whole, ripple_vint=pv, ripple_vd=pd, drift=drift,
               split={path: spur_dbc(amp, 1) for path, amp in split.items()})
    res["spur"] = {k: spur_dbc(whole[k], k) for k in HARMONICS}
    unsettled = []
    for k in HARMONICS:
        s1, s2 = spur_dbc(h1[k], k), spur_dbc(h2[k], k)
        res[f"h1_k{k}"], res[f"h2_k{k}"] = s1, s2
        if abs(s1 - s2) > HALF_AGREE_DB and max(s1, s2) > FLOOR_DBC:
            unsettled.append(f"harmonic {k}: {s1:.2f} then {s2:.2f} dBc")
    # static phase: fb - ref at the PFD's inputs, each reference edge of the record
    e = edge_phases(t, data[:, 4], data[:, 5], half, t_rec0, t_rec1, n)
    if len(e) != RECORD_CYCLES:
        raise spice.SpiceError(f"N = {n}: {len(e)} reference edges in the record, not {RECORD_CYCLES}")
    m = RECORD_CYCLES // 2
    e1, e2 = float(np.mean(e[:m])), float(np.mean(e[m:]))
    res["static_phase"] = (e1 + e2) / 2
    if abs(e1 - e2) > HALF_AGREE_PS:
        unsettled.append(f"fb - ref {e1:.2f} then {e2:.2f} ps")
    # the integral path's slow tail: a drift of vint is a net charge C_int dv/dt T a cycle, which the
    # loop removes by moving its static phase by that charge over the slope; the two halves can agree
    # while it moves (slow, N = 14 and 19 in a run by hand: 7 and 2 ps still to go, 3.4 dB of spur)
    res["residual"] = -p.c_int * drift / FREF / slope
    if abs(res["residual"]) > RESIDUAL_PS:
        unsettled.append(f"vint drifts {drift:.0f} uV/us: {res['residual']:.2f} ps of static phase still to go")
    res["unsettled"] = unsettled
    return res


def main():
    corner = spice.env("SIGNOFF_CORNER")
    run = spice.run_dir()
    spice.netlist()
    path = os.path.join(ROOT, "model", "fits", f"{corner}.json")
    if not os.path.exists(path):
        raise RuntimeError(f"{path} is missing: run `signoff sim signoff/majclk.toml modelfit --corner {corner}`")
    p = mparams.Params.from_json(path)
    if p.corner != corner:
        raise RuntimeError(f"{path} is the fit of corner {p.corner}, not {corner}")
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    kit = kit_buffer_include(run)
    cals = {n: mb.fit_and_calibrate(n, params=p) for n in NS}
    loads = ring_loads(cals)
    results, failures = {}, []
    for n in NS:
        r = one_n(n, p, cals[n], loads[n], run, kit)
        r["load"] = loads[n]
        results[n] = r
        log(f"N = {n}: {r['seconds']:.0f} s; spur " + ", ".join(f"{r['spur'][k]:.2f}" for k in HARMONICS)
            + f" dBc at k = 1, 2, 3; static phase {r['static_phase']:.1f} ps (probe: {r['probe_said']})")
        if r["unsettled"]:
            failures.append(f"N = {n} not settled after {SETTLE_CYCLES} cycles: " + "; ".join(r["unsettled"]))
    worst_n = None
    for n in NS:
        r = results[n]
        w = max(r["spur"].values())
        out(f"band_n{n}", r["band"])
        out(f"trim_n{n}", r["trim"])
        out(f"static_phase_n{n}_ps", r["static_phase"])
        out(f"probe_phase_n{n}_ps", r["probe_phase"])
        out(f"probe_vd_n{n}_uv", r["probe_vd"] * 1e6)
        out(f"ripple_vint_n{n}_uv", r["ripple_vint"] * 1e6)
        out(f"ripple_vd_n{n}_uv", r["ripple_vd"] * 1e6)
        out(f"drift_vint_n{n}_uv_us", r["drift"])
        out(f"residual_phase_n{n}_ps", r["residual"])
        out(f"load_vbn_n{n}_pf", r["load"]["c_vbn"] * 1e12)     # ring_core's pins' load (ringload.sp)
        out(f"load_vbn_g_n{n}_us", r["load"]["g_vbn"] * 1e6)
        out(f"load_vsw_n{n}_ff", r["load"]["c_vsw"] * 1e15)
        out(f"load_ib_n{n}_ff", r["load"]["c_ib"] * 1e15)
        out(f"spur_n{n}_k1_int_dbc", r["split"]["int"])      # from Kvi dv_int alone
        out(f"spur_n{n}_k1_prop_dbc", r["split"]["prop"])    # from Kvp dvd alone
        for k in HARMONICS:
            out(f"df_n{n}_k{k}_khz", r["df"][k] / 1e3)
            out(f"spur_n{n}_k{k}_dbc", r["spur"][k])
            out(f"spur_n{n}_k{k}_h1_dbc", r[f"h1_k{k}"])
            out(f"spur_n{n}_k{k}_h2_dbc", r[f"h2_k{k}"])
        if not r["unsettled"]:
            out(f"spur_n{n}_dbc", w)
            if worst_n is None or w > max(results[worst_n]["spur"].values()):
                worst_n = n
    if N_ROW in results and not results[N_ROW]["unsettled"]:
        out("spur_dbc", max(results[N_ROW]["spur"].values()))     # the row's figure: spur_n16_dbc
    if not failures and worst_n is not None:
        out("spur_worst_dbc", max(results[worst_n]["spur"].values()))
        out("spur_worst_n", worst_n)
    # the control port's response at k fref (N = 16's fit): what the figures leave out
    for k in HARMONICS:
        s = 2j * math.pi * k * FREF
        out(f"port_db_k{k}", 20 * math.log10(abs((1 - p.port_a * s * p.port_tau) / (1 + s * p.port_tau))))
    runtime.report()
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as e:
        log(f"{type(e).__name__}: {e}")
        sys.exit(1)
