#!/usr/bin/env python3
"""flow: majclk_ctrl through Yosys and OpenROAD on sg13g2_stdcell, from scratch, and its checks
(signoff command bench `flow`, no corners; by hand: `python3 benches/flow.py`, from the project's
root). Work folder: $SIGNOFF_DIR, else build/flow/bench.

Steps, each a tool run whose failure stops the bench with a non-zero exit:
  1. `make -C flow WORK=<work>/orfs`: ORFS on flow/config.mk and flow/constraint.sdc (corners slow
     and fast, two threads) up to the routed, filled 6_final.{odb,gds,v,spef}.
  2. flow/report.tcl in one openroad session a corner (slow 1.08 V 125 C, fast 1.32 V -40 C; one
     Liberty loaded each time), on the final database with its extracted SPEF and the committed
     SDC: worst setup and hold slack, slew, capacitance and fanout violations; at slow also the
     antenna check, the signal nets left without a wire, and the routed netlist as CDL.
  3. The detailed router's DRC count (the route stage's metrics, cross-checked against its
     report file).
  4. The kit's KLayout DRC (run_drc.py in flat mode, one part: `--run_mode=flat --mp=1`) on
     6_final.gds, density rules left out: a block's metal density is judged on the chip with its
     fill, not here. One part runs every rule table in one KLayout session (the kit's "main"),
     then the sg13g2_maximal deck: the same 862 rules as two parts (`--mp=2`), which start one
     session a table (37, each reading the GDS and deriving its layers again) beside the maximal
     deck. Flat mode: the routed block is one top cell holding every wire over 3,820 placements
     of 76 small cells, so the deep (hierarchical) mode gains little and costs more. By hand on
     one GDS (2026-12-24, load 8 to 12 on 8 cores): the tables 193 CPU-seconds in one flat
     session, 237 in one deep session (the 37 deep sessions' spans added to 848 s); the maximal
     deck 437 flat against 709 deep; this step as run here 504; the same rules reported (590 and
     272 categories) and no item either way (docs/attempts/ci_time.md, attempt 5). Prints
     klayout_drc_rules, the rules that ran (the report's categories: a rule makes its category
     when it runs, with or without items).
  5. The kit's KLayout LVS (run_lvs.py, deep mode) of 6_final.gds against the routed netlist
     (step 2's CDL, with the kit cells' CDL subcircuits).

`--through STAGE` (floorplan or place; by hand, and the planted fault flow_ref_period's command): ORFS from scratch up to that stage only (`make -C flow UPTO=STAGE`), then flow/early.tcl
at each corner on the stage's database with ideal clocks and no parasitics (there is no tree and
no wire yet): prints setup_slack_ns and hold_slack_ns (worst over the corners), each corner's, and
wall and CPU minutes, and exits 1 when the setup slack is negative. A quick look at whether the
constraints close, in a minute or two; the whole bench above is what the rows judge. The early
slack leaves out the wires (optimistic) and the buffering of high-fanout nets that placement adds
(pessimistic): ORFS's floorplan repairs setup to its 0.05 ns margin, so the clean logic reads
+0.068 ns at slow after floorplan (+0.444 after place), the planted fault -2.856 ns after floorplan
(by hand, 2026-12-24: 30, 72 and 35 seconds). Synthesis alone is not offered: its netlist, mapped by
ABC at the typical corner and not yet repaired, reads -0.172 ns at slow on the clean logic. Work
folder: $SIGNOFF_DIR, else build/flow/STAGE.

Prints, one `name = number` a line:
  setup_slack_ns, hold_slack_ns          worst over the corners; and setup_slack_slow_ns ...
  violations                             the sum of the counts below
  drt_drc_violations, klayout_drc_violations, antenna_violations, unrouted_nets,
  max_slew_violations, max_cap_violations, max_fanout_violations  (the last three summed over
                                         the corners, each corner also printed)
  klayout_drc_rules                      the kit's DRC rules that ran (information)
  lvs_errors                             unmatched nets, devices, pins and subcircuits
  wall_minutes, cpu_minutes              (benches/runtime.py)
"""
import argparse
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
FLOW = ROOT / "flow"
DESIGN = "majclk_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
THREADS = "2"
# --through: the ORFS target and the database it leaves
EARLY = {"floorplan": "2_floorplan.odb", "place": "3_place.odb"}


def die(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(2)


def env(name):
    v = os.environ.get(name)
    if not v:
        die(f"${name} is not set")
    return v


def run(cmd, log, cwd=None, extra_env=None):
    """Run a tool, its output to `log`; a non-zero exit stops the bench."""
    e = dict(os.environ, **(extra_env or {}))
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=e)
    if r.returncode != 0:
        die(f"{' '.join(map(str, cmd[:3]))} ... exited {r.returncode} (see {log})")
    return pathlib.Path(log).read_text(errors="replace")


def figures(text, names, where):
    """The `name = number` lines of `text` for each of `names`; a missing one stops the bench."""
    out = {}
    for n in names:
        m = re.search(rf"^{re.escape(n)} = (\S+)\s*$", text, re.M)
        if not m:
            die(f"{where}: no line '{n} = ...'")
        try:
            out[n] = float(m.group(1))
        except ValueError:
            die(f"{where}: '{n} = {m.group(1)}' is not a number")
    return out


def orfs(work, upto="finish"):
    """Step 1: the flow from scratch (to ORFS target `upto`); returns its results, reports and
    logs folders."""
    orfs_dir = work / "orfs"
    if orfs_dir.exists():
        shutil.rmtree(orfs_dir)
    orfs_dir.mkdir(parents=True)
    run(["make", "-C", str(FLOW), f"WORK={orfs_dir}", f"UPTO={upto}"], work / "orfs.log")
    sub = pathlib.Path(PLATFORM) / DESIGN / "base"
    res, rep, logs = orfs_dir / "results" / sub, orfs_dir / "reports" / sub, orfs_dir / "logs" / sub
    wanted = [EARLY[upto]] if upto in EARLY else ["6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"]
    for f in wanted:
        if not (res / f).is_file():
            die(f"the flow left no {res / f}")
    return res, rep, logs


def sta(work, res):
    """Step 2: flow/report.tcl at each corner."""
    platform = pathlib.Path(env("FLOW_HOME")) / "platforms" / PLATFORM
    out = {}
    for corner, lib in CORNERS.items():
        text = run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(FLOW / "report.tcl")],
                   work / f"report_{corner}.log",
                   extra_env={"CORNER": corner, "LIB": str(platform / "lib" / lib),
                              "ODB": str(res / "6_final.odb"), "SDC": str(FLOW / "constraint.sdc"),
                              "SPEF": str(res / "6_final.spef"), "OUT": str(work),
                              "CDL": str(platform / "cdl" / "sg13g2_stdcell.cdl")})
        if re.search(r"^\[ERROR", text, re.M):
            die(f"openroad reported an error at {corner} (see {work}/report_{corner}.log)")
        names = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns",
                 f"max_slew_violations_{corner}", f"max_cap_violations_{corner}",
                 f"max_fanout_violations_{corner}"]
        if corner == "slow":
            names += ["antenna_violations", "unrouted_nets", "instances", "die_area_um2"]
        out.update(figures(text, names, f"report at {corner}"))
    return out


def early_sta(work, odb, stage):
    """--through: flow/early.tcl at each corner on the stage's database (ideal clocks, no wires)."""
    platform = pathlib.Path(env("FLOW_HOME")) / "platforms" / PLATFORM
    out = {}
    for corner, lib in CORNERS.items():
        text = run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(FLOW / "early.tcl")],
                   work / f"early_{corner}.log",
                   extra_env={"CORNER": corner, "LIB": str(platform / "lib" / lib), "ODB": str(odb),
                              "SDC": str(FLOW / "constraint.sdc"), "OUT": str(work)})
        if re.search(r"^\[ERROR", text, re.M):
            die(f"openroad reported an error at {corner} (see {work}/early_{corner}.log)")
        out.update(figures(text, [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns",
                                  f"tns_{corner}_ns"], f"{stage} check at {corner}"))
    return out


def through(stage):
    """--through STAGE: ORFS up to the stage, its slacks at each corner; exit 1 on negative setup."""
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / stage).resolve()
    work.mkdir(parents=True, exist_ok=True)
    res, _, _ = orfs(work, stage)
    f = early_sta(work, res / EARLY[stage], stage)
    setup = min(f[f"setup_slack_{c}_ns"] for c in CORNERS)
    hold = min(f[f"hold_slack_{c}_ns"] for c in CORNERS)
    print(f"# after {stage}: ideal clocks, no parasitics (flow/early.tcl)")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {f[f'setup_slack_{c}_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {f[f'hold_slack_{c}_ns']:.4f}")
        print(f"tns_{c}_ns = {f[f'tns_{c}_ns']:.4f}")
    runtime.report()
    if setup < 0:
        print(f"flow: the setup slack after {stage} is negative ({setup:.4f} ns; "
              f"see {work}/slow_early_paths.rpt)")
        return 1
    return 0


def drt_drc(res, rep, logs):
    """Step 3: the detailed router's DRC count from the route stage's metrics; its report file,
    when it exists, must hold as many violations."""
    mfile = logs / "5_2_route.json"
    if not mfile.is_file():
        die(f"no route metrics {mfile}")
    metrics = json.loads(mfile.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        die(f"{mfile} has no {key}")
    n = int(metrics[key])
    rpt = rep / "5_route_drc.rpt"
    if rpt.is_file():
        in_rpt = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))
        if in_rpt != n:
            die(f"{rpt} lists {in_rpt} violations, the metrics {n}")
    return n


def klayout_drc(work, gds):
    """Step 4: the kit's DRC; the count of items in its report databases and of the rules that
    ran (their categories)."""
    deck = pathlib.Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    d = work / "drc"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    run([env("PYTHON_EXE"), str(deck), f"--path={gds}", f"--topcell={DESIGN}", "--run_mode=flat",
         "--mp=1", "--no_density", f"--run_dir={d}"], work / "drc.log", cwd=d)
    dbs = sorted(d.glob("*.lyrdb"))
    if not dbs:
        die(f"the kit's DRC left no report in {d}")
    total = 0
    rules = set()
    for db in dbs:
        try:
            root = ET.parse(db).getroot()
        except ET.ParseError as e:
            die(f"{db} unreadable: {e}")
        items = root.find("items")
        cats = root.find("categories")
        if items is None or cats is None:
            die(f"{db} has no <items> or <categories>")
        rules |= {(c.findtext("name") or "").strip("'") for c in cats.findall("category")}
        n = len(items.findall("item"))
        if n:
            cats = {}
            for it in items.findall("item"):
                c = (it.findtext("category") or "?").strip("'")
                cats[c] = cats.get(c, 0) + 1
            print(f"# klayout drc {db.name}: {cats}")
        total += n
    return total, len(rules)


def lvs(work, gds):
    """Step 5: the kit's LVS against the routed netlist; the unmatched items of its cross-reference
    (read through KLayout's Python module), at least 1 when the netlists do not match."""
    deck = pathlib.Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    cdl = work / "6_final.cdl"
    if not cdl.is_file():
        die(f"no routed netlist {cdl} (flow/report.tcl writes it)")
    platform = pathlib.Path(env("FLOW_HOME")) / "platforms" / PLATFORM
    netlist = work / "lvs_schematic.cdl"
    netlist.write_text((platform / "cdl" / "sg13g2_stdcell.cdl").read_text() + "\n" +
                       cdl.read_text())
    d = work / "lvs"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    text = run([env("PYTHON_EXE"), str(deck), f"--layout={gds}", f"--netlist={netlist}",
                f"--topcell={DESIGN}", "--run_mode=deep", f"--run_dir={d}"],
               work / "lvs.log", cwd=d)
    dbs = sorted(d.glob("*.lvsdb"))
    if len(dbs) != 1:
        die(f"{len(dbs)} LVS databases in {d}, one expected")
    py = env("PYTHON_EXE")
    r = subprocess.run([py, str(FLOW / "lvsdb.py"), str(dbs[0])],
                       capture_output=True, text=True)
    if r.returncode != 0:
        die(f"reading {dbs[0]} failed: {r.stderr.strip()[-400:]}")
    got = figures(r.stdout, ["lvs_unmatched", "lvs_match"], f"reading {dbs[0]}")
    for line in r.stdout.splitlines():
        if line.startswith("#"):
            print(line)
    n = int(got["lvs_unmatched"])
    if not got["lvs_match"]:
        n = max(n, 1)
    said_match = "Congratulations" in text or "netlists match" in text.lower()
    if said_match != bool(got["lvs_match"]):
        die(f"the LVS log and its database disagree on the match (see {work / 'lvs.log'})")
    return n


def main():
    ap = argparse.ArgumentParser(description="majclk_ctrl's flow bench (see the module's docstring)")
    ap.add_argument("--through", choices=sorted(EARLY),
                    help="stop after this ORFS stage and check its setup slack (ideal clocks)")
    args = ap.parse_args()
    if args.through:
        return through(args.through)
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "bench")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    res, rep, logs = orfs(work)
    f = sta(work, res)
    drt = drt_drc(res, rep, logs)
    kdrc, kdrc_rules = klayout_drc(work, res / "6_final.gds")
    lvs_errors = lvs(work, res / "6_final.gds")

    setup = min(f[f"setup_slack_{c}_ns"] for c in CORNERS)
    hold = min(f[f"hold_slack_{c}_ns"] for c in CORNERS)
    elec = {k: int(sum(f[f"{k}_{c}"] for c in CORNERS))
            for k in ("max_slew_violations", "max_cap_violations", "max_fanout_violations")}
    counts = {"drt_drc_violations": drt, "klayout_drc_violations": kdrc,
              "antenna_violations": int(f["antenna_violations"]),
              "unrouted_nets": int(f["unrouted_nets"]), **elec}

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {f[f'setup_slack_{c}_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {f[f'hold_slack_{c}_ns']:.4f}")
    print(f"violations = {sum(counts.values())}")
    for k, v in counts.items():
        print(f"{k} = {v}")
    for k in elec:
        for c in CORNERS:
            print(f"{k}_{c} = {int(f[f'{k}_{c}'])}")
    print(f"klayout_drc_rules = {kdrc_rules}")
    print(f"lvs_errors = {lvs_errors}")
    print(f"instances = {int(f['instances'])}")
    print(f"die_area_um2 = {f['die_area_um2']:.1f}")
    runtime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
