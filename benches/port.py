#!/usr/bin/env python3
"""port: the oscillator's control port, stepped (design review RV-7), at one corner in transistors.

Importable (benches/bands.py, model/fit.py) and a command bench (bench `port` in signoff/majclk.toml,
run from the repository's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set).

    import port
    step = port.measure(band, vint, f_est, name="port", log=None)   # one deck, about 1.5 minutes at typ
    step.figures()     # [(name, value)]: the port_* figures below, in print order
    step.t, step.y     # the normalised response: time from the edge (s), (f - f0) / (f1 - f0)
    step.tau, step.a   # the fit of (1 - a s tau) / (1 + s tau) (s, 1); step.f0, step.f1 (Hz)
    step.t50, step.wrong, step.rms   # 50 % time (s), wrong-way excursion (%), fit rms residual (%)
    port.analyse(band, path, f_est)  # the same figures from a record (time, vd) already written

band: the band code (0..15); vint: the integral control voltage (V, the caller's vmid); f_est: the
frequency expected (Hz) within MARGIN, which sets nothing but a sanity check here (the time step is
5 ps throughout). measure() raises spice.SpiceError when the simulation fails, the ring is not
oscillating, or the response has not settled (see below); a bench turns that into a non-zero exit.

The deck (NAME.sp in SIGNOFF_DIR, through benches/spice.py): bias (en = 1), ring_ctrl and ring_core
as cells/pll.spice wires them (spice.ring_bench: vsw on vmid, a 10 fF d2s input on o2p and o2n,
fast = 0 with the bank filter at its operating point, a 0.3 ns kick), band bits and vint from ideal
sources, vpp = vcm + vd/2 and vpn = vcm - vd/2 from sources on the ladder's vcm, vd stepped from 0
to VD_STEP with a T_EDGE edge at T_STEP; reltol 1e-4 and 5 ps largest step to T_END. The rising zero
crossings of v(o2p) - v(o2n) (linear interpolation between time points) give the frequency period
by period, each placed at its period's middle.

  f0: the mean over the PRE window before the edge. With the means of the two like windows before
      it (m1, m2, m3), the drift still to come after the edge is taken as the geometric tail
      d2 r / (1 - r), d1 = m2 - m1, d2 = m3 - m2, r = d2 / d1, where 0 < r < 0.9 (the kicked ring's
      exponential settling), else d2 carried on linearly to T_END; it must be less than SETTLE_TOL
      of the step, else the bench fails (the ring had not settled before the edge).
  f1: the mean over the last FINAL window of the record; its first half against its second half
      must differ by less than SETTLE_TOL of the step, else the bench fails (not settled at the end).
  y(t) = (f(t) - f0) / (f1 - f0), t from the start of the edge.

Figures:
  port_t50_ns     time from the edge to the first crossing of y = 0.5 (interpolated between periods)
  port_wrong_pct  the most negative y after the edge, in % of the step (0 if y never goes below 0)
  port_tau_ns, port_a   least-squares fit of (1 - a s tau)/(1 + s tau) to y after the edge,
                  y(t) = 1 - (1 + a) exp(-t / tau)
  port_pole_mhz   1 / (2 pi tau)
  port_zero_mhz   1 / (2 pi a tau): positive for a > 0, a right-half-plane zero; negative for a < 0,
                  a left-half-plane zero; left out when a = 0
  port_lag_deg    atan(2 pi 2MHz tau) + atan(2 pi 2MHz a tau), in degrees: the phase lag at 2 MHz
  port_fit_rms_pct  the fit's rms residual in % of the step (a poor fit: more than FIT_POOR = 10 %).
                  On the cells of commit 7524b45 it was 4.9 % at typ and 6.1 % at slow, most of it
                  in the first 10 ns (the fitted response jumps to -a at the edge where the ring dips
                  over about 5 ns), so the one-pole fit stands and no two-pole fit is made.
  port_f0_mhz, port_f1_mhz  the settled frequencies before and after the step
  port_kvp_mhz_v  (f1 - f0) / VD_STEP
As the command bench it also prints port_band, the band nearest 800 MHz at vint = vmid (the
band's frequency at vmid; bands.py picks its band from the middle of the band's compliance edges,
the same band wherever the bands are near-linear over vint), found by a few short passes (bands 0
and 15 as coarse estimates, then the interpolated guess and its neighbours: band_800), and
port_vmid_v, the ladder's vmid at which vint is held.

Settling: after the kick the ring's frequency settles as the replica loop does, the same loop that
sets the port's response. On the cells of commit 7524b45 (a ~16 ns replica loop) that took an edge at
150 ns and a 400 ns record. On this stage's ring_core (a replica loop of 2 to 3 ns) the records of
the bands bench at all five corners (by hand on this stage's cells, edge at 150 ns, 400 ns) had
settled before the edge to within 0.05 % of the step from 30 ns on, and after it to within 0.02 %
from 50 ns on; the fit over the first 100 ns after the edge with f1 from its last 40 ns gave tau and
a within 0.05 % of the fit over 250 ns (lag within 0.001 deg; the rms residual reads higher only
because fewer flat points are averaged in). Hence T_STEP = 60 ns, T_END = 160 ns, FINAL = 40 ns.
At slow_cold a linear pre-edge check once called 3.6 % of the step still to come where the
geometric tail was 0.2 %: hence that estimate. Both checks say on every run whether these were
enough (a slower redesign fails the bench rather than bending the figures).
"""

import math
import os
from collections import namedtuple
import sys
import time

import spice

VD_STEP = 0.02           # vpp - vpn step (V)
T_EDGE = 50e-12          # its edge
T_STEP = 60e-9           # edge starts here: after the kicked ring has settled (see the docstring)
T_END = 160e-9           # record end: 100 ns after the edge
T_MAX = 5e-12            # largest time step throughout (250 a cycle at 800 MHz)
PRE = 20e-9              # f0: mean over this window before the edge; the two windows before it give the drift
FINAL = 40e-9            # f1: mean over the last this of the record (flatness checked over it)
SETTLE_TOL = 0.03        # settled: the two halves of a window differ by less than this share of the step
FIT_POOR = 10.0          # rms residual (% of the step) above which the one-pole fit is called poor
F_LAG = 2e6              # the lag's frequency (the loop's crossover aim)
MARGIN = 1.3             # f_est must be within this factor of the measured f0


class Record(namedtuple("Record", "t_max t_step t_end pre final")):
    """A record's times: largest step, the edge, the end, the windows before the edge and at the end."""


RECORD = Record(T_MAX, T_STEP, T_END, PRE, FINAL)   # this bench's (and the bands bench's) record

PORT_DECK = """\
.param vi={vint:.6f} b3={b3} b2={b2} b1={b1} b0={b0} vds={vd:g}
{bench}\
.control
set num_threads=1
set wr_singlescale
set numdgt=15
option reltol=1e-4
save v(o2p) v(o2n)
tran {t_max:g} {t_end:g} 0 {t_max:g}
let vd = v(o2p) - v(o2n)
wrdata {name}_vd.txt vd
let port_amp = maximum(vd)
print port_amp
.endc
"""


class PortStep:
    """The control port's step response: the record, the settled frequencies and the fit."""

    def __init__(self, band, t, f, f0, f1):
        self.band, self.f0, self.f1 = band, f0, f1
        self.t = t
        self.y = [(x - f0) / (f1 - f0) for x in f]
        self.t50 = next((t[k - 1] + (0.5 - self.y[k - 1]) * (t[k] - t[k - 1]) / (self.y[k] - self.y[k - 1])
                         for k in range(1, len(t)) if self.y[k] >= 0.5 > self.y[k - 1]), None)
        self.wrong = max(0.0, -min(self.y)) * 100
        self.tau, self.a, self.rms = fit(t, self.y)

    def figures(self):
        tau, a = self.tau, self.a
        out = [("port_t50_ns", self.t50 * 1e9), ("port_wrong_pct", self.wrong),
               ("port_tau_ns", tau * 1e9), ("port_a", a), ("port_pole_mhz", 1 / (2 * math.pi * tau) / 1e6)]
        if a != 0:
            out.append(("port_zero_mhz", 1 / (2 * math.pi * a * tau) / 1e6))
        w = 2 * math.pi * F_LAG
        out += [("port_lag_deg", math.degrees(math.atan(w * tau) + math.atan(w * a * tau))),
                ("port_fit_rms_pct", self.rms), ("port_f0_mhz", self.f0 / 1e6), ("port_f1_mhz", self.f1 / 1e6),
                ("port_kvp_mhz_v", (self.f1 - self.f0) / VD_STEP / 1e6)]
        return out


def fit(t, y):
    """Least squares of y = 1 - c exp(-t/tau) over tau (golden section on log tau after a coarse grid)
    with c linear; returns (tau, a = c - 1, rms residual in % of the step)."""
    def cost(log_tau):
        tau = math.exp(log_tau)
        e = [math.exp(-x / tau) for x in t]
        see = sum(v * v for v in e)
        c = sum((1 - yv) * ev for yv, ev in zip(y, e)) / see if see > 0 else 0.0
        return sum((1 - yv - c * ev) ** 2 for yv, ev in zip(y, e)), c
    grid = [math.log(1e-10) + k * (math.log(1e-6) - math.log(1e-10)) / 80 for k in range(81)]
    k = min(range(len(grid)), key=lambda i: cost(grid[i])[0])
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if cost(m1)[0] < cost(m2)[0]:
            hi = m2
        else:
            lo = m1
    u = (lo + hi) / 2
    s, c = cost(u)
    return math.exp(u), c - 1, math.sqrt(s / len(t)) * 100


def crossings(path):
    """Rising zero crossings (s) of the two-column record (time, vd) in path."""
    out, t_prev, v_prev = [], None, None
    with open(path) as rows:
        next(rows)
        for line in rows:
            words = line.split()
            if len(words) < 2:
                continue
            t_now, v_now = float(words[0]), float(words[1])
            if v_prev is not None and v_prev < 0 <= v_now and v_now > v_prev:
                out.append(t_prev - v_prev * (t_now - t_prev) / (v_now - v_prev))
            t_prev, v_prev = t_now, v_now
    return out


def mean(values):
    return sum(values) / len(values)


def remaining_drift(m1, m2, m3, rec=None):
    """The drift still to come after the edge from the means of three like windows before it: a
    geometric tail, d2 r / (1 - r) with d1 = m2 - m1, d2 = m3 - m2, r = d2 / d1, where 0 < r < 0.9 (an
    exponential settling); else (noise, or no decay) d2 carried on linearly to T_END."""
    rec = rec or RECORD
    d1, d2 = m2 - m1, m3 - m2
    if d1 != 0 and 0 < d2 / d1 < 0.9:
        return d2 * (d2 / d1) / (1 - d2 / d1)
    return d2 * (rec.t_end - rec.t_step) / rec.pre


def measure(band, vint, f_est, name="port", log=None, rec=None):
    """The control-port step at `band` and `vint` (see the module's docstring): a PortStep. rec: the
    record's times (Record; RECORD, this bench's, by default)."""
    rec = rec or RECORD
    bits = {f"b{i}": (band >> i) & 1 for i in range(4)}
    edge = f"PWL(0 0 {rec.t_step:g} 0 {rec.t_step + T_EDGE:g} {{vds/2}})"
    body = PORT_DECK.format(vint=vint, vd=VD_STEP, bench=spice.ring_bench(vint="{vi}", vpp=edge, vpn=edge),
                            t_max=rec.t_max, t_end=rec.t_end, name=name, **bits)
    text = spice.deck(name, body, title=f"port: control-port step, band {band}, vint {vint:.4f} V", log=log)
    amp = spice.values(text, ["port_amp"])["port_amp"]
    if amp < spice.AMP_MIN:
        raise spice.SpiceError(f"{name}: the ring is not oscillating (peak v(o2p) - v(o2n) {amp:.3g} V)")
    return analyse(band, os.path.join(spice.run_dir(), f"{name}_vd.txt"), f_est, name, rec)


def analyse(band, path, f_est, name="port", rec=None):
    """The PortStep of the record (time, vd) in path, with the settling checks (SpiceError)."""
    rec = rec or RECORD
    T_STEP, T_END, PRE, FINAL = rec.t_step, rec.t_end, rec.pre, rec.final    # noqa: N806
    cross = crossings(path)
    mid = [(a + b) / 2 for a, b in zip(cross, cross[1:])]
    freq = [1 / (b - a) for a, b in zip(cross, cross[1:])]
    thirds = [[f for t, f in zip(mid, freq) if T_STEP - (3 - k) * PRE <= t < T_STEP - (2 - k) * PRE] for k in range(3)]
    post = [(t - T_STEP, f) for t, f in zip(mid, freq) if t >= T_STEP]
    final = [f for t, f in post if t >= T_END - T_STEP - FINAL]
    if min(len(x) for x in thirds) < 5 or len(final) < 10:
        raise spice.SpiceError(f"{name}: {[len(x) for x in thirds]} periods in the windows before the edge, "
                               f"{len(final)} in the final window")
    f0, f1 = mean(thirds[2]), mean(final)
    if not abs(f0 / f_est - 1) < MARGIN - 1:
        raise spice.SpiceError(f"{name}: {f0 / 1e6:.1f} MHz before the step, against {f_est / 1e6:.1f} MHz expected")
    dstep = f1 - f0
    drift_pre = remaining_drift(*[mean(x) for x in thirds], rec=rec)
    half_fin = len(final) // 2
    drift_fin = mean(final[half_fin:]) - mean(final[:half_fin])
    if not abs(drift_pre) < SETTLE_TOL * abs(dstep):
        raise spice.SpiceError(f"{name}: not settled before the edge: {drift_pre / 1e3:.1f} kHz of drift still to come "
                               f"against a {dstep / 1e3:.1f} kHz step")
    if not abs(drift_fin) < SETTLE_TOL * abs(dstep):
        raise spice.SpiceError(f"{name}: not settled at the end: the last {FINAL * 1e9:.0f} ns' halves differ by "
                               f"{drift_fin / 1e3:.1f} kHz against a {dstep / 1e3:.1f} kHz step")
    step = PortStep(band, [t for t, _ in post], [f for _, f in post], f0, f1)
    if step.t50 is None:
        raise spice.SpiceError(f"{name}: the response never crosses 50 % of its final value")
    return step


# ---- the command bench --------------------------------------------------------------------------------
def vmid_of():
    """v(vmid) of the bias ladder at the corner (an op of the bias cell alone)."""
    body = (f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\n{spice.BIAS}.control\nset num_threads=1\noption numdgt=8\nop\n"
            "let port_vmid = v(vmid)\nprint port_vmid\n.endc\n")
    return spice.values(spice.deck("port_vmid", body, title="port: the ladder's vmid"), ["port_vmid"])["port_vmid"]


def band_800(vint, log=None):
    """(band, Hz) nearest 800 MHz at vint: bands 0 and 15 as coarse estimates (spice.freq_pass's
    estimate passes), then the band the linear interpolation over the code guesses and its two
    neighbours, measured as bands.py measures a band point, once more if the nearest is at the
    window's edge."""
    probe = spice.ring_freqs("port_probe", [(f"b{k}", spice.band_alters(k, vint), None, {"estimate": True})
                                            for k in (0, 15)], log=log)
    freq = {0: probe["b0"], 15: probe["b15"]}
    guess = round((800e6 - freq[0]) / (freq[15] - freq[0]) * 15)
    for run in range(3):
        window = [k for k in range(guess - 1, guess + 2) if 0 <= k <= 15 and k not in freq]
        if window:
            est = {k: freq[0] + (freq[15] - freq[0]) * k / 15 for k in window}
            freq |= {int(tag[1:]): f for tag, f in spice.ring_freqs(
                f"port_band{run}", [(f"b{k}", spice.band_alters(k, vint), est[k], {}) for k in window], log=log).items()}
        best = min(freq, key=lambda k: abs(freq[k] - 800e6))
        if not (best == guess - 1 > 0 and best - 1 not in freq or best == guess + 1 < 15 and best + 1 not in freq):
            return best, freq[best]
        guess = best
    return best, freq[best]


def main():
    start = time.time()

    def log(msg):
        print(f"port: {msg}", file=sys.stderr, flush=True)
    try:
        vint = vmid_of()
        band, f_band = band_800(vint, log)
        step = measure(band, vint, f_band, log=log)
    except spice.SpiceError as e:
        print(f"port: {e}", file=sys.stderr)
        sys.exit(1)
    figures = [("port_band", band), ("port_vmid_v", vint)] + step.figures()
    for key, value in figures:
        if value is None or not math.isfinite(value):
            print(f"port: {key} undefined", file=sys.stderr)
            sys.exit(1)
    for key, value in figures:
        print(f"{key} = {value:.6g}", flush=True)
    log(f"{time.time() - start:.0f} s at {os.environ.get('SIGNOFF_CORNER', '?')}")


if __name__ == "__main__":
    main()
