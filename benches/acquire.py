#!/usr/bin/env python3
"""acquire: the transistor PLL pulling in from a frequency error, at one corner (signoff command
bench, run by hand: `signoff sim signoff/majclk.toml acquire --corner typ`; no row reads it).

It finds the band and the locked vint as benches/loop.py does (the band curves on the
oscillator alone, one open-loop start pass on the pll), then starts the closed loop with vint
OFFSET_MV below that, about 4% slow at typ, the reference on the first fb edge, and records
CYCLES reference cycles: vint and the up - dn pulse-width difference of each cycle (the CYC lines
of acquire.log, which tools/plots.py draws as docs/lock_typ.png).

Figures: acquire_us, the time from closing the loop until |up - dn| stays within 100 ps to the
end of the record (it fails if it never does); vint_start_v, vint_end_v, band.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402  (the pll deck, the band curves and the runner)

OFFSET_MV = 40.0
CYCLES = 100
LOCK_PS = 100.0


def main():
    cpin = loop.run_deck("cpin", loop.CPIN_DECK.format(header=loop.HEADER, netlist=loop.NETLIST,
                                                       vdd=loop.VDD), ["cpin_ff"])["cpin_ff"]
    band, vlock, _ = loop.band_and_vint(cpin)
    vstart = vlock - OFFSET_MV / 1000
    meas = f"""meas tran tfb1 when v(xpll.fb)={loop.HALF} rise=1
echo RES tfb1 $&tfb1
"""
    tstop = loop.T_RST + 1.6 * loop.N / loop.FTARGET + 10e-9
    tref = loop.run_deck("start", loop.pll_deck("open loop, first fb edge", band, vstart, tstop,
                                                cpin=cpin, measures=meas), ["tfb1"])["tfb1"]
    t_end = tref - 5e-9 + CYCLES / loop.FREF
    rec = loop.cycle_record(tref, CYCLES)
    loop.run_deck("acquire", loop.pll_deck(f"closed loop from {OFFSET_MV:.0f} mV below lock",
                                           band, vstart, t_end, en=True, tref=tref,
                                           ten=tref - 2e-9, cpin=cpin,
                                           measures=rec + "echo RES done 1\n"), ["done"])
    cyc = []
    with open(os.path.join(loop.RUNDIR, "acquire.log")) as f:
        for line in f:
            m = re.match(r"^CYC (\S+) (\S+) (\S+) (\S+)\s*$", line)
            if m:
                cyc.append(tuple(float(x) for x in m.groups()))
    if len(cyc) != CYCLES:
        loop.fail(f"acquire: {len(cyc)} cycle records of {CYCLES} (see acquire.log)")
    last_out = max((k for k, (_, _, _, q) in enumerate(cyc) if abs(q) > LOCK_PS), default=-1)
    if last_out >= CYCLES - 10:
        loop.fail(f"acquire: |up - dn| still above {LOCK_PS:.0f} ps in the last 10 cycles")
    figures = {"acquire_us": (cyc[last_out + 1][1] - tref) * 1e6 if last_out >= 0 else 0.0,
               "vint_start_v": vstart, "vint_end_v": cyc[-1][2], "vint_lock_v": vlock,
               "band": band}
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
