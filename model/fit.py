"""Fit the loop model at one corner from short block benches (run inside the model bench).

Every deck goes through benches/spice.py: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs
in $SIGNOFF_DIR; any simulation failure raises SpiceError (the bench exits non-zero).

1. ladder and compliance (deck fit_comp.sp): bias (en = 1) and cp_int at trim code 16, preset open;
   the ladder taps from an op; vint forced and swept 0..vdd with the up current on, then the dn
   current on. Each compliance edge is the first point, outward from vmid, where either current
   leaves +-10 % of its value at vmid (as benches/bands.py reads it).
2. pump currents (deck fit_pumps.sp): bias, cp_int and cp_prop, vint held at vmid and vpp, vpn
   at vcm by ideal sources at the ladder's values from step 1 (not tied to the taps, which are
   high-impedance and would carry the pump current); a DC op per trim code 0..31 with up on, then dn on. Ii(code) is
   the mean of the up and dn currents into vint; Ip(code) the mean of the four source currents
   of cp_prop (into vpp and out of vpn on up, the reverse on dn).
3. loop-filter elements (deck fit_ac.sp), measured, not read from the subcircuit parameters: bias,
   cp_int (preset open, pumps steered away), cp_prop (hold open) and ring_ctrl (the load on vint,
   vpp, vpn), an AC current into vint and a differential AC current into vpp/vpn:
     C_int = Im(I/v(vint))/w at 1 MHz;  Rp = Re(zd)/2 at 10 kHz (zd = (v(vpp) - v(vpn))/I);
     Rp*Cp = -Im(zd)/Re(zd)/w at 5 MHz, Cp = (Rp*Cp)/Rp.
   So C_int, Rp and Cp carry the wire loads and the gates that hang on these nodes.
4. oscillator (decks fit_probe.sp, fit_ring.sp, fit_ring_b.sp, fit_vbn.sp, fit_temp.sp): bias, ring_ctrl
   and ring_core as in cells/pll.spice (vsw on vmid, a 10 fF d2s input on o2p and o2n, fast = 0 with the
   bank filter at its operating point, a 0.3 ns kick), band bits and vint from sources, vpp = vcm + vd/2
   and vpn = vcm - vd/2, set between passes by `alter` on the sources.
   At a corner the ring's frequency is a function of vbn alone: ring_core sees vbn, vsw (vmid), ib and
   vdd, and the band bits, vint and vpp - vpn act only through ring_ctrl's vbn. So f(vbn) is measured
   by ring passes at every band's vmid (16) and at the map's ends (MAP_ENDS: band 0 at comp_lo and
   vlo, band 15 at vhi and comp_hi), and vbn at every point of the table by DC sweeps (vbn_points: vint
   over compliance at every band, vpp - vpn = +-DV_KVP at vmid). f(band, vint) at vint = comp_lo,
   vlo, vmid, vhi, comp_hi is the ring pass where there is one, else the map at that point's vbn (a
   cubic spline of ln f over vbn through the passes: frequency_map); Kvp at every band is the
   map's difference over vd = +-DV_KVP. On the fits at d8c9b43 the map read the table's other
   entries within 0.16 % of their own ring passes and Kvp at the six bands measured there within
   2.7 %; the short passes' own start-up reads 0.1 to 0.4 % off a settled ring at slow_cold and 1.8 %
   of Kvp at slow's band 12, where the map read 0.2 % (docs/attempts/ci_time.md, attempt 5).
   Drift (DR-6) from the band nearest 800 MHz at vmid at -40 C and 125 C (`option temp` after reset,
   probe settings) against the corner's own temperature (no pass at the corner's own temperature,
   where the drift is 0 by definition). Frequency = N_PER periods of v(o2p) - v(o2n) after T_MEAS;
   each pass's time step is >= 50 a cycle of an estimate from the probe deck (bands 0 and 15 at
   comp_lo and comp_hi, estimate passes of PERIODS_EST periods at T_MAX_EST, which set steps and stops
   only); a pass whose frequency came out above its estimate's margin is run again with its own
   frequency as the estimate.
5. control port (deck fit_port.sp, benches/port.py's measure): at the band nearest 800 MHz and
   vint = vmid, vpp - vpn stepped by 20 mV, the frequency period by period, fitted to
   (1 - a*s*tau)/(1 + s*tau): port_tau, port_a (RV-7). One point stands for every band and vint.
   The record is shorter than the port bench's (PORT_RECORD: 60 ns after the edge, 10 ps steps).
6. bank filter's release (decks release_rdy.sp, release.sp, release_set.sp, release_e.sp and
   release_f.sp, the bands bench's release measurement, second review case 2): at the same band,
   vint on vmid, from the power-up state (benches/powerup.py: the supply ramped with bias_en low,
   bias_en, `fast` falling on START's schedule), the frequency 2 us and 5 us after `fast`
   falls against the settled one, r2 and r5. The time model's release is r(t) = release_step*
   exp(-t/tau_bank): through both points, tau_bank = 3 us/ln(r2/r5), release_step =
   r2*exp(2 us/tau_bank), when r2 and r5 have one sign and |r5| < |r2|; otherwise (no decay seen
   over 2 to 5 us) release_step = r5 and tau_bank = TAU_BANK_FLAT, said so in provenance.
7. the PFD's and pumps' small-signal gain near lock (decks pdgain_find.sp, pdgain_slope.sp: RV-14,
   benches/pdgain.py's measure): bias, pfd, cp_int and cp_prop at N = 16's calibration on this fit,
   fb - ref within +-30 ps of the static phase; the charge per ps over Ii and Ip at that code,
   gi_ratio and gp_ratio, which the loop model's gains take (model/zloop.py), and over +-250 ps,
   gi_chord and gp_chord, which set the time model's excess charge per pulse (model/timemodel.py).
Not measured here (first-cut values, said so in provenance): the bias's rdy delay and the preset's
settling time.
"""
import bisect
import concurrent.futures
import math
import os
import sys
import time

import numpy as np

sys.path.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spice  # noqa: E402

from .params import Params  # noqa: E402

T_MEAS = 6e-9            # first rising crossing counted after this (benches/bands.py: settled by 5 ns)
N_PER = 4                # periods averaged for one frequency (6 before: within 0.012 % of it at typ and
                         # slow_cold, by hand; the kicked ring still drifts down about 0.02 % from 6 to 12 ns)
T_MAX_PROBE = 10e-12     # passes with no estimate (the temperature passes): largest step (50 a cycle to 2 GHz) ...
F_MIN_PROBE = 150e6      # ... and stop time, N_PER + 1 periods at 150 MHz (band 0 at comp_lo sits near 223 MHz
                         # at slow_cold); the probe's estimate passes stop after PERIODS_EST + 1 periods there
MARGIN = 1.4             # estimate known within this factor (time step) ...
STOP_MARGIN = 1.8        # ... and the stop time's allowance for a slower ring (a cheap tail)
# early stops from the passes already run (ring_pass; a deck that misses one is run again in full):
STOP_SHAPE = 1.45        # MAP_ENDS: vmid's frequency times the probe's shape (within 0.79 to 1.31 of
                         # the measured point on the committed fits, slow_cold the widest)
STOP_TEMP = 1.35         # -40 C, 125 C: the corner's own point at vmid (DR-6 moves it by a few %)
DV_KVP = 0.05            # vpp - vpn = +-this for Kvp (vbn by DC sweep, through the map f(vbn))
MAP_ENDS = ((0, 0), (0, 1), (15, 3), (15, 4))   # ring passes besides every band's vmid: the map's two ends
VBN_STEPS = 20           # vint sweep steps over compliance (vbn_points), about 47 mV each: at typ the
                         # sweep read through its spline within 0.49 uV of an op at every table point
                         # (0.44 uV with 40 steps, 19 uV with 10; by hand at d8c9b43)
T_MAX_EST = 18e-12       # probe passes (estimates): 22 steps a cycle to 2.5 GHz, PERIODS_EST periods,
PERIODS_EST = 2          # stop time at F_MIN_PROBE (benches/spice.py's estimate passes)
SWEEP_STEP = 0.005       # compliance sweep step (V)
LOAD_D2S = "10f"
TEMPS = (-40.0, 125.0)   # DR-6 temperatures
T_REL2, T_REL5 = 2e-6, 5e-6   # the release measurement's two times after fast falls (benches/bands.py)
# the control port's record (benches/port.py's Record): its edge at 60 ns as the port bench's, 60 ns after
# it (not 100) and a 10 ps step (not 5): tau -0.3 %, a +0.010, t50 +0.002 ns against the port bench's
# record at typ, band 7 (by hand, 356ba5f's cells; an edge at 36 ns moved tau by +7 %, so it stays at 60)
PORT_RECORD = dict(t_max=10e-12, t_step=60e-9, t_end=120e-9, pre=20e-9, final=20e-9)
TAU_BANK_FLAT = 1e-3     # tau_bank where no decay is seen from 2 to 5 us: longer than any model run
BESIDE = os.environ.get("MAJCLK_FIT_BESIDE", "") not in ("", "0")   # MAJCLK_FIT_BESIDE=1: the port and
                         # release decks run beside the oscillator's last decks, a second ngspice process
                         # for about 3 minutes; unset: one ngspice process at a time (the house rule)

BIAS = "Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias\n"
CPI = ("Xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0 "
       "vdd vss cp_int\n")
CPP = "Xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd vss cp_prop\n"
CTL = "Xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl\n"
RING = "Xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core\n"
SUPPLY = "Vdd vdd 0 {vdd}\nVss vss 0 0\n"


def _log(msg):
    print(f"model fit: {msg}", file=sys.stderr, flush=True)


def trim_sources(code, vdd):
    return "".join(f"Vt{i} trim{i} 0 {vdd if (code >> i) & 1 else 0}\n" for i in range(5))


def alter_trim(code, vdd):
    return "\n".join(f"alter Vt{i} dc={vdd if (code >> i) & 1 else 0}" for i in range(5))


def steer(up, dn, vdd):
    """up/upb/dn/dnb sources: steered to the output (1) or to the dummy (0)."""
    return (f"Vup up 0 {vdd if up else 0}\nVupb upb 0 {0 if up else vdd}\n"
            f"Vdn dn 0 {vdd if dn else 0}\nVdnb dnb 0 {0 if dn else vdd}\n")


def alter_steer(up, dn, vdd):
    return (f"alter Vup dc={vdd if up else 0}\nalter Vupb dc={0 if up else vdd}\n"
            f"alter Vdn dc={vdd if dn else 0}\nalter Vdnb dc={0 if dn else vdd}")


# ---- 1. ladder and compliance ----------------------------------------------------------------------
def ladder_and_compliance(vdd):
    run = spice.run_dir()
    body = (SUPPLY + BIAS.replace("Xbias vdd", "Xbias vdd", 1) + CPI + steer(1, 0, vdd) + trim_sources(16, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVvint vint 0 {vdd / 2}\n"
            + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let lad_vlo = v(vlo)
let lad_vmid = v(vmid)
let lad_vhi = v(vhi)
let lad_vcm = v(vcm)
print lad_vlo lad_vmid lad_vhi lad_vcm
dc Vvint 0 {vdd} {SWEEP_STEP}
wrdata {os.path.join(run, 'fit_comp_up.txt')} i(Vvint)
{alter_steer(0, 1, vdd)}
dc Vvint 0 {vdd} {SWEEP_STEP}
wrdata {os.path.join(run, 'fit_comp_dn.txt')} i(Vvint)
.endc
""")
    text = spice.deck("fit_comp", body, "model fit: ladder and cp_int compliance", log=_log)
    lad = spice.values(text, ["lad_vlo", "lad_vmid", "lad_vhi", "lad_vcm"])
    vmid = lad["lad_vmid"]
    lo_up, hi_up, _ = spice.compliance_edges(spice.read_sweep(os.path.join(run, "fit_comp_up.txt")), vmid, +1)
    lo_dn, hi_dn, _ = spice.compliance_edges(spice.read_sweep(os.path.join(run, "fit_comp_dn.txt")), vmid, -1)
    return lad, max(lo_up, lo_dn), min(hi_up, hi_dn)


# ---- 2. pump currents per trim code ------------------------------------------------------------------
def pump_currents(vdd, lad):
    lines = ["set num_threads=1", "option numdgt=8"]
    for code in range(32):
        lines.append(alter_trim(code, vdd))
        for tag, (up, dn) in (("u", (1, 0)), ("d", (0, 1))):
            lines += [alter_steer(up, dn, vdd), "op",
                      f"let pi_{tag}{code} = i(Vvint)",
                      f"let pp_{tag}{code} = i(Vvpp)",
                      f"let pn_{tag}{code} = i(Vvpn)",
                      f"print pi_{tag}{code} pp_{tag}{code} pn_{tag}{code}"]
    body = (SUPPLY + BIAS + CPI + CPP + steer(1, 0, vdd) + trim_sources(0, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVhold hold 0 0\n"
            + f"Vvint vint 0 {lad['lad_vmid']:.6f}\nVvpp vpp 0 {lad['lad_vcm']:.6f}\nVvpn vpn 0 {lad['lad_vcm']:.6f}\n"
            + "Cvcm vcm vss 2p\n.control\n" + "\n".join(lines) + "\n.endc\n")
    text = spice.deck("fit_pumps", body, "model fit: pump currents per trim code", log=_log)
    names = [f"{p}_{t}{c}" for c in range(32) for t in "ud" for p in ("pi", "pp", "pn")]
    v = spice.values(text, names)
    ii = [(abs(v[f"pi_u{c}"]) + abs(v[f"pi_d{c}"])) / 2 for c in range(32)]
    ip = [(abs(v[f"pp_u{c}"]) + abs(v[f"pn_u{c}"]) + abs(v[f"pp_d{c}"]) + abs(v[f"pn_d{c}"])) / 4 for c in range(32)]
    mismatch = max(abs(abs(v[f"pi_u{c}"]) / abs(v[f"pi_d{c}"]) - 1) for c in range(32))
    return ii, ip, mismatch


# ---- 3. C_int, Rp, Cp by AC --------------------------------------------------------------------------
def loop_filter(vdd):
    freqs = (("lo", 1e4), ("mi", 1e6), ("hi", 5e6))
    lines = ["set num_threads=1", "option numdgt=8"]
    for tag, f in freqs:
        lines += [f"ac lin 1 {f:g} {f:g}",
                  f"let yi_{tag} = 1/v(vint)",
                  f"let zd_{tag} = v(vpp) - v(vpn)",
                  f"let ci_{tag} = imag(yi_{tag})/(2*pi*{f:g})",
                  f"let zr_{tag} = real(zd_{tag})", f"let zi_{tag} = imag(zd_{tag})",
                  f"print ci_{tag} zr_{tag} zi_{tag}"]
    body = (SUPPLY + BIAS + CPI + CPP + CTL + steer(0, 0, vdd) + trim_sources(16, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVhold hold 0 0\n"
            + f"Vb3 band3 0 {vdd}\nVb2 band2 0 0\nVb1 band1 0 0\nVb0 band0 0 0\nVfast fast 0 0\n"
            + "Rdc vint vmid 1G          $ a DC path for the op (1 nS against 60 uS of C_int at 1 MHz)\n"
            + "Iint vss vint dc 0 ac 1\nIprop vpn vpp dc 0 ac 1\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n")
    text = spice.deck("fit_ac", body, "model fit: C_int, Rp, Cp by AC", log=_log)
    v = spice.values(text, [f"{p}_{t}" for t, _ in freqs for p in ("ci", "zr", "zi")])
    c_int = v["ci_mi"]
    rp = v["zr_lo"] / 2
    tau = -v["zi_hi"] / v["zr_hi"] / (2 * math.pi * 5e6)
    return c_int, rp, tau / rp


# ---- 4. oscillator -----------------------------------------------------------------------------------
RING_DECK = """\
.param vi={vmid} vdp=0 b3=0 b2=0 b1=0 b0=0
{supply}{bias}{ctl}{ring}\
Cvcm vcm vss 2p          $ vcm decoupling as in cp_prop
Vvpp vpp vcm {{vdp/2}}
Vvpn vcm vpn {{vdp/2}}
Cl2p o2p vss {load}      $ d2s input
Cl2n o2n vss {load}      $ d2s input
Vvint vint 0 {{vi}}
Vb3 band3 0 {{b3*vdd}}
Vb2 band2 0 {{b2*vdd}}
Vb1 band1 0 {{b1*vdd}}
Vb0 band0 0 {{b0*vdd}}
Vfast fast 0 0           $ fast = 0: the bank filter at its operating point (settled)
Ikick o0p vss PULSE(0 50u 0.5n 50p 50p 0.3n 1)
.control
set num_threads=1
option numdgt=10
{passes}
.endc
"""


def ring_pass(tag, band, vint, vdp, f_est, temp=None, stop=None, estimate=False, vdd=None):
    """One pass. f_est sets the largest step (and the stop time); stop = (f, margin), when given,
    ends the pass earlier: after N_PER + 1 periods at f/margin (a better estimate than f_est, from
    passes already run). The time points up to the stop are the same either way (the step and
    the start do not depend on the stop time), so the frequency is the same to the last digit
    as long as the last counted crossing comes before the stop. estimate: a probe pass (T_MAX_EST,
    PERIODS_EST periods, stop at 150 MHz), a frequency within a few % that sets other passes' steps.
    The band bits, vint and vpp - vpn are set by `alter` on their sources (the tran's own operating
    point starts the pass; no `reset`, which re-reads the whole circuit, about 0.6 s a pass at typ);
    a pass at another temperature (temp) re-reads the circuit with `reset` and sets `option temp`.
    vdd: the band bits' high level (V; the corner's supply, spice.vdd(), when None)."""
    periods = PERIODS_EST if estimate else N_PER
    if estimate:
        t_max, t_stop = T_MAX_EST, T_MEAS + (periods + 1) / F_MIN_PROBE
    elif f_est is None:
        t_max, t_stop = T_MAX_PROBE, T_MEAS + (N_PER + 1) / F_MIN_PROBE
    else:
        t_max, t_stop = 1 / (55 * MARGIN * f_est), T_MEAS + (N_PER + 1) * STOP_MARGIN / f_est
    if stop is not None:
        t_stop = min(t_stop, T_MEAS + (periods + 1) * stop[1] / stop[0])
    lines = [f"* pass {tag}"]
    if temp is not None:
        lines += [f"alterparam b{i}={(band >> i) & 1}" for i in (3, 2, 1, 0)]
        lines += [f"alterparam vi={vint:.6f}", f"alterparam vdp={vdp:.6f}", "reset", f"option temp={temp:g}"]
    else:
        vdd = spice.vdd() if vdd is None else vdd
        lines += [f"alter Vb{i} dc={vdd if (band >> i) & 1 else 0:g}" for i in (3, 2, 1, 0)]
        lines += [f"alter Vvint dc={vint:.6f}", f"alter Vvpp dc={vdp / 2:.6f}", f"alter Vvpn dc={vdp / 2:.6f}"]
    lines += [f"tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}", "let vd = v(o2p) - v(o2n)",
              f"meas tran ta_{tag} when vd=0 rise=1 td={T_MEAS:g}",
              f"meas tran tb_{tag} when vd=0 rise={periods + 1} td={T_MEAS:g}",
              f"let fq_{tag} = {periods}/(tb_{tag} - ta_{tag})", f"print fq_{tag}", "destroy all"]
    return "\n".join(lines), (None if estimate else t_max)


def ring_points(name, specs, vmid, stops=None, estimate=False):
    """specs: (tag, band, vint, vdp, f_est, temp); stops: {tag: (f, margin)} for ring_pass. Returns
    {tag: Hz}; a pass with fewer than 50 steps a cycle is run again once with its own frequency as
    the estimate (estimate passes aside). A deck with early stops that fails (a ring slower than
    its stop allows) is run again without them."""
    passes, tmax = [], {}
    for tag, band, vint, vdp, f_est, temp in specs:
        text, tmax[tag] = ring_pass(tag, band, vint, vdp, f_est, temp, (stops or {}).get(tag), estimate)
        passes.append(text)
    body = RING_DECK.format(vmid=vmid, supply=SUPPLY, bias=BIAS, ctl=CTL, ring=RING, load=LOAD_D2S,
                            passes="\n".join(passes))
    try:
        v = spice.values(spice.deck(name, body, f"model fit: oscillator, {len(specs)} passes", log=_log),
                         [f"fq_{s[0]}" for s in specs])
    except spice.SpiceError as e:
        if not stops:
            raise
        _log(f"{name}: {e}; run again with the full stop times")
        return ring_points(name + "_full", specs, vmid, estimate=estimate)
    found = {s[0]: v[f"fq_{s[0]}"] for s in specs}
    redo = [(tag, b, vi, vdp, found[tag] * 1.05, temp) for tag, b, vi, vdp, _, temp in specs
            if tmax[tag] is not None and (found[tag] * tmax[tag] * 50 > 1 or not found[tag] > 0)]
    if redo:
        if name.endswith("_redo"):
            raise spice.SpiceError(f"{name}: passes {[r[0] for r in redo]} still under 50 steps a cycle")
        found.update(ring_points(name + "_redo", redo, vmid))
    return found


def spline(xs, ys):
    """The cubic spline through (xs, ys), xs strictly increasing, with not-a-knot ends (the first two
    and the last two pieces are one cubic each; a natural spline's zero curvature at the ends read
    band 0's Kvp at typ 0.53 % off the transient's, these ends 0.26 %, on the fit at d8c9b43): a
    function of x (beyond the ends it goes on with the end pieces' cubics; the fit asks only inside)."""
    n = len(xs)
    if n < 4 or any(not xs[i + 1] > xs[i] for i in range(n - 1)):
        raise spice.SpiceError(f"spline: knots not strictly increasing, or fewer than 4: {xs}")
    h = [xs[i + 1] - xs[i] for i in range(n - 1)]
    a = np.zeros((n, n))
    r = np.zeros(n)
    for i in range(1, n - 1):      # second derivatives m: continuity of the slope at the inner knots
        a[i, i - 1], a[i, i], a[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * ((ys[i + 1] - ys[i]) / h[i] - (ys[i] - ys[i - 1]) / h[i - 1])
    a[0, :3] = h[1], -(h[0] + h[1]), h[0]               # not-a-knot: the third derivative continuous
    a[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]          # at the second and the last but one knot
    m = [float(v) for v in np.linalg.solve(a, r)]

    def f(x):
        i = min(max(bisect.bisect_right(xs, x) - 1, 0), n - 2)
        t, hi = x - xs[i], h[i]
        return (ys[i] + t * ((ys[i + 1] - ys[i]) / hi - hi * (2 * m[i] + m[i + 1]) / 6)
                + t * t * m[i] / 2 + t ** 3 * (m[i + 1] - m[i]) / (6 * hi))
    return f


def vbn_points(pts, vm, vdd):
    """vbn (V) from DC sweeps of the oscillator's deck (RING_DECK, the same circuit as the ring passes):
    per band, vint swept over compliance (pts[0] to pts[-1], VBN_STEPS steps; each point starts from
    the last, so no gmin stepping after the first) and read at the table's five vint points by a cubic
    spline of the sweep; and vpp - vpn = -DV_KVP and +DV_KVP at vmid (a 2 x 2 sweep of the two
    half-sources, each -+DV_KVP/2: its first and last points). Returns ({(band, i): V},
    {(band, 'kp' | 'km'): V})."""
    run = spice.run_dir()
    step = (pts[-1] - pts[0]) / VBN_STEPS
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for b in range(16):
        lines += [f"alter Vb{i} dc={vdd if (b >> i) & 1 else 0:g}" for i in (3, 2, 1, 0)]
        lines += [f"alter Vvint dc={vm:.6f}",
                  f"dc Vvpp {-DV_KVP / 2:.6f} {0.75 * DV_KVP:.6f} {DV_KVP:.6f} Vvpn {-DV_KVP / 2:.6f} "
                  f"{0.75 * DV_KVP:.6f} {DV_KVP:.6f}",
                  f"wrdata {os.path.join(run, f'fit_vbn_k{b}.txt')} v(vbn)", "alter Vvpp dc=0", "alter Vvpn dc=0",
                  f"dc Vvint {pts[0]:.9f} {pts[-1] + step / 2:.9f} {step:.9f}",
                  f"wrdata {os.path.join(run, f'fit_vbn_s{b}.txt')} v(vbn)", "destroy all"]
    body = RING_DECK.format(vmid=vm, supply=SUPPLY, bias=BIAS, ctl=CTL, ring=RING, load=LOAD_D2S,
                            passes="\n".join(lines))
    spice.deck("fit_vbn", body, "model fit: vbn by DC sweeps, every band", log=_log)
    at, kv = {}, {}
    for b in range(16):
        rows = spice.read_sweep(os.path.join(run, f"fit_vbn_s{b}.txt"))
        if len(rows) != VBN_STEPS + 1:
            raise spice.SpiceError(f"fit_vbn: band {b}'s sweep holds {len(rows)} points, not {VBN_STEPS + 1}")
        s = spline([v for v, _ in rows], [n for _, n in rows])
        for i, v in enumerate(pts):
            at[b, i] = s(v)
        words = [ln.split() for ln in open(os.path.join(run, f"fit_vbn_k{b}.txt")).read().split("\n")[1:] if ln.split()]
        if len(words) != 4:
            raise spice.SpiceError(f"fit_vbn: band {b}'s vpp/vpn sweep holds {len(words)} points, not 4")
        # points in order (Vvpp, Vvpn) = (-,-), (+,-), (-,+), (+,+); vpp - vpn = Vvpp + Vvpn
        kv[b, "km"], kv[b, "kp"] = float(words[0][1]), float(words[3][1])
    return at, kv


def frequency_map(knots):
    """f(vbn) from the ring passes' (vbn, Hz) points: a cubic spline of ln f over vbn. The ring's
    frequency at a corner is a function of vbn alone (ring_core sees vbn, vsw = vmid, ib and vdd; the
    band bits, vint and vpp - vpn act through ring_ctrl's vbn)."""
    xy = sorted(knots)
    s = spline([x for x, _ in xy], [math.log(y) for _, y in xy])
    return lambda x: math.exp(s(x))


def oscillator(lad, comp_lo, comp_hi, vdd, temp_corner, beside=None):
    """The table, Kvp and drift (step 4). beside(b800, f800), when given, is called once the vmid
    passes have named the band nearest 800 MHz, and what it returns (a future) runs beside the
    other oscillator decks."""
    vm = lad["lad_vmid"]
    pts = [comp_lo, lad["lad_vlo"], vm, lad["lad_vhi"], comp_hi]
    # estimates only (steps and stops of the passes below): bands 0 and 15 at the compliance edges
    probe = ring_points("fit_probe", [(f"p{b}_{e}", b, v, 0.0, None, None)
                                      for b in (0, 15) for e, v in (("a", pts[0]), ("e", pts[-1]))], vm,
                        estimate=True)

    def est(b, v):
        lo = probe["p0_a"] + (probe["p15_a"] - probe["p0_a"]) * b / 15
        hi = probe["p0_e"] + (probe["p15_e"] - probe["p0_e"]) * b / 15
        return lo + (hi - lo) * (v - pts[0]) / (pts[-1] - pts[0])
    # the ring passes that make the map f(vbn) (frequency_map), each pass's step from the probe's
    # estimate: every band at vmid (which also names the band nearest 800 MHz), then the map's ends,
    # band 0 at comp_lo and vlo and band 15 at vhi and comp_hi (MAP_ENDS), stopped early from the
    # passes already run (ring_pass: the same frequencies, shorter runs)
    def spec(tag, b, v, vdp=0.0, scale=1.0):
        return (tag, b, v, vdp, est(b, v) * scale, None)
    found = ring_points("fit_ring", [spec(f"b{b}_v2", b, vm) for b in range(16)], vm)
    b800 = min(range(16), key=lambda b: abs(found[f"b{b}_v2"] - 800e6))
    side = beside(b800, found[f"b{b800}_v2"]) if beside else None
    specs, stops = [], {}
    for b, i in MAP_ENDS:
        specs.append(spec(f"b{b}_v{i}", b, pts[i]))
        stops[f"b{b}_v{i}"] = (found[f"b{b}_v2"] * est(b, pts[i]) / est(b, vm), STOP_SHAPE)
    found.update(ring_points("fit_ring_b", specs, vm, stops))
    # vbn at every table point and Kvp point (DC sweeps), and the table from the map
    at, kv = vbn_points(pts, vm, vdd)
    measured = [(b, 2) for b in range(16)] + list(MAP_ENDS)
    fmap = frequency_map([(at[b, i], found[f"b{b}_v{i}"]) for b, i in measured])
    table = [[found[f"b{b}_v{i}"] if (b, i) in measured else fmap(at[b, i]) for i in range(5)] for b in range(16)]
    kvp = [(fmap(kv[b, "kp"]) - fmap(kv[b, "km"])) / (2 * DV_KVP) for b in range(16)]
    # probe settings at the other temperatures (as benches/bands.py): the ring starts later there
    # a pass at the corner's own temperature would measure the table's point again (with probe
    # settings): the drift there is 0 by definition, so it is not run (slow_cold, slow, fast, fast_hot)
    others = [t for t in TEMPS if abs(t - temp_corner) > 0.5]
    temps = ring_points("fit_temp", [(f"t{i}", b800, vm, 0.0, None, t) for i, t in enumerate(others)], vm,
                        {f"t{i}": (table[b800][2], STOP_TEMP) for i in range(len(others))})
    f0 = table[b800][2]
    drift = sorted([(t, temps[f"t{i}"] / f0 - 1) for i, t in enumerate(others)] + [(temp_corner, 0.0)])
    return pts, table, kvp, drift, b800, side


# ---- 5. control port -----------------------------------------------------------------------------------
def control_port(band, vint, f_est):
    """(tau s, a, t50 s, wrong-way %, fit rms %) of the control port at band and vint (benches/port.py)."""
    import port
    step = port.measure(band, vint, f_est, name="fit_port", log=_log, record=port.Record(**PORT_RECORD))
    if not (step.tau > 0 and math.isfinite(step.a)):
        raise spice.SpiceError(f"control port: the fit gave tau {step.tau:g} s, a {step.a:g}")
    return step.tau, step.a, step.t50, step.wrong, step.rms


# ---- 6. bank filter's release ---------------------------------------------------------------------------
def release_fit(r2, r5):
    """(release_step, tau_bank, note) from the relative departures r2, r5 at T_REL2, T_REL5."""
    if r2 * r5 > 0 and abs(r5) < abs(r2):
        tau = (T_REL5 - T_REL2) / math.log(r2 / r5)
        return r2 * math.exp(T_REL2 / tau), tau, "exponential through both points"
    return r5, TAU_BANK_FLAT, f"no decay from 2 to 5 us: the 5 us value held (tau_bank {TAU_BANK_FLAT:g} s)"


def bank_release(band, f_mid):
    """(r2, r5): the frequency's relative departures 2 us and 5 us after fast falls (the bands bench's
    measurement: spice.release when benches/spice.py has it, else benches/bands.py's release)."""
    if hasattr(spice, "release"):
        pct2, pct5, _ = spice.release(band, f_mid, log=_log)
    else:
        import bands
        t0 = time.time()
        pct2, pct5, _ = bands.release(band, f_mid)
        _log(f"release_rdy.sp, release.sp, release_set.sp, release_e.sp, release_f.sp (benches/bands.py): "
             f"{time.time() - t0:.1f} s")
    return pct2 / 100, pct5 / 100


# ---- 7. the pumps' small-signal gain ---------------------------------------------------------------------
def pd_gain(p):
    """(gi_ratio, gp_ratio, gi_chord, gp_chord, note) at N = 16's calibration on Params p (benches/pdgain.py's
    measure)."""
    import pdgain
    t0 = time.time()
    g = pdgain.measure(p, log=_log)
    note = (f"N = 16, band {g['band']}, code {g['trim']}, vint {g['vint_v']:.4f} V, static phase "
            f"{g['static_phase_ps']:.1f} ps: {g['qi_per_ps']:.2f} aC/ps (cp_int), {g['qp_per_ps']:.2f} aC/ps "
            f"(cp_prop) over +-30 ps; over +-250 ps {g['gi_chord_ratio']:.3f}, {g['gp_chord_ratio']:.3f} of Ii, Ip")
    _log(f"pdgain (step 7): {time.time() - t0:.1f} s")
    return g["gi_ratio"], g["gp_ratio"], g["gi_chord_ratio"], g["gp_chord_ratio"], note


# ---- all ---------------------------------------------------------------------------------------------
class _Done:
    """A finished result with a future's result()."""
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def fit():
    """Fit the model at the corner signoff gives; returns Params."""
    t0 = time.time()
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lad, comp_lo, comp_hi = ladder_and_compliance(vdd)
    ii, ip, mismatch = pump_currents(vdd, lad)
    c_int, rp, cp = loop_filter(vdd)
    vm = lad["lad_vmid"]
    # the control port's deck (about 3 minutes) and the release's: after the vmid passes, or, with
    # BESIDE, beside the oscillator's last decks in a second ngspice process (each run one thread),
    # so that the fit's wall time stays that of the oscillator decks
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        def beside(band, f_mid):
            def work():
                return control_port(band, vm, f_mid), bank_release(band, f_mid)
            return pool.submit(work) if BESIDE else _Done(work())
        pts, table, kvp, drift, b800, side = oscillator(lad, comp_lo, comp_hi, vdd, temp, beside)
        (port_tau, port_a, port_t50, port_wrong, port_rms), (r2, r5) = side.result()
    release_step, tau_bank, release_note = release_fit(r2, r5)
    # the calibration's gain windows need every band to rise from vlo to vhi; a fall elsewhere in
    # compliance (a band's edge) stays in the table as measured (negative Kvi there), is named on
    # stderr and counted in provenance: the loop model then shows what the loop would do there
    falling = []
    for b in range(16):
        if not table[b][3] > table[b][1]:
            raise spice.SpiceError(f"band {b}: the frequency does not rise from vlo to vhi: "
                                   f"{[round(x / 1e6, 1) for x in table[b]]} MHz")
        if not all(table[b][i + 1] > table[b][i] for i in range(4)):
            falling.append(b)
            _log(f"band {b} falls somewhere across compliance: {[round(x / 1e6, 1) for x in table[b]]} MHz "
                 f"at {[round(v, 3) for v in pts]} V")
    # drift per kelvin: the two-sided slope, for the record; the time model uses the table
    (ta, ra), (tb, rb) = drift[0], drift[-1]
    p = Params(corner=corner, vdd=vdd, temp=temp, vint_pts=pts, f_table=table, kvp=kvp, ii=ii, ip=ip,
               c_int=c_int, rp=rp, cp=cp, comp_lo=comp_lo, comp_hi=comp_hi, vlo=lad["lad_vlo"],
               vmid=lad["lad_vmid"], vhi=lad["lad_vhi"], port_tau=port_tau, port_a=port_a,
               release_step=release_step, tau_bank=tau_bank, drift_per_k=(rb - ra) / (tb - ta), drift_pts=drift,
               provenance={
                   "corner": corner, "vdd": vdd, "temp": temp,
                   "netlist": os.environ.get("SIGNOFF_NETLIST", ""),
                   "measured": "ladder, compliance (code 16), Ii and Ip per code (DC op), C_int, Rp, Cp (AC), "
                               "f(vbn) by ring passes at every band's vmid and at band 0's comp_lo and vlo and band "
                               "15's vhi and comp_hi; vbn by DC sweeps at every band: f(band, vint) at comp_lo/vlo/"
                               "vmid/vhi/comp_hi and Kvp (vd = +-0.05 V at vmid) through f(vbn), "
                               f"drift at -40 C and 125 C (band {b800}, vmid), the control port and the bank "
                               f"filter's release (band {b800}, vmid)",
                   "port": f"control port (benches/port.py, deck fit_port.sp) at band {b800}, vint {vm:.4f} V: "
                           f"tau {port_tau * 1e9:.3f} ns, a {port_a:.3f}, 50% at "
                           + (f"{port_t50 * 1e9:.2f} ns" if port_t50 is not None else "never")
                           + f", wrong way {port_wrong:.1f}% of the step, fit rms {port_rms:.2f}% of the step",
                   "release": f"bank filter's release (benches/bands.py's decks release.sp, release_f.sp) at band "
                              f"{b800}, vmid: {r2 * 100:.4f}% at 2 us, {r5 * 100:.4f}% at 5 us; {release_note}",
                   "not_measured": "t_rdy, tau_preset: first-cut values",
                   "cp_int_up_dn_mismatch_max": mismatch,
                   "falling_bands": falling,
                   "seconds": round(time.time() - t0, 1)})
    p.gi_ratio, p.gp_ratio, p.gi_chord, p.gp_chord, p.provenance["pd_gain"] = pd_gain(p)
    p.provenance["seconds"] = round(time.time() - t0, 1)
    return p
