"""cocotb tests of majclk_ctrl with the time model in the loop (tb/harness.py).

Every test is seeded and bounded by cycle counts. Parameters: Params.nominal() (architecture
numbers, no simulation behind them) unless a test names a corner; the corner tests read
model/fits/<corner>.json and fail, saying so, when a fit is missing. Figures for benches/logic.py
go to the JSON file named by $MAJCLK_FIGURES (name = number).
"""
import json
import os

import cocotb
from cocotb.triggers import Timer

from harness import (CORNERS, SN, ST, Bench, calib, corner_params, ideal_delta4, k0_for,
                     nearest_band_true, nominal_params, regmap, state_runs)

A = regmap.ADDR
LOCK_LIMIT_US = 40.0


def figure(name, value):
    path = os.environ.get("MAJCLK_FIGURES")
    if not path:
        return
    d = json.load(open(path)) if os.path.exists(path) else {}
    d[name] = value
    with open(path, "w") as f:
        json.dump(d, f, indent=1)


def status(b):
    return b.rtl.u_regs.sticky.value


def sticky(b, name):
    lsb = regmap.REGISTERS["STATUS"][2][name][0]
    return (int(b.rtl.u_regs.sticky.value) >> (lsb - 5)) & 1


def target_setup(params, f_target):
    """(N, fref_scale) that put f_target at N*fref*scale, N in 12..19 with scale nearest 1."""
    n = min(19, max(12, round(f_target / params.fref)))
    return n, f_target / (n * params.fref)


async def lock_time(b, res, extra=128):
    """Lock time (us) from en to locked set and the phase error staying within 100 ps, read over
    `extra` more cycles; (time, worst |phase error| after it) or (None, None)."""
    if not res["ok"]:
        return None, None
    t_lock = res["end"]
    last_bad = None
    worst = 0.0
    for _ in range(extra):
        await b.step()
        e = abs(b.last_cycle.phase_err)
        worst = max(worst, e)
        if e > 100e-12:
            last_bad = b.cycle
    t = t_lock if last_bad is None else max(t_lock, last_bad + 1)
    return (t - res["t_en"]) * b.T * 1e6, worst


# =================================================================================================
# 1. sequencer
@cocotb.test()
async def test_sequencer(dut):
    """enable -> START -> SEARCH -> NEAREST -> GAIN -> REACH -> TRIM -> RELEASE -> ACQUIRE ->
    LOCKED in that order, with the contract's cycle counts; a register write during calibration
    restarts from START; en = 0 returns to IDLE at once."""
    b = Bench(dut)
    p = nominal_params()
    await b.reset(p, 16, seed=1)
    res = await b.calibrate(16)
    runs = state_runs(res["trace"])
    dut._log.info("state runs: %s", runs)
    names = [s for s, _ in runs]
    assert names == ["IDLE", "START", "SEARCH", "NEAREST", "GAIN", "REACH", "TRIM", "RELEASE",
                     "ACQUIRE", "LOCKED"], names
    cyc = dict(runs)
    rdy_cycles = round(p.t_rdy / b.T)
    settle = regmap.RESET["SETTLE"]
    # START: rdy (the model's t_rdy), its synchroniser (2) and one cycle to see it, 32, SETTLE
    assert rdy_cycles + 32 + settle <= cyc["START"] <= rdy_cycles + 32 + settle + 4, cyc["START"]
    assert cyc["SEARCH"] == 336, cyc["SEARCH"]
    assert cyc["NEAREST"] == 168, cyc["NEAREST"]
    assert cyc["GAIN"] == 552, cyc["GAIN"]
    assert cyc["REACH"] == 2, cyc["REACH"]
    assert cyc["TRIM"] <= 34, cyc["TRIM"]
    assert cyc["RELEASE"] == 18, cyc["RELEASE"]
    assert cyc["ACQUIRE"] >= 128, cyc["ACQUIRE"]
    t, _ = await lock_time(b, res)
    dut._log.info("lock time %.2f us (limit %.0f)", t, LOCK_LIMIT_US)
    figure("seq_lock_us", round(t, 3))
    assert t <= LOCK_LIMIT_US

    # a write to OVR during GAIN restarts from START
    await b.write(A["CTRL"], regmap.pack("CTRL", en=0, n=16))
    await b.step()                 # the register takes the write on one edge, seq on the next
    assert b.rec["state"] == ST["IDLE"]
    await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=16))
    got = await b.run_until(lambda r: r["state"] == ST["GAIN"], 1500)
    assert got is not None
    await b.run(10)
    await b.write(A["OVR"], 0)
    await b.step()
    assert b.rec["state"] == ST["START"], SN[b.rec["state"]]
    # en = 0 at once to IDLE, analog controls to idle
    await b.write(A["CTRL"], regmap.pack("CTRL", en=0, n=16))
    await b.step()
    assert b.rec["state"] == ST["IDLE"]
    await b.step()                 # the analog controls follow the state one edge later
    assert b.rec["bias_en"] == 0 and b.rec["div_rst_n"] == 0


# =================================================================================================
# 2. band search
async def search_to_gain(b, n, limit=1200):
    trace = []
    b.on_cycle.append(lambda bb, rec: trace.append(rec))
    await b.enable(n)
    got = await b.run_until(lambda r: r["state"] in (ST["GAIN"], ST["ERROR"]), limit)
    b.on_cycle.pop()
    return got, trace


def check_search_windows(b, n):
    """The RTL's search and nearest decisions against model/calib.py on the RTL's own counts."""
    P = n >> 2
    srch = [w for w in b.windows if w[1] == ST["SEARCH"]]
    near = [w for w in b.windows if w[1] == ST["NEAREST"]]
    found = 0
    for i, w in enumerate(srch[-4:]):
        bit = 3 - i
        assert w[3] == calib.search_trial(found, bit), (w, found, bit)
        found = calib.search_step(found, bit, w[4])
    assert len(near) >= 2
    c_b, c_n = near[-2][5], near[-1][5]
    assert near[-2][3] == found and near[-1][3] == calib.neighbour(found), (near, found)
    return found, calib.nearest(c_b, c_n, found, P), (c_b, c_n)


@cocotb.test()
async def test_band_search(dut):
    """Targets at each band's centre (vint = vmid) find that band; the search and nearest steps
    follow model/calib.py on the RTL's counts; DR-7 retreat: a divider that has lost count at
    band 15 sends the search back to band 0 once, and a second far-slow result is unreachable."""
    b = Bench(dut)
    p = nominal_params()
    misses = []
    for band in range(16):
        f_t = p.f_osc(band, p.vmid)
        n, s = target_setup(p, f_t)
        await b.reset(p, n, seed=100 + band, fref_scale=s)
        got, trace = await search_to_gain(b, n)
        assert got is not None
        found, chosen, counts = check_search_windows(b, n)
        rtl_band = int(b.rtl.u_seq.u_bs.band.value)
        assert rtl_band == chosen, (band, rtl_band, chosen)
        if rtl_band != band:
            misses.append((band, rtl_band, counts))
        dut._log.info("band %2d target %.1f MHz (N %d, fref x%.3f): search %d, nearest %d %s",
                      band, f_t / 1e6, n, s, found, rtl_band, counts)
    assert not misses, misses

    # DR-7, a divider latched at the top: fb (and clk4) lose 3 edges of 4 at bands 8 and above,
    # while `stuck`; once: band 0 (the retreat) clears it; persistent: it never clears
    def drop_filter(bb, fb, c4):
        if bb.stuck and not bb.persistent and bb.rec["band"] == 0:
            bb.stuck = False
        if bb.stuck and bb.rec["band"] >= 8:
            keep_fb = []
            for t in fb:
                bb.drop += 1
                if bb.drop % 4 == 0:
                    keep_fb.append(t)
            fb, c4 = keep_fb, c4[::4]
        return fb, c4

    for persistent in (False, True):
        await b.reset(p, 16, seed=7)
        b.stuck, b.drop, b.persistent = True, 0, persistent
        b.edge_filter = drop_filter
        got, trace = await search_to_gain(b, 16, limit=2000)
        names = [s for s, _ in state_runs(trace)]
        dut._log.info("retreat (%s): %s", "persistent" if persistent else "latched once", names)
        if persistent:
            assert b.rec["state"] == ST["ERROR"] and sticky(b, "unreachable") == 1, names
            assert names.count("RETREAT") == 1 and b.rec["locked"] == 0, names
        else:
            assert names.count("RETREAT") == 1 and b.rec["state"] == ST["GAIN"], names
            found, chosen, counts = check_search_windows(b, 16)
            rtl_band = int(b.rtl.u_seq.u_bs.band.value)
            assert rtl_band == chosen == nearest_band_true(p, 800e6), (rtl_band, chosen, counts)


# =================================================================================================
# 3. trim (and DR-4)
async def trim_run(b, p, n, band, k0, seed, fref_scale=1.0, phase=0):
    """Gain windows, reach and trim with the band given (OVR.band_ovr): returns the RTL's counts,
    D, reach, code, and the ideal and obtained k. The window phase: the divider starts from reset
    in lockstep with ref, so the phase of the clk4 edges at the windows' start is swept by moving
    the windows by `phase` whole cycles (SETTLE = 100 + phase), the ring's fractional advance a
    cycle doing the rest."""
    await b.reset(p, n, seed=seed, fref_scale=fref_scale)
    await b.write(A["SETTLE"], regmap.RESET["SETTLE"] + phase)
    await b.write(A["OVR"], regmap.pack("OVR", band_ovr=1, band=band))
    await b.write(A["K0"], k0)
    await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=n))
    got = await b.run_until(lambda r: r["state"] in (ST["RELEASE"], ST["ERROR"]), 1500)
    assert got is not None, "no end of TRIM"
    gt = b.rtl.u_seq.u_gt
    c_lo, c_hi = int(gt.c_lo.value), int(gt.c_hi.value)
    code = int(gt.code.value)
    await b.run(2)
    dcount = await b.read(A["DCOUNT"])
    trim_reg = await b.read(A["TRIM"])
    P = n >> 2
    d = calib.delta(c_lo, c_hi)
    out = {"c_lo": c_lo, "c_hi": c_hi, "d": d, "code": code, "trim_reg": trim_reg,
           "dcount": dcount if dcount < 32768 else dcount - 65536,
           "reach_rtl": b.rec["state"] != ST["ERROR"], "reach_py": calib.reachable(c_lo, c_hi, P)}
    if d > 0:
        out["code_py"] = calib.trim_code(d, P, k0)
        d_ideal = ideal_delta4(p, band, n, fref_scale)
        k_ideal = k0 / 16 * 4 * P / d_ideal
        k_got = p.ii[code] / p.ii[16]          # the pumps' fitted law, relative to code 16
        out["k_err_pct"] = 100 * (k_got / k_ideal - 1)
    return out


def check_trim(out):
    assert out["reach_rtl"] == out["reach_py"], out
    assert out["dcount"] == out["d"], out
    if out["reach_py"]:
        assert out["code"] == out["code_py"] == out["trim_reg"], out


@cocotb.test()
async def test_trim(dut):
    """Trim code equal to model/calib.py's on the same counts, bit for bit, for N = 12..19 at
    three window phases each (seeds), at the band nearest each target (nominal parameters);
    DR-4: the obtained k within 6% of the ideal k."""
    b = Bench(dut)
    p = nominal_params()
    worst = 0.0
    for n in range(12, 20):
        band = nearest_band_true(p, n * p.fref)
        for ph in (0, 3, 7):
            out = await trim_run(b, p, n, band, k0_for(p), 11, phase=ph)
            check_trim(out)
            worst = max(worst, abs(out["k_err_pct"]))
            dut._log.info("N %d band %d phase %d: c_lo %d c_hi %d D %d code %d (py %d) k err %.2f%%",
                          n, band, ph, out["c_lo"], out["c_hi"], out["d"], out["code"],
                          out["code_py"], out["k_err_pct"])
    figure("trim_k_err_pct_nominal", round(worst, 3))
    assert worst <= 6.0, worst


async def dr4_corner(dut, corner):
    b = Bench(dut)
    p, k0 = corner_params(corner)
    worst = 0.0
    for n in range(12, 20):
        band = nearest_band_true(p, n * p.fref)
        for ph in (0, 5):
            out = await trim_run(b, p, n, band, k0, 21, phase=ph)
            check_trim(out)
            assert out["reach_py"], out
            worst = max(worst, abs(out["k_err_pct"]))
            dut._log.info("%s N %d band %d phase %d: D %d code %d k err %.2f%%", corner, n, band,
                          ph, out["d"], out["code"], out["k_err_pct"])
    figure(f"dr4_k_err_pct_{corner}", round(worst, 3))
    assert worst <= 6.0, (corner, worst)


@cocotb.test()
async def test_dr4(dut):
    """DR-4 at each corner's fit (model/fits/*.json) with the design K0 (the K0
    register's reset value, K0_RESET): N = 12..19, two window phases each,
    trim bit-exact against model/calib.py and k within 6% of ideal. A missing fit fails."""
    missing = []
    for corner in CORNERS:
        try:
            await dr4_corner(dut, corner)
        except AssertionError as e:
            if "is missing" in str(e):
                missing.append(corner)
            else:
                raise
    assert not missing, f"fits missing for {missing}: DR-4 not run there"


# =================================================================================================
# 4. lock detection
async def lock(b, p, n=16, seed=3, k0=None):
    await b.reset(p, n, seed=seed)
    res = await b.calibrate(n, k0=k0)
    assert res["ok"], [s for s, _ in state_runs(res["trace"])]
    return res


async def wait_unlock(b, limit):
    """Cycles until locked falls (or None)."""
    return await b.run_until(lambda r: r["locked"] == 0, limit)


@cocotb.test()
async def test_lock_detect(dut):
    """Lock after two good windows (|count - 64| <= 1, no lkd); loss of lock on a window of 66
    and of 62 (two extra or two missing fb edges) and on lkd in 8 of a window's 64 cycles; lkd in
    7 does not lose it."""
    b = Bench(dut)
    p = nominal_params()
    res = await lock(b, p)
    acq = [w for w in b.ld_windows if w[1] == ST["ACQUIRE"]]
    dut._log.info("ACQUIRE windows (cycle, state, count, lkd cycles): %s", acq)
    good = [abs(w[2] - 64) <= 1 and w[3] == 0 for w in acq]
    assert good[-1] and good[-2], acq
    assert not any(good[i] and good[i + 1] for i in range(len(good) - 2)), acq

    # Count off by 2: k fb edges added (k > 0) or dropped (k < 0) at the middle of a window, once
    # a window, until locked falls (at most 4 windows). In lock fb sits at the sampling edge, so a
    # window reads 63 to 65 by itself and k = 2 gives 62 to 66: locked must fall at the first
    # window that reads |count - 64| >= 2, and not at one that reads within 1.
    async def off_by(k):
        def f(bb, fb, c4):
            if int(bb.rtl.u_seq.u_ld.tc.value) == 30 and fb:
                if k > 0:
                    fb = sorted(fb + [fb[0] + 2e-9 * (i + 1) for i in range(k)])
                else:
                    fb = fb[:0]
                    bb.drop_next = -k - 1
            elif getattr(bb, "drop_next", 0) and fb:
                bb.drop_next -= 1
                fb = []
            return fb, c4
        b.drop_next = 0
        b.edge_filter = f
        n0 = len(b.ld_windows)
        got = await wait_unlock(b, 4 * 64 + 4)
        b.edge_filter = None
        wins = [w for w in b.ld_windows[n0:] if w[1] == ST["LOCKED"]]
        return got, wins

    for k in (+2, -2):
        got, wins = await off_by(k)
        dut._log.info("count off by %+d: locked fell after %s cycles; windows %s", k, got, wins)
        assert got is not None, (k, wins)
        assert abs(wins[-1][2] - 64) >= 2 or wins[-1][3] >= 8, wins
        assert all(abs(w[2] - 64) <= 1 and w[3] < 8 for w in wins[:-1]), wins
        assert sticky(b, "lol_sticky") == 1
        await b.write(A["STATUS"], 1 << 5)              # w1c lol_sticky
        await b.run(4)
        assert sticky(b, "lol_sticky") == 0
        res = await b.run_until(lambda r: r["locked"] == 1, 3000)
        assert res is not None, "no relock"

    # lkd in 7 cycles of one window: no loss; in 8: loss
    for nl, lose in ((7, False), (8, True)):
        await b.run_until(lambda r: int(b.rtl.u_seq.u_ld.tc.value) == 5, 70)
        c0 = b.cycle
        b.lkd_force = lambda c, c0=c0, nl=nl: 1 if c0 <= c < c0 + nl else 0
        got = await wait_unlock(b, 2 * 64 + 4)
        b.lkd_force = None
        dut._log.info("lkd in %d cycles: locked fell after %s", nl, got)
        assert (got is not None) == lose, (nl, got)


# =================================================================================================
# 5. registers
@cocotb.test()
async def test_registers(dut):
    """Reset values (from the register table), read/write of the rw registers, read-only ones
    unchanged by writes, CTRL.restart reads 0, w1c sticky bits, bad N flagged."""
    b = Bench(dut)
    p = nominal_params()
    await b.reset(p, 16)
    live_reset = {"STATUS": ST["IDLE"], "BAND": 8, "TRIM": 16, "DCOUNT": 0}
    for name, (addr, _, _) in regmap.REGISTERS.items():
        v = await b.read(addr)
        want = live_reset.get(name, regmap.RESET[name])
        assert v == want, (name, hex(v), hex(want))
        assert regmap.RESET[name] == want, name
    # rw registers (en = 0 kept, so nothing starts)
    for name, pat in (("OVR", 0x5A5), ("K0", 0xBEEF), ("SETTLE", 0x0123), ("CTRL", 0x001C)):
        await b.write(A[name], pat)
        assert await b.read(A[name]) == pat, name
    await b.write(A["CTRL"], 0x0040 | 0x0020)          # restart bit: a pulse, reads 0
    assert await b.read(A["CTRL"]) == 0x0020
    await b.write(A["OVR"], 0)
    for name in ("BAND", "DCOUNT", "TRIM"):
        before = await b.read(A[name])
        await b.write(A[name], 0xFFFF)
        assert await b.read(A[name]) == before, name
    # bad N: flagged, nothing starts, no lock; w1c clears it once en is down
    for bad in (0, 11, 20, 31):
        await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=bad))
        await b.run(3)
        st = await b.read(A["STATUS"])
        assert regmap.field("STATUS", "bad_n", st) == 1 and regmap.field("STATUS", "state", st) == 0
        assert b.rec["bias_en"] == 0 and b.rec["locked"] == 0 and int(dut.irq.value) == 1
        await b.write(A["CTRL"], regmap.pack("CTRL", en=0, n=bad))
        await b.write(A["STATUS"], 0x0000)               # writing 0 clears nothing
        assert regmap.field("STATUS", "bad_n", await b.read(A["STATUS"])) == 1
        await b.write(A["STATUS"], 1 << 8)
        assert regmap.field("STATUS", "bad_n", await b.read(A["STATUS"])) == 0
        assert int(dut.irq.value) == 0
    # w1c on each sticky bit: set them all through the logic's set inputs' paths is slow, so
    # check the mask: writing 1s to state and locked does nothing
    await b.write(A["STATUS"], 0x001F)
    assert await b.read(A["STATUS"]) == 0


# =================================================================================================
# DR-1
@cocotb.test()
async def test_dr1(dut):
    """DR-1: pfd en low, cp_prop hold high and the preset on, every cycle from bias_en to the
    release; the release on one edge, divctl reset low the one cycle before it; vint at vlo, then
    vhi, in the gain windows. N = 12 and 19."""
    b = Bench(dut)
    p = nominal_params()
    for n in (12, 19):
        await b.reset(p, n, seed=5)
        res = await b.calibrate(n)
        assert res["ok"]
        tr = res["trace"]
        i0 = next(i for i, r in enumerate(tr) if r["bias_en"])
        irel = next(i for i, r in enumerate(tr) if r["en_pfd"])
        for r in tr[i0:irel]:
            assert r["en_pfd"] == 0 and r["hold"] == 1 and r["preset"] == 1, r
        r = tr[irel]
        assert r["hold"] == 0 and r["preset"] == 0, r
        lows = [i for i, r in enumerate(tr[i0:], i0) if r["div_rst_n"] == 0]
        assert lows == [irel - 1], (lows, irel)
        gain = [r for r in tr if r["state"] == ST["GAIN"]]
        psels = [g["psel"] for g in gain[1:]]              # the first GAIN cycle shows NEAREST's
        assert set(psels[:270]) == {0} and set(psels[-270:]) == {2}, set(psels)
        dut._log.info("N %d: loop open %d cycles, released at cycle %d", n, irel - i0, irel)


# =================================================================================================
# DR-2: the target swept across every adjacent band pair
NOMINAL_REF = 20e-9      # lock time is counted in cycles at the 50 MHz reference


def dr2_targets(p, per_pair):
    """Targets on a 0.1% grid across each adjacent band pair (from band b's centre to band b+1's,
    at vint = vmid): `per_pair` evenly spaced grid points, plus the three grid points nearest the
    pair's midpoint, where the nearest-band choice flips. A subsample of the full grid (about 60
    points a pair), chosen to fit the bench's time."""
    out = []
    for bnd in range(15):
        f0, f1 = p.f_osc(bnd, p.vmid), p.f_osc(bnd + 1, p.vmid)
        grid = []
        f = f0
        while f <= f1:
            grid.append(f)
            f *= 1.001
        idx = {round(i * (len(grid) - 1) / (per_pair - 1)) for i in range(per_pair)}
        mid = min(range(len(grid)), key=lambda i: abs(grid[i] - (f0 + f1) / 2))
        idx |= {max(0, mid - 1), mid, min(len(grid) - 1, mid + 1)}
        out += [(bnd, grid[i]) for i in sorted(idx)]
    return out


async def dr2(dut, corner, per_pair):
    if corner == "nominal":
        p = nominal_params()
        k0 = k0_for(p)
    else:
        p, k0 = corner_params(corner)
    b = Bench(dut)
    targets = dr2_targets(p, per_pair)
    n_lock40, n_false_unreach, n_fail, n_truly_out = 0, 0, 0, 0
    worst_margin, worst_lock = 1.0, 0.0
    fails = []
    for i, (bnd, f_t) in enumerate(targets):
        # truth from the fitted table: some band reaches f_t with vint inside compliance
        reach = any(p.f_osc(k, p.comp_lo) <= f_t <= p.f_osc(k, p.comp_hi) for k in range(16))
        n, s = target_setup(p, f_t)
        await b.reset(p, n, seed=1000 + i, fref_scale=s)
        res = await b.calibrate(n, k0=k0, limit=3500)
        unreach = sticky(b, "unreachable")
        if not reach:
            n_truly_out += 1
            if res["ok"] or not unreach:
                fails.append((bnd, round(f_t / 1e6, 2), "out of reach, not flagged"))
            continue
        if not res["ok"]:
            n_fail += 1
            n_false_unreach += unreach
            fails.append((bnd, round(f_t / 1e6, 2), SN[res["state"]]))
            continue
        t, _ = await lock_time(b, res)
        t_cycles = t / (b.T * 1e6)
        t_us = t_cycles * NOMINAL_REF * 1e6
        worst_lock = max(worst_lock, t_us)
        if t_us <= LOCK_LIMIT_US:
            n_lock40 += 1
        else:
            fails.append((bnd, round(f_t / 1e6, 2), f"lock {t_us:.1f} us"))
        v = b.last_vint
        margin = min(v - p.comp_lo, p.comp_hi - v)
        if margin < 0:
            fails.append((bnd, round(f_t / 1e6, 2), f"vint {v:.3f} V"))
        worst_margin = min(worst_margin, margin)
    dut._log.info("DR-2 %s: K0 %d (register reset value %d); %d targets (%d a pair of the 0.1%% "
                  "grid), %d out of every band's reach by the fitted table; %d lock within "
                  "40 us, %d false unreachable, %d no lock; worst lock %.1f us; worst vint margin "
                  "to compliance %.1f mV; misses %s", corner, k0, regmap.K0_RESET, len(targets),
                  per_pair + 3, n_truly_out, n_lock40, n_false_unreach, n_fail, worst_lock,
                  worst_margin * 1e3, fails[:10])
    figure(f"dr2_{corner}_out_of_reach", n_truly_out)
    figure(f"dr2_{corner}_cases", len(targets))
    figure(f"dr2_{corner}_lock40", n_lock40)
    figure(f"dr2_{corner}_false_unreachable", n_false_unreach)
    figure(f"dr2_{corner}_worst_lock_us", round(worst_lock, 2))
    figure(f"dr2_{corner}_vint_margin_mv", round(worst_margin * 1e3, 1))
    assert not fails, fails


@cocotb.test()
async def test_dr2_nominal(dut):
    """DR-2 at the nominal parameters: every pair, 4 grid points and the flip point's 3."""
    await dr2(dut, "nominal", 4)


def _dr2_test(corner):
    async def t(dut):
        await dr2(dut, corner, 8)
    t.__name__ = f"test_dr2_{corner}"
    t.__qualname__ = t.__name__
    t.__doc__ = (f"DR-2 at the {corner} fit (model/fits/{corner}.json), design K0: every adjacent "
                 "band pair, 8 points of the 0.1% grid and the 3 beside the flip point")
    return cocotb.test()(t)


test_dr2_typ = _dr2_test("typ")
test_dr2_slow = _dr2_test("slow")
test_dr2_slow_cold = _dr2_test("slow_cold")
test_dr2_fast = _dr2_test("fast")
test_dr2_fast_hot = _dr2_test("fast_hot")


# =================================================================================================
# DR-5
@cocotb.test()
async def test_dr5_ref_stop(dut):
    """ref stopped 2 us in lock: locked falls within two windows (the watchdog, about 8 fb edges),
    pfd en drops with it, ref_lost is flagged, and the sequence restarts and locks when ref
    returns."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p)
    c0 = b.cycle + 1
    stop = round(2e-6 / b.T)
    b.ref_plan = lambda c: not (c0 <= c < c0 + stop)
    fell = await b.run_until(lambda r: r["locked"] == 0, 2 * 64)
    dut._log.info("ref stopped at cycle %d: locked fell after %s cycles, en_pfd %d", c0, fell,
                  b.rec["en_pfd"])
    assert fell is not None and b.rec["en_pfd"] == 0
    figure("dr5_ref_stop_cycles", fell)
    await b.run(c0 + stop + 4 - b.cycle)
    names = set()
    b.on_cycle.append(lambda bb, rec: names.add(SN[rec["state"]]))
    got = await b.run_until(lambda r: r["locked"] == 1, 3000)
    b.on_cycle.pop()
    assert sticky(b, "ref_lost") == 1 and "START" in names, names
    assert got is not None, "no relock after ref returned"
    dut._log.info("relocked %d cycles after ref returned", got)


@cocotb.test()
async def test_dr5_runt(dut):
    """A runt ref pulse (1 ns, at the middle of a period) in lock: loss of lock within two
    windows."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p)
    b.runt = True
    fell = await b.run_until(lambda r: r["locked"] == 0, 2 * 64)
    dut._log.info("runt: locked fell after %s cycles; windows %s", fell, b.ld_windows[-3:])
    figure("dr5_runt_cycles", -1 if fell is None else fell)
    assert fell is not None


@cocotb.test()
async def test_dr5_fb_stop(dut):
    """fb (and clk4) stopped in lock: locked falls within two windows (the window that holds the
    stop reads short: loss of lock, restart); the restarted search's first window reads 0:
    fb_dead and ERROR, no lock claimed."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p)
    b.fb_dead = True
    fell = await b.run_until(lambda r: r["locked"] == 0, 2 * 64)
    dut._log.info("fb stopped: locked fell after %s cycles", fell)
    figure("dr5_fb_stop_cycles", -1 if fell is None else fell)
    assert fell is not None
    err = await b.run_until(lambda r: r["state"] == ST["ERROR"] or r["locked"] == 1, 1000)
    dut._log.info("then ERROR after %s cycles, fb_dead %d", err, sticky(b, "fb_dead"))
    assert err is not None and b.rec["state"] == ST["ERROR"] and sticky(b, "fb_dead") == 1


DR5_WINDOWS = 10_000


@cocotb.test()
async def test_dr5_sweep(dut):
    """10^4 locked windows with fb swept over +-300 ps around the sampling (ref) edge, in 1 ps
    steps, up and down, with 0 and +-1 fs among them: no loss of lock. fb and clk4 come from the
    HDL generator of tb_top (one Python wake-up a window)."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p, n=16)
    falls0 = int(dut.locked_falls.value)
    dut.gen_p.value = 4
    dut.gen_off_fs.value = 0
    # hand-over: gen = 1, written now (just after tick k-1), makes the generator's first fb at
    # tick k+1 (+ off); the model's edges still come for period k, less any in its last 1 ns (the
    # generator's first edge stands for it); then the model's edges stop
    dut.gen.value = 1
    b.edge_filter = lambda bb, fb, c4: ([t for t in fb if t < bb.T - 1e-9],
                                        [t for t in c4 if t < bb.T - 1e-9])
    await b.step()
    b.edge_filter = None
    b.fb_dead = True
    await b.step()
    T = b.T
    offs, hist = [], {}
    for w in range(DR5_WINDOWS):
        k = w % 1200
        ps = k - 300 if k < 600 else 900 - k           # -300 .. 299, then 300 .. -299
        off = ps * 1000
        if w % 97 == 0:
            off = (0, 1, -1)[(w // 97) % 3]
        offs.append(off)
        dut.gen_off_fs.value = off
        dut.lkd.value = 0
        await Timer(round(64 * T / 1e-15), unit="fs")
        c = int(b.rtl.u_seq.u_ld.win.value)
        hist[c] = hist.get(c, 0) + 1
    falls = int(dut.locked_falls.value) - falls0
    st = int(b.rtl.u_seq.state.value)
    lol = sticky(b, "lol_sticky")
    dut._log.info("%d windows, offsets %d..%d fs: locked fell %d times, lol_sticky %d, state %s; "
                  "window counts read (sampled once a window) %s", DR5_WINDOWS, min(offs),
                  max(offs), falls, lol, SN[st], dict(sorted(hist.items())))
    figure("dr5_windows", DR5_WINDOWS)
    figure("dr5_false_lol", falls + lol)
    assert falls == 0 and lol == 0 and st == ST["LOCKED"]


FS_ = 1e-15


# =================================================================================================
# second review, case 3
@cocotb.test()
async def test_case3_fb_early(dut):
    """fb 3 ns early in lock (the PFD's lkd: a copy of dn 1 ns late is high at the ref edge):
    locked clears within two windows although every count reads 64."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p)
    b.fb_delay = b.T - 3e-9          # one period late less 3 ns: 3 ns early, counts unchanged
    b.lkd_early = True
    fell = await b.run_until(lambda r: r["locked"] == 0, 2 * 64)
    dut._log.info("fb 3 ns early: locked fell after %s cycles; windows %s", fell, b.ld_windows[-2:])
    assert fell is not None and sticky(b, "lol_sticky") == 1


@cocotb.test()
async def test_case3_ring_fast(dut):
    """The ring pushed fast in lock until vint sits at its lower compliance limit and the ring
    still runs 1% fast: counts read 64 or 65, lkd fires, and locked must clear."""
    b = Bench(dut)
    p = nominal_params()
    await lock(b, p)
    band = b.rec["band"]
    f_t = 16 * p.fref
    need = 1.01 * f_t / p.f_osc(band, p.comp_lo) - 1      # the push that leaves it 1% fast
    orig = b.an._mult
    c0 = b.cycle
    ramp = 1000                                            # cycles: slow against the loop
    b.an._mult = lambda t: orig(t) * (1 + need * min(1.0, (b.cycle - c0) / ramp))
    fell = await b.run_until(lambda r: r["locked"] == 0, ramp + 4 * 64)
    v = b.last_vint
    dut._log.info("ring push %.1f%%: locked fell after %s cycles at vint %.3f V (limit %.2f); "
                  "windows %s", 100 * need, fell, v, p.comp_lo, b.ld_windows[-3:])
    assert fell is not None and sticky(b, "lol_sticky") == 1
    assert v <= p.comp_lo + 0.01, v


# =================================================================================================
# second review, case 4
@cocotb.test()
async def test_case4_nearest(dut):
    """Nearest band by clk4 over 64 cycles against 64*P: for N = 12..19, targets near the
    midpoint of the two candidate bands, the RTL keeps the band model/calib.py keeps on the same
    counts, and those counts equal the bench's own count of the clk4 edges it delivered in the
    window."""
    b = Bench(dut)
    p = nominal_params()
    for n in range(12, 20):
        P = n >> 2
        f_t = n * p.fref
        lo = max(bb for bb in range(16) if p.f_osc(bb, p.vmid) <= f_t) if p.f_osc(0, p.vmid) <= f_t else 0
        for frac in (0.45, 0.55):
            f = p.f_osc(lo, p.vmid) + frac * (p.f_osc(min(lo + 1, 15), p.vmid) - p.f_osc(lo, p.vmid))
            s = f / (n * p.fref)
            b.keep_times = True
            await b.reset(p, n, seed=40 + n, fref_scale=s)
            got, _ = await search_to_gain(b, n)
            b.keep_times = False
            assert got is not None
            found, chosen, counts = check_search_windows(b, n)
            rtl_band = int(b.rtl.u_seq.u_bs.band.value)
            assert rtl_band == chosen, (n, rtl_band, chosen, counts)
            near = [w for w in b.windows if w[1] == ST["NEAREST"]][-2:]
            for w in near:
                D = w[0]
                t0, t1 = b.tick_times[D - 64 - 2], b.tick_times[D - 2]
                own = sum(1 for t in b.c4_times if t0 <= t < t1)
                assert own == w[5], (n, w, own)
            truth = min((found, calib.neighbour(found)),
                        key=lambda bb: abs(p.f_osc(bb, p.vmid) - f))
            dut._log.info("N %d target %.1f MHz: candidates %d/%d counts %s (64P = %d): kept %d, "
                          "nearer at vmid %d", n, f / 1e6, found, calib.neighbour(found), counts,
                          64 * P, rtl_band, truth)


# =================================================================================================
# bad N, unreachable
@cocotb.test()
async def test_bad_n(dut):
    """N outside 12..19: bad_n, nothing starts, no lock claim, n to divctl never illegal; a CTRL
    write of a bad N during calibration stops it (IDLE, bad_n)."""
    b = Bench(dut)
    p = nominal_params()
    await b.reset(p, 16)
    for bad in (11, 20, 0, 31):
        await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=bad))
        await b.run(40)
        assert sticky(b, "bad_n") == 1 and b.rec["state"] == ST["IDLE"] and b.rec["bias_en"] == 0
        assert 12 <= int(dut.n.value) <= 19 and b.rec["locked"] == 0
        await b.write(A["CTRL"], regmap.pack("CTRL", en=0, n=16))
        await b.write(A["STATUS"], 1 << 8)
        assert sticky(b, "bad_n") == 0
    await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=16))
    await b.run_until(lambda r: r["state"] == ST["SEARCH"], 500)
    await b.write(A["CTRL"], regmap.pack("CTRL", en=1, n=25))
    await b.run(3)
    assert b.rec["state"] == ST["IDLE"] and sticky(b, "bad_n") == 1, SN[b.rec["state"]]
    assert int(dut.n.value) == 16


@cocotb.test()
async def test_unreachable(dut):
    """Targets outside the bands' reach (15% above band 15 at the upper compliance edge, 15%
    below band 0 at the lower): unreachable flagged, ERROR with the loop open, no lock claimed."""
    b = Bench(dut)
    p = nominal_params()
    for f_t in (1.15 * p.f_osc(15, p.comp_hi), 0.85 * p.f_osc(0, p.comp_lo)):
        n, s = target_setup(p, f_t)
        await b.reset(p, n, seed=9, fref_scale=s)
        res = await b.calibrate(n, limit=3000)
        await b.run(2)
        dut._log.info("target %.0f MHz: %s, band %d", f_t / 1e6,
                      [x for x, _ in state_runs(res["trace"])], b.rec["band"])
        assert not res["ok"] and b.rec["state"] == ST["ERROR"] and sticky(b, "unreachable") == 1
        assert b.rec["en_pfd"] == 0 and b.rec["hold"] == 1 and b.rec["locked"] == 0
        assert not any(r["locked"] for r in res["trace"])
