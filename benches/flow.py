#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow: slacks, violations and leakage."""
import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from meas.flow import FlowError, figures  # noqa: E402

WORK_HOME = "build/flow"
ORDER = ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "violations", "leakage_nw")


def main():
    result = subprocess.run(["sh", "flow/run.sh"], capture_output=True, text=True)
    if result.returncode != 0:
        print(f"flow: flow/run.sh exited with {result.returncode}, see {WORK_HOME}/*.log", file=sys.stderr)
        return 1
    try:
        values = figures(WORK_HOME)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        value = values[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
