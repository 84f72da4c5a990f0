#!/usr/bin/env python3
"""logic_gl: DR-5 at gate level: the cocotb tests of tb/test_majclk.py on the routed netlist of
majclk_ctrl with its SDF (signoff command bench `logic_gl`, no corners; by hand, from the
project's root: `python3 benches/logic_gl.py [--flow DIR] [--no-sdf] [--lag-ns T] [TEST ...]`).

Steps:
  1. The routed netlist: ORFS's 6_final.v and 6_final.odb/.spef, from a flow run of its own
     (`make -C flow`, into <work>/flow) or, with --flow DIR, from a finished run's folder (a WORK
     of flow/Makefile, or the work folder of benches/flow.py).
  2. The SDF: flow/report.tcl at the slow corner (1.08 V, 125 C: the longest delays) on the final
     database with its extracted SPEF writes <work>/slow.sdf.
  3. Icarus (13.0, on this machine) can't take the kit's cell models and OpenSTA's SDF as they
     are, so both are rewritten in <work>, with what is changed stated here:
     - cells_gl.v, from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v:
       the `ifnone` edge-sensitive paths go ("sorry: ifnone with an edge-sensitive path is not
       supported"); the conditional paths, which the SDF annotates, stay. Icarus does not run
       timing checks; it makes their delayed pins copies of the pins.
     - netlist_gl.v: escaped instance and net names (`\\u_seq.state[0]$_DFF_PN0_`) become plain
       ones (gl_u_seq_state_0__DFF_PN0_), since Icarus's SDF reader splits an escaped name at
       its dots.
     - slow_gl.sdf: the same names; each COND'ed IOPATH goes (Icarus can't parse OpenSTA's COND
       expressions), the unconditional IOPATH of the same arc stays, so every arc keeps a delay;
       INTERCONNECTs onto top-level ports go (all 0 ps; one port is called `hold`, a keyword to
       the reader). Timing checks are left in the SDF; Icarus ignores them. The flow's STA
       (benches/flow.py) is what judges setup and hold; this run judges function with the
       gates' delays.
     With --no-sdf: the cell models lose their specify blocks, the delayed pins are tied to the
     pins, and flip-flops and latches get 100 ps of clock to output (a zero-delay clock tree must
     not race its own data); no SDF.
  4. <work>/gl_probe.svh: the registers that tb/harness_gl.py reads (p_<rtl path>), wired to the
     netlist's flip-flops by their RTL names (synthesis keeps a register's name on its
     flip-flop). A register bit that is missing stops the bench.
  5. Icarus builds tb/tb_top_gl.sv around the netlist (with -Tmax: the SDF's second value);
     cocotb runs tb/test_majclk_gl.py (the tests of tb/test_majclk.py, DR-5's first) in <work>,
     seed 1, with Python reading the outputs 2.5 ns (--lag-ns) after each reference edge
     (tb_top_gl).

Work folder: $SIGNOFF_DIR, else build/logic_gl/bench. Prints, as benches/logic.py does,

    failures = <failed, errored or skipped tests>
    tests = <tests run>
    sdf_annotated = 1 or 0

one `# NAME: PASS|FAIL (sim ns, real s)` line a test, the figures the tests leave, and its own
wall and CPU time. Exits non-zero when a tool fails, when the SDF reader reports an error, or
when fewer tests ran than asked for.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runtime  # noqa: E402  benches/runtime.py: the bench's own wall and CPU time

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SUB = pathlib.Path("results/ihp-sg13g2/majclk_ctrl/base")
SLOW_LIB = "lib/sg13g2_stdcell_slow_1p08V_125C.lib"
LAG_FS = 2_500_000          # Python reads 2.5 ns after the reference edge (tb_top_gl)

# the registers tb/harness_gl.py reads: RTL path (flattened with '.') and width (0: a scalar)
PROBES = {
    "u_seq.state": 4, "u_seq.tc": 16, "u_seq.sp": 2, "u_seq.s0": 12,
    "u_cnt_fb.count": 10, "u_cnt_c4.count": 12,
    "u_seq.u_bs.ph": 2, "u_seq.u_bs.found": 4, "u_seq.u_bs.bitn": 2, "u_seq.u_bs.pick_nbr": 0,
    "u_seq.u_ld.tc": 6, "u_seq.u_ld.s_prev": 10, "u_seq.u_ld.nlkd": 7, "u_sync_lkd.q": 0,
    "u_seq.u_gt.c_lo": 12, "u_seq.u_gt.c_hi": 12, "u_seq.u_gt.code": 5,
    "u_regs.sticky": 6,
}
FLOP_DELAY_NS = "0.1"      # --no-sdf: flip-flop and latch clock-to-output


def die(msg):
    print(f"logic_gl: {msg}", file=sys.stderr)
    sys.exit(2)


def expected_tests():
    """The tests of tb/test_majclk.py (as benches/logic.py counts them)."""
    src = (TB / "test_majclk.py").read_text()
    return len(re.findall(r"^@cocotb\.test\(\)", src, re.M)) + \
        len(re.findall(r"^test_\w+ = _dr2_test\(", src, re.M))


def plain(name):
    """An escaped Verilog name as a plain identifier."""
    return "gl_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


# ---- 1, 2: netlist and SDF ----
def flow_results(work, flow_dir):
    if flow_dir is None:
        fd = work / "flow"
        if fd.exists():
            shutil.rmtree(fd)            # from scratch: make must not keep an older run's files
        with open(work / "flow.log", "w") as f:
            r = subprocess.run(["make", "-C", str(ROOT / "flow"), f"WORK={fd}"], stdout=f,
                               stderr=subprocess.STDOUT)
        if r.returncode != 0:
            die(f"the flow failed (see {work / 'flow.log'})")
    else:
        fd = pathlib.Path(flow_dir).resolve()
    for res in (fd / SUB, fd / "orfs" / SUB):
        if (res / "6_final.v").is_file():
            for f in ("6_final.odb", "6_final.spef"):
                if not (res / f).is_file():
                    die(f"no {res / f}")
            return res
    die(f"no routed netlist 6_final.v under {fd}")


def sdf(work, res):
    platform = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2"
    e = dict(os.environ, CORNER="slow", LIB=str(platform / SLOW_LIB), ODB=str(res / "6_final.odb"),
             SDC=str(ROOT / "flow" / "constraint.sdc"), SPEF=str(res / "6_final.spef"),
             OUT=str(work), CDL="")
    log = work / "sdf.log"
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit",
                            str(ROOT / "flow" / "report.tcl")], stdout=f, stderr=subprocess.STDOUT,
                           env=e)
    if r.returncode != 0 or not (work / "slow.sdf").is_file():
        die(f"writing the SDF failed (see {log})")
    return work / "slow.sdf"


# ---- 3: what Icarus can read ----
def cell_models(work, timed):
    vdir = (pathlib.Path(os.environ.get("PDK_ROOT", ""))
            / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    src, udp = vdir / "sg13g2_stdcell.v", vdir / "sg13g2_udp.v"
    if not src.is_file() or not udp.is_file():
        die(f"the kit's cell models are not in {vdir}")
    text = src.read_text()
    head = ("// generated by benches/logic_gl.py from the kit's sg13g2_stdcell.v: "
            + ("ifnone edge paths removed\n" if timed else
               f"specify removed, delayed pins tied, sequential outputs {FLOP_DELAY_NS} ns\n"))
    out = [head]
    n_mod = n_seq = 0
    for m in re.finditer(r"(?ms)^module\s+(\w+).*?^endmodule", text):
        body = m.group(0)
        if timed:
            body = re.sub(r"(?m)^\s*ifnone\s*\n\s*\(.*?;[ \t]*\n", "", body)
            body = re.sub(r"(?m)^\s*ifnone\s+\(.*?;[ \t]*\n", "", body)
            if re.search(r"\bifnone\b", body):
                die(f"{m.group(1)}: an ifnone path left after the rewrite")
        else:
            body = re.sub(r"(?ms)^\s*specify\b.*?\bendspecify\b", "", body)
            delayed = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
            if delayed:
                ties = "".join(f"\tassign delayed_{p} = {p};\n" for p in delayed)
                body = re.sub(r"(?m)^endmodule", ties + "endmodule", body)
            # clock gates (lgcp) pass the clock itself and stay undelayed; the flow doesn't use them
            if re.search(r"\bihp_(dff|latch)\w*\s*\(", body) and "lgcp" not in m.group(1):
                outs = re.search(r"(?m)^\s*output\s+([^;]+);", body).group(1)
                for o in [x.strip() for x in outs.split(",")]:
                    body, k = re.subn(rf"(?m)^(\s*)(buf|not)\s*\(\s*{o}\s*,",
                                      rf"\1\2 #({FLOP_DELAY_NS}) ({o},", body)
                    if k != 1:
                        die(f"{m.group(1)}: {k} drivers of output {o}, one expected")
                n_seq += 1
        out.append("`timescale 1ns/10ps\n`celldefine\n" + body + "\n`endcelldefine\n")
        n_mod += 1
    if n_mod < 50 or (not timed and n_seq < 10):
        die(f"{src}: {n_mod} cells, {n_seq} sequential: not the library expected")
    cells = work / "cells_gl.v"
    cells.write_text("".join(out))
    return [cells, udp]


def plain_netlist(work, net):
    """The netlist with plain names; returns (file, {escaped name: plain name})."""
    names = {}

    def sub(m):
        names[m.group(1)] = plain(m.group(1))
        return names[m.group(1)] + " "
    text = re.sub(r"\\(\S+)\s", sub, net.read_text())
    out = work / "netlist_gl.v"
    out.write_text("// generated by benches/logic_gl.py from " + str(net) +
                   ": escaped names made plain\n" + text)
    return out, names


def plain_sdf(work, sdf_file):
    text = sdf_file.read_text()

    def unesc(t):
        return re.sub(r"\\(.)", r"\1", t)

    def inst(tok):
        u = unesc(tok)
        return plain(u) if re.search(r"[^A-Za-z0-9_]", u) else tok

    def port(tok):
        m = re.match(r"^(.*[^\\])/(\w+)$", tok)
        return inst(m.group(1)) + "/" + m.group(2) if m else tok
    n0 = text.count("(COND")
    text = re.sub(r"\(INSTANCE (\S+)\)", lambda m: f"(INSTANCE {inst(m.group(1))})", text)
    # interconnects onto top-level ports (no instance/pin): dropped
    text, n_top = re.subn(r"(?m)^\s*\(INTERCONNECT \S+ [^/\s]+ \([^)]*\) \([^)]*\)\)\n", "", text)
    text = re.sub(r"\(INTERCONNECT (\S+) (\S+)",
                  lambda m: f"(INTERCONNECT {port(m.group(1))} {port(m.group(2))}", text)
    text, n_cond = re.subn(r"\n\s*\(COND [^\n]*\n?\s*\(IOPATH [^\n]*\)\)", "", text)
    if "(COND" in text or n_cond != n0:
        die(f"{sdf_file}: {n0} COND entries, {n_cond} removed")
    out = work / "slow_gl.sdf"
    out.write_text(text)
    print(f"# SDF: {n_cond} conditional IOPATHs and {n_top} port interconnects left out")
    return out


def probes(work, net, names):
    """gl_probe.svh. A register bit whose reset value is 1 (Yosys's `$_DFF_PN1_`, `$_DFFE_PN1P_`)
    sits in a reset-to-0 flip-flop (sg13g2_dfrbpq) between two inverters: the flip-flop holds
    the bit's complement, so its probe is ~Q."""
    text = net.read_text()
    flops = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+\\(\S+?)(\$\S*)\s*\(", text, re.M):
        cell, bit, suffix = m.group(1), m.group(2), m.group(3)
        kind = re.match(r"\$_(DFFE?)_([PN])([PN])([01])[PN]?_$", suffix)
        if not kind:
            continue                                     # not a flip-flop of the RTL's
        if not cell.startswith("sg13g2_dfrbpq_"):
            die(f"{bit}: flip-flop {cell} ({suffix}), a reset-to-0 sg13g2_dfrbpq expected")
        inst = names[bit + suffix] if names else "\\" + bit + suffix + " "
        flops[bit] = ("~" if kind.group(4) == "1" else "") + f"dut.{inst}.Q"
    lines = ["// generated by benches/logic_gl.py from the routed netlist's flip-flop names: the\n"
             "// registers tb/harness_gl.py reads, by their RTL names (~Q: a bit reset to 1)\n"]
    for path, w in PROBES.items():
        name = "p_" + path.replace(".", "_")
        bits = [path] if w == 0 else [f"{path}[{i}]" for i in range(w)]
        lines.append(f"  wire [{max(w, 1) - 1}:0] {name};\n")
        for i, b in enumerate(bits):
            if b not in flops:
                die(f"{net} has no flip-flop for register bit {b}")
            lines.append(f"  assign {name}[{i}] = {flops[b]};\n")
    (work / "gl_probe.svh").write_text("".join(lines))


def main():
    args = sys.argv[1:]
    flow_dir, timed, lag_fs = None, True, LAG_FS
    while args[:1] and args[0].startswith("--"):
        if args[0] == "--flow" and len(args) > 1:
            flow_dir, args = args[1], args[2:]
        elif args[0] == "--no-sdf":
            timed, args = False, args[1:]
        elif args[0] == "--lag-ns" and len(args) > 1:
            lag_fs, args = round(float(args[1]) * 1e6), args[2:]
        else:
            die(f"unknown option {args[0]}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        die("cocotb is not installed (python3 -m pip install cocotb)")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_gl" / "bench")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results, figures = work / "results.xml", work / "figures.json"
    for f in (results, figures):
        if f.exists():
            f.unlink()
    res = flow_results(work, flow_dir)
    net = res / "6_final.v"
    if timed:
        netfile, names = plain_netlist(work, net)
        sdf_file = plain_sdf(work, sdf(work, res))
        plus = [f"+sdf={sdf_file}", f"+gl_lag_fs={lag_fs}"]
        build_args = ["-g2012", "-gspecify", "-ginterconnect", "-Tmax", f"-I{work}"]
    else:
        netfile, names = net, None
        plus = [f"+gl_lag_fs={lag_fs}"]
        build_args = ["-g2012", f"-I{work}"]
    srcs = cell_models(work, timed) + [netfile, TB / "tb_top_gl.sv"]
    probes(work, net, names)
    os.environ["PYTHONPATH"] = str(TB) + os.pathsep + os.environ.get("PYTHONPATH", "")
    runner = get_runner("icarus")
    try:
        runner.build(sources=srcs, hdl_toplevel="tb_top_gl", build_dir=str(work / "sim_build"),
                     timescale=("1ps", "1fs"), build_args=build_args, always=True,
                     log_file=str(work / "build.log"))
    except Exception as e:
        die(f"build failed: {e} (see {work / 'build.log'})")
    only = args or None
    try:
        runner.test(test_module="test_majclk_gl", hdl_toplevel="tb_top_gl",
                    build_dir=str(work / "sim_build"), test_dir=str(TB), results_xml=str(results),
                    extra_env={"MAJCLK_FIGURES": str(figures),
                               "PYTHONPATH": os.environ["PYTHONPATH"]},
                    plusargs=plus, testcase=only, seed=1, log_file=str(work / "sim.log"))
    except (Exception, SystemExit) as e:
        print(f"logic_gl: the runner reported: {e}", file=sys.stderr)
    log = (work / "sim.log").read_text(errors="replace") if (work / "sim.log").exists() else ""
    if timed:
        errs = re.findall(r"SDF ERROR[^\n]*", log)
        if errs:
            die(f"the SDF reader reported {len(errs)} errors, the first: {errs[0]}")
        if "sdf_annotated" not in log:
            die("tb_top_gl did not report the SDF annotated")
    if not results.exists():
        die(f"no results file {results} (see {work / 'sim.log'})")
    try:
        tree = ET.parse(results)
    except ET.ParseError as e:
        die(f"results file unreadable: {e}")
    cases = list(tree.getroot().iter("testcase"))
    failed = 0
    for c in cases:
        bad = any(c.find(t) is not None for t in ("failure", "error", "skipped"))
        failed += bad
        props = {p.get("name"): p.get("value") for p in c.iter("property")}
        sim_ns = float(props.get("sim_time_duration", "nan"))
        print(f"# {c.get('name')}: {'FAIL' if bad else 'PASS'} "
              f"(sim {sim_ns:.0f} ns, real {float(c.get('time', 'nan')):.0f} s)")
    want = len(only) if only else expected_tests()
    if len(cases) < want:
        die(f"{len(cases)} tests in {results}, {want} expected: the run stopped part way")
    print(f"failures = {failed}")
    print(f"tests = {len(cases)}")
    print(f"sdf_annotated = {int(timed)}")
    if figures.exists():
        for k, v in sorted(json.loads(figures.read_text()).items()):
            print(f"{k} = {v}")
    runtime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
