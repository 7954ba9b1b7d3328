"""nerlock.bank: the committed bias bank is the generator's output, and its netlist is whole."""
import collections
import os

from nerlock import bank

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_bank_is_generated():
    with open(os.path.join(ROOT, "cells", "nerlock_bias.spice")) as f:
        committed = f.read()
    assert committed == bank.netlist(), "cells/nerlock_bias.spice is stale: run make bank"


def test_unit_counts_and_strings():
    devices = [line.split() for line in bank.netlist().splitlines()
               if line[:1] in ("x", "C")]
    names = [d[0] for d in devices]
    assert len(names) == len(set(names))

    for tag, units, _, _ in bank.GROUPS:
        drain = "iref" if tag == "ref" else tag
        cascodes = [d for d in devices if d[0].startswith("xc_") and d[1] == drain]
        assert len(cascodes) == units

    # every inner string node joins exactly two segments
    inner = collections.Counter(n for d in devices for n in d[1:4] if n.startswith("n_"))
    assert inner and set(inner.values()) == {2}
