"""Converter figures: ideal codes, registered codes, SNDR, DNL, INL and power."""
import numpy as np
from scipy import fft

from .wave import MeasurementError, crossings, logic_level, sample, window_average

LEVELS = 8


def lsb(vdda):
    return vdda / 16


def ideal_code(vdiff, vdda):
    """Code of an ideal converter: thresholds at (k - 4) LSB for k = 1 to 7."""
    code = np.floor(np.asarray(vdiff, dtype=float) / lsb(vdda)) + 4
    return np.clip(code, 0, LEVELS - 1).astype(int)


def code_centre(code, vdda):
    return (np.asarray(code, dtype=float) - 3.5) * lsb(vdda)


def clock_edges(record, vdd, clock="clk"):
    """Rising and falling edges of the clock at half the supply."""
    time, clk = record["time"], record[clock]
    rising = crossings(time, clk, vdd / 2, +1)
    falling = crossings(time, clk, vdd / 2, -1)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasurementError("fewer than two clock edges in the record")
    return rising, falling


def clocked_codes(record, vdd, bits, read_time):
    """Codes read once per falling clock edge, at read_time(index, falling).

    Returns the falling-edge times, the decision (rising-edge) times and the codes. Only
    falling edges with an earlier rising edge and a later falling edge are used.
    """
    time = record["time"]
    rising, falling = clock_edges(record, vdd)
    falls, decisions, codes = [], [], []
    for index in range(len(falling) - 1):
        earlier = rising[rising < falling[index]]
        if not len(earlier):
            continue
        read_at = read_time(index, falling)
        value = 0
        for bit in bits:
            level = logic_level(sample(time, record[bit], read_at), vdd, bit)[0]
            value = 2 * value + int(level)
        falls.append(falling[index])
        decisions.append(earlier[-1])
        codes.append(value)
    return np.array(falls), np.array(decisions), np.array(codes, dtype=int)


def registered_codes(record, vdd, bits=("code2", "code1", "code0")):
    """Codes held by the sequencer after each falling clock edge, read halfway to the next one."""
    return clocked_codes(record, vdd, bits, lambda index, falling: 0.5 * (falling[index] + falling[index + 1]))


def decided_codes(record, vdd, bits=("d2", "d1", "d0"), ahead=1e-9):
    """The macro's own outputs just before each falling clock edge, where the sequencer takes them."""
    return clocked_codes(record, vdd, bits, lambda index, falling: falling[index] - ahead)


def expected_codes(record, vdd, decisions, positive="srcp", negative="srcn"):
    """Ideal codes of the source voltages at the decision instants."""
    time = record["time"]
    vdiff = sample(time, record[positive], decisions) - sample(time, record[negative], decisions)
    return ideal_code(vdiff, vdd)


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or count % 2:
        raise MeasurementError(f"a coherent record needs an even length of at least 8, got {count}")
    if not 0 < signal_bin < count // 2:
        raise MeasurementError(f"signal bin {signal_bin} outside 1 to {count // 2 - 1}")
    spectrum = np.abs(fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no signal in the signal bin")
    if rest <= 0:
        raise MeasurementError("no noise or distortion at all: the record is not a conversion")
    return float(10 * np.log10(signal / rest))


def code_histogram(codes):
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise MeasurementError("no codes")
    if codes.min() < 0 or codes.max() >= LEVELS:
        raise MeasurementError("code outside 0 to 7")
    return np.bincount(codes, minlength=LEVELS)


def ramp_linearity(codes):
    """Largest |DNL| of codes 1 to 6 and the number of missing codes, from a full-scale ramp.

    The LSB is the mean width of codes 1 to 6, so gain error stays out of DNL.
    """
    counts = code_histogram(codes)
    missing = int(np.count_nonzero(counts == 0))
    inner = counts[1:LEVELS - 1].astype(float)
    if inner.sum() == 0:
        raise MeasurementError("no inner code on the ramp")
    dnl = inner / inner.mean() - 1
    return float(np.max(np.abs(dnl))), missing, dnl


def ramp_inl(codes):
    """Largest |INL| of codes 1 to 6 and the INL of each, from a full-scale ramp, in LSB.

    Each code's centre is held against the line through the first and last transitions, so
    offset and gain error stay out of INL. The LSB is the mean width of codes 1 to 6, as for DNL,
    and a missing code's centre is its one transition.
    """
    counts = code_histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the ramp does not reach codes 0 and 7")
    width = counts[1:LEVELS - 1].mean()
    if width == 0:
        raise MeasurementError("no inner code on the ramp")
    transitions = np.cumsum(counts)[:LEVELS - 1].astype(float)
    centres = (transitions[:-1] + transitions[1:]) / 2
    ideal = transitions[0] + (np.arange(1, LEVELS - 1) - 0.5) * width
    inl = (centres - ideal) / width
    return float(np.max(np.abs(inl))), inl


def trip_points(levels, codes):
    """Trip point of every comparator less its ideal threshold (k - 4), from a rising ramp.

    levels are the differential inputs at the decisions and the results are in their unit, LSB.
    A comparator trips midway between its last level below and its first level at or above. One
    that never changes on the ramp, or that changes more than once or downward, fails.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if levels.size < 2 or levels.shape != codes.shape:
        raise MeasurementError(f"{levels.size} levels for {codes.size} codes, at least two of each needed")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the input does not rise at every decision")
    errors = []
    for k in range(1, LEVELS):
        above = codes >= k
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if not len(changes):
            side = "above" if above[0] else "below"
            raise MeasurementError(f"comparator {k} stays {side} its trip point over the whole ramp")
        if len(changes) > 1 or above[0]:
            spots = ", ".join(f"{levels[index + 1]:+.4f}" for index in changes)
            raise MeasurementError(f"comparator {k} is not monotone: it changes at {spots} LSB")
        index = changes[0]
        errors.append((levels[index] + levels[index + 1]) / 2 - (k - 4))
    return np.array(errors)


def gain_error_pct(trips):
    """Span of the trip points of comparators 1 and 7 against its ideal 6 LSB, in per cent."""
    trips = np.asarray(trips, dtype=float)
    if trips.size != LEVELS - 1:
        raise MeasurementError(f"{trips.size} trip points, {LEVELS - 1} expected")
    return float((trips[-1] - trips[0]) / (LEVELS - 2) * 100)


def average_power(record, current, vdd, start, stop):
    """Mean power of a supply from its source current (ngspice's sign: negative when delivering)."""
    return -vdd * window_average(record["time"], record[current], start, stop)
