"""Fast tests of the loop model on params.nominal() (architecture numbers, no ngspice)."""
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


def test_step_response_time_model_agrees_with_zloop():
    p, band, v = nominal_lock_point()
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
    worst = max(abs(tm[k] - r["err_s"][k]) for k in range(100))
    assert worst < 0.01 * 0.5e-9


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
