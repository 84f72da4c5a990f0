#!/usr/bin/env python3
"""loop: the whole transistor PLL at one corner, after the model's calibration (signoff bench `loop`).

signoff runs the loop bench once a corner from the project's root as `python3 benches/model.py
--loop`: the model bench's script reads the corner's committed fit (model/fits/CORNER.json, which
the model bench of the same run holds to its own fit) and runs its calibration at N = 16 (band,
trim code, vint at lock, the predicted phase-step response), then calls `transistor_loop()`
below, which goes on to the corner's whole transistor deck. SIGNOFF_HEADER (the corner's models,
.temp, .param vdd), SIGNOFF_NETLIST (the nine leaf cells and the kit cells they use), SIGNOFF_DIR
(this run's folder) and SIGNOFF_VDD are set by signoff. Figures go to stdout as `name = number`;
a simulation that fails or a figure that can't be read exits non-zero.

The decks are the `pll` top of cells/pll.spice with ideal control inputs, as majclk_ctrl sets them
after its calibration; N = 16 (800 MHz). The 50 MHz reference reaches the PFD as on chip (RV-11): a
source with 100 ps edges behind 1 kOhm into the kit's sg13g2_buf_1, whose output is the PFD's ref
(the figures read the edges there).

1. cpin: the serializer flop's clock-pin capacitance at this corner (charge over swing).
2. start passes: the pll deck with the loop open (pfd en low, cp_prop hold high, vint on C_int by
   an .ic) at the calibration's band and trim and the model's vint of 800 MHz. Two passes, each
   measuring fb over two periods: the first corrects vint by the model's local gain (it left
   0.06% at typ and at slow, about 90 ps of pull-in transient if the loop started there), the
   second by the gain that the two passes measured; the second pass's first fb edge, moved for
   the frequency that its correction and the port's offset (below) give, places the reference.
   A third pass measured that edge until CI time, attempt 4 (docs/attempts/ci_time.md): at typ
   the moved edge of pass 2 fell within 0.8 ps of pass 3's own (HEAD's bench at 356ba5f by hand).
   Offset probes, beside the second pass: bias, pfd, cp_int and cp_prop alone, the
   reference through its buffer, fb a ramp of the divider's own rise time (from pass 1), vint held
   at the lock point, at two fb - ref offsets (PROBE_PS at the PFD, placed by the reference path's
   delay that pass 1 measures); where the integral pump's net charge a cycle is zero is the loop's
   static phase to first order (the pumps' mismatch at that vint); the probes also measure the
   reference path's delay. They run at reltol 1e-4 with fine steps around each reference edge
   (PROBE_OPTIONS, PROBE_FINE: at the loop decks' numerics the net charge read up to 0.9 fC off, and
   fast_hot's start aimed 51 ps off its static phase; CI time, attempt 5). The reference is placed
   so that fb - ref starts there, the loop locked in frequency (fast_hot, by hand on the issue-18
   cells: -4.1 ps aimed, -7.0 ps read after 0.2 us of settling, cycles 8 to 20 within 0.3 ps
   of it). The probes also give vpp - vpn
   where the loop will sit, and the proportional port then moves the frequency by Kvp times it:
   vint starts lower by Kvp/Kvi times it (the model's gains at the band), and the reference's
   place allows for the earlier fb edge that the moved vint gives, so that vint's slow tail
   through the integral path (see SETTLE_US) is mostly gone at the start.
3. one closed-loop run (RV-6): pfd en and hold released 2 ns before the first reference edge;
   SETTLE_US of settling; the static phase over the next WINDOW_CYCLES reference cycles;
   then the reference steps STEP_PS later (its edges from a second source, switched while both are
   low), and STEP_CYCLES cycles of the step response are recorded. The run writes v(ref), v(fb),
   v(up), v(dn) (wrdata) and the script reads edges and pulse widths from them:
   - static phase (RV-5), two readings over the window, each as two halves that must agree within
     HALF_AGREE_PS (a reading that still moves is no reading: its figures are left out, so the row
     has no value at that corner, and the bench's other figures still stand): the mean
     fb - ref rising-edge time at the PFD's inputs (`static_phase_ps`, the row's figure) and the
     mean up - dn pulse-width difference (`static_phase_updn_ps`);
   - the step response: the fb edge's shift against its static position after each shifted
     reference edge, compared with the model's response at the same corner, band and trim code:
     `step_error_pct` is the largest difference of the two, as a share of the step.
4. power pass (typical corner only): from the locked start with the 16 real flops; mean supply
   power over POWER_FROM to POWER_TO after the first reference edge. It runs beside the
   closed-loop run.
The bench ends with its own wall and CPU time (benches/runtime.py).

MAJCLK_SETTLE_US, MAJCLK_WINDOW_CYCLES, MAJCLK_STEP_CYCLES, MAJCLK_LOOP_OPTIONS and
MAJCLK_TSTEP_MAX_PS change the settling, the static-phase window, the step record, the simulator
options and the largest time step for the design-review runs done by hand (RV-5's reltol 1e-4 with a
5 ps step cap, DR-9's long step record; docs/review.md); MAJCLK_REF_IDEAL=1 drives ref from the
ideal 20 ps source of the runs before RV-11 (for comparisons with them); MAJCLK_JOBS=1 runs one deck
at a time (by hand, on a shared machine). signoff's runs use the defaults.

With MAJCLK_DR1 set (a design-review run, by hand): the pll deck with the loop open and vint preset
to vlo, then vhi, gives the oscillator gain the calibration sees, against the oscillator alone at
the same band and vint (DR-1).

The band curves (`band_and_vint`) find a band and vint from the oscillator alone, without the model;
benches/acquire.py uses them.
"""
import bisect
import os
import re
import subprocess
import sys
import time

import runtime

FREF = 50e6
N = 16
FTARGET = N * FREF
# Settling (RV-6): what the start leaves is a slow tail of vint, not of the phase. It came from the
# proportional port's offset at lock, which the open-loop passes (hold on, vpp = vpn) can't see:
# vint then crept by Kvp/Kvi times it through the integral path (0.67 mV at typ, 1.48 at fast_hot
# in the CI run at 4968fa0) and the static phase with it, so that run settled 1.2 us. The start
# now moves vint by that amount (transistor_loop), and runs by hand with it at 1.2 us, five
# corners (docs/review.md, RV-11), read the 20-cycle window from 0.6 us within 1.8 ps
# of the window from 1.2 us at every corner (fast_hot the largest; its halves 1.1 ps apart),
# against RV-5's 5 ps; from 0.4 us within 3.4 ps. 0.2 us and a 10-cycle window (were 0.6 us and 20;
# CI time, attempt 4): after the start's transient (over within 8 to 16 cycles) what is left is a
# tail of 0.02 (typ) to about 0.2 ps a cycle, on which any window reads an earlier or later point.
# Runs by hand at f0c7eba on the cells of 356ba5f (build/byhand/loop_C_after, 2026-12-24) against
# the CI run at 1b9ca24, the row's figure moved: typ +0.4, slow -1.9, slow_cold +1.7, fast -2.9,
# fast_hot +1.6 ps (fast the nearest RV-5's 5 ps; its halves 1.3 ps apart, the others' within 0.7)
# Issue 18 first cut this to 0.2 us on 356ba5f's cells (every corner's halves within 1.3 ps); on the
# issue-18 cells (the PFD's new outputs, pumps 1.15x lower) fast_hot's window halves read 24.9 and
# 17.4 ps after 0.2 us (no figure), 12.3 and 9.4 after 0.4, 7.7 and 6.2 after 0.6, and slow_cold's
# 20.0 and 22.6 after 0.4 (runs by hand, 2026-12-24, build/check/loopfh_*, loopsc_0.4 in the lead's
# tree): the static phase still creeps there, so the settling is back at 0.6 us.
# CI time, attempt 5 (docs/attempts/ci_time.md): that creep was the start's (the probes' charge
# misread, see PROBE_OPTIONS). With the probes mended, the bench at 0.6 and at 0.2 us on the same
# commit at all five corners (the lead's runs by hand, build/byhand/s06_C and s02_C at 3c8fdf0,
# 2026-12-24): static phase within 3.6 ps (fast; 0.45 to 1.2 elsewhere) against RV-5's 5, up - dn
# within 3.0 ps, step error within 0.6 points, the window's halves within 0.7 ps at 0.2 us: 0.2 us again
SETTLE_US = float(os.environ.get("MAJCLK_SETTLE_US", "0.2"))
# the static phase is the mean over the window; once settled each reference cycle repeats (N is
# fixed), so 10 cycles (was 50, then 20) suffice, and their halves still show a reading that moves
WINDOW_CYCLES = int(os.environ.get("MAJCLK_WINDOW_CYCLES", "10"))
HALF_AGREE_PS = 5.0       # the two halves of the window must agree this closely
STEP_PS = float(os.environ.get("MAJCLK_STEP_PS", "500"))   # the phase step (architecture, "Model, benches and rows"); by hand: RV-14
# 20 cycles (0.4 us, was 50): in the runs by hand the largest difference of the two responses
# came at the 10th cycle at typ (the same 20.59% over 10, 20 and 50 cycles) and at the 12th at
# slow_cold (a 15-cycle record); beyond 50 cycles they differ by at most 3.4% of the step (DR-9).
# With the moved start (runs by hand, five corners) it came at cycle 7 or 8 at slow, slow_cold
# and fast, and in the record's last cycles at typ and fast_hot (6.6 and 5.7%; 6.4 and 3.0 over
# the first 15): the record is not cut further. On the cells of 356ba5f (CI time, attempt 4, runs by
# hand) it comes at cycle 9 at typ and fast, 8 at slow and slow_cold, and at the record's last
# cycle at fast_hot (6.6% against 4.1% over the first 15): still not cut
STEP_CYCLES = int(os.environ.get("MAJCLK_STEP_CYCLES", "20"))
# offset probe: the pumps alone at two fb - ref offsets (ps) at the PFD, to start the loop at its
# static phase: they bracket the static phases that benches/pdgain.py found in the fits (-8.2 ps at
# fast_hot to 38.5 at slow_cold), and the line between them crosses zero within 0.3 ps of the line
# between the nearest two (fast_hot, probes by hand at -16.7, 23.4 and 43.4 ps). Were 0 and 80 ps
# from a fixed 175 ps of reference path (23 and 103 ps at fast_hot)
PROBE_PS = (-25.0, 55.0)
# decks at once inside the bench (start pass and probe, loop and power): 2; MAJCLK_JOBS=1 by hand
# on a shared machine
PARALLEL = os.environ.get("MAJCLK_JOBS", "2") != "1"
# 50 steps a cycle at 800 MHz (RV-6)
TSTEP_MAX = float(os.environ.get("MAJCLK_TSTEP_MAX_PS", "25")) * 1e-12
T_RST = 30e-9             # divctl out of reset
START_TREF = 5e-9         # the start passes' first reference edge (the source's)
# the power pass's average, after the first reference edge: 40 to 80 ns (was 100 to 200 ns; the two
# read 4.8429 and 4.8453 mW in one typ run by hand, the deck 80 ns long instead of 200)
POWER_FROM, POWER_TO = 40e-9, 80e-9
RING_T0 = 15e-9           # band curves: periods counted from here (the kicked ring settles in 5 ns)
RING_PERIODS = 16         # ... over this many clk_out periods
# reltol 2e-3: the frequency within 0.02% of reltol 1e-3 and 1.6x faster (first cut); RV-5's
# comparison run at reltol 1e-4 with a 5 ps cap is in docs/review.md
# rshunt: the divider's TSPC nodes have no DC path while their clock is low, and at slow_cold
# their leakage is too small for the operating point (docs/failures.md, presc45 and divctl)
OPTIONS = os.environ.get("MAJCLK_LOOP_OPTIONS", "method=trap reltol=2e-3") + " rshunt=1e12"

ROOT = os.getcwd()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
RUNDIR = os.environ.get("SIGNOFF_DIR")
CORNER = os.environ.get("SIGNOFF_CORNER", "")


def fail(msg):
    sys.stderr.write("loop: " + msg + "\n")
    sys.exit(1)


if not (HEADER and NETLIST and RUNDIR and os.environ.get("SIGNOFF_VDD")):
    fail("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set "
         "(run it through signoff)")
VDD = float(os.environ["SIGNOFF_VDD"])
HALF = VDD / 2


def bits(value, width):
    """MSB first, as the cells' ports are written."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def start_deck(name, text):
    """Write the deck and start ngspice on it; finish_deck() waits for it."""
    path = os.path.join(RUNDIR, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(RUNDIR, name + ".log")
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", path], cwd=RUNDIR, stdout=f,
                                stderr=subprocess.STDOUT)
    return name, log, proc, time.time()


def finish_deck(job, want):
    """Wait for ngspice, return the RES lines it echoed, as floats."""
    name, log, proc, t0 = job
    rc = proc.wait()
    res = {}
    with open(log) as f:
        for line in f:
            m = re.match(r"^RES (\w+) (\S+)\s*$", line)
            if m:
                try:
                    res[m.group(1)] = float(m.group(2))
                except ValueError:
                    fail(f"{name}: unreadable value in '{line.strip()}' (see {log})")
    if rc != 0:
        fail(f"{name}: ngspice exited {rc} (see {log})")
    missing = [w for w in want if w not in res]
    if missing:
        fail(f"{name}: no value for {', '.join(missing)} (see {log})")
    sys.stderr.write(f"loop: {name} took {time.time() - t0:.0f} s\n")
    return res


def run_deck(name, text, want):
    return finish_deck(start_deck(name, text), want)


CPIN_DECK = """* loop bench: clock-pin capacitance of one serializer flop (sg13g2_dfrbp_1)
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
xf q qn clk qn vdd vdd 0 sg13g2_dfrbp_1
.tran 1p 9n
.control
set num_threads=1
run
meas tran qr integ i(vclk) from=0.9n to=2.9n
meas tran qf integ i(vclk) from=2.9n to=4.9n
let cpin_ff = (abs(qr) + abs(qf)) / 2 / {vdd} * 1e15
echo RES cpin_ff $&cpin_ff
.endc
.end
"""

PROBE_DECK = """* loop bench: offset probe, the pumps alone with fb {dps:.0f} ps after ref (nominal)
.include {header}
.include {netlist}
{kit_buffer}.options {options}
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
* breakpoints only (no circuit hangs on brk): fine steps around each reference edge (PROBE_FINE)
vbrk brk 0 pwl({brk_pwl})
rbrk brk 0 1meg
* en rises after t = 0, as the sequencer releases it (the PFD's dynamic flops need it)
ven en_pfd 0 pwl(0 0 20n 0 20.02n {vdd})
vhold hold 0 0
vpreset preset 0 0
vpsel1 psel1 0 0
vpsel0 psel0 0 {vdd}
{trim_sources}{ref_sources}vfb fb 0 pulse(0 {vdd} {tfb} {fe} {fe} {fw} 20n)
* vint held at the calibration's lock point: the current into it is the integral pump's net
* current; vpp, vpn on the proportional pump's own Rp || Cp
vvint vint 0 {vint}
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
xpfd ref fb en_pfd up upb dn dnb lkd vdd 0 pfd
xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0
+ vdd 0 cp_int
xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd 0 cp_prop
.tran 2p {tstop} 0 {tmax}
.control
set num_threads=1
run
meas tran tr when v(ref)={half} rise={kmeas}
meas tran tf when v(fb)={half} rise={kmeas}
meas tran qint integ i(vvint) from={ta} to={tb}
let vd = v(vpp) - v(vpn)
meas tran vdp avg vd from={ta} to={tb}
let d_ps = (tf - tr) * 1e12
let lead_ps = (tr - {tr_src}) * 1e12
let q_fc = qint * 1e15
echo RES d_ps $&d_ps
echo RES lead_ps $&lead_ps
echo RES q_fc $&q_fc
let vdp_mv = vdp * 1000
echo RES vdp_mv $&vdp_mv
.endc
.end
"""

BAND_SOURCES = """vband3 band3 0 {b3}
vband2 band2 0 {b2}
vband1 band1 0 {b1}
vband0 band0 0 {b0}
* fast = 0 throughout: the bank reference filter starts at its operating point (the logic
* releases the bypass and lets its step settle before the first count)
vfast fast 0 0
"""

RING_DECK = """* loop bench: band curve point, band {band}, vint {vint:.4f}
.include {header}
.include {netlist}
.include {root}/cells/pll.spice
.options {options}
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vint vint 0 {vint}
{band_sources}
* the oscillator as in pll: bias legs ib2..ib4, the proportional port at rest (vpp = vpn = vcm)
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias
xctl vint vmid vcm vcm band3 band2 band1 band0 vr vbn fast ib2 vdd 0 ring_ctrl
xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd 0 ring_core
xd2s o2p o2n clk_out clk_div ib4 vdd 0 d2s cw_out=5f
vmc mc 0 0
xpre clk_div mc clk4 vdd 0 presc45
cclk4 clk4 0 10f
xload clk_out vdd 0 sload flops=0 cpin={cpin}f
.ic v(o0p)={vdd} v(o0n)={vkick}
.tran 2p {tstop} 0 {tmax}
.control
set num_threads=1
run
meas tran tpa when v(clk_out)={half} rise=1 td={t0}
meas tran tpb when v(clk_out)={half} rise={rlast} td={t0}
let f_mhz = {periods} / (tpb - tpa) / 1e6
echo RES f_mhz $&f_mhz
.endc
.end
"""

PLL_DECK = """* loop bench: {title}
.include {header}
.include {netlist}
{kit_buffer}.include {root}/cells/pll.spice
.options {options}
vdd vdd 0 {vdd}
* reference: 50 MHz, first rising edge of the source at tref; {ref_note}
{ref_sources}
* calibration and control inputs, as majclk_ctrl sets them after its calibration
vbias_en bias_en 0 {vdd}
ven en_pfd 0 pwl(0 0 {ten} 0 {ten_r} {en_hi})
vhold hold 0 pwl(0 {vdd} {ten} {vdd} {ten_r} {hold_lo})
vpreset preset 0 {preset}
vpsel1 psel1 0 {psel1}
vpsel0 psel0 0 {psel0}
{band_sources}{trim_sources}vn4 n4 0 {n4}
vn3 n3 0 {n3}
vn2 n2 0 {n2}
vn1 n1 0 {n1}
vn0 n0 0 {n0}
vrst rst_n 0 pwl(0 0 {trst} 0 {trst_r} {vdd})
xpll ref clk_out clk4_out lkd rdy bias_en en_pfd hold preset psel1 psel0 band3 band2 band1
+ band0 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 rst_n fast vdd 0 pll
xload clk_out vdd 0 sload flops={flops} cpin={cpin}f
cclk4 clk4_out 0 20f
* start: vint on C_int, the proportional port at rest, the ring kicked off balance
.ic v(xpll.vint)={vint} v(xpll.vpp)={vcm} v(xpll.vpn)={vcm} v(xpll.o0p)={vdd} v(xpll.o0n)={vkick}
{saves}
.tran 2p {tstop} 0 {tmax}
.control
set num_threads=1
run
{measures}
.endc
.end
"""

# RV-11: the reference reaches the PFD as it would on chip: a 50 MHz source with 100 ps edges
# (0 to 100%) behind 1 kOhm of source impedance (a small on-chip driver's), into a kit buffer
# (sg13g2_buf_1) whose output drives the PFD's ref pin and 10 fF of wire. The figures read the
# edges at the PFD's input (the buffer's output). tref is the time of the edge at the PFD's input:
# the source leads it by the path's delay (REF_LEAD, measured in start pass 1).
# MAJCLK_REF_IDEAL=1 (by hand, for comparison with the runs before RV-11): the ideal 20 ps source
# straight on ref.
REF_IDEAL = bool(os.environ.get("MAJCLK_REF_IDEAL"))
if REF_IDEAL:
    REF_EDGE = "20p"
    REF_PATH = ""
    REF_OUT = "ref"
else:
    REF_EDGE = "100p"
    REF_PATH = """rsrc refsrc refin 1k
xrefbuf ref refin vdd 0 sg13g2_buf_1
cwref ref 0 10f
"""
    REF_OUT = "refsrc"
REF_PLAIN = "vref {out} 0 pulse(0 {vdd} {tref} {edge} {edge} {width} 20n)\n{path}"
# the phase step: a second source STEP_PS later; the B source takes it from tsw on, a time at which
# both are low (mid low phase), so the switch itself moves no edge; both go through the same path
REF_STEP = """vr1 r1 0 pulse(0 {vdd} {tref} {edge} {edge} {width} 20n)
vr2 r2 0 pulse(0 {vdd} {tref2} {edge} {edge} {width} 20n)
bref {out} 0 v = time < {tsw} ? v(r1) : v(r2)
{path}"""


KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def kit_buffer_include():
    """An .include line for the kit's sg13g2_buf_1, taken from the kit's own file into this run's
    folder (signoff's netlist holds only the kit cells that the listed cells use)."""
    if REF_IDEAL:
        return ""
    path = os.path.join(RUNDIR, "sg13g2_buf_1.spice")
    if not os.path.exists(path):
        try:
            text = open(KIT_CELLS).read()
        except OSError as e:
            fail(f"the kit's standard cells ({KIT_CELLS}): {e}")
        m = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends\b[^\n]*\n", text, re.S | re.M | re.I)
        if not m:
            fail(f"no sg13g2_buf_1 in {KIT_CELLS}")
        with open(path, "w") as f:
            f.write("* sg13g2_buf_1, from " + KIT_CELLS + "\n" + m.group(0))
    return f".include {path}\n"


def ref_edge_s():
    return float(REF_EDGE[:-1]) * 1e-12


def ref_format():
    """The reference sources' fields: 50% duty at the half-supply crossing."""
    return dict(vdd=VDD, out=REF_OUT, path=REF_PATH, edge=REF_EDGE,
                width=f"{10e-9 - ref_edge_s():.6g}")


def band_sources(band):
    b3, b2, b1, b0 = [x * VDD for x in bits(band, 4)]
    return BAND_SOURCES.format(b3=b3, b2=b2, b1=b1, b0=b0)


def trim_sources(code):
    names = ("trim4", "trim3", "trim2", "trim1", "trim0")
    return "".join(f"v{nm} {nm} 0 {b * VDD}\n" for nm, b in zip(names, bits(code, 5)))


def ring_point(band, vint, cpin):
    """Oscillator frequency in MHz at one band and vint."""
    tstop = RING_T0 + (RING_PERIODS + 2) / 400e6
    deck = RING_DECK.format(band=band, vint=vint, header=HEADER, netlist=NETLIST, root=ROOT,
                            options=OPTIONS, vdd=VDD, band_sources=band_sources(band),
                            cpin=cpin, vkick=VDD * 0.6, tstop=tstop, tmax=TSTEP_MAX,
                            half=HALF, t0=RING_T0, rlast=RING_PERIODS + 1,
                            periods=RING_PERIODS)
    return run_deck(f"ring_b{band}_v{int(round(vint * 1000))}", deck, ["f_mhz"])["f_mhz"]


def pll_deck(title, band, vint, tstop, en=False, preset=None, tref=START_TREF, ten=None,
             flops=0, cpin=2.0, measures="", trim=16, step_at=None, saves=""):
    """The pll deck. step_at: the time from which the reference's edges come STEP_PS later."""
    n4, n3, n2, n1, n0 = [x * VDD for x in bits(N, 5)]
    psel = {"vlo": (0, 0), "vmid": (0, 1), "vhi": (1, 0)}.get(preset, (0, 1))
    if ten is None:
        ten = tstop * 2          # never released: the loop stays open
    src = ref_format()
    if step_at is None:
        ref, note = REF_PLAIN.format(tref=tref, **src), "no phase step"
    else:
        ref = REF_STEP.format(tref=tref, tref2=tref + STEP_PS * 1e-12, tsw=step_at, **src)
        note = f"its edges {STEP_PS:.0f} ps later from {step_at:.6g} s on (the phase step)"
    return PLL_DECK.format(
        title=title, header=HEADER, netlist=NETLIST, root=ROOT, kit_buffer=kit_buffer_include(),
        options=OPTIONS, vdd=VDD,
        ref_sources=ref, ref_note=note, ten=ten, ten_r=ten + 20e-12, en_hi=VDD if en else 0,
        hold_lo=0 if en else VDD, preset=VDD if preset else 0, psel1=psel[0] * VDD,
        psel0=psel[1] * VDD, band_sources=band_sources(band), trim_sources=trim_sources(trim),
        n4=n4, n3=n3, n2=n2, n1=n1, n0=n0, trst=T_RST, trst_r=T_RST + 20e-12, flops=flops,
        cpin=cpin, vint=vint, vcm=VDD / 2, vkick=VDD * 0.6, tstop=tstop, tmax=TSTEP_MAX,
        measures=measures, saves=saves)


def band_and_vint(cpin):
    """The band nearest 800 MHz and the vint of 800 MHz in it, from the band curves of the
    oscillator alone (no model): (band, vint, local Kvi in MHz/V)."""
    vmid = VDD / 2
    target = FTARGET / 1e6
    # the bank is linear, so the line through bands 0 and 15 names the band (outside bands 0..15
    # at vmid, the end band is taken and vint moves off vmid)
    f = {0: ring_point(0, vmid, cpin), 15: ring_point(15, vmid, cpin)}
    if f[15] <= f[0]:
        fail(f"band 15 ({f[15]:.0f} MHz) is not above band 0 ({f[0]:.0f} MHz) at vmid")
    guess = min(15, max(0, int(round(15 * (target - f[0]) / (f[15] - f[0])))))
    if guess not in f:
        f[guess] = ring_point(guess, vmid, cpin)
    nb = guess + 1 if f[guess] < target else guess - 1
    if 0 <= nb <= 15 and nb not in f:
        f[nb] = ring_point(nb, vmid, cpin)
    band = min((b for b in (guess, nb) if b in f), key=lambda b: abs(f[b] - target))
    va, fa = vmid, f[band]
    vb = vmid + (0.05 if fa < target else -0.05)
    fb_ = ring_point(band, vb, cpin)
    if (fb_ - fa) * (vb - va) <= 0:
        fail(f"band {band}: frequency does not rise with vint ({fa:.1f} MHz at {va:.3f} V, "
             f"{fb_:.1f} MHz at {vb:.3f} V)")
    kvi_local = (fb_ - fa) / (vb - va)
    return band, va + (target - fa) / kvi_local, kvi_local


def cycle_record(tref, ncyc):
    """.control lines that echo, for each reference cycle from tref, vint at its start and the
    up - dn pulse-width difference over it (ps): benches/acquire.py's lock transient record."""
    return f"""let ud = (v(xpll.up) - v(xpll.dn)) / {VDD}
let k = 0
while k < {ncyc}
  let ta = {tref - 5e-9} + k * {1 / FREF}
  let tb = ta + {1 / FREF}
  meas tran qk integ ud from=$&ta to=$&tb
  meas tran vk find v(xpll.vint) at=$&ta
  let qps = qk * 1e12
  echo CYC $&k $&ta $&vk $&qps
  let k = k + 1
end
"""


PROBE_T0 = 25e-9           # first reference edge of the probe (en released at 20 ns)
# the last two cycles are measured (the pumps' amplifiers settle first). 5 (was 7): in slow's probes
# at HEAD (the decks of build/byhand/loop_slow_before, every cycle read by hand) the integral pump's
# net charge a cycle is the same to 0.1% from the third cycle on, and vpp - vpn at the static phase
# read from cycles 4 and 5 is 0.547 mV against 0.557 from cycles 6 and 7 (0.01 mV of vint)
PROBE_CYCLES = 5
# the probes' numerics (CI time, attempt 5). The integral pump's net charge a cycle is the small
# difference of two pulses' charges, and at the loop decks' numerics (reltol 2e-3, 25 ps cap) the
# probe read it wrong by up to 0.9 fC over its two cycles, its sign too (fast_hot, HEAD's probe at
# fb - ref = 23 ps: -0.505 fC against +0.421 at reltol 1e-4 with a 5 ps cap, +0.399 with these
# numerics; six offsets from -37 to +103 ps gave a charge that went up and down). From that the
# start aimed at 45 ps against a static phase of about -6 ps, its vint 0.8 mV off, which then
# crept through the integral path's slow pole (C_int Rp Kvp Ip / (Kvi Ii), about 0.25 us), and the
# window read the creep. As benches/pdgain.py: reltol 1e-4, steps of at most PROBE_FINE from
# PROBE_FINE_FROM before to PROBE_FINE_TO after each reference edge at the PFD (breakpoints of an
# unconnected source), PROBE_TMAX elsewhere
PROBE_OPTIONS = "method=trap reltol=1e-4 rshunt=1e12"
PROBE_FINE = 20e-12
PROBE_FINE_FROM, PROBE_FINE_TO = 0.3e-9, 1.0e-9
PROBE_TMAX = 300e-12


def probe_breakpoints(lead):
    """PWL points of the probe's breakpoint source: every PROBE_FINE from PROBE_FINE_FROM before
    to PROBE_FINE_TO after each reference edge at the PFD (the source's edge plus lead); the values
    alternate by 1 mV so that each point is a corner."""
    pts = [(0.0, 0.0), (1e-9, 0.0)]
    count = int(round((PROBE_FINE_FROM + PROBE_FINE_TO) / PROBE_FINE))
    for k in range(PROBE_CYCLES):
        t0 = PROBE_T0 + k / FREF + lead - PROBE_FINE_FROM
        pts += [(t0 + j * PROBE_FINE, 1e-3 * (j & 1)) for j in range(count + 1)]
    return " ".join(f"{t:.12e} {v:g}" for t, v in pts)


def start_probe(dps, vint, trim, fb_rise=20e-12, lead=None):
    """The offset probe at fb - ref = dps (nominal): bias, pfd, cp_int and cp_prop as in pll,
    the reference through the same path as the loop deck's, vint held at the lock point.
    lead: the reference path's delay (start pass 1 measures it); the deck measures the actual
    fb - ref"""
    if lead is None:
        lead = 10e-12 if REF_IDEAL else 175e-12      # about the path's delay at typ
    fe = fb_rise / 0.8                        # 10 to 90% in fb_rise: a ramp of fe
    tfb = PROBE_T0 + lead + dps * 1e-12 - fe / 2
    ta = PROBE_T0 + (PROBE_CYCLES - 2) / FREF - 5e-9
    deck = PROBE_DECK.format(dps=dps, header=HEADER, netlist=NETLIST,
                             kit_buffer=kit_buffer_include(), options=PROBE_OPTIONS, vdd=VDD,
                             brk_pwl=probe_breakpoints(lead),
                             trim_sources=trim_sources(trim),
                             ref_sources=REF_PLAIN.format(tref=PROBE_T0, **ref_format()),
                             tfb=tfb, fe=f"{fe:.4g}", fw=f"{10e-9 - fe:.6g}", vint=vint,
                             tstop=ta + 2 / FREF + 1e-9, tmax=PROBE_TMAX,
                             half=HALF, kmeas=PROBE_CYCLES - 1, ta=ta, tb=ta + 2 / FREF,
                             tr_src=PROBE_T0 + (PROBE_CYCLES - 2) / FREF)
    return start_deck(f"probe_{'m' if dps < 0 else 'p'}{abs(dps):.0f}", deck)


def static_offset(pa, pb):
    """fb - ref at which the integral pump's net charge a cycle is zero (the loop's static phase,
    to first order), and vpp - vpn there: linear between the two probes."""
    said = (f"{pa['q_fc']:.3f} fC at {pa['d_ps']:.1f} ps, "
            f"{pb['q_fc']:.3f} fC at {pb['d_ps']:.1f} ps")
    if abs(pb["q_fc"] - pa["q_fc"]) < 1e-3 or abs(pb["d_ps"] - pa["d_ps"]) < 10:
        fail(f"offset probe: the integral pump's charge does not follow fb - ref ({said})")
    x = -pa["q_fc"] / (pb["q_fc"] - pa["q_fc"])
    d = pa["d_ps"] + x * (pb["d_ps"] - pa["d_ps"])
    if abs(d) > 300:
        fail(f"offset probe: zero net charge at {d:.0f} ps, beyond any static phase ({said})")
    return d, pa["vdp_mv"] + x * (pb["vdp_mv"] - pa["vdp_mv"])


# ---- reading the closed-loop run's waveforms --------------------------------------------------------
def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale: time then one column a vector."""
    rows = []
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or not re.match(r"^[-+0-9.]", words[0]):
                continue
            rows.append([float(w) for w in words])
    if len(rows) < 1000:
        fail(f"{path} holds {len(rows)} points")
    return [list(col) for col in zip(*rows)]


def rising_edges(t, v, level):
    """Times at which v rises through level, linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        if v[k - 1] < level <= v[k]:
            out.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return out


def integral(t, y, a, b):
    """Trapezoidal integral of y over [a, b] on the simulator's own grid."""
    acc = 0.0
    for k in range(max(1, bisect.bisect_left(t, a)), min(len(t), bisect.bisect_right(t, b) + 1)):
        lo, hi = max(t[k - 1], a), min(t[k], b)
        if hi <= lo:
            continue
        span = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (lo - t[k - 1]) / span
        yb = y[k - 1] + (y[k] - y[k - 1]) * (hi - t[k - 1]) / span
        acc += (ya + yb) / 2 * (hi - lo)
    return acc


def edge_pairs(ref, fb, t_from, t_to):
    """(ref edge, fb - ref in s) for each reference edge in [t_from, t_to): fb's nearest rising edge."""
    pairs = []
    for r in ref:
        if t_from <= r < t_to:
            near = min(fb, key=lambda x: abs(x - r))
            if abs(near - r) > 5e-9:
                fail(f"no fb edge within 5 ns of the reference edge at {r:.6g} s: the loop is not locked")
            pairs.append((r, near - r))
    return pairs


_UD = {}


def ud_all(vup, vdn):
    if "ud" not in _UD:
        _UD["ud"] = [(a - b) / VDD for a, b in zip(vup, vdn)]
    return _UD["ud"]


def halves(values, what):
    """The two halves' means and whether they agree within HALF_AGREE_PS (a reading that still
    moves is no reading: the caller then leaves its figure out and says why)."""
    n = len(values) // 2
    h1, h2 = sum(values[:n]) / n, sum(values[n:2 * n]) / n
    settled = abs(h1 - h2) <= HALF_AGREE_PS
    if not settled:
        sys.stderr.write(f"loop: {what} still moving: {h1:.1f} ps then {h2:.1f} ps over the two halves "
                         f"of the last {2 * n} cycles after {SETTLE_US} us: no static-phase figure\n")
    return h1, h2, settled


# ---- the bench ----------------------------------------------------------------------------------
def transistor_loop(band, vint, kvi_hz_v, kvp_hz_v, trim, model_step=None):
    """The corner's transistor loop at the calibration's band and trim code (module docstring,
    steps 1 to 4). vint: the model's vint of 800 MHz; kvi_hz_v: the model's local gain there;
    kvp_hz_v: the model's proportional-port gain at the band.
    model_step(times) -> the model's fb shift in ps at those times
    after the step (None: the step is recorded but not compared). Returns the figures as a dict."""
    t_start = time.time()
    cpin = run_deck("cpin", CPIN_DECK.format(header=HEADER, netlist=NETLIST, vdd=VDD),
                    ["cpin_ff"])["cpin_ff"]
    figures = {"band": band, "trim": trim, "cpin_ff": cpin}

    if os.environ.get("MAJCLK_DR1"):
        return dr1(band, vint, trim, cpin, figures)

    # start passes: the loop open at that band, trim and vint; fb over two periods corrects vint,
    # first by the model's local gain, then by the gain the two passes measured; the second pass's
    # first fb edge, moved for the frequency that its correction and the port's offset give, is
    # where the reference goes (a third pass measured that edge until CI time, attempt 4). Beside
    # the second pass, the offset probes (the pumps alone at two fb - ref offsets) give the
    # static phase to first order and the proportional port's offset there, so that the loop
    # starts near its static state rather than at zero phase (RV-6: the settling)
    meas = f"""meas tran tfb1 when v(xpll.fb)={HALF} rise=1
meas tran tfb3 when v(xpll.fb)={HALF} rise=3
meas tran tfb_lo when v(xpll.fb)={0.1 * VDD} rise=1
meas tran tfb_hi when v(xpll.fb)={0.9 * VDD} rise=1
let f_mhz = {N} * 2 / (tfb3 - tfb1) / 1e6
let fb_rise_ps = (tfb_hi - tfb_lo) * 1e12
meas tran tref_pfd when v(ref)={HALF} rise=1
let ref_lead_ps = (tref_pfd - {START_TREF}) * 1e12
echo RES tfb1 $&tfb1
echo RES f_mhz $&f_mhz
echo RES fb_rise_ps $&fb_rise_ps
echo RES ref_lead_ps $&ref_lead_ps
"""
    tstop = T_RST + 3.3 * N / FTARGET + 10e-9
    want_probe = ["d_ps", "lead_ps", "q_fc", "vdp_mv"]
    st1 = run_deck("start1", pll_deck("open loop, start pass 1", band, vint, tstop, cpin=cpin,
                                      trim=trim, measures=meas),
                  ["tfb1", "f_mhz", "fb_rise_ps", "ref_lead_ps"])
    fb_rise = st1["fb_rise_ps"] * 1e-12
    # the reference path's delay (its first edge at the PFD after the source's): the probes place
    # fb by it, so that PROBE_PS are fb - ref at the PFD at every corner (it was a fixed 175 ps,
    # which put the probes 23 ps late at fast_hot and 43 ps early at slow)
    ref_lead = st1["ref_lead_ps"] * 1e-12
    v1 = vint
    vint += (FTARGET - st1["f_mhz"] * 1e6) / kvi_hz_v
    # pass 2 and, beside it, the probes at its vint (the second correction moves it by well under
    # 1 mV), fb as a ramp of the divider's own 10 to 90% rise time; two decks at a time at most
    job = start_deck("start2", pll_deck("open loop, start pass 2", band, vint, tstop, cpin=cpin,
                                        trim=trim, measures=meas))
    if not PARALLEL:
        st = finish_deck(job, ["tfb1", "f_mhz"])
    probe = []
    for dps in PROBE_PS:
        probe.append(finish_deck(start_probe(dps, vint, trim, fb_rise, ref_lead), want_probe))
    if PARALLEL:
        st = finish_deck(job, ["tfb1", "f_mhz"])
    figures.update({"f_start1_mhz": st1["f_mhz"], "f_start2_mhz": st["f_mhz"]})
    # the second correction by the gain the two passes measured (the model's where that gain is
    # unreadable): with it the second pass's own frequency error, 0.066% at slow, is left at
    # the curve's bend between them, not at the model's gain error (7% at slow)
    kvi_meas = (st["f_mhz"] - st1["f_mhz"]) * 1e6 / (vint - v1) if vint != v1 else 0.0
    kvi_corr = kvi_meas if 0.5 < kvi_meas / kvi_hz_v < 2.0 else kvi_hz_v
    figures["kvi_start_mhz_v"] = kvi_corr / 1e6
    vint += (FTARGET - st["f_mhz"] * 1e6) / kvi_corr
    e_start, vdp_mv = static_offset(probe[0], probe[1])
    figures.update({"start_phase_ps": e_start, "start_vdiff_mv": vdp_mv,
                    "fb_rise_ps": fb_rise * 1e12})
    # the closed loop's vint: the proportional port settles at vdp_mv within its Rp Cp (tens of ns)
    # and moves the frequency by kvp * vdp; vint must then sit lower by kvp/kvi * vdp, which it
    # would otherwise reach only through the integral path's slow tail (0.4 us and more). The
    # CI run at 4968fa0 read vint 0.67, 0.62, -0.03, -0.08, 1.48 mV off after its settling at typ,
    # slow, slow_cold, fast, fast_hot against 0.59, 0.45, -0.14, -0.04, 1.31 by this sum
    figures["vint_open_v"] = vint
    dv = -kvp_hz_v / kvi_hz_v * vdp_mv * 1e-3
    vint += dv
    # the ring runs from t = 0, so fb's first edge comes at a time inverse to the frequency: pass 2
    # ran at f_start2, the loop deck starts at FTARGET (the second correction) moved by the port's
    # offset (dv)
    tfb1 = st["tfb1"] * st["f_mhz"] * 1e6 / (FTARGET + kvi_hz_v * dv)
    figures["vint_lock_v"] = vint
    lead = (probe[0]["lead_ps"] + probe[1]["lead_ps"]) / 2 * 1e-12
    figures["ref_lead_ps"] = lead * 1e12
    # the source's edge such that the reference reaches the PFD e_start before fb's first edge
    tref = tfb1 - e_start * 1e-12 - lead
    ten = tref - 2e-9                       # pfd en and hold released 2 ns before it

    # one closed-loop run: settle, the static-phase window, then the phase step and its record
    w0 = tref + round(SETTLE_US * 1e-6 * FREF) / FREF - 5e-9      # windows start 5 ns before an edge
    w1 = w0 + WINDOW_CYCLES / FREF
    t_sw = w1 + 20e-9                          # 15 ns after a reference edge: both sources low
    t_end = t_sw + (STEP_CYCLES + 0.75) / FREF   # the last recorded edge's fb lies inside the run
    wave = os.path.join(RUNDIR, "loop_wave.txt")
    saves = ".save v(ref) v(xpll.fb) v(xpll.up) v(xpll.dn) v(xpll.vint)"
    loop_meas = f"""set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {wave} v(ref) v(xpll.fb) v(xpll.up) v(xpll.dn) v(xpll.vint)
meas tran vint_end find v(xpll.vint) at={w1}
echo RES vint_end $&vint_end
"""
    loop_job = start_deck("loop", pll_deck("closed loop, locked start, then the phase step", band,
                                           vint, t_end, en=True, tref=tref, ten=ten, cpin=cpin,
                                           trim=trim, measures=loop_meas, step_at=t_sw, saves=saves))
    power_job = None
    if not PARALLEL:
        lp = finish_deck(loop_job, ["vint_end"])
    if CORNER == "typ":      # the power row's corner, with the real flops, beside the loop run
        t0, t1 = tref + POWER_FROM, tref + POWER_TO
        pw_meas = f"""meas tran iavg avg i(vdd) from={t0} to={t1}
let power_mw = -iavg * {VDD} * 1000
echo RES power_mw $&power_mw
"""
        power_job = start_deck("power", pll_deck("power, real serializer flops", band, vint, t1,
                                                 en=True, tref=tref, ten=ten, flops=1, cpin=cpin,
                                                 trim=trim, measures=pw_meas))
    if PARALLEL:
        lp = finish_deck(loop_job, ["vint_end"])
    if power_job:
        figures["power_mw"] = finish_deck(power_job, ["power_mw"])["power_mw"]

    t, vref, vfb, vup, vdn, _ = read_wave(wave)
    ref_edges = rising_edges(t, vref, HALF)
    fb_edges = rising_edges(t, vfb, HALF)

    # every cycle's fb - ref and up - dn from the release on, for the record (how the loop settles)
    allc = edge_pairs(ref_edges, fb_edges, tref, t_end - 1 / FREF)
    with open(os.path.join(RUNDIR, "cycle_trace.txt"), "w") as f:
        f.write("# t_ref_edge_s fb_minus_ref_ps up_minus_dn_ps\n")
        for r, d in allc:
            f.write(f"{r:.9e} {d * 1e12:.3f} {integral(t, ud_all(vup, vdn), r - 5e-9, r + 15e-9) * 1e12:.3f}\n")

    # static phase: fb - ref edges and up - dn widths over the window's cycles
    win = edge_pairs(ref_edges, fb_edges, w0, w1)
    if len(win) != WINDOW_CYCLES:
        fail(f"{len(win)} reference edges in the static-phase window, not {WINDOW_CYCLES}")
    e_ps = [d * 1e12 for _, d in win]
    ud = ud_all(vup, vdn)
    ud_ps = [integral(t, ud, r - 5e-9, r + 15e-9) * 1e12 for r, _ in win]
    e1, e2, e_ok = halves(e_ps, "fb - ref")
    u1, u2, u_ok = halves(ud_ps, "up - dn")
    e_static = (e1 + e2) / 2
    # the halves are printed for the record; the readings only where both agree, so that an
    # unsettled window leaves the row without a figure at this corner (signoff then fails it)
    # while the bench's other figures (the step, the power) still stand
    figures.update({"static_phase_h1_ps": e1, "static_phase_h2_ps": e2,
                    "static_phase_updn_h1_ps": u1, "static_phase_updn_h2_ps": u2,
                    "vint_end_v": lp["vint_end"]})
    if e_ok and u_ok:
        figures.update({"static_phase_ps": abs(e_static), "static_phase_signed_ps": e_static,
                        "static_phase_updn_ps": abs((u1 + u2) / 2),
                        "static_phase_updn_signed_ps": (u1 + u2) / 2})

    # the step: t_sw lies 15 ns after a reference edge, so the shifted edges come at
    # t_sw + 5 ns + STEP_PS + k/FREF. fb - ref there is e_static - STEP_PS + (fb's shift): the
    # shift goes from 0 to STEP_PS as the loop follows
    rec = edge_pairs(ref_edges, fb_edges, t_sw, t_sw + STEP_CYCLES / FREF)
    if len(rec) != STEP_CYCLES:
        fail(f"{len(rec)} reference edges in the step record, not {STEP_CYCLES}")
    after = [r - (t_sw + 5e-9 + STEP_PS * 1e-12) for r, _ in rec]       # 0, 20 ns, 40 ns, ...
    shift_ps = [d * 1e12 - e_static + STEP_PS for _, d in rec]
    figures["step_overshoot_ps"] = max(shift_ps) - STEP_PS
    with open(os.path.join(RUNDIR, "step_record.txt"), "w") as f:
        f.write("# t_after_step_s fb_shift_transistor_ps fb_shift_model_ps\n")
        model = model_step(after) if model_step else [float("nan")] * len(after)
        for a, s, m in zip(after, shift_ps, model):
            f.write(f"{a:.6e} {s:.3f} {m:.3f}\n")
    if model_step:
        figures["step_error_pct"] = max(abs(s - m) for s, m in zip(shift_ps, model)) / STEP_PS * 100
    figures["transistor_minutes"] = (time.time() - t_start) / 60
    return figures


def dr1(band, vint, trim, cpin, figures):
    """DR-1: the calibration's view, vint preset to vlo then vhi with the loop open, against the
    oscillator alone at the same band and the same two vint."""
    meas = f"""meas tran tfa when v(xpll.fb)={HALF} rise=2
meas tran tfb when v(xpll.fb)={HALF} rise=6
let f_mhz = {N} * 4 / (tfb - tfa) / 1e6
echo RES f_mhz $&f_mhz
"""
    tstop = T_RST + 7 * N / FTARGET * 1.3 + 10e-9
    fr, fo = {}, {}
    for p, v in (("vlo", VDD / 3), ("vhi", 2 * VDD / 3)):
        fr[p] = run_deck(f"dr1_{p}", pll_deck(f"open loop, vint preset to {p}", band, v, tstop,
                                               preset=p, cpin=cpin, trim=trim, measures=meas),
                         ["f_mhz"])["f_mhz"]
        fo[p] = ring_point(band, v, cpin)
    kvi_pll = (fr["vhi"] - fr["vlo"]) / (VDD / 3)
    kvi_osc = (fo["vhi"] - fo["vlo"]) / (VDD / 3)
    figures.update({"dr1_f_vlo_mhz": fr["vlo"], "dr1_f_vhi_mhz": fr["vhi"],
                    "dr1_kvi_mhz_v": kvi_pll, "dr1_kvi_osc_mhz_v": kvi_osc,
                    "dr1_diff_pct": (kvi_pll - kvi_osc) / kvi_osc * 100})
    return figures


def report(figures):
    for k, v in figures.items():
        if v != v or v in (float("inf"), float("-inf")):
            fail(f"{k} is not a number")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    runtime.report()


if __name__ == "__main__":
    fail("the loop bench runs as `python3 benches/model.py --loop`: the model's calibration "
         "gives its band, trim code and step response")
