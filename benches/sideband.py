"""Sideband reader: the carrier and its first sidebands at f0 +- fm from a transient record.

Used by the ring's noise bench (benches/ringnoise.py) to read the multiplicative noise of the ring
(A Study of Phase Noise in CMOS Oscillators, section on multiplicative noise): a small sinusoid of
frequency fm is injected into the ring, the transient of the ring's differential output is the
record, and this module returns the phase-modulation index beta and the amplitude-modulation index
m that the injection made.  numpy only.

    read(t, x, fm, f0=None) -> dict

Signal model (a limited ring waveform: fundamental plus harmonics, small AM and PM):

    x(t) = (1 + m cos(wm t + pa)) * sum_h A_h cos(h theta(t) + psi_h),
    theta(t) = w0 t + phi0 + beta sin(wm t + p)

Only the fundamental (h = 1) is read; harmonics sit at h f0 +- k fm, far from f0 (fm < f0 / 2).
Write the fundamental as a sum of complex lines x = sum_k (a_k e^{j 2 pi f_k t} + c.c.), f_k = f0 + k fm.
With e^{j beta sin u} = sum_n J_n(beta) e^{j n u} and, to first order in m,

    a_0  = (A_1/2) e^{j phi0} J_0(beta)
    U = a_+1 / a_0 = (m/2) e^{+j pa} + (J_1/J_0) e^{+j p}          (upper sideband, f0 + fm)
    L = a_-1 / a_0 = (m/2) e^{-j pa} - (J_1/J_0) e^{-j p}          (lower sideband, f0 - fm)

(J_-1 = -J_1 and J_1/J_0 = beta/2 (1 + beta^2/8 + ...)).  Hence, with L* the conjugate of L,

    U + L* = m e^{j pa}             ->  m    = |U + L*|,          pa = arg(U + L*)
    U - L* = 2 (J_1/J_0) e^{j p}    ->  beta = (J_1/J_0)^-1 (|U - L*| / 2),  p = arg(U - L*)

AM and PM are told apart by the sidebands' phases relative to the carrier: AM sidebands are
conjugate-symmetric about it (U = L*), PM ones antisymmetric (U = -L*).  The second-order AM x PM
terms land at f0 and f0 +- 2 fm; third-order terms change the readings by a relative amount of order
beta^2 / 4 and m beta / 4 (< 3e-4 for beta, m <= 0.03).  The phases p and pa refer to t = 0 of
the caller's time axis.

Method
1. Resample.  ngspice's time points are not uniform; the record is interpolated onto a uniform grid
   of step h = the record's median step by a 4-point (cubic) Lagrange interpolation on the original
   points: error ~ h^4 x''''/24, about (2 pi/200)^4/24 = 4e-8 of the fundamental at 200 points a
   cycle (a linear interpolation's h^2 x''/8 = 1e-4 would be a noise floor at -80 dB that moves with
   the random step, i.e. broadband; too high for 1e-4 rad sidebands at -86 dBc).
2. Carrier frequency from zero crossings.  First the record's mean and its lines at fm, 2 fm, 3 fm
   (below f0/3) are fitted by Kaiser-weighted least squares and taken out: an injected current shows
   at fm itself in the output and would move the crossings (unweighted, the carrier leaks into such a
   fit as 1/(pi cycles) and moves them as much).  The rising crossings (each refined on the uniform
   grid's cubic) are where theta(t) = 2 pi n + const; a linear least-squares fit
       2 pi n_k = phi + c1 s_k + c2 s_k^2 + bs sin(wm t_k) + bc cos(wm t_k),   s = (t - centre)/half
   gives w0 = c1/half at the record's centre, unbiased by the PM itself (it is a regressor), the
   drift over the record (drift_hz = 4 c2 / (2 pi half)), and a second, independent PM reading
   beta_zc = |bs + j bc| (crossings see PM only: AM of a zero-mean waveform does not move them).
   A drift smears the lines; the record is therefore read again on a warped time grid,
   x(t(s)) at s - (c2/c1) s^2, whose phase is linear (a warp of time keeps the ring's waveform and
   harmonics; its effect on fm is c2/c1 ~ 1e-6), and the crossings are fitted again.  f0's standard
   error is 2e-11 to 2e-8 relative on the test carriers; the optional f0 hint only checks it (10 %).
3. Window.  Kaiser-Bessel, beta_k = 20: sidelobes below -155 dB (computed) and a main lobe of half-width
   sqrt(1 + (beta_k/pi)^2) = 6.4 bins.  A Blackman-Harris 4-term window's -92 dB sidelobe floor is too
   high: a 1e-4 rad sideband (-86 dBc) read to 0.1 dB (1.2 %) needs everything else at its frequency
   40 dB below it, i.e. under -126 dBc, and the carrier's 3rd and 5th harmonics (-10 to -20 dBc) and
   their own sidebands leak from a few hundred bins away.  A flat-top window's coherent gain does not
   vary over a bin, but its sidelobes (-90 dB) fail the same test; exact-frequency reading (step 4)
   removes the scalloping a flat top is for.
4. Lines read exactly at f_k, jointly.  The windowed DTFT, with time taken from the record's centre
   tc so that the symmetric window's transform W(f) = sum_n w_n e^{-j 2 pi f tc_n} is real, is
       X(f) = sum_n w_n x_n e^{-j 2 pi f tc_n}
   evaluated exactly at f_k = f0 + k fm, k = -2..2 (no bin rounding: no scalloping loss).  Each reading
   holds its own line times the window's coherent gain W(0) = sum w_n plus the others' leakage:
       X(f_i) = sum_k [ a_k W(f_i - f_k) + conj(a_k) W(f_i + f_k) ]
   (the second term is the negative-frequency image).  W real splits this into two real 5 x 5 systems,
   Re X = (W- + W+) Re a and Im X = (W- - W+) Im a, solved for a_k: the coherent gain is divided out
   and the carrier's and the second sidebands' leakage onto f0 +- fm is removed exactly, not just kept
   small.  Carrier amplitude = 2 |a_0|.
5. Floor.  The windowed record's FFT near f0, with every line's main lobe (f0 + k fm, |k| <= 4) left
   out, gives the noise and unmodelled leakage per reading (median of |X|^2 / ln 2: the mean of an
   exponential variable), times the solve's noise gain (the row of the inverse for f0 +- fm applied
   to the readings' noise covariance, which is the squared window's transform W2(f_i - f_k)); added
   to it the carrier leakage left by f0's standard error, |a_0 W'(fm)| sigma_f0.  `floor_dbc` is that
   floor relative to the carrier reading.

Limits (each raises ValueError)
- Record length: at least MIN_FM_PERIODS = 4 periods of fm, i.e. fm at least 4 bins from f0.  The
  window's lobe is Gaussian-like: W(4 bins)/W(0) = 1.5e-2 (-36 dB), so the 5 x 5 solve of step 4
  has a condition number of 1.05 at 4 periods (1.5 at 3, 4.7 at 2, 20 at 1.5) and does not amplify
  the record's noise; below that the lines are not told apart.  800 ns of settled ring for
  fm = 5 MHz, 200 ns for fm = 20 MHz.  The test carriers (tests/cases/sideband_carriers.json) read
  within 0.02 dB, the shortest at 4.23 periods.
- fm below f0/2 (sidebands between the fundamental and its images), and at least 20 points a cycle
  of f0 after resampling (harmonics up to the 5th below Nyquist); at least 50 carrier cycles.
- The larger sideband must stand MARGIN_DB = 40 dB above the floor (step 5), which bounds the error
  that the floor can put on a sideband at 1 % (0.09 dB); below that the reading is not given.
- t strictly increasing, x finite, same length.

ngspice records: write t and x with `set wr_singlescale` and `set numdgt=15` before wrdata.  The
project's ngspice writes 9 significant digits by default (a 1 us time comes out as 1.00000120e-06):
10 fs steps of the time axis at 1 us, a phase rounding of up to 2.5e-5 rad a point at 800 MHz, a
broadband floor.  The test carriers rounded to 9 digits still read within 0.02 dB, their floor
moving by less than 3 dB; 15 digits cost nothing.  Start the record after the ring has settled (a
drift shows in `drift_hz`).
"""

import numpy as np

KAISER_BETA = 20.0        # sidelobes < -150 dB, main-lobe half-width sqrt(1 + (20/pi)^2) = 6.4 bins
MIN_FM_PERIODS = 4.0      # record >= 4 / fm: fm at least 4 bins from the carrier (solve's condition 1.05)
MARGIN_DB = 40.0          # larger sideband over the floor: the floor's error on it <= 1 % (0.09 dB)
MIN_POINTS_PER_CYCLE = 20 # uniform grid: harmonics to the 5th below Nyquist with room
MIN_CYCLES = 50
ORDERS = (-2, -1, 0, 1, 2)  # lines f0 + k fm solved jointly (second sidebands: beta^2/8, m beta/4)
EXCLUDE_ORDERS = 4        # main lobes of f0 + k fm, |k| <= 4, left out of the floor estimate


def interpolate(t, x, tq):
    """x at the sorted times tq by 4-point (cubic) Lagrange interpolation on the points (t, x)."""
    n = len(tq)
    i = np.clip(np.searchsorted(t, tq, side="right") - 2, 0, len(t) - 4)   # nodes i .. i+3 around tq
    tn = [t[i + j] for j in range(4)]
    xq = np.zeros(n)
    for j in range(4):                                   # L_j(tq) = prod_{k != j} (tq - t_k)/(t_j - t_k)
        lj = np.ones(n)
        for k in range(4):
            if k != j:
                lj *= (tq - tn[k]) / (tn[j] - tn[k])
        xq += lj * x[i + j]
    return xq


def remove_baseband(tu, xu, fm, f0):
    """xu less its mean and its lines at k fm below f0/3 (windowed least squares; plain sums, no BLAS).

    An injected current shows in the output at fm itself, and AM of an offset waveform puts a line
    there too: either would move the zero crossings (not the sidebands read at f0 +- fm).
    """
    cols = [np.ones_like(tu)]
    k = 1
    while k * fm < f0 / 3 and k <= 3:
        cols += [np.cos(2 * np.pi * k * fm * tu), np.sin(2 * np.pi * k * fm * tu)]
        k += 1
    a = np.array(cols)
    w = np.kaiser(len(tu), KAISER_BETA)                  # weighted: unweighted, the carrier leaks into
    g = np.einsum("in,jn,n->ij", a, a, w)                # the fit as 1/(pi cycles) and moves crossings
    c = np.linalg.solve(g, np.einsum("in,n,n->i", a, xu, w))
    return xu - np.einsum("i,in->n", c, a)


def rising_crossings(tu, xu, h):
    """Times where xu crosses 0 upwards, each refined on the cubic through 4 grid points."""
    n = np.nonzero((xu[1:-2] > 0) & (xu[:-3] <= 0))[0]     # xu[n] <= 0 < xu[n+1], n >= 1 for a 4-point cubic
    n = n[(n >= 1)]
    x0, x1, x2, x3 = xu[n - 1], xu[n], xu[n + 1], xu[n + 2]
    u = -x1 / (x2 - x1)                                    # linear estimate in [0, 1) from sample n
    for _ in range(3):                                     # Newton on the cubic through (-1, 0, 1, 2)
        c = [-(u) * (u - 1) * (u - 2) / 6, (u + 1) * (u - 1) * (u - 2) / 2,
             -(u + 1) * u * (u - 2) / 2, (u + 1) * u * (u - 1) / 6]
        p = c[0] * x0 + c[1] * x1 + c[2] * x2 + c[3] * x3
        d = ((-(3 * u * u - 6 * u + 2)) / 6 * x0 + (3 * u * u - 4 * u - 1) / 2 * x1
             + (-(3 * u * u - 2 * u - 2)) / 2 * x2 + (3 * u * u - 1) / 6 * x3)
        u = u - p / d
    return tu[n] + u * h


def bessel_ratio_inverse(r):
    """beta with J1(beta)/J0(beta) = r (series of J0, J1 to beta^8; Newton), for beta < 1."""
    def ratio(b):
        q = (b / 2) ** 2
        j0 = 1 - q + q ** 2 / 4 - q ** 3 / 36 + q ** 4 / 576
        j1 = (b / 2) * (1 - q / 2 + q ** 2 / 12 - q ** 3 / 144 + q ** 4 / 2880)
        return j1 / j0
    b = 2 * r
    for _ in range(20):
        d = (ratio(b + 1e-7) - ratio(b - 1e-7)) / 2e-7
        b = b - (ratio(b) - r) / d
    return float(b)


def _dtft(w, x, tc, f):
    """sum_n w_n x_n e^{-j 2 pi f tc_n}: the windowed transform evaluated exactly at f."""
    return np.sum(w * x * np.exp(-2j * np.pi * f * tc))    # plain sums (pairwise), no BLAS threads


def _wreal(w, tc, f):
    """The window's transform W(f) = sum_n w_n cos(2 pi f tc_n) (real: symmetric about tc = 0)."""
    return float(np.sum(w * np.cos(2 * np.pi * f * tc)))


def _crossing_fit(tu, xu, h, fm, tmid, half):
    """Least-squares phase of the rising crossings: 2 pi n_k = phi + c1 s + c2 s^2 + bs sin + bc cos."""
    tz = rising_crossings(tu, xu, h)
    if len(tz) < MIN_CYCLES:
        raise ValueError(f"only {len(tz)} carrier cycles in the record (>= {MIN_CYCLES} needed)")
    tper = np.median(np.diff(tz))
    keep = [0]                                             # drop noise-doubled crossings (< T/2 apart)
    for k in range(1, len(tz)):
        if tz[k] - tz[keep[-1]] > 0.5 * tper:
            keep.append(k)
    tz = tz[keep]
    nk = np.round((tz - tz[0]) / tper)                     # cycle count, missed crossings skipped
    s = (tz - tmid) / half
    wm = 2 * np.pi * fm
    a = np.column_stack([np.ones_like(s), s, s * s, np.sin(wm * tz), np.cos(wm * tz)])
    coef = np.linalg.lstsq(a, 2 * np.pi * nk, rcond=None)[0]
    dof = max(len(tz) - a.shape[1], 1)
    sig2 = float(np.sum((a @ coef - 2 * np.pi * nk) ** 2)) / dof
    cov = sig2 * np.linalg.inv(a.T @ a)
    return {"c1": float(coef[1]), "c2": float(coef[2]),
            "f0": float(coef[1] / half / (2 * np.pi)),     # d theta/dt at the centre
            "beta": float(np.hypot(coef[3], coef[4])),
            "sigma_f0": float(np.sqrt(cov[1, 1])) / half / (2 * np.pi)}


def read(t, x, fm, f0=None):
    """Carrier and first sidebands at f0 +- fm of the record (t, x); see the module's docstring.

    Returns f0 (Hz), carrier (fundamental's amplitude, units of x), upper and lower (complex
    phasors of the sidebands relative to the carrier's), upper_dbc, lower_dbc, pm_index (beta, rad),
    pm_phase (p, rad), am_index (m), am_phase (pa, rad), pm_index_zc (beta from the zero crossings),
    floor_dbc, drift_hz (f0's change over the record), fm_periods, window, dt (grid step), points.
    Raises ValueError where the record cannot give the sidebands (see Limits).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    fm = float(fm)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 16:
        raise ValueError("t and x must be 1-D of the same length (>= 16 points)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("t or x holds a non-finite value")
    dts = np.diff(t)
    if np.any(dts <= 0):
        raise ValueError("t is not strictly increasing (ngspice duplicate points: drop them first)")
    if not fm > 0:
        raise ValueError("fm must be positive")
    span = t[-1] - t[0]
    periods = fm * span
    if periods < MIN_FM_PERIODS:
        raise ValueError(f"record {span:.4g} s holds {periods:.2f} periods of fm = {fm:.4g} Hz;"
                         f" the reader needs >= {MIN_FM_PERIODS:g} (record >= {MIN_FM_PERIODS / fm:.4g} s)")

    # 1. uniform grid at the record's median step
    h = float(np.median(dts))
    n = int(np.floor(span / h)) + 1
    tu = t[0] + h * np.arange(n)
    tmid = 0.5 * (tu[0] + tu[-1])
    half = 0.5 * (tu[-1] - tu[0])
    su = (tu - tmid) / half                                # normalised time, -1 .. 1
    f0h = None if f0 is None else float(f0)
    xu = interpolate(t, x, tu)
    mean = xu.mean()
    f0r = f0h or np.count_nonzero((xu[1:] > mean) & (xu[:-1] <= mean)) / span   # rough, for the baseband fit
    xu = remove_baseband(tu, xu, fm, f0r)

    # 2. f0 from the rising crossings; then warp the grid so that a drift's quadratic phase goes
    crossing = _crossing_fit(tu, xu, h, fm, tmid, half)
    c1, c2 = crossing["c1"], crossing["c2"]
    drift = 4 * c2 / half / (2 * np.pi)                    # f0(end) - f0(start): (c1 + 2 c2 s)/half
    # theta = c1 s + c2 s^2: read x at s - (c2/c1) s^2 (first order in c2/c1 ~ 1e-6), whose phase is
    # linear in s; the ring's waveform g(theta) and its harmonics are kept (a warp of time, not of x)
    tw = np.clip(tmid + half * (su - (c2 / c1) * su * su), t[0], t[-1])
    xu = remove_baseband(tu, interpolate(t, x, tw), fm, f0r)
    crossing = _crossing_fit(tu, xu, h, fm, tmid, half)
    f0z, beta_zc, sigma_f0 = crossing["f0"], crossing["beta"], crossing["sigma_f0"]
    if f0 is not None and abs(f0z / float(f0) - 1) > 0.1:
        raise ValueError(f"carrier read at {f0z:.6g} Hz, more than 10 % off the hint {float(f0):.6g} Hz")
    f0 = float(f0z)
    if fm >= f0 / 2:
        raise ValueError(f"fm = {fm:.4g} Hz is not below f0/2 = {f0 / 2:.4g} Hz")
    if 1 / h < MIN_POINTS_PER_CYCLE * f0:
        raise ValueError(f"median step {h:.3g} s gives {1 / (h * f0):.1f} points a cycle"
                         f" (>= {MIN_POINTS_PER_CYCLE} needed)")

    # 3. window, time from the record's centre (W real)
    tc = tu - tmid
    w = np.kaiser(len(tu), KAISER_BETA)

    # 4. lines at f0 + k fm exactly, solved jointly with the window's transform
    fk = np.array([f0 + k * fm for k in ORDERS])
    xk = np.array([_dtft(w, xu, tc, f) for f in fk])
    wdiff = {}
    for d in set(abs(i - j) for i in ORDERS for j in ORDERS):
        wdiff[d] = _wreal(w, tc, d * fm)
    wm_ = np.array([[wdiff[abs(i - j)] for j in ORDERS] for i in ORDERS])          # W(f_i - f_k)
    wp_ = np.array([[_wreal(w, tc, fi + fj) for fj in fk] for fi in fk])          # W(f_i + f_k)
    ak = np.linalg.solve(wm_ + wp_, xk.real) + 1j * np.linalg.solve(wm_ - wp_, xk.imag)
    i0 = ORDERS.index(0)
    a0, ap, am = ak[i0], ak[ORDERS.index(1)], ak[ORDERS.index(-1)]
    rot = np.exp(-2j * np.pi * fm * tmid)                  # to t = 0: a_k e^{-j 2 pi f_k tmid}
    upper = ap / a0 * rot
    lower = am / a0 / rot

    # 5. floor: FFT bins near f0 outside every line's main lobe, and f0's own uncertainty
    spec = np.fft.rfft(w * xu)
    df = 1 / (len(tu) * h)
    fb = np.arange(len(spec)) * df
    lobe = np.sqrt(1 + (KAISER_BETA / np.pi) ** 2) + 2           # bins
    band = (np.abs(fb - f0) < max(8 * fm, 400 * df)) & (fb > 0)
    for k in range(-EXCLUDE_ORDERS, EXCLUDE_ORDERS + 1):
        band &= np.abs(fb - (f0 + k * fm)) > lobe * df
    if np.count_nonzero(band) < 20:
        raise ValueError("too few spectrum bins near f0 to estimate the floor")
    noise = np.sqrt(np.median(np.abs(spec[band]) ** 2) / np.log(2))
    w2 = w * w                                             # noise covariance of the readings ~ W2(f_i - f_k)
    c2 = np.array([[_wreal(w2, tc, (i - j) * fm) for j in ORDERS] for i in ORDERS])
    mi = np.linalg.inv(wm_)
    gain = max(np.sqrt(mi[r] @ c2 @ mi[r] / c2[0, 0]) * wdiff[0] for r in (ORDERS.index(-1), ORDERS.index(1)))
    noise *= gain
    dwdf = (_wreal(w, tc, fm + df / 100) - _wreal(w, tc, fm - df / 100)) / (df / 50)
    floor = np.hypot(noise, abs(a0) * abs(dwdf) * sigma_f0) / (abs(a0) * wdiff[0])
    side = max(abs(upper), abs(lower))
    if side < floor * 10 ** (MARGIN_DB / 20):
        raise ValueError(f"sidebands at {20 * np.log10(side + 1e-300):.1f} dBc are less than {MARGIN_DB:g} dB"
                         f" above the record's floor ({20 * np.log10(floor):.1f} dBc):"
                         " inject more, or record longer")

    sm = upper + np.conj(lower)                            # m e^{j pa}
    dpm = upper - np.conj(lower)                           # 2 (J1/J0) e^{j p}
    beta = bessel_ratio_inverse(abs(dpm) / 2)
    return {
        "f0": f0,
        "carrier": float(2 * abs(a0)),
        "upper": complex(upper),
        "lower": complex(lower),
        "upper_dbc": float(20 * np.log10(abs(upper))),
        "lower_dbc": float(20 * np.log10(abs(lower))),
        "pm_index": beta,
        "pm_phase": float(np.angle(dpm)),
        "am_index": float(abs(sm)),
        "am_phase": float(np.angle(sm)),
        "pm_index_zc": beta_zc,
        "floor_dbc": float(20 * np.log10(floor)),
        "drift_hz": float(drift),
        "sigma_f0_hz": sigma_f0,
        "fm_periods": float(periods),
        "window": f"Kaiser-Bessel beta={KAISER_BETA:g} over {len(tu)} points at dt={h:.4g} s"
                  " (cubic Lagrange resampling); lines read at exact f0 + k fm, k=-2..2, jointly",
        "dt": h,
        "points": int(len(tu)),
    }
