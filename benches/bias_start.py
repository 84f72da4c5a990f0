#!/usr/bin/env python3
"""bias_start: the bias cell's start at the crossings that its ranges allow.

A command bench (`signoff sim signoff/majclk.toml bias_start --corner fast`); no row of the
specification reads it, tests/test_bias_start.py does. The five locked corners pair each process
with its own passives; a chip's rppd and cap_cmim move apart from its transistors, and its supply
and temperature sit anywhere in 1.14 to 1.26 V and -40 to 125 C. At the corner's transistors (and,
at typ, also the mixed sf and fs transistors, which no locked corner has) the bench runs every
crossing of

    vdd 1.14, 1.20, 1.26 V  x  temperature -40, -20, 0, 27, 125 C  x  rppd and cap_cmim bcs, typ, wcs

(the corner's own header with the passive, .temp and vdd lines rewritten; the transistor and diode
lines stay the corner's); at typ also sf and fs at the grid's ends (1.14 and 1.26 V, -40 and 125 C,
bcs and wcs). One deck a crossing holds the bias cell three times, each as
cells/pll.spice instantiates it: legs ib0 to ib4 into the receiving blocks' ib diodes (cp_int and
cp_prop w=2u l=2u, ring_ctrl, ring_core and d2s w=2u l=1u) through 0 V ammeters, ib5 to ib7 open:

1. the DC operating point, en at vdd: each leg's current, vbn;
2. the equilibria: in a third copy vbn is forced by a source swept from 0 to 0.8 V in 2 mV steps;
   every other node follows vbn (the core's loop closes only through it), so each sign change of
   the source's current is an equilibrium of the cell. A cell with one operating point has one; a
   start-up kick and a zero-state hold on together at a partial current make three (issue 27),
   though a pair closer than the step can hide between two points, which the starts below then
   show;
3. a 6 us transient from a settled supply with en low: en rises at 0.1 us (as the sequencer's
   START), falls at 3 us (a power-down) and rises again at 4 us; beside it a copy whose supply
   steps from 0 to vdd in 1 ns at 0.1 us with en tied to the supply.

A crossing passes when the sweep shows one equilibrium, at the operating point's vbn within 3 mV;
rdy crosses vdd/2 after each of the three starts, within 3 us (the architecture's 'up in <= 3 us');
and every leg ends within LEG_TOL of the operating point's current after each start (0.4 us
averaged before 3, 6 and 6 us).

Figures: ok_<crossing> (1 or 0) for each crossing, named PROCESS_VDD_TEMP_PASSIVES as in
ok_ff_v126_tm40_wcs; crossings, failed; and over the passed and failed crossings alike:
leg_err_max_pct (the worst leg error), equilibria_max, rdy_max_us (the latest rdy), ib_min_ua and
ib_max_ua (the op's leg currents), vbn_min_v and vbn_max_v (the op's vbn), and kick_vgs_max_v, the
start-up device's gate-source voltage stk - vbn at the op (negative: the kick is off). Each failed
crossing also prints a line `fail <crossing>: ...` with what it missed. CPU: about 1.6 s a
crossing (45 at slow and fast, 61 at typ): 1.2 to 1.7 CPU-minutes a corner by hand (2026-12-25,
beside five model fits); budget 2.5 CPU-minutes a corner.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runtime  # noqa: E402
import spice  # noqa: E402

VDDS = (1.14, 1.20, 1.26)
TEMPS = (-40, -20, 0, 27, 125)
PASSIVES = ("bcs", "typ", "wcs")
MIXED = ("sf", "fs")                 # run at typ: the mixed transistor corners
LEG_TOL = 0.03                       # a leg within 3 % of the operating point's current
VBN_TOL = 3e-3                       # the sweep's equilibrium within 3 mV of the op's vbn
RDY_MAX = 3e-6                       # rdy up within 3 us of each start
# (receiving block, its ib diode's w and l) for ib0 .. ib4, as cells/pll.spice wires the legs
LEGS = (("cp_int", "2u", "2u"), ("cp_prop", "2u", "2u"), ("ring_ctrl", "2u", "1u"),
        ("ring_core", "2u", "1u"), ("d2s", "2u", "1u"))
T_EN, T_OFF, T_ON2, T_END = 0.1e-6, 3e-6, 4e-6, 6e-6
T_AVG = 0.4e-6

DECK = """
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {vdd}
* a: en from a settled supply (START), a power-down at 3 us, en again at 4 us
ven en 0 dc {vdd} pwl(0 0 {ten} 0 {ten1} {vdd} {toff} {vdd} {toff1} 0 {ton2} 0 {ton21} {vdd})
xa en nc_a7 nc_a6 nc_a5 a4 a3 a2 a1 a0 rdya vloa vmida vhia vcma vra vdd 0 bias
{legs_a}
* s: the supply steps from 0 to vdd in 1 ns with en tied to it
vdds vdds 0 dc {vdd} pwl(0 0 {ten} 0 {ten_s} {vdd})
xs vdds nc_s7 nc_s6 nc_s5 s4 s3 s2 s1 s0 rdys vlos vmids vhis vcms vrs vdds 0 bias
{legs_s}
* f: vbn forced, for the equilibria
xf vdd nc_f7 nc_f6 nc_f5 f4 f3 f2 f1 f0 rdyf vlof vmidf vhif vcmf vrf vdd 0 bias
{legs_f}
vforce xf.vbn 0 dc 0
.control
set num_threads=1
option method=trap
op
{print_op}
dc vforce 0 0.8 2m
wrdata {sweep} i(vforce)
tran 5n {tend} 0 25n
{meas_tran}
.endc
"""


def legs(tag):
    lines = []
    for k, (block, w, l) in enumerate(LEGS):
        lines.append(f"vm_{tag}{k} {tag}{k} d_{tag}{k} 0")
        lines.append(f"xd_{tag}{k} d_{tag}{k} d_{tag}{k} 0 0 sg13_lv_nmos w={w} l={l} ng=1   $ {block}'s ib diode")
    return "\n".join(lines)


def crossing_header(base, process, vdd, temp, passive):
    """The corner's header with the passives' sections, the transistors' (for sf and fs), .temp and
    .param vdd rewritten; fails when a line to rewrite is not there."""
    text = base
    subs = [(r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{passive}"),
            (r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{passive}"),
            (r"(?im)^\.temp\s+\S+", ""), (r"(?im)^\.param\s+vdd\s*=\s*\S+", "")]
    if process in MIXED:
        subs += [(r"(cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{process}"),
                 (r"(cornerMOShv\.lib\s+)mos_\w+", rf"\g<1>mos_{process}")]
    for pattern, repl in subs:
        text, n = re.subn(pattern, repl, text)
        if n == 0 and not pattern.startswith("(?im)"):
            raise spice.SpiceError(f"the corner's header has no line matching {pattern}")
    return text


def name(process, vdd, temp, passive):
    t = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_v{round(vdd * 100)}_t{t}_{passive}"


def read_sweep(path):
    rows = []
    for line in open(path):
        tok = line.split()
        if len(tok) >= 2:
            rows.append((float(tok[0]), float(tok[1])))
    if len(rows) < 400:
        raise spice.SpiceError(f"{path}: {len(rows)} sweep points, expected 401")
    return rows


def equilibria(rows):
    """vbn of each sign change of the forcing source's current (linear interpolation)."""
    found = []
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if i0 == 0.0:
            found.append(v0)
        elif i0 * i1 < 0:
            found.append(v0 + (v1 - v0) * i0 / (i0 - i1))
    return found


def run_crossing(base, process, vdd, temp, passive):
    tag = name(process, vdd, temp, passive)
    half = vdd / 2
    meas, op = [], ["let vbn_op = v(xa.vbn)", "echo \"vbn_op = $&vbn_op\"",
                    "let kick_op = v(xa.stk) - v(xa.vbn)", "echo \"kick_op = $&kick_op\""]
    for k in range(len(LEGS)):
        op += [f"let ib_op{k} = i(vm_a{k})", f"echo \"ib_op{k} = $&ib_op{k}\""]
    # the three starts: (case, instance, start time, rdy node, end of its averaging window)
    starts = (("en", "a", T_EN, "rdya", T_OFF), ("again", "a", T_ON2, "rdya", T_END),
              ("supply", "s", T_EN, "rdys", T_END))
    for case, inst, t0, rdy, t1 in starts:
        # rdy at the end of the start's window, and its last rise before it: a supply step can
        # pull rdy's output stage up with the supply for a few ns before the core is running
        meas.append(f"meas tran rdyend_{case} find v({rdy}) at={t1 - 1e-9:g}")
        meas.append(f"echo \"rdyend_{case} = $&rdyend_{case}\"")
        meas.append(f"if rdyend_{case} > {half:g}")
        meas.append(f"  meas tran trdy_{case} when v({rdy})={half:g} rise=last from={t0:g} to={t1:g}")
        meas.append(f"  let rdy_{case}_us = (trdy_{case} - {t0:g}) * 1e6")
        meas.append(f"  echo \"rdy_{case}_us = $&rdy_{case}_us\"")
        meas.append("end")
        for k in range(len(LEGS)):
            meas.append(f"meas tran ib_{case}{k} avg i(vm_{inst}{k}) from={t1 - T_AVG:g} to={t1:g}")
            meas.append(f"echo \"ib_{case}{k} = $&ib_{case}{k}\"")
    sweep = os.path.join(spice.run_dir(), f"{tag}_sweep.txt")
    body = DECK.format(temp=temp, vdd=vdd, ten=T_EN, ten1=T_EN + 0.1e-9, ten_s=T_EN + 1e-9,
                       toff=T_OFF, toff1=T_OFF + 0.1e-9, ton2=T_ON2, ton21=T_ON2 + 0.1e-9, tend=T_END,
                       legs_a=legs("a"), legs_s=legs("s"), legs_f=legs("f"), sweep=sweep,
                       print_op="\n".join(op), meas_tran="\n".join(meas))
    hdr = os.path.join(spice.run_dir(), f"{tag}_header.spice")
    with open(hdr, "w") as out:
        out.write(crossing_header(open(spice.header()).read(), process, vdd, temp, passive))
    log = spice.deck(tag, body, title=f"bias_start: {tag}", models=hdr)
    v = spice.values(log)
    need = ["vbn_op", "kick_op"] + [f"ib_op{k}" for k in range(len(LEGS))] + \
        [f"rdyend_{c}" for c, *_ in starts] + [f"ib_{c}{k}" for c, *_ in starts for k in range(len(LEGS))]
    spice.values(log, need)
    eq = equilibria(read_sweep(sweep))
    misses = []
    if len(eq) != 1:
        misses.append(f"{len(eq)} equilibria at vbn " + ", ".join(f"{x:.3f}" for x in eq) + " V")
    elif abs(eq[0] - v["vbn_op"]) > VBN_TOL:
        misses.append(f"the equilibrium at {eq[0]:.4f} V against the op's vbn {v['vbn_op']:.4f} V")
    err = 0.0
    rdy_worst = 0.0
    for case, *_ in starts:
        if f"rdy_{case}_us" not in v:
            misses.append(f"rdy is low {(T_OFF if case == 'en' else T_END) * 1e6:g} us after the {case} start "
                          f"({v[f'rdyend_{case}']:.3f} V)")
        else:
            rdy_worst = max(rdy_worst, v[f"rdy_{case}_us"])
            if v[f"rdy_{case}_us"] > RDY_MAX * 1e6:
                misses.append(f"rdy rises {v[f'rdy_{case}_us']:.2f} us after the {case} start")
        got = [v[f"ib_{case}{k}"] for k in range(len(LEGS))]
        ref = [v[f"ib_op{k}"] for k in range(len(LEGS))]
        e = max(abs(g / r - 1) if r > 0 else float("inf") for g, r in zip(got, ref))
        err = max(err, e)
        if e > LEG_TOL:
            misses.append(f"the legs end at {min(got) * 1e6:.2f} to {max(got) * 1e6:.2f} uA after the {case} "
                          f"start, against {min(ref) * 1e6:.2f} to {max(ref) * 1e6:.2f} uA at the operating point")
    ib = [v[f"ib_op{k}"] for k in range(len(LEGS))]
    return tag, misses, {"err": err, "eq": len(eq), "rdy": rdy_worst, "kick": v["kick_op"],
                         "vbn": v["vbn_op"], "ibmin": min(ib), "ibmax": max(ib)}


def grid(process):
    """(process, vdd, temp, passives) of every crossing at this corner's transistors; at typ also
    the mixed sf and fs transistors at the grid's ends."""
    cases = [(process, v, t, r) for v in VDDS for t in TEMPS for r in PASSIVES]
    if process == "tt":
        cases += [(m, v, t, r) for m in MIXED for v in (VDDS[0], VDDS[-1]) for t in (TEMPS[0], TEMPS[-1])
                  for r in (PASSIVES[0], PASSIVES[-1])]
    return cases


def main():
    process = spice.env("SIGNOFF_PROCESS")
    base = open(spice.header()).read()
    figs = []
    for p, vdd, temp, passive in grid(process):
        tag, misses, fig = run_crossing(base, p, vdd, temp, passive)
        figs.append(fig)
        print(f"ok_{tag} = {0 if misses else 1}")
        for m in misses:
            print(f"fail {tag}: {m}")
        fig["failed"] = bool(misses)
        sys.stdout.flush()
    print(f"crossings = {len(figs)}")
    print(f"failed = {sum(f['failed'] for f in figs)}")
    print(f"leg_err_max_pct = {100 * max(f['err'] for f in figs):.4g}")
    print(f"equilibria_max = {max(f['eq'] for f in figs)}")
    print(f"rdy_max_us = {max(f['rdy'] for f in figs):.4g}")
    print(f"kick_vgs_max_v = {max(f['kick'] for f in figs):.4g}")
    print(f"vbn_min_v = {min(f['vbn'] for f in figs):.4g}")
    print(f"vbn_max_v = {max(f['vbn'] for f in figs):.4g}")
    print(f"ib_min_ua = {min(f['ibmin'] for f in figs) * 1e6:.4g}")
    print(f"ib_max_ua = {max(f['ibmax'] for f in figs) * 1e6:.4g}")
    runtime.report()


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as e:
        print(f"bias_start: {e}", file=sys.stderr)
        sys.exit(1)
