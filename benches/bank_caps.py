#!/usr/bin/env python3
"""Extracted capacitances of every comparator of the bank: xa, xb, outp, outn and the pins' coupling onto the tail."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.caps import bank_matching, net_totals, pair_totals, tail_coupling  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("bank_caps: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            text = handle.read()
        figures = bank_matching(net_totals(text))
        figures.update(tail_coupling(pair_totals(text)))
    except (OSError, MeasurementError) as error:
        print(f"bank_caps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
