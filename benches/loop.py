#!/usr/bin/env python3
"""loop: the whole transistor PLL at one corner (signoff command bench).

signoff runs this once a corner from the project's root, with SIGNOFF_HEADER (the corner's
models, .temp, .param vdd), SIGNOFF_NETLIST (the nine leaf cells and the kit cells they use),
SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER set. It prints figures as `name = number`
and nothing else on stdout; it exits non-zero when a simulation fails or a figure can't be read.

The decks are the `pll` top of cells/pll.spice with ideal control inputs and an ideal 50 MHz
reference, N = 16 (800 MHz), trim code 16.

1. cpin: the serializer flop's clock-pin capacitance at this corner (charge over swing).
2. open-loop passes (pfd en low, cp_prop hold high, vint held on C_int by an .ic): a binary
   search for the band nearest 800 MHz at vint = vmid, then two vint points in that band,
   interpolated to the vint that gives 800 MHz. The same deck with vint preset to vlo and vhi
   gives the oscillator gain the calibration would see (design review DR-1).
3. start pass: the open deck at that band and vint; it gives the fb edge times, and the
   reference is then placed on an fb edge, so the loop starts locked in phase and frequency.
4. loop pass: from that state, pfd en and hold released just before the first aligned reference
   edge; settle SETTLE_US, then the static phase error is the mean up - dn pulse-width
   difference over the last 50 reference cycles, read as two halves of 25 that must agree
   within HALF_AGREE_PS (second review, case 5: a reading that is still moving is no reading).
5. power pass (typical corner only): 200 ns from the locked start with the 16 real flops;
   mean supply power over the last 100 ns.

Figures: static_phase_ps (|mean|), static_phase_signed_ps, static_phase_h1_ps,
static_phase_h2_ps, power_mw (typ), band, vint_lock_v, f_open_mhz, dr1_kvi_mhz_v, cpin_ff.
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
SETTLE_US = 2.5           # second review, case 5: at least 2.5 us before the window
WINDOW_CYCLES = 50        # reference cycles averaged for the static phase
HALF_AGREE_PS = 5.0       # the two halves of the window must agree this closely
TSTEP_MAX = 20e-12        # 62 steps a cycle at 800 MHz (tool notes: 50 for frequency)
T_RST = 30e-9             # divctl out of reset
T_FAST = 60e-9            # ring_ctrl's bank reference filter bypassed until then
OPEN_FB_FIRST = 3         # open pass: fb period read from this rising edge ...
OPEN_FB_LAST = 11         # ... to this one (8 periods, 160 ns)

ROOT = os.getcwd()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
RUNDIR = os.environ.get("SIGNOFF_DIR")
CORNER = os.environ.get("SIGNOFF_CORNER", "")


def fail(msg):
    sys.stderr.write("loop: " + msg + "\n")
    sys.exit(1)


if not (HEADER and NETLIST and RUNDIR):
    fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run it through signoff)")
VDD = float(os.environ["SIGNOFF_VDD"])


def bits(value, width):
    """MSB first, as the cells' ports are written."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def run_deck(name, text, want):
    """Write DECK, run ngspice on it, return the RES lines it echoed as floats."""
    path = os.path.join(RUNDIR, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(RUNDIR, name + ".log")
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", path], cwd=RUNDIR, stdout=f, stderr=subprocess.STDOUT)
    took = time.time() - t0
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
    sys.stderr.write(f"loop: {name} took {took:.0f} s\n")
    return res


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

PLL_DECK = """* loop bench: {title}
.include {header}
.include {netlist}
.include {root}/cells/pll.spice
.options method=trap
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
vband3 band3 0 {b3}
vband2 band2 0 {b2}
vband1 band1 0 {b1}
vband0 band0 0 {b0}
vtrim4 trim4 0 {vdd}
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
vfast fast 0 pwl(0 {vdd} {tfast} {vdd} {tfast_r} 0)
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

OPEN_MEAS = """meas tran tfa when v(fb)={half} rise={first}
meas tran tfb when v(fb)={half} rise={last}
let f_mhz = {n} * {periods} / (tfb - tfa) / 1e6
echo RES f_mhz $&f_mhz
meas tran tfb1 when v(fb)={half} rise=1
echo RES tfb1 $&tfb1
"""
# fb is divctl's output, a net inside xpll
OPEN_MEAS = OPEN_MEAS.replace("v(fb)", "v(xpll.fb)")


def pll_deck(title, band, vint, tstop, en=False, preset=None, tref=None, ten=None,
             flops=0, cpin=2.0, measures=""):
    b3, b2, b1, b0 = [x * VDD for x in bits(band, 4)]
    n4, n3, n2, n1, n0 = [x * VDD for x in bits(N, 5)]
    psel = {"vlo": (0, 0), "vmid": (0, 1), "vhi": (1, 0)}.get(preset, (0, 1))
    if ten is None:
        ten = tstop * 2          # never released
    return PLL_DECK.format(
        title=title, header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD,
        tref=tref if tref is not None else 5e-9,
        ten=ten, ten_r=ten + 20e-12, en_hi=VDD if en else 0, hold_lo=0 if en else VDD,
        preset=VDD if preset else 0, psel1=psel[0] * VDD, psel0=psel[1] * VDD,
        b3=b3, b2=b2, b1=b1, b0=b0, n4=n4, n3=n3, n2=n2, n1=n1, n0=n0,
        trst=T_RST, trst_r=T_RST + 20e-12, tfast=T_FAST, tfast_r=T_FAST + 20e-12,
        flops=flops, cpin=cpin, vint=vint, vcm=VDD / 2, vkick=VDD * 0.6,
        tstop=tstop, tmax=TSTEP_MAX, measures=measures)


def open_pass(tag, band, vint, cpin, preset=None):
    tstop = T_RST + (OPEN_FB_LAST + 1) * N / FTARGET * 1.1 + 20e-9
    meas = OPEN_MEAS.format(half=VDD / 2, first=OPEN_FB_FIRST, last=OPEN_FB_LAST, n=N,
                            periods=OPEN_FB_LAST - OPEN_FB_FIRST)
    r = run_deck(f"open_{tag}", pll_deck(f"open loop, band {band}, vint {vint:.4f}", band, vint,
                                         tstop, preset=preset, cpin=cpin, measures=meas),
                 ["f_mhz", "tfb1"])
    return r


def main():
    t_start = time.time()
    cpin = run_deck("cpin", CPIN_DECK.format(header=HEADER, netlist=NETLIST, vdd=VDD),
                    ["cpin_ff"])["cpin_ff"]
    vmid = VDD / 2

    # binary search: the lowest band whose frequency at vmid reaches the target
    lo, hi = 0, 15
    seen = {}
    while lo < hi:
        mid = (lo + hi) // 2
        seen[mid] = open_pass(f"b{mid}", mid, vmid, cpin)["f_mhz"]
        if seen[mid] * 1e6 >= FTARGET:
            hi = mid
        else:
            lo = mid + 1
    for b in (lo, lo - 1):
        if 0 <= b <= 15 and b not in seen:
            seen[b] = open_pass(f"b{b}", b, vmid, cpin)["f_mhz"]
    band = min((b for b in (lo, lo - 1) if 0 <= b <= 15),
               key=lambda b: abs(seen[b] * 1e6 - FTARGET))

    # vint for the target, by the secant through two points of the band
    va, vb = vmid - 0.05, vmid + 0.05
    fa = open_pass("va", band, va, cpin)["f_mhz"]
    fb = open_pass("vb", band, vb, cpin)["f_mhz"]
    if fb <= fa:
        fail(f"band {band}: frequency does not rise with vint ({fa:.1f} MHz at {va:.3f} V, "
             f"{fb:.1f} MHz at {vb:.3f} V)")
    vlock = va + (FTARGET / 1e6 - fa) * (vb - va) / (fb - fa)
    kvi_local = (fb - fa) / (vb - va)

    # DR-1: the calibration's view, vint preset to vlo and vhi with the loop open
    f_lo = open_pass("dr1_vlo", band, VDD / 3, cpin, preset="vlo")["f_mhz"]
    f_hi = open_pass("dr1_vhi", band, 2 * VDD / 3, cpin, preset="vhi")["f_mhz"]
    dr1_kvi = (f_hi - f_lo) / (VDD / 3)

    # start pass: fb edges at the lock vint; the reference goes onto an fb edge
    st = open_pass("start", band, vlock, cpin)
    f_open = st["f_mhz"]
    t_fb1 = st["tfb1"]
    tref = t_fb1 + 2 * N / FTARGET          # the third fb edge, well after reset
    ten = tref - 2e-9                       # pfd en and hold released 2 ns before it

    # loop pass
    t_end = tref + SETTLE_US * 1e-6 + WINDOW_CYCLES / FREF
    w0 = t_end - WINDOW_CYCLES / FREF
    wm = w0 + WINDOW_CYCLES / FREF / 2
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
    lp = run_deck("loop", pll_deck("closed loop, locked start", band, vlock, t_end, en=True,
                                   tref=tref, ten=ten, cpin=cpin, measures=loop_meas),
                  ["h1_ps", "h2_ps", "vint_end"])
    h1, h2 = lp["h1_ps"], lp["h2_ps"]
    if abs(h1 - h2) > HALF_AGREE_PS:
        fail(f"static phase still moving: {h1:.1f} ps then {h2:.1f} ps over the two halves "
             f"of the last {WINDOW_CYCLES} cycles after {SETTLE_US} us")
    sp = (h1 + h2) / 2

    figures = {
        "static_phase_ps": abs(sp),
        "static_phase_signed_ps": sp,
        "static_phase_h1_ps": h1,
        "static_phase_h2_ps": h2,
        "band": band,
        "vint_lock_v": vlock,
        "vint_end_v": lp["vint_end"],
        "f_open_mhz": f_open,
        "kvi_local_mhz_v": kvi_local,
        "dr1_kvi_mhz_v": dr1_kvi,
        "dr1_f_vlo_mhz": f_lo,
        "dr1_f_vhi_mhz": f_hi,
        "cpin_ff": cpin,
    }

    # power, at the typical corner only (the row's corner), with the real flops
    if CORNER == "typ":
        t0 = tref + 100e-9
        t1 = tref + 200e-9
        pw_meas = f"""meas tran iavg avg i(vdd) from={t0} to={t1}
let power_mw = -iavg * {VDD} * 1000
echo RES power_mw $&power_mw
"""
        pw = run_deck("power", pll_deck("power, real serializer flops", band, vlock, t1, en=True,
                                        tref=tref, ten=ten, flops=1, cpin=cpin, measures=pw_meas),
                      ["power_mw"])
        figures["power_mw"] = pw["power_mw"]

    figures["wall_minutes"] = (time.time() - t_start) / 60
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
