"""A small shared ngspice runner for the command benches (model, loop, bands, port).

signoff starts a command bench from the project's root with SIGNOFF_HEADER (the corner's models,
.temp, .param vdd), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR (the run folder), SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_CORNER set. `deck()` writes a plain deck that includes the first two,
runs `ngspice -b` on it in the run folder and returns its log; any sign of a failed simulation
(an error line, a failed measure, a non-zero exit) raises SpiceError, which a bench turns into a
non-zero exit. `values()` reads the `name = number` lines a deck prints. `ring_bench()` is the
oscillator as cells/pll.spice wires it (bias, ring_ctrl, ring_core) and `freq_pass()`,
`freq_deck()`, `ring_freqs()` measure its frequency in passes of one deck (benches/bands.py and
benches/port.py).
"""
import os
import re
import subprocess
import time

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|failed!|^Too (few|many) parameters|no such vector", re.M)
# ngspice (this build) sometimes ends a transient on its stop time with "Timestep too small; time =
# TSTOP, timestep = 1e-23" and "tran simulation(s) aborted": the step that lands on the stop time
# leaves a remainder of a few ulps. The record then reaches the stop time to 6 digits and every
# measure in it stands (bands, slow: band 0 high read 404.704 MHz with it, as without it in an
# earlier run); deck() lets that one message pass, and only on a stop time of the deck's own.
END_STEP = re.compile(r"^.*Timestep too small; time = (\S+), timestep = \S+:.*\n(?:\s*\n)*(?:.*tran simulation\(s\) aborted.*\n)?",
                      re.M)
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M | re.I)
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


def deck(name, body, title=None, log=None, models=None):
    """Write NAME.sp (title, header, netlist, body, .end) in the run folder, run ngspice -b on it
    there, return the log text. Raises SpiceError on any failure. models: a header file of the
    bench's own in place of the corner's (benches/bias_start.py's crossings)."""
    run = run_dir()
    path = os.path.join(run, f"{name}.sp")
    logp = os.path.join(run, f"{name}.log")
    with open(path, "w") as out:
        out.write(f"* {title or name}\n.include {models or header()}\n.include {netlist()}\n{body}\n.end\n")
    t0 = time.time()
    errp = os.path.join(run, f"{name}.err")
    with open(logp, "w") as out, open(errp, "w") as err:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=err, cwd=run)
    text = open(logp).read()     # stdout alone, so ngspice's notes on stderr can't split a value line
    stops = []
    for t in TRAN.findall(body):
        try:
            stops.append(number(t))
        except ValueError:
            pass

    def at_stop(match):
        try:
            return any(abs(float(match[1]) / t - 1) < 1e-5 for t in stops)
        except ValueError:
            return False
    found = ERRORS.search(END_STEP.sub(lambda m: "" if at_stop(m) else m[0], text)) or \
        ERRORS.search(END_STEP.sub(lambda m: "" if at_stop(m) else m[0], open(errp).read()))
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


# ---- the oscillator as cells/pll.spice wires it (benches/bands.py, benches/port.py) ----------------
BIAS = "Xbias vdd ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias\n"
KICK = "Ikick o0p vss PULSE(0 50u 0.5n 50p 50p 0.3n 1)   $ a 0.3 ns kick: the ring leaves its balanced op at once\n"
RING = """\
Vdd vdd 0 {supply}
Vss vss 0 0
{bias}\
Xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl {ctl_params}
Xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core {ring_params}
Cvcm vcm vss 2p          $ vcm decoupling: the XCcm of cp_prop is ~3 pF; 2 pF here holds vcm steady in these decks (vpp = vpn, no pump)
Vvpp vpp vcm {vpp}       $ vpp = vcm + vd/2
Vvpn vcm vpn {vpn}       $ vpn = vcm - vd/2
Cl2p o2p vss 10f         $ d2s input
Cl2n o2n vss 10f         $ d2s input
Vvint vint 0 {vint}      $ vint held against vss
Vb3 band3 0 {b3}
Vb2 band2 0 {b2}
Vb1 band1 0 {b1}
Vb0 band0 0 {b0}
Vfast fast 0 0           $ fast = 0: the bank filter at its operating point (settled)
{kick}"""


def ring_bench(vint="{vi}", bits=None, vpp="0", vpn="0", supply="{vdd}", ctl_params="", ring_params=""):
    """The oscillator as in cells/pll.spice: bias (en = 1, spare legs open), ring_ctrl and ring_core
    with vsw on vmid, a 10 fF d2s input on o2p and o2n, fast = 0, a 0.3 ns kick. Every argument is
    the text of a source's value: vint and the four band bits (default {bK*vdd} from .param bK),
    vpp - vcm and vcm - vpn (each vd/2), the supply."""
    bits = bits or {f"b{i}": f"{{b{i}*vdd}}" for i in range(4)}
    return RING.format(supply=supply, bias=BIAS, ctl_params=ctl_params, ring_params=ring_params,
                       vpp=vpp, vpn=vpn, vint=vint, kick=KICK, **bits)


# ---- frequency passes on ring_bench (the kicked ring's frequency after t_meas) ----------------------
T_MEAS = 6e-9            # first rising crossing counted after this (benches/bands.py says why)
N_PER = 6                # periods averaged for one frequency
T_MAX_PROBE = 6e-12      # largest time step where the frequency is not known yet: 50 a cycle to 3.3 GHz (the drawn
                         # ring runs band 15 at 2.6 GHz at fast: 8 ps failed it)
F_MIN_PROBE = 150e6      # ... and its stop time: 7 periods at 150 MHz (band 0's low edge at slow_cold < 250 MHz)
MARGIN = 1.3             # elsewhere, step and stop from an estimate f_est known within this factor
T_MAX_EST = 18e-12       # estimate passes (estimate=True): 22 steps a cycle to 2.5 GHz, PERIODS_EST periods,
PERIODS_EST = 2          # the probe's stop time: a frequency within a few % that sets other passes' steps only
                         # (20 ps put the 26 ns stop on a whole number of steps: ngspice ended in "Timestep too small")
AMP_MIN = 0.05           # least peak of v(o2p) - v(o2n) over a pass's window: below it the kicked ring is
                         # ringing down, not oscillating, and its "frequency" is not a band point
POINT = re.compile(r"^bandpt_([a-z0-9]+)_([a-z]+) = (\S+)\s*$", re.M)


def freq_pass(tag, alters, f_est=None, t_meas=T_MEAS, periods=N_PER, temp=None, margin=MARGIN, estimate=False,
              t_max=None, save=None, est_periods=PERIODS_EST, sources=False):
    """One .control pass: `alterparam` NAME=VALUE for each of alters, reset, a transient, and the
    frequency of v(o2p) - v(o2n) (periods after t_meas) and its peak printed as bandpt_TAG_f and
    bandpt_TAG_amp. f_est: the frequency expected within margin, which sets the largest step (>= 50
    a cycle) and the stop time; None where nothing is known yet (probe settings). estimate: a coarse
    probe (T_MAX_EST, PERIODS_EST periods), for an f_est of other passes only; its largest step is
    returned as None (freq_points then does not hold it to 50 steps a cycle). t_max: a largest step
    other than f_est's (the stop time still follows f_est). temp: `option temp` after the reset
    (which restores the deck's .temp). save: the vectors to keep (`save` after the reset), e.g.
    "v(o2p) v(o2n)" where the pass reads nothing else: ngspice then stores two vectors a time point
    instead of every node, the same time points and values (benches/bands.py: about 7 % less time a
    pass at typ, the same frequency to its tenth digit). est_periods: an estimate pass's periods
    (its stop time: t_meas + (est_periods + 1) / F_MIN_PROBE). sources: alters name the deck's DC
    sources, `alter NAME dc=VALUE`, and the pass runs without a reset: the circuit is not read again
    (about 0.4 s a pass at typ) and the transient's operating point starts from the last solution.
    Returns (text, largest step)."""
    if estimate:
        periods = est_periods
        t_max, t_stop = T_MAX_EST, t_meas + (periods + 1) / F_MIN_PROBE
    elif f_est is None:
        t_max, t_stop = T_MAX_PROBE, t_meas + (periods + 1) / F_MIN_PROBE
    else:
        t_max, t_stop = t_max or 1 / (55 * margin * f_est), t_meas + (periods + 1) * margin / f_est
    if sources:
        lines = [f"* pass {tag}"] + [f"alter {name} dc={value}" for name, value in alters]
    else:
        lines = [f"* pass {tag}"] + [f"alterparam {name}={value}" for name, value in alters] + ["reset"]
    if save:
        lines.append(f"save {save}")
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}", "let vd = v(o2p) - v(o2n)",
              f"meas tran ta_{tag} when vd=0 rise=1 td={t_meas:g}",
              f"meas tran tb_{tag} when vd=0 rise={periods + 1} td={t_meas:g}",
              f"let bandpt_{tag}_f = {periods}/(tb_{tag} - ta_{tag})",
              f"meas tran bandpt_{tag}_amp max vd from={t_meas:g} to={t_stop:.4g}",
              f"print bandpt_{tag}_f bandpt_{tag}_amp", "destroy all"]
    return "\n".join(lines), None if estimate else t_max


def band_alters(band, vint=None):
    """alterparam pairs for ring_bench's band bits (and vint) at band code `band`."""
    return [(f"b{i}", (band >> i) & 1) for i in (3, 2, 1, 0)] + ([("vi", f"{vint:.6f}")] if vint is not None else [])


def freq_points(text, t_max):
    """{(tag, key): value} of the bandpt_TAG_KEY lines a deck of freq_pass passes printed; t_max:
    {tag: largest step}. A peak below AMP_MIN (not oscillating) or a frequency with fewer than 50
    steps a cycle raises SpiceError."""
    found = {}
    for tag, key, value in POINT.findall(text):
        try:
            found[(tag, key)] = float(value)
        except ValueError:
            raise SpiceError(f"unreadable value {value!r} for {tag} {key}")
        if key == "amp" and found[(tag, key)] < AMP_MIN:
            raise SpiceError(f"{tag}: the ring is not oscillating (peak v(o2p) - v(o2n) "
                             f"{found[(tag, key)]:.3g} V < {AMP_MIN} V)")
        if key == "f" and t_max.get(tag) and found[(tag, key)] * t_max[tag] * 50 > 1:
            raise SpiceError(f"{tag}: {found[(tag, key)] / 1e6:.0f} MHz has fewer than 50 time steps a cycle "
                             "(estimate too low)")
    return found


def freq_deck(name, specs, circuit, params="", log=None):
    """Run one deck of freq_pass passes on circuit (a netlist text that prints nothing); specs: (tag,
    alters, f_est, options). params: the deck's .param line (the defaults of what alters moves).
    Returns {tag: Hz}; a pass without a frequency raises SpiceError."""
    passes, t_max = [], {}
    for tag, alters, f_est, options in specs:
        text, t_max[tag] = freq_pass(tag, alters, f_est, **options)
        passes.append(text)
    body = (f".param {params}\n" if params else "") + circuit + (
        ".control\nset num_threads=1\noption numdgt=10\n" + "\n".join(passes) + "\n.endc\n")
    found = freq_points(deck(name, body, title=f"{name}: {len(specs)} frequency passes", log=log), t_max)
    freq = {}
    for tag, *_ in specs:
        value = found.get((tag, "f"))
        if value is None or not value > 0:
            raise SpiceError(f"{name}.sp: no frequency for pass {tag}")
        freq[tag] = value
    return freq


def ring_freqs(name, specs, params="", log=None, **bench):
    """freq_deck on ring_bench(**bench), with .param vi and b3..b0 (what band_alters moves) and params."""
    return freq_deck(name, specs, ring_bench(**bench), f"vi=0.6 b3=0 b2=0 b1=0 b0=0 {params}", log)
