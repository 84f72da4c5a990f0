#!/usr/bin/env python3
"""Generator of the PNG plots in docs/ (committed with this script, which made them).

    python3 tools/plots.py [--bands LOG] [--acquire LOG]
                                      every plot whose run's output exists (default: the
                                      `signoff sim` folders under build/)

- docs/tuning_typ.png: the band plan at typ, from `signoff sim signoff/majclk.toml bands
  --corner typ` (its command.log: each band's frequency at the integral pump's two compliance
  edges; the two points of a band are joined by a straight line, which the ring is not).
- docs/lock_typ.png: the transistor loop pulling in at typ, from `signoff sim
  signoff/majclk.toml acquire --corner typ` (the CYC records of acquire.log).
- docs/behav_lock.png: the behavioural reference loop, from `make behav` (behav_lock.dat).
"""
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


def tuning(log, out):
    f = figures(log)
    lo, hi = f["comp_lo_v"], f["comp_hi_v"]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for b in range(16):
        ax.plot([lo, hi], [f[f"f_b{b}_lo_mhz"], f[f"f_b{b}_hi_mhz"]], lw=1,
                color=plt.cm.viridis(b / 15))
    ax.axhspan(600, 950, color="0.9", zorder=0)
    save(fig, ax, "bands 0 (dark) to 15, typ: bands bench",
         "vint (V), integral pump's compliance edges", "frequency (MHz)", out)


def lock(log, out):
    rows = [tuple(float(x) for x in m) for m in
            re.findall(r"^CYC (\S+) (\S+) (\S+) (\S+)\s*$", log.read_text(), re.M)]
    t0 = rows[0][1]
    t = [(r[1] - t0) * 1e6 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    a1.plot(t, [r[2] for r in rows], lw=1)
    a1.set_ylabel("vint (V)")
    a2.plot(t, [r[3] for r in rows], lw=1)
    a2.axhspan(-100, 100, color="0.9", zorder=0)
    save(fig, a2, "transistor loop pulling in, 800 MHz, typ: acquire bench",
         "time from closing the loop (µs)", "up − dn per cycle (ps)", out)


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
    bands = Path(args.get("--bands", SIM / "majclk.sim.bands" / "spec" / "bands" / "typ" /
                          "command.log"))
    acq = Path(args.get("--acquire", SIM / "majclk.sim.acquire" / "spec" / "acquire" / "typ" /
                        "acquire.log"))
    jobs = [
        (bands, tuning, DOCS / "tuning_typ.png"),
        (acq, lock, DOCS / "lock_typ.png"),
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
