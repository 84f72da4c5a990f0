"""One corner's fitted loop parameters (model/fit.py fills them from block benches).

Units: Hz, V, A, F, Ohm, s. The oscillator is a table f(band, vint) at a few vint points with the
proportional port at rest (vpp = vpn = vcm), plus Kvp per band (Hz per volt of vpp - vpn, at
vint = vmid). Between vint points the model uses a monotone cubic (Fritsch-Carlson); outside
them the end segments' slopes.
"""
import bisect
import json
from dataclasses import asdict, dataclass, field


@dataclass
class Params:
    corner: str
    vdd: float
    temp: float                 # C, the corner's temperature
    vint_pts: list              # V, ascending
    f_table: list               # [band][i]: Hz at vint_pts[i], vpp = vpn
    kvp: list                   # [band]: Hz/V of vpp - vpn at vmid
    ii: list                    # [code]: integral pump current (mean of up and dn), A
    ip: list                    # [code]: proportional pump current of one source, A
    c_int: float                # F, the capacitance at vint (C_int and what hangs on it)
    rp: float                   # Ohm, each side of cp_prop to vcm (vpp - vpn sees 2 Rp)
    cp: float                   # F, each side
    comp_lo: float              # V, compliance edges of cp_int
    comp_hi: float
    vlo: float
    vmid: float
    vhi: float
    # the oscillator's control port (RV-7): the frequency follows a change of its control (vint,
    # vpp - vpn, the bank) as P(s) = (1 - port_a*s*port_tau)/(1 + s*port_tau); no default: a fit
    # measures it (model/fit.py, benches/port.py) and says so in provenance, and only the
    # architecture stand-in nominal() sets 0, 0 (no lag)
    port_tau: float             # s
    port_a: float               # a right-half-plane zero at 1/(2*pi*port_a*port_tau) when > 0
    fref: float = 50e6
    # time-model parameters (first-cut values unless the fit says otherwise; provenance tells)
    t_rdy: float = 2e-6         # bias rdy after bias_en
    tau_bank: float = 10e-6     # bank filter's release: the step's decay time (fit: model/fit.py)
    release_step: float = 1e-3  # relative frequency step when fast falls (decays with tau_bank; fit)
    tau_preset: float = 50e-9   # vint preset settle
    drift_per_k: float = 0.0    # relative frequency drift per kelvin at fixed band and vint (DR-6)
    drift_pts: list = field(default_factory=list)  # [(temp C, f/f(temp) - 1)], measured; else drift_per_k
    # the PFD's and pumps' small-signal gain near lock over the DC currents' (RV-14): charge per ps of
    # phase within +-30 ps of the static phase over Ii(code), Ip(code), measured at N = 16's code
    # (benches/pdgain.py, model/fit.py step 7); 1.0 (the DC currents) when a fit file predates it
    gi_ratio: float = 1.0
    gp_ratio: float = 1.0
    # ... and the chord over +-250 ps about it (the same bench) over the DC currents: the time model's
    # excess charge per pulse (model/timemodel.py pd_knee); 1.0 when a fit file predates them
    gi_chord: float = 1.0
    gp_chord: float = 1.0
    provenance: dict = field(default_factory=dict)

    # ---- oscillator ----
    def _pchip(self, band):
        cache = self.__dict__.setdefault("_cache", {})
        key = ("pc", band)
        if key not in cache:
            x = [float(v) for v in self.vint_pts]
            y = [float(v) for v in self.f_table[band]]
            h = [x[i + 1] - x[i] for i in range(len(x) - 1)]
            dl = [(y[i + 1] - y[i]) / h[i] for i in range(len(h))]
            d = [0.0] * len(x)
            for i in range(1, len(x) - 1):
                if dl[i - 1] * dl[i] > 0:
                    w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                    d[i] = (w1 + w2) / (w1 / dl[i - 1] + w2 / dl[i])
            d[0], d[-1] = dl[0], dl[-1]
            cache[key] = (x, y, d, dl)
        return cache[key]

    def f(self, band, vint, vdiff=0.0):
        """Oscillator frequency (Hz) at band, vint and vpp - vpn = vdiff."""
        return self.f_osc(band, vint) + self.kvp[band] * vdiff

    def f_osc(self, band, vint):
        return self.f_and_kvi(band, vint)[0]

    def f_and_kvi(self, band, vint):
        """(frequency Hz, dF/dvint Hz/V) of the table at band and vint (vpp = vpn)."""
        x, y, d, dl = self._pchip(band)
        if vint <= x[0]:
            return y[0] + dl[0] * (vint - x[0]), dl[0]
        if vint >= x[-1]:
            return y[-1] + dl[-1] * (vint - x[-1]), dl[-1]
        i = bisect.bisect_right(x, vint) - 1
        hi = x[i + 1] - x[i]
        t = (vint - x[i]) / hi
        t2, t3 = t * t, t * t * t
        f = ((2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * hi * d[i]
             + (-2 * t3 + 3 * t2) * y[i + 1] + (t3 - t2) * hi * d[i + 1])
        g = ((6 * t2 - 6 * t) * y[i] / hi + (3 * t2 - 4 * t + 1) * d[i]
             + (-6 * t2 + 6 * t) * y[i + 1] / hi + (3 * t2 - 2 * t) * d[i + 1])
        return f, g

    def drift(self, temp):
        """Relative frequency change at temperature temp (C) against the corner's temperature."""
        if self.drift_pts:
            pts = sorted((float(t), float(r)) for t, r in self.drift_pts)
            if temp <= pts[0][0]:
                (t0, r0), (t1, r1) = pts[0], pts[1]
            elif temp >= pts[-1][0]:
                (t0, r0), (t1, r1) = pts[-2], pts[-1]
            else:
                j = max(i for i in range(len(pts) - 1) if pts[i][0] <= temp)
                (t0, r0), (t1, r1) = pts[j], pts[j + 1]
            return r0 + (r1 - r0) * (temp - t0) / (t1 - t0) if t1 != t0 else r0
        return self.drift_per_k * (temp - self.temp)

    def kvi(self, band, vint):
        """Integral-port gain (Hz/V) at band and vint: the local slope of the table."""
        return self.f_and_kvi(band, vint)[1]

    def vint_for(self, band, f_target, vdiff=0.0):
        """vint at which band runs at f_target (bisection on the monotone table; may lie outside
        compliance: the caller checks)."""
        lo, hi = -0.5, self.vdd + 0.5
        for _ in range(60):
            mid = (lo + hi) / 2
            if self.f(band, mid, vdiff) < f_target:
                lo = mid
            else:
                hi = mid
        return (lo + hi) / 2

    # ---- JSON ----
    def to_dict(self):
        d = asdict(self)
        d.pop("_cache", None)
        return d

    def to_json(self, path=None, generated_by=None):
        d = self.to_dict()
        if generated_by is not None:
            d = {"generated_by": generated_by, **d}
        text = json.dumps(d, indent=1)
        if path:
            with open(path, "w") as out:
                out.write(text + "\n")
        return text

    @classmethod
    def from_json(cls, text_or_path):
        text = text_or_path
        if not text.lstrip().startswith("{"):
            text = open(text_or_path).read()
        d = json.loads(text)
        missing = [k for k in ("port_tau", "port_a") if k not in d]
        if missing:
            where = text_or_path if text is not text_or_path else "the JSON text"
            raise ValueError(f"{where} carries no control-port response ({', '.join(missing)}): a fit made "
                             "before the model had the port (RV-7); regenerate it with `signoff sim "
                             "signoff/majclk.toml modelfit --corner CORNER`")
        d.pop("generated_by", None)
        d.pop("k0", None)
        known = set(cls.__dataclass_fields__)
        return cls(**{k: v for k, v in d.items() if k in known})


# provenance entries that name the run, not the circuit: where the fit ran and how long it took
RUN_ONLY = ("netlist", "seconds")


def fit_differences(a, b, rel=1e-4):
    """Where two fits (Params.to_dict() or a fit file's JSON) differ: a list of 'key: a against b'.
    Numbers agree within rel of the larger (0 agrees only with 0); text and counts exactly. The file's
    own keys (generated_by, k0, k0_reset) and the provenance's run-only entries (RUN_ONLY) are not
    compared. The model bench uses it to hold model/fits/CORNER.json to this run's fit, since the
    loop bench and the cocotb bench read that file instead of fitting again."""
    out = []

    def walk(x, y, path):
        if isinstance(x, dict) and isinstance(y, dict):
            for k in sorted(set(x) | set(y)):
                if path == "" and k in ("generated_by", "k0", "k0_reset"):
                    continue
                if path == "provenance." and k in RUN_ONLY:
                    continue
                if k not in x or k not in y:
                    out.append(f"{path}{k}: only in {'the first' if k in x else 'the second'}")
                else:
                    walk(x[k], y[k], f"{path}{k}.")
        elif isinstance(x, (list, tuple)) and isinstance(y, (list, tuple)):   # JSON has no tuples
            if len(x) != len(y):
                out.append(f"{path[:-1]}: {len(x)} entries against {len(y)}")
            else:
                for i, (u, v) in enumerate(zip(x, y)):
                    walk(u, v, f"{path}{i}.")
        elif (isinstance(x, (int, float)) and isinstance(y, (int, float))
              and not isinstance(x, bool) and not isinstance(y, bool)):
            if abs(x - y) > rel * max(abs(x), abs(y)):
                out.append(f"{path[:-1]}: {x!r} against {y!r}")
        elif x != y:
            out.append(f"{path[:-1]}: {x!r} against {y!r}")
    walk(a, b, "")
    return out


def nominal():
    """An architecture-number stand-in for unit tests, not a fit: docs/blocks.md's first-cut loop
    numbers (Kvi = Kvp = 270 MHz/V at 800 MHz, going as f; Ii0 8 uA; C_int 10 pF; Ip0 10 uA; Rp
    24 kOhm, Cp 0.7 pF each side), bands 520 + 50*b MHz at vmid, compliance 0.30 to 0.90 V, trim
    law (14 + code)/30, no control-port lag (port_tau = port_a = 0). No simulation stands behind
    these numbers."""
    vdd = 1.2
    vmid = vdd / 2
    pts = [0.3, 0.4, 0.6, 0.8, 0.9]
    table, kvp = [], []
    for b in range(16):
        f_mid = 520e6 + 50e6 * b
        g = 0.3375 * f_mid                       # 270 MHz/V at 800 MHz
        # a slight compression towards the top, as the saturating V-to-I pairs give
        table.append([f_mid + g * (v - vmid) - 0.1 * g * (v - vmid) ** 2 for v in pts])
        kvp.append(g)
    codes = range(32)
    return Params(corner="nominal", vdd=vdd, temp=27.0, vint_pts=pts, f_table=table, kvp=kvp,
                  ii=[8e-6 * (14 + c) / 30 for c in codes], ip=[10e-6 * (14 + c) / 30 for c in codes],
                  c_int=10e-12, rp=24e3, cp=0.7e-12, comp_lo=0.30, comp_hi=0.90,
                  vlo=vdd / 3, vmid=vmid, vhi=2 * vdd / 3, port_tau=0.0, port_a=0.0, drift_per_k=-2e-4,
                  provenance={"source": "params.nominal(): architecture numbers, no simulation"})
