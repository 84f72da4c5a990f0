"""A small shared ngspice runner for the command benches (model, loop).

signoff starts a command bench from the project's root with SIGNOFF_HEADER (the corner's models,
.temp, .param vdd), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR (the run folder), SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_CORNER set. `deck()` writes a plain deck that includes the first two,
runs `ngspice -b` on it in the run folder and returns its log; any sign of a failed simulation
(an error line, a failed measure, a non-zero exit) raises SpiceError, which a bench turns into a
non-zero exit. `values()` reads the `name = number` lines a deck prints.
"""
import os
import re
import subprocess
import time

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|failed!|^Too (few|many) parameters|no such vector", re.M)
VALUE = re.compile(r"^([A-Za-z_][\w]*) = (\S+)\s*$", re.M)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class SpiceError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set (run the bench through signoff)")
    return value


def header():
    return env("SIGNOFF_HEADER")


def netlist():
    return env("SIGNOFF_NETLIST")


def run_dir():
    return env("SIGNOFF_DIR")


def vdd():
    return float(env("SIGNOFF_VDD"))


def number(text):
    """A SPICE number with an optional scale suffix ('24k', '0.7p', '1e-12')."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def subckt_params(name, path=None):
    """{parameter: default text} of subcircuit `name` in the netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", open(path or netlist()).read())
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise SpiceError(f"the netlist has no subcircuit {name}")
    line = re.sub(r"(?i)\bparams:", " ", match[1].split(";")[0].split("$")[0])
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def deck(name, body, title=None, log=None):
    """Write NAME.sp (title, header, netlist, body, .end) in the run folder, run ngspice -b on it
    there, return the log text. Raises SpiceError on any failure."""
    run = run_dir()
    path = os.path.join(run, f"{name}.sp")
    logp = os.path.join(run, f"{name}.log")
    with open(path, "w") as out:
        out.write(f"* {title or name}\n.include {header()}\n.include {netlist()}\n{body}\n.end\n")
    t0 = time.time()
    errp = os.path.join(run, f"{name}.err")
    with open(logp, "w") as out, open(errp, "w") as err:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=err, cwd=run)
    text = open(logp).read()     # stdout alone, so ngspice's notes on stderr can't split a value line
    found = ERRORS.search(text) or ERRORS.search(open(errp).read())
    if done.returncode != 0 or found:
        why = found[0].strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {name}.sp: {why} (see {logp})")
    if log is not None:
        log(f"{name}.sp: {time.time() - t0:.1f} s")
    return text


def values(text, names=None):
    """{name: float} of the `name = number` lines in a log; with names, every one must be there
    and be a finite number."""
    found = {}
    for key, value in VALUE.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            continue
    if names is not None:
        missing = [k for k in names if k not in found or found[k] != found[k]]
        if missing:
            raise SpiceError(f"no value for {', '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    return found


def read_sweep(path):
    """(x, y) rows of a two-column wrdata file (its first line holds the names)."""
    rows = []
    for line in open(path).read().split("\n")[1:]:
        words = line.split()
        if len(words) >= 2:
            rows.append((float(words[0]), float(words[1])))
    if len(rows) < 10:
        raise SpiceError(f"{path} holds {len(rows)} points")
    return rows


def compliance_edges(rows, mid, sign):
    """The integral pump's compliance from a swept vint: (low edge, high edge, current at mid), the
    first points outward from mid where |i/i(mid) - 1| > 0.1 (linear interpolation between sweep
    points); a current that stays within 10% to the sweep's end puts the edge there. sign: +1 for
    the up current (a source into vint), -1 for dn."""
    volts = [v for v, _ in rows]
    amps = [sign * i for _, i in rows]
    k = max(j for j in range(len(volts) - 1) if volts[j] <= mid)
    i_mid = amps[k] + (amps[k + 1] - amps[k]) * (mid - volts[k]) / (volts[k + 1] - volts[k])
    if not i_mid > 0:
        raise SpiceError(f"pump current at vmid is {i_mid:g} A: not a source of the expected sign")

    def out(j):
        return abs(amps[j] / i_mid - 1) - 0.1

    def cross(j0, j1):
        a, b = out(j0), out(j1)
        return volts[j0] + (volts[j1] - volts[j0]) * (-a) / (b - a)
    low, high = volts[0], volts[-1]
    for j in range(k, 0, -1):
        if out(j - 1) > 0:
            low = cross(j, j - 1)
            break
    for j in range(k, len(volts) - 1):
        if out(j + 1) > 0:
            high = cross(j, j + 1)
            break
    return low, high, i_mid
