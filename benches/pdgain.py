#!/usr/bin/env python3
"""pdgain: the PFD's and pumps' small-signal gain near lock (signoff bench `pdgain`, RV-14).

The loop model's gains came from the pumps' DC currents per trim code (model/fit.py step 2); near
lock the PFD's pulses are short (fb - ref of a few ps beside its reset pulse), and the charge that
a ps of phase moves there is not the DC current times a ps. This bench measures it, and model/fit.py
(step 7) calls `measure()` so that every fit carries it (Params gi_ratio, gp_ratio); the model's
loop (model/zloop.py gains) takes the gains as measured here.

Run by hand (`signoff sim signoff/majclk.toml pdgain --corner C`) it reads the committed fit
model/fits/CORNER.json; inside the model bench's fit, the fit in hand. Either way:

1. The lock point at N = 16 from the model's own calibration (model/seq.py, seed N, the register
   table's K0, as benches/model.py calibrates): band, trim code, vint = the table's vint of
   16 * fref in that band.
2. The blocks as cells/pll.spice wires them: bias, pfd, cp_int and cp_prop at that trim code, the
   reference through its kit buffer as in the loop deck (benches/loop.py, RV-11: a 50 MHz source
   with 100 ps edges behind 1 kOhm into sg13g2_buf_1 and 10 fF); fb a ramp with the divider's
   rise time (FB_RISE), as the loop bench's offset probe drives it; vint held at the lock point by
   a source (the current into it is cp_int's output); vpp and vpn held on vcm by 0 V sources (the
   lock point: vpp - vpn sits within a mV of 0 there; the current into each is cp_prop's output).
   pfd en rises at 20 ns, before the first reference edge at 25 ns; WARM_CYCLES cycles let the
   pumps' amplifiers settle.
3. Deck pdgain_find: fb - ref stepped through FIND_PS (CYCLES_FIND cycles each); where cp_int's net
   charge a cycle crosses zero (linear between the two points around it) is the static phase to
   first order (the pumps' mismatch at that vint).
4. Deck pdgain_slope: fb - ref at the static phase + SLOPE_PS (within +-30 ps) and + CHORD_PS
   (+-250 ps), CYCLES_SLOPE cycles each; each point's figures are its last cycle's (the cycle before
   must agree within SETTLE_AC, or the bench fails). Per point: fb - ref at the PFD's inputs (the
   half-supply crossings of ref after its buffer and of fb), the net charge into vint over the
   cycle (from 5 ns before the reference edge to 15 ns after) and cp_prop's charge, the half
   difference of the charges into vpp and out of vpn (the model's q on each side, as the fit's Ip
   is one source's current).
5. The slopes: least squares over the SLOPE_PS points, qi_per_ps and qp_per_ps (aC per ps of
   phase = uA of gain), their static phase (where the fitted cp_int line crosses zero); against the
   fit's DC currents at the code, gi_ratio = qi_per_ps / Ii(code), gp_ratio = qp_per_ps / Ip(code)
   (Ii in uA is aC/ps for a gain of 1); the largest and smallest slope between neighbouring points
   (the curve's spread); and the chord over +-250 ps (the 500 ps step's equivalent),
   gi_chord_ratio, gp_chord_ratio, which should sit near 1 (the DC fit).

Printed: band, trim, vint_v, qi_per_ps, qp_per_ps, ii_ua, ip_ua, gi_ratio, gp_ratio,
gi_local_min, gi_local_max (the neighbour slopes over Ii), gp_local_min, gp_local_max,
gi_chord_ratio, gp_chord_ratio, chord_span_ps, static_phase_ps, static_phase_find_ps,
offset_bias_ps (measured fb - ref less the nominal: the reference path's delay less REF_LEAD), settle_ac
(the largest last-two-cycles difference at the +-30 ps points), chord_settle_pct (at the chord's, as a
share of the point's charge), then runtime.report(). A failed simulation, a charge that does
not cross zero within FIND_PS, or an unsettled point exits non-zero.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# this script's own folder goes last: benches/model.py would shadow the model package
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import spice  # noqa: E402  benches/spice.py: the deck runner

FREF = 50e6
N = 16
T0 = 25e-9                 # the reference source's first rising edge (en rises at 20 ns)
WARM_CYCLES = 4            # at the first point of each deck: the pumps' amplifiers settle after en
FIND_PS = (-120, -60, 0, 60, 120)   # step 3: fb - ref (nominal)
CYCLES_FIND = 1            # the first cycle at a new offset is within ~2 aC of the settled (a 10 ps step)
SLOPE_PS = (-30, -20, -10, 0, 10, 20, 30)    # step 4: around the static phase
CHORD_PS = (-250, 250)
CYCLES_SLOPE = 2
CYCLES_CHORD = 4           # a 250 ps jump: the pumps' slow tail takes cycles (3 left 2.9% of the charge at slow)
# fb's 10 to 90 % rise: the divider's own, which the loop bench's start pass 1 reads (fb_rise_ps 125.7
# at typ, 170.2 at slow, runs by hand at 6e63dad); the loop bench's probe drives fb with that ramp.
# This bench has no divider: one ramp for every corner (the slopes' change from 126 to 170 ps is in
# docs/calibration.md); MAJCLK_PDGAIN_FB_RISE_PS by hand
FB_RISE = float(os.environ.get("MAJCLK_PDGAIN_FB_RISE_PS", "150")) * 1e-12
REF_LEAD = 175e-12         # the reference path's delay at typ, to place fb; the deck measures fb - ref
SETTLE_AC = 10.0           # aC: a point's last two cycles must agree this closely (cp_int and cp_prop) ...
SETTLE_CHORD = 0.03        # ... and at the chord's points, this share of the point's charge (the pumps'
                           # slow tail after a 250 ps jump moves 30 to 50 aC of 2000 from cycle to cycle)
# time steps: at most FINE_PS from FINE_FROM before each reference edge to FINE_TO after it (the PFD's
# pulses and the pumps' switching: a step cap of 50 ps throughout left the charge a cycle 10 to 20 aC
# off a smooth curve at slow, 1 to 2 ps of phase), forced by breakpoints of an unconnected source;
# at most TMAX elsewhere (the pumps' slow tails after a pulse); reltol 1e-4. Runs by hand at slow and
# fast_hot: FINE_PS 20 read gi_ratio and gp_ratio within 0.3% of FINE_PS 10 (the chords within 0.1%)
# at 0.57 to 0.67 of its CPU time; TMAX 300 ps read every charge within 0.06 aC of 100 ps
FINE_PS = float(os.environ.get("MAJCLK_PDGAIN_FINE_PS", "20"))
FINE_FROM, FINE_TO = 0.3e-9, 1.0e-9
TMAX = float(os.environ.get("MAJCLK_PDGAIN_TMAX_PS", "300")) * 1e-12
OPTIONS = os.environ.get("MAJCLK_PDGAIN_OPTIONS", "method=trap reltol=1e-4") + " rshunt=1e12"

DECK = """\
.options {options}
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
ven en_pfd 0 pwl(0 0 20n 0 20.02n {vdd})
vhold hold 0 0
vpreset preset 0 0
vpsel1 psel1 0 0
vpsel0 psel0 0 {vdd}
{trim_sources}\
* reference: as benches/loop.py (RV-11)
vref refsrc 0 pulse(0 {vdd} {t0} 100p 100p {ref_width} 20n)
rsrc refsrc refin 1k
xrefbuf ref refin vdd 0 sg13g2_buf_1
cwref ref 0 10f
{kit_buffer}\
* fb: a ramp of the divider's rise time, its offset from ref stepped cycle by cycle
vfb fb 0 pwl({fb_pwl})
* the lock point: vint held by a source (the current into it is cp_int's output); vpp and vpn on
* vcm through 0 V sources (each one's current is cp_prop's output on that side)
vvint vint 0 {vint:.9f}
* breakpoints only (no circuit hangs on brk): the fine steps around each reference edge
vbrk brk 0 pwl({brk_pwl})
rbrk brk 0 1meg
vvpp vpp vcm 0
vvpn vpn vcm 0
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
xpfd ref fb en_pfd up upb dn dnb lkd vdd 0 pfd
xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0
+ vdd 0 cp_int
xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd 0 cp_prop
.tran 2p {tstop:.9e} 0 {tmax:.4g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {wave} v(ref) v(fb) i(vvint) i(vvpp) i(vvpn)
.endc
"""


def _log(msg):
    print(f"pdgain: {msg}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def trim_sources(code, vdd):
    names = ("trim4", "trim3", "trim2", "trim1", "trim0")
    return "".join(f"v{nm} {nm} 0 {b * vdd}\n" for nm, b in zip(names, bits(code, 5)))


def lock_point(p, n=N):
    """(band, trim code, vint) of the model's calibration at N (benches/model.py's calibrate: the
    sequence's seed is N, K0 the register table's)."""
    from model import seq
    s = seq.Sequencer(seq.Analog(p, n, seed=n), n, seq.k0_reset())
    if not s.calibrate():
        raise spice.SpiceError(f"N = {n}: the model's calibration ended in {s.res.state}")
    band, code = s.res.band, s.res.trim
    # by hand only (RV-14's current-independence check): MAJCLK_PDGAIN_CODE forces the trim code
    # at the calibration's band and vint
    code = int(os.environ.get("MAJCLK_PDGAIN_CODE", code))
    return band, code, p.vint_for(band, n * p.fref)


def fb_pwl(offsets, vdd, lead):
    """fb's PWL: one rising ramp a reference cycle, its 50 % point `lead + offset` after the
    reference source's, falling 10 ns later (the PFD reads rising edges only)."""
    fe = FB_RISE / 0.8                       # 10 to 90 % in FB_RISE: a linear ramp of fe
    pts = [(0.0, 0.0)]
    for k, d in enumerate(offsets):
        tm = T0 + k / FREF + lead + d * 1e-12
        for t, v in ((tm - fe / 2, 0.0), (tm + fe / 2, vdd), (tm + 10e-9 - fe / 2, vdd), (tm + 10e-9 + fe / 2, 0.0)):
            pts.append((t, v))
    return " ".join(f"{t:.12e} {v:g}" for t, v in pts)


def brk_pwl(cycles):
    """Breakpoints every FINE_PS from FINE_FROM before to FINE_TO after each reference source edge
    plus REF_LEAD (values alternate by 1 mV so that each is a corner)."""
    pts = [(0.0, 0.0), (1e-9, 0.0)]
    step = FINE_PS * 1e-12
    count = int(round((FINE_FROM + FINE_TO) / step))
    for k in range(cycles):
        t0 = T0 + k / FREF + REF_LEAD - FINE_FROM
        pts += [(t0 + j * step, 1e-3 * (j & 1)) for j in range(count + 1)]
    return " ".join(f"{t:.12e} {v:g}" for t, v in pts)


def rising(t, v, level):
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def integral(t, y, a, b):
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def run_points(name, code, vint, points, cycles, vdd, kit, fine=True):
    """One deck: fb - ref at each of `points` (ps, nominal) for cycles[j] reference cycles (the first
    point WARM_CYCLES more). Returns per point (fb - ref ps, qi aC, qp aC, settle aC) of its last
    cycle (settle: how far the cycle before lies from it), and how far the measured fb - ref lies
    from the nominal (ps, the mean over the points). fine: the fine steps around the edges (brk_pwl)."""
    offsets, last = [], []
    for j, d in enumerate(points):
        count = cycles[j] + (WARM_CYCLES if j == 0 else 0)
        offsets += [d] * count
        last.append(len(offsets) - 1)
    run = spice.run_dir()
    wave = os.path.join(run, f"{name}.txt")
    tstop = T0 + len(offsets) / FREF - 4e-9
    spice.deck(name, DECK.format(options=OPTIONS, vdd=vdd, trim_sources=trim_sources(code, vdd), t0=T0,
                                 ref_width=f"{10e-9 - 100e-12:.6g}", kit_buffer=kit,
                                 fb_pwl=fb_pwl(offsets, vdd, REF_LEAD), brk_pwl=brk_pwl(len(offsets) if fine else 0),
                                 vint=vint, tstop=tstop, tmax=TMAX,
                                 wave=wave),
               title=f"pdgain: the PFD and both pumps at code {code}, vint {vint:.4f} V, fb - ref stepped",
               log=_log)
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000:
        raise spice.SpiceError(f"{wave}: too few points")
    t, vref, vfb = data[:, 0], data[:, 1], data[:, 2]
    iint, ivpp, ivpn = data[:, 3], data[:, 4], data[:, 5]
    refs = rising(t, vref, vdd / 2)
    fbs = rising(t, vfb, vdd / 2)
    if len(refs) < len(offsets) or len(fbs) < len(offsets):
        raise spice.SpiceError(f"{name}: {len(refs)} reference and {len(fbs)} fb edges for {len(offsets)} cycles")

    def cycle(k):
        r = refs[k]
        a, b = r - 5e-9, r + 15e-9
        qi = integral(t, iint, a, b) * 1e18
        qp = (integral(t, ivpp, a, b) - integral(t, ivpn, a, b)) / 2 * 1e18
        return (fbs[k] - r) * 1e12, qi, qp
    out = []
    for k in last:
        d, qi, qp = cycle(k)
        _, qi0, qp0 = cycle(k - 1)
        out.append((d, qi, qp, max(abs(qi - qi0), abs(qp - qp0))))
    bias = float(np.mean([o[0] - d for o, d in zip(out, points)]))
    return out, bias


def zero_crossing(pts):
    """fb - ref where cp_int's charge crosses zero, linear between the two points around it (the
    crossing nearest 0 ps if several)."""
    found = []
    for (d0, q0, _, _), (d1, q1, _, _) in zip(pts, pts[1:]):
        if q0 == 0:
            found.append(d0)
        elif q0 * q1 < 0:
            found.append(d0 + (d1 - d0) * (-q0) / (q1 - q0))
    if not found:
        raise spice.SpiceError("cp_int's net charge does not cross zero over fb - ref "
                               + ", ".join(f"{d:.1f} ps: {q:.1f} aC" for d, q, _, _ in pts))
    return min(found, key=abs)


def kit_buffer():
    """An .include of the kit's sg13g2_buf_1, copied into the run folder (benches/spur.py's)."""
    import spur
    return spur.kit_buffer_include(spice.run_dir())


def measure(p, log=_log):
    """Steps 1 to 5 on Params p (the committed fit, or the fit in hand in model/fit.py): a dict of
    the figures (the module's docstring)."""
    vdd = spice.vdd()
    band, code, vint = lock_point(p)
    kit = kit_buffer()
    # the static phase is only placed here (the slope deck reads it again): no fine steps
    find, bias = run_points("pdgain_find", code, vint, FIND_PS, [CYCLES_FIND] * len(FIND_PS), vdd, kit, fine=False)
    d0 = zero_crossing(find)
    log(f"band {band}, code {code}, vint {vint:.4f} V: cp_int's charge crosses zero at {d0:.1f} ps "
        f"(fb - ref {bias:+.1f} ps from the nominal)")
    nominal = [d0 - bias + x for x in SLOPE_PS] + [d0 - bias + x for x in CHORD_PS]
    pts, bias2 = run_points("pdgain_slope", code, vint, nominal,
                            [CYCLES_SLOPE] * len(SLOPE_PS) + [CYCLES_CHORD] * len(CHORD_PS), vdd, kit)
    near, chord = pts[:len(SLOPE_PS)], pts[len(SLOPE_PS):]
    d = np.array([x[0] for x in near])
    qi = np.array([x[1] for x in near])
    qp = np.array([x[2] for x in near])
    si, ci = np.polyfit(d, qi, 1)
    sp, _ = np.polyfit(d, qp, 1)
    ii, ip = p.ii[code] * 1e6, p.ip[code] * 1e6           # uA = aC/ps
    loc_i = np.diff(qi) / np.diff(d) / ii
    loc_p = np.diff(qp) / np.diff(d) / ip
    (da, qia, qpa, _), (db, qib, qpb, _) = chord
    settle = max(x[3] for x in near)
    chord_settle = max(x[3] / abs(x[1]) for x in chord)
    res = {"band": band, "trim": code, "vint_v": vint, "qi_per_ps": si, "qp_per_ps": sp,
           "ii_ua": ii, "ip_ua": ip, "gi_ratio": si / ii, "gp_ratio": sp / ip,
           "gi_local_min": float(loc_i.min()), "gi_local_max": float(loc_i.max()),
           "gp_local_min": float(loc_p.min()), "gp_local_max": float(loc_p.max()),
           "gi_chord_ratio": (qib - qia) / (db - da) / ii, "gp_chord_ratio": (qpb - qpa) / (db - da) / ip,
           "chord_span_ps": db - da, "static_phase_ps": -ci / si, "static_phase_find_ps": d0,
           "offset_bias_ps": (bias + bias2) / 2, "settle_ac": settle,
           "chord_settle_pct": chord_settle * 100}
    for dj, qij, qpj, sj in pts:
        log(f"  fb - ref {dj:8.2f} ps: cp_int {qij:9.2f} aC, cp_prop {qpj:9.2f} aC (last two cycles {sj:.2f} aC apart)")
    if settle > SETTLE_AC:
        raise spice.SpiceError(f"a point's last two cycles differ by {settle:.1f} aC (limit {SETTLE_AC} aC)")
    if chord_settle > SETTLE_CHORD:
        raise spice.SpiceError(f"a chord point's last two cycles differ by {chord_settle * 100:.1f}% of its charge "
                               f"(limit {SETTLE_CHORD * 100:.0f}%)")
    log(f"gi_ratio {res['gi_ratio']:.3f}, gp_ratio {res['gp_ratio']:.3f} (chord over "
        f"{db - da:.0f} ps: {res['gi_chord_ratio']:.3f}, {res['gp_chord_ratio']:.3f})")
    return res


def main():
    import runtime  # benches/runtime.py
    from model import params as mparams
    corner = spice.env("SIGNOFF_CORNER")
    spice.netlist()
    path = os.path.join(ROOT, "model", "fits", f"{corner}.json")
    if not os.path.exists(path):
        raise RuntimeError(f"{path} is missing: run `signoff sim signoff/majclk.toml modelfit --corner {corner}`")
    p = mparams.Params.from_json(path)
    if p.corner != corner:
        raise RuntimeError(f"{path} is the fit of corner {p.corner}, not {corner}")
    res = measure(p)
    for k, v in res.items():
        if not np.isfinite(v):
            raise ValueError(f"{k} is not a number")
        print(f"{k} = {v:.6g}", flush=True)
    runtime.report()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as e:
        _log(f"{type(e).__name__}: {e}")
        sys.exit(1)
