#!/usr/bin/env python3
"""div_sweep: the divider over its whole range at one corner (RV-3, DR-7).

Run by signoff once per corner (command bench `div_sweep`, cells d2s presc45 divctl) from the
repository's root, with SIGNOFF_HEADER (corner models, .temp, .param vdd), SIGNOFF_NETLIST (the
three cells), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set. By hand, outside signoff, the same
variables may point at a scratch header and netlist.

The divider is driven as in the PLL: d2s takes an ideal differential input shaped like the ring's
o2p/o2n (antiphase sinusoids of 0.2 V peak to peak each side around 0.95 V: the ring's outputs
swing 0.2 to 0.6 V single-ended with a common mode of 0.8 to 1.05 V, and 0.21 V at slow_cold in
the pll deck; the first sweeps used 0.3 V around vdd - 0.15 V),
with its 10 uA ib leg from an ideal source and clk_out loaded by its own 150 fF wire plus 50 fF
for the serializer's 16 clock pins; d2s's clk_div clocks presc45, presc45's clk4 clocks divctl,
divctl's mc goes back to presc45. fb carries 15 fF (pfd, logic) and clk4_out 20 fF (the logic's
clock load), as in benches/blk_div.sp.

Grid: input frequencies FREQS_MHZ, from 0.9 x the lowest band-0 edge (200 MHz: band 0's low edge
is 222.8 MHz at slow_cold with the V/R swing reference, bands by hand; 315.3 MHz in the CI run at
7e543b6) to 1.15 x the ring's measured top (1.15 x 2460.3 MHz at fast, band 15 at the high
compliance edge in the CI run at 7e543b6, = 2.83 GHz: 2.85 GHz; 2.35 GHz was the top for the
first cut's ring, 2005.6 MHz), times every N from 12 to 19.
One deck per frequency; in it one pass per N (alterparam, reset): rst_n low until T_REL, then
three fb rising edges. A point divides exactly when both intervals between those edges are N
input periods within 0.05 of a period. A point with fewer than three fb edges fails (it counts in
div_fail; it is not a simulation error). Time step at most a 50th of the input period.

Prints: div_ok_all (1 if all 40 points divide exactly), div_fail (points that do not), for each
frequency div_fail_fMMMM; d2s_fail, the points where d2s's clk_div itself does not give one
rising edge for each input cycle over the measured span (the fault is then d2s's, not the
divider's); the first fb edge's delay from the release in input periods, less N (first_min,
first_max over the grid: the release waits for a clk4 edge, then N input periods) and minutes
(wall time of the corner). Failing points go to stderr with their intervals.
Exits non-zero when ngspice fails or a waveform cannot be read.
Set DIV_SWEEP_JOBS to run that many decks side by side (default 1); DIV_SWEEP_FREQS (MHz, comma
separated) replaces the grid's frequencies in a run by hand (its div_ok_all then covers only those).
"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

FREQS_MHZ = [200, 450, 700, 1000, 1500, 2350, 2850]
NS = list(range(12, 20))
T_REL = 3e-9          # rst_n rises here (d2s starts from its operating point, inputs balanced)
SWING = 0.2           # ring output, peak to peak, single-ended (the smallest the ring gives)
CM = 0.95             # its common mode, mid of 0.8..1.05 V
TOL = 0.05            # an interval is exact within this share of an input period
STEPS_A_CYCLE = 50

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters", re.M)


class Failed(Exception):
    """A simulation or a waveform that cannot be read: the bench exits non-zero."""


def fail(message):
    raise Failed(message)


def env(name):
    value = os.environ.get(name)
    if not value:
        print(f"div_sweep: {name} is not set", file=sys.stderr)
        sys.exit(1)
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = env("SIGNOFF_DIR")
VDD = float(env("SIGNOFF_VDD"))
JOBS = int(os.environ.get("DIV_SWEEP_JOBS", "1"))
if os.environ.get("DIV_SWEEP_FREQS"):
    FREQS_MHZ = [int(f) for f in os.environ["DIV_SWEEP_FREQS"].split(",")]

DECK = """\
* div_sweep: d2s -> presc45 -> divctl at {fmhz} MHz, N = 12..19
.include {header}
.include {netlist}
.param fin={fin} nval=16 trel={trel}
Vdd vdd 0 {{vdd}}
Iib vdd ib 10u
Vinp inp 0 sin({cm} {half} {fin} 0 0 0)
Vinn inn 0 sin({cm} {half} {fin} 0 0 180)
Xd2s inp inn clk_out clk_div ib vdd 0 d2s
Cser clk_out 0 50f
Xp clk_div mc clk4 vdd 0 presc45
Xd clk4 n4 n3 n2 n1 n0 rst_n mc fb clk4_out vdd 0 divctl
Cfb fb 0 15f
Cout clk4_out 0 20f
Vrst rst_n 0 PWL(0 0 {{trel}} 0 {{trel+20p}} {{vdd}})
Vn4 n4 0 {{vdd*floor(nval/16)}}
Vn3 n3 0 {{vdd*(floor(nval/8)-2*floor(nval/16))}}
Vn2 n2 0 {{vdd*(floor(nval/4)-2*floor(nval/8))}}
Vn1 n1 0 {{vdd*(floor(nval/2)-2*floor(nval/4))}}
Vn0 n0 0 {{vdd*(nval-2*floor(nval/2))}}
* rshunt: 1 TOhm from every node to ground (1 pA at 1 V, 1 ms on 1 fF). The TSPC flops'
* outputs and precharged nodes have no DC path while clk is low; at slow_cold (ss, -40 C) their
* leakage is too small for the operating point to converge without it.
.options method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
{passes}
.endc
.end
"""

PASS = """\
alterparam nval={n}
reset
save v(fb) v(clk_div)
tran {tstep} {tstop} 0 {tstep}
wrdata {wave} v(fb) v(clk_div)
echo PASSDONE {n}
"""


def rising(path, level):
    """Rising crossings of fb and of clk_div (the file's two vectors), linearly interpolated."""
    prev = None
    edges = ([], [])
    with open(path) as data:
        for line in data:
            cols = line.split()
            if len(cols) < 3:
                continue
            try:
                row = [float(c) for c in cols[:3]]
            except ValueError:
                continue
            if prev is not None:
                for k in (0, 1):
                    v0, v1 = prev[k + 1], row[k + 1]
                    if v0 < level <= v1:
                        edges[k].append(prev[0] + (level - v0) * (row[0] - prev[0]) / (v1 - v0))
            prev = row
    return edges


def d2s_ok(clk_edges, t0, t1, fin):
    """True when clk_div has one rising edge for each input cycle between t0 and t1."""
    count = sum(1 for t in clk_edges if t0 <= t < t1)
    return abs(count - (t1 - t0) * fin) < 1.5


def run_freq(fmhz):
    fin = fmhz * 1e6
    per = 1 / fin
    tstep = per / STEPS_A_CYCLE
    passes = []
    for n in NS:
        tstop = T_REL + (3 * n + 10) * per + 1.5e-9
        passes.append(PASS.format(n=n, tstep=f"{tstep:.4g}", tstop=f"{tstop:.5g}",
                                  wave=f"fb_f{fmhz}_n{n}.txt"))
    name = f"div_f{fmhz}"
    deck = os.path.join(RUN, f"{name}.sp")
    log = os.path.join(RUN, f"{name}.log")
    with open(deck, "w") as out:
        out.write(DECK.format(fmhz=fmhz, header=HEADER, netlist=NETLIST, fin=f"{fin:.6g}",
                              trel=T_REL, half=SWING / 2, cm=CM, passes="".join(passes)))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT, cwd=RUN)
    text = open(log).read()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        why = found[0] if found else f"exit code {done.returncode}"
        fail(f"ngspice failed on {name}.sp: {why.strip()} (see {log})")
    results = {}
    for n in NS:
        if f"PASSDONE {n}" not in text:
            fail(f"{name}.sp: pass N = {n} did not finish (see {log})")
        wave = os.path.join(RUN, f"fb_f{fmhz}_n{n}.txt")
        if not os.path.exists(wave):
            fail(f"{name}.sp: no waveform for N = {n}")
        edges, clk = rising(wave, VDD / 2)
        os.remove(wave)
        if len(edges) < 3:
            clean = d2s_ok(clk, T_REL + 2e-9, T_REL + (3 * n + 8) * per, fin)
            results[n] = (False, None, None, None, len(edges), clean)
            continue
        d1 = (edges[1] - edges[0]) * fin
        d2 = (edges[2] - edges[1]) * fin
        first = (edges[0] - T_REL) * fin - n
        ok = abs(d1 - n) <= TOL and abs(d2 - n) <= TOL
        results[n] = (ok, d1, d2, first, len(edges), d2s_ok(clk, edges[0] - per / 2, edges[2] - per / 2, fin))
    return fmhz, results


def main():
    start = time.time()
    pool = ThreadPoolExecutor(max(1, JOBS))
    try:
        outcome = dict(pool.map(run_freq, FREQS_MHZ))
    except Failed as why:
        pool.shutdown(wait=True, cancel_futures=True)
        print(f"div_sweep: {why}", file=sys.stderr)
        sys.exit(1)
    pool.shutdown()
    fails = 0
    d2s_fails = 0
    firsts = []
    for fmhz in FREQS_MHZ:
        nf = 0
        for n in NS:
            ok, d1, d2, first, count, clean = outcome[fmhz][n]
            if first is not None:
                firsts.append(first)
            if not clean:
                d2s_fails += 1
                print(f"div_sweep: {fmhz} MHz N = {n}: clk_div misses input cycles (d2s)", file=sys.stderr)
            if not ok:
                nf += 1
                if d1 is None:
                    print(f"div_sweep: {fmhz} MHz N = {n}: {count} fb edges", file=sys.stderr)
                else:
                    print(f"div_sweep: {fmhz} MHz N = {n}: intervals {d1:.3f} {d2:.3f}", file=sys.stderr)
        fails += nf
        print(f"div_fail_f{fmhz} = {nf}")
    print(f"div_fail = {fails}")
    print(f"div_ok_all = {1 if fails == 0 else 0}")
    print(f"d2s_fail = {d2s_fails}")
    if firsts:
        print(f"first_min = {min(firsts):.3f}")
        print(f"first_max = {max(firsts):.3f}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
