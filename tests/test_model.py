"""Fast tests of the loop model on params.nominal() (architecture numbers, no ngspice)."""
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import calib, params, seq, timemodel, zloop  # noqa: E402


def nominal_lock_point(n=16, band=6):
    p = params.nominal()
    return p, band, p.vint_for(band, n * p.fref)


def test_zloop_matches_ct_at_low_bandwidth():
    # at a tenth of the design bandwidth the sampling's half-period delay costs almost nothing
    p, band, v = nominal_lock_point()
    bz, pmz, _, _ = zloop.bw_pm(p, 16, band, v, 16, k=0.1)
    bc, pmc, _, _ = zloop.ct_check(p, 16, band, v, 16, k=0.1)
    assert abs(bz / bc - 1) < 0.03
    assert abs(pmz - pmc) < 3


def test_zloop_design_point_is_near_the_architecture():
    # architecture, "Loop": about 2 MHz and a PM above 60 degrees at the nominal numbers
    p, band, v = nominal_lock_point()
    bw, pm, fc, _ = zloop.bw_pm(p, 16, band, v, 16)
    assert 1.5e6 < bw < 2.5e6 and pm > 60 and 1.0e6 < fc < 1.6e6


def step_worst(p, band, v):
    """Largest difference (s) of the time model's and the sampled loop's responses to a 0.5 ns
    reference step, over 100 cycles, from a locked start at band and vint v (N = 16, code 16)."""
    a = timemodel.Analog(p, 16, seed=0)
    ctl = dict(bias_en=1, fast=0, preset=1, psel=1, band=band, trim=16, en_pfd=0, hold=1, div_rst_n=1)
    for _ in range(120):
        a.cycle(ctl)
    a.vint = v
    ctl.update(preset=0, hold=0, en_pfd=1, div_rst_n=0)
    a.cycle(ctl)
    ctl["div_rst_n"] = 1
    for _ in range(1500):
        a.cycle(ctl)
    a.cycle(ctl, period=a.T + 0.5e-9)          # the reference steps 0.5 ns later
    tm = [a.cycle(ctl).phase_err for _ in range(100)]
    r = zloop.step_response(p, 16, band, v, 16, 100 * a.T)
    return max(abs(tm[k] - r["err_s"][k]) for k in range(100))


def test_step_response_time_model_agrees_with_zloop():
    p, band, v = nominal_lock_point()
    assert step_worst(p, band, v) < 0.01 * 0.5e-9


def test_search_hand_case():
    counts = {b: 50 + 2 * b for b in range(16)}     # band 7 reads 64: not kept
    band, trace = calib.search_final(counts)
    assert [t for t, _ in trace] == [8, 4, 6, 7] and band == 6


def test_nearest_hand_cases():
    assert calib.nearest(250, 262, 6, 4) == 6        # 6 and 6 from 256: a tie keeps b
    assert calib.nearest(250, 261, 6, 4) == 7
    assert calib.neighbour(15) == 14 and calib.neighbour(3) == 4


def test_reachable_hand_cases():
    assert calib.reachable(1000, 1040, 4)            # 15840 <= 16384 <= 16800
    assert not calib.reachable(1040, 1080, 4)        # 16480 > 16384
    assert not calib.reachable(1040, 1040, 4)        # no gain
    assert not calib.reachable(1040, 1000, 4)


def test_trim_hand_cases():
    # 120*138*4 = 66240; 16*142*(14 + code): code 15 gives 65888 (352 off), 16 gives 68160
    assert calib.trim_code(142, 4, 138) == 15
    # a tie between codes 10 and 11 (5760 and 6000 around 5880) keeps the lower code
    assert calib.trim_code(15, 1, 49) == 10
    assert calib.retreat(15, 31) and not calib.retreat(15, 32) and not calib.retreat(14, 0)


def test_time_model_locks_at_n16():
    p = params.nominal()
    r = seq.run(p, 16, 138, seed=3)
    assert r.state == "LOCKED" and r.band == 6 and r.lock_us <= 40
    assert abs(r.vint_lock - p.vint_for(6, 800e6)) < 0.005


def test_open_loop_counts_match_edges():
    # the counting path (edges=False) and the edge path give the same counts from the same phase
    p = params.nominal()
    ctl = dict(bias_en=1, fast=0, preset=1, psel=2, band=5, trim=16, en_pfd=0, hold=1, div_rst_n=1)
    a, b = timemodel.Analog(p, 17, seed=9), timemodel.Analog(p, 17, seed=9)
    na = nb = ca = cb = 0
    for _ in range(400):
        x, y = a.cycle(ctl, edges=False), b.cycle(ctl, edges=True)
        na, ca, nb, cb = na + x.n_fb, ca + x.n_clk4, nb + y.n_fb, cb + y.n_clk4
    assert (na, ca) == (nb, cb)
    assert abs(ca / (na * 4) - 1) < 0.01               # clk4 averages f*P/N: P per fb edge


def test_params_json_round_trip():
    p = params.nominal()
    q = params.Params.from_json(p.to_json(generated_by="test"))
    assert q.f(3, 0.55) == p.f(3, 0.55) and q.ii == p.ii and math.isclose(q.c_int, p.c_int)


# ---- the oscillator's control port (RV-7) -------------------------------------------------------
PORT = (17e-9, 1.0)          # the review's fit of the first-cut port (RV-7): tau 17 ns, a 1


def with_port(p, tau, a):
    p.port_tau, p.port_a = tau, a
    p.__dict__.pop("_cache", None)
    return p


def ct_integrate(p, n, band, vint, code, edges, step=0.5e-9, sub=400):
    """The continuous loop integrated by RK4 with `sub` steps a period: the states are the integral
    control vi, the proportional control w (Rp||Cp), the port's q and the fb advance x; at each
    reference edge the error e = -x - step puts a charge impulse T*e into both filters."""
    ki, kp, tau_p, T = zloop.gains(p, n, band, vint, code)
    tau, ap = p.port_tau, p.port_a
    h = T / sub

    def deriv(st):
        vi, w, q, x = st
        c = vi + w
        return (0.0, -w / tau_p, ((1 + ap) * c - q) / tau, -ap * c + q)
    st = (0.0, 0.0, 0.0, 0.0)
    y = []
    for _ in range(edges):
        vi, w, q, x = st
        y.append(-x)
        e = -x - step
        st = (vi + ki * T * e, w + kp * T * e / tau_p, q, x)
        for _ in range(sub):
            k1 = deriv(st)
            k2 = deriv(tuple(s + h / 2 * d for s, d in zip(st, k1)))
            k3 = deriv(tuple(s + h / 2 * d for s, d in zip(st, k2)))
            k4 = deriv(tuple(s + h * d for s, d in zip(st, k3)))
            st = tuple(s + h / 6 * (d1 + 2 * d2 + 2 * d3 + d4) for s, d1, d2, d3, d4 in zip(st, k1, k2, k3, k4))
    return y


def test_step_response_with_port_matches_ct_integration():
    # the exact modal discretisation against a fine-step integration of the same continuous loop
    p, band, v = nominal_lock_point()
    with_port(p, *PORT)
    edges = 60
    r = zloop.step_response(p, 16, band, v, 16, (edges - 1) / p.fref)
    y = ct_integrate(p, 16, band, v, 16, edges)
    assert max(abs(a - b) for a, b in zip(r["y_s"], y)) < 1e-6 * 0.5e-9


def test_step_response_with_port_near_double_pole():
    # port_tau on Rp*Cp: the nudged closed forms still match the integration
    p, band, v = nominal_lock_point()
    with_port(p, p.rp * p.cp, 0.9)
    r = zloop.step_response(p, 16, band, v, 16, 39 / p.fref)
    y = ct_integrate(p, 16, band, v, 16, 40)
    assert max(abs(a - b) for a, b in zip(r["y_s"], y)) < 1e-6 * 0.5e-9


def test_open_loop_z_is_the_transform_of_g():
    # H(z) = T * sum_m g(mT) z^-m with g from the same partial fractions, summed numerically
    p, band, v = nominal_lock_point()
    with_port(p, *PORT)
    ki, kp, tau_p, T = zloop.gains(p, 16, band, v, 16)
    tau, ap = PORT
    c1, cpa, cpb = (1 + ap) * tau, (tau_p + ap * tau) / (tau_p - tau), (1 + ap) * tau / (tau_p - tau)

    def g(t):
        return (ki * (t - c1 * (1 - math.exp(-t / tau)))
                + kp * (1 - cpa * math.exp(-t / tau_p) + cpb * math.exp(-t / tau)))
    assert abs(g(0.0)) < 1e-9 * kp
    for f in (0.3e6, 2e6, 9e6):
        zi = complex(math.cos(2 * math.pi * f * T), -math.sin(2 * math.pi * f * T))
        # the ramp's and the constant's sums do not converge on the unit circle: take them in
        # closed form, sum the decaying modes
        const = kp - ki * c1
        rest = sum(T * (g(m * T) - ki * m * T - const) * zi ** m for m in range(1, 3000))
        direct = ki * T**2 * zi / (1 - zi) ** 2 + T * const * zi / (1 - zi) + rest
        h = zloop.open_loop_z(p, 16, band, v, 16, [f])[0]
        assert abs(h - direct) < 1e-6 * abs(h)


def test_port_lag_lowers_the_phase_margin():
    # with the port the margin falls by about the port's lag at the crossover
    p, band, v = nominal_lock_point()
    _, pm0, fc0, _ = zloop.bw_pm(p, 16, band, v, 16)
    with_port(p, *PORT)
    _, pm1, fc1, _ = zloop.bw_pm(p, 16, band, v, 16)
    w = 2 * math.pi * fc1
    lag = math.degrees(math.atan(w * PORT[0]) + math.atan(w * PORT[1] * PORT[0]))
    assert 10 < pm0 - pm1 and abs((pm0 - pm1) - lag) < 4
    # the continuous-time check carries P(s) as well, and agrees at a low bandwidth
    bz, pmz, _, _ = zloop.bw_pm(p, 16, band, v, 16, k=0.1)
    bc, pmc, _, _ = zloop.ct_check(p, 16, band, v, 16, k=0.1)
    assert abs(bz / bc - 1) < 0.03 and abs(pmz - pmc) < 3


def test_time_model_port_follows_a_band_step():
    # the control asks for a step of f_s; the ring starts the wrong way (-a of the step) and
    # follows as 1 - (1 + a)*exp(-t/tau)
    p = with_port(params.nominal(), *PORT)
    a = timemodel.Analog(p, 16, seed=0)
    ctl = dict(bias_en=1, fast=1, preset=1, psel=1, band=5, trim=16, en_pfd=0, hold=1, div_rst_n=1)
    for _ in range(200):
        c = a.cycle(ctl)
    f_old = c.f_osc
    ctl["band"] = 6
    f_new = p.f(6, a.vint)
    got = [a.cycle(ctl).f_osc for _ in range(4)]
    for k, f in enumerate(got, 1):
        want = f_new - (1 + PORT[1]) * (f_new - f_old) * math.exp(-k * a.T / PORT[0])
        assert abs(f - want) < 1e-6 * f_new


def test_step_response_time_model_agrees_with_zloop_with_port():
    p = with_port(params.nominal(), *PORT)
    band = 6
    v = p.vint_for(band, 16 * p.fref)
    assert step_worst(p, band, v) < 0.01 * 0.5e-9


def test_fit_json_without_port_is_refused():
    d = json.loads(params.nominal().to_json())
    del d["port_tau"], d["port_a"]
    try:
        params.Params.from_json(json.dumps(d))
    except ValueError as e:
        assert "modelfit" in str(e)
    else:
        raise AssertionError("a fit without the port response was accepted")


def test_release_fit():
    # second review case 2: an exponential through the 2 us and 5 us points, else the 5 us value held
    from model import fit
    step, tau, _ = fit.release_fit(0.008, 0.004)
    assert math.isclose(tau, 3e-6 / math.log(2)) and math.isclose(step * math.exp(-2e-6 / tau), 0.008)
    step, tau, note = fit.release_fit(0.004, 0.005)
    assert step == 0.005 and tau == fit.TAU_BANK_FLAT and "no decay" in note


def test_ring_pass_early_stop_only_shortens():
    # the early stop keeps the pass's step and never runs longer than the estimate's own stop
    from model import fit
    full, t_full = fit.ring_pass("x", 6, 0.6, 0.0, 800e6, vdd=1.2)
    short, t_short = fit.ring_pass("x", 6, 0.6, 0.0, 800e6, stop=(800e6, 1.2), vdd=1.2)
    longer, _ = fit.ring_pass("x", 6, 0.6, 0.0, 800e6, stop=(100e6, 1.2), vdd=1.2)
    tran = [t.split("\n")[[i for i, x in enumerate(t.split("\n")) if x.startswith("tran")][0]].split()
            for t in (full, short, longer)]
    assert t_full == t_short and tran[0][1] == tran[1][1] and float(tran[1][2]) < float(tran[0][2])
    assert tran[2] == tran[0]


def test_fit_differences_finds_a_changed_number_and_ignores_the_run():
    # the model bench holds model/fits/CORNER.json to its own fit with this comparison (the loop
    # bench reads the file instead of fitting): a changed table entry is found, where and how long
    # the fit ran is not
    a = params.nominal().to_dict()
    a["provenance"].update(netlist="/one/run/cells.spice", seconds=500.0)
    b = json.loads(json.dumps(a))
    b["provenance"].update(netlist="/another/run/cells.spice", seconds=900.0)
    assert params.fit_differences({"generated_by": "x", "k0": 217, **a}, b) == []
    b["f_table"][3][2] *= 1.001
    b["port_tau"] = 2e-9
    d = params.fit_differences(a, b)
    assert len(d) == 2 and d[0].startswith("f_table.3.2:") and d[1].startswith("port_tau:")
    # a fit in memory (tuples in drift_pts) against the same fit read back from its file (lists)
    p = params.nominal()
    p.drift_pts = [(-40.0, 0.011), (27.0, 0.0), (125.0, 0.0027)]
    assert params.fit_differences(json.loads(p.to_json()), p.to_dict()) == []
    b = json.loads(json.dumps(a))
    b["ii"] = b["ii"][:-1]
    del b["drift_pts"]
    assert len(params.fit_differences(a, b)) == 2


def test_frequency_map_goes_through_its_passes_and_follows_a_smooth_curve():
    # model/fit.py takes the table and Kvp from f(vbn), a natural cubic spline of ln f over vbn through
    # the ring passes: it must return each pass's frequency and follow a smooth f(vbn) between them
    from model import fit
    def f(x):
        return 3e9 * (x - 0.3) ** 1.3
    knots = [0.35 + 0.012 * k for k in range(20)]
    fmap = fit.frequency_map([(x, f(x)) for x in reversed(knots)])
    assert all(abs(fmap(x) / f(x) - 1) < 1e-12 for x in knots)
    assert all(abs(fmap(x + 0.006) / f(x + 0.006) - 1) < 2e-4 for x in knots[2:-2])
    # its difference over a few mV, as Kvp takes it
    x, dx = knots[9] + 0.003, 0.002
    assert abs((fmap(x + dx) - fmap(x - dx)) / (2 * dx) / (1.3 * f(x) / (x - 0.3)) - 1) < 2e-3
    # a spline reproduces a straight line exactly; the knots must rise
    line = fit.spline([0.0, 1.0, 2.5, 3.0], [1.0, 3.0, 6.0, 7.0])
    assert abs(line(1.7) - 4.4) < 1e-12
    try:
        fit.spline([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    except fit.spice.SpiceError:
        pass
    else:
        raise AssertionError("a spline on knots that do not rise")


def test_closed_loop_without_clk4_edges_is_the_same_sequence():
    # model/seq.py's run() skips the closed loop's clk4 edges (nothing reads them there): every result
    # must be the same to the last digit as with them
    p, band, v = nominal_lock_point()
    a = seq.run(p, 17, 138, seed=3)
    s = seq.Sequencer(timemodel.Analog(p, 17, seed=3), 17, 138)
    assert s.clk4_edges
    if s.calibrate():
        s.release_and_acquire(4000)
    b = s.res
    assert a.locked and b.locked
    assert (a.band, a.trim, a.lock_cycle, a.lock_us, a.vint_lock, a.vint_min, a.vint_max, a.lost) == \
        (b.band, b.trim, b.lock_cycle, b.lock_us, b.vint_lock, b.vint_min, b.vint_max, b.lost)
