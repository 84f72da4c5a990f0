"""The sampled loop (z domain) and its continuous-time check.

The charge pumps deliver, at each reference edge k, a charge q = I*e_k (e_k = fb - ref edge time,
s; the PFD's pulse is short against the period, so the charge is an impulse at the edge). I is the
charge per second of phase near lock, g*I_dc: the DC current at the code (model/fit.py step 2) times
the small-signal gain over it (Params gi_ratio, gp_ratio: RV-14, benches/pdgain.py). The two
filters turn it into the oscillator's control:

  integral path  C_int takes q: the control steps by Kvi*q/C_int         Ki = Kvi*gi*Ii/(C_int*N)
  proportional   Rp||Cp each side takes q: vpp - vpn = 2*(q/Cp)*exp(-t/tau_p),
                 tau_p = Rp*Cp                                           Kp = 2*Kvp*gp*Ip*Rp/N

and the oscillator follows its control through the control port (RV-7, fitted per corner: Params
port_tau, port_a)

  P(s) = (1 - a_p*s*tau)/(1 + s*tau)        (a right-half-plane zero when a_p > 0; P = 1 at tau = 0)

With dx/dt = df/f_vco the fb edge advance, an error e at t = 0 advances fb by x(t) = T*g(t)*e, g the
impulse response of

  G(s) = [Ki/s + Kp/(1 + s*tau_p)] * P(s)/s.

Partial fractions (c1 = (1 + a_p)*tau, cpa = (tau_p + a_p*tau)/(tau_p - tau),
cpb = (1 + a_p)*tau/(tau_p - tau)):

  Ki*P(s)/s^2             = Ki*[1/s^2 - c1/s + c1/(s + 1/tau)]
  Kp*P(s)/(s*(1 + s*tau_p)) = Kp*[1/s - cpa/(s + 1/tau_p) + cpb/(s + 1/tau)]

  g(t) = Ki*[t - c1*(1 - exp(-t/tau))] + Kp*[1 - cpa*exp(-t/tau_p) + cpb*exp(-t/tau)],  g(0) = 0.

Sampled at the reference edges t = mT (the divider is the sampler), with a = exp(-T/tau_p) and
b = exp(-T/tau), the impulse-invariant open loop H(z) = T * sum_m g(mT) z^-m is

  H(z) = Ki*T^2 * z^-1/(1 - z^-1)^2
       - Ki*T*c1 * [z^-1/(1 - z^-1) - b*z^-1/(1 - b*z^-1)]
       + Kp*T * [z^-1/(1 - z^-1) - cpa*a*z^-1/(1 - a*z^-1) + cpb*b*z^-1/(1 - b*z^-1)]

which at tau = 0 (c1 = cpb = 0, cpa = 1) is the port-less loop
Ki*T^2*z^-1/(1 - z^-1)^2 + Kp*T*[z^-1/(1 - z^-1) - a*z^-1/(1 - a*z^-1)].
tau_p = tau is a double pole: the model moves tau by 1e-6 of itself there (PORT_NUDGE), which
changes g by about 1e-6 of itself and keeps the closed forms.

Open loop H(z), closed loop H/(1 + H): the jitter transfer (output phase over reference phase
times N, normalised), whose -3 dB point is the bandwidth; the phase margin is read at |H| = 1.
The continuous-time loop of the architecture, with the same fitted parameters, is

  L(s) = (1/s) * [Ki/s + Kp/(1 + s*Rp*Cp)] * P(s) * exp(-s*T/2)

(2*Kvp*Ip*Rp since vpp - vpn sees 2 Rp). The two differ by the sampling: the zero-order hold of
the average current is what exp(-sT/2) stands for, and |H(e^jwT)| departs from |L(jw)| near fref/2.

The step response is the same loop in the time domain: the modes of g (the ramp, the constant,
a^m, b^m) are the states of the filter chain in its modal basis, discretised exactly between
reference edges (step_response), with each pump's charge as the time model has it (RV-14: the
small-signal gain near lock, the measured chord over +-250 ps), so that one model answers both the
loop bench's 500 ps step and a 20 ps one.
"""
import math

import numpy as np

F_MIN = 1e3      # frequency grid for the searches (Hz); the upper end is fref/2 (z) or 5*fref (ct)
PORT_NUDGE = 1e-6  # tau moved by this share of itself where it meets tau_p (a double pole)


def dc_gains(params, n, band, vint, code, k=None):
    """(Ki [1/s^2], Kp [1/s], tau_p [s], T [s]) from the pumps' DC currents at the trim code; k, when
    given, replaces the code: both pumps at k times their code-16 currents (a continuous trim)."""
    kvi = params.kvi(band, vint)
    ii = params.ii[code] if k is None else params.ii[16] * k
    ip = params.ip[code] if k is None else params.ip[16] * k
    ki = kvi * ii / (params.c_int * n)
    kp = 2 * params.kvp[band] * ip * params.rp / n
    return ki, kp, params.rp * params.cp, 1 / params.fref


def gains(params, n, band, vint, code, k=None):
    """(Ki [1/s^2], Kp [1/s], tau_p [s], T [s]) of the loop at band, vint and trim code (k as in
    dc_gains: for finding K0): the DC currents' gains times the PFD's and pumps' small-signal gain
    near lock over them, Params gi_ratio and gp_ratio (RV-14, benches/pdgain.py; measured at N = 16's
    code and taken for every code and N)."""
    ki, kp, tau_p, T = dc_gains(params, n, band, vint, code, k)
    return ki * params.gi_ratio, kp * params.gp_ratio, tau_p, T


def port(params, tau_p):
    """(tau, a_p) of the control port; tau nudged off tau_p (PORT_NUDGE)."""
    tau, a_p = float(params.port_tau), float(params.port_a)
    if tau < 0:
        raise ValueError(f"port_tau {tau} < 0")
    if tau > 0 and abs(tau - tau_p) < PORT_NUDGE * tau_p:
        tau = tau_p * (1 + PORT_NUDGE)
    return tau, a_p


def modes(params, tau_p, T):
    """The partial-fraction coefficients of g: (c1, cpa, cpb, a, b) as in the module's docstring."""
    tau, a_p = port(params, tau_p)
    a = math.exp(-T / tau_p)
    if tau == 0:
        return 0.0, 1.0, 0.0, a, 0.0
    c1 = (1 + a_p) * tau
    cpa = (tau_p + a_p * tau) / (tau_p - tau)
    cpb = (1 + a_p) * tau / (tau_p - tau)
    return c1, cpa, cpb, a, math.exp(-T / tau)


def port_response(params, freq):
    """P(j*2*pi*f)."""
    s = 1j * 2 * np.pi * np.asarray(freq, float)
    tau, a_p = float(params.port_tau), float(params.port_a)
    return (1 - a_p * s * tau) / (1 + s * tau)


def open_loop_z(params, n, band, vint, code, freq, k=None):
    ki, kp, tau_p, T = gains(params, n, band, vint, code, k)
    c1, cpa, cpb, a, b = modes(params, tau_p, T)
    zi = np.exp(-1j * 2 * np.pi * np.asarray(freq, float) * T)   # z^-1
    step = zi / (1 - zi)
    pole_a = a * zi / (1 - a * zi)
    pole_b = b * zi / (1 - b * zi)
    return (ki * T**2 * zi / (1 - zi) ** 2 - ki * T * c1 * (step - pole_b)
            + kp * T * (step - cpa * pole_a + cpb * pole_b))


def open_loop_ct(params, n, band, vint, code, freq, k=None):
    ki, kp, tau_p, T = gains(params, n, band, vint, code, k)
    s = 1j * 2 * np.pi * np.asarray(freq, float)
    return (ki / s + kp / (1 + s * tau_p)) / s * port_response(params, freq) * np.exp(-s * T / 2)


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
    The sampled loop above, by its difference equations: the fb advance at edge m is
    x_m = T * sum_{j<m} e_j * g((m - j)T), kept as the modal states of g, each exact from edge to
    edge (r = sum of (m - j)*e_j, sa = sum of a^(m-j)*e_j,
    sb = sum of b^(m-j)*e_j):
      x_m = T*{Ki*[T*r - c1*(s1 - sb)] + Kp*[s1 - cpa*sa + cpb*sb]}
    with s1 the sum of the errors before edge m; after e_m, one period on:
      s1 += e_m, r += s1, sa = a*(sa + e_m), sb = b*(sb + e_m).
    Each pump's charge is the time model's (RV-14, model/timemodel.py pd_knee): Ki and Kp from the
    DC currents (dc_gains) and the error e_m taken as e + (g - 1)*e_k*tanh(e/e_k) in each path (its
    own g and e_k), so that a small step sees the small-signal gains (gains()) and a large one the
    measured chord; the integral path's states (s1, r, sb) and the proportional path's (s1, sa, sb)
    are kept apart. With the ratios at 1 this is the linear loop of the DC currents."""
    from .timemodel import pd_knee
    ki, kp, tau_p, T = dc_gains(params, n, band, vint, code)
    c1, cpa, cpb, a, b = modes(params, tau_p, T)
    knees = ((params.gi_ratio, pd_knee(params.gi_ratio, params.gi_chord)),
             (params.gp_ratio, pd_knee(params.gp_ratio, params.gp_chord)))

    def charge(e, path):
        g, knee = knees[path]
        if knee is None:
            return e
        return e + (g - 1) * (e if math.isinf(knee) else knee * math.tanh(e / knee))
    count = int(math.floor(t / T + 1e-9)) + 1
    y = np.zeros(count)
    s1i = s1p = 0.0   # sums of past errors: the integral path's control, and each path's constant mode
    r = 0.0           # sum of (m - j)*e_j: the integral path's ramp
    sa = 0.0          # sum of a^(m - j)*e_j: the proportional filter's decay
    sbi = sbp = 0.0   # sums of b^(m - j)*e_j: the control port's pole, each path
    for m in range(count):
        x = T * (ki * (T * r - c1 * (s1i - sbi)) + kp * (s1p - cpa * sa + cpb * sbp))
        y[m] = -x        # advance taken as a negative delay
        e = y[m] - step  # fb - ref
        # the charge of edge m (up: fb late, e > 0, speeds the ring up), then one period on
        ei, ep = charge(e, 0), charge(e, 1)
        s1i += ei
        s1p += ep
        r += s1i
        sa = a * (sa + ep)
        sbi = b * (sbi + ei)
        sbp = b * (sbp + ep)
    return {"t_s": np.arange(count) * T, "y_s": y, "err_s": y - step}
