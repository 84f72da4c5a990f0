"""runtime: a bench script's own wall time and CPU time, printed as figures.

A command bench calls `runtime.report()` last, after its other figures: it prints

    wall_minutes = ...   the process's age (from its start, as the kernel records it)
    cpu_minutes = ...    user + system time of the script and of every child it has waited
                         for (the ngspice runs started by subprocess), as os.times() counts it

so that each bench's run folder (its run.log under build/signoff/) holds both, and the README's
run-time table can be read from a CI run. Figures only: no row reads them.
"""
import os
import sys


def process_minutes():
    """(wall, cpu) in minutes since this process started."""
    t = os.times()
    cpu = t.user + t.system + t.children_user + t.children_system
    try:
        with open("/proc/self/stat") as f:
            # field 22: the start, in clock ticks after boot (counted after the command name)
            start_ticks = int(f.read().rsplit(")", 1)[1].split()[19])
        with open("/proc/uptime") as f:
            wall = float(f.read().split()[0]) - start_ticks / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError):
        wall = float("nan")
    return wall / 60, cpu / 60


def report(out=sys.stdout):
    wall, cpu = process_minutes()
    if wall == wall:
        print(f"wall_minutes = {wall:.2f}", file=out)
    print(f"cpu_minutes = {cpu:.2f}", file=out)
    out.flush()
