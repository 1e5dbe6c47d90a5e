"""Net capacitances of an extracted netlist, and the matching of the bank's differential nets."""
import re

from .wave import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|farad)?$",
                    re.IGNORECASE)
SLICES = range(1, 8)


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"unparsed value {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def subckt_lines(text, cell):
    """Lines of one subcircuit, with continuations joined; the whole text if it has none."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start + 1:index]
    if start is not None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    return lines


def capacitors(text, cell):
    """Each capacitor of one subcircuit as (net, net, farads)."""
    found = []
    for line in subckt_lines(text, cell):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasurementError(f"garbled capacitor line: {line!r}")
        found.append((words[1], words[2], spice_value(words[3])))
    return found


def net_totals(text, cell="iwf_bank"):
    """Sum of the capacitors on each net, in farads; one between two nets counts on both."""
    totals = {}
    for first, second, value in capacitors(text, cell):
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def pair_totals(text, cell="iwf_bank"):
    """Sum of the capacitors between each two nets, in farads, keyed by the pair as a frozenset."""
    totals = {}
    for first, second, value in capacitors(text, cell):
        pair = frozenset((first, second))
        totals[pair] = totals.get(pair, 0.0) + value
    return totals


def relative_pct(first, second):
    return 100.0 * abs(first - second) / (0.5 * (first + second))


def slice_nets(k):
    return {"xa": f"x{k}_xa", "xb": f"x{k}_xb", "outp": f"op{k}", "outn": f"on{k}"}


def slice_tails(nets, k):
    """Nets of slice k whose schematic name begins with tail; the extraction prefixes them x{k}_."""
    prefix = f"x{k}_"
    return sorted(net for net in nets if net.startswith(prefix) and net[len(prefix):].startswith("tail"))


def bank_matching(totals, slices=SLICES):
    """Per-slice capacitances in fF and the worst xa/xb and outp/outn differences in per cent."""
    figures = {}
    worst = {"xab": 0.0, "out": 0.0}
    for k in slices:
        caps = {}
        for role, net in slice_nets(k).items():
            if net not in totals:
                raise MeasurementError(f"net {net} of comparator {k} is not in the netlist")
            caps[role] = totals[net] * 1e15
            figures[f"c{k}_{role}_ff"] = caps[role]
        figures[f"c{k}_xab_pct"] = relative_pct(caps["xa"], caps["xb"])
        figures[f"c{k}_out_pct"] = relative_pct(caps["outp"], caps["outn"])
        worst["xab"] = max(worst["xab"], figures[f"c{k}_xab_pct"])
        worst["out"] = max(worst["out"], figures[f"c{k}_out_pct"])
    figures["xab_mismatch_pct"] = worst["xab"]
    figures["out_mismatch_pct"] = worst["out"]
    return figures


def tail_coupling(pairs, slices=SLICES):
    """Per-slice coupling of inp and of inn onto the tail nets in fF, and the worst difference in per cent."""
    nets = set().union(*pairs) if pairs else set()
    figures = {}
    worst = 0.0
    for k in slices:
        tails = slice_tails(nets, k)
        if not tails:
            raise MeasurementError(f"comparator {k} has no tail net in the netlist")
        caps = {}
        for pin in ("inp", "inn"):
            caps[pin] = sum(pairs.get(frozenset((pin, tail)), 0.0) for tail in tails) * 1e15
            figures[f"c{k}_{pin}_tail_ff"] = caps[pin]
        if caps["inp"] <= 0 and caps["inn"] <= 0:
            raise MeasurementError(f"comparator {k}: no capacitor joins inp or inn to {', '.join(tails)}")
        worst = max(worst, relative_pct(caps["inp"], caps["inn"]))
    figures["tail_mismatch_pct"] = worst
    return figures
