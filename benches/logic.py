#!/usr/bin/env python3
"""Self-checking sequencer testbench around the real-number model, in Icarus."""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.icarus import SimulationError, count, simulate  # noqa: E402

SOURCES = ["tb/iwf_seq_tb.sv", "rtl/iwf_seq.sv", "rtl/iwf_adc_model.sv"]

# ideal trip points, and the architecture's latest decision and tap settling
MODEL_PARAMETERS = {
    **{f"offset{index}": 0.0 for index in range(1, 8)},
    "tcq": 13e-9,
    "twake": 200e-9,
    "noise": 0.0,
    "seed": 1,
}


def write_parameters(path):
    with open(path, "w") as handle:
        for name, value in MODEL_PARAMETERS.items():
            handle.write(f"{name} {value}\n")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    parameters = os.path.join(run_dir, "logic_params.txt")
    try:
        write_parameters(parameters)
        output = simulate([os.path.abspath(path) for path in SOURCES], "iwf_seq_tb", run_dir,
                          [f"+iwf_params={parameters}"])
        failures = count(output, "failures")
    except (OSError, SimulationError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
