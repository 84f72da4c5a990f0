#!/usr/bin/env python3
"""jitter: the PLL's random jitter at 800 MHz, an estimate (signoff bench `jitter`, DR-10).

Run by signoff once a corner from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST (every
cell: the extracted ring_core once the layout is in the configuration, else its schematic),
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER set. Figures go to stdout as
`name = number`; any failed simulation or missing figure exits non-zero. The result is an estimate
from small-signal noise, linear conversions and the model's linear loop, not a measured jitter.

1. Operating point: the committed fit model/fits/CORNER.json, calibrated at N = 16 as the loop
   bench does (benches/model.py fit_and_calibrate): band, trim code, vint, the oscillator's gains.
2. The ring's own noise: benches/ringnoise.py measure(band, vint) (free-running L(f) by source, the
   tail sensitivity k_tail, the ring's f0, vint moved to 800 MHz, its power).
3. Tail path (DR-10: bias leg, band bank, V-to-I, vr and its rppd, tail devices): .noise of bias and
   ring_ctrl driving copies of ring_core's tail devices (read from the netlist) at the ring's vint;
   one tail's relative current noise S_I/I^2, times k_tail^2/f^2: L_tail = k^2 S_I/I^2 / (2 f^2).
4. Pumps: cp_int's and cp_prop's output-current noise by .noise with the switches on (up = dn = 1)
   and off; the on - off difference is the pumps' own, present only while they conduct, the
   fraction d = t_reset/T_ref of the period (the PFD's aligned pulse, measured in step 5's deck);
   what is there with the switches off (the filter's Rp, the dummy amplifiers) is always there.
   A gated noise of PSD S(f) has PSD d^2 S(f) at offsets below fref plus the folded white part
   (d - d^2) S_white (S_white: the PSD at 100 MHz, above flicker). A pump current i over a period is
   the charge of a timing error e = i T / I (I the pump's charge per second of phase near lock at the
   trim code, the fit's DC current times gi_ratio or gp_ratio: RV-14),
   so S_e = S_i T^2 / I^2, taken to the output by that pump's own path: H_int/(1 + H) for cp_int,
   H_prop/(1 + H) for cp_prop (H = H_int + H_prop, the model's open loop). cp_prop's current is the
   half difference of its two sides' short-circuit currents (the model's charge q on each side).
5. PFD and divider: edge jitter per reference comparison, as white timing noise at the reference
   rate (one-sided PSD 2 sigma^2 / fref), through the closed loop T = H/(1 + H). Method:
   - d2s's front (two pairs and the first self-biased inverters, where the ring's slow sine becomes
     an edge): .noise at the balanced operating point, the integrated noise of v(a1) - v(b1)
     divided by the gain from the differential input at f0 (AC), over the input's slope at its
     crossing, 2 pi f0 A with A = 0.2 V (the smallest differential amplitude d2s is sized for:
     0.2 V peak to peak each side, benches/div_sweep.py; the ring gives more, so this is
     conservative);
   - every later switching node of the feedback path (d2s chain B, presc45 to clk4, divctl's fq
     and fb, the PFD's dn path) and of the reference side inside the PFD (its up path): kT/C
     sampled at the edge, sigma_t^2 = F kT / (C slope^2), C from the node's AC admittance at the
     operating point (Im(Y)/w at 100 MHz), slope from a transient (d2s driven by that sine at f0,
     N = 16, the PFD's dn from the divider's fb; a second PFD with ref = fb for its up path and its
     reset pulse), at the node's vdd/2 crossings (median). F = 4: an assumed excess over kT/C for
     the driving devices' channel noise during the edge (an order-of-magnitude figure).
6. Reference: an ASSUMED crystal at 50 MHz (architecture.md): L = -150 dBc/Hz floor plus a 1/f^3
   part that gives -130 dBc/Hz at 1 kHz; times N^2 and |T|^2.
7. The loop: the model's sampled loop (model/zloop.py open_loop_z, the control port in) evaluated
   on the unit circle, z = exp(j 2 pi f / fref), up to fref/2 (the whole integration band); above
   fref/2 (the plot only) its continuous-time equivalent open_loop_ct. The ring's and tail path's
   noise is high-passed by 1/(1 + H), the rest as above. Correlations between sources (vr feeds
   the pumps and ring_ctrl) are neglected.
8. rj = sqrt(2 * integral of L(f) df) / (2 pi f0), 10 kHz to 25 MHz, f0 = N fref = 800 MHz.
   Prints rj_ps and each source's rj_*_ps, l_1mhz_dbc, l_5mhz_dbc (closed loop), ring_l_1mhz_dbc
   (free-running ring with its tail path, DR-10's -96 dBc/Hz budget at slow), fom_db, ringnoise's
   figures (as ring_*), wall and CPU minutes. Writes phase_noise.csv in SIGNOFF_DIR (offset grid,
   each source free-running and closed-loop, dBc/Hz) for tools/plot_phase_noise.py.

CPU (issue 18, part 2): 18.4 CPU-minutes at slow and 18.1 at typ by hand at 356ba5f, nearly all of it
ringnoise's six ring transients; 5.9 and 6.3 after the cut, by hand at 4c29518 with the machine at a
load of 12 to 15 on 8 cores (benches/ringnoise.py's docstring says what was cut there). Here step
5's transient runs 32 ns instead of 50 (fb's first pulse and the PFDs' first reset; the slopes'
medians move the PFD and divider part 0.7 % at slow, 0.002 ps). The figures before and after at slow
and typ: the runs build/byhand/jitter_{slow,typ}_{before,after} (2026-12-24): rj 60.815 -> 60.822 ps
at slow, FoM -126.030 -> -126.028 dB at typ, each source within 0.07 ps.
"""
import copy
import importlib.util
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import runtime  # noqa: E402  benches/runtime.py
import spice  # noqa: E402
from model import params as mparams, zloop  # noqa: E402

N = 16
F_LO, F_HI = 1e4, 25e6           # integration band (specification)
GRID = [10 ** (3 + k / 20) for k in range(101)]   # 1 kHz .. 100 MHz, 20 a decade (ringnoise's grid)
K_B = 1.380649e-23
F_EXCESS = 4.0                   # step 5: assumed excess over kT/C at a switching node
D2S_AMP = 0.2                    # step 5: differential input amplitude (V) for d2s's slope
XTAL_FLOOR, XTAL_1K = -150.0, -130.0     # step 6: assumed crystal, dBc/Hz
VDRAIN = 0.50                    # step 3: the tails' drain voltage (stage 0's tail node, slow, blk_ctrl_noise)
NOISE_GRID = "dec 20 1k 100meg"  # .noise grid: the points of GRID


def log(msg):
    print(f"jitter: {msg}", file=sys.stderr, flush=True)


def out(name, value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


# ---- netlist reading ----------------------------------------------------------------------------
def netlist_text(path):
    """The netlist with its .include files in place and continuation lines joined."""
    lines = []
    for line in open(path):
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m[1].strip("'\"")
            lines.append(netlist_text(inc if os.path.isabs(inc) else os.path.join(os.path.dirname(path), inc)))
        else:
            lines.append(line.rstrip("\n"))
    return re.sub(r"\n\+", " ", "\n".join(lines))


def subckts(text):
    """{name: (ports, body lines)} of the netlist's subcircuits."""
    found = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        ports = [w for w in m[2].split() if "=" not in w and w.lower() != "params:"]
        found[m[1].lower()] = ([p.lower() for p in ports], m[3].split("\n"))
    return found


def tail_devices(text):
    """ring_core's tail devices: the nmos instances whose gate is ring_core's port vbn, one level of
    subcircuits followed (the schematic's ring_stage; an extracted ring_core is flat, each finger a
    device, drain and source in either order). Returns a list of (instance path, model and
    parameter text, tail node), one entry per device; the tail node is the terminal that is not on
    the bulk's net, so the fingers of one tail share it."""
    subs = subckts(text)
    if "ring_core" not in subs:
        raise spice.SpiceError("the netlist has no ring_core")

    def devices(name, gate_net, prefix, depth):
        found = []
        for line in subs[name][1]:
            words = line.split("$")[0].split(";")[0].split()
            if not words or words[0][0].lower() != "x":
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1].lower()
            if "nmos" in model and len(nodes) >= 5 and nodes[1].lower() == gate_net:
                d, s, b = nodes[0].lower(), nodes[2].lower(), nodes[3].lower()
                found.append((prefix + words[0], " ".join([nodes[-1]] + [w for w in words[1:] if "=" in w]),
                              prefix + (s if d == b else d)))
            elif model in subs and depth == 0:
                ports = subs[model][0]
                for port, net in zip(ports, nodes[:-1]):
                    if net.lower() == gate_net:
                        found += devices(model, port, prefix + words[0] + ".", 1)
        return found
    found = devices("ring_core", "vbn", "", 0)
    if not found:
        raise spice.SpiceError("no nmos on vbn found in ring_core")
    return found


# ---- decks ---------------------------------------------------------------------------------------
# the bias cell, en at vdd. The nodeset is a first guess for its operating point (vbn 0.36 to 0.51 V
# over the corners and crossings of benches/bias_start.py, the kick off): with vbn and stk started
# at 0, the edges deck's forced op fails at slow (gmin and source stepping both)
BIAS = ("Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias\n"
        ".nodeset v(xbias.vbn)=0.45 v(xbias.stk)=0\n")
SUPPLY = "Vdd vdd 0 {vdd}\nVss vss 0 0\n"


def read_spectrum(path):
    """(freq, value) arrays of a wrdata file of one real vector over the noise grid."""
    rows = [[float(w) for w in line.split()[:2]] for line in open(path) if line.strip() and
            not line.strip()[0].isalpha()]
    a = np.array(rows)
    if len(a) < 50:
        raise spice.SpiceError(f"{path}: {len(a)} points")
    return a[:, 0], a[:, 1]


def on_grid(freq, val):
    """val (positive, a PSD) moved onto GRID by log-log interpolation."""
    return np.exp(np.interp(np.log(GRID), np.log(freq), np.log(np.maximum(val, 1e-300))))


def tail_noise(vint, band, run):
    """Step 3: (relative PSD of one tail's current on GRID, the tail's current A, devices)."""
    tails = tail_devices(netlist_text(spice.netlist()))
    lines = []
    first = tails[0][2]
    for k, (name, spec, node) in enumerate(tails):
        # the devices of one tail (the first tail node's fingers) through the meter; the other
        # tails on the common drain source
        drain = "tm" if node == first else "tdh"
        lines.append(f"XT{k} {drain} vbn vss vss {spec}   $ copy of ring_core {name} (tail node {node})")
    body = (SUPPLY + BIAS +
            "Xctl vint vmid vcm vcm band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl\n"
            "Cvcm vcm vss 2p                 $ as spice.ring_bench; vpp = vpn = vcm (the filter's Rp noise is the pumps' step)\n"
            f"Vint vint 0 dc {vint:.6f} ac 1  $ cp_int holds vint: its noise is step 4's\n" +
            "".join(f"Vb{i} band{i} 0 {'{vdd}' if (band >> i) & 1 else 0}\n" for i in range(4)) +
            "Vfast fast 0 0\n" + "\n".join(lines) + "\n"
            f"Vtd tdh 0 {VDRAIN}\nVmt tdh tm 0\nHmt hout 0 Vmt 1k\n"
            ".control\nset num_threads=1\n"
            f"noise v(hout) Vint {NOISE_GRID}\nsetplot noise1\n"
            f"wrdata {run}/tail_noise.txt onoise_spectrum\n"
            "op\nlet itail = i(Vmt)\nprint itail\n.endc\n")
    text = spice.deck("jitter_tail", body, "jitter: ring_ctrl's noise in one ring tail", log=log)
    itail = abs(spice.values(text, ["itail"])["itail"])
    f, s = read_spectrum(os.path.join(run, "tail_noise.txt"))
    return on_grid(f, (s / 1e3) ** 2) / itail ** 2, itail, tails


def pump_noise(name, vint, code, run):
    """Step 4: (S_on, S_off) of pump `name` in A^2/Hz on GRID (cp_int into vint; cp_prop as half the
    difference of vpp's and vpn's short-circuit currents)."""
    trim = "".join(f"Vt{i} t{i} 0 {'{vdd}' if (code >> i) & 1 else 0}\n" for i in range(5))
    steer = ("Vup up 0 {on*vdd}\nVupb upb 0 {(1-on)*vdd}\nVdn dn 0 {on*vdd}\nVdnb dnb 0 {(1-on)*vdd}\n"
             "Vx xin 0 dc 0 ac 1\nRx xin 0 1k          $ .noise's nominal input (the output noise is used)\n")
    decks = {
        "cp_int": ("Xcpi up upb dn dnb vr t4 t3 t2 t1 t0 0 0 0 vlo vmid vhi vintp ib0 vdd vss cp_int\n"
                   f"Vmi vintp vintq 0\nVvint vintq 0 {vint:.6f}   $ vint held at lock: C_int shorted, the meter takes the current\n"
                   "Hmi hout 0 Vmi 1k\n", "v(hout)", 1e3),
        "cp_prop": ("Xcpp up upb dn dnb vr t4 t3 t2 t1 t0 0 vcm vppx vpnx ib1 vdd vss cp_prop\n"
                    "Vmp vppx vcm 0\nVmn vpnx vcm 0    $ each side held at vcm: Rp || Cp shorted\n"
                    "Hmp hp 0 Vmp 1k\nHmn hn 0 Vmn 1k\n", "v(hp,hn)", 2e3),
    }

    circuit, outp, gain = decks[name]
    body = (".param on=1\n" + SUPPLY + BIAS + trim + steer + circuit + ".control\nset num_threads=1\n" +
            f"noise {outp} Vx {NOISE_GRID}\nsetplot noise1\nwrdata {run}/{name}_on.txt onoise_spectrum\n"
            "alterparam on=0\nreset\n"
            f"noise {outp} Vx {NOISE_GRID}\nsetplot noise3\nwrdata {run}/{name}_off.txt onoise_spectrum\n.endc\n")
    spice.deck(f"jitter_{name}", body, f"jitter: {name}'s output-current noise, switches on and off", log=log)
    res = []
    for state in ("on", "off"):
        f, s = read_spectrum(os.path.join(run, f"{name}_{state}.txt"))
        res.append(on_grid(f, (s / gain) ** 2))
    return res


# step 5's switching nodes: (deck node, label) for the kT/C part, feedback path and reference side
FB_NODES = ["xd2s.b2", "xd2s.b3", "xd2s.b4", "clkdiv",            # d2s chain B after the front
            "xpre.y1", "xpre.a", "xpre.an", "clk4",               # presc45: FF1 to clk4
            "xdiv.fq", "fb",                                      # divctl: fb's flop and inverter
            "xpfd.yd", "xpfd.d1", "xpfd.db2", "dn"]               # the PFD's dn path
REF_NODES = ["xpfa.yu", "xpfa.u1", "xpfa.ub2", "upa"]            # the PFD's up path (aligned PFD)


def vname(node):
    return "c_" + re.sub(r"\W", "_", node)


def edge_deck(f0, run):
    """Step 5's transient and AC deck: returns (reset pulse s, {node: (C F, slope V/s)})."""
    nodes = FB_NODES + REF_NODES
    n_bits = "".join(f"Vn{i} n{i} 0 {'{vdd}' if (N >> i) & 1 else 0}\n" for i in range(5))
    inj = "".join(f"Ic{k} 0 {nd} dc 0 ac 0\n" for k, nd in enumerate(nodes))
    # d2s's first inverters hold themselves at their trip point (rppd feedback), and at that
    # balanced point the chain's admittances carry the gain of every stage after it: for the AC
    # passes only, 20 uA forced through each feedback resistor puts chain A and chain B at
    # opposite rails (the state between edges); both sources are 0 in the transient
    acs = "alter @iga[dc]=-20u\nalter @igb[dc]=20u\n" + "".join(f"alter @ic{k}[acmag]=1\nac lin 1 100meg 100meg\nlet {vname(nd)} = imag(1/v({nd}))/(2*pi*100e6)\n"
                  f"print {vname(nd)}\nalter @ic{k}[acmag]=0\n" for k, nd in enumerate(nodes)) + "alter @iga[dc]=0\nalter @igb[dc]=0\n"
    half = D2S_AMP / 2
    body = (SUPPLY + BIAS +
            f"Vinp inp 0 sin(0.95 {half} {f0:.6g} 0 0 0)     $ the ring's o2p/o2n as div_sweep: 0.2 V p-p a side around 0.95 V\n"
            f"Vinn inn 0 sin(0.95 {half} {f0:.6g} 0 0 180)\n"
            "Xd2s inp inn clko clkdiv ib4 vdd vss d2s\nCclko clko vss 200f    $ the serializer's wire and pins\n"
            "Iga 0 xd2s.ga dc 0\nIgb 0 xd2s.gb dc 0\n"
            "Xpre clkdiv mc clk4 vdd vss presc45\n"
            "Xdiv clk4 n4 n3 n2 n1 n0 rstn mc fb clk4o vdd vss divctl\nCclk4o clk4o vss 20f   $ the logic's clock\n" +
            n_bits +
            "Vrst rstn 0 PWL(0 0 3n 0 3.02n {vdd})\nVen en 0 PWL(0 0 1n 0 1.02n {vdd})   $ en low at the op (blk_pfd)\n"
            "Vref ref 0 PULSE(0 {vdd} 5n 20p 20p 9.98n 20n)\n"
            "Xpfd ref fb en up upb dn dnb lkd vdd vss pfd\n"
            "Cu up vss 8f\nCub upb vss 8f\nCd dn vss 8f\nCdb dnb vss 8f     $ four pump switch gates each, as blk_pfd\n"
            "Xpfa ref ref en upa upba dna dnba lkda vdd vss pfd   $ aligned: the reset pulse and the up path\n"
            "Cua upa vss 8f\nCuba upba vss 8f\nCda dna vss 8f\nCdba dnba vss 8f\n" + inj +
            ".control\nset num_threads=1\n" + acs +
            # 32 ns: fb's first rise and fall (24.8, 29.8 ns at slow) and the PFDs' first reset at 25 ns
            # (was 50 ns, which added a second fb pulse: issue 18's cut, the docstring)
            "tran 2p 32n 0 10p\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {run}/edges.txt " + " ".join(f"v({nd})" for nd in nodes) + "\n"
            "let vh = v(vdd)[0]/2\n"
            "meas tran wreset trig v(upa) val=$&vh rise=2 targ v(upa) val=$&vh fall=2\n"
            "print wreset\n.endc\n")
    text = spice.deck("jitter_edges", body, "jitter: d2s, divider and PFD edges; node capacitance", log=log)
    vals = spice.values(text, [vname(nd) for nd in nodes] + ["wreset"])
    data = np.loadtxt(os.path.join(run, "edges.txt"), skiprows=1)
    t = data[:, 0]
    vh = spice.vdd() / 2
    res = {}
    for k, nd in enumerate(nodes):
        v = data[:, 1 + k]
        sel = t > 8e-9                 # d2s settles from its op within 10 ns of the start (cells/d2s.spice)
        tt, vv = t[sel], v[sel]
        idx = np.nonzero(np.diff(np.sign(vv - vh)) != 0)[0]
        slopes = [abs((vv[i + 1] - vv[i]) / (tt[i + 1] - tt[i])) for i in idx if tt[i + 1] > tt[i]]
        if not slopes:
            raise spice.SpiceError(f"jitter_edges: node {nd} never crosses vdd/2")
        c = vals[vname(nd)]
        if not c > 0:
            raise spice.SpiceError(f"jitter_edges: node {nd}: capacitance {c:g} F")
        res[nd] = (c, float(np.median(slopes)))
    return vals["wreset"], res


def d2s_front(f0):
    """Step 5: rms timing noise of d2s's front at the input crossing (s)."""
    body = (SUPPLY + BIAS +
            "Vcm cmi 0 0.95\nVd dd 0 dc 0 ac 1\nEp inp cmi dd 0 0.5\nEn inn cmi dd 0 -0.5   $ differential input\n"
            "Xd2s inp inn clko clkdiv ib4 vdd vss d2s\nCclko clko vss 200f\nCdiv clkdiv vss 10f   $ presc45's clk and wire\n"
            ".control\nset num_threads=1\n"
            "noise v(xd2s.a1,xd2s.b1) Vd dec 10 1k 30g\nsetplot noise2\nlet vn = onoise_total\nprint vn\n"
            f"ac lin 1 {f0:.6g} {f0:.6g}\nlet gain = mag(v(xd2s.a1) - v(xd2s.b1))\nprint gain\n.endc\n")
    text = spice.deck("jitter_d2s", body, "jitter: d2s front noise at its balanced point", log=log)
    v = spice.values(text, ["vn", "gain"])
    slope = 2 * math.pi * f0 * D2S_AMP
    return v["vn"] / v["gain"] / slope, v


# ---- loop ----------------------------------------------------------------------------------------
def loop_parts(p, band, vint, code, freq):
    """(H, H_int, H_prop) on freq: the sampled loop up to fref/2, its continuous equivalent above."""
    f = np.asarray(freq, float)
    p_int, p_prop = copy.copy(p), copy.copy(p)
    p_int.ip = [0.0] * len(p.ip)
    p_prop.ii = [0.0] * len(p.ii)
    res = []
    for q in (p, p_int, p_prop):
        z = zloop.open_loop_z(q, N, band, vint, code, f)
        ct = zloop.open_loop_ct(q, N, band, vint, code, f)
        res.append(np.where(f <= p.fref / 2, z, ct))
    return res


def integrate(freq, l_dbc):
    """2 * integral of L df over F_LO..F_HI (rad^2), L interpolated linearly in dB over log f."""
    fine = np.logspace(math.log10(F_LO), math.log10(F_HI), 4000)
    ld = np.interp(np.log10(fine), np.log10(freq), l_dbc)
    y = 10 ** (ld / 10)
    return 2 * float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(fine)))


def db(x):
    return 10 * np.log10(np.maximum(x, 1e-300))


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    run = spice.run_dir()
    failures = []
    path = os.path.join(ROOT, "model", "fits", f"{corner}.json")
    p = mparams.Params.from_json(path)
    if p.corner != corner:
        raise RuntimeError(f"{path} is the fit of corner {p.corner}, not {corner}")
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    fc = mb.fit_and_calibrate(N, params=p)
    band, code, vint_fit = fc["band"], fc["trim"], fc["vint"]
    f0 = N * p.fref
    log(f"operating point at N = {N}: band {band}, trim {code}, vint {vint_fit:.4f} V (fit, {os.path.relpath(path, ROOT)})")
    out("band", band)
    out("trim", code)
    out("vint_fit_v", vint_fit)

    # steps 4 and 5 first, two decks at a time; then the ring (ringnoise may run its own two)
    t0 = time.time()
    with ThreadPoolExecutor(2) as pool:
        jobs = {"cp_int": pool.submit(pump_noise, "cp_int", vint_fit, code, run),
                "cp_prop": pool.submit(pump_noise, "cp_prop", vint_fit, code, run),
                "edges": pool.submit(edge_deck, f0, run), "d2s": pool.submit(d2s_front, f0)}
        res = {k: j.result() for k, j in jobs.items()}
    log(f"pump, edge and d2s decks: {time.time() - t0:.0f} s")

    try:
        import ringnoise      # benches/ringnoise.py: the ring's own noise (step 2)
    except ImportError as e:
        raise RuntimeError(f"benches/ringnoise.py can't be imported ({e}): the ring's own noise can't be estimated")
    t0 = time.time()
    rn = ringnoise.measure(band, vint_fit, log=log)
    log(f"ringnoise.measure: {time.time() - t0:.0f} s")
    rel, itail, tails = tail_noise(rn["vint_v"], band, run)
    groups = sorted({node for _, _, node in tails})
    log(f"tail path: {len(tails)} tail devices copied in {len(groups)} tails ({', '.join(groups)}); "
        f"tail {tails[0][2]} metered: {sum(1 for t in tails if t[2] == tails[0][2])} devices, {itail * 1e6:.1f} uA")
    out("tail_count", len(groups))
    out("tail_ua", itail * 1e6)

    grid = np.array(GRID)
    rf = np.array(rn["freqs_hz"], float)
    f0_ring = float(rn["f0_hz"])
    # ringnoise runs the ring where it can get to 800 MHz; where it can't (the bare schematic runs
    # fast), its spectra are referred to f0 as by an ideal divider, L + 20 log10(f0 / f0_ring): the
    # same timing noise. k_tail likewise (the same relative sensitivity). ring_f0_mhz tells.
    scale_db = 20 * math.log10(f0 / f0_ring)
    free = {}          # free-running oscillator noise at f0, L dBc/Hz on grid
    for name, lv in rn["sources"].items():
        free[f"ring_{name}" if not name.startswith("ring") else name] = \
            np.interp(np.log10(grid), np.log10(rf), np.array(lv, float)) + scale_db
    # tail path: k_tail (Hz per dI/I of all tails) interpolated in log f, held flat beyond its ends.
    # The tails' own noise, independent from tail to tail, is taken here with the common
    # sensitivity k_tail: with the three stage tails alike and the replica's share small that
    # overstates their part by up to 3x (conservative); ring_ctrl's noise moves all four tails
    # together, as k_tail assumes.
    kt = sorted((float(a), abs(float(b))) for a, b in rn["k_tail"])
    k_tail = np.interp(np.log10(grid), np.log10([a for a, _ in kt]), [b for _, b in kt]) * f0 / f0_ring
    free["tail"] = db(k_tail ** 2 * rel / (2 * grid ** 2))

    H, Hi, Hp = loop_parts(p, band, vint_fit, code, grid)
    hp_db = db(np.abs(1 / (1 + H)) ** 2)
    lp = np.abs(H / (1 + H)) ** 2
    T = 1 / p.fref
    closed = {k: v + hp_db for k, v in free.items()}

    # pumps (step 4)
    reset_s, edges = res["edges"]
    duty = reset_s / T
    white_idx = int(np.argmin(np.abs(grid - 1e8)))
    pump_parts = {}
    # a pump's noise charge i*T is the charge of a timing error i*T/(g*I): g*I the charge per second of
    # phase near lock (Params gi_ratio, gp_ratio: RV-14), the gain that H_int and H_prop carry
    for name, cur, hpath in (("cp_int", p.ii[code] * p.gi_ratio, Hi), ("cp_prop", p.ip[code] * p.gp_ratio, Hp)):
        s_on, s_off = res[name]
        own = np.maximum(s_on - s_off, 0)
        gated = duty ** 2 * own + (duty - duty ** 2) * own[white_idx]
        for part, s in ((name, gated), (f"{name}_off", s_off)):
            s_e = s * T ** 2 / cur ** 2
            s_phi = (2 * math.pi * f0) ** 2 * s_e * np.abs(hpath / (1 + H)) ** 2
            pump_parts[part] = db(s_phi / 2)
    closed.update(pump_parts)

    # PFD and divider (step 5)
    sig_front, front_v = res["d2s"]
    kt_c = {nd: F_EXCESS * K_B * (273.15 + float(spice.env("SIGNOFF_TEMP"))) / (c * s ** 2)
            for nd, (c, s) in edges.items()}
    var = sig_front ** 2 + sum(kt_c.values())
    s_x = 2 * var / p.fref
    closed["pfd_div"] = db((2 * math.pi * f0) ** 2 * s_x * lp / 2)

    # reference (step 6): assumed crystal, at 50 MHz
    l_ref = 10 ** (XTAL_FLOOR / 10) + (10 ** (XTAL_1K / 10) - 10 ** (XTAL_FLOOR / 10)) * (1e3 / grid) ** 3
    closed["ref"] = db(N ** 2 * l_ref * lp)

    total = db(sum(10 ** (v / 10) for v in closed.values()))
    ring_free = db(sum(10 ** (v / 10) for v in free.values()))     # the ring with its tail path

    def rj(lv):
        return math.sqrt(integrate(grid, lv)) / (2 * math.pi * f0) * 1e12

    def at(lv, f):
        return float(np.interp(math.log10(f), np.log10(grid), lv))
    ring_names = [k for k in closed if k.startswith("ring")]
    out("rj_ps", rj(total))
    out("rj_ring_ps", rj(db(sum(10 ** (closed[k] / 10) for k in ring_names))))
    for k in ring_names:
        out(f"rj_{k}_ps", rj(closed[k]))
    out("rj_tail_ps", rj(closed["tail"]))
    out("rj_pumps_ps", rj(db(sum(10 ** (pump_parts[k] / 10) for k in pump_parts))))
    for k in pump_parts:
        out(f"rj_{k}_ps", rj(pump_parts[k]))
    out("rj_pfd_div_ps", rj(closed["pfd_div"]))
    out("rj_ref_ps", rj(closed["ref"]))
    out("l_1mhz_dbc", at(total, 1e6))
    out("l_5mhz_dbc", at(total, 5e6))
    ring_l1 = at(ring_free, 1e6)
    out("ring_l_1mhz_dbc", ring_l1)
    out("ring_only_l_1mhz_dbc", at(db(sum(10 ** (free[k] / 10) for k in free if k.startswith("ring"))), 1e6))
    out("tail_l_1mhz_dbc", at(free["tail"], 1e6))
    out("tail_rel_1mhz_per_hz", float(np.interp(6.0, np.log10(grid), rel)))
    out("k_tail_ratio", float(np.interp(6.0, np.log10(grid), k_tail)) / f0)
    # the figure of merit of the ring with its tail path: L at f0 less 20 log10(f0 / 1 MHz) (the same
    # at f0_ring, since the spectra were referred by 20 log10(f0 / f0_ring)), plus its power
    out("fom_db", ring_l1 - 20 * math.log10(f0 / 1e6) + 10 * math.log10(rn["p_ring_w"] / 1e-3))
    out("ring_ref_to_800_db", scale_db)
    out("ring_f0_mhz", f0_ring / 1e6)
    out("ring_vint_v", rn["vint_v"])
    out("ring_vint_adjust_mv", rn["vint_adjust_mv"])
    out("p_ring_mw", rn["p_ring_w"] * 1e3)
    out("pump_duty_pct", duty * 100)
    out("pfd_reset_ps", reset_s * 1e12)
    out("pfd_div_sigma_fs", math.sqrt(var) * 1e15)
    out("d2s_front_sigma_fs", sig_front * 1e15)
    log("step 5 nodes (C fF, slope V/ns, sigma fs): " + "; ".join(
        f"{nd} {c * 1e15:.2f} {s / 1e9:.1f} {math.sqrt(kt_c[nd]) * 1e15:.0f}" for nd, (c, s) in edges.items()))
    worst = max(kt_c, key=kt_c.get)
    log(f"step 5: d2s front {sig_front * 1e15:.1f} fs (vn {front_v['vn']:.3g} V, gain {front_v['gain']:.3g}); "
        f"largest kT/C node {worst}: {math.sqrt(kt_c[worst]) * 1e15:.1f} fs "
        f"(C {edges[worst][0] * 1e15:.2f} fF, slope {edges[worst][1] / 1e9:.1f} V/ns)")
    bw = float(grid[np.nonzero(lp >= 0.5)[0][-1]]) if np.any(lp >= 0.5) else float("nan")
    out("loop_bw_mhz", bw / 1e6)
    for k, v in sorted(rn.get("figures", {}).items()):
        try:
            out(f"ring_{k}" if not k.startswith("ring") else k, float(v))
        except (TypeError, ValueError) as e:
            # ringnoise's own figures, for the record (no row reads them): a missing one is logged
            log(f"ringnoise figure {k} not printed: {e}")

    # the spectra for the plot
    with open(os.path.join(run, "phase_noise.csv"), "w") as f:
        cols = ([f"free_{k}" for k in free] + [f"closed_{k}" for k in closed] + ["closed_total", "free_ring_with_tail",
                                                                                 "free_ref_xtal_times_n2"])
        f.write(f"# jitter bench, corner {corner}, N = {N}, band {band}, trim {code}, f0 {f0 / 1e6:.0f} MHz; L(f) dBc/Hz\n")
        f.write("freq_hz," + ",".join(cols) + "\n")
        data = [free[k] for k in free] + [closed[k] for k in closed] + [total, ring_free, db(N ** 2 * l_ref)]
        for i, fr in enumerate(grid):
            f.write(f"{fr:.6g}," + ",".join(f"{d[i]:.3f}" for d in data) + "\n")
    runtime.report()
    if failures:
        log("; ".join(failures))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as e:
        log(f"{type(e).__name__}: {e}")
        sys.exit(1)
