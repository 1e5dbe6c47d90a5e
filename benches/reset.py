#!/usr/bin/env python3
"""Sequencer outputs left unknown with d unknown and pd asserted, in Icarus."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.icarus import SimulationError, count, simulate  # noqa: E402

SOURCES = ["tb/iwf_seq_reset_tb.sv", "rtl/iwf_seq.sv"]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("reset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        output = simulate([os.path.abspath(path) for path in SOURCES], "iwf_seq_reset_tb", run_dir)
        unknown = count(output, "unknown_outputs")
    except (OSError, SimulationError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
