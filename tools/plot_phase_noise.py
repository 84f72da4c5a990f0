#!/usr/bin/env python3
"""The phase-noise plot: docs/phase_noise_slow.png from a jitter bench run (benches/jitter.py).

    python3 tools/plot_phase_noise.py RUN [--out PNG]

RUN is the jitter bench's run folder at the slow corner, the one holding phase_noise.csv (for
`signoff sim signoff/majclk.toml jitter --corner slow --out build/X`, build/X/spec/jitter/slow;
in a whole run, build/signoff/majclk/spec/jitter/slow). The plot: the PLL output's L(f) by
source in the closed loop and their total, with the free-running ring (its own noise and tail
path) dashed, 1 kHz to 100 MHz, the integration band 10 kHz to 25 MHz shaded. The title names the
run's folder and the csv's first line (corner, band, trim). Reads the csv only: no simulation.
"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"closed_tail": "tail path (bias, bank, V-to-I, tails)", "closed_cp_int": "cp_int (gated)",
          "closed_cp_prop": "cp_prop (gated)", "closed_cp_int_off": "cp_int, always on",
          "closed_cp_prop_off": "cp_prop's filter (Rp)", "closed_pfd_div": "PFD, d2s and divider",
          "closed_ref": "reference (assumed crystal)"}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", help="the jitter bench's run folder (holds phase_noise.csv)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "phase_noise_slow.png"))
    args = ap.parse_args()
    path = Path(args.run) / "phase_noise.csv"
    if not path.exists():
        sys.exit(f"plot_phase_noise: {path} is missing")
    lines = path.read_text().splitlines()
    head = lines[0].lstrip("# ").strip()
    rows = list(csv.reader(lines[1:]))
    names, data = rows[0], [[float(x) for x in r] for r in rows[1:] if r]
    col = {n: [r[i] for r in data] for i, n in enumerate(names)}
    f = col["freq_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    ax.axvspan(1e4, 25e6, color="0.93", zorder=0)
    closed = [n for n in names if n.startswith("closed_") and n != "closed_total"]
    cmap = plt.get_cmap("tab10")
    for k, n in enumerate(closed):
        ax.semilogx(f, col[n], lw=1, color=cmap(k % 10), label=LABELS.get(n, n[len("closed_"):].replace("_", " ")))
    ax.semilogx(f, col["closed_total"], lw=2, color="k", label="total, closed loop")
    ax.semilogx(f, col["free_ring_with_tail"], lw=1, ls="--", color="0.4", label="ring with tail path, free-running")
    ax.set_xlim(1e3, 1e8)
    top = max(max(col["closed_total"]), -60)
    ax.set_ylim(-170, top + 5)
    ax.grid(True, which="both", lw=0.3, color="0.8")
    ax.set_xlabel("offset (Hz); shaded: 10 kHz to 25 MHz, the integration band; above 25 MHz\n"
                  "the continuous-time loop (the step there is the change from the sampled loop)", fontsize=8)
    ax.set_ylabel("L(f) (dBc/Hz)")
    try:
        where = Path(args.run).resolve().relative_to(ROOT)
    except ValueError:
        where = Path(args.run)
    ax.set_title(f"PLL output phase noise by source (estimate), 800 MHz\n{head}\nrun: {where}", fontsize=8)
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(args.out)
    plt.close(fig)
    print(f"plot_phase_noise: wrote {args.out}")


if __name__ == "__main__":
    main()
