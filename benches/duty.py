#!/usr/bin/env python3
"""duty: clk_out's duty cycle at 950 MHz into the serializer load, one corner and mismatch sample.

signoff runs this command bench (bench `duty`, row duty: slow, 50 mismatch samples, mean +- 3 sigma
within 45 to 55 %) once a corner and sample, from the project's root, with SIGNOFF_HEADER (the
corner's models with this sample's mismatch, .temp, .param vdd), SIGNOFF_NETLIST (bias, ring_ctrl,
the extracted ring_core, d2s, presc45), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_CORNER
set. It writes one plain ngspice deck (duty.sp) into the run folder, runs it once (benches/spice.py:
deck, which fails on any error line or failed measure), prints its figures as `name = number` and
exits non-zero when the simulation fails, a figure is missing or the frequency is not reached.

The deck is the output path of cells/pll.spice with ideal control inputs:
- bias (en = 1), ring_ctrl at the calibration's band for N = 19 with vint from a source and the
  proportional port at rest (vpp = vpn = vcm, vcm decoupled as cp_prop's XCcm does), fast = 0
  (the bank filter at its operating point), ring_core (SIGNOFF_NETLIST: the extraction), d2s with
  cw_out = 5f as in pll;
- clk_out into sload (cells/pll.spice) with flops = 0: 150 fF of wire and 16 clock pins, each the
  capacitance cpin of one sg13g2_dfrbp_1 measured in the same run (charge over swing, as
  benches/loop.py measures it), so it carries the corner and the sample's mismatch. Why not the
  real flops: they are about 400 devices, twice the rest of the deck, and they load clk_out with
  their clock pins only. At slow, nominal, the real flops read 50.934 % against 51.021 % with the
  pin capacitance (-0.09 points), at 98 s of CPU against 36 s (the budget: 40 s a sample)
  (MAJCLK_DUTY_FLOPS=1, by hand, runs the real flops; build/h24, 17:10 UTC);
- clk_div into presc45 itself (mc = 0) with 10 fF on clk4 for divctl's input and wire, as
  benches/loop.py's band-curve deck has it: chain B of d2s is cross-coupled to chain A, so its
  load is part of clk_out's edges.

The run, all in one ngspice process so the sample's mismatch holds throughout; between its
transients `alter` sets vint's source, the load's capacitor and the kick in place (no new parse, and
the circuit and its mismatch stay as they are):
1. cpin: a lone sg13g2_dfrbp_1 beside the ring, clocked by an ideal source (one rising and one
   falling edge, as benches/loop.py's CPIN_DECK measures it), in the first pass's first T_CPIN =
   4.9 ns, the ring unkicked at its operating point (nothing else moves); the transient stopped
   there, its charge over the swing sets the load's 16 pins (c.xload.cpins: `alter` keeps the
   capacitor's charge, so clk_out takes a step that d2s drives back before the kick), and resumed.
2. passes, at most N_PASS, each a transient from its own operating point with the ring kicked by
   KICK at T_KICK0 + 0.5 ns (every time below is T_KICK0 = 5 ns later than written; a second or
   third pass keeps the quiet start): the frequency over N_PER_F periods of clk_out after T_FREQ
   (the early reading),
   then, the transient stopped at t_sw (T_FREQ + 3.5 periods at F_LOW of 950 MHz: 8.1 ns) and
   resumed, vint moved by a secant step from that reading (in the first pass at the committed fit's
   band and vint, model/fits/CORNER.json: the band is the calibration's at N = 19 by model/seq.py,
   vint the fit's vint of 950 MHz in it; the step on the fit's local Kvi there, then on the last
   two readings while their slope is within a factor of 4 of that Kvi), and the window: N_PER
   periods of clk_out after T_SET, whose frequency and duty it reads. A window within F_TOL of
   950 MHz ends the search and its duty is the figure; otherwise the next pass starts at the
   window's secant point. When N_PASS passes are run without one, the bench
   fails: it never reports a duty at another frequency.
Duty = the sum over N_PER periods of (falling - rising crossing) / (the time of N_PER periods),
at vdd/2 of clk_out, with no correction of any kind; the frequency is N_PER over the same time.

Settling (a nominal run by hand at slow, band 12, vint 0.544 V, 100 ns, the duty over 10 periods
from each start time; build/h24, 17:00 UTC): the duty reads 51.26 % from 6 ns, 51.10 from 10, 51.02
from 15, 50.99 from 20 and 50.975 from 25 ns on (d2s's AC-coupled inverters settling on their
50 kOhm feedback, a time constant of about 5 ns). The figure is the duty over the window that the
bench has read since it was built, 10 periods from 15 ns (its middle about 20 ns after the kick,
0.05 points above the settled value); the window here, 4 periods (one cycle of presc45's divide by
4 on clk_div) from 18 ns, has the same middle. A 10 ps step read the duty within 0.01 points and the
frequency within 0.02 % of a 5 ps step at reltol 1e-4 (50.975 against 50.983 %, 949.44 against
949.62 MHz).

The CPU cut (issue 18; the bench took 0.6 to 0.8 CPU-minutes a sample in the CI run at 356ba5f): a
17.9 ns short pass at the 50 uA kick (frequency from 8 ns) and a 27.7 ns full pass (10 periods from
15 ns), each after its own parse, at a 10 ps step and reltol 1e-4, became an 8.1 ns short pass at a
200 uA kick (the ring is on its final frequency within 0.1 % from 3.5 ns instead of 8), a 24.1 ns
full pass (4 periods from 18 ns) after `alter` instead of a new parse, a 20 ps step and reltol 1e-3
(the deck's own; the configuration's 1e-4 elsewhere), and a flop clock of two edges instead of one
every 2 ns. Sample 2's accepted pass by hand (vint 0.6068 V, cpin 3.576 fF, one 40 ns transient, the
duty over the old window; scratch copies of its deck from build/byhand/duty_slow_before10 at
356ba5f, 2026-12-24 00:35 to 00:50 UTC, the machine's 8 cores busy with other runs): 10 ps and
reltol 1e-4 50.859 % (the bench's figure at 356ba5f: 50.8585), the two flop edges 50.857, with
reltol 1e-3 50.859, 20 ps and reltol 1e-4 50.848, 20 ps and reltol 1e-3 50.836 (its frequency 0.08 %
low), 15 ps and 1e-3 50.848, 25 ps and 1e-3 50.814, 40 ps and 1e-3 50.680; CPU for the 40 ns: 32.0,
27.8, 25.8, 23.0, 16.3, 20.0, 13.5 and 14.4 s. Device evaluation is 89 % of it (ngspice's rusage),
so the time goes as the time points and their iterations. A larger kick in the full pass would not
shorten its settling: at 200 uA the duty at a given time reads about 0.03 points higher, d2s's
settling starting later.
The evidence run: the 50 samples at slow by hand with this bench on 356ba5f's cells
(build/byhand/duty_slow_after50, 2026-12-24 01:17 to 01:31 UTC, the machine's 8 cores busy with
other runs): mean +- 3 sigma 50.168 to 51.718 % against 50.175 to 51.742 in the CI run at 356ba5f;
samples 1 to 10 against the same samples by the bench at 356ba5f (build/byhand/duty_slow_before10,
00:30 to 00:37 UTC): the duty 0.012 to 0.024 points lower each (the 20 ps step and reltol 1e-3), the
frequency -0.62 to +0.79 MHz, cpin 0.015 to 0.032 fF lower, duty_div_pct (now over 4 periods) -0.12
to +0.03 points, two passes each as before; one sample of the 50 (19: 885 MHz at the fit's vint)
took a third pass, as 356ba5f's bench did on it (by hand, 02:19 UTC: 50.674 % there, 50.694 here).
CPU 0.21 to 0.38 minutes a sample, 12.8 for the 50 (at 356ba5f 0.57 to 0.78 a sample over those 10,
32 for 50 in the CI run).

CI time, attempt 5 (18 CPU-minutes for the 50 in the CI run at 5061920): a short pass at the fit's
vint and a full pass at the secant's vint, each a transient from its own operating point with its own
start-up and (the full pass) its 18 ns of settling, became one pass: the early reading and the
window in one transient, vint stepped at 8.1 ns, so the window (18 ns after the kick, the same middle
as before) reads d2s about 10 ns after the step. The kick is the short pass's 200 uA (the early
reading needs the ring on its frequency by 3.5 ns; the full pass had 50 uA); cpin is read in the
same transient's first 4.9 ns, before the kick, so a sample solves one operating point, not two. Transient iterations of sample 2's deck by hand 6226 -> 5297 (total
7350 -> 6421 with the two operating points of each; time points 1661 -> 1508, 270 of them the quiet
cpin transient); with cpin in the first pass's first 4.9 ns (one operating point) 5846 in all.
The evidence: docs/attempts/ci_time.md, attempt 5, the duty bench.

Figures: duty_pct (the row's), f_mhz (the accepted pass's frequency), vint_v, band, passes (the
passes run; the short one included until attempt 5 of the CI time), f_err_pct (the accepted pass's departure from 950 MHz),
cpin_ff, vint_fit_v, f_fit_mhz (the first pass's early frequency at the fit's vint: the sample's
departure from the fit), duty_div_pct (clk_div's duty over the same window, for the record), then
runtime.report().
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# this script's folder goes last: benches/model.py would shadow the model package
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import runtime  # noqa: E402  benches/runtime.py: the bench's own wall and CPU time
import spice  # noqa: E402  benches/spice.py: the deck runner
from model import params, seq  # noqa: E402

N_DIV = 19                # the top of the range: 19 x 50 MHz
F_TARGET = 950e6          # Hz (architecture, d2s: duty at 950 MHz)
F_TOL = 0.005             # a pass within 0.5 % of F_TARGET is accepted
N_PASS = 3                # passes at most (a count, not a time; each as long as a full pass was)
T_FREQ = 3.5e-9           # a pass's early frequency from here (see the docstring) ...
N_PER_F = 2               # ... over this many periods
KICK = float(os.environ.get("MAJCLK_DUTY_KICK_UA", "200")) * 1e-6   # A: the ring on its final
                          # frequency within 0.1 % from ~3.5 ns (50 uA: from 8 ns); by hand only, the env
T_SET = 18e-9             # the duty window from here (see the docstring) ...
N_PER = 4                 # ... and the periods of the duty and frequency window (one presc45 cycle)
T_MAX = 20e-12            # largest time step: 53 a period at 950 MHz (see the docstring) ...
RELTOL = 1e-3             # ... and the deck's reltol (the configuration's 1e-4 elsewhere)
T_CPIN = 4.9e-9           # cpin's two edges are read by here ...
T_KICK0 = 5e-9            # ... and every time of a pass after the kick (0.5 ns) comes this much later
F_LOW = 0.8               # the early reading's stop (vint's step) leaves room for N_PER_F + 1.5 periods down to
F_LOW_FULL = 0.95         # this share of 950 MHz, a pass's for N_PER + 1.5 periods down to this
CPIN_GUESS = 2.0          # fF, the load in the cpin transient (the ring is not running then)
FLOPS = os.environ.get("MAJCLK_DUTY_FLOPS", "0") == "1"   # by hand: the 16 real flops

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def log(msg):
    print(f"duty: {msg}", file=sys.stderr, flush=True)


def fail(msg):
    log(msg)
    sys.exit(1)


def flop_include():
    """An .include of the kit's sg13g2_dfrbp_1 (copied into the run folder) when the netlist that
    signoff gives does not already hold it (it holds only the kit cells the listed cells use)."""
    if re.search(r"(?im)^\.subckt\s+sg13g2_dfrbp_1\b", open(spice.netlist()).read()):
        return ""
    try:
        text = open(KIT_CELLS).read()
    except OSError as e:
        fail(f"the kit's standard cells ({KIT_CELLS}): {e}")
    m = re.search(r"^\.subckt sg13g2_dfrbp_1 .*?^\.ends\b[^\n]*\n", text, re.S | re.M | re.I)
    if not m:
        fail(f"no sg13g2_dfrbp_1 in {KIT_CELLS}")
    path = os.path.join(spice.run_dir(), "sg13g2_dfrbp_1.spice")
    with open(path, "w") as f:
        f.write("* sg13g2_dfrbp_1, from " + KIT_CELLS + "\n" + m.group(0))
    return f".include {path}\n"


DECK = """\
.include {root}/cells/pll.spice
{flop}* rshunt: presc45's TSPC nodes have no DC path while their clock is low (benches/loop.py, OPTIONS)
.options method=trap reltol={reltol:g} rshunt=1e12
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
* ---- the output path of cells/pll.spice, control inputs from sources
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
Cvcm vcm 0 3p                $ vcm decoupling: cp_prop's XCcm (45u x 45u MIM, about 3 pF)
Vvint vint 0 {vint0:.6f}     $ vint from a source: the secant moves it (alter)
Vb3 band3 0 {b3}
Vb2 band2 0 {b2}
Vb1 band1 0 {b1}
Vb0 band0 0 {b0}
Vfast fast 0 0               $ fast = 0: the bank filter at its operating point (settled)
xctl vint vmid vcm vcm band3 band2 band1 band0 vr vbn fast ib2 vdd 0 ring_ctrl
xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd 0 ring_core
xd2s o2p o2n clk_out clk_div ib4 vdd 0 d2s cw_out=5f
* clk_out into the serializer load (16 clock pins of cpin each, or the real flops, and 150 fF)
xload clk_out vdd 0 sload flops={flops} cpin={cpin0}f
* clk_div into presc45 (mc = 0) and clk4 into divctl's input and wire
Vmc mc 0 0
xpre clk_div mc clk4 vdd 0 presc45
Cclk4 clk4 0 10f
* a 0.3 ns kick: the ring leaves its balanced op at once; none in the cpin transient (docstring)
Ikick o0p 0 PULSE(0 0 {tkick:.4g} 50p 50p 0.3n 1)
* ---- cpin: one flop's clock pin, from an ideal clock (benches/loop.py's CPIN_DECK): one rising and
* one falling edge, at 1 and 3.1 ns, then no more (the full passes need no edges of it)
Vclkp clkp 0 pulse(0 {vdd} 1n 100p 100p 2n 1)
xfp qp qnp clkp qnp vdd vdd 0 sg13g2_dfrbp_1
.control
set num_threads=1
* what lives across passes is made here, in the constant plot: a vector made after a transient
* belongs to that transient's plot, which the next pass's destroy removes
let vm = {half}
let vnow = {vint0:.6f}
let vstart = {vint0:.6f}
let fnow = 0
let fearly = 0
let cpin_ff = 0
let cpnew = 0
let slope = {kvi0:.6g}
let pass = 1
* ---- passes: each a transient from the operating point at vstart. Until {tcpin:.4g} s the ring sits
* unkicked at its operating point and the flop's two clock edges alone move: the first pass reads
* cpin there and sets the load's capacitor (the ring not running, clk_out takes the capacitor's
* charge step and is back at its level before the kick); the kick at {tkick:.4g} s; the frequency over
* {nperf} periods from {tfreq:.4g} s, a secant step of vint at {tsw:.4g} s (the transient stopped there and
* resumed), then the duty window; a pass whose window is within the tolerance ends the search
while pass le {npass}
  destroy all
  alter vvint dc = $&vstart
  stop when time = {tcpin:.4g}
  stop when time = {tsw:.4g}
  tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
  if pass eq 1
    meas tran qr integ i(Vclkp) from=0.9n to=2.9n
    meas tran qf integ i(Vclkp) from=2.9n to=4.9n
    let cpin_ff = (abs(qr) + abs(qf)) / 2 / {vdd} * 1e15
    echo "RES cpin_ff $&cpin_ff"
    let cpnew = 16 * cpin_ff * 1e-15
{alter_load}  end
  alter @ikick[pulse] = [ 0 {kick:.4g} {tkick:.4g} 50p 50p 0.3n 1 ]
  resume
  meas tran ta when v(clk_out)=$&vm rise=1 td={tfreq:.4g}
  meas tran tb when v(clk_out)=$&vm rise={nperf1} td={tfreq:.4g}
  let fearly = {nperf} / (tb - ta)
  if slope le 0
    echo "RES noslope $&pass"
    break
  end
  let vnow = vstart + ({ftarget} - fearly) / slope
  if vnow lt 0
    let vnow = 0
  end
  if vnow gt {vdd}
    let vnow = {vdd}
  end
  echo "RES early $&pass vint $&vstart f $&fearly"
  alter vvint dc = $&vnow
  resume
  delete all
  let hs = 0
  let hsd = 0
  let k = 1
  while k le {nper1}
    let tr = 0
    let trd = 0
    meas tran tr when v(clk_out)=$&vm rise=$&k td={tset:.4g}
    meas tran trd when v(clk_div)=$&vm rise=$&k td={tset:.4g}
    if k le {nper}
      let tf = 0
      let tfd = 0
      meas tran tf when v(clk_out)=$&vm fall=1 td=$&tr
      meas tran tfd when v(clk_div)=$&vm fall=1 td=$&trd
      let hs = hs + tf - tr
      let hsd = hsd + tfd - trd
    end
    if k eq 1
      let t1 = tr
      let t1d = trd
    end
    let k = k + 1
  end
  let fnow = {nper} / (tr - t1)
  let duty = 100 * hs / (tr - t1)
  let dutyd = 100 * hsd / (trd - t1d)
  echo "RES pass $&pass vint $&vnow f $&fnow duty $&duty dutyd $&dutyd"
  if abs(fnow / {ftarget} - 1) lt {ftol}
    echo "RES done $&pass"
    break
  end
  * the next pass starts at the window's secant point: the slope from the early reading at vstart
  * and the window's at vnow, kept only within a factor of 4 of the fit's Kvi (else the last one): a
  * window that has not yet followed the step gives a slope near 0, which throws vint to a rail
  if abs(vnow - vstart) gt 1e-4
    let snew = (fnow - fearly) / (vnow - vstart)
    if snew gt {kvi_lo:.6g}
      if snew lt {kvi_hi:.6g}
        let slope = snew
      end
    end
  end
  if slope le 0
    echo "RES noslope $&pass"
    break
  end
  let vstart = vnow + ({ftarget} - fnow) / slope
  if vstart lt 0
    let vstart = 0
  end
  if vstart gt {vdd}
    let vstart = {vdd}
  end
  let pass = pass + 1
end
.endc
"""

RES = re.compile(r"^RES (.*)$", re.M)


def main():
    corner = spice.env("SIGNOFF_CORNER")
    vdd = spice.vdd()
    path = os.path.join(ROOT, "model", "fits", f"{corner}.json")
    if not os.path.exists(path):
        fail(f"{path} is missing: run `signoff sim signoff/majclk.toml modelfit --corner {corner}`")
    try:
        p = params.Params.from_json(path)
    except (ValueError, TypeError, KeyError) as e:
        fail(f"{path}: {e}")
    if p.corner != corner:
        fail(f"{path} is the fit of corner {p.corner}, not {corner}")
    # the calibration's band at N = 19 (as benches/model.py's calibrate finds it), vint of 950 MHz in it
    res = seq.run(p, N_DIV, seq.k0_reset(), seed=N_DIV)
    if res.band < 0:
        fail(f"the calibration at N = {N_DIV} found no band on the {corner} fit ({res.state})")
    band = res.band
    vint0 = p.vint_for(band, F_TARGET)
    kvi0 = p.kvi(band, vint0)
    if not (0 < vint0 < vdd and kvi0 > 0):
        fail(f"band {band}: the fit's vint of 950 MHz ({vint0:.3f} V, Kvi {kvi0:.3g} Hz/V) is unusable")
    log(f"band {band}, fit vint {vint0:.4f} V, Kvi {kvi0 / 1e6:.0f} MHz/V; load: "
        f"{'16 real flops' if FLOPS else '16 x cpin'}")
    b3, b2, b1, b0 = [((band >> i) & 1) * vdd for i in (3, 2, 1, 0)]
    tsw = T_KICK0 + T_FREQ + (N_PER_F + 1.5) / (F_LOW * F_TARGET)
    tstop = T_KICK0 + T_SET + (N_PER + 1.5) / (F_LOW_FULL * F_TARGET)
    # the 16 pins' capacitor, c.xload.cpins in the expanded netlist (cells/pll.spice, sload); the
    # real flops (by hand) have none
    alter_load = "" if FLOPS else "    alter c.xload.cpins = $&cpnew\n"
    body = DECK.format(root=ROOT, flop=flop_include(), vint0=vint0, cpin0=CPIN_GUESS, vdd=vdd,
                       half=vdd / 2, b3=b3, b2=b2, b1=b1, b0=b0, flops=1 if FLOPS else 0,
                       reltol=RELTOL, kick=KICK, alter_load=alter_load, tcpin=T_CPIN, tkick=T_KICK0 + 0.5e-9,
                       tmax=T_MAX, tsw=tsw, tstop=tstop, tfreq=T_KICK0 + T_FREQ, nperf=N_PER_F,
                       nperf1=N_PER_F + 1, tset=T_KICK0 + T_SET, npass=N_PASS, nper=N_PER, nper1=N_PER + 1,
                       ftarget=F_TARGET, ftol=F_TOL, kvi0=kvi0,
                       kvi_lo=kvi0 / 4, kvi_hi=4 * kvi0)
    try:
        text = spice.deck("duty", body, title=f"duty: clk_out at 950 MHz, {corner}, band {band}", log=log)
    except spice.SpiceError as e:
        fail(str(e))
    cpin = None
    short = None
    passes = []
    done = None
    for line in RES.findall(text):
        w = line.split()
        try:
            if w[0] == "cpin_ff":
                cpin = float(w[1])
            elif w[0] == "early":
                d = dict(zip(w[0::2], (float(x) for x in w[1::2])))
                log(f"pass {int(d['early'])}, early: vint {d['vint']:.6f} V, {d['f'] / 1e6:.3f} MHz")
                if short is None:
                    short = d          # the first pass's early reading: the frequency at the fit's vint
            elif w[0] == "pass":
                d = dict(zip(w[0::2], (float(x) for x in w[1::2])))
                passes.append(d)
            elif w[0] == "done":
                done = int(float(w[1]))
            elif w[0] == "noslope":
                fail(f"pass {w[1]}: the frequency did not rise with vint between the last two passes")
        except (ValueError, IndexError):
            fail(f"unreadable line 'RES {line}' in duty.log")
    for d in passes:
        log(f"pass {int(d['pass'])}: vint {d['vint']:.6f} V, {d['f'] / 1e6:.3f} MHz, duty {d['duty']:.3f} %")
    if short is None or not short.get("f", 0) > 0:
        fail("no early frequency read in the first pass")
    if cpin is None or not cpin > 0:
        fail("no clock-pin capacitance read")
    if done is None or not passes or int(passes[-1]["pass"]) != done:
        last = passes[-1] if passes else None
        fail(f"950 MHz not reached within {F_TOL * 100:g} % in {N_PASS} passes"
             + (f" (last: {last['f'] / 1e6:.2f} MHz at vint {last['vint']:.4f} V)" if last else ""))
    acc = passes[-1]
    figures = [("duty_pct", acc["duty"]), ("f_mhz", acc["f"] / 1e6), ("vint_v", acc["vint"]),
               ("band", band), ("passes", done), ("f_err_pct", 100 * (acc["f"] / F_TARGET - 1)),
               ("cpin_ff", cpin), ("vint_fit_v", vint0), ("f_fit_mhz", short["f"] / 1e6),
               ("duty_div_pct", acc["dutyd"])]
    for name, value in figures:
        if value is None or not math.isfinite(value):
            fail(f"{name} is not a number")
    if not (0 < acc["duty"] < 100 and abs(acc["f"] / F_TARGET - 1) < F_TOL):
        fail(f"pass {done}: duty {acc['duty']:.3f} % at {acc['f'] / 1e6:.3f} MHz is not a reading")
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    runtime.report()


if __name__ == "__main__":
    main()
