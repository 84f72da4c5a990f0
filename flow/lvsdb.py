#!/usr/bin/env python3
"""Read a KLayout LVS database (argument 1) and print its cross-reference's verdict:

    lvs_unmatched = <nets, devices, pins and subcircuits whose pairing is not a match>
    lvs_match = <1 when every circuit pair matches, else 0>

with a `# ...` line for each unmatched item (at most 50). Needs KLayout's Python module
($PYTHON_EXE). Used by benches/flow.py; exits non-zero when the database can't be read or holds
no cross-reference.
"""
import sys

import klayout.db as kdb


def main(path):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    if xref is None:
        sys.exit(f"{path}: no cross-reference")
    X = kdb.NetlistCrossReference
    good = {X.Match, X.MatchWithWarning}
    unmatched, circuits, all_match, shown = 0, 0, True, 0

    def name(o):
        return "-" if o is None else (o.expanded_name() if hasattr(o, "expanded_name") else o.name)

    for cp in xref.each_circuit_pair():
        circuits += 1
        if cp.status() not in good:
            all_match = False
        cname = name(cp.first()) if cp.first() else name(cp.second())
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() not in good:
                    unmatched += 1
                    if shown < 50:
                        shown += 1
                        print(f"# {cname}: {kind} {name(p.first())} / {name(p.second())}")
    if circuits == 0:
        sys.exit(f"{path}: the cross-reference holds no circuit")
    if unmatched == 0 and not all_match:
        print("# a circuit pair does not match, with no unmatched item listed")
    print(f"lvs_unmatched = {unmatched}")
    print(f"lvs_match = {int(all_match)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lvsdb.py FILE.lvsdb")
    main(sys.argv[1])
