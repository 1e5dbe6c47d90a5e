"""Steady conversion: node extremes, tap errors, pin kickback and energy from one transient."""
import re

import numpy as np

from .caps import subckt_lines
from .wave import MeasurementError, crossings, logic_level, sample, vector_name

READ_AHEAD = 0.1e-9
CODE_AHEAD = 1e-9
# the kick cancellation on clkc moves the pins before clkc reaches vdd/2 at ss
RESIDUE_AHEAD = 1e-9
TAP_PAIRS = ((13, 19), (14, 18), (15, 17), (16, 16))
REFERENCE_DECISIONS = 10
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")
TWO_TERMINAL = "crldvi"


def subckt_header(text, cell):
    """Ports of one subcircuit; a missing or repeated definition fails."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            found.append([word for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise MeasurementError(f"subcircuit {cell} is defined {len(found)} times, once expected")
    return found[0]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """Nodes of one element line, and the cell of an instance; parameters may hold spaces."""
    words = QUOTED.sub("0", line).split()
    kind = words[0][0].lower()
    if kind == "x":
        named = [word for word in words[1:] if "=" not in word]
        if len(named) < 2:
            raise MeasurementError(f"garbled instance line: {line!r}")
        return named[:-1], named[-1]
    if kind == "m" and len(words) >= 6:
        return words[1:5], None
    if kind in TWO_TERMINAL and len(words) >= 4:
        return words[1:3], None
    raise MeasurementError(f"unexpected element line: {line!r}")


def subckt_nets(text, cell):
    """Ports in order, every net of the subcircuit, and its instances as (name, cell, nodes)."""
    ports = subckt_header(text, cell)
    nets = set(ports)
    instances = []
    for line in subckt_lines(text, cell):
        words = line.split()
        if not words or words[0][0] in "*.$":
            continue
        nodes, child = element_nodes(line)
        nets.update(nodes)
        if child is not None:
            instances.append((words[0].lower(), child, nodes))
    return ports, nets, instances


def defined_cells(text):
    cells = set()
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells.add(words[1])
    return cells


def probe_nodes(text, instances, quiet):
    """Deck names of every net of the given instances and of the cells that they hold.

    instances maps an instance name to its cell and the deck's nets on its ports. A port takes the
    net outside, an internal net its path, so a net is named once whichever block it joins.
    Nets in quiet (supplies, ground) are left out, since an ideal source holds them. Returns the
    deck name of each node with its path in the block that first reached it.
    """
    defined = defined_cells(text)
    nodes = {}

    def visit(path, cell, connections):
        ports, nets, children = subckt_nets(text, cell)
        if len(ports) != len(connections):
            raise MeasurementError(f"{path}: {len(connections)} connections for the {len(ports)} ports of {cell}")
        outside = dict(zip(ports, connections))
        for net in sorted(nets):
            node = outside.get(net, f"{path}.{net}")
            if node not in quiet:
                nodes.setdefault(node, f"{path}.{net}")
        for name, child, child_nodes in children:
            if child in defined:
                visit(f"{path}.{name}", child, [outside.get(net, f"{path}.{net}") for net in child_nodes])

    for instance, (cell, connections) in instances.items():
        visit(instance, cell, connections)
    return nodes


def read_raw(path):
    """Vectors of an ngspice binary rawfile of one real analysis, keyed as the benches name them."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasurementError(f"{path}: garbled variable line {line!r}")
            names.append(vector_name(words[1]))
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if fields.get("flags", "").split()[:1] != ["real"]:
        raise MeasurementError(f"{path}: not a real analysis")
    if count != len(names) or not names or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: non-finite values")
    record = {name: values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(record["time"]) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    return record


def vector(record, name):
    key = vector_name(name)
    if key not in record:
        raise MeasurementError(f"vector {name} is missing from the record")
    return record[key]


def extremes(record, nodes, start, vdd):
    """Highest excursion above vdd and lowest below ground over the record from start.

    Returns two tuples (volts beyond the rail, node, time); a figure is negative when every node
    stays inside that rail.
    """
    inside = record["time"] >= start
    time = record["time"][inside]
    if len(time) < 2:
        raise MeasurementError("the record ends before the extremes' window starts")
    if not nodes:
        raise MeasurementError("no node to read")
    over, under = None, None
    for node in nodes:
        values = vector(record, node)[inside]
        high, low = int(np.argmax(values)), int(np.argmin(values))
        if over is None or values[high] - vdd > over[0]:
            over = (float(values[high] - vdd), node, float(time[high]))
        if under is None or -values[low] > under[0]:
            under = (float(-values[low]), node, float(time[low]))
    return over, under


def decision_reads(record, clock, vdd, start):
    """Instants READ_AHEAD before each rising clock at vdd/2 after start."""
    edges = crossings(record["time"], vector(record, clock), vdd / 2, +1)
    return edges[edges > start] - READ_AHEAD


def evaluation_ends(record, clock, vdd, reads):
    """The falling clock at vdd/2 that ends the evaluation after each read."""
    falls = crossings(record["time"], vector(record, clock), vdd / 2, -1)
    ends = []
    for read in reads:
        later = falls[falls > read]
        if not len(later):
            raise MeasurementError(f"clkc does not fall after the decision at {read * 1e6:.4f} us")
        ends.append(later[0])
    return np.array(ends)


def tap_errors(record, reads, vdd):
    """Worst tap pair's common-mode error against vdd/2 and difference error, at the reads.

    The difference of each pair is held against its mean over the last REFERENCE_DECISIONS reads.
    Returns two tuples (error, pair, time); the common mode is in V and the difference in LSB.
    """
    reads = np.asarray(reads, dtype=float)
    if len(reads) < REFERENCE_DECISIONS:
        raise MeasurementError(f"{len(reads)} decisions, at least {REFERENCE_DECISIONS} needed")
    taps = tap_values(record, reads)
    lsb = vdd / 16
    common, difference = None, None
    for (high, low), error in common_mode_errors(record, reads, vdd).items():
        index = int(np.argmax(error))
        if common is None or error[index] > common[0]:
            common = (float(error[index]), (high, low), float(reads[index]))
        if high == low:
            continue
        pair = taps[high] - taps[low]
        error = np.abs(pair - np.mean(pair[-REFERENCE_DECISIONS:])) / lsb
        index = int(np.argmax(error))
        if difference is None or error[index] > difference[0]:
            difference = (float(error[index]), (high, low), float(reads[index]))
    return common, difference


def tap_values(record, reads):
    return {k: sample(record["time"], vector(record, f"t{k}"), reads) for k in range(13, 20)}


def common_mode_errors(record, reads, vdd):
    """|common mode less vdd/2| of every tap pair at the reads, in V, keyed by the pair."""
    taps = tap_values(record, np.asarray(reads, dtype=float))
    return {(high, low): np.abs((taps[high] + taps[low]) / 2 - vdd / 2) for high, low in TAP_PAIRS}


def codes_at(record, ends, vdd):
    """d2..d0 just before each evaluation ends."""
    time = record["time"]
    codes = np.zeros(len(ends), dtype=int)
    for bit in ("d2", "d1", "d0"):
        codes = 2 * codes + logic_level(sample(time, vector(record, bit), np.asarray(ends) - CODE_AHEAD), vdd, bit)
    return codes


def pin_error(record):
    """Differential error of the pins against the sources behind their resistors."""
    return (vector(record, "inp") - vector(record, "inn")) - (vector(record, "srcp") - vector(record, "srcn"))


def decision_instants(record, reads, ends, vdd, comparators=7):
    """Time of each evaluation's last decision: the latest comparator whose outputs part by vdd/2."""
    time = record["time"]
    parted = [np.abs(vector(record, f"op{k}") - vector(record, f"on{k}")) for k in range(1, comparators + 1)]
    instants = []
    for start, end in zip(reads, ends):
        latest = None
        for k, difference in enumerate(parted, 1):
            inside = (time > start) & (time < end)
            found = crossings(time[inside], difference[inside], vdd / 2, +1)
            if not len(found):
                raise MeasurementError(f"comparator {k} does not decide in the evaluation from {start * 1e6:.4f} us")
            latest = found[0] if latest is None else max(latest, found[0])
        instants.append(latest)
    return np.array(instants)


def kickback(record, reads, ends):
    """Largest |(inp - inn) - (srcp - srcn)| from each read to its end, in V, and its time."""
    reads, ends = np.asarray(reads, dtype=float), np.asarray(ends, dtype=float)
    if not len(reads) or len(reads) != len(ends) or np.any(ends <= reads):
        raise MeasurementError("no decision, or evaluations that do not pair up, to read the kickback over")
    time, error = record["time"], pin_error(record)
    worst = None
    for start, end in zip(reads, ends):
        inside = (time > start) & (time < end)
        times = np.concatenate(([start], time[inside], [end]))
        values = np.abs(np.concatenate((sample(time, error, start), error[inside], sample(time, error, end))))
        index = int(np.argmax(values))
        if worst is None or values[index] > worst[0]:
            worst = (float(values[index]), float(times[index]))
    return worst


def kick_at(record, instants):
    """Largest |(inp - inn) - (srcp - srcn)| at the given instants, in V, and its time."""
    values = np.abs(sample(record["time"], pin_error(record), instants))
    index = int(np.argmax(values))
    return float(values[index]), float(instants[index])


def energy_per_comparison(record, supply, vdd, bounds, comparators=7):
    """Energy drawn through a supply source over whole periods, per period and comparator.

    bounds are the starts of consecutive periods; the charge between the first and the last is
    taken from the source's branch current, which ngspice counts negative when it delivers.
    """
    bounds = np.asarray(bounds, dtype=float)
    if len(bounds) < 2:
        raise MeasurementError("fewer than two period bounds, so no whole period")
    time, current = record["time"], vector(record, supply)
    first, last = bounds[0], bounds[-1]
    if first < time[0] or last > time[-1]:
        raise MeasurementError("energy window outside the record")
    inside = (time > first) & (time < last)
    t = np.concatenate(([first], time[inside], [last]))
    i = np.concatenate((sample(time, current, first), current[inside], sample(time, current, last)))
    charge = -float(np.trapezoid(i, t))
    if charge <= 0:
        raise MeasurementError(f"the supply delivered {charge:.3g} C over the window, a positive charge expected")
    return charge * vdd / (len(bounds) - 1) / comparators


def check_period(reads, period, tolerance=1e-9):
    """Every read one clock period after the one before; a lost or extra clkc pulse fails."""
    steps = np.diff(np.asarray(reads, dtype=float))
    wrong = np.nonzero(np.abs(steps - period) > tolerance)[0]
    if len(wrong):
        index = wrong[0]
        raise MeasurementError(f"decisions {steps[index] * 1e9:.3f} ns apart at {reads[index] * 1e6:.4f} us, "
                               f"one period of {period * 1e9:.3f} ns expected")


def held_input_kick(record, vdd, period, decisions, steady_after, code):
    """Pin error at the decision instants and 1 ns before clkc rises, and the codes that are not code.

    The first `decisions` decisions from steady_after after en are read, with the input held.
    The errors are in LSB.
    """
    time = record["time"]
    enables = crossings(time, vector(record, "en"), vdd / 2, +1)
    if len(enables) != 1:
        raise MeasurementError(f"en rises {len(enables)} times, once expected")
    reads = decision_reads(record, "clkc", vdd, enables[0] + steady_after)[:decisions]
    if len(reads) < decisions:
        raise MeasurementError(f"{len(reads)} decisions from {steady_after * 1e6:.1f} us after en, {decisions} needed")
    check_period(reads, period)
    ends = evaluation_ends(record, "clkc", vdd, reads)
    kick, _ = kick_at(record, decision_instants(record, reads, ends, vdd))
    before = float(np.max(np.abs(sample(time, pin_error(record), reads - RESIDUE_AHEAD))))
    lsb = vdd / 16
    return {
        "kick_lsb": kick / lsb,
        "kick_mv": kick * 1e3,
        "kick_before_lsb": before / lsb,
        "wrong_codes": int(np.count_nonzero(codes_at(record, ends, vdd) != code)),
    }
