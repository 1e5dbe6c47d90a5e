#!/usr/bin/env python3
"""Sequencer outputs left unknown with d unknown and pd asserted, in Icarus."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.icarus import bench  # noqa: E402

SOURCES = ["tb/iwf_seq_reset_tb.sv", "rtl/iwf_seq.sv"]


if __name__ == "__main__":
    sys.exit(bench("reset", "iwf_seq_reset_tb", SOURCES, "unknown_outputs"))
