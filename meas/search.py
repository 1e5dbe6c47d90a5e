"""Successive-approximation search of a comparator's trip point, run inside one ngspice process.

ngspice's control loop moves the differential input and prints one line a step:
    sar COMPARATOR STEP X VOP VON TEND
Python checks every line again: the decision, the step arithmetic and the end time.
"""
import os
import resource
import subprocess
import sys

import numpy as np

from .wave import MeasurementError, crossings, read_wrdata

KIT_CELLS = "build/seq/iwf_seq.spice"
BANK = "spice/iwf_bank.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
STOP_TOLERANCE = 1e-12

# an early stop lies above the decision level, because ngspice can stop exactly on its threshold,
# where the six printed digits no longer tell a decision
STOP_LEVEL = 0.95


def bench_setting(upper_levels):
    """The corner's supply, the run folder, and the files that a search deck includes.

    upper_levels are the hand-written levels above the listed cells. The bank's own file is left
    out where the sign-off netlist already carries a drawn iwf_bank.
    """
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"sign-off setting missing or garbled: {error}") from None
    levels = [KIT_CELLS] + list(upper_levels)
    if defines_subckt(netlist, "iwf_bank"):
        levels = [path for path in levels if path != BANK]
    return vdd, run_dir, [header, netlist] + levels


def defines_subckt(path, name):
    try:
        with open(path) as handle:
            return any(line.split()[:2] == [".subckt", name] for line in handle if line.startswith(".subckt"))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None


def decision(vop, von, vdd):
    """+1 when outp won, -1 when outn won; outputs not at opposite rails are no decision."""
    high, low = 0.9 * vdd, 0.1 * vdd
    if vop > high and von < low:
        return 1
    if von > high and vop < low:
        return -1
    raise MeasurementError(f"no decision: outp {vop:.3f} V, outn {von:.3f} V (vdd {vdd} V)")


def parse_sar(text, comparators, steps, tag="sar"):
    """Step lines of every comparator, in order; a missing, repeated or garbled line fails."""
    found = {comparator: {} for comparator in comparators}
    for line in text.splitlines():
        line = line.strip()
        if line.split()[:1] != [tag]:
            continue
        fields = line.split()
        try:
            if len(fields) != 7:
                raise ValueError
            comparator, step = int(fields[1]), int(fields[2])
            values = [float(item) for item in fields[3:]]
        except ValueError:
            raise MeasurementError(f"garbled search line: {line!r}") from None
        if comparator not in found or not 0 <= step < steps:
            raise MeasurementError(f"unexpected search line: {line!r}")
        if step in found[comparator]:
            raise MeasurementError(f"repeated search line: {line!r}")
        found[comparator][step] = values
    result = {}
    for comparator, rows in found.items():
        missing = [step for step in range(steps) if step not in rows]
        if missing:
            raise MeasurementError(f"comparator {comparator}: search steps {missing} are missing")
        result[comparator] = [rows[step] for step in range(steps)]
    return result


def trip_offset(rows, first_step, vdd, stop, start=0.0, early=False):
    """Trip point less the ideal threshold, from checked step lines (x, vop, von, tend).

    A step ends at stop, or with early set at its decision, which must then come no later than
    stop. A search may start from an earlier search's result.
    """
    x, step = start, first_step
    for index, (shown, vop, von, tend) in enumerate(rows):
        ended = tend <= stop + STOP_TOLERANCE if early else abs(tend - stop) <= STOP_TOLERANCE
        if not ended or tend <= 0:
            raise MeasurementError(f"step {index}: the run ended at {tend:.4g} s, not {stop:.4g} s")
        if abs(shown - x) > 1e-9:
            raise MeasurementError(f"step {index}: input {shown:.6g} V, the search expected {x:.6g} V")
        x -= step * decision(vop, von, vdd)
        step /= 2
    if abs(x - start) >= 2 * first_step - 2 * step - 1e-12:
        raise MeasurementError(f"the trip point lies outside the search range of {2 * first_step:.4g} V")
    return x


def sar_loop(comparator, threshold, vcm, first_step, steps, stop, stimulus, print_step=100e-12, prefix="xdut.",
             tag="sar", start="0", early=None):
    """Control-language lines of one search. stimulus(x) gives the lines that set the input.

    With early = (vdd, after, saved) every step ends as soon as an output of the comparator passes
    STOP_LEVEL of vdd later than after, and no later than stop. ngspice's breakpoints persist from run to
    run until deleted, and its delete all drops the save list as well, so the saved vectors are
    named again once the search is over.

    ngspice takes the print step as its largest time step, so it is kept well above the 10 ps
    that edges need; the step control still resolves every edge and the regeneration.
    """
    lines = [
        "setplot const",
        f"let x = {start}",
        f"let step = {first_step!r}",
        "let n = 0",
        *stop_lines(comparator, prefix, early),
        f"repeat {steps}",
        f"  let vp = {vcm!r} + ({threshold!r} + x) / 2",
        f"  let vn = {vcm!r} - ({threshold!r} + x) / 2",
        *[f"  {line}" for line in stimulus(comparator)],
        f"  tran {print_step!r} {stop!r}",
        *read_outputs(comparator, prefix),
        f"  echo \"{tag} {comparator} $&n $&x $&vop $&von $&tend\"",
        "  set won = 0",
        "  if vop gt von",
        "    set won = 1",
        "  end",
        "  setplot const",
        "  if $won",
        "    let x = x - step",
        "  else",
        "    let x = x + step",
        "  end",
        "  let step = step / 2",
        "  let n = n + 1",
        "  destroy all",
        "end",
    ]
    if early is not None:
        lines += ["delete all", "save " + " ".join(early[2])]
    return lines


def read_outputs(comparator, prefix):
    return [
        "  let last = length(time) - 1",
        f"  let vop = v({prefix}op{comparator})[last]",
        f"  let von = v({prefix}on{comparator})[last]",
        "  let tend = time[last]",
    ]


def stop_lines(comparator, prefix, early):
    if early is None:
        return []
    vdd, after, _ = early
    when = f"when time > {after!r} " if after > 0 else ""
    return [f"stop {when}when v({prefix}{side}{comparator}) > {STOP_LEVEL * vdd!r}" for side in ("op", "on")]

# each circuit: its lines, and the instance path of its clock driver
ADC = ([
    "xdut vdda 0 inp inn clk pd d2 d1 d0 iwf_adc",
    "xload2 d2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1",
    "xload1 d1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1",
    "xload0 d0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1",
], "xdut.xclkdrv")
FRONT = ([f".include {os.path.abspath('benches/include/front.inc')}", "vvddl vddl 0 {vdd}"], "xclkdrv")


def search_deck(title, includes, vdd, clock, control, circuit=ADC):
    """A deck around iwf_adc, or around its front end: kit buffers on clk and pd, 1 kOhm sources.

    Every step starts from an operating point with pd low, where the clock driver's enable latch
    can settle at its metastable point and cut the first clkc pulse short. The nodeset starts it
    where a release of pd leaves it.
    """
    circuit_lines, driver = circuit
    lines = [title]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        "vvbuf vbuf 0 {vdd}",
        clock,
        "vpd pd_src 0 0",
        "xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1",
        "xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1",
        f"vsrcp srcp 0 dc {vdd / 2!r}",
        f"vsrcn srcn 0 dc {vdd / 2!r}",
        "rsrcp srcp inp 1k",
        "rsrcn srcn inn 1k",
        *circuit_lines,
        f".nodeset v({driver}.g)={vdd!r} v({driver}.gb)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, run_dir, name):
    """Run one deck in batch mode; a non-zero exit or an error line fails."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}; see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise MeasurementError(f"ngspice: {line.strip()}; see {name}.log")
    return log


def clock_to_output(path, vdd, edge_after, sign, latch):
    """tcq: clkc at 50% rising after edge_after, to the latch output at 50% towards the right value.

    sign +1 expects the latch output to rise, -1 to fall. A latch already on the right side at the
    edge, or one that moves the wrong way, fails.
    """
    record = read_wrdata(path, ["xdut.clkc", latch])
    time, clock, output = record["time"], record["xdut.clkc"], record[latch]
    edges = crossings(time, clock, vdd / 2, +1)
    edges = edges[edges > edge_after]
    if not len(edges):
        raise MeasurementError(f"{path}: no rising clkc edge after {edge_after:.3g} s")
    edge = edges[0]
    before = np.interp(edge, time, output)
    if (sign > 0 and before > vdd / 2) or (sign < 0 and before < vdd / 2):
        raise MeasurementError(f"{path}: the latch already stood on the expected side at the edge")
    wrong = crossings(time, output, vdd / 2, -sign)
    if np.any(wrong > edge):
        raise MeasurementError(f"{path}: the latch moved the wrong way")
    right = crossings(time, output, vdd / 2, sign)
    right = right[right > edge]
    if not len(right):
        raise MeasurementError(f"{path}: no decision after the edge")
    return right[0] - edge


def report(bench, figures):
    """The CPU time of the bench's simulations on stderr, then its figures as NAME = VALUE lines."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{bench}: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
