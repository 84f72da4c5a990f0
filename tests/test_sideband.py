"""The sideband reader (benches/sideband.py) on short synthetic carriers: the index, the AM/PM split,
the phases, and the limits where it must refuse to read.  Runs in a few seconds."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sideband  # noqa: E402
import sideband_bench  # noqa: E402

BASE = {
    "f0_hz": 780.321e6, "fm_hz": 20e6, "pm_index": 2e-3, "pm_phase_rad": 0.5,
    "am_index": 0.0, "am_phase_rad": 0.0, "amplitude_v": 0.4, "carrier_phase_rad": 0.2, "dc_v": 0.0,
    "harmonics": [{"order": 3, "dbc": -11.0, "phase_rad": 0.3}, {"order": 5, "dbc": -18.0, "phase_rad": 0.9}],
    "record_fm_periods": 6.37, "t_start_s": 40e-9, "step_nominal_s": 1 / (200 * 780.321e6),
    "step_spread": [0.5, 1.5], "noise_rms_v": 4e-6, "seed": 11,
}


def case(**kw):
    c = copy.deepcopy(BASE)
    c.update(kw)
    return c


def wrap(a):
    return math.atan2(math.sin(a), math.cos(a))


def test_pure_pm():
    c = case()
    r = sideband.read(*sideband_bench.carrier(c), c["fm_hz"], f0=780e6)
    assert abs(20 * math.log10(r["pm_index"] / c["pm_index"])) < 0.05
    assert abs(wrap(r["pm_phase"] - c["pm_phase_rad"])) < 1e-2
    assert r["am_index"] < 1e-2 * c["pm_index"]
    assert abs(r["f0"] / c["f0_hz"] - 1) < 1e-8
    assert abs(r["carrier"] / 0.4 - 1) < 1e-4                     # the fundamental's amplitude
    assert abs(20 * math.log10(r["pm_index_zc"] / c["pm_index"])) < 0.2


def test_pure_am_reads_no_pm():
    c = case(pm_index=1e-9, am_index=4e-3, am_phase_rad=-1.0)     # 1e-9: below any floor
    r = sideband.read(*sideband_bench.carrier(c), c["fm_hz"])
    assert abs(20 * math.log10(r["am_index"] / 4e-3)) < 0.05
    assert abs(wrap(r["am_phase"] + 1.0)) < 1e-2
    assert r["pm_index"] < 1e-2 * 4e-3
    # AM sidebands are symmetric: U = L* ; PM ones antisymmetric: U = -L*
    assert abs(r["upper"] - np.conj(r["lower"])) < 1e-2 * abs(r["upper"])


def test_am_and_pm_split():
    c = case(pm_index=1e-3, am_index=2e-3, am_phase_rad=2.0)
    r = sideband.read(*sideband_bench.carrier(c), c["fm_hz"])
    assert abs(20 * math.log10(r["pm_index"] / 1e-3)) < 0.05
    assert abs(20 * math.log10(r["am_index"] / 2e-3)) < 0.05
    assert abs(wrap(r["pm_phase"] - 0.5)) < 1e-2 and abs(wrap(r["am_phase"] - 2.0)) < 1e-2


def test_frequency_drift_is_taken_out():
    c = case(fm_hz=5e6, record_fm_periods=4.4, pm_index=3e-4)
    t, _ = sideband_bench.carrier(c)
    span = t[-1] - t[0]
    theta = (2 * np.pi * c["f0_hz"] * t + 2 * np.pi * 2e-6 * c["f0_hz"] * (t - t[0]) ** 2 / span
             + 3e-4 * np.sin(2 * np.pi * 5e6 * t + 0.5))          # f0 moves by 4 ppm over the record
    r = sideband.read(t, 0.4 * np.cos(theta), 5e6)
    assert abs(20 * math.log10(r["pm_index"] / 3e-4)) < 0.02
    assert abs(r["drift_hz"] / (4e-6 * c["f0_hz"]) - 1) < 1e-2


def test_refuses_short_record():
    c = case(record_fm_periods=3.5)
    with pytest.raises(ValueError, match="periods of fm"):
        sideband.read(*sideband_bench.carrier(c), c["fm_hz"])


def test_refuses_sideband_under_floor():
    c = case(pm_index=1e-7, noise_rms_v=4e-5)
    with pytest.raises(ValueError, match="above the record's floor"):
        sideband.read(*sideband_bench.carrier(c), c["fm_hz"])


def test_refuses_fm_above_half_f0():
    c = case(fm_hz=400e6, record_fm_periods=200)
    with pytest.raises(ValueError, match="not below f0/2"):
        sideband.read(*sideband_bench.carrier(c), c["fm_hz"])


def test_refuses_unsorted_time():
    t, x = sideband_bench.carrier(case())
    t[100] = t[99]
    with pytest.raises(ValueError, match="strictly increasing"):
        sideband.read(t, x, 20e6)


def test_cases_file_is_well_formed():
    cases = json.loads((ROOT / "tests" / "cases" / "sideband_carriers.json").read_text())["cases"]
    assert len(cases) >= 8
    for c in cases:
        assert abs(c["step_nominal_s"] * 200 * c["f0_hz"] - 1) < 1e-5
        assert c["record_fm_periods"] >= sideband.MIN_FM_PERIODS
