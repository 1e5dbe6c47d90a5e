#!/usr/bin/env python3
"""Self-checking sequencer testbench around the real-number model, in Icarus."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.icarus import bench  # noqa: E402

SOURCES = ["tb/iwf_seq_tb.sv", "rtl/iwf_seq.sv", "rtl/iwf_adc_model.sv"]

# ideal trip points, and the architecture's latest decision and tap settling
MODEL_PARAMETERS = {
    **{f"offset{index}": 0.0 for index in range(1, 8)},
    "tcq": 13e-9,
    "twake": 200e-9,
    "noise": 0.0,
    "seed": 1,
}


def write_parameters(run_dir):
    path = os.path.join(run_dir, "logic_params.txt")
    with open(path, "w") as handle:
        for name, value in MODEL_PARAMETERS.items():
            handle.write(f"{name} {value}\n")
    return [f"+iwf_params={path}"]


if __name__ == "__main__":
    sys.exit(bench("logic", "iwf_seq_tb", SOURCES, "failures", write_parameters))
