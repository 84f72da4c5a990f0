#!/usr/bin/env python3
"""Generator of the PNG plots in docs/ (committed with this script, which made them).

    python3 tools/plots.py [--run DIR]   every plot whose run's output exists; DIR is a signoff
                                         run's folder (default build/signoff/majclk, what
                                         `signoff run signoff/majclk.toml` leaves)

- docs/tuning_typ.png, docs/tuning_slow.png, docs/tuning_fast.png: the band plan at that corner,
  from the `bands` bench's output in the run (DIR/spec/bands/CORNER/command.log: each band's
  frequency at the integral pump's two compliance edges; the two points of a band are joined by
  a straight line, which the ring is not).
- docs/lock_enable.png: the time model (model/seq.py with model/timemodel.py) from enable to lock
  at N = 16 with the typ fit (model/fits/typ.json) and the register table's K0: the oscillator's
  frequency, vint and the sequencer's state, cycle by cycle. No simulation: the model alone.
- docs/behav_lock.png: the behavioural reference loop, from `make behav` (behav_lock.dat).
"""
import re
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOCS = ROOT / "docs"
SIM = ROOT / "build" / "signoff"


def figures(log):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def save(fig, ax, title, xlabel, ylabel, out):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    fig.axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def tuning(log, out, corner):
    f = figures(log)
    lo, hi = f["comp_lo_v"], f["comp_hi_v"]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for b in range(16):
        ax.plot([lo, hi], [f[f"f_b{b}_lo_mhz"], f[f"f_b{b}_hi_mhz"]], lw=1,
                color=plt.cm.viridis(b / 15))
    ax.axhspan(600, 950, color="0.9", zorder=0)
    save(fig, ax, f"bands 0 (dark) to 15, {corner}: bands bench",
         "vint (V), integral pump's compliance edges", "frequency (MHz)", out)


def lock_enable(fit, out):
    sys.path.insert(0, str(ROOT))
    from model import params, seq
    from model.timemodel import Analog
    p = params.Params.from_json(fit.read_text())
    n = 16
    a = Analog(p, n, seed=n)
    s = seq.Sequencer(a, n, seq.k0_reset())
    rows = []
    s.watch = lambda cyc, c: rows.append((cyc * a.T * 1e6, c.f_osc / 1e6, c.vint, s.res.state))
    if s.calibrate():
        s.release_and_acquire(4000)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    a1.plot([r[0] for r in rows], [r[1] for r in rows], lw=0.8)
    a1.axhline(n * p.fref / 1e6, color="0.6", lw=0.6)
    a1.set_ylabel("ring (MHz)")
    a1.set_ylim(0.6 * n * p.fref / 1e6, 1.3 * n * p.fref / 1e6)   # the ring is off before rdy
    a2.plot([r[0] for r in rows], [r[2] for r in rows], lw=0.8)
    a2.set_ylabel("vint (V)")
    last, start = None, 0.0
    for t, _, _, state in rows + [(rows[-1][0], 0, 0, None)]:
        if state != last:
            if last is not None:
                a1.text(start, a1.get_ylim()[1], last.lower(), fontsize=6, va="top", rotation=90)
                a1.axvline(start, color="0.85", lw=0.5)
            last, start = state, t
    save(fig, a2, f"time model from enable, N = 16, typ fit: lock at {s.res.lock_us:.1f} µs",
         "time from enable (µs)", "vint (V)", out)


def behav(dat, out):
    rows = [tuple(float(x) for x in line.split()) for line in dat.read_text().splitlines()
            if line.strip()]
    rows = rows[::max(1, len(rows) // 2000)]
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot([r[0] * 1e6 for r in rows], [r[1] for r in rows], lw=1)
    save(fig, ax, "behavioural reference loop, 1% slow start: make behav", "time (µs)",
         "vint (V)", out)


def main():
    args = dict(zip(sys.argv[1::2], sys.argv[2::2]))
    run = Path(args.get("--run", SIM / "majclk"))
    jobs = [(run / "spec" / "bands" / c / "command.log", lambda src, out, c=c: tuning(src, out, c),
             DOCS / f"tuning_{c}.png") for c in ("typ", "slow", "fast")]
    jobs += [
        (ROOT / "model" / "fits" / "typ.json", lock_enable, DOCS / "lock_enable.png"),
        (ROOT / "build" / "behav" / "behav_lock.dat", behav, DOCS / "behav_lock.png"),
    ]
    made = 0
    for src, fn, out in jobs:
        if src.exists():
            fn(src, out)
            print(f"plots: {out.relative_to(ROOT)} from {src}")
            made += 1
        else:
            print(f"plots: {out.relative_to(ROOT)} not made: no {src}",
                  file=sys.stderr)
    return 0 if made else 1


if __name__ == "__main__":
    sys.exit(main())
