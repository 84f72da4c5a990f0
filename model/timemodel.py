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
  ring     f = f_table(band, vint)*(1 + bank)*(1 + drift_per_k*(T - temp)) + Kvp*(vpp - vpn),
           integrated in closed form between events (vint linearised over a segment).
  divider  fb rises each N ring cycles counted from the divider's release (div_rst_n low holds
           it and clk4 still: no edges in that period); clk4 rises at the cycle counts 0, d0,
           d0+d1 ... of each fb period, d = 5 for the first S and 4 for the other P - S (so clk4
           averages f*P/N). Phases run on across windows, so counts are quantised with the
           window's phase; the seed sets the initial ring and divider phase.
  PFD      tri-state, event by event: ref sets up, fb sets dn, both reset; so cycle slips come
           out as they do in the circuit (a late fb keeps up on through the next ref edge).
           en_pfd = 0 holds it reset. lkd: up still on 1 ns after the ref edge, or dn set more
           than 1 ns before it.
  temp     temp_ramp(t) -> C (None: the corner's temperature).
"""
import math
import random
from dataclasses import dataclass, field

LKD_WINDOW = 1e-9


@dataclass
class Cycle:
    fb_edges: list = field(default_factory=list)
    clk4_edges: list = field(default_factory=list)
    lkd: int = 0
    rdy: int = 0
    vint: float = 0.0
    phase_err: float = 0.0
    f_osc: float = 0.0


class Analog:
    def __init__(self, params, n, *, seed=0, temp_ramp=None, ref_period=None, fref_scale=1.0):
        """params: model.params.Params; n: divide ratio 12..19; seed: initial ring and divider
        phase; temp_ramp: function of time (s) -> temperature (C) or None; ref_period: the nominal
        reference period (default 1/params.fref); fref_scale stretches the target (DR-2)."""
        self.p = params
        self.n = n
        self.P, self.S = n >> 2, n & 3
        divs = [5] * self.S + [4] * (self.P - self.S)
        self.clk4_pos = [sum(divs[:j]) for j in range(self.P)]   # ring cycles after the fb edge
        self.T = ref_period if ref_period is not None else 1 / (params.fref * fref_scale)
        self.temp_ramp = temp_ramp
        rng = random.Random(seed)
        self.t = 0.0                     # time of the current reference edge
        self.theta = rng.random() * n    # ring cycles since the divider's release
        self.vint = params.vmid
        self.vd = 0.0                    # vpp - vpn
        self.bank = 0.0                  # relative frequency error of the bank filter
        self.fast_prev = 1
        self.t_bias = None               # when bias_en rose
        self.pfd = 0                     # +1 up on, -1 dn on, 0 both off
        self.pfd_since = 0.0             # time (absolute) the present pfd state began
        self.last_err = 0.0

    # ---- pieces ----
    def _mult(self, t):
        drift = 0.0
        if self.temp_ramp is not None:
            drift = self.p.drift_per_k * (self.temp_ramp(t) - self.p.temp)
        return (1 + self.bank) * (1 + drift)

    def _segment(self, dt, s, ctl, v0, vd0, m, band, code):
        """Closed form of one segment of length dt with pump state s. Returns a function
        theta_inc(t) for 0 <= t <= dt, and (vint, vd) at dt."""
        p = self.p
        f0 = p.f_osc(band, v0)
        kvi = p.kvi(band, v0)
        kvp = p.kvp[band]
        tau = p.rp * p.cp
        if ctl["preset"]:
            target = (p.vlo, p.vmid, p.vhi, p.vmid)[ctl["psel"] & 3]
            pe, slope, tp = target - v0, 0.0, p.tau_preset
        else:
            pe, tp = 0.0, p.tau_preset
            slope = s * p.ii[code] / p.c_int if ctl["en_pfd"] else 0.0
            if (v0 >= p.comp_hi and slope > 0) or (v0 <= p.comp_lo and slope < 0):
                slope = 0.0
        if ctl["hold"]:
            vd0 = 0.0
            vd_inf = 0.0
        else:
            vd_inf = 2 * s * p.ip[code] * p.rp if ctl["en_pfd"] else 0.0

        def inc(t):
            iv = slope * t * t / 2 + pe * (t - tp * (1 - math.exp(-t / tp)))
            idd = vd_inf * t + (vd0 - vd_inf) * tau * (1 - math.exp(-t / tau))
            return m * (f0 * t + kvi * iv) + kvp * idd

        def freq(t):
            v = slope * t + pe * (1 - math.exp(-t / tp))
            d = vd_inf + (vd0 - vd_inf) * math.exp(-t / tau)
            return m * (f0 + kvi * v) + kvp * d

        v1 = v0 + slope * dt + pe * (1 - math.exp(-dt / tp))
        v1 = min(max(v1, p.comp_lo), p.comp_hi) if not ctl["preset"] else v1
        vd1 = vd_inf + (vd0 - vd_inf) * math.exp(-dt / tau)
        return inc, freq, v1, vd1

    @staticmethod
    def _cross(inc, freq, target, dt):
        """Time t in [0, dt] where inc(t) = target (inc rising), or None."""
        if target > inc(dt):
            return None
        t = target / max(freq(0.0), 1.0)
        t = min(max(t, 0.0), dt)
        for _ in range(30):
            g = inc(t) - target
            fr = freq(t)
            if fr <= 0:
                break
            step = g / fr
            t = min(max(t - step, 0.0), dt)
            if abs(step) < 1e-16:
                break
        return t

    # ---- one reference period ----
    def cycle(self, ctl, ref_edge=True, period=None):
        p = self.p
        ctl = {"bias_en": 0, "fast": 0, "preset": 0, "psel": 1, "band": 8, "trim": 16, "en_pfd": 0,
               "hold": 1, "div_rst_n": 1, **ctl}
        T = self.T if period is None else period
        out = Cycle()
        band, code = int(ctl["band"]) & 15, int(ctl["trim"]) & 31
        # bias
        if ctl["bias_en"]:
            if self.t_bias is None:
                self.t_bias = self.t
        else:
            self.t_bias = None
        rdy = self.t_bias is not None and self.t - self.t_bias >= p.t_rdy - 1e-15
        out.rdy = int(rdy)
        # bank filter: fast falling leaves a step that decays
        if ctl["fast"]:
            self.bank = 0.0
        elif self.fast_prev:
            self.bank = p.release_step
        self.fast_prev = int(ctl["fast"])
        m = self._mult(self.t)
        # PFD at the reference edge
        lkd = 0
        if not ctl["en_pfd"]:
            self.pfd = 0
        elif ref_edge:
            if self.pfd == -1:
                self.last_err = self.pfd_since - self.t          # fb came first: negative
                if self.t - self.pfd_since > LKD_WINDOW:
                    lkd = 1
                self.pfd = 0
            elif self.pfd == 0:
                self.pfd, self.pfd_since = 1, self.t
            # pfd == +1: up stays on (fb missing: the error runs on past a period)
        if not rdy:
            # no ring: nothing moves but vint's preset and the pumps' idle state
            self.vint = self._settle_only(ctl, T)
            self.vd = 0.0 if ctl["hold"] else self.vd * math.exp(-T / (p.rp * p.cp))
            self.t += T
            out.vint, out.lkd = self.vint, 0
            return out
        if not ctl["div_rst_n"]:
            hold_div = True
            self.theta = 0.0
        else:
            hold_div = False
        # events inside the period
        t_cur = 0.0
        fb_edges, clk4_edges = [], []
        while t_cur < T - 1e-18:
            s = self.pfd if ctl["en_pfd"] else 0
            dt = T - t_cur
            inc, freq, v1, vd1 = self._segment(dt, s, ctl, self.vint, self.vd, m, band, code)
            t_evt = None
            if not hold_div:
                # next fb edge, and the clk4 edges before it
                k_fb = math.floor(self.theta / self.n + 1e-12) + 1
                t_evt = self._cross(inc, freq, k_fb * self.n - self.theta, dt)
            seg_end = t_evt if t_evt is not None else dt
            if not hold_div:
                base = math.floor(self.theta / self.n + 1e-12) * self.n
                for j in range(1, self.P):
                    pos = base + self.clk4_pos[j]
                    if pos > self.theta + 1e-12:
                        tc = self._cross(inc, freq, pos - self.theta, seg_end)
                        if tc is not None and (t_evt is None or tc < t_evt):
                            clk4_edges.append(t_cur + tc)
            if t_evt is None:
                self.theta = self.theta + inc(dt) if not hold_div else 0.0
                self.vint, self.vd = v1, vd1
                t_cur = T
                break
            # advance to the fb edge
            _, _, v1e, vd1e = self._segment(t_evt, s, ctl, self.vint, self.vd, m, band, code)
            self.theta = k_fb * self.n
            self.vint, self.vd = v1e, vd1e
            t_cur += t_evt
            fb_edges.append(t_cur)
            clk4_edges.append(t_cur)             # clk4 rises with fb (count 0 of the period)
            if ctl["en_pfd"]:
                t_abs = self.t + t_cur
                if self.pfd == 1:
                    self.last_err = t_abs - self.pfd_since
                    if t_abs - self.pfd_since > LKD_WINDOW and self.pfd_since <= self.t:
                        lkd = 1
                    self.pfd = 0
                elif self.pfd == 0:
                    self.pfd, self.pfd_since = -1, t_abs
            if t_cur >= T:
                break
        if ctl["en_pfd"] and self.pfd == 1 and self.t + T - self.pfd_since > LKD_WINDOW:
            lkd = 1                              # up still on 1 ns after the ref edge
        self.t += T
        out.fb_edges, out.clk4_edges = fb_edges, sorted(clk4_edges)
        out.lkd = lkd
        out.vint = self.vint
        out.phase_err = self.last_err
        out.f_osc = p.f(band, self.vint, self.vd) * self._mult(self.t)
        return out

    def _settle_only(self, ctl, T):
        p = self.p
        if ctl["preset"]:
            target = (p.vlo, p.vmid, p.vhi, p.vmid)[ctl["psel"] & 3]
            return target + (self.vint - target) * math.exp(-T / p.tau_preset)
        return self.vint
