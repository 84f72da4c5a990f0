"""Cycle-by-cycle time model of the analog PLL around the logic (docs/calibration.md).

The caller (model/seq.py, or the cocotb bench in tb/) calls `Analog.cycle(ctl)` once per reference
period; ctl holds the logic's outputs as sampled at this reference edge and applies for the coming
period:

    bias_en, fast, preset, psel (0 vlo, 1 vmid, 2 vhi, 3 vmid), band, trim, en_pfd, hold, div_rst_n

It returns a Cycle: fb_edges and clk4_edges (rising edges, seconds after this reference edge,
inside the coming period), lkd and rdy for this cycle, vint (V) and f_osc (Hz) at the period's
end, phase_err (s): fb - ref of the last PFD pulse that ended in this period (0 when none).

The reference can stop or run short: `cycle(ctl, ref_edge=False)` advances one nominal period with
no reference edge at its start (the PFD sees no ref event; fb keeps coming); `cycle(ctl,
period=x)` makes this period x seconds long (a runt or a stretched reference).

What it holds (each from params, see model/params.py):
  bias     rdy rises t_rdy after bias_en; the ring runs only with rdy (no edges before).
  bank     the bank filter: fast = 1 follows at once; when fast falls, a relative frequency
           step release_step that decays with tau_bank.
  vint     preset = 1: first-order settle to vlo/vmid/vhi with tau_preset; else the integral pump
           onto c_int, clipped at the compliance edges (comp_lo, comp_hi).
  vpp-vpn  hold = 1: 0; else each side Rp||Cp driven by +-Ip.
  ring     the control asks for f_s = f_table(band, vint)*(1 + bank)*(1 + drift(T)) + Kvp*(vpp - vpn);
           the ring follows it through the control port P(s) = (1 - port_a*s*port_tau)/(1 +
           s*port_tau) (RV-7: a one-pole state q with the right-half-plane zero, f = -port_a*f_s
           + q, settled whenever the ring is not running), integrated in closed form between
           events (vint linearised over a segment).
  divider  fb rises each N ring cycles; clk4 rises at the cycle counts 0, d0, d0+d1 ... of each
           fb period, d = 5 for the first S and 4 for the other P - S (so clk4 averages f*P/N).
           div_rst_n = 0 holds both (no edges in that period); on release the clk4 edge that
           takes rst_n in comes DIV_SYNC ring cycles after the reference edge and the first fb
           edge N ring cycles after that (cells/divctl.spice). Phases run on across windows, so
           counts are quantised with the window's phase; the seed sets the initial phase.
  PFD      tri-state, event by event: ref sets up, fb sets dn, both reset; so cycle slips come
           out as they do in the circuit (a late fb keeps up on through the next ref edge).
           A pulse of width e delivers I*e from each pump (the fit's DC currents) and, at its end,
           (g - 1)*I*e_k*tanh(e/e_k) more (RV-14: the charge per ps of phase near lock is g*I, Params
           gi_ratio and gp_ratio; over +-250 ps the chord ratio gi_chord, gp_chord, which sets e_k:
           pd_knee; benches/pdgain.py). vint takes it on c_int, vpp - vpn on Cp each side.
           The logic's flops change en_pfd just after a reference edge, so the edge at the start
           of a period is seen with the previous period's en_pfd; en_pfd = 0 holds the PFD reset.
           lkd: up still on 1 ns after the ref edge, or dn set more than 1 ns before it.

With edges=False, cycle() skips solving for the edge times (fb_edges and clk4_edges stay empty)
and gives only the counts n_fb and n_clk4 of the period; the state evolves the same way. The
model's own sequencer uses it for the open-loop windows (model/seq.py); the cocotb bench uses
the edges. With clk4=False (and edges on), the clk4 edges other than fb's own are not solved for
(clk4_edges holds fb's edges, n_clk4 their count): they change no state, so every other output is
the same to the last digit; the sequencer's closed loop reads fb alone (model/seq.py, run()).
  temp     temp_ramp(t) -> C (None: the corner's temperature).
"""
import math
import random
from dataclasses import dataclass, field

LKD_WINDOW = 1e-9


PORT_NUDGE = 1e-6      # a filter time constant within this share of port_tau is moved by it (double pole)
DIV_SYNC = 2.0         # ring cycles from the releasing reference edge to the clk4 edge that takes rst_n in


PD_CHORD_HALF = 250e-12   # benches/pdgain.py's chord: +-250 ps about the static phase


def pd_knee(g, chord):
    """e_k (s) of the PFD's and pumps' excess charge (g - 1)*I*e_k*tanh(e/e_k) from the small-signal
    ratio g and the chord ratio over +-PD_CHORD_HALF (benches/pdgain.py): the chord is
    1 + (g - 1)*tanh(x)/x with x = PD_CHORD_HALF/e_k. None: no excess (g = 1); inf: the excess stays
    linear (a chord at g or above)."""
    if abs(g - 1) < 1e-9:
        return None
    r = (chord - 1) / (g - 1)
    if r >= 1:
        return math.inf
    r = max(r, 1e-3)
    lo, hi = 1e-6, 1e4                   # tanh(x)/x falls from 1 to 0 over x
    for _ in range(100):
        x = math.sqrt(lo * hi)
        if math.tanh(x) / x > r:
            lo = x
        else:
            hi = x
    return PD_CHORD_HALF / math.sqrt(lo * hi)


def _sat(width, knee):
    return width if math.isinf(knee) else knee * math.tanh(width / knee)


@dataclass
class Cycle:
    fb_edges: list = field(default_factory=list)
    clk4_edges: list = field(default_factory=list)
    lkd: int = 0
    rdy: int = 0
    vint: float = 0.0
    phase_err: float = 0.0
    f_osc: float = 0.0
    n_fb: int = 0
    n_clk4: int = 0


class Analog:
    def __init__(self, params, n, *, seed=0, temp_ramp=None, ref_period=None, fref_scale=1.0):
        """params: model.params.Params; n: divide ratio 12..19; seed: initial ring and divider
        phase; temp_ramp: function of time (s) -> temperature (C), or None for the corner's own;
        ref_period: the nominal reference period (default 1/params.fref); fref_scale: the
        reference runs at fref*fref_scale (the DR-2 sweep's stand-in for the target)."""
        self.p = params
        self.n = n
        self.P, self.S = n >> 2, n & 3
        divs = [5] * self.S + [4] * (self.P - self.S)
        self.clk4_pos = [sum(divs[:j]) for j in range(self.P)]   # ring cycles after the fb edge
        self.T = ref_period if ref_period is not None else 1 / (params.fref * fref_scale)
        self.temp_ramp = temp_ramp
        rng = random.Random(seed)
        self.t = 0.0                     # time of the current reference edge
        self.theta = rng.random() * n    # ring cycles counted by the divider
        # the next fb edge's index: it comes when theta reaches k_next * n. Kept as an integer, not
        # derived from floor(theta / n): a theta that rounding leaves a hair short of a boundary
        # (a loop settled at zero phase) read as past it, and that fb edge was never emitted, a
        # whole-period slip and a loss of lock every few thousand cycles (docs/failures.md)
        self.k_next = 1
        self.vint = params.vmid
        self.vd = 0.0                    # vpp - vpn
        self.bank = 0.0                  # relative frequency error of the bank filter
        self.fast_prev = 1
        self.en_prev = 0
        self.div_prev = 1
        self.t_bias = None               # when bias_en rose
        self.pfd = 0                     # +1 up on, -1 dn on, 0 both off
        self.pfd_since = 0.0             # time (absolute) the present pfd state began
        self.last_err = 0.0
        self.tau_p = params.rp * params.cp
        self.port_tau, self.port_a = float(params.port_tau), float(params.port_a)
        if self.port_tau < 0:
            raise ValueError(f"port_tau {self.port_tau} < 0")
        self.q = None                    # the control port's state (Hz); None: settled (see _segment)
        self.knee_i = pd_knee(params.gi_ratio, params.gi_chord)
        self.knee_p = pd_knee(params.gp_ratio, params.gp_chord)

    # ---- pieces ----
    def _pd_excess(self, sign, width, ctl, code):
        """RV-14: the charge the PFD and pumps deliver beyond the DC current's over a pulse of `width`
        (s), each pump (g - 1)*I*e_k*tanh(width/e_k) (module docstring, "PFD"), at the pulse's end."""
        p = self.p
        if self.knee_i is not None:
            qi = sign * (p.gi_ratio - 1) * p.ii[code] * _sat(width, self.knee_i)
            v = self.vint + qi / p.c_int
            self.vint = min(max(v, min(self.vint, p.comp_lo)), max(self.vint, p.comp_hi))
        if self.knee_p is not None and not ctl["hold"]:
            self.vd += 2 * sign * (p.gp_ratio - 1) * p.ip[code] * _sat(width, self.knee_p) / p.cp

    def _mult(self, t):
        drift = self.p.drift(self.temp_ramp(t)) if self.temp_ramp is not None else 0.0
        return (1 + self.bank) * (1 + drift)

    def _segment(self, dt, s, ctl, v0, vd0, q0, m, band, code):
        """Closed form of one segment of length dt with pump state s: (theta increment as a
        function of t, frequency as a function of t, vint at dt, vd at dt, port state q at dt).

        The control asks for f_s(t) = m*[f(band, v0) + Kvi*(vint(t) - v0)] + Kvp*vd(t), i.e.
            f_s(t) = C0 + C1*t + Cp*exp(-t/tau_preset) + Cd*exp(-t/(Rp*Cp))
        (vint linearised over the segment: a ramp from the pump, an exponential from the preset;
        vd each side's Rp||Cp). The ring runs at f(t) = -a_p*f_s(t) + q(t), with
        port_tau*dq/dt = (1 + a_p)*f_s - q: the control port P(s) = (1 - a_p*s*tau)/(1 + s*tau),
        q(0) = q0 (None: settled, q0 = (1 + a_p)*f_s(0)). Solved term by term:
            f(t) = D0 + D1*t + sum_k Dk*exp(-t/l_k) + Dq*exp(-t/tau)
            D0 = C0 - (1 + a_p)*C1*tau,  D1 = C1,  Dk = Ck*(-a_p + (1 + a_p)*l_k/(l_k - tau)),
            Dq = q0 - (1 + a_p)*[C0 - C1*tau + sum_k Ck*l_k/(l_k - tau)]
        and theta's increment is its integral. tau = 0: f = f_s."""
        p = self.p
        f0, kvi = p.f_and_kvi(band, v0)
        kvp = p.kvp[band]
        tau_d, tp = self.tau_p, p.tau_preset
        if ctl["preset"]:
            target = (p.vlo, p.vmid, p.vhi, p.vmid)[ctl["psel"] & 3]
            pe, slope = target - v0, 0.0
        else:
            pe = 0.0
            slope = s * p.ii[code] / p.c_int if ctl["en_pfd"] else 0.0
            if (v0 >= p.comp_hi and slope > 0) or (v0 <= p.comp_lo and slope < 0):
                slope = 0.0
        if ctl["hold"]:
            vd0 = vd_inf = 0.0
        else:
            vd_inf = 2 * s * p.ip[code] * p.rp if ctl["en_pfd"] else 0.0
        a0, a1 = m * f0, m * kvi
        c0, c1 = a0 + a1 * pe + kvp * vd_inf, a1 * slope
        terms = [(ck, lk) for ck, lk in ((-a1 * pe, tp), (kvp * (vd0 - vd_inf), tau_d)) if ck]
        ap, tau = self.port_a, self.port_tau
        fs0 = c0 + sum(ck for ck, _ in terms)
        if q0 is None:
            q0 = (1 + ap) * fs0
        if tau > 0:
            terms = [(ck, lk * (1 + PORT_NUDGE) if abs(lk - tau) < PORT_NUDGE * lk else lk) for ck, lk in terms]
            d0 = c0 - (1 + ap) * c1 * tau
            dks = [(ck * (-ap + (1 + ap) * lk / (lk - tau)), lk) for ck, lk in terms]
            dq = q0 - (1 + ap) * (c0 - c1 * tau + sum(ck * lk / (lk - tau) for ck, lk in terms))
        else:
            d0, dks, dq = c0, terms, 0.0

        modes = dks + [(dq, tau)] if dq else dks
        exp, h1 = math.exp, c1 / 2

        def inc(t):
            x = (d0 + h1 * t) * t
            for dk, lk in modes:
                x += dk * lk * (1 - exp(-t / lk))
            return x

        def freq(t):
            x = d0 + c1 * t
            for dk, lk in modes:
                x += dk * exp(-t / lk)
            return x

        preset = ctl["preset"]

        def state(t):
            """(vint, vd, q) at t in the segment."""
            v1 = v0 + slope * t + (pe * (1 - math.exp(-t / tp)) if pe else 0.0)
            if not preset:
                v1 = min(max(v1, min(v0, p.comp_lo)), max(v0, p.comp_hi))
            vd1 = vd_inf + (vd0 - vd_inf) * math.exp(-t / tau_d)
            fs1 = c0 + c1 * t + sum(ck * math.exp(-t / lk) for ck, lk in terms)
            return v1, vd1, freq(t) + ap * fs1

        # the state at any t of the same segment, for the caller that cuts it at an fb edge: the same
        # arithmetic as a second _segment call of length t would do, without solving it again
        self._state_at = state
        return (inc, freq) + state(dt)

    @staticmethod
    def _cross(inc, freq, target, dt):
        """Time t in [0, dt] where inc(t) = target (inc rising), or None."""
        if target > inc(dt):
            return None
        t = min(max(target / max(freq(0.0), 1.0), 0.0), dt)
        for _ in range(40):
            fr = freq(t)
            if fr <= 0:
                break
            step = (inc(t) - target) / fr
            t = min(max(t - step, 0.0), dt)
            if abs(step) < 1e-17:
                break
        return t

    # Counting path (no edges asked): edges passed at divider phase th, as a floor. It is only ever
    # differenced between the two ends of a period, so a boundary that rounding puts on either side
    # moves a count between neighbouring periods, never loses it. The edge path below does not use
    # it: it keeps the next fb edge's index (k_next) as an integer.
    def _g_fb(self, th):
        return max(math.floor(th / self.n + 1e-12), 0)

    def _g_clk4(self, th):
        if th < -1e-12:
            return 0
        m = math.floor(th / self.n + 1e-12)
        r = th - m * self.n
        return m * self.P + sum(1 for c in self.clk4_pos if c <= r + 1e-12)

    # ---- one reference period ----
    def cycle(self, ctl, ref_edge=True, period=None, edges=True, clk4=True):
        p = self.p
        ctl = {"bias_en": 0, "fast": 0, "preset": 0, "psel": 1, "band": 8, "trim": 16, "en_pfd": 0,
               "hold": 1, "div_rst_n": 1, **ctl}
        T = self.T if period is None else period
        out = Cycle()
        band, code = int(ctl["band"]) & 15, int(ctl["trim"]) & 31
        en = bool(ctl["en_pfd"])
        # bias
        if ctl["bias_en"]:
            if self.t_bias is None:
                self.t_bias = self.t
        else:
            self.t_bias = None
        rdy = self.t_bias is not None and self.t - self.t_bias >= p.t_rdy - 1e-15
        out.rdy = int(rdy)
        # bank filter: fast falling leaves a step that decays with tau_bank
        if ctl["fast"]:
            self.bank = 0.0
        elif self.fast_prev:
            self.bank = p.release_step
        self.fast_prev = int(ctl["fast"])
        m = self._mult(self.t)
        # divider reset and release
        hold_div = not ctl["div_rst_n"]
        if hold_div:
            self.theta = -DIV_SYNC
            self.k_next = 1
        # the PFD at the reference edge (seen with the previous period's en_pfd)
        lkd = 0
        if not en:
            self.pfd = 0
        elif ref_edge and self.en_prev:
            if self.pfd == -1:
                self.last_err = self.pfd_since - self.t          # fb came first: negative
                if self.t - self.pfd_since > LKD_WINDOW:
                    lkd = 1
                self.pfd = 0
                self._pd_excess(-1, self.t - self.pfd_since, ctl, code)
            elif self.pfd == 0:
                self.pfd, self.pfd_since = 1, self.t
            # pfd == +1: up stays on (fb missing: the error runs on past a period)
        self.en_prev = int(en)
        up_at_start = self.pfd == 1
        if not rdy:
            if ctl["preset"]:
                target = (p.vlo, p.vmid, p.vhi, p.vmid)[ctl["psel"] & 3]
                self.vint = target + (self.vint - target) * math.exp(-T / p.tau_preset)
            self.vd = 0.0 if ctl["hold"] else self.vd * math.exp(-T / self.tau_p)
            self.q = None                        # the ring is not running: the port settles with it
            self._end(T)
            out.vint = self.vint
            return out
        if not edges and not en:
            inc, freq, v1, vd1, q1 = self._segment(T, 0, ctl, self.vint, self.vd, self.q, m, band, code)
            if not hold_div:
                th1 = self.theta + inc(T)
                out.n_fb = 0
                while self.k_next * self.n <= th1 and out.n_fb < 64:   # at most a few a period
                    self.k_next += 1
                    out.n_fb += 1
                out.n_clk4 = self._g_clk4(th1) - self._g_clk4(self.theta)
                self.theta = th1
            self.vint, self.vd, self.q = v1, vd1, q1
            self._end(T)
            out.vint = self.vint
            out.f_osc = freq(T)
            return out
        t_cur = 0.0
        fb_edges, clk4_edges = [], []
        first_fb = None
        while t_cur < T:
            s = self.pfd if en else 0
            dt = T - t_cur
            inc, freq, v1, vd1, q1 = self._segment(dt, s, ctl, self.vint, self.vd, self.q, m, band, code)
            state_at = self._state_at
            f_end = freq(dt)
            if hold_div:
                self.vint, self.vd, self.q = v1, vd1, q1
                break
            k_fb = self.k_next
            t_evt = self._cross(inc, freq, k_fb * self.n - self.theta, dt)   # target <= 0: t = 0
            seg_end = t_evt if t_evt is not None else dt
            base = (k_fb - 1) * self.n
            for j, c in enumerate(self.clk4_pos if clk4 else ()):
                pos = base + c
                if pos > self.theta + 1e-12 or (self.theta < 0 and j == 0 and pos >= self.theta):
                    tc = self._cross(inc, freq, pos - self.theta, seg_end)
                    if tc is not None and (t_evt is None or tc < t_evt):
                        clk4_edges.append(t_cur + tc)
            if t_evt is None:
                self.theta += inc(dt)
                self.vint, self.vd, self.q = v1, vd1, q1
                break
            v1e, vd1e, q1e = state_at(t_evt)
            self.theta = k_fb * self.n
            self.k_next = k_fb + 1
            self.vint, self.vd, self.q = v1e, vd1e, q1e
            t_cur += t_evt
            fb_edges.append(t_cur)
            clk4_edges.append(t_cur)             # clk4 rises with fb (count 0 of the period)
            if first_fb is None:
                first_fb = t_cur
            if en:
                t_abs = self.t + t_cur
                if self.pfd == 1:
                    self.last_err = t_abs - self.pfd_since
                    self.pfd = 0
                    self._pd_excess(1, self.last_err, ctl, code)
                elif self.pfd == 0:
                    self.pfd, self.pfd_since = -1, t_abs
            if t_evt <= 0.0 and dt <= 0.0:
                break
        if en and up_at_start and (first_fb is None or first_fb > LKD_WINDOW):
            lkd = 1                              # up still on 1 ns after the ref edge
        out.fb_edges, out.clk4_edges = fb_edges, sorted(clk4_edges)
        out.n_fb, out.n_clk4 = len(fb_edges), len(clk4_edges)
        out.lkd = lkd
        out.phase_err = (self.t + T - self.pfd_since) if self.pfd == 1 else self.last_err
        self._end(T)
        out.vint = self.vint
        out.f_osc = f_end
        return out

    def _end(self, T):
        self.t += T
        if self.bank:
            self.bank *= math.exp(-T / self.p.tau_bank)
