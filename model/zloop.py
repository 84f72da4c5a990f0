"""The sampled loop (z domain) and its continuous-time check.

The charge pumps deliver, at each reference edge k, a charge q = I*e_k (e_k = fb - ref edge time,
s; the PFD's pulse is short against the period, so the charge is an impulse at the edge). From
that impulse, with dx/dt = df/f_vco the fb edge advance:

  integral path  C_int takes q: f steps by Kvi*q/C_int, so x(mT) = Ki*T^2*m*e      Ki = Kvi*Ii/(C_int*N)
  proportional   Rp||Cp each side takes q: vpp - vpn = 2*(q/Cp)*exp(-t/(Rp*Cp)),
                 x(mT) = Kp*T*(1 - a^m)*e,  a = exp(-T/(Rp*Cp))                 Kp = 2*Kvp*Ip*Rp/N

which is the impulse-invariant transform of both filters with the divider as the sampler:

  H(z) = Ki*T^2 * z^-1/(1 - z^-1)^2 + Kp*T * [z^-1/(1 - z^-1) - a*z^-1/(1 - a*z^-1)]

Open loop H(z), closed loop H/(1 + H): the jitter transfer (output phase over reference phase
times N, normalised), whose -3 dB point is the bandwidth; the phase margin is read at |H| = 1.
The continuous-time loop of the architecture, with the same fitted parameters, is

  L(s) = (1/s) * [Ki/s + Kp/(1 + s*Rp*Cp)] * exp(-s*T/2)

(2*Kvp*Ip*Rp since vpp - vpn sees 2 Rp). The two differ by the sampling: the zero-order hold of
the average current is what exp(-sT/2) stands for, and |H(e^jwT)| departs from |L(jw)| near fref/2.
"""
import math

import numpy as np

F_MIN = 1e3      # frequency grid for the searches (Hz); the upper end is fref/2 (z) or 5*fref (ct)


def gains(params, n, band, vint, code, k=None):
    """(Ki [1/s^2], Kp [1/s], tau [s], T [s]) of the loop at band, vint and trim code; k, when
    given, replaces the code: both pumps at k times their code-16 currents (a continuous trim,
    for finding K0)."""
    kvi = params.kvi(band, vint)
    ii = params.ii[code] if k is None else params.ii[16] * k
    ip = params.ip[code] if k is None else params.ip[16] * k
    ki = kvi * ii / (params.c_int * n)
    kp = 2 * params.kvp[band] * ip * params.rp / n
    return ki, kp, params.rp * params.cp, 1 / params.fref


def open_loop_z(params, n, band, vint, code, freq, k=None):
    ki, kp, tau, T = gains(params, n, band, vint, code, k)
    a = math.exp(-T / tau)
    zi = np.exp(-1j * 2 * np.pi * np.asarray(freq, float) * T)   # z^-1
    return ki * T**2 * zi / (1 - zi) ** 2 + kp * T * (zi / (1 - zi) - a * zi / (1 - a * zi))


def open_loop_ct(params, n, band, vint, code, freq, k=None):
    ki, kp, tau, T = gains(params, n, band, vint, code, k)
    s = 1j * 2 * np.pi * np.asarray(freq, float)
    return (ki / s + kp / (1 + s * tau)) / s * np.exp(-s * T / 2)


def _bw_pm(h_of, f_max):
    """Closed-loop -3 dB bandwidth (Hz) and phase margin (deg) of open loop h_of(freq)."""
    f = np.logspace(math.log10(F_MIN), math.log10(f_max), 4000)
    h = h_of(f)
    mag = np.abs(h)
    # crossover: the first fall through |H| = 1
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open loop has no crossover inside the grid")
    j = below[0]
    lo, hi = f[j - 1], f[j]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(h_of(np.array([mid]))[0]) >= 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    phase = np.unwrap(np.angle(h_of(np.concatenate([f[f < fc], [fc]]))))[-1]
    pm = 180 + math.degrees(phase)
    # bandwidth: where |T| last falls below 1/sqrt(2) (beyond any peaking)
    tmag = np.abs(h / (1 + h))
    above = np.nonzero(tmag >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("closed loop stays above -3 dB across the grid")
    j = above[-1]
    lo, hi = f[j], f[j + 1]

    def t_of(x):
        hx = h_of(np.array([x]))[0]
        return abs(hx / (1 + hx))
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if t_of(mid) >= 1 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    peak_db = 20 * math.log10(max(tmag.max(), 1.0))
    return math.sqrt(lo * hi), pm, fc, peak_db


def bw_pm(params, n, band, vint, code, k=None):
    """The sampled loop: (bandwidth Hz, phase margin deg, crossover Hz, peaking dB)."""
    return _bw_pm(lambda f: open_loop_z(params, n, band, vint, code, f, k), params.fref / 2 * 0.999)


def ct_check(params, n, band, vint, code, k=None):
    """The continuous-time loop from the same parameters: (bandwidth Hz, PM deg, crossover Hz,
    peaking dB)."""
    return _bw_pm(lambda f: open_loop_ct(params, n, band, vint, code, f, k), params.fref * 5)


def k_for_bw(params, n, band, vint, bw_target, count=60):
    """The continuous trim k (both pumps at k times code 16) that puts the sampled loop's
    bandwidth on bw_target (Hz): bisection in log k over 0.05 .. 20, bounded by count."""
    lo, hi = math.log(0.05), math.log(20.0)
    for _ in range(count):
        mid = (lo + hi) / 2
        if bw_pm(params, n, band, vint, 16, math.exp(mid))[0] < bw_target:
            lo = mid
        else:
            hi = mid
    return math.exp((lo + hi) / 2)


def step_response(params, n, band, vint, code, t, step=0.5e-9):
    """Reference phase step: from the edge at t = 0 on, the reference edges come `step` seconds
    later. Returns a dict of arrays sampled at each reference edge k*T for 0 <= k*T <= t:
      t_s    edge times (s)
      y_s    the fb edge delay (s), 0 before the step, -> step in lock
      err_s  fb - ref edge time (s) = y_s - step: -step at t = 0, -> 0
    The linear sampled loop above, by its difference equations."""
    ki, kp, tau, T = gains(params, n, band, vint, code)
    a = math.exp(-T / tau)
    count = int(math.floor(t / T + 1e-9)) + 1
    y = np.zeros(count)
    s_acc = 0.0          # sum of past errors (integral charge)
    r_acc = 0.0          # sum of a^(k-j) e_j (proportional decay)
    xi = 0.0             # integral path's fb advance
    for k in range(count):
        x = xi + kp * T * (s_acc - r_acc)
        y[k] = -x        # advance taken as a negative delay
        e = y[k] - step  # fb - ref
        # the charge of edge k: up (fb late, e > 0) speeds the ring up and advances fb
        s_acc += e
        r_acc = a * (r_acc + e)
        xi += ki * T**2 * s_acc
    return {"t_s": np.arange(count) * T, "y_s": y, "err_s": y - step}
