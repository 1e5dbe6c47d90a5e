"""Parameters of the real-number model from block simulations, and the codes that the model gives."""
import math
import re

import numpy as np

from . import adc
from .wave import MeasurementError, crossings, sample

PARAMETERS = [f"offset{k}" for k in range(1, 8)] + ["tcq", "twake", "noise", "seed"]
TAP_PAIRS = ((13, 19), (14, 18), (15, 17))
DIFFERENCE_TOLERANCE_LSB = 1 / 16
COMMON_MODE_TOLERANCE = 0.010
READ_AHEAD = 0.1e-9
CODE_LINE = re.compile(r"^(\d+)\s+([01xXzZ]{3})$")


def write_params(path, params):
    """The model's parameter file: one "name value" pair a line, in SI units, every name exactly once."""
    unknown = sorted(set(params) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in params]
    if unknown or missing:
        raise MeasurementError(f"model parameters: unknown {unknown}, missing {missing}")
    lines = []
    for name in PARAMETERS:
        value = params[name]
        if name == "seed":
            if int(value) != value:
                raise MeasurementError(f"model parameters: seed {value!r} is not an integer")
            lines.append(f"seed {int(value)}")
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"model parameters: {name} is {value!r}")
            lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def tap_errors(record, vdd, decisions, prefix="xdut."):
    """Worst tap error at each decision, as a share of its tolerance.

    Each pair's difference is held against its value at the last decision, to LSB/16, and each
    pair's common mode, with t16 alone, against vdda/2, to 10 mV. The taps are read just ahead of
    each decision, because the decision itself kicks them.
    """
    time = record["time"]
    at = np.asarray(decisions, dtype=float) - READ_AHEAD
    if len(at) < 2:
        raise MeasurementError("fewer than two decisions after the release")
    taps = {k: sample(time, record[f"{prefix}t{k}"], at) for k in range(13, 20)}
    errors = []
    for high, low in TAP_PAIRS:
        difference = taps[high] - taps[low]
        errors.append(np.abs(difference - difference[-1]) / (DIFFERENCE_TOLERANCE_LSB * adc.lsb(vdd)))
        errors.append(np.abs((taps[high] + taps[low]) / 2 - vdd / 2) / COMMON_MODE_TOLERANCE)
    errors.append(np.abs(taps[16] - vdd / 2) / COMMON_MODE_TOLERANCE)
    return np.max(errors, axis=0)


def wake_time(release, decisions, errors):
    """Release to the instant at which the worst tap error falls to its tolerance.

    The first decision within tolerance ends the wake-up. The instant is interpolated on a log
    scale from the decision before it, as the ladder settles exponentially. A first decision
    already within tolerance gives its own time, since no decision comes earlier.
    """
    decisions = np.asarray(decisions, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(decisions) != len(errors) or not len(decisions):
        raise MeasurementError("decisions and tap errors do not pair up")
    if np.any(decisions <= release):
        raise MeasurementError("a decision before the release")
    settled = np.nonzero(errors <= 1)[0]
    if not len(settled):
        raise MeasurementError(f"the taps do not settle: worst error {errors.min():.3g} of tolerance at best")
    index = settled[0]
    if index == 0:
        return float(decisions[0] - release)
    before, after = errors[index - 1], max(errors[index], 1e-9)
    share = math.log(before) / (math.log(before) - math.log(after))
    return float(decisions[index - 1] + share * (decisions[index] - decisions[index - 1]) - release)


def clock_to_code(record, vdd, edges, falls, bits=("d2", "d1", "d0")):
    """Worst delay from a rising clk edge to the last crossing of any code bit before the falling edge.

    Every bit must change between the edge and the falling edge, so the input must move the
    code to its complement at each edge (codes 3 and 4 in turn).
    """
    time = record["time"]
    worst = 0.0
    if not len(edges):
        raise MeasurementError("no clock edge to time")
    for edge, fall in zip(edges, falls):
        if fall <= edge:
            raise MeasurementError(f"falling edge at {fall:.4g} s not after the rising edge at {edge:.4g} s")
        for bit in bits:
            before, after = sample(time, record[bit], [edge, fall])
            if (before > vdd / 2) == (after > vdd / 2):
                raise MeasurementError(f"{bit} did not change after the clk edge at {edge * 1e9:.2f} ns")
            both = np.concatenate([crossings(time, record[bit], vdd / 2, +1),
                                   crossings(time, record[bit], vdd / 2, -1)])
            inside = both[(both > edge) & (both < fall)]
            worst = max(worst, float(inside.max() - edge))
    return worst


def read_codes(path):
    """The model bench's codes, one "index bits" line a conversion; unknown bits give None."""
    codes = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for line in lines:
        match = CODE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: garbled line {line!r}")
        index, bits = int(match.group(1)), match.group(2)
        if index in codes:
            raise MeasurementError(f"{path}: conversion {index} given twice")
        codes[index] = int(bits, 2) if set(bits) <= {"0", "1"} else None
    if sorted(codes) != list(range(len(codes))):
        raise MeasurementError(f"{path}: conversions missing")
    return codes


def record(codes, edges, start, count):
    """The count conversions whose edges come after start, all of them known."""
    chosen = [index for index, edge in enumerate(edges) if edge > start][:count]
    if len(chosen) < count:
        raise MeasurementError(f"{len(chosen)} conversions after {start:.4g} s, {count} expected")
    missing = [index for index in chosen if index not in codes]
    if missing:
        raise MeasurementError(f"no code for conversions {missing[:5]}")
    unknown = [index for index in chosen if codes[index] is None]
    if unknown:
        raise MeasurementError(f"unknown code at conversions {unknown[:5]}")
    return np.array([codes[index] for index in chosen], dtype=int)
