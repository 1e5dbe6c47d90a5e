#!/usr/bin/env python3
"""Comparator and tap noise, an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
integration time T and the operating point come from a short transient. sigma^2 is the integral
of S(f) sinc^2(f T), which is S / (2 T) for a white S.

While xa and xb fall, the compensation units draw current out of the tails, which a held operating
point lacks, so its tails would sit up to 15 mV high at ff. A current source on each tail is stepped
until the tail sits at its transient voltage, and a gap over 10 mV still fails.
"""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas import noise  # noqa: E402
from meas.search import BANK, FRONT, bench_setting, defines_subckt, run_ngspice, search_deck  # noqa: E402
from meas.wave import MeasurementError, read_wrdata  # noqa: E402

COMPARATORS = range(1, 8)
TAPS = range(13, 20)
TAILS = ("tailp", "tailn")
STOP = 8e-9
PRINT_STEP = 50e-12
CLOCK = "vclk clk_src 0 pulse(0 {vdd} 0.3n 200p 200p 24.8n 50n)"
COMPARATOR_SWEEP = "dec 20 1k 100G"
TAP_SWEEP = "dec 20 1 1T"
CAPACITANCE_FREQUENCY = 100e9
TAIL_TOLERANCE = 0.01
INJECTION_PROBE = 1e-6
CHORD_STEPS = 4


def tap_nodes():
    return [f"t{tap}" for tap in TAPS]


def transient_control(vdd, extracted):
    saved = ["clkc", "inp", "inn", *tap_nodes()]
    for comparator in COMPARATORS:
        saved += [f"op{comparator}", f"on{comparator}", *noise.first_stage_nodes(comparator, extracted).values()]
    lines = ["save " + " ".join(saved)]
    for comparator in COMPARATORS:
        stage = noise.first_stage_nodes(comparator, extracted)
        threshold = (comparator - 4) * vdd / 16
        vectors = ["clkc", f"op{comparator}", f"on{comparator}", "inp", "inn", *tap_nodes(), *stage.values()]
        lines += [
            f"alter vsrcp dc = {vdd / 2 + threshold / 2!r}",
            f"alter vsrcn dc = {vdd / 2 - threshold / 2!r}",
            f"tran {PRINT_STEP!r} {STOP!r}",
            f"wrdata tran_{comparator}.txt {' '.join(vectors)}",
            "destroy all",
        ]
    return lines


def integration_points(run_dir, vdd, extracted):
    points = {}
    for comparator in COMPARATORS:
        stage = noise.first_stage_nodes(comparator, extracted)
        nodes = ["inp", "inn", *tap_nodes(), *stage.values()]
        record = read_wrdata(os.path.join(run_dir, f"tran_{comparator}.txt"),
                             ["clkc", f"op{comparator}", f"on{comparator}", *nodes])
        start, end = noise.integration_window(record, vdd, [f"op{comparator}", f"on{comparator}"])
        voltages = noise.operating_point(record, nodes, (start + end) / 2)
        points[comparator] = {"window": end - start, "voltages": voltages, "stage": stage}
    return points


def noise_deck(includes, vdd, points):
    # every xa and xb is held, so that no latch of the bank has to find its own operating point
    lines = ["noise: first stages at their integration operating point, and the ladder's taps"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        ".option sparse",
        "vvdda vdda 0 {vdd}",
        "vclkc clkc 0 {vdd}",
        "vclkcb clkcb 0 0",
        "vdm dm 0 dc 0 ac 1",
        f"vcmp inpc 0 dc {vdd / 2!r}",
        f"vcmn innc 0 dc {vdd / 2!r}",
        "einp inp inpc dm 0 0.5",
        "einn inn innc dm 0 -0.5",
        *[f"vt{tap} t{tap} 0 dc {vdd * tap / 32!r}" for tap in TAPS],
        "xbank vdda 0 clkc clkcb inp inn " + " ".join(tap_nodes()),
        "+ " + " ".join(f"op{k}" for k in COMPARATORS) + " " + " ".join(f"on{k}" for k in COMPARATORS) + " iwf_bank",
    ]
    for comparator, point in points.items():
        stage = point["stage"]
        lines += [
            f"vxa{comparator} {stage['xa']} 0 dc {vdd!r}",
            f"vxb{comparator} {stage['xb']} 0 dc {vdd!r}",
            f"hsa{comparator} sa{comparator} 0 vxa{comparator} 1",
            f"hsb{comparator} sb{comparator} 0 vxb{comparator} 1",
            f"ijp{comparator} {stage['tailp']} 0 dc 0",
            f"ijn{comparator} {stage['tailn']} 0 dc 0",
        ]
    lines += [
        "vvddl vddl 0 dc {vdd} ac 1",
        "ven en 0 {vdd}",
        "xladder vddl 0 en " + " ".join(f"l{tap}" for tap in TAPS) + " iwf_ladder",
        *[f"il{tap} 0 l{tap} dc 0 ac 0" for tap in TAPS],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for comparator, point in points.items():
        voltages, stage = point["voltages"], point["stage"]
        lines += [
            f"alter vcmp dc = {voltages['inp']!r}",
            f"alter vcmn dc = {voltages['inn']!r}",
            *[f"alter vt{tap} dc = {voltages[f't{tap}']!r}" for tap in TAPS],
            *[f"alter vxa{k} dc = {voltages[stage['xa']]!r}" for k in COMPARATORS],
            *[f"alter vxb{k} dc = {voltages[stage['xb']]!r}" for k in COMPARATORS],
            *noise.tail_injection_lines(comparator, stage, {name: voltages[stage[name]] for name in TAILS},
                                        INJECTION_PROBE, CHORD_STEPS),
            f"noise v(sa{comparator}, sb{comparator}) vdm {COMPARATOR_SWEEP}",
            "setplot previous",
            f"wrdata noise_cmp_{comparator}.txt inoise_spectrum",
            f"alter ijp{comparator} dc = 0",
            f"alter ijn{comparator} dc = 0",
        ]
    for tap in TAPS:
        lines += [
            f"noise v(l{tap}) vvddl {TAP_SWEEP}",
            "setplot previous",
            f"wrdata noise_tap_{tap}.txt onoise_spectrum",
            f"alter il{tap} acmag = 1",
            f"ac lin 1 {CAPACITANCE_FREQUENCY!r} {CAPACITANCE_FREQUENCY!r}",
            f"let ctap = imag(1 / v(l{tap})) / (2 * pi * real(frequency))",
            f"echo \"tapcap {tap} $&ctap\"",
            f"alter il{tap} acmag = 0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum(run_dir, name, vector):
    record = read_wrdata(os.path.join(run_dir, name), [vector], scale="frequency")
    return record["frequency"], record[vector]


def main():
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_adc.spice"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        extracted = not defines_subckt(os.environ["SIGNOFF_NETLIST"], "iwf_cmp")
        lsb = vdd / 16

        deck = search_deck("noise: integration window of every comparator", includes, vdd, CLOCK,
                           transient_control(vdd, extracted), FRONT)
        run_ngspice(deck, run_dir, "window")
        points = integration_points(run_dir, vdd, extracted)

        log = run_ngspice(noise_deck(includes, vdd, points), run_dir, "noise")
        found, injections, transient = {}, {}, {}
        for name, side in zip(TAILS, ("p", "n")):
            held = noise.parse_echoes(log, f"op{name}", COMPARATORS)
            drawn = noise.parse_echoes(log, f"inj{side}", COMPARATORS)
            for comparator, point in points.items():
                found[comparator, name] = held[comparator]
                injections[comparator, name] = drawn[comparator]
                transient[comparator, name] = point["voltages"][point["stage"][name]]
        gap, injection = noise.held_tails(found, transient, injections, TAIL_TOLERANCE)

        sigmas = {}
        for comparator, point in points.items():
            frequency, density = spectrum(run_dir, f"noise_cmp_{comparator}.txt", "inoise_spectrum")
            sigmas[comparator] = noise.window_sigma(frequency, density, point["window"], f"comparator {comparator}")

        capacitances = noise.parse_echoes(log, "tapcap", TAPS)
        measured, expected = {}, {}
        for tap in TAPS:
            frequency, density = spectrum(run_dir, f"noise_tap_{tap}.txt", "onoise_spectrum")
            measured[tap] = noise.total_sigma(frequency, density, f"tap {tap}")
            expected[tap] = noise.kt_over_c(temperature, capacitances[tap])
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    windows = {comparator: point["window"] for comparator, point in points.items()}
    figures = noise.comparator_figures(sigmas, windows, lsb)
    figures["cmp_tail_gap_mv"] = gap * 1e3
    figures["cmp_tail_injection_ua"] = injection * 1e6
    figures.update(noise.tap_figures(measured, expected, capacitances))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
