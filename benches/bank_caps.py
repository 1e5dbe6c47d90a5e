#!/usr/bin/env python3
"""Extracted capacitance of xa, xb, outp and outn in every comparator of the bank."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.caps import bank_matching, net_totals  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("bank_caps: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            figures = bank_matching(net_totals(handle.read()))
    except (OSError, MeasurementError) as error:
        print(f"bank_caps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
