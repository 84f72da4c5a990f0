#!/usr/bin/env python3
"""logic: the cocotb bench of majclk_ctrl with the time model in the loop (signoff command bench
`logic`, no corners; by hand: `python3 benches/logic.py [TEST ...]`).

It builds rtl/ and tb/tb_top.sv with Icarus (cocotb's Python runner), runs tb/test_majclk.py in
$SIGNOFF_DIR (else build/logic/bench), reads cocotb's results.xml and prints

    failures = <failed, errored or skipped tests>
    tests = <tests run>

and the DR-2, DR-4 and DR-5 figures the tests leave in figures.json, one `name = number` a line.
It exits non-zero when it can't build, when results.xml is missing or unreadable, or when fewer
tests ran than tb/test_majclk.py holds (a crash part way); failed tests are a figure, not an exit
code. One core; every test seeded and bounded by cycle counts.
"""
import os
import pathlib
import re
import sys
import time
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runtime  # noqa: E402  benches/runtime.py: the bench's own wall and CPU time

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"


def die(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(2)


def expected_tests():
    src = (TB / "test_majclk.py").read_text()
    return len(re.findall(r"^@cocotb\.test\(\)", src, re.M)) + \
        len(re.findall(r"^test_\w+ = _dr2_test\(", src, re.M))


def main():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        die("cocotb is not installed (python3 -m pip install cocotb)")
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    run.mkdir(parents=True, exist_ok=True)
    results = run / "results.xml"
    figures = run / "figures.json"
    for f in (results, figures):
        if f.exists():
            f.unlink()
    srcs = [ROOT / "rtl" / f for f in (ROOT / "rtl" / "files.f").read_text().split()]
    srcs.append(TB / "tb_top.sv")
    os.environ["PYTHONPATH"] = str(TB) + os.pathsep + os.environ.get("PYTHONPATH", "")
    only = sys.argv[1:] or None
    t0 = time.time()
    runner = get_runner("icarus")
    try:
        runner.build(sources=srcs, hdl_toplevel="tb_top", build_dir=str(run / "sim_build"),
                     timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                     log_file=str(run / "build.log"))
    except Exception as e:          # a build that fails is a bench that can't run
        die(f"build failed: {e} (see {run / 'build.log'})")
    try:
        runner.test(test_module="test_majclk", hdl_toplevel="tb_top",
                    build_dir=str(run / "sim_build"), test_dir=str(TB), results_xml=str(results),
                    extra_env={"MAJCLK_FIGURES": str(figures), "PYTHONPATH": os.environ["PYTHONPATH"]},
                    testcase=only, seed=1, log_file=str(run / "sim.log"))
    except (Exception, SystemExit) as e:   # cocotb's runner exits non-zero when a test fails:
        print(f"logic: the runner reported: {e}", file=sys.stderr)   # the count below is the figure
    if not results.exists():
        die(f"no results file {results} (see {run / 'sim.log'})")
    try:
        tree = ET.parse(results)
    except ET.ParseError as e:
        die(f"results file unreadable: {e}")
    cases = list(tree.getroot().iter("testcase"))
    failed = []
    for c in cases:
        if c.find("failure") is not None or c.find("error") is not None or \
                c.find("skipped") is not None:
            failed.append(c.get("name"))
    want = len(only) if only else expected_tests()
    if len(cases) < want:
        die(f"{len(cases)} tests in {results}, {want} expected: the run stopped part way")
    for name in failed:
        print(f"# failed: {name}")
    print(f"failures = {len(failed)}")
    print(f"tests = {len(cases)}")
    if figures.exists():
        import json
        for k, v in sorted(json.loads(figures.read_text()).items()):
            print(f"{k} = {v}")
    runtime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
