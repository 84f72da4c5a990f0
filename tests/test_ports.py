"""Each cell's subcircuit ports are the ones docs/blocks.md gives, in its order."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def contract():
    """cell -> port list, from the table in docs/blocks.md."""
    table = {}
    text = (ROOT / "docs" / "blocks.md").read_text()
    # the port table is the first table of the page, before "## Levels"
    for line in text.split("## Levels")[0].splitlines():
        m = re.match(r"^\| (\w+) \| ([^|]+) \| ([^|]+) \|$", line)
        if not m or m.group(1) in ("cell",):
            continue
        ports = []
        for tok in m.group(2).split():
            r = re.match(r"^([a-z]+)(\d+)\.\.([a-z]+)(\d+)$", tok)
            if r:
                hi, lo = int(r.group(2)), int(r.group(4))
                ports += [f"{r.group(1)}{k}" for k in range(hi, lo - 1, -1)]
            else:
                ports.append(tok)
        table[m.group(1)] = ports + ["vdd", "vss"]
    return table


def subckt_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    # join continuation lines, then read the .subckt line of this cell
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise AssertionError(f"cells/{cell}.spice has no .subckt {cell}")


CONTRACT = contract()


def test_contract_names_every_cell():
    assert sorted(CONTRACT) == sorted(["bias", "pfd", "cp_int", "cp_prop", "ring_ctrl",
                                       "ring_core", "d2s", "presc45", "divctl"])


@pytest.mark.parametrize("cell", sorted(CONTRACT))
def test_ports(cell):
    assert subckt_ports(cell) == CONTRACT[cell]
