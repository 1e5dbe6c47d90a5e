"""Noise estimates from .noise: the comparator's first stage and the ladder's taps."""
import re

import numpy as np

from .wave import MeasurementError, crossings, sample

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LATCH_START = 0.1
ECHO_LINE = re.compile(r"^(optailp|optailn|optail|injp|injn|tapcap)\s")


def first_stage_nodes(comparator, extracted):
    """xa, xb and the two tails of one comparator: Magic flattens the bank and joins names with "_"."""
    separator = "_" if extracted else "."
    return {name: f"xbank.x{comparator}{separator}{name}" for name in ("xa", "xb", "tailp", "tailn")}


def integration_window(record, vdd, outputs, clock="clkc"):
    """From clkc rising through vdd/2 to the first latch output leaving its precharge (10% of vdd).

    The first stage's differential charge is handed to the latch once the second stage starts to
    regenerate, so the window ends there.
    """
    time = record["time"]
    rising = crossings(time, record[clock], vdd / 2, +1)
    if not len(rising):
        raise MeasurementError(f"{clock} never rises through {vdd / 2:.3g} V")
    start = rising[0]
    ends = []
    for name in outputs:
        leaving = crossings(time, record[name], LATCH_START * vdd, +1)
        leaving = leaving[leaving > start]
        if len(leaving):
            ends.append(leaving[0])
    if not ends:
        raise MeasurementError("no latch output left its precharged state after clkc rose")
    return start, min(ends)


def operating_point(record, nodes, at):
    """Node voltages at one instant of a transient record."""
    return {name: float(sample(record["time"], record[name], at)[0]) for name in nodes}


def tail_injection_lines(comparator, tails, targets, probe, steps):
    """Control lines that bring both tails of the held operating point to their transient voltages.

    A current source from each tail to ground (ijp and ijn with the comparator's number) stands in
    for the current that leaves the tails while xa and xb fall. Each source takes chord steps with
    the slope of one probe, and each side gets its own, since xa and xb are held and the tails then
    meet only through ideal sources. Values pass between the operating points as variables.
    """
    lines = []
    for side in ("p", "n"):
        lines.append(f"alter ij{side}{comparator} dc = 0")
    lines.append("op")
    for side, name in (("p", "tailp"), ("n", "tailn")):
        lines += [f"let start_{side} = v({tails[name]})", f"set start_{side} = $&start_{side}"]
        lines.append(f"alter ij{side}{comparator} dc = {probe!r}")
    lines.append("op")
    for side, name in (("p", "tailp"), ("n", "tailn")):
        lines += [
            f"let slope_{side} = (v({tails[name]}) - ($start_{side})) / {probe!r}",
            f"set slope_{side} = $&slope_{side}",
            f"let next_{side} = {probe!r} + ({targets[name]!r} - v({tails[name]})) / ($slope_{side})",
            f"set inj_{side} = $&next_{side}",
        ]
    lines.append(f"repeat {steps}")
    for side in ("p", "n"):
        lines.append(f"  alter ij{side}{comparator} dc = $inj_{side}")
    lines.append("  op")
    for side, name in (("p", "tailp"), ("n", "tailn")):
        lines += [
            f"  let next_{side} = ($inj_{side}) + ({targets[name]!r} - v({tails[name]})) / ($slope_{side})",
            f"  set inj_{side} = $&next_{side}",
        ]
    lines.append("end")
    for side in ("p", "n"):
        lines.append(f"alter ij{side}{comparator} dc = $inj_{side}")
    lines.append("op")
    for side, name in (("p", "tailp"), ("n", "tailn")):
        lines += [
            f"let {name} = v({tails[name]})",
            f"echo \"op{name} {comparator} $&{name}\"",
            f"echo \"inj{side} {comparator} $inj_{side}\"",
        ]
    return lines


def held_tails(found, transient, injections, tolerance):
    """Largest gap between the held tails and the transient's, and the largest injection.

    Every argument maps (comparator, tail name) to a value.
    xa and xb fall while the first stage integrates, so the units between them and the tails can
    only draw current out of the tails. A gap over tolerance, or a current pushed into a tail,
    fails.
    """
    gap, drawn = 0.0, 0.0
    for key, voltage in transient.items():
        comparator, name = key
        if key not in found or key not in injections:
            raise MeasurementError(f"comparator {comparator}: no held {name} or no injection into it")
        if abs(found[key] - voltage) > tolerance:
            raise MeasurementError(f"comparator {comparator}: {name} sits at {found[key]:.4f} V at the held "
                                   f"operating point and at {voltage:.4f} V in the transient")
        if injections[key] < 0:
            raise MeasurementError(f"comparator {comparator}: the held operating point needs "
                                   f"{-injections[key] * 1e6:.3f} uA pushed into {name}, which falling xa and xb "
                                   "cannot give")
        gap = max(gap, abs(found[key] - voltage))
        drawn = max(drawn, injections[key])
    return gap, drawn


def checked_spectrum(frequency, density, name):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 20:
        raise MeasurementError(f"{name}: a noise spectrum needs at least 20 points of frequency and density")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequency must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError(f"{name}: the density holds negative or non-finite values")
    return frequency, density


def log_integral(frequency, power):
    """Integral of a power density over a logarithmic grid, taken in ln f where power laws are smooth."""
    return float(np.trapezoid(power * frequency, np.log(frequency)))


def window_sigma(frequency, density, window, name="spectrum"):
    """rms of an input-referred density (V/rtHz) seen through an integration of length window.

    The grid must reach far past the first null at 1/window, or the tail would be lost.
    """
    frequency, density = checked_spectrum(frequency, density, name)
    if window <= 0:
        raise MeasurementError(f"{name}: integration time {window:.3g} s is not positive")
    if frequency[-1] * window < 50 or frequency[0] * window > 1e-3:
        raise MeasurementError(f"{name}: the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz is too narrow "
                               f"for an integration of {window:.3g} s")
    return np.sqrt(log_integral(frequency, density ** 2 * np.sinc(frequency * window) ** 2))


def total_sigma(frequency, density, name="spectrum"):
    """rms of an output density over its whole grid, which must reach where the density has died away."""
    frequency, density = checked_spectrum(frequency, density, name)
    power = density ** 2
    if power.max() <= 0:
        raise MeasurementError(f"{name}: the spectrum holds no noise at all")
    if power[-1] > 1e-6 * power.max():
        raise MeasurementError(f"{name}: the density has not died away by {frequency[-1]:.3g} Hz")
    return np.sqrt(log_integral(frequency, power))


def kt_over_c(temperature_celsius, capacitance):
    if capacitance <= 0:
        raise MeasurementError(f"capacitance {capacitance:.3g} F is not positive")
    return float(np.sqrt(BOLTZMANN * (temperature_celsius + ZERO_CELSIUS) / capacitance))


def parse_echoes(text, kind, keys):
    """Values echoed by the deck as "KIND KEY VALUE", one for every key; a gap or a repeat fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not ECHO_LINE.match(line) or line.split()[0] != kind:
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            key, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"garbled line: {line!r}") from None
        if key not in keys or key in found:
            raise MeasurementError(f"unexpected or repeated line: {line!r}")
        if not np.isfinite(value):
            raise MeasurementError(f"non-finite value: {line!r}")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"no {kind} line for {missing}")
    return found


def comparator_figures(sigmas, windows, lsb):
    """Figures of the noisiest comparator, and every comparator's sigma."""
    worst = max(sigmas, key=sigmas.get)
    figures = {
        "cmp_noise_mv": sigmas[worst] * 1e3,
        "cmp_noise_lsb": sigmas[worst] / lsb,
        "cmp_worst": worst,
        "cmp_tint_ns": windows[worst] * 1e9,
        "cmp_density_nv": sigmas[worst] * np.sqrt(2 * windows[worst]) * 1e9,
    }
    figures.update({f"cmp{comparator}_noise_mv": sigma * 1e3 for comparator, sigma in sorted(sigmas.items())})
    return figures


def tap_figures(measured, expected, capacitances):
    """The loudest tap against its kT/C, and the ratio of the tap furthest from kT/C."""
    loudest = max(measured, key=measured.get)
    ratios = {tap: measured[tap] / expected[tap] for tap in measured}
    furthest = max(ratios, key=lambda tap: abs(ratios[tap] - 1))
    return {
        "tap_noise_uv": measured[loudest] * 1e6,
        "tap_kt_c_uv": expected[loudest] * 1e6,
        "tap_cap_pf": capacitances[loudest] * 1e12,
        "tap_noise_ratio": ratios[furthest],
        "tap_furthest": furthest,
    }
