#!/usr/bin/env python3
"""Bench `bringup`: the C bring-up code (sw/bringup.c) against the model behind its register bus.

signoff runs it once (no_corners) from the project's root; it works in $SIGNOFF_DIR when set, else
in build/bringup. Steps:

1. sw/majclk_regs.h must equal what tools/regmap.py's emit_c writes from the register table now.
2. `make -C sw OUT=WORK/lib` builds the code with g++ as a shared library; ctypes loads it and holds
   its structures' sizes to the library's own.
3. Each case of tests/cases/bringup_cases.json (its "about" says the keys): a fresh model of
   majclk_ctrl (model/regbus.py) on the corner's committed fit (model/fits/CORNER.json), the C
   code's read16, write16 and wait wired to it through ctypes callbacks, majclk_bringup() run, and
   for the loss cases majclk_bringup_check() after the stop or the hit. The verdict is held to the
   case's expected code, and the read-back to the model's own calibration: seq.run() with the same
   fit, N, K0, seed and reference (model/seq.py), which a bring-up from reset repeats cycle for cycle:
     OK            state LOCKED, locked 1, cal_done seen, BAND, TRIM and DCOUNT equal the model's
                   (and the model locked); the DR-2 handover case's band one of the pair
                   (then_n: after a first bring-up that locked, a second one at then_n, held
                   to the model's calibration of then_n)
     UNREACHABLE   state ERROR, locked 0, unreachable seen, BAND and DCOUNT equal the model's, and
                   the model itself ended unreachable; never OK
     ILLEGAL_N     refused in software: no bus access at all; written on purpose: bad_n seen, state
                   IDLE, locked 0, hw_refused 1, the model never started a sequence
     REF_LOST      in lock: the check just before the stop reads OK; after it REF_LOST, relocked 1,
                   ref_lost seen, LOCKED and locked, the model restarted once, BAND equal the first
                   lock's and TRIM within one code of it, both equal the relock's own calibration;
                   inside the bring-up: REF_LOST from the bring-up call, with the same checks
                   but those against a first lock (there is none)
     LOCK_LOST     a hit in lock (vint stepped, then the check after a wait): as REF_LOST in lock,
                   with lol_sticky seen and ref_lost not
     FB_DEAD       state ERROR, fb_dead seen, locked 0
     TIMEOUT       not locked, polls equal to the budget
Prints, as `name = number`: case_NAME_code (the code returned: 0 OK, 1 ILLEGAL_N, 2 UNREACHABLE,
3 FB_DEAD, 4 REF_LOST, 5 TIMEOUT, 6 LOCK_LOST, 7 FAULT), case_NAME_pass (1: verdict and read-back
right), cases, failures (cases not passed), then runtime.report(). What each case read goes to
stderr. A stale header, a build failure, a model failure or an error inside a callback exits
non-zero.
"""
import ctypes
import importlib.util
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path = [ROOT] + [d for d in sys.path if os.path.abspath(d or ".") != BENCHES] + [BENCHES]

import runtime  # noqa: E402  benches/runtime.py
from model import calib, regbus, regmap, seq  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bringup_cases.json")
CODES = ["OK", "ILLEGAL_N", "UNREACHABLE", "FB_DEAD", "REF_LOST", "TIMEOUT", "LOCK_LOST", "FAULT"]
BEYOND = 1.05               # 'beyond_top' / 'beyond_bottom': 5% past every band at compliance
LIB_NAME = "libmajclk_bringup.so"


def log(msg):
    print(f"bringup: {msg}", file=sys.stderr, flush=True)


def fail(msg):
    log(msg)
    sys.exit(1)


def bit(name):
    return 1 << regmap.REGISTERS["STATUS"][2][name][0]


# ---- the library's interface (sw/bringup.h) ----
READ16 = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint8)
WRITE16 = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read16", READ16), ("write16", WRITE16), ("wait", WAIT), ("ctx", ctypes.c_void_p)]


class Opts(ctypes.Structure):
    _fields_ = [(k, ctypes.c_uint32) for k in ("n", "set_k0", "k0", "poll_wait", "poll_limit",
                                                "write_illegal_n")]


class Result(ctypes.Structure):
    _fields_ = ([(k, ctypes.c_uint32) for k in ("code", "status", "flags", "state", "locked", "band",
                                                 "trim")]
                + [("dcount", ctypes.c_int32)]
                + [(k, ctypes.c_uint32) for k in ("relocked", "hw_refused", "polls", "bus_writes")])


def header_differs():
    """sw/majclk_regs.h against tools/regmap.py's emit_c(): None when equal, else the reason."""
    spec = importlib.util.spec_from_file_location("regmap_tool", os.path.join(ROOT, "tools", "regmap.py"))
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    path = os.path.join(ROOT, "sw", "majclk_regs.h")
    if not os.path.exists(path):
        return "sw/majclk_regs.h is missing"
    with open(path) as f:
        if f.read() != tool.emit_c():
            return "sw/majclk_regs.h differs from `python3 tools/regmap.py --c sw/majclk_regs.h`"
    return None


def build(work):
    """make -C sw OUT=work/lib; the library's path."""
    out = os.path.join(work, "lib")
    p = subprocess.run(["make", "-C", os.path.join(ROOT, "sw"), f"OUT={out}"], capture_output=True, text=True)
    sys.stderr.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"make -C sw failed (exit {p.returncode})")
    path = os.path.join(out, LIB_NAME)
    if not os.path.exists(path):
        raise RuntimeError(f"make -C sw left no {path}")
    return path


class Lib:
    def __init__(self, path):
        d = ctypes.CDLL(path)
        for fn in ("majclk_bringup", "majclk_bringup_check"):
            getattr(d, fn).argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Opts), ctypes.POINTER(Result)]
            getattr(d, fn).restype = ctypes.c_uint32
        d.majclk_bringup_defaults.argtypes = [ctypes.POINTER(Opts), ctypes.c_uint32]
        d.majclk_bringup_defaults.restype = None
        d.majclk_bringup_name.argtypes = [ctypes.c_uint32]
        d.majclk_bringup_name.restype = ctypes.c_char_p
        for fn in ("majclk_bringup_opts_size", "majclk_bringup_result_size"):
            getattr(d, fn).argtypes = []
            getattr(d, fn).restype = ctypes.c_uint32
        sizes = (d.majclk_bringup_opts_size(), d.majclk_bringup_result_size())
        if sizes != (ctypes.sizeof(Opts), ctypes.sizeof(Result)):
            raise RuntimeError(f"the library's structures are {sizes} bytes, this bench's "
                               f"{(ctypes.sizeof(Opts), ctypes.sizeof(Result))}: sw/bringup.h changed")
        for i, name in enumerate(CODES):
            got = d.majclk_bringup_name(i).decode()
            if got != name:
                raise RuntimeError(f"code {i} is {got} in the library, {name} here: sw/bringup.h changed")
        self.d = d

    def defaults(self, n):
        o = Opts()
        self.d.majclk_bringup_defaults(ctypes.byref(o), n)
        return o

    def call(self, fn, rb, opts):
        """fn ('majclk_bringup' or 'majclk_bringup_check') on the model rb; returns the Result. An
        exception in a callback is kept (ctypes would print it and go on) and raised here."""
        errors = []

        def guard(f, dead):
            def g(*a):
                if errors:
                    return dead
                try:
                    return f(*a)
                except BaseException as e:     # noqa: BLE001  handed back below
                    errors.append(e)
                    return dead
            return g
        bus = Bus(READ16(guard(lambda _c, a: rb.read(a), 0xFFFF)),
                  WRITE16(guard(lambda _c, a, v: rb.write(a, v), None)),
                  WAIT(guard(lambda _c, k: rb.wait(k), None)), None)
        res = Result()
        getattr(self.d, fn)(ctypes.byref(bus), ctypes.byref(opts), ctypes.byref(res))
        if errors:
            raise RuntimeError(f"{fn}: the model raised inside a bus callback: {errors[0]!r}") from errors[0]
        return res


# ---- the cases ----
_fits = {}


def fit(corner):
    if corner not in _fits:
        _fits[corner] = regbus.committed_fit(corner)
    return _fits[corner]


def target(p, n, spec):
    """(fref_scale, pair) for a case's target: pair is the DR-2 band pair, else None."""
    if spec is None:
        return 1.0, None
    if spec == "beyond_top":
        f = BEYOND * max(p.f(b, p.comp_hi) for b in range(16))
        return f / (n * p.fref), None
    if spec == "beyond_bottom":
        f = min(p.f(b, p.comp_lo) for b in range(16)) / BEYOND
        return f / (n * p.fref), None
    if isinstance(spec, dict) and set(spec) == {"handover_near_mhz"}:
        aim = spec["handover_near_mhz"] * 1e6
        mids = [((p.f(b, p.vmid) + p.f(b + 1, p.vmid)) / 2, b) for b in range(15)]
        f, b = min(mids, key=lambda m: abs(m[0] - aim))
        return f / (n * p.fref), (b, b + 1)
    raise ValueError(f"unknown target {spec!r}")


def run_case(lib, c):
    """One case: (code, passed, list of what is wrong, details)."""
    corner, n = c["corner"], int(c["n"])
    p = fit(corner)
    seed = int(c.get("seed", n))
    k0 = int(c.get("k0", regmap.K0_RESET))
    scale, pair = target(p, n, c.get("target"))
    expect = c["expect"]
    if expect not in CODES:
        raise ValueError(f"{c['name']}: unknown expected code {expect}")
    opts = lib.defaults(n)
    if "k0" in c:
        opts.set_k0, opts.k0 = 1, k0
    if c.get("write_illegal_n"):
        opts.write_illegal_n = 1
    if "poll_limit" in c:
        opts.poll_limit = int(c["poll_limit"])
    stop = c.get("ref_stop") or {}
    hit = c.get("hit") or {}
    rb = regbus.RegBus(p, seed=seed, fref_scale=scale)
    wrong = []
    try:
        if c.get("fb_stop"):
            rb.fb_stop()
        if "at_cycle" in stop:
            rb.schedule_ref_stop(stop["at_cycle"], stop["cycles"])
        res = lib.call("majclk_bringup", rb, opts)
        first = (res.code, res.band, res.trim, res.dcount)
        if "then_n" in c:
            # a second bring-up at another N on the same hardware: the first must lock
            if res.code != 0:
                wrong.append(f"the first bring-up (N = {n}) returned {CODES[res.code]}")
            n = int(c["then_n"])
            opts.n = n
            res = lib.call("majclk_bringup", rb, opts)
        if "after_lock" in stop:
            if res.code != 0:
                wrong.append(f"bring-up before the stop returned {CODES[res.code]}")
            pre = lib.call("majclk_bringup_check", rb, opts)
            if pre.code != 0:
                wrong.append(f"the check in lock before the stop returned {CODES[pre.code]}")
            rb.ref_stop(stop["after_lock"])
            res = lib.call("majclk_bringup_check", rb, opts)
        elif "vint_step_v" in hit:
            if res.code != 0:
                wrong.append(f"bring-up before the hit returned {CODES[res.code]}")
            rb.vint_step(hit["vint_step_v"])
            rb.wait(hit["then_wait"])
            res = lib.call("majclk_bringup_check", rb, opts)
        starts, results, accesses, cycles = rb.starts, list(rb.results), list(rb.accesses), rb.cycle
    finally:
        rb.close()
    code = res.code
    name = CODES[code] if code < len(CODES) else f"code {code}"
    if name != expect:
        wrong.append(f"returned {name}, expected {expect}")
    if int(c.get("relocked", 0)) != res.relocked:
        wrong.append(f"relocked {res.relocked}, expected {c.get('relocked', 0)}")
    flags = res.flags
    model = None
    if expect in ("OK", "UNREACHABLE") or (expect in ("REF_LOST", "LOCK_LOST") and not c.get("then_n")
                                           and "at_cycle" not in stop):
        model = seq.run(p, n, k0, seed=seed, fref_scale=scale)
    if expect == "OK":
        if model.state != "LOCKED":
            wrong.append(f"the model's own calibration ended in {model.state}: the case's premise fails")
        if not (res.state == regmap.STATES["LOCKED"] and res.locked):
            wrong.append(f"state {regmap.STATE_NAMES.get(res.state)}, locked {res.locked}")
        if not flags & bit("cal_done"):
            wrong.append("cal_done never seen")
        if (res.band, res.trim, res.dcount) != (model.band, model.trim, model.dcount4):
            wrong.append(f"band, trim, dcount {res.band}, {res.trim}, {res.dcount} against the model's "
                         f"{model.band}, {model.trim}, {model.dcount4}")
        if pair is not None and res.band not in pair:
            wrong.append(f"band {res.band} is not of the handover pair {pair}")
    elif expect == "UNREACHABLE":
        if not model.unreachable:
            wrong.append(f"the model's own calibration ended in {model.state} without unreachable: "
                         "the case's premise fails")
        if res.state != regmap.STATES["ERROR"] or res.locked:
            wrong.append(f"state {regmap.STATE_NAMES.get(res.state)}, locked {res.locked}")
        if not flags & bit("unreachable"):
            wrong.append("unreachable never seen")
        if (res.band, res.dcount) != (model.band, model.dcount4):
            wrong.append(f"band, dcount {res.band}, {res.dcount} against the model's {model.band}, "
                         f"{model.dcount4}")
    elif expect == "ILLEGAL_N":
        if calib.legal_n(n):
            wrong.append(f"N = {n} is legal: the case's premise fails")
        if starts:
            wrong.append(f"the hardware started {starts} sequence(s)")
        if res.locked:
            wrong.append("locked claimed")
        if c.get("write_illegal_n"):
            if not (res.hw_refused and flags & bit("bad_n") and res.state == regmap.STATES["IDLE"]):
                wrong.append(f"hw_refused {res.hw_refused}, flags 0x{flags:04x}, state "
                             f"{regmap.STATE_NAMES.get(res.state)}")
        elif accesses or res.bus_writes:
            wrong.append(f"{len(accesses)} bus accesses for a refused N (expected none)")
    elif expect in ("REF_LOST", "LOCK_LOST"):
        if expect == "REF_LOST" and not flags & bit("ref_lost"):
            wrong.append("ref_lost never seen")
        if expect == "LOCK_LOST" and (flags & bit("ref_lost") or not flags & bit("lol_sticky")):
            wrong.append(f"flags 0x{flags:04x}: lol_sticky without ref_lost expected")
        if not (res.state == regmap.STATES["LOCKED"] and res.locked):
            wrong.append(f"state {regmap.STATE_NAMES.get(res.state)}, locked {res.locked} after the relock")
        if starts != 2:
            wrong.append(f"{starts} sequences started, expected 2 (one restart after the loss)")
        again = results[-1]
        if (res.band, res.trim, res.dcount) != (again.band, again.trim, again.dcount4):
            wrong.append(f"band, trim, dcount {res.band}, {res.trim}, {res.dcount} against the relock's "
                         f"{again.band}, {again.trim}, {again.dcount4}")
        if model is not None:
            if first[1:3] != (model.band, model.trim):
                wrong.append(f"the first lock's band, trim {first[1:3]} against the model's "
                             f"{model.band}, {model.trim}")
            if res.band != model.band or abs(res.trim - model.trim) > 1:
                wrong.append(f"relock band, trim {res.band}, {res.trim} against the first lock's "
                             f"{model.band}, {model.trim} (band equal, trim within 1)")
    elif expect == "FB_DEAD":
        if res.state != regmap.STATES["ERROR"] or res.locked or not flags & bit("fb_dead"):
            wrong.append(f"state {regmap.STATE_NAMES.get(res.state)}, locked {res.locked}, flags 0x{flags:04x}")
    elif expect == "TIMEOUT":
        if res.locked or res.polls != opts.poll_limit:
            wrong.append(f"locked {res.locked}, polls {res.polls} against the budget {opts.poll_limit}")
    detail = (f"{name}: state {regmap.STATE_NAMES.get(res.state)} locked {res.locked} band {res.band} "
              f"trim {res.trim} dcount {res.dcount} flags 0x{flags:04x} relocked {res.relocked} "
              f"hw_refused {res.hw_refused} polls {res.polls} writes {res.bus_writes} "
              f"starts {starts} cycles {cycles} fref_scale {scale:.5f}")
    if model is not None:
        detail += f"; model {model.state} band {model.band} trim {model.trim} dcount {model.dcount4}"
    return code, not wrong, wrong, detail


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bringup")
    os.makedirs(work, exist_ok=True)
    why = header_differs()
    if why:
        fail(why)
    try:
        lib = Lib(build(work))
        with open(CASES) as f:
            cases = json.load(f)["cases"]
        if not cases:
            fail(f"{os.path.relpath(CASES, ROOT)} holds no case")
        failures = 0
        for c in cases:
            code, ok, wrong, detail = run_case(lib, c)
            log(f"{c['name']}: {'pass' if ok else 'FAIL'}: {detail}")
            for w in wrong:
                log(f"  {c['name']}: {w}")
            print(f"case_{c['name']}_code = {code}")
            print(f"case_{c['name']}_pass = {int(ok)}")
            failures += not ok
        print(f"cases = {len(cases)}")
        print(f"failures = {failures}")
    except (RuntimeError, ValueError, KeyError, OSError) as e:
        fail(f"{type(e).__name__}: {e}")
    runtime.report()


if __name__ == "__main__":
    main()
