#!/usr/bin/env python3
"""loop: the whole transistor PLL at one corner (signoff command bench).

signoff runs this once a corner from the project's root, with SIGNOFF_HEADER (the corner's
models, .temp, .param vdd), SIGNOFF_NETLIST (the nine leaf cells and the kit cells they use),
SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER set. It prints figures as `name = number`
and nothing else on stdout; it exits non-zero when a simulation fails or a figure can't be read.

The decks are the `pll` top of cells/pll.spice with ideal control inputs and an ideal 50 MHz
reference, N = 16 (800 MHz), trim code 16.

1. cpin: the serializer flop's clock-pin capacitance at this corner (charge over swing).
2. band curves: the oscillator as in the pll (bias, ring_ctrl, ring_core, d2s, presc45, the
   proportional port at rest) with vint from a source: band 0 and band 15 at vmid, the band
   that the line through them puts nearest 800 MHz and its neighbour, then a second vint in
   the chosen band; the secant gives the vint of 800 MHz.
3. start passes: the pll deck with the loop open (pfd en low, cp_prop hold high, vint on
   C_int by an .ic) at that band and vint. The first measures fb over two periods and corrects
   vint once by the local gain; the second gives the first fb edge, and the reference is
   placed on it, so the loop starts locked in phase and frequency (800.05 MHz at typ).
4. loop pass: from that state, pfd en and hold released 2 ns before the first aligned
   reference edge; settle SETTLE_US, then the static phase error is the mean up - dn
   pulse-width difference over the last 50 reference cycles, read as two halves of 25 that
   must agree within HALF_AGREE_PS: a reading that is still moving is no reading, and the
   bench fails (second review, case 5; the locked start is what lets 0.5 us of settling
   stand for the 2.5 us the case asks, and a run with 2.5 us checks it: docs/review.md).
5. power pass (typical corner only): 200 ns from the locked start with the 16 real flops;
   mean supply power over the last 100 ns.
With MAJCLK_DR1 set (a design-review run, by hand, in place of steps 3 to 5): the pll deck with
the loop open and vint preset to vlo, then vhi, gives the oscillator gain the calibration sees,
against the oscillator alone at the same band and vint (DR-1).

Figures: static_phase_ps (|mean|), static_phase_signed_ps, static_phase_h1_ps,
static_phase_h2_ps, power_mw (typ), band, vint_lock_v, kvi_local_mhz_v, cpin_ff; with
MAJCLK_DR1, dr1_kvi_mhz_v, dr1_kvi_osc_mhz_v, dr1_diff_pct, dr1_f_vlo_mhz, dr1_f_vhi_mhz.
step_error_pct is not printed: the model it compares with is not built yet (signoff/pending).
"""
import os
import re
import subprocess
import sys
import time

FREF = 50e6
N = 16
FTARGET = N * FREF
SETTLE_US = float(os.environ.get("MAJCLK_SETTLE_US", "0.5"))  # from the measured locked state
WINDOW_CYCLES = 50        # reference cycles averaged for the static phase
HALF_AGREE_PS = 5.0       # the two halves of the window must agree this closely
TSTEP_MAX = 20e-12        # 62 steps a cycle at 800 MHz (tool notes: 50 for frequency)
T_RST = 30e-9             # divctl out of reset
RING_T0 = 15e-9           # band curves: periods counted from here (the kicked ring settles in 5 ns)
RING_PERIODS = 16         # ... over this many clk_out periods
OPTIONS = "method=trap reltol=2e-3"   # frequency within 0.02% of reltol 1e-3, 1.6x faster
CORNERS = os.environ.get("MAJCLK_LOOP_CORNERS", "typ").split(",")   # see docs/review.md, DR-9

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

BAND_SOURCES = """vband3 band3 0 {b3}
vband2 band2 0 {b2}
vband1 band1 0 {b1}
vband0 band0 0 {b0}
* fast = 0 throughout: the bank reference filter starts at its operating point, and
* releasing the bypass would inject charge onto it (a 0.1 to 0.25% drift for microseconds)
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
.include {root}/cells/pll.spice
.options {options}
vdd vdd 0 {vdd}
* reference: 50 MHz, 20 ps edges, first rising edge at tref
vref ref 0 pulse(0 {vdd} {tref} 20p 20p 9.98n 20n)
* calibration and control inputs, as majclk_ctrl would set them
vbias_en bias_en 0 {vdd}
ven en_pfd 0 pwl(0 0 {ten} 0 {ten_r} {en_hi})
vhold hold 0 pwl(0 {vdd} {ten} {vdd} {ten_r} {hold_lo})
vpreset preset 0 {preset}
vpsel1 psel1 0 {psel1}
vpsel0 psel0 0 {psel0}
{band_sources}vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vn4 n4 0 {n4}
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
.tran 2p {tstop} 0 {tmax}
.control
set num_threads=1
run
{measures}
.endc
.end
"""


def band_sources(band):
    b3, b2, b1, b0 = [x * VDD for x in bits(band, 4)]
    return BAND_SOURCES.format(b3=b3, b2=b2, b1=b1, b0=b0)


def ring_point(band, vint, cpin):
    """Oscillator frequency in MHz at one band and vint."""
    tstop = RING_T0 + (RING_PERIODS + 2) / 400e6
    deck = RING_DECK.format(band=band, vint=vint, header=HEADER, netlist=NETLIST, root=ROOT,
                            options=OPTIONS, vdd=VDD, band_sources=band_sources(band),
                            cpin=cpin, vkick=VDD * 0.6, tstop=tstop, tmax=TSTEP_MAX,
                            half=HALF, t0=RING_T0, rlast=RING_PERIODS + 1,
                            periods=RING_PERIODS)
    return run_deck(f"ring_b{band}_v{int(round(vint * 1000))}", deck, ["f_mhz"])["f_mhz"]


def pll_deck(title, band, vint, tstop, en=False, preset=None, tref=5e-9, ten=None,
             flops=0, cpin=2.0, measures=""):
    n4, n3, n2, n1, n0 = [x * VDD for x in bits(N, 5)]
    psel = {"vlo": (0, 0), "vmid": (0, 1), "vhi": (1, 0)}.get(preset, (0, 1))
    if ten is None:
        ten = tstop * 2          # never released: the loop stays open
    return PLL_DECK.format(
        title=title, header=HEADER, netlist=NETLIST, root=ROOT, options=OPTIONS, vdd=VDD,
        tref=tref, ten=ten, ten_r=ten + 20e-12, en_hi=VDD if en else 0,
        hold_lo=0 if en else VDD, preset=VDD if preset else 0, psel1=psel[0] * VDD,
        psel0=psel[1] * VDD, band_sources=band_sources(band), n4=n4, n3=n3, n2=n2, n1=n1,
        n0=n0, trst=T_RST, trst_r=T_RST + 20e-12, flops=flops, cpin=cpin, vint=vint,
        vcm=VDD / 2, vkick=VDD * 0.6, tstop=tstop, tmax=TSTEP_MAX, measures=measures)


def band_and_vint(cpin):
    """The band nearest 800 MHz and the vint of 800 MHz in it, from the band curves."""
    vmid = VDD / 2
    target = FTARGET / 1e6
    # band curves: the bank is linear, so the line through bands 0 and 15 names the band
    # (outside bands 0..15 at vmid, the end band is taken and vint moves off vmid)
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

    # vint of 800 MHz in that band: the secant through vmid and a point on the target's side
    va, fa = vmid, f[band]
    vb = vmid + (0.05 if fa < target else -0.05)
    fb_ = ring_point(band, vb, cpin)
    if (fb_ - fa) * (vb - va) <= 0:
        fail(f"band {band}: frequency does not rise with vint ({fa:.1f} MHz at {va:.3f} V, "
             f"{fb_:.1f} MHz at {vb:.3f} V)")
    kvi_local = (fb_ - fa) / (vb - va)
    vlock = va + (target - fa) / kvi_local

    return band, vlock, kvi_local


def cycle_record(tref, ncyc):
    """.control lines that echo, for each reference cycle from tref, vint at its start and the
    up - dn pulse-width difference over it (ps): the lock transient's record."""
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


def main():
    t_start = time.time()
    if CORNER not in CORNERS and "all" not in CORNERS:
        fail(f"the loop deck runs at {', '.join(CORNERS)} in this stage, not at {CORNER}: "
             "about an hour a corner here (docs/review.md, DR-9); signoff/pending lists it")
    cpin = run_deck("cpin", CPIN_DECK.format(header=HEADER, netlist=NETLIST, vdd=VDD),
                    ["cpin_ff"])["cpin_ff"]
    target = FTARGET / 1e6
    band, vlock, kvi_local = band_and_vint(cpin)

    figures = {"band": band, "vint_lock_v": vlock, "kvi_local_mhz_v": kvi_local,
               "cpin_ff": cpin}

    if os.environ.get("MAJCLK_DR1"):
        # DR-1: the calibration's view, vint preset to vlo then vhi with the loop open, against
        # the oscillator alone at the same band and the same two vint
        meas = f"""meas tran tfa when v(xpll.fb)={HALF} rise=2
meas tran tfb when v(xpll.fb)={HALF} rise=6
let f_mhz = {N} * 4 / (tfb - tfa) / 1e6
echo RES f_mhz $&f_mhz
"""
        tstop = T_RST + 7 * N / FTARGET * 1.3 + 10e-9
        fr, fo = {}, {}
        for p, v in (("vlo", VDD / 3), ("vhi", 2 * VDD / 3)):
            fr[p] = run_deck(f"dr1_{p}", pll_deck(f"open loop, vint preset to {p}", band, v,
                                                   tstop, preset=p, cpin=cpin, measures=meas),
                             ["f_mhz"])["f_mhz"]
            fo[p] = ring_point(band, v, cpin)
        kvi_pll = (fr["vhi"] - fr["vlo"]) / (VDD / 3)
        kvi_osc = (fo["vhi"] - fo["vlo"]) / (VDD / 3)
        figures.update({"dr1_f_vlo_mhz": fr["vlo"], "dr1_f_vhi_mhz": fr["vhi"],
                        "dr1_kvi_mhz_v": kvi_pll, "dr1_kvi_osc_mhz_v": kvi_osc,
                        "dr1_diff_pct": (kvi_pll - kvi_osc) / kvi_osc * 100})
        for k, v in figures.items():
            print(f"{k} = {v:.6g}")
        return

    # start passes: the loop open at that band and vint; fb's frequency over two periods
    # corrects vint once (the oscillator in the pll against the band-curve deck), and the
    # corrected pass's first fb edge is where the reference goes
    meas = f"""meas tran tfb1 when v(xpll.fb)={HALF} rise=1
meas tran tfb3 when v(xpll.fb)={HALF} rise=3
let f_mhz = {N} * 2 / (tfb3 - tfb1) / 1e6
echo RES tfb1 $&tfb1
echo RES f_mhz $&f_mhz
"""
    tstop = T_RST + 3.3 * N / FTARGET + 10e-9
    for k in (1, 2):
        st = run_deck(f"start{k}", pll_deck(f"open loop, start pass {k}", band, vlock, tstop,
                                            cpin=cpin, measures=meas), ["tfb1", "f_mhz"])
        if k == 1:
            vlock += (target - st["f_mhz"]) / kvi_local
    figures["vint_lock_v"] = vlock
    figures["f_start_mhz"] = st["f_mhz"]
    tref = st["tfb1"]
    ten = tref - 2e-9                       # pfd en and hold released 2 ns before it

    # loop pass; windows start 5 ns before a reference edge, so each holds whole pulses
    w0 = tref + SETTLE_US * 1e-6 - 5e-9
    wm = w0 + WINDOW_CYCLES / FREF / 2
    t_end = w0 + WINDOW_CYCLES / FREF
    ncyc = int(round((t_end - tref) * FREF))
    loop_meas = f"""let ud = (v(xpll.up) - v(xpll.dn)) / {VDD}
meas tran q1 integ ud from={w0} to={wm}
meas tran q2 integ ud from={wm} to={t_end}
let h1_ps = q1 / {WINDOW_CYCLES / 2} * 1e12
let h2_ps = q2 / {WINDOW_CYCLES / 2} * 1e12
echo RES h1_ps $&h1_ps
echo RES h2_ps $&h2_ps
meas tran vint_end find v(xpll.vint) at={t_end}
echo RES vint_end $&vint_end
"""
    loop_meas += cycle_record(tref, ncyc)
    loop_job = start_deck("loop", pll_deck("closed loop, locked start", band, vlock, t_end,
                                           en=True, tref=tref, ten=ten, cpin=cpin,
                                           measures=loop_meas))
    # power, at the typical corner only (the row's corner), with the real flops; it runs
    # beside the loop pass
    power_job = None
    if CORNER == "typ":
        t0 = tref + 100e-9
        t1 = tref + 200e-9
        pw_meas = f"""meas tran iavg avg i(vdd) from={t0} to={t1}
let power_mw = -iavg * {VDD} * 1000
echo RES power_mw $&power_mw
"""
        power_job = start_deck("power", pll_deck("power, real serializer flops", band, vlock,
                                                 t1, en=True, tref=tref, ten=ten, flops=1,
                                                 cpin=cpin, measures=pw_meas))
    lp = finish_deck(loop_job, ["h1_ps", "h2_ps", "vint_end"])
    if power_job:
        figures["power_mw"] = finish_deck(power_job, ["power_mw"])["power_mw"]
    h1, h2 = lp["h1_ps"], lp["h2_ps"]
    if abs(h1 - h2) > HALF_AGREE_PS:
        fail(f"static phase still moving: {h1:.1f} ps then {h2:.1f} ps over the two halves "
             f"of the last {WINDOW_CYCLES} cycles after {SETTLE_US} us")
    sp = (h1 + h2) / 2
    figures.update({"static_phase_ps": abs(sp), "static_phase_signed_ps": sp,
                    "static_phase_h1_ps": h1, "static_phase_h2_ps": h2,
                    "vint_end_v": lp["vint_end"]})

    figures["wall_minutes"] = (time.time() - t_start) / 60
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
