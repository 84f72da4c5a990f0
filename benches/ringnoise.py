"""ringnoise: the free-running ring's own phase noise at the calibration's operating point (an estimate).

benches/jitter.py calls measure(band, vint) in the signoff environment of a command bench
(SIGNOFF_HEADER, SIGNOFF_NETLIST with every cell, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_CORNER) and adds the tail path, pumps, PFD, divider and reference itself. The method follows
the ring analysis in A Study of Phase Noise in CMOS Oscillators (its sections on the noise-shaping
function and on multiplicative noise), with the impulse sensitivity function (ISF) of the
time-variant phase-noise theory as the cross-check. Every figure is an estimate from the runs below,
made in this call; nothing is cached.

1. Operating point. bias (en = 1), ring_ctrl at `band` with vint from an ideal source, vpp = vpn = vcm
   and ring_core as spice.ring_bench wires them (10 fF d2s load on o2p, o2n), each of ring_core and
   ring_ctrl on its own supply source. One frequency pass of spice.freq_pass finds f at vint, with
   800 MHz as its estimate (the caller's vint is its calibration's 800 MHz point; the probe settings,
   four times its cost, only where that pass fails); more than 0.2 % off 800 MHz, a second point at
   vint + 50 mV, and vint moves by secant (at most 3 passes) inside VINT_RANGE. A target out of
   reach leaves vint at the range's edge: the call goes on there and says so (vint_in_reach = 0, and
   f0_hz is the frequency actually simulated). Then one unkicked transient (base) at STEPS_ISF = 100
   steps a cycle at most (trap, reltol 1e-4), carrying step 4's kick source at 0 A so that its
   breakpoints, and so its time steps, are the kicked run's: f0, the stage-0 differential amplitude,
   ring_core + ring_ctrl supply power, and the six stage outputs at K_POINTS phases of one cycle.
2. Additive (ring_thermal). At each of those phases the six outputs are forced by ideal sources
   (ring_core itself intact; vbn from an ideal source at its base-run mean, so ring_ctrl's noise is
   left to the tail path; ib an ideal 10 uA; vbp held at its own op value through 1 Ohm, so the
   replica's noise is left to the source `replica`), .op then .noise of the currents in stage 0's
   two forcing sources (0 V source in series, 1 kOhm CCVS): S_p, S_n, the difference S_d of
   i_p - i_n and the sum S_s. The cycle mean of S_d at 10 to 100 MHz is the white level.
   Linearised model of the stage at the balanced point (all six outputs at the crossing level):
   C dvd/dt + vd/R = -Gm vin_d + (i_p - i_n), Gm and R measured by .op (2 mV steps). Input-referred,
   x = (i_p - i_n)/Gm. A three-stage ring with |G(j w0)| = 1 has |Y/X|^2 = (4/27) (w0/dw)^2 for one
   stage's x (|dH/dw| = 3 sqrt(3)/(2 w0) at w0 = sqrt(3) wp); three stages add: (4/9) (w0/dw)^2 S_d/Gm^2,
   which is the noise-shaping function (w0/(3 dw))^2 on R i at the Barkhausen gain Gm R = 2.
   ring_thermal takes that form, (w0/(3 dw))^2 R^2 S_d, with the measured R: the measured
   small-signal gain Gm R at the balanced point is ~5 (typ), not the limited ring's 2, and the
   form with the measured Gm (figure nsf_gm_l1m_dbc) reads ~8 dB under the ISF's estimate.
   L = 2 (folding) * S_Y / (A^2/2), A the fundamental of v(o0p) - v(o0n). The linear model gives
   amplitude and phase noise together and does not see the cycle: hence the cross-checks.
3. Multiplicative. Sinusoidal currents at INJ_FM (all tones in one record; a tone's sidebands sit on
   another's solved lines or >= 8 bins from them) at two amplitudes (linearity: the sideband ratio
   must follow the amplitude within LIN_TOL), read by benches/sideband.py on v(o2p) - v(o2n):
   (a) into o0p: beta * 2 pi fm / I is the ISF's dc term seen at fm (rad/s per A). By the ring's
       half-cycle symmetry o0n has the same dc term, so low-frequency noise moves the phase as
       gamma_dc (i_p + i_n). ring_lowfreq = 3 stages * gamma_dc^2 S_flk(f) / (2 (2 pi f)^2), S_flk the
       cycle mean of S_s less its white level (the white part is in ring_thermal and the ISF figure),
       and less the stage tails' own noise (a lone copy of the tail device at vbn, its drain at
       TAIL_VD: the tails are booked on the tail path, whose relative noise with k_tail covers them).
   (b) into vbn: all four tails move together. dI/I = |I(ring_core supply) at fm| / I_tails, with
       I_tails = the supply's mean in the base run less ring_core's supply at vbn = 0 V with the six
       outputs at vdd (the replica amplifier and swing reference, which do not follow vbn; the loads
       off). k_tail = beta * fm / (dI/I). Cross-check (tail_di_rel_vbn_*, k_tail_vbn_*): vbn's swing
       at fm times the four tails' gm/I from .op at the balanced point. Lines at fm are read by one
       least-squares fit of a cubic trend and all tones (_lines).
   replica: vbp's noise voltage at the balanced point (.noise, vbp free) times df/dvbp, measured by two
   frequency passes with +-DC currents into vbp (the replica loop holds vbp against them: the
   passes read the vbp they got). Needs ring_core's internal node vbp by name (REPLICA_NODE);
   without it the bench fails (a source left out would lower rj).
4. ISF cross-check. J_KICKS charge kicks of Q_KICK at o0p in one transient, M_CYCLES cycles apart,
   stepping through the cycle, against the base run: gamma(x) = dphi/dq. isf_l1m_dbc: the
   cyclostationary estimate sum over the three stages of <gamma_p^2 S_p + gamma_n^2 S_n + 2 gamma_p
   gamma_n C_pn>_x / (2 dw^2), gamma_n(x) = gamma_p(x + pi) (half-cycle symmetry), with the white
   levels; isf_vs_nsf_db against ring_thermal at 1 MHz; inj_vs_isf_db: the drain injection's
   gamma_dc against the kicks' mean.

Parallel: POOL = 2 ngspice processes at a time inside the call. One call at typ on the drawn ring, out
of reach at 1.37 GHz, took 18.2 minutes of wall time on the shared machine (injection transients
440 s each); at 800 MHz the same records need about half the time steps.

CPU (issue 18, part 2). The six transients were nearly all of the jitter bench's 18 to 20
CPU-minutes a corner, and their step cap bound throughout (the base run's 34,821 points over 217 ns
at slow: 200 a cycle). Cut:
- the injection records (STEPS_INJ) from 200 to 50 steps a cycle at most; a trial at 25 halved the
  points but not the CPU time (more iterations a step) and moved the phase indices 1.3 to 1.7 %;
- the base and kick runs (STEPS_ISF) from 200 to 100; at 50 the kicks' gamma_rms moved 1.8 % at typ
  and the ISF cross-check 0.13 dB (trap's phase error goes as the step squared, of the order of
  (2 pi/50)^2 = 1.6 %);
- the kicks 5 cycles apart instead of 6, read at cycles 3 and 4 instead of 3 to 5: the 200-step
  records of the runs before, read again both ways, agree within 0.06 % (gamma_dc) at slow and
  0.004 % at typ; 24 kicks kept, since 20 sample the cycle at other phases and moved the kicks'
  gamma_dc 1.7 % in a trial at slow;
- the base run carries the kicks' source at 0 A: the kick and base records then have the same time
  points (without it, in a trial at 100 steps, the kicks' gamma_dc read about 1 % further off);
- INJ_SETTLE 40 -> 30 ns: the base run's period is within 1e-9 of its final value by 30 ns at slow;
- one frequency pass with 800 MHz as its estimate instead of two probe passes (74 s -> 5 s at slow).
The evidence, every figure that the rows and the review read, before (356ba5f) and after (4c29518),
at slow and typ on 356ba5f's cells and fits: the runs build/byhand/jitter_{slow,typ}_{before,after}
(`signoff sim signoff/majclk.toml jitter --corner C --out ...`, 2026-12-24), tabled for
docs/attempts/ci_time.md, attempt 4: rj 60.815 -> 60.822 ps at slow, each source within 0.07 ps,
L(1 MHz) and FoM within 0.003 dB, the ISF cross-check 0.242 -> 0.259 dB at slow and 0.111 -> 0.127 dB
at typ; the bench's CPU 18.4 -> 5.9 minutes at slow and 18.1 -> 6.3 at typ.
"""
import concurrent.futures
import math
import os
import re
import time

import numpy as np

import spice

F_TARGET = 800e6           # N = 16 at 50 MHz
F_TOL = 0.002              # 0.2 %
VINT_RANGE = (0.35, 0.95)  # inside the integral pump's compliance at every corner (model fits)
SECANT_PASSES = 3
VINT_PROBE_STEP = 0.05     # second probe for the first secant slope
STEPS_ISF = 100            # base and kick runs: steps a cycle at most (was 200: issue 18's cut, the docstring)
STEPS_INJ = 50             # the four injection records: steps a cycle at most (was 200)
T_SETTLE = 30e-9           # the ring starts from its op and a kick; replica loop settled well within
K_POINTS = 16              # bias points over one cycle
J_KICKS = 24               # ISF kicks (toolnotes: 20 to 50)
M_CYCLES = 5               # cycles between kicks: the amplitude's disturbance dies in ~2 cycles (was 6)
READ_CYCLES = (3, 4)       # cycles after a kick whose crossings give its phase step (was 3 to 5)
Q_KICK = 1e-15             # 1 fC in 10 ps: a few % of the node charge (linear)
KICK_W = 8e-12             # flat top; 2 ps edges: charge = I * (KICK_W + 2 ps)
# reader needs >= 4 periods of fm: 200 ns at 20 MHz; the tones 40 MHz apart are 8.4 bins of the
# 210 ns record apart (was 10, 30 and 50 MHz in 410 ns: the four injection records were most of the
# bench's time)
INJ_FM = (20e6, 60e6, 100e6)
INJ_RECORD = 210e-9
INJ_WHOLE = 200e-9         # the tail's supply-current read: whole periods of every tone (4, 12, 20)
INJ_SETTLE = 30e-9         # as T_SETTLE (was 40 ns)
DRAIN_AMP = 0.2e-6         # A peak per tone, and twice that (linearity): 0.2 uA read beta 0.031 at 10 MHz (typ, drawn
                           # ring at 1.37 GHz, run typ_x), so 0.4 uA about the same at 20 MHz (beta ~ I/fm);
                           # 2 uA read 0.33 on the schematic, outside the reader's range
TAIL_AMP = 0.04e-6         # into vbn: 0.04 uA read dI/I 9.3e-5, beta 0.016 at 10 MHz (same run); doubled with fm
LIN_TOL = 0.10             # beta(2A)/beta(A) within 10 % of 2
VBP_DC = 2e-6              # +- into vbp for df/dvbp
REPLICA_NODE = "xring.vbp"  # ring_core's load bias as the flattened netlist names it
TAIL_DEVICE = "sg13_lv_nmos w=32u l=1u ng=8"   # a stage tail as cells/ring_core.spice draws it
TAIL_VD = 0.50             # its drain at the ring's tail node (ring_ctrl's noise note: 0.50 V)
WHITE_BAND = (10e6, 100e6)
POOL = 2
FREQS = np.logspace(3, 8, 101)   # 20 points a decade

CIRCUIT = """\
Vdd vdd 0 {{vdd}}          $ bias
Vddc vddc 0 {{vdd}}        $ ring_ctrl alone
Vddr vddr 0 {{vdd}}        $ ring_core alone
Vss vss 0 0
Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
Xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vddc vss ring_ctrl
Xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vddr vss ring_core
Cvcm vcm vss 2p          $ vcm decoupling as in cp_prop
Vvpp vpp vcm 0
Vvpn vcm vpn 0
Cl2p o2p vss 10f         $ d2s input
Cl2n o2n vss 10f         $ d2s input
Vvint vint 0 {{vi}}
Vb3 band3 0 {{b3*vdd}}
Vb2 band2 0 {{b2*vdd}}
Vb1 band1 0 {{b1*vdd}}
Vb0 band0 0 {{b0*vdd}}
Vfast fast 0 0
Ikick o0p vss PULSE(0 50u 0.5n 50p 50p 0.3n 1)   $ start: the ring leaves its balanced op at once
{extra}"""


def _log(log, msg):
    if log is not None:
        log(f"ringnoise: {msg}")


def _params(band, vint):
    return f".param vi={vint:.6f} " + " ".join(f"b{i}={(band >> i) & 1}" for i in (3, 2, 1, 0)) + "\n"


# ---- records ---------------------------------------------------------------------------------------
def _read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames (duplicate times dropped)."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 100:
        raise spice.SpiceError(f"{path} holds {rows.shape[0]} points")
    keep = np.concatenate([[True], np.diff(rows[:, 0]) > 0])
    return rows[keep].T


def _rising(t, x):
    """Rising zero crossings of x(t), each refined on the cubic through the 4 points around it."""
    idx = np.nonzero((x[1:-2] > 0) & (x[:-3] <= 0))[0]
    idx = idx[idx >= 1]
    out = []
    for n in idx:
        tt, xx = t[n - 1:n + 3], x[n - 1:n + 3]
        c = np.polyfit(tt - t[n], xx, 3)
        u = -x[n] * (t[n + 1] - t[n]) / (x[n + 1] - x[n])
        for _ in range(4):
            u -= np.polyval(c, u) / np.polyval(np.polyder(c), u)
        out.append(t[n] + u)
    return np.array(out)


def _trapz(y, t):
    """Trapezoid integral of y over t (numpy 2 renamed np.trapz)."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2) if not np.iscomplexobj(y) else \
        complex(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def _lines(t, x, fms, points=100001):
    """Peak amplitudes of x's lines at fms: one least-squares fit of a cubic trend and all the tones on a
    uniform grid (a plain projection let the record's slow drift leak into the lines: it read vbn's
    swing 4.8 .. 17 uV over the three tones where this fit reads 12.0 .. 12.1 uV)."""
    tu = np.linspace(t[0], t[-1], points)
    s = (tu - tu.mean()) / (tu[-1] - tu[0])
    cols = [np.ones_like(s), s, s * s, s ** 3]
    for fm in fms:
        cols += [np.cos(2 * np.pi * fm * tu), np.sin(2 * np.pi * fm * tu)]
    c = np.linalg.lstsq(np.array(cols).T, np.interp(tu, t, x), rcond=None)[0]
    return [float(np.hypot(c[4 + 2 * k], c[5 + 2 * k])) for k in range(len(fms))]


def _interp(t, x, tq):
    return np.interp(tq, t, x)


# ---- decks -------------------------------------------------------------------------------------------
def _freq(name, band, points, log, extra=""):
    """{tag: Hz} for vint points [(tag, vint, f_est or None)] (spice.freq_pass, one deck)."""
    specs = [(tag, [("vi", f"{v:.6f}")], f_est, {}) for tag, v, f_est in points]
    circuit = CIRCUIT.format(extra=extra)
    return spice.freq_deck(name, specs, circuit, _params(band, points[0][1])[len(".param "):-1], log=log)


def _tran(name, band, vint, f0, t_stop, extra, vectors, steps, log):
    """One transient at `steps` steps a cycle of f0 at most; writes NAME.txt (time + vectors)."""
    t_max = 1 / (steps * f0)
    body = _params(band, vint) + ".options method=trap reltol=1e-4\n" + CIRCUIT.format(extra=extra) + (
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\noption numdgt=15\n"
        f"tran {t_max:.6g} {t_stop:.6g} 0 {t_max:.6g}\n"
        f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n")
    spice.deck(name, body, title=f"{name}: ring transient, {t_stop * 1e9:.0f} ns", log=log)
    return _read_table(os.path.join(spice.run_dir(), f"{name}.txt"))


NOISE_CIRCUIT = """\
Vddr vddr 0 {{vdd}}        $ ring_core alone
Vddi vddi 0 {{vdd}}        $ the ideal ib source's own supply
Vbn vbn 0 {vbn:.6f}        $ ideal: ring_ctrl's noise is the tail path's
Vsw vsw 0 dc {{vdd/2}} ac 1    $ the .noise analyses' (unused) input source
Iib vddi ib 10u            $ ideal 10 uA leg, as blk_ring
Vssr vssr 0 0              $ ring_core's ground: its current is the four tails' plus the rest
Xring vbn vsw o0p o0n o1p o1n o2p o2n ib vddr vssr ring_core
Vf0p f0p 0 {v0:.6f}
Vs0p f0p o0p 0
Vf0n f0n 0 {v1:.6f}
Vs0n f0n o0n 0
Vf1p o1p 0 {v2:.6f}
Vf1n o1n 0 {v3:.6f}
Vf2p o2p 0 {v4:.6f}
Vf2n o2n 0 {v5:.6f}
H0p h0p 0 Vs0p 1k
H0n h0n 0 Vs0n 1k
Hs hs 0 poly(2) Vs0p Vs0n 0 1k 1k
Vtd td 0 {tail_vd}         $ a lone tail device: the tails' own noise (booked on the tail path)
Vst td tdd 0
XMtc tdd vbn 0 0 {tail}
Ht ht 0 Vst 1k
{vbp_force}"""
VBP_FORCE = """\
Rvbp {node} vbpf 1e12      $ open until altered to 1 Ohm: vbp then held at its own op value (noiseless)
Vvbpf vbpf 0 dc 0
"""
SRC = ("vf0p", "vf0n", "vf1p", "vf1n", "vf2p", "vf2n")


def force(vals):
    return [f"alter {s} dc = {v:.6f}" for s, v in zip(SRC, vals)]


def _noise_deck(name, points, vx, vbn, replica, log):
    """.op and .noise at each bias point; .op at the balanced point (all six at vx) for Gm and R, and
    with vbn at 0 (ring_core's non-tail current); vbp's noise there if replica."""
    d = 2e-3
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    if replica:
        # vbp's noise (the replica stage, amplifier and swing reference) at the balanced point, then vbp
        # held at its op value so that the stage nodes' noise leaves it out (it is the source `replica`)
        ctl += force([vx] * 6) + [
            "op", f"let nz_vbp = v({REPLICA_NODE})", "print nz_vbp",
            f"noise v({REPLICA_NODE}) vsw dec 20 1k 100meg", "setplot noise1",
            f"wrdata {name}_vbp.txt onoise_spectrum", "setplot op1",
            "alter vvbpf dc = $&nz_vbp", "alter rvbp = 1", "destroy all"]
    bal = [vx] * 6
    for tag, vals in (("b", bal), ("gi", [vx, vx, vx, vx, vx + d / 2, vx - d / 2]),
                      ("go", [vx + d / 2, vx - d / 2, vx, vx, vx, vx])):
        ctl += force(vals) + ["op", f"let nz_{tag}_ip = i(vs0p)", f"let nz_{tag}_in = i(vs0n)",
                              f"let nz_{tag}_idd = i(vddr)", f"print nz_{tag}_ip nz_{tag}_in nz_{tag}_idd", "destroy all"]
    # ring_core's current outside the four tails: vbn = 0 (tails off) and the six outputs at vdd (loads off)
    # the tails' transconductance: ring_core's ground current at vbn +- 1 mV (balanced point, vbp held)
    for tag, dv in (("up", 1e-3), ("dn", -1e-3)):
        ctl += [f"alter vbn dc = {vbn + dv:.6f}", "op", f"let nz_{tag}_iss = i(vssr)", f"print nz_{tag}_iss", "destroy all"]
    ctl += [f"alter vbn dc = {vbn:.6f}", "op", "let nz_b_iss = i(vssr)", "print nz_b_iss", "destroy all"]
    # ring_core's current outside the four tails: vbn = 0 (tails off) and the six outputs at vdd (loads off)
    ctl += force([spice.vdd()] * 6) + ["alter vbn dc = 0", "op", "let nz_off_idd = i(vddr)",
                                        "let nz_off_iss = i(vssr)", "print nz_off_idd nz_off_iss",
                                        "destroy all", f"alter vbn dc = {vbn:.6f}"]
    ctl += [f"noise v(ht) vsw dec 20 1k 100meg", f"setplot noise1", f"wrdata {name}_tail.txt onoise_spectrum", "destroy all"]
    for k, vals in enumerate(points):
        ctl += force(vals)
        for out, tag in (("v(h0p)", "p"), ("v(h0p,h0n)", "d"), ("v(hs)", "s")):
            ctl += [f"noise {out} vsw dec 20 1k 100meg", "setplot noise1", f"wrdata {name}_{k}{tag}.txt onoise_spectrum", "destroy all"]
    body = NOISE_CIRCUIT.format(vbn=vbn, v0=vx, v1=vx, v2=vx, v3=vx, v4=vx, v5=vx, tail=TAIL_DEVICE,
                                tail_vd=TAIL_VD, vbp_force=VBP_FORCE.format(node=REPLICA_NODE) if replica else "") + ".control\n" + "\n".join(ctl) + "\n.endc\n"
    text = spice.deck(name, body, title=f"{name}: stage 0's node noise at {len(points)} bias points", log=log)
    names = [f"nz_{t}_{q}" for t in ("b", "gi", "go") for q in ("ip", "in", "idd")] + [
        "nz_off_idd", "nz_off_iss", "nz_up_iss", "nz_dn_iss", "nz_b_iss"]
    vals = spice.values(text, names + (["nz_vbp"] if replica else []))
    run = spice.run_dir()

    def spec(tag):
        f, v = _read_table(os.path.join(run, f"{name}_{tag}.txt"))[:2]
        if len(f) < 100 or abs(f[0] / 1e3 - 1) > 1e-3 or abs(f[-1] / 1e8 - 1) > 1e-3:
            raise spice.SpiceError(f"{name}_{tag}.txt: not the 1 kHz .. 100 MHz grid")
        return np.interp(np.log(FREQS), np.log(f), v ** 2 / 1e6)     # A^2/Hz (CCVS 1 kOhm)
    sp = np.array([spec(f"{k}p") for k in range(len(points))])
    sd = np.array([spec(f"{k}d") for k in range(len(points))])
    ss = np.array([spec(f"{k}s") for k in range(len(points))])
    out = {"vals": vals, "sp": sp, "sd": sd, "ss": ss, "tail": spec("tail")}
    if replica:
        f, v = _read_table(os.path.join(run, f"{name}_vbp.txt"))[:2]
        out["vbp"] = np.interp(np.log(FREQS), np.log(f), v ** 2)           # V^2/Hz
    return out


# ---- the call ------------------------------------------------------------------------------------------
def measure(band, vint, log=None):
    """The free-running ring's own phase noise at (band, vint moved onto 800 MHz): see the module's
    docstring. Raises spice.SpiceError or ValueError on any failure."""
    import sideband                     # benches/sideband.py (h11): read(t, x, fm, f0=None)
    t0 = time.time()
    band = int(band)
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not 0..15")
    vdd = spice.vdd()
    # the replica source needs vbp by name inside ring_core: a netlist without it fails here (a source
    # left out would lower rj silently; other cells have nets of that name too, so only ring_core's body counts)
    body = re.search(r"^\.subckt\s+ring_core\b(.*?)^\.ends", open(spice.netlist()).read(),
                     re.I | re.M | re.S)
    node = REPLICA_NODE.split(".", 1)[1]
    if body is None or not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", body.group(1)):
        raise spice.SpiceError(f"ring_core in the netlist has no node {node}: the replica source can't be measured")
    replica = True

    # 1. frequency at vint, then secant onto F_TARGET inside VINT_RANGE
    lo, hi = VINT_RANGE
    v0 = min(max(float(vint), lo), hi)
    v1 = v0 + VINT_PROBE_STEP if v0 + VINT_PROBE_STEP <= hi else v0 - VINT_PROBE_STEP
    # the caller's vint is its calibration's 800 MHz point: one pass with F_TARGET as the estimate
    # (spice.freq_pass: step and stop time for a frequency within spice.MARGIN of it), the probe
    # settings (6 ps steps to 53 ns, about 4x its time) only where that pass fails; the secant's
    # second point only where the first misses F_TOL
    try:
        fa = _freq("ringnoise_f0", band, [("a", v0, F_TARGET)], log)["a"]
    except spice.SpiceError as e:
        _log(log, f"the pass at vint {v0:.4f} V with 800 MHz as its estimate failed ({e}): probe settings")
        fa = _freq("ringnoise_f0p", band, [("a", v0, None)], log)["a"]
    pts = [(v0, fa)]
    if abs(fa / F_TARGET - 1) > F_TOL:
        pts.append((v1, _freq("ringnoise_f0b", band, [("b", v1, None)], log)["b"]))
    in_reach = 1
    passes = 0
    while abs(pts[0][1] / F_TARGET - 1) > F_TOL and passes < SECANT_PASSES:
        (va, fa), (vb, fb) = pts[0], pts[1]
        if fa == fb:
            raise spice.SpiceError(f"f does not follow vint ({fa / 1e6:.1f} MHz at {va:.3f} and {vb:.3f} V)")
        vn = va + (F_TARGET - fa) * (vb - va) / (fb - fa)
        vc = min(max(vn, lo), hi)
        if vc != vn and any(abs(v - vc) < 1e-6 for v, _ in pts):
            in_reach = 0
            break
        passes += 1
        f_pred = fa + (vc - va) * (fb - fa) / (vb - va)
        fn = _freq(f"ringnoise_f{passes}", band, [("a", vc, f_pred)], log)["a"]
        pts = [(vc, fn)] + pts[:1]
    v_op, f_pass = pts[0]
    if abs(f_pass / F_TARGET - 1) > F_TOL:
        in_reach = 0
        _log(log, f"800 MHz is out of reach in band {band} within vint {lo}..{hi} V: running at "
                  f"vint {v_op:.4f} V, {f_pass / 1e6:.1f} MHz")
    _log(log, f"band {band}: vint {vint:.4f} -> {v_op:.4f} V, {f_pass / 1e6:.2f} MHz ({passes} secant passes)")

    # 2. the transients: base (unkicked), kicked, drain and tail injections at two amplitudes
    T = 1 / f_pass
    t_kick0 = T_SETTLE + 4 * T
    kicks = [t_kick0 + (j * M_CYCLES + j / J_KICKS) * T for j in range(J_KICKS)]
    t_isf = kicks[-1] + (M_CYCLES + 1) * T
    i_kick = Q_KICK / (KICK_W + 2e-12)

    def kick_src(i):
        pwl = ["0 0"]
        for tk in kicks:
            a = tk - KICK_W / 2 - 1e-12
            pwl += [f"{a:.6e} 0", f"{a + 2e-12:.6e} {i:.6e}", f"{a + 2e-12 + KICK_W:.6e} {i:.6e}",
                    f"{a + 4e-12 + KICK_W:.6e} 0"]
        return "Iisf vss o0p PWL(" + " ".join(pwl) + ")   $ charge kicks into o0p\n"
    outs = ["v(o0p)", "v(o0n)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)"]
    base_vecs = outs + ["i(vddr)", "i(vddc)", "v(vbn)"]
    t_inj = INJ_SETTLE + INJ_RECORD

    def tones(node_from, node_to, amp):
        return "".join(f"Iinj{k} {node_from} {node_to} SIN(0 {amp:.4e} {fm:.6g} 0 0 0)\n"
                       for k, fm in enumerate(INJ_FM))
    # the base run carries the kicks' source at 0 A: its corners are the kicked run's breakpoints, so the
    # two runs take the same time steps and their crossings differ by the kicks alone
    jobs = {"base": ("ringnoise_base", t_isf, kick_src(0.0), base_vecs, STEPS_ISF),
            "kick": ("ringnoise_kick", t_isf, kick_src(i_kick), ["v(o0p)", "v(o0n)"], STEPS_ISF)}
    for tag, amp in (("d1", DRAIN_AMP), ("d2", 2 * DRAIN_AMP)):
        jobs[tag] = (f"ringnoise_{tag}", t_inj, tones("vss", "o0p", amp), ["v(o2p)", "v(o2n)"], STEPS_INJ)
    for tag, amp in (("t1", TAIL_AMP), ("t2", 2 * TAIL_AMP)):
        jobs[tag] = (f"ringnoise_{tag}", t_inj, tones("vss", "vbn", amp), ["v(o2p)", "v(o2n)", "i(vddr)", "v(vbn)"],
                     STEPS_INJ)
    vbp_extra = f"Ivbp vss {REPLICA_NODE} {{ivbp}}   $ DC into vbp (df/dvbp)\n"
    res = {}
    fut = {}
    with concurrent.futures.ThreadPoolExecutor(POOL) as pool:
        try:
            fut.update({tag: pool.submit(_tran, name, band, v_op, f_pass, stop, extra, vecs, steps, log)
                        for tag, (name, stop, extra, vecs, steps) in jobs.items()})
            if replica:
                fut["vbp"] = pool.submit(_vbp_gain, band, v_op, f_pass, vbp_extra, log)
            base = fut["base"].result()
            # bias points from the base run
            tb = base[0]
            vd0 = base[1] - base[2]
            zc = _rising(tb, vd0)
            zc = zc[zc > T_SETTLE]
            if len(zc) < 20:
                raise spice.SpiceError(f"ringnoise_base: {len(zc)} cycles after settling")
            f0 = (len(zc) - 1) / (zc[-1] - zc[0])
            tc = zc[-3]
            tp = zc[-2] - zc[-3]
            phases = 2 * np.pi * np.arange(K_POINTS) / K_POINTS
            points = [[float(_interp(tb, base[1 + i], tc + ph / (2 * np.pi) * tp)) for i in range(6)] for ph in phases]
            vx = float(np.mean([_interp(tb, base[1], z) for z in zc[-10:]] + [_interp(tb, base[2], z) for z in zc[-10:]]))
            w = (tb >= zc[-11]) & (tb <= zc[-1])
            tw = tb[w]
            ph0 = np.exp(-2j * np.pi * f0 * tw)
            amp = 2 * abs(_trapz(vd0[w] * ph0, tw) / (tw[-1] - tw[0]))
            vbn = float(_trapz(base[9][w], tw) / (tw[-1] - tw[0]))
            i_ring = -float(_trapz(base[7][w], tw) / (tw[-1] - tw[0]))
            i_ctrl = -float(_trapz(base[8][w], tw) / (tw[-1] - tw[0]))
            fut["noise"] = pool.submit(_noise_deck, "ringnoise_noise", points, vx, vbn, replica, log)
            for tag, fu in fut.items():
                res[tag] = fu.result()
        except BaseException:
            for fu in fut.values():      # a failure: queued runs are not started
                fu.cancel()
            raise
    res["base"] = base

    # 3. additive: noise-shaping function
    nz = res["noise"]
    vals = nz["vals"]
    gm = abs((vals["nz_gi_ip"] - vals["nz_gi_in"]) - (vals["nz_b_ip"] - vals["nz_b_in"])) / 2e-3
    g_out = abs((vals["nz_go_ip"] - vals["nz_go_in"]) - (vals["nz_b_ip"] - vals["nz_b_in"])) / 2e-3
    r_load = 1 / g_out
    white = (FREQS >= WHITE_BAND[0]) & (FREQS <= WHITE_BAND[1])
    sd_mean = nz["sd"].mean(axis=0)
    sd_white = float(sd_mean[white].mean())
    w0 = 2 * np.pi * f0
    dw = 2 * np.pi * FREQS
    # ring_thermal: (w0/(3 dw))^2 on the node noise through the measured load, R i (Barkhausen gain 2)
    l_thermal = 2 * (w0 / (3 * dw)) ** 2 * r_load ** 2 * sd_white / (amp ** 2 / 2)
    # the same with the input-referred x = i/Gm at the measured small-signal Gm (gain Gm R = stage_a0)
    l_nsf_gm = 2 * (4 / 9) * (w0 / dw) ** 2 * sd_white / gm ** 2 / (amp ** 2 / 2)

    # 4. ISF from the kicks
    kick = res["kick"]
    zk = _rising(kick[0], kick[1] - kick[2])
    zb = _rising(tb, vd0)
    zb = zb[zb > T_SETTLE]
    zk = zk[zk > T_SETTLE]
    n = min(len(zb), len(zk))
    if n < len(zb) - 2 or np.max(np.abs(zk[:n] - zb[:n])) > 0.25 * T:
        raise spice.SpiceError("ringnoise_kick: its crossings do not pair with the base run's")
    shift = zk[:n] - zb[:n]
    gam, xs = [], []
    before = None
    for j, tk in enumerate(kicks):
        first = int(np.searchsorted(zb[:n], tk))      # first crossing after the kick
        if before is None:                            # before the first kick the two runs agree
            before = float(np.mean(shift[max(first - 3, 0):first]))
        lo_, hi_ = first + READ_CYCLES[0], first + READ_CYCLES[1] + 1
        if hi_ > n:
            raise spice.SpiceError("ringnoise_kick: too few cycles after the last kick")
        after = float(np.mean(shift[lo_:hi_]))        # settled phase after kick j (before kick j + 1)
        dphi = -2 * np.pi * (after - before) / T      # a later crossing is a phase lag
        before = after
        gam.append(dphi / Q_KICK)
        xs.append(2 * np.pi * ((tk - zb[first - 1]) / (zb[first] - zb[first - 1])))
    xs, gam = np.array(xs), np.array(gam)
    # Fourier series of gamma(x) to the 4th harmonic (least squares over the kicks' phases)
    cols = lambda x: np.column_stack([np.ones_like(x)] + [f(h * x) for h in range(1, 5) for f in (np.cos, np.sin)])
    coef = np.linalg.lstsq(cols(xs), gam, rcond=None)[0]
    fit_rms = float(np.sqrt(np.mean((cols(xs) @ coef - gam) ** 2)))
    g_dc = float(coef[0])
    g_rms = float(np.sqrt(coef[0] ** 2 + 0.5 * np.sum(coef[1:] ** 2)))
    gp = cols(phases) @ coef
    gn = cols(phases + np.pi) @ coef
    sp_w = nz["sp"][:, white].mean(axis=1)
    sd_w = nz["sd"][:, white].mean(axis=1)
    ss_w = nz["ss"][:, white].mean(axis=1)
    sn_w = (sd_w + ss_w) / 2 - sp_w
    cpn_w = (ss_w - sd_w) / 4
    cyclo = float(np.mean(gp ** 2 * sp_w + gn ** 2 * sn_w + 2 * gp * gn * cpn_w))
    l_isf = 3 * cyclo / (2 * dw ** 2)
    l_isf_stat = 3 * g_rms ** 2 * sd_white / (2 * dw ** 2)

    # 5. multiplicative: drain and tail injections
    readings = {}
    for tag in ("d1", "d2", "t1", "t2"):
        rec = res[tag]
        keep = rec[0] >= INJ_SETTLE
        t_r, x_r = rec[0][keep], (rec[1] - rec[2])[keep]
        readings[tag] = [sideband.read(t_r, x_r, fm, f0=f0) for fm in INJ_FM]
    lin = {}
    for site, amp_a in (("d", DRAIN_AMP), ("t", TAIL_AMP)):
        worst = 0.0
        for k, fm in enumerate(INJ_FM):
            b1, b2 = readings[site + "1"][k]["pm_index"], readings[site + "2"][k]["pm_index"]
            worst = max(worst, abs(b2 / b1 / 2 - 1))
        lin[site] = worst
        if worst > LIN_TOL:
            raise spice.SpiceError(f"injection at {'o0p' if site == 'd' else 'vbn'}: beta(2A)/beta(A) is "
                                   f"{worst * 100:.1f} % off 2 (limit {LIN_TOL * 100:.0f} %): not linear")
    g_inj = [readings["d2"][k]["pm_index"] * 2 * np.pi * fm / (2 * DRAIN_AMP) for k, fm in enumerate(INJ_FM)]
    # tail: the supply's current at fm over whole periods (INJ_WHOLE) of the record
    rec = res["t2"]
    keep = (rec[0] >= INJ_SETTLE) & (rec[0] <= INJ_SETTLE + INJ_WHOLE)
    tt, it = rec[0][keep], -rec[3][keep]
    i_off = -vals["nz_off_idd"]
    i_tails = i_ring - i_off
    if not i_tails > 0:
        raise spice.SpiceError(f"tail current {i_tails:g} A (supply {i_ring:g}, vbn = 0: {i_off:g})")
    # dI/I of the tails: ring_core's supply current at fm over I_tails (k_tail); cross-check: vbn's swing
    # at fm times the tails' gm/I at the balanced point (.op, vbn +- 1 mV, ring_core's ground current;
    # I less its value with the tails and loads off)
    g_tails = (vals["nz_up_iss"] - vals["nz_dn_iss"]) / 2e-3
    i_tails_op = vals["nz_b_iss"] - vals["nz_off_iss"]
    if not (g_tails > 0 and i_tails_op > 0):
        raise spice.SpiceError(f"tails: gm {g_tails:g} S, I {i_tails_op:g} A at the balanced point")
    i_fm = _lines(tt, it, INJ_FM)
    v_fm = _lines(tt, rec[4][keep], INJ_FM)
    k_tail, di_rel, di_vbn = [], [], []
    for k, fm in enumerate(INJ_FM):
        rel = i_fm[k] / i_tails
        di_rel.append(rel)
        di_vbn.append(v_fm[k] * g_tails / i_tails_op)
        k_tail.append((fm, readings["t2"][k]["pm_index"] * fm / rel))

    # low-frequency (flicker) part of the stage nodes' sum current, less the tails' own noise
    ss_mean = nz["ss"].mean(axis=0)
    ss_white = float(ss_mean[white].mean())
    tail_lf = np.clip(nz["tail"] - float(nz["tail"][white].mean()), 0, None)
    s_flk = np.clip(ss_mean - ss_white - tail_lf, 0, None)
    g_lf = g_inj[0]
    l_lowfreq = 3 * g_lf ** 2 * s_flk / (2 * dw ** 2)

    sources = {"ring_thermal": l_thermal, "ring_lowfreq": l_lowfreq}
    figures = {}
    if replica:
        kvbp, vbp_pair = res["vbp"]
        l_rep = kvbp ** 2 * nz["vbp"] / (2 * FREQS ** 2)
        sources["replica"] = l_rep
        figures["kvbp_mhz_v"] = kvbp / 1e6

    def db(x):
        return 10 * math.log10(x) if x > 0 else -400.0
    sources_db = {k: [db(float(v)) for v in arr] for k, arr in sources.items()}
    at = lambda arr, fq: float(np.interp(math.log(fq), np.log(FREQS), arr))
    for k, arr in sources.items():
        figures[f"{k}_l1m_dbc"] = db(at(arr, 1e6))
        figures[f"{k}_l5m_dbc"] = db(at(arr, 5e6))
    figures.update({
        "isf_l1m_dbc": db(at(l_isf, 1e6)),
        "isf_stat_l1m_dbc": db(at(l_isf_stat, 1e6)),
        "isf_vs_nsf_db": db(at(l_isf, 1e6)) - db(at(l_thermal, 1e6)),
        "nsf_gm_l1m_dbc": db(at(l_nsf_gm, 1e6)),
        "inj_vs_isf_db": 20 * math.log10(abs(g_inj[0]) / abs(g_dc)) if g_dc != 0 else float("inf"),
        "isf_gamma_dc_rad_per_fc": g_dc * 1e-15, "isf_gamma_rms_rad_per_fc": g_rms * 1e-15,
        "isf_fit_rms_rad_per_fc": fit_rms * 1e-15, "isf_kicks": J_KICKS, "isf_kick_fc": Q_KICK * 1e15,
        "stage_gm_ms": gm * 1e3, "stage_r_kohm": r_load / 1e3, "stage_a0": gm * r_load,
        "amp_diff_v": amp, "sd_white_a2hz": sd_white, "f_pass_mhz": f_pass / 1e6,
        "lin_drain_pct": lin["d"] * 100, "lin_tail_pct": lin["t"] * 100,
        "i_tails_ma": i_tails * 1e3, "i_tails_op_ma": i_tails_op * 1e3, "tails_gm_over_i": g_tails / i_tails_op, "vint_in_reach": in_reach,
        # the 1/f^2 and 1/f^3 parts scaled to 800 MHz as for the same ring (L ~ f0^2), for an f0 off target only
        "to_800mhz_db": 20 * math.log10(F_TARGET / f0),
        "sb_margin_min_db": min(max(r["upper_dbc"], r["lower_dbc"]) - r["floor_dbc"]
                                for rs in readings.values() for r in rs),
        "sb_drift_max_hz": max(abs(r["drift_hz"]) for rs in readings.values() for r in rs)})
    for k, fm in enumerate(INJ_FM):
        m = int(round(fm / 1e6))
        figures[f"drain_gamma_dc_rad_per_fc_{m}m"] = g_inj[k] * 1e-15
        figures[f"k_tail_ghz_{m}m"] = k_tail[k][1] / 1e9
        figures[f"tail_di_rel_{m}m"] = di_rel[k]
        figures[f"tail_di_rel_vbn_{m}m"] = di_vbn[k]
        figures[f"k_tail_vbn_ghz_{m}m"] = readings["t2"][k]["pm_index"] * fm / di_vbn[k] / 1e9
        figures[f"tail_df_khz_{m}m"] = readings["t2"][k]["pm_index"] * fm / 1e3
        for tag in ("d1", "d2", "t1", "t2"):
            r = readings[tag][k]
            figures[f"sb_{tag}_{m}m_dbc"] = max(r["upper_dbc"], r["lower_dbc"])
    figures["wall_s"] = time.time() - t0
    return {"f0_hz": f0, "vint_v": v_op, "vint_adjust_mv": (v_op - float(vint)) * 1e3,
            "p_ring_w": (i_ring + i_ctrl) * vdd, "freqs_hz": [float(x) for x in FREQS],
            "sources": sources_db, "k_tail": k_tail, "figures": figures}


def _vbp_gain(band, vint, f_est, extra, log):
    """df/dvbp: two frequency passes with +-VBP_DC into vbp, each with vbp's mean over its window."""
    specs = []
    lines = []
    for tag, i in (("p", VBP_DC), ("n", -VBP_DC)):
        text, tmax = spice.freq_pass(tag, [("ivbp", f"{i:.3e}")], f_est)
        specs.append((tag, tmax))
        t_stop = spice.T_MEAS + (spice.N_PER + 1) * spice.MARGIN / f_est
        lines.append(text.replace("destroy all", f"meas tran vbp_{tag} avg v({REPLICA_NODE}) from={spice.T_MEAS:g} "
                                                 f"to={t_stop:.4g}\nprint vbp_{tag}\ndestroy all"))
    body = _params(band, vint)[:-1] + " ivbp=0\n" + CIRCUIT.format(extra=extra) + (
        ".control\nset num_threads=1\noption numdgt=10\n" + "\n".join(lines) + "\n.endc\n")
    text = spice.deck("ringnoise_vbp", body, title="ringnoise_vbp: df/dvbp", log=log)
    found = spice.freq_points(text, dict(specs))
    v = spice.values(text, ["vbp_p", "vbp_n"])
    dv = v["vbp_p"] - v["vbp_n"]
    if abs(dv) < 1e-5:
        raise spice.SpiceError(f"ringnoise_vbp: vbp moved {dv * 1e3:.3f} mV: no gain to read")
    return (found[("p", "f")] - found[("n", "f")]) / dv, None
