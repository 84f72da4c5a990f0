#!/usr/bin/env python3
"""model: the loop model fitted at one corner, the calibration at every N, bandwidth, phase margin
and lock time (signoff bench `model`; with --loop, bench `loop`).

signoff runs it once a corner from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER set. Figures go to stdout as
`name = number`; any simulation or model failure exits non-zero.

1. fit (model/fit.py): the block benches at this corner, in this run (nothing is cached). The fit
   must equal the committed model/fits/CORNER.json (params.fit_differences: every number within
   1e-4 of the larger, the provenance's run-only entries aside), since the loop bench and the
   cocotb bench read that file instead of fitting again: a file that differs, or none, fails the
   bench, naming the keys; regenerate it with `signoff sim signoff/majclk.toml modelfit --corner C`.
   fit_file_differences = 0 is printed when they agree. What the fit measures (model/fit.py's
   docstring): the ladder, compliance, pump currents, C_int, Rp, Cp, the oscillator's table at five
   vint points at every band and Kvp at every band (from f(vbn), measured by 20 ring passes, and vbn
   by DC sweeps at every point), the drift at -40 C and 125 C, the control port and the bank's release.
2. for N = 12 .. 19: the sequencer model (model/seq.py) with the time model (model/timemodel.py)
   from enable: START, band search, nearest band, gain windows, reach, trim with the register
   table's reset K0 (model/regmap.py), release, acquisition, lock. Then the sampled loop
   (model/zloop.py) at that band, trim code and the vint where the band runs at N*fref:
   bw_mhz, pm_deg (with the oscillator's control port, Params port_tau and port_a); lock_us from
   the time model (enable to locked and the PFD's phase error within +-100 ps from then on);
   trim_min, trim_max: the trim codes' range over N (RV-11: within 2 to 29). For the record:
   band_nNN, trim_nNN, dcount4_nNN, vint_nNN_v, and the fit's port_tau_ns, port_a,
   release_step_pct, tau_bank_us.
   fit_falling_bands: bands whose measured f(vint) falls somewhere across compliance (model/fit.py).
3. k0: the K0 that gives 2.0 MHz at N = 16 from this corner's fit (the design value at typ):
   the continuous trim k of both pumps that gives 2.0 MHz in the sampled loop with the control
   port in, K0 = 4*D*k/P
   with D the calibration's Dcount4 at N = 16. ct_bw_mhz_n16, ct_pm_deg_n16: the continuous-time
   loop from the same parameters at N = 16's band, vint and code (zloop.ct_check, with P(s)).
4. DR-2: N = 16, the reference scaled so that N*fref runs from band 0's vmid frequency to band 15's
   in 0.1 % steps (every adjacent pair's handover), calibration and acquisition in the time model
   each (lock time judged in reference cycles, 2000 = 40 us at 50 MHz, since the scaled reference
   stretches the sequence's fixed cycle counts): dr2_cases, dr2_reachable (cases whose target some band reaches inside compliance, by the
   fitted table), dr2_locked_40us, dr2_false_unreachable, dr2_worst_vint_margin_mv (vint at lock
   against the compliance edges). Each case runs the whole sequence; nothing is shortened (the
   open-loop windows use the time model's counting path, which is exact for the counts).
5. DR-4: at every N, 32 window phases (seeds): the trim's k (the fitted pumps' current at the code
   over code 16's) against k_ideal = (K0/16)*4P/D_ideal with D_ideal the unquantised Dcount4 of
   the fitted table: dr4_k_err_max_pct.
6. DR-6: calibrate at -40 C, lock, ramp to 125 C over 1 ms and back over 1 ms (drift from the
   fit's -40 C and 125 C ring points): dr6_stays_locked (1/0 over every N), dr6_vint_margin_mv
   (vint against the compliance edges, worst over the run after lock), dr6_lost_windows (lock
   windows that read a loss of lock, summed over N).
The sequences of 2, 4 and 6 run model/seq.py's run(), whose closed loop does not solve for the clk4
edges it does not read (model/timemodel.py, clk4=False): the same figures to the last digit, in
about 30 % less time (the typ fit at 356ba5f: DR-2 49 -> 37 s, DR-6 44 -> 30 s, by hand).

Every run leaves its fitted parameters in its own folder as fit.json (a record: no bench reads it).
--write-fit PATH writes the fitted parameters as JSON (first key "generated_by") with k0 (the design
K0 from this corner's fit) and k0_reset (the register table's value the run calibrated with).
--loop (bench loop) does not fit: it reads the committed model/fits/CORNER.json, which the model
bench holds to its own fit in the same sign-off run, and goes on to the corner's transistor loop
(benches/loop.py) at N = 16's calibration.
"""
import argparse
import json
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# this script's own folder goes last: its name would shadow the model package
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import runtime  # noqa: E402  benches/runtime.py: the bench's own wall and CPU time
import spice  # noqa: E402
from model import calib, fit, params, seq, zloop  # noqa: E402

BW_DESIGN = 2.0e6          # architecture, "Loop": 2.0 MHz at typ, N = 16
LOCK_LIMIT_US = 40.0
DR2_STEP = 1.001           # 0.1 % steps
DR4_PHASES = 32
DR6_T0 = 40e-6             # the ramp starts here (after lock)
DR6_RAMP = 1e-3            # -40 -> 125 C, then back, each this long
NS = range(12, 20)


def log(msg):
    print(f"model: {msg}", file=sys.stderr, flush=True)


def fail(msg):
    log(msg)
    sys.exit(1)


def fit_file(corner):
    return os.path.join(ROOT, "model", "fits", f"{corner}.json")


def out(name, value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def k0_reset():
    return seq.k0_reset()


def calibrate(p, n, k0, seed=None, **kw):
    """The sequence from enable at N (seq.run) and the static lock point: (Result, vint)."""
    res = seq.run(p, n, k0, seed=n if seed is None else seed, **kw)
    vint = p.vint_for(res.band, n * p.fref * kw.get("fref_scale", 1.0)) if res.band >= 0 else float("nan")
    return res, vint


def fit_and_calibrate(n=16, k0=None, params=None):
    """One call for the loop bench: fit at this corner (unless params are given), calibrate at N.
    Returns dict(params, result, band, vint, trim, kvi_hz_v, step(times_s, size_s) -> fb shift in ps
    for a reference step of size_s, 0.5 ns unless given)."""
    p = params or fit.fit()
    res, vint = calibrate(p, n, k0_reset() if k0 is None else k0)
    if res.state != "LOCKED":
        raise RuntimeError(f"N = {n}: the sequence ended in {res.state} (unreachable {res.unreachable})")

    def step(times, size=0.5e-9):
        t_end = max(times) + 1 / p.fref
        r = zloop.step_response(p, n, res.band, vint, res.trim, t_end, step=size)
        return [float(r["y_s"][min(int(round(t * p.fref)), len(r["y_s"]) - 1)]) * 1e12 for t in times]
    return {"params": p, "result": res, "band": res.band, "vint": vint, "trim": res.trim,
            "kvi_hz_v": p.kvi(res.band, vint), "step": step}


def k0_design(p, res16, vint16):
    """K0 that gives BW_DESIGN at N = 16 from this fit: K0 = 4*D*k/P."""
    k = zloop.k_for_bw(p, 16, res16.band, vint16, BW_DESIGN)
    return 4 * res16.dcount4 * k / calib.p_of(16), k


def truth_reachable(p, f_target):
    return any(p.f(b, p.comp_lo) <= f_target <= p.f(b, p.comp_hi) for b in range(16))


def dr2(p, k0):
    n = 16
    f0, f1 = p.f(0, p.vmid), p.f(15, p.vmid)
    cases = reach = locked = false_unr = 0
    margin = float("inf")
    f = f0
    while f <= f1 * (1 + 1e-12):
        scale = f / (n * p.fref)
        res = seq.run(p, n, k0, seed=cases, fref_scale=scale)
        cases += 1
        ok = truth_reachable(p, f)
        reach += ok
        # the sequence is a count of reference cycles: judge it at the real 50 MHz reference
        if res.locked and res.lock_us * scale <= LOCK_LIMIT_US:
            locked += 1
        if res.unreachable and ok:
            false_unr += 1
        if res.locked:
            margin = min(margin, res.vint_lock - p.comp_lo, p.comp_hi - res.vint_lock)
        f *= DR2_STEP
    return cases, reach, locked, false_unr, margin * 1e3


def dr4(p, k0):
    worst = 0.0
    for n in NS:
        P = calib.p_of(n)
        for ph in range(DR4_PHASES):
            a = seq.Analog(p, n, seed=1000 + 37 * n + ph)
            s = seq.Sequencer(a, n, k0)
            if not s.calibrate():
                raise RuntimeError(f"DR-4: N = {n}, phase {ph}: the calibration ended in {s.res.state}")
            r = s.res
            d_ideal = 256 * P * (p.f(r.band, p.vhi) - p.f(r.band, p.vlo)) / (n * p.fref)
            k_ideal = k0 / 16 * 4 * P / d_ideal
            k = (p.ii[r.trim] / p.ii[16] + p.ip[r.trim] / p.ip[16]) / 2
            worst = max(worst, abs(k - k_ideal) / k_ideal)
    return worst * 100


def dr6(p, k0):
    cycles = int(round((DR6_T0 + 2 * DR6_RAMP) * p.fref))

    def temp(t):
        if t <= DR6_T0:
            return -40.0
        u = (t - DR6_T0) / DR6_RAMP
        return -40.0 + 165.0 * (u if u <= 1 else max(0.0, 2 - u))
    stays, margin, lost = 1, float("inf"), 0
    for n in NS:
        res = seq.run(p, n, k0, seed=n, temp_ramp=temp, run_cycles=cycles)
        if not res.locked or res.lost or res.lock_cycle * (1 / p.fref) > DR6_T0:
            stays = 0
            log(f"DR-6: N = {n}: locked {res.locked}, lock at {res.lock_cycle} cycles, {res.lost} losses")
        lost += res.lost
        if res.locked:
            margin = min(margin, res.vint_min - p.comp_lo, p.comp_hi - res.vint_max)
    return stays, margin * 1e3, lost


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--write-fit", metavar="PATH")
    ap.add_argument("--loop", action="store_true", help="go on to the transistor loop (bench loop)")
    args = ap.parse_args()
    t0 = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    k0 = k0_reset()
    if args.loop:
        # the committed fit, which the model bench of the same run holds to its own (step 1)
        path = fit_file(corner)
        if not os.path.exists(path):
            fail(f"{path} is missing: run `signoff sim signoff/majclk.toml modelfit --corner {corner}`")
        try:
            p = params.Params.from_json(path)
        except (ValueError, TypeError, KeyError) as e:
            fail(f"{path}: {e}")
        if p.corner != corner:
            fail(f"{path} is the fit of corner {p.corner}, not {corner}")
        log(f"fit read from {os.path.relpath(path, ROOT)} (the model bench compares it with its own fit)")
        import loop
        try:
            fc = fit_and_calibrate(16, k0, params=p)
        except RuntimeError as e:
            fail(str(e))
        figures = loop.transistor_loop(fc["band"], fc["vint"], fc["kvi_hz_v"], p.kvp[fc["band"]],
                                       fc["trim"], lambda t: fc["step"](t, loop.STEP_PS * 1e-12))
        loop.report(figures)
        return

    try:
        p = fit.fit()
    except spice.SpiceError as e:
        fail(f"fit: {e}")
    log(f"fit at {corner}: {time.time() - t0:.0f} s")
    # the fitted parameters, for the record, in this run's own folder
    p.to_json(os.path.join(spice.run_dir(), "fit.json"),
              generated_by=f"python3 benches/model.py (signoff corner {corner}), this run's fit")
    out_falling = len(p.provenance.get("falling_bands", []))
    committed_differs = None
    if not args.write_fit:
        # the loop and cocotb benches read the committed fit: it must be this run's (step 1)
        path = fit_file(corner)
        if not os.path.exists(path):
            committed_differs = f"{os.path.relpath(path, ROOT)} is missing"
        else:
            with open(path) as f:
                diffs = params.fit_differences(json.load(f), p.to_dict())
            out("fit_file_differences", len(diffs))
            if diffs:
                committed_differs = (f"{os.path.relpath(path, ROOT)} is not this run's fit ({len(diffs)} "
                                     f"differences, first: {'; '.join(diffs[:4])})")
        if committed_differs:
            log(committed_differs + f": regenerate it with `signoff sim signoff/majclk.toml modelfit "
                f"--corner {corner}` and commit it")

    failures = [committed_differs] if committed_differs else []
    results = {}
    for n in NS:
        res, vint = calibrate(p, n, k0)
        results[n] = (res, vint)
        if res.state != "LOCKED":
            failures.append(f"N = {n}: the sequence ended in {res.state} (unreachable {res.unreachable}, "
                            f"fb_dead {res.fb_dead})")
    figures = []
    for n in NS:
        res, vint = results[n]
        if res.state != "LOCKED":
            continue
        bw, pm, fc, peak = zloop.bw_pm(p, n, res.band, vint, res.trim)
        figures += [("bw_mhz", bw / 1e6), ("pm_deg", pm), ("lock_us", res.lock_us),
                    (f"band_n{n}", res.band), (f"trim_n{n}", res.trim), (f"dcount4_n{n}", res.dcount4),
                    (f"vint_n{n}_v", vint), (f"fc_n{n}_mhz", fc / 1e6), (f"peak_n{n}_db", peak)]
    for name, value in figures:
        out(name, value)
    trims = [results[n][0].trim for n in NS if results[n][0].state == "LOCKED"]
    if trims:
        # RV-11: every corner and N must land within codes 2 to 29 (the DAC keeps room at both ends)
        out("trim_min", min(trims))
        out("trim_max", max(trims))
    # the fitted control port and bank release (model/fit.py), for the record
    out("port_tau_ns", p.port_tau * 1e9)
    out("port_a", p.port_a)
    out("release_step_pct", p.release_step * 100)
    out("tau_bank_us", p.tau_bank * 1e6)
    out("k0", k0)
    out("fit_falling_bands", out_falling)    # bands whose f(vint) falls somewhere in compliance
    if 16 in results and results[16][0].state == "LOCKED":
        res16, v16 = results[16]
        k0d, kd = k0_design(p, res16, v16)
        out("k0_design", k0d)
        out("k_design", kd)
        zbw, zpm, zfc, _ = zloop.bw_pm(p, 16, res16.band, v16, res16.trim)
        out("bw_mhz_n16", zbw / 1e6)
        out("pm_deg_n16", zpm)
        cbw, cpm, cfc, _ = zloop.ct_check(p, 16, res16.band, v16, res16.trim)
        out("ct_bw_mhz_n16", cbw / 1e6)
        out("ct_pm_deg_n16", cpm)
        out("ct_fc_mhz_n16", cfc / 1e6)
    else:
        k0d = None
    t1 = time.time()
    cases, reach, locked, false_unr, margin = dr2(p, k0)
    out("dr2_cases", cases)
    out("dr2_reachable", reach)
    out("dr2_locked_40us", locked)
    out("dr2_false_unreachable", false_unr)
    if math.isfinite(margin):
        out("dr2_worst_vint_margin_mv", margin)
    else:
        failures.append("DR-2: no case locked")
    log(f"DR-2: {time.time() - t1:.0f} s")
    t1 = time.time()
    try:
        out("dr4_k_err_max_pct", dr4(p, k0))
    except RuntimeError as e:
        failures.append(str(e))
    log(f"DR-4: {time.time() - t1:.0f} s")
    t1 = time.time()
    stays, m6, lost6 = dr6(p, k0)
    out("dr6_stays_locked", stays)
    out("dr6_lost_windows", lost6)
    if math.isfinite(m6):
        out("dr6_vint_margin_mv", m6)
    log(f"DR-6: {time.time() - t1:.0f} s")
    if args.write_fit:
        gen = "python3 benches/model.py --write-fit " + args.write_fit + f" (signoff corner {corner})"
        d = p.to_dict()
        with open(args.write_fit, "w") as f:
            # k0: the K0 that gives the design bandwidth from this corner's fit (the register's reset
            # value is the typ one); k0_reset: the register table's value this run calibrated with
            json.dump({"generated_by": gen, **d, "k0": k0d, "k0_reset": k0}, f, indent=1)
            f.write("\n")
    log(f"total {time.time() - t0:.0f} s at {corner}")
    runtime.report()
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError) as e:
        fail(f"{type(e).__name__}: {e}")
