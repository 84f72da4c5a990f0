"""The cocotb harness of majclk_ctrl for the routed gate-level netlist (tb/tb_top_gl.sv).

It is tb/harness.py unchanged (loaded from that file), with one difference: the gates have no
internal RTL signals, so `Bench.rtl` is a view that gives the same names (u_seq.state,
u_regs.sticky, u_seq.u_ld.tc, ...) read from the netlist's registers (tb_top_gl's p_* probes,
which benches/logic_gl.py wires to the flip-flops that carry those RTL names). The few names the
harness and the tests read that are not registers in the RTL are computed from those registers
by the RTL's own assignments, quoted beside each (rtl/seq.sv, rtl/band_search.sv,
rtl/lock_detect.sv). lock_detect's `win`, which synthesis removes, comes from tb_top_gl's ld_win.

Every step first asserts that tb_top_gl saw no edge clash and no late output change since the
last reset (see its header), so a test cannot pass on a reading the lag made wrong.
"""
import importlib.util
import pathlib
import sys

_HERE = pathlib.Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("harness_rtl", _HERE / "harness.py")
_rtl = importlib.util.module_from_spec(_spec)
sys.modules["harness_rtl"] = _rtl
_spec.loader.exec_module(_rtl)

# everything tb/harness.py exports, under the same names
for _k, _v in vars(_rtl).items():
    if not _k.startswith("__"):
        globals()[_k] = _v

S_GAIN, S_ACQUIRE, S_LOCKED = _rtl.ST["GAIN"], _rtl.ST["ACQUIRE"], _rtl.ST["LOCKED"]


class Value:
    """A read of the gates, in the shape harness.py reads a handle: `.value`, an int."""

    def __init__(self, fn):
        self._fn = fn

    @property
    def value(self):
        return self._fn()


class Node:
    """One level of the RTL hierarchy: attributes are Values or Nodes."""

    def __init__(self, **items):
        self._items = items

    def __getattr__(self, name):
        try:
            return self._items[name]
        except KeyError:
            raise AttributeError(f"the gate-level view has no {name}") from None


def gl_view(dut):
    def reg(name):
        h = getattr(dut, "p_" + name)
        return lambda: int(h.value)          # X or Z raises: a test fails, loudly

    state, tc, s0 = reg("u_seq_state"), reg("u_seq_tc"), reg("u_seq_s0")
    fb_cnt, c4_cnt = reg("u_cnt_fb_count"), reg("u_cnt_c4_count")
    ph, found, bitn, pick = (reg("u_seq_u_bs_ph"), reg("u_seq_u_bs_found"),
                             reg("u_seq_u_bs_bitn"), reg("u_seq_u_bs_pick_nbr"))
    ld_tc, s_prev, nlkd, lkd_s = (reg("u_seq_u_ld_tc"), reg("u_seq_u_ld_s_prev"),
                                  reg("u_seq_u_ld_nlkd"), reg("u_sync_lkd_q"))

    def step_end():
        # step_last = win_long ? 275 : 83; win_long = (state == S_GAIN);
        # step_end = (tc == step_last)
        return int(tc() == (275 if state() == S_GAIN else 83))

    def band():
        # band_search: nbr = (found == 15) ? 14 : found + 1; band by ph:
        # PH_SRCH found | (1 << bitn),
        # PH_NEAR0 found, PH_NEAR1 nbr, PH_DONE pick_nbr ? nbr : found
        f = found()
        nbr = 14 if f == 15 else f + 1
        p = ph()
        if p == 0:
            return f | (1 << bitn())
        if p == 1:
            return f
        if p == 2:
            return nbr
        return nbr if pick() else f

    u_bs = Node(band=Value(band))
    u_ld = Node(
        # ld_run = (state == S_ACQUIRE) || (state == S_LOCKED)
        run=Value(lambda: int(state() in (S_ACQUIRE, S_LOCKED))),
        tc=Value(ld_tc),
        # c = fb_cnt - s_prev (10 bits)
        c=Value(lambda: (fb_cnt() - s_prev()) & 0x3FF),
        # nlkd_nx = nlkd + lkd_s (7 bits)
        nlkd_nx=Value(lambda: (nlkd() + lkd_s()) & 0x7F),
        win=Value(lambda: int(dut.ld_win.value)),
    )
    u_gt = Node(c_lo=Value(reg("u_seq_u_gt_c_lo")), c_hi=Value(reg("u_seq_u_gt_c_hi")),
                code=Value(reg("u_seq_u_gt_code")))
    u_seq = Node(
        state=Value(state), tc=Value(tc), sp=Value(reg("u_seq_sp")), step_end=Value(step_end),
        # win_fb = fb_cnt - s0[9:0]; win_c4 = c4_cnt - s0
        win_fb=Value(lambda: (fb_cnt() - s0()) & 0x3FF),
        win_c4=Value(lambda: (c4_cnt() - s0()) & 0xFFF),
        u_bs=u_bs, u_ld=u_ld, u_gt=u_gt)
    u_regs = Node(sticky=Value(reg("u_regs_sticky")))
    return Node(u_seq=u_seq, u_regs=u_regs)


class Bench(_rtl.Bench):
    def __init__(self, dut):
        super().__init__(dut)
        self.rtl = gl_view(dut)
        self._gl0 = None

    def _gl_counts(self):
        return int(self.dut.gl_clash.value), int(self.dut.late_changes.value)

    async def reset(self, *args, **kwargs):
        self._gl0 = self._gl_counts()          # tb_top_gl's counters count from here
        return await super().reset(*args, **kwargs)

    async def step(self):
        # tb_top_gl's counters up to now (read before the step: the step ends with writes)
        if self._gl0 is not None:
            clash, late = (a - b for a, b in zip(self._gl_counts(), self._gl0))
            assert clash == 0, f"tb_top_gl: {clash} edges moved out of their period by the lag"
            assert late == 0, f"tb_top_gl: {late} ref-domain output changes after the lag"
        return await super().step()
