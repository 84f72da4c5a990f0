"""The cocotb harness of majclk_ctrl: the time model (model/timemodel.py) in the loop.

Each reference cycle `Bench.step()` waits for the rising `tick` of tb_top, reads the logic's analog
controls (they are flops, set on that edge, and apply to the coming period), calls
`Analog.cycle(ctl)`, and hands the fb and clk4 edge times of the coming period, and rdy and lkd,
to tb_top, which schedules the pulses. Bus accesses ride on the same cycle loop.

Everything is seeded: the time model's seed sets the ring's and the divider's initial phase.
"""
import os
import pathlib
import sys

from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parent.parent
# first, always: a PYTHONPATH that holds the root further back (signoff's copies for the faults)
# would let benches/model.py shadow the model package
sys.path.insert(0, str(ROOT))

from model import calib, regmap  # noqa: E402,F401  (calib: used by the tests through this module)
from model import params as mparams                 # noqa: E402
from model.timemodel import Analog                  # noqa: E402

FS = 1e-15
CTL = ("bias_en", "fast", "preset", "psel", "band", "trim", "en_pfd", "hold", "div_rst_n")
ST = regmap.STATES
SN = regmap.STATE_NAMES
CAL_STATES = {ST[s] for s in ("START", "SEARCH", "RETREAT", "NEAREST", "GAIN", "REACH", "TRIM",
                              "RELEASE")}
CORNERS = ("typ", "slow", "slow_cold", "fast", "fast_hot")


def nominal_params():
    """Params.nominal() (architecture numbers; no simulation behind them)."""
    if hasattr(mparams.Params, "nominal"):
        return mparams.Params.nominal()
    return mparams.nominal()


def _fit_path(corner):
    fits = pathlib.Path(os.environ.get("MAJCLK_FITS_DIR") or ROOT / "model" / "fits")
    path = fits / f"{corner}.json"
    if not path.exists():
        raise AssertionError(f"{path} is missing: the case at {corner} cannot run")
    return path


def design_k0():
    """The design K0: the value the K0 register holds at reset (model/regmap.py's K0_RESET, from the
    register table in tools/regmap.py, whose comment says how it was chosen from the five corners'
    fits). One K0 serves every corner, as on the chip (the trim takes the corner out)."""
    return int(regmap.K0_RESET)


def corner_params(corner):
    """(Params, K0) of a corner: its fit, and the design K0 (the register's reset value) written
    into the K0 register; a missing fit, or a fit without the oscillator's control-port response
    (port_tau, port_a: a fit made before the model had the port, RV-7), fails the case that needs
    it, loudly, naming the modelfit run that regenerates it."""
    path = _fit_path(corner)
    try:
        return mparams.Params.from_json(str(path)), design_k0()
    except ValueError as e:
        raise AssertionError(f"{corner}: {e}") from e


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.rtl = dut.dut
        self.an = None
        self.cycle = 0                 # ref cycles (ticks) since the last reset
        self.ref_plan = None           # function(cycle) -> the tick of that cycle is a ref edge
        self.runt = False              # the coming period holds a runt ref pulse at its middle
        self.fb_dead = False           # deliver no fb and clk4 edges
        self.fb_delay = 0.0            # s added to every fb and clk4 edge (case 3: T - 3 ns)
        self.lkd_early = False         # the PFD's fb-early rule on the shifted edges (case 3)
        self.lkd_force = None          # function(cycle) -> 0/1 or None
        self.edge_filter = None        # function(bench, fb_edges, clk4_edges) -> (fb, clk4)
        self.on_cycle = []             # callbacks(bench, rec) after each read
        self.bus = None                # (addr, wdata, we) to apply this cycle
        self.rdata = 0
        self.rec = {}
        self.tick_times = {}           # cycle -> sim time (s) of its tick, when timing is kept
        self.fb_times = []             # delivered fb edges (s), when timing is kept
        self.c4_times = []
        self.keep_times = False
        self.windows = []              # (cycle, state, sp, band, win_fb, win_c4) at step ends
        self.ld_windows = []           # (cycle, state, win, lkd count) at lock windows' ends
        self.last_vint = 0.0
        self.last_cycle = None

    # ---- reset and the model ----
    async def reset(self, params, n, seed=1, fref_scale=1.0, temp_ramp=None, k0=None):
        """Reset the logic and start a new time model. k0: the K0 that calibrate() writes (default:
        k0_for(params), the K0 that gives trim code 16 at N = 16 with these parameters)."""
        d = self.dut
        self.k0 = k0 if k0 is not None else k0_for(params)
        self.an = Analog(params, n, seed=seed, fref_scale=fref_scale, temp_ramp=temp_ramp)
        self.params = params
        self.n = n
        self.T = self.an.T
        d.gen.value = 0
        d.ref_en.value = 1
        d.we.value = 0
        d.rdy.value = 0
        d.lkd.value = 0
        d.fb_n.value = 0
        d.c4_n.value = 0
        d.por_n.value = 0
        d.ref_half_fs.value = int(round(self.T / 2 / FS))
        self.cycle = 0
        self.ref_plan, self.runt, self.fb_dead = None, False, False
        self.fb_delay, self.lkd_early, self.lkd_force, self.edge_filter = 0.0, False, None, None
        self.on_cycle = []
        self.bus = None
        self.tick_times, self.fb_times, self.c4_times = {}, [], []
        self.windows, self.ld_windows = [], []
        await RisingEdge(d.tick)
        await RisingEdge(d.tick)
        await Timer(1, unit="ns")
        d.por_n.value = 1
        await self.run(4)          # the ref domain leaves reset two edges after por_n

    # ---- one reference cycle ----
    async def step(self):
        d, r = self.dut, self.rtl
        await RisingEdge(d.tick)
        await ReadOnly()
        ctl = {k: int(getattr(d, k).value) for k in CTL}
        rs = r.u_seq
        rec = {
            "cycle": self.cycle, "state": int(rs.state.value), "locked": int(d.locked.value),
            "tc": int(rs.tc.value), "sp": int(rs.sp.value), **ctl,
        }
        self.rdata = int(d.rdata.value)
        if int(rs.step_end.value) and rec["state"] in (ST["SEARCH"], ST["NEAREST"], ST["GAIN"]):
            self.windows.append((self.cycle, rec["state"], rec["sp"], int(rs.u_bs.band.value),
                                 int(rs.win_fb.value), int(rs.win_c4.value)))
        ld = rs.u_ld
        if int(ld.run.value) and int(ld.tc.value) == 63:
            self.ld_windows.append((self.cycle, rec["state"], int(ld.c.value),
                                    int(ld.nlkd_nx.value)))
        if self.keep_times:
            self.tick_times[self.cycle] = self.now()
        self.rec = rec
        for cb in self.on_cycle:
            cb(self, rec)
        # the model's period
        edge = True if self.ref_plan is None else bool(self.ref_plan(self.cycle))
        if self.runt and edge:
            # a runt ref pulse at the period's middle: two half periods, the same controls
            c1 = self.an.cycle(ctl, ref_edge=True, period=self.T / 2)
            c2 = self.an.cycle(ctl, ref_edge=True, period=self.T / 2)
            fb = c1.fb_edges + [self.T / 2 + t for t in c2.fb_edges]
            c4 = c1.clk4_edges + [self.T / 2 + t for t in c2.clk4_edges]
            c = c2
            c.lkd = max(c1.lkd, c2.lkd)
        else:
            c = self.an.cycle(ctl, ref_edge=edge)
            fb, c4 = list(c.fb_edges), list(c.clk4_edges)
        self.last_cycle = c
        self.last_vint = c.vint
        lkd = int(c.lkd)
        if self.fb_dead:
            fb, c4 = [], []
        if self.edge_filter is not None:
            fb, c4 = self.edge_filter(self, fb, c4)
        if self.fb_delay:
            fb = [t + self.fb_delay for t in fb]
            c4 = [t + self.fb_delay for t in c4]
            if self.lkd_early and fb:
                lkd = 1   # dn set 3 ns before the ref edge: the PFD's fb-early lkd (docs/blocks.md)
        if self.lkd_force is not None:
            f = self.lkd_force(self.cycle)
            if f is not None:
                lkd = f
        await Timer(1, unit="fs")
        self._edges(fb, c4)
        d.ref_en.value = 1 if self.ref_plan is None else int(bool(self.ref_plan(self.cycle + 1)))
        d.rdy.value = int(c.rdy)
        d.lkd.value = lkd
        if self.runt and edge:
            d.runt_at_fs.value = int(round(self.T / 2 / FS))
            d.runt_w_fs.value = 1_000_000
            d.runt_go.value = 1 - int(d.runt_go.value)
            self.runt = False
        if self.bus is not None:
            a, w, we = self.bus
            d.addr.value, d.wdata.value, d.we.value = a, w, we
            self.bus = None
        else:
            d.we.value = 0
        self.cycle += 1
        return rec

    def _edges(self, fb, c4):
        d = self.dut
        # Python writes 1 fs after the tick and tb_top schedules each edge 1 fs before its time, so
        # an edge within 2 fs of the tick (the time model puts an fb edge that meets the ref edge at
        # exactly 0) goes out at 2 fs; dropping it instead lost every fb edge of a loop locked at
        # zero phase (DR-2 at slow_cold, band 0: a dead-divider ERROR; docs/failures.md)
        fb = [max(t, 2 * FS) for t in fb][:8]
        c4 = [max(t, 2 * FS) for t in c4][:16]
        if self.keep_times:
            now = self.now()
            self.fb_times += [now + t for t in fb]
            self.c4_times += [now + t for t in c4]
        v = 0
        for i, t in enumerate(fb):
            v |= int(round(t / FS)) << (32 * i)
        d.fb_tv.value = v
        d.fb_n.value = len(fb)
        v = 0
        for i, t in enumerate(c4):
            v |= int(round(t / FS)) << (32 * i)
        d.c4_tv.value = v
        d.c4_n.value = len(c4)
        d.kick.value = 1 - int(d.kick.value)

    def now(self):
        from cocotb.utils import get_sim_time
        return get_sim_time(unit="fs") * FS

    # ---- bus ----
    async def write(self, addr, data):
        self.bus = (addr, data, 1)
        await self.step()          # we high in this cycle, captured at the next edge
        await self.step()

    async def read(self, addr):
        self.bus = (addr, 0, 0)
        await self.step()          # addr set in this cycle
        await self.step()          # rdata of it, read after the next edge
        return self.rdata

    async def enable(self, n, k0=None, extra=None):
        if k0 is not None:
            await self.write(regmap.ADDR["K0"], k0)
        for a, v in (extra or []):
            await self.write(a, v)
        await self.write(regmap.ADDR["CTRL"], regmap.pack("CTRL", en=1, n=n))

    # ---- running ----
    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, pred, limit):
        """Step until pred(rec) holds; returns the cycle count taken, or None after limit."""
        for i in range(limit):
            rec = await self.step()
            if pred(rec):
                return i + 1
        return None

    async def calibrate(self, n, k0=None, limit=4000, extra=None):
        """Enable and run until LOCKED or ERROR; returns a dict of what happened."""
        trace = []
        self.on_cycle.append(lambda b, rec: trace.append(rec))
        c0 = self.cycle
        await self.enable(n, k0=self.k0 if k0 is None else k0, extra=extra)
        t_en = self.cycle - 1
        got = await self.run_until(lambda rec: rec["locked"] == 1 or rec["state"] == ST["ERROR"],
                                   limit)
        self.on_cycle.pop()
        res = {"trace": trace, "t_en": t_en, "c0": c0, "ok": False, "end": None}
        if got is not None:
            res["end"] = self.cycle
            res["ok"] = self.rec["locked"] == 1
            res["lock_us"] = (self.cycle - t_en) * self.T * 1e6
        res["state"] = self.rec["state"]
        res["vint"] = self.last_vint
        return res


def state_runs(trace):
    """[(state name, cycles)] of a trace, in order."""
    out = []
    for rec in trace:
        s = SN[rec["state"]]
        if out and out[-1][0] == s:
            out[-1][1] += 1
        else:
            out.append([s, 1])
    return [tuple(x) for x in out]


def ideal_delta4(params, band, n, fref_scale=1.0):
    """Dcount4 unquantised: 256*P/(N*fref) * (f(vhi) - f(vlo)) of the band."""
    P = n >> 2
    fref = params.fref * fref_scale
    return 256 * P / (n * fref) * (params.f_osc(band, params.vhi) - params.f_osc(band, params.vlo))


def k0_for(params, n=16):
    """K0 = 16*D/(4P) (trim code 16 at the ideal D4 of the band nearest n*fref): the K0 a set of
    parameters calls for when no fit gives one (nominal parameters). The register's reset value
    is tools/regmap.py's K0_RESET (design_k0)."""
    band = nearest_band_true(params, n * params.fref)
    return int(round(16 * ideal_delta4(params, band, n) / (4 * (n >> 2))))


def nearest_band_true(params, f_target):
    """The band whose frequency at vmid is nearest f_target (for choosing test targets)."""
    return min(range(16), key=lambda b: abs(params.f_osc(b, params.vmid) - f_target))
