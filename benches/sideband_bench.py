"""Bench `sideband`: the sideband reader (benches/sideband.py) on synthetic carriers of known index.

Each case of tests/cases/sideband_carriers.json is built as that file's header says (a limited ring
waveform, phase- and amplitude-modulated at fm, on a seeded ngspice-like non-uniform time grid, with
white noise), read with sideband.read(t, x, fm, f0=hint), and compared with the index it was built
with.  Prints, for row sideband_reader (error_db <= 0.1 dB):

    error_db = max over cases |20 log10(beta_read / beta)|
    case_K_error_db       |20 log10(beta_read / beta)|               (K = 1 .. cases)
    case_K_am_error_db    |20 log10(m_read / m)|, cases with AM
    case_K_am_read        m_read, cases without AM (what PM leaks into the AM reading)
    case_K_pm_phase_error_deg, case_K_floor_dbc, case_K_fm_periods
    cases = N

Exits non-zero if a case cannot be read (the reader raised, or gave no finite index).
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import sideband  # noqa: E402

CASES = HERE.parent / "tests" / "cases" / "sideband_carriers.json"


def carrier(case):
    """(t, x) of one case: t_start + seeded steps in step_spread x step_nominal; x as the file's header."""
    rng = np.random.default_rng(case["seed"])
    f0, fm = case["f0_hz"], case["fm_hz"]
    h = case["step_nominal_s"]
    lo, hi = case["step_spread"]
    span = case["record_fm_periods"] / fm
    n = int(span / (h * lo)) + 2                            # enough steps even if all were the shortest
    steps = h * rng.uniform(lo, hi, n)
    t = case["t_start_s"] + np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= case["t_start_s"] + span]
    theta = (2 * np.pi * f0 * t + case["carrier_phase_rad"]
             + case["pm_index"] * np.sin(2 * np.pi * fm * t + case["pm_phase_rad"]))
    wave = np.cos(theta)                                    # fundamental, a_1 = 1
    for hm in case["harmonics"]:
        wave += 10 ** (hm["dbc"] / 20) * np.cos(hm["order"] * theta + hm["phase_rad"])
    am = 1 + case["am_index"] * np.cos(2 * np.pi * fm * t + case["am_phase_rad"])
    x = case["dc_v"] + case["amplitude_v"] * am * wave + case["noise_rms_v"] * rng.standard_normal(len(t))
    return t, x


def wrap_deg(a):
    """An angle in rad to degrees in (-180, 180]."""
    return math.degrees(math.atan2(math.sin(a), math.cos(a)))


def main():
    cases = json.loads(CASES.read_text())["cases"]
    worst = 0.0
    failed = []
    for k, case in enumerate(cases, start=1):
        t, x = carrier(case)
        try:
            r = sideband.read(t, x, case["fm_hz"], f0=case["f0_hint_hz"])
            beta = r["pm_index"]
            if not (math.isfinite(beta) and beta > 0):
                raise ValueError(f"pm_index {beta!r}")
        except ValueError as exc:
            print(f"case {k} ({case['name']}): not read: {exc}", file=sys.stderr)
            failed.append(k)
            continue
        err = abs(20 * math.log10(beta / case["pm_index"]))
        worst = max(worst, err)
        print(f"case_{k}_error_db = {err:.4f}")
        if case["am_index"] > 0:
            print(f"case_{k}_am_error_db = {abs(20 * math.log10(r['am_index'] / case['am_index'])):.4f}")
        else:
            print(f"case_{k}_am_read = {r['am_index']:.3e}")
        print(f"case_{k}_pm_phase_error_deg = {wrap_deg(r['pm_phase'] - case['pm_phase_rad']):.3f}")
        print(f"case_{k}_floor_dbc = {r['floor_dbc']:.1f}")
        print(f"case_{k}_fm_periods = {r['fm_periods']:.2f}")
    print(f"cases = {len(cases) - len(failed)}")
    if failed:
        print(f"cases not read: {failed}", file=sys.stderr)
        return 1
    print(f"error_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
