"""Icarus runs of the sequencer's testbenches, and the counts that they print."""
import os
import re
import subprocess
import sys

# vvp reports some run-time faults on stdout and still exits 0
RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR|FATAL|Error)\b", re.M)


class SimulationError(Exception):
    pass


def simulate(sources, top, run_dir, plusargs=()):
    """Compile the sources with iverilog, run top in vvp, and return what it printed."""
    binary = os.path.join(run_dir, f"{top}.vvp")
    steps = (
        ("compile", ["iverilog", "-g2012", "-o", binary, "-s", top, *sources], None),
        ("run", ["vvp", "-n", binary, *plusargs], run_dir),
    )
    output = ""
    for step, command, folder in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise SimulationError(f"{step}: cannot start {command[0]}: {error.strerror}") from None
        with open(os.path.join(run_dir, f"{top}.{step}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            last = (result.stderr or result.stdout).strip().splitlines()[-1:] or ["no output"]
            raise SimulationError(f"{step} of {top} exited with {result.returncode}: {last[0]}")
        output = result.stdout
        if step == "run":
            error = RUN_ERROR.search(result.stdout + result.stderr)
            if error:
                raise SimulationError(f"run of {top} reported an error: {error.group(0)}")
    return output


def count(text, name):
    """The one non-negative integer printed as "name = N"."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times, not once")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise SimulationError(f"{name} is '{value}', not a count")
    return int(value)


def bench(name, top, sources, figure, prepare=None):
    """One Icarus testbench as a command bench: print "figure = N", or fail with exit code 1.

    prepare(run_dir) writes what the run needs and returns its plusargs.
    """
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        plusargs = prepare(run_dir) if prepare else []
        output = simulate([os.path.abspath(path) for path in sources], top, run_dir, plusargs)
        value = count(output, figure)
    except (OSError, SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value}")
    return 0
