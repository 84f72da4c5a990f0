"""powerup: the oscillator's control from the power-up state, on the logic's schedule (design review DR-3).

The first enable after power-up: the supply rises from 0 V to vdd in T_RAMP with bias_en low (the
logic's reset holds it, and `fast` at 1), bias_en rises at T_EN on a reference edge, and `fast` falls
where START lets it go: rdy seen on the reference edge after it through the two-flop synchroniser,
then WAIT cycles, then the registered output (the same count as benches/startup.py has always used).
The deck holds `bias` and `ring_ctrl` as cells/pll.spice instantiates them, with the logic's outputs
(bias_en, fast, the band bits) following the supply as CMOS outputs do, vint on vmid (cp_int's
preset), vpp = vpn = vcm (cp_prop in hold), ib2 into ring_ctrl, the other used legs into their
blocks' ib diodes, and vbn into four copies of ring_core's tails (w=32u l=1u ng=8: three stages and
the replica) with their drains held at the ring's 0.5 V. The ring does not run: the tail current is
the control's output, and the frequency at a given vbn is the ring's alone (ring_core with vbn
forced, as benches/bands.py's release passes).

Used by benches/startup.py (the whole schedule, every window) and by benches/bands.py's release
measurement (model/fit.py step 6: the time model's release_step and tau_bank).
"""
import os

import spice

TREF = 20e-9
SYNC = 2                  # rdy's two-flop synchroniser in the ref domain
WAIT = 32                 # START: cycles after rdy is seen, before `fast` falls (rtl/seq.sv)
T_RAMP = 10e-6            # the supply's ramp from 0 V
T_EN = 11e-6              # bias_en rises here (on a reference edge), 1 us after the ramp
T_EDGE = 20e-12           # the logic's edges
V_TAIL = 0.5              # the ring's tail drains
T_MAX = 20e-9             # the transient's largest step (no ring runs in these decks)

LEGS = """\
xd0 ib0 ib0 vss vss sg13_lv_nmos w=2u l=2u   $ cp_int's ib diode
xd1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=2u   $ cp_prop's
xd3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=1u   $ ring_core's
xd4 ib4 ib4 vss vss sg13_lv_nmos w=2u l=1u   $ d2s's
"""

RDY_DECK = """\
vsup vdd 0 pwl(0 0 {tramp:g} {{vdd}})
vss vss 0 0
vuen uen 0 pwl(0 0 {ten:g} 0 {ten1:g} 1)
ben bias_en 0 v = v(vdd)*v(uen)
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
{legs}xd2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=1u   $ ring_ctrl's
.control
set num_threads=1
tran 5n {tstop:g} 0 {tmax:g}
meas tran t_rdy when v(rdy)=v(vdd)/2 rise=1 from={ten:g}
echo RES t_rdy $&t_rdy
.endc
"""

DECK = """\
vsup vdd 0 pwl(0 0 {tramp:g} {{vdd}})
vss vss 0 0
vuen uen 0 pwl(0 0 {ten:g} 0 {ten1:g} 1)
vufa ufa 0 pwl(0 1 {tfast:g} 1 {tfast1:g} 0)
ben bias_en 0 v = v(vdd)*v(uen)
bfast fast 0 v = v(vdd)*v(ufa)
{bands}xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
{legs}xctl vmid vmid vcm vcm band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl
xt1 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8   $ ring_core's tails: three stages ...
xt2 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
xt3 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
xt4 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8   $ ... and the replica
vtd td 0 {vtail}
.control
set num_threads=1
save v(vbn) v(rdy) i(vtd) v(xctl.pref) v(xctl.preff) v(xctl.ga)
tran 5n {tstop:g} 0 {tmax:g}
set wr_singlescale
option numdgt=9
wrdata {wave} v(vbn) i(vtd) v(xctl.pref) v(xctl.preff) v(xctl.ga) v(rdy)
echo RES done 1
.endc
"""

SETTLED_DECK = """\
vsup vdd 0 {{vdd}}
vss vss 0 0
{bands}xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
{legs}xctl vmid vmid vcm vcm band3 band2 band1 band0 vr vbn vss ib2 vdd vss ring_ctrl
xt1 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
xt2 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
xt3 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
xt4 td vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
vtd td 0 {vtail}
.control
set num_threads=1
option numdgt=10
op
let set_vbn = v(vbn)
let set_itail = -i(vtd)
let set_pref = v(xctl.pref)
let set_preff = v(xctl.preff)
print set_vbn set_itail set_pref set_preff
.endc
"""


def band_lines(band):
    """The band bits as the logic's outputs: each at the supply (following its ramp) or at 0 V."""
    return "".join(f"bb{k} band{k} 0 v = v(vdd)*{(band >> k) & 1}\n" for k in range(4))


def t_rdy(name="pu_rdy", log=None):
    """The time at which rdy crosses half the supply after bias_en, from the power-up state (s, absolute)."""
    text = spice.deck(name, RDY_DECK.format(tramp=T_RAMP, ten=T_EN, ten1=T_EN + T_EDGE, legs=LEGS,
                                            tstop=T_EN + 4e-6, tmax=T_MAX),
                      title="powerup: the bias from the power-up state, rdy", log=log)
    for line in text.splitlines():
        if line.startswith("RES t_rdy"):
            try:
                value = float(line.split()[2])
            except (IndexError, ValueError):
                break
            if value > T_EN:
                return value
    raise spice.SpiceError(f"{name}.sp: rdy did not rise within 4 us of bias_en")


def t_fast(t_rdy_abs):
    """`fast` falls on this reference edge (absolute time): rdy seen SYNC edges after the first edge
    past it, then WAIT cycles (rtl/seq.sv START; benches/startup.py's count)."""
    seen = (int((t_rdy_abs - T_EN) / TREF) + 1 + SYNC) * TREF
    return T_EN + seen + WAIT * TREF


def run(name, band, tfast, tstop, log=None):
    """The power-up deck to tstop; returns {t, vbn, itail, pref, preff, ga, rdy} as lists (itail:
    the four tails' current, positive)."""
    wave = os.path.join(spice.run_dir(), f"{name}_wave.txt")
    spice.deck(name, DECK.format(tramp=T_RAMP, ten=T_EN, ten1=T_EN + T_EDGE, tfast=tfast,
                                 tfast1=tfast + T_EDGE, bands=band_lines(band), legs=LEGS, vtail=V_TAIL,
                                 tstop=tstop, tmax=T_MAX, wave=wave),
               title=f"powerup: bias and ring_ctrl from the power-up state, band {band}", log=log)
    cols = {k: [] for k in ("t", "vbn", "itail", "pref", "preff", "ga", "rdy")}
    with open(wave) as f:
        for line in f:
            parts = line.split()
            if len(parts) < 7:
                continue
            try:
                row = [float(x) for x in parts[:7]]
            except ValueError:
                continue
            for key, value in zip(cols, row):
                cols[key].append(value)
    if len(cols["t"]) < 10 or cols["t"][-1] < tstop * (1 - 1e-6):
        raise spice.SpiceError(f"{name}.sp: the waveform ends at {cols['t'][-1] if cols['t'] else 0:g} s")
    cols["itail"] = [-x for x in cols["itail"]]
    return cols


def settled(name, band, log=None):
    """The operating point with bias_en high and fast = 0: {vbn, itail, pref, preff}."""
    text = spice.deck(name, SETTLED_DECK.format(bands=band_lines(band), legs=LEGS, vtail=V_TAIL),
                      title=f"powerup: the settled operating point, band {band}", log=log)
    found = spice.values(text, ["set_vbn", "set_itail", "set_pref", "set_preff"])
    return {k[4:]: found[k] for k in ("set_vbn", "set_itail", "set_pref", "set_preff")}


def at(w, key, t):
    """w[key] at time t (linear between points)."""
    ts = w["t"]
    lo, hi = 0, len(ts) - 1
    if t <= ts[0]:
        return w[key][0]
    if t >= ts[-1]:
        return w[key][-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    x = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
    return w[key][lo] + x * (w[key][hi] - w[key][lo])


def mean(w, key, a, b):
    """The mean of w[key] over [a, b] (trapezoids on the waveform's points)."""
    ts, ys = w["t"], w[key]
    pts = [(a, at(w, key, a))] + [(t, y) for t, y in zip(ts, ys) if a < t < b] + [(b, at(w, key, b))]
    area = sum((t2 - t1) * (y1 + y2) / 2 for (t1, y1), (t2, y2) in zip(pts, pts[1:]))
    return area / (b - a)
