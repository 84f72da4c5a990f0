"""The bring-up code's quick checks (a few seconds): the C header is the generator's, the library
builds with g++ and loads, one case of the bring-up bench runs and passes, and the register model
behind the bus (model/regbus.py) keeps rtl/regs.sv's semantics on a few accesses."""
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params, regbus, regmap  # noqa: E402


def _bench():
    spec = importlib.util.spec_from_file_location("bringup_bench", ROOT / "benches" / "bringup.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def bench():
    return _bench()


@pytest.fixture(scope="module")
def lib(bench, tmp_path_factory):
    return bench.Lib(bench.build(str(tmp_path_factory.mktemp("bringup"))))


def _case(name):
    cases = json.loads((ROOT / "tests" / "cases" / "bringup_cases.json").read_text())["cases"]
    return next(c for c in cases if c["name"] == name)


def test_header_is_the_generators(bench):
    assert bench.header_differs() is None


def test_one_case_locks(bench, lib):
    code, ok, wrong, detail = bench.run_case(lib, _case("typ_n16"))
    assert ok and code == 0, (wrong, detail)


def test_illegal_n_touches_nothing(bench, lib):
    code, ok, wrong, detail = bench.run_case(lib, _case("illegal_n11"))
    assert ok and code == 1, (wrong, detail)


def test_regbus_semantics():
    p = params.Params.from_json(str(ROOT / "model" / "fits" / "typ.json"))
    a = regmap.ADDR
    b = regbus.RegBus(p, seed=3)
    try:
        assert b.read(a["CTRL"]) == regmap.RESET["CTRL"] and b.read(a["K0"]) == regmap.K0_RESET
        assert b.cycle == 2 * regbus.READ_CYCLES
        # an illegal N: bad_n (sticky), IDLE; write 1 clears it once en is 0
        b.write(a["CTRL"], regmap.pack("CTRL", en=1, n=20))
        s = b.read(a["STATUS"])
        assert regmap.field("STATUS", "bad_n", s) and regmap.field("STATUS", "state", s) == 0
        b.write(a["CTRL"], regmap.pack("CTRL", en=0, n=16))
        b.write(a["STATUS"], regmap.pack("STATUS", bad_n=1))
        assert b.read(a["STATUS"]) == 0
        # en with a legal N starts; restart reads 0; en = 0 returns to IDLE at once
        b.write(a["CTRL"], regmap.pack("CTRL", en=1, n=16))
        b.wait(320)                  # START: rdy (about 100 cycles), 32, SETTLE 100
        assert regmap.field("STATUS", "state", b.read(a["STATUS"])) == regmap.STATES["SEARCH"]
        b.write(a["CTRL"], regmap.pack("CTRL", en=1, n=16, restart=1))
        assert b.read(a["CTRL"]) == regmap.pack("CTRL", en=1, n=16) and b.starts == 2
        b.write(a["CTRL"], regmap.pack("CTRL", en=0, n=16))
        b.wait(1)
        assert regmap.field("STATUS", "state", b.read(a["STATUS"])) == 0
        assert b.read(a["BAND"]) == 8 and b.read(a["TRIM"]) == 16
    finally:
        b.close()
