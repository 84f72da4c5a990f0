"""Fit the loop model at one corner from short block benches (run inside the model bench).

Every deck goes through benches/spice.py: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs
in $SIGNOFF_DIR; any simulation failure raises SpiceError (the bench exits non-zero).

1. ladder and compliance (deck fit_comp.sp): bias (en = 1) and cp_int at trim code 16, preset open;
   the ladder taps from an op; vint forced and swept 0..vdd with the up current on, then the dn
   current on. Each compliance edge is the first point, outward from vmid, where either current
   leaves +-10 % of its value at vmid (as benches/bands.py reads it).
2. pump currents (deck fit_pumps.sp): bias, cp_int and cp_prop, vint held at vmid and vpp, vpn
   at vcm by ideal sources at the ladder's values from step 1 (not tied to the taps, which are
   high-impedance and would carry the pump current); a DC op per trim code 0..31 with up on, then dn on. Ii(code) is
   the mean of the up and dn currents into vint; Ip(code) the mean of the four source currents
   of cp_prop (into vpp and out of vpn on up, the reverse on dn).
3. loop-filter elements (deck fit_ac.sp), measured, not read from the subcircuit parameters: bias,
   cp_int (preset open, pumps steered away), cp_prop (hold open) and ring_ctrl (the load on vint,
   vpp, vpn), an AC current into vint and a differential AC current into vpp/vpn:
     C_int = Im(I/v(vint))/w at 1 MHz;  Rp = Re(zd)/2 at 10 kHz (zd = (v(vpp) - v(vpn))/I);
     Rp*Cp = -Im(zd)/Re(zd)/w at 5 MHz, Cp = (Rp*Cp)/Rp.
   So C_int, Rp and Cp carry the wire loads and the gates that hang on these nodes.
4. oscillator (decks fit_probe.sp, fit_ring.sp): bias, ring_ctrl and ring_core as in cells/pll.spice
   (vsw on vmid, a 10 fF d2s input on o2p and o2n, fast = 0 with the bank filter at its operating
   point, a 0.3 ns kick), band bits and vint from sources, vpp = vcm + vd/2 and vpn = vcm - vd/2.
   f(band, vint) at vint = comp_lo, vlo, vmid, vhi, comp_hi with vd = 0, for bands 0..15; Kvp
   from vd = +-0.05 V at vmid for each band; drift (DR-6) from the band nearest 800 MHz at vmid at
   -40 C and 125 C (`option temp` after reset, probe settings) against the corner's own temperature. Frequency =
   N_PER periods of v(o2p) - v(o2n) after T_MEAS; each pass's time step is >= 50 a cycle of an
   estimate from the probe deck (bands 0 and 15 at comp_lo and comp_hi); a pass whose frequency
   came out above its estimate's margin is run again with its own frequency as the estimate.
A band that does not rise from vlo to vhi fails the fit (the calibration's gain windows need it); a
band that falls elsewhere across compliance is kept as measured and named (provenance
"falling_bands", the bench's fit_falling_bands).
Not measured here (first-cut values, said so in provenance): the bias's rdy delay, the bank
filter's time constant and release step, the preset's settling time.
"""
import math
import os
import sys
import time

sys.path.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spice  # noqa: E402

from .params import Params  # noqa: E402

T_MEAS = 6e-9            # first rising crossing counted after this (benches/bands.py: settled by 5 ns)
N_PER = 6                # periods averaged for one frequency
T_MAX_PROBE = 10e-12     # probe passes: largest step (50 a cycle to 2 GHz) ...
F_MIN_PROBE = 150e6      # ... and stop time, 7 periods at 150 MHz (band 0 at comp_lo sits near 223 MHz at slow_cold)
MARGIN = 1.4             # estimate known within this factor (time step) ...
STOP_MARGIN = 1.8        # ... and the stop time's allowance for a slower ring (a cheap tail)
DV_KVP = 0.05            # vpp - vpn = +-this for Kvp
SWEEP_STEP = 0.005       # compliance sweep step (V)
LOAD_D2S = "10f"
TEMPS = (-40.0, 125.0)   # DR-6 temperatures

BIAS = "Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias\n"
CPI = ("Xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0 "
       "vdd vss cp_int\n")
CPP = "Xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd vss cp_prop\n"
CTL = "Xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl\n"
RING = "Xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core\n"
SUPPLY = "Vdd vdd 0 {vdd}\nVss vss 0 0\n"


def _log(msg):
    print(f"model fit: {msg}", file=sys.stderr, flush=True)


def trim_sources(code, vdd):
    return "".join(f"Vt{i} trim{i} 0 {vdd if (code >> i) & 1 else 0}\n" for i in range(5))


def alter_trim(code, vdd):
    return "\n".join(f"alter Vt{i} dc={vdd if (code >> i) & 1 else 0}" for i in range(5))


def steer(up, dn, vdd):
    """up/upb/dn/dnb sources: steered to the output (1) or to the dummy (0)."""
    return (f"Vup up 0 {vdd if up else 0}\nVupb upb 0 {0 if up else vdd}\n"
            f"Vdn dn 0 {vdd if dn else 0}\nVdnb dnb 0 {0 if dn else vdd}\n")


def alter_steer(up, dn, vdd):
    return (f"alter Vup dc={vdd if up else 0}\nalter Vupb dc={0 if up else vdd}\n"
            f"alter Vdn dc={vdd if dn else 0}\nalter Vdnb dc={0 if dn else vdd}")


# ---- 1. ladder and compliance ----------------------------------------------------------------------
def ladder_and_compliance(vdd):
    run = spice.run_dir()
    body = (SUPPLY + BIAS.replace("Xbias vdd", "Xbias vdd", 1) + CPI + steer(1, 0, vdd) + trim_sources(16, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVvint vint 0 {vdd / 2}\n"
            + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let lad_vlo = v(vlo)
let lad_vmid = v(vmid)
let lad_vhi = v(vhi)
let lad_vcm = v(vcm)
print lad_vlo lad_vmid lad_vhi lad_vcm
dc Vvint 0 {vdd} {SWEEP_STEP}
wrdata {os.path.join(run, 'fit_comp_up.txt')} i(Vvint)
{alter_steer(0, 1, vdd)}
dc Vvint 0 {vdd} {SWEEP_STEP}
wrdata {os.path.join(run, 'fit_comp_dn.txt')} i(Vvint)
.endc
""")
    text = spice.deck("fit_comp", body, "model fit: ladder and cp_int compliance", log=_log)
    lad = spice.values(text, ["lad_vlo", "lad_vmid", "lad_vhi", "lad_vcm"])
    vmid = lad["lad_vmid"]
    lo_up, hi_up, _ = spice.compliance_edges(spice.read_sweep(os.path.join(run, "fit_comp_up.txt")), vmid, +1)
    lo_dn, hi_dn, _ = spice.compliance_edges(spice.read_sweep(os.path.join(run, "fit_comp_dn.txt")), vmid, -1)
    return lad, max(lo_up, lo_dn), min(hi_up, hi_dn)


# ---- 2. pump currents per trim code ------------------------------------------------------------------
def pump_currents(vdd, lad):
    lines = ["set num_threads=1", "option numdgt=8"]
    for code in range(32):
        lines.append(alter_trim(code, vdd))
        for tag, (up, dn) in (("u", (1, 0)), ("d", (0, 1))):
            lines += [alter_steer(up, dn, vdd), "op",
                      f"let pi_{tag}{code} = i(Vvint)",
                      f"let pp_{tag}{code} = i(Vvpp)",
                      f"let pn_{tag}{code} = i(Vvpn)",
                      f"print pi_{tag}{code} pp_{tag}{code} pn_{tag}{code}"]
    body = (SUPPLY + BIAS + CPI + CPP + steer(1, 0, vdd) + trim_sources(0, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVhold hold 0 0\n"
            + f"Vvint vint 0 {lad['lad_vmid']:.6f}\nVvpp vpp 0 {lad['lad_vcm']:.6f}\nVvpn vpn 0 {lad['lad_vcm']:.6f}\n"
            + "Cvcm vcm vss 2p\n.control\n" + "\n".join(lines) + "\n.endc\n")
    text = spice.deck("fit_pumps", body, "model fit: pump currents per trim code", log=_log)
    names = [f"{p}_{t}{c}" for c in range(32) for t in "ud" for p in ("pi", "pp", "pn")]
    v = spice.values(text, names)
    ii = [(abs(v[f"pi_u{c}"]) + abs(v[f"pi_d{c}"])) / 2 for c in range(32)]
    ip = [(abs(v[f"pp_u{c}"]) + abs(v[f"pn_u{c}"]) + abs(v[f"pp_d{c}"]) + abs(v[f"pn_d{c}"])) / 4 for c in range(32)]
    mismatch = max(abs(abs(v[f"pi_u{c}"]) / abs(v[f"pi_d{c}"]) - 1) for c in range(32))
    return ii, ip, mismatch


# ---- 3. C_int, Rp, Cp by AC --------------------------------------------------------------------------
def loop_filter(vdd):
    freqs = (("lo", 1e4), ("mi", 1e6), ("hi", 5e6))
    lines = ["set num_threads=1", "option numdgt=8"]
    for tag, f in freqs:
        lines += [f"ac lin 1 {f:g} {f:g}",
                  f"let yi_{tag} = 1/v(vint)",
                  f"let zd_{tag} = v(vpp) - v(vpn)",
                  f"let ci_{tag} = imag(yi_{tag})/(2*pi*{f:g})",
                  f"let zr_{tag} = real(zd_{tag})", f"let zi_{tag} = imag(zd_{tag})",
                  f"print ci_{tag} zr_{tag} zi_{tag}"]
    body = (SUPPLY + BIAS + CPI + CPP + CTL + steer(0, 0, vdd) + trim_sources(16, vdd)
            + f"Vpre preset 0 0\nVps1 psel1 0 0\nVps0 psel0 0 {vdd}\nVhold hold 0 0\n"
            + f"Vb3 band3 0 {vdd}\nVb2 band2 0 0\nVb1 band1 0 0\nVb0 band0 0 0\nVfast fast 0 0\n"
            + "Rdc vint vmid 1G          $ a DC path for the op (1 nS against 60 uS of C_int at 1 MHz)\n"
            + "Iint vss vint dc 0 ac 1\nIprop vpn vpp dc 0 ac 1\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n")
    text = spice.deck("fit_ac", body, "model fit: C_int, Rp, Cp by AC", log=_log)
    v = spice.values(text, [f"{p}_{t}" for t, _ in freqs for p in ("ci", "zr", "zi")])
    c_int = v["ci_mi"]
    rp = v["zr_lo"] / 2
    tau = -v["zi_hi"] / v["zr_hi"] / (2 * math.pi * 5e6)
    return c_int, rp, tau / rp


# ---- 4. oscillator -----------------------------------------------------------------------------------
RING_DECK = """\
.param vi={vmid} vdp=0 b3=0 b2=0 b1=0 b0=0
{supply}{bias}{ctl}{ring}\
Cvcm vcm vss 2p          $ vcm decoupling as in cp_prop
Vvpp vpp vcm {{vdp/2}}
Vvpn vcm vpn {{vdp/2}}
Cl2p o2p vss {load}      $ d2s input
Cl2n o2n vss {load}      $ d2s input
Vvint vint 0 {{vi}}
Vb3 band3 0 {{b3*vdd}}
Vb2 band2 0 {{b2*vdd}}
Vb1 band1 0 {{b1*vdd}}
Vb0 band0 0 {{b0*vdd}}
Vfast fast 0 0           $ fast = 0: the bank filter at its operating point (settled)
Ikick o0p vss PULSE(0 50u 0.5n 50p 50p 0.3n 1)
.control
set num_threads=1
option numdgt=10
{passes}
.endc
"""


def ring_pass(tag, band, vint, vdp, f_est, temp=None):
    if f_est is None:
        t_max, t_stop = T_MAX_PROBE, T_MEAS + (N_PER + 1) / F_MIN_PROBE
    else:
        t_max, t_stop = 1 / (55 * MARGIN * f_est), T_MEAS + (N_PER + 1) * STOP_MARGIN / f_est
    lines = [f"* pass {tag}"]
    lines += [f"alterparam b{i}={(band >> i) & 1}" for i in (3, 2, 1, 0)]
    lines += [f"alterparam vi={vint:.6f}", f"alterparam vdp={vdp:.6f}", "reset"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}", "let vd = v(o2p) - v(o2n)",
              f"meas tran ta_{tag} when vd=0 rise=1 td={T_MEAS:g}",
              f"meas tran tb_{tag} when vd=0 rise={N_PER + 1} td={T_MEAS:g}",
              f"let fq_{tag} = {N_PER}/(tb_{tag} - ta_{tag})", f"print fq_{tag}", "destroy all"]
    return "\n".join(lines), t_max


def ring_points(name, specs, vmid):
    """specs: (tag, band, vint, vdp, f_est, temp). Returns {tag: Hz}; a pass with fewer than 50
    steps a cycle is run again once with its own frequency as the estimate."""
    passes, tmax = [], {}
    for tag, band, vint, vdp, f_est, temp in specs:
        text, tmax[tag] = ring_pass(tag, band, vint, vdp, f_est, temp)
        passes.append(text)
    body = RING_DECK.format(vmid=vmid, supply=SUPPLY, bias=BIAS, ctl=CTL, ring=RING, load=LOAD_D2S,
                            passes="\n".join(passes))
    v = spice.values(spice.deck(name, body, f"model fit: oscillator, {len(specs)} passes", log=_log),
                     [f"fq_{s[0]}" for s in specs])
    found = {s[0]: v[f"fq_{s[0]}"] for s in specs}
    redo = [(tag, b, vi, vdp, found[tag] * 1.05, temp) for tag, b, vi, vdp, _, temp in specs
            if found[tag] * tmax[tag] * 50 > 1 or not found[tag] > 0]
    if redo:
        if name.endswith("_redo"):
            raise spice.SpiceError(f"{name}: passes {[r[0] for r in redo]} still under 50 steps a cycle")
        found.update(ring_points(name + "_redo", redo, vmid))
    return found


def oscillator(lad, comp_lo, comp_hi, vdd, temp_corner):
    vm = lad["lad_vmid"]
    pts = [comp_lo, lad["lad_vlo"], vm, lad["lad_vhi"], comp_hi]
    probe = ring_points("fit_probe", [(f"p{b}_{e}", b, v, 0.0, None, None)
                                      for b in (0, 15) for e, v in (("a", pts[0]), ("e", pts[-1]))], vm)

    def est(b, v):
        lo = probe["p0_a"] + (probe["p15_a"] - probe["p0_a"]) * b / 15
        hi = probe["p0_e"] + (probe["p15_e"] - probe["p0_e"]) * b / 15
        return lo + (hi - lo) * (v - pts[0]) / (pts[-1] - pts[0])
    specs = []
    for b in range(16):
        for i, v in enumerate(pts):
            if b in (0, 15) and i in (0, 4):
                continue
            specs.append((f"b{b}_v{i}", b, v, 0.0, est(b, v), None))
        for s, dv in (("p", DV_KVP), ("m", -DV_KVP)):
            specs.append((f"b{b}_k{s}", b, vm, dv, est(b, vm) * 1.02, None))
    found = ring_points("fit_ring", specs, vm)
    for b in (0, 15):
        found[f"b{b}_v0"], found[f"b{b}_v4"] = probe[f"p{b}_a"], probe[f"p{b}_e"]
    table = [[found[f"b{b}_v{i}"] for i in range(5)] for b in range(16)]
    kvp = [(found[f"b{b}_kp"] - found[f"b{b}_km"]) / (2 * DV_KVP) for b in range(16)]
    b800 = min(range(16), key=lambda b: abs(table[b][2] - 800e6))
    # probe settings at the other temperatures (as benches/bands.py): the ring starts later there
    temps = ring_points("fit_temp", [(f"t{i}", b800, vm, 0.0, None, t) for i, t in enumerate(TEMPS)], vm)
    f0 = table[b800][2]
    drift = sorted([(t, temps[f"t{i}"] / f0 - 1) for i, t in enumerate(TEMPS)] + [(temp_corner, 0.0)])
    return pts, table, kvp, drift, b800


# ---- all ---------------------------------------------------------------------------------------------
def fit():
    """Fit the model at the corner signoff gives; returns Params."""
    t0 = time.time()
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lad, comp_lo, comp_hi = ladder_and_compliance(vdd)
    ii, ip, mismatch = pump_currents(vdd, lad)
    c_int, rp, cp = loop_filter(vdd)
    pts, table, kvp, drift, b800 = oscillator(lad, comp_lo, comp_hi, vdd, temp)
    # the calibration's gain windows need every band to rise from vlo to vhi; a fall elsewhere in
    # compliance (a band's edge) stays in the table as measured (negative Kvi there), is named on
    # stderr and counted in provenance: the loop model then shows what the loop would do there
    falling = []
    for b in range(16):
        if not table[b][3] > table[b][1]:
            raise spice.SpiceError(f"band {b}: the frequency does not rise from vlo to vhi: "
                                   f"{[round(x / 1e6, 1) for x in table[b]]} MHz")
        if not all(table[b][i + 1] > table[b][i] for i in range(4)):
            falling.append(b)
            _log(f"band {b} falls somewhere across compliance: {[round(x / 1e6, 1) for x in table[b]]} MHz "
                 f"at {[round(v, 3) for v in pts]} V")
    # drift per kelvin: the two-sided slope, for the record; the time model uses the table
    (ta, ra), (tb, rb) = drift[0], drift[-1]
    p = Params(corner=corner, vdd=vdd, temp=temp, vint_pts=pts, f_table=table, kvp=kvp, ii=ii, ip=ip,
               c_int=c_int, rp=rp, cp=cp, comp_lo=comp_lo, comp_hi=comp_hi, vlo=lad["lad_vlo"],
               vmid=lad["lad_vmid"], vhi=lad["lad_vhi"], drift_per_k=(rb - ra) / (tb - ta), drift_pts=drift,
               provenance={
                   "corner": corner, "vdd": vdd, "temp": temp,
                   "netlist": os.environ.get("SIGNOFF_NETLIST", ""),
                   "measured": "ladder, compliance (code 16), Ii and Ip per code (DC op), C_int, Rp, Cp (AC), "
                               "f(band, vint) at comp_lo/vlo/vmid/vhi/comp_hi, Kvp (vd = +-0.05 V at vmid), "
                               f"drift at -40 C and 125 C (band {b800}, vmid)",
                   "not_measured": "t_rdy, tau_bank, release_step, tau_preset: first-cut values",
                   "cp_int_up_dn_mismatch_max": mismatch,
                   "falling_bands": falling,
                   "seconds": round(time.time() - t0, 1)})
    return p
