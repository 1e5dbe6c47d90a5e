#!/usr/bin/env python3
"""Write the benches' stimuli into build/stim: sources as .inc and their timing as .json.

Levels are written as expressions of the corner's vdd, so one file serves every corner.
The clock rises at FIRST_RISE + n T and falls half a period later.
"""
import json
import os
import sys

FIRST_RISE = 10e-9
EDGE = 200e-12
STEP_EDGE = 500e-12


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def clock(period):
    high = period / 2 - EDGE
    return f"vclk clk_src 0 pulse(0 {{vdd}} {ns(FIRST_RISE)} {ns(EDGE)} {ns(EDGE)} {ns(high)} {ns(period)})"


def falling_edge(period, index):
    return FIRST_RISE + period / 2 + index * period


def power_down(release):
    return f"vpd pd_src 0 pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + EDGE)} 0)"


def level(lsb_count, sign, common_mode=0.0):
    centre = f"vdd/2+({common_mode:.6f})" if common_mode else "vdd/2"
    return f"{{{centre}{'+' if sign > 0 else '-'}({lsb_count:.6f})*vdd/32}}"


def staircase(name, period, start, levels, per_level, common_mode=0.0):
    """Differential steps (in LSB) changing just after falling edges, about vdd/2 + common_mode (V)."""
    return steps([start + index * per_level * period for index in range(len(levels))], levels, common_mode)


def steps(times, levels, common_mode=0.0):
    """Differential levels in LSB, each from its time on, about vdd/2 + common_mode (V).

    The first level holds from 0, whatever its time.
    """
    if len(times) != len(levels) or not levels:
        raise ValueError("one time for every level, and at least one level")
    if any(later <= earlier for earlier, later in zip(times[1:], times[2:])):
        raise ValueError("the steps' times must rise")
    lines = []
    for node, sign in (("srcp", 1), ("srcn", -1)):
        points = [f"0 {level(levels[0], sign, common_mode)}"]
        for index in range(1, len(levels)):
            points.append(f"{ns(times[index])} {level(levels[index - 1], sign, common_mode)}")
            points.append(f"{ns(times[index] + STEP_EDGE)} {level(levels[index], sign, common_mode)}")
        body = "\n+ ".join(points)
        lines.append(f"v{node} {node} 0 pwl(\n+ {body})")
    return lines


def held_clock(period, held, high, hold, stop):
    """clk_src as clock() draws it, up to stop, with one phase held for hold.

    The held phase starts at the edge at time held, a rising edge when high, else a falling one,
    and every edge after it comes hold less half a period later than in clock(). Returns the
    source and the start of every edge as (time, rising).
    """
    if hold < period / 2:
        raise ValueError("a held phase is at least half a period long")
    shift = hold - period / 2
    edges, index, found = [], 0, False
    while True:
        for offset, rising in ((0.0, True), (period / 2, False)):
            time = FIRST_RISE + index * period + offset
            if abs(time - held) < 1e-12:
                if rising != high:
                    raise ValueError(f"the edge at {ns(held)} is not a {'rising' if high else 'falling'} one")
                found = True
            elif found:
                time += shift
            if time > stop:
                if not found:
                    raise ValueError(f"no clock edge at {ns(held)} before {ns(stop)}")
                points = ["0 0"]
                for start, rise in edges:
                    before, after = ("0", "{vdd}") if rise else ("{vdd}", "0")
                    points += [f"{ns(start)} {before}", f"{ns(start + EDGE)} {after}"]
                body = "\n+ ".join(points)
                return f"vclk clk_src 0 pwl(\n+ {body})", edges
            edges.append((time, rising))
        index += 1


# steady conversion: the input visits every code centre in a scrambled order, so that it moves
# by several LSB at every clock and every comparator decides both ways
STEADY_AFTER_EN = 1.5e-6
SCRAMBLED_CENTRES = [-3.5, 1.5, -1.5, 3.5, -2.5, 0.5, 2.5, -0.5]


def full_scale_levels(count):
    """Differential levels in LSB for count clocks of steady conversion."""
    return [SCRAMBLED_CENTRES[index % len(SCRAMBLED_CENTRES)] for index in range(count)]


def steady_start(period, release):
    """First falling edge at least STEADY_AFTER_EN after release, and its index."""
    index = 0
    while falling_edge(period, index) < release + STEADY_AFTER_EN:
        index += 1
    return falling_edge(period, index), index


# fine ramps in steady conversion: a scrambled full-scale level before each fine level keeps the
# taps and the bank in the state that conversion leaves them in. A span of 0.5 LSB either side in
# steps of 1/32 LSB reaches a trip point up to 31/64 LSB from the ramp's centre.
FINE_STEP = 1 / 32
FINE_SPAN = 0.5


def fine_offsets(span=FINE_SPAN, step=FINE_STEP):
    """Offsets of a fine ramp from its centre, in LSB, at the middle of each step and rising."""
    count = round(2 * span / step)
    if count < 2 or abs(count * step - 2 * span) > 1e-9:
        raise ValueError(f"a span of {span} LSB either side is not a whole number of {step} LSB steps")
    return [-span + (index + 0.5) * step for index in range(count)]


def fine_ramps(period, release, ramps, offsets, fillers=1, together=False):
    """Input levels from the first clock after release, and the fine steps among them.

    Scrambled full-scale levels run until steady conversion. Then each ramp, given as a comparator
    and its centre in LSB, rises through the offsets, every step after `fillers` scrambled levels.
    The ramps run one after the other, or together, step by step in the order given. One
    scrambled level ends the record, so that the last step's decision is held until the next
    one. Returns the start of the first level, the levels, the fine steps as (level index,
    comparator, level) and the stop time.
    """
    if fillers < 0 or (fillers == 0 and not (together and len(ramps) > 1)):
        raise ValueError("every fine step needs a full-scale move before it")
    first = 0
    while falling_edge(period, first) < release:
        first += 1
    start = falling_edge(period, first) + 1e-9
    _, steady = steady_start(period, release)
    levels = full_scale_levels(steady - first)
    scrambled = len(levels)
    if together:
        order = [(ramp, offset) for offset in offsets for ramp in ramps]
    else:
        order = [(ramp, offset) for ramp in ramps for offset in offsets]
    steps = []
    for (comparator, centre), offset in order:
        levels += full_scale_levels(scrambled + fillers)[scrambled:]
        scrambled += fillers
        steps.append((len(levels), comparator, centre + offset))
        levels.append(centre + offset)
    levels += full_scale_levels(scrambled + 1)[scrambled:]
    stop = start + len(levels) * period
    return start, levels, steps, stop


def converting(period):
    """pd released 1 ns before the third falling edge; ready is due 500 ns later."""
    release = falling_edge(period, 2) - 1e-9
    first = 2
    while falling_edge(period, first) < release + 600e-9:
        first += 1
    return release, first


def codes_bench(period=50e-9):
    release, first = converting(period)
    start = falling_edge(period, first) + 1e-9
    centres = list(range(8)) + list(range(6, -1, -1))
    levels = [code - 3.5 for code in centres]
    per_level = 2
    count = len(levels) * per_level
    stop = start + (count + 1) * period
    lines = [clock(period), power_down(release)] + staircase("codes", period, start, levels, per_level)
    return lines, {"period": period, "release": release, "start": start, "count": count, "stop": stop}


def first_after(period, release):
    index = 0
    while falling_edge(period, index) < release:
        index += 1
    return index


def ramp_bench(period=50e-9, steps=256):
    """Steady conversion from the first clock after release, then the ramp from steady_start."""
    release, _ = converting(period)
    first = first_after(period, release)
    edge, index = steady_start(period, release)
    start = edge + 1e-9
    ramp = [-4 + 8 * (step + 0.5) / steps for step in range(steps)]
    levels = full_scale_levels(index - first) + ramp
    stop = start + (steps + 1) * period
    lines = [clock(period), power_down(release)]
    lines += staircase("ramp", period, falling_edge(period, first) + 1e-9, levels, 1)
    timing = {"period": period, "release": release, "start": start, "count": steps, "stop": stop,
              "steady_after_en": STEADY_AFTER_EN}
    return lines, timing


def sine_bench(period, signal_bin, points=128):
    release, first = converting(period)
    start = falling_edge(period, first) + 1e-9
    frequency = signal_bin / (points * period)
    stop = start + (points + 1) * period
    lines = [clock(period), power_down(release)]
    for node, sign in (("srcp", 1), ("srcn", -1)):
        lines.append(f"v{node} {node} 0 sin({{vdd/2}} {{{'' if sign > 0 else '-'}vdd/8}} {frequency:.6g} 0)")
    timing = {"period": period, "release": release, "start": start, "count": points, "stop": stop,
              "bin": signal_bin, "frequency": frequency}
    return lines, timing


def alternating_bench(period=50e-9, count=32, lsb=3.5):
    """The input steps between +lsb and -lsb after every falling edge, so that every comparator
    and every latch changes state at each conversion."""
    release, first = converting(period)
    start = falling_edge(period, first) + 1e-9
    levels = [lsb if index % 2 else -lsb for index in range(count)]
    stop = start + (count + 1) * period
    lines = [clock(period), power_down(release)] + staircase("alternating", period, start, levels, 1)
    return lines, {"period": period, "release": release, "start": start, "count": count, "stop": stop}


def wake_bench(period=50e-9, after_ready=8):
    """pd from power-up, released 1 ns before a falling edge (a) and 1 ns after one (b).

    The input sits at the centre of code 7. Release b is the synchroniser's worst phase.
    """
    edge = falling_edge(period, 2)
    releases = {"a": edge - 1e-9, "b": edge + 1e-9}
    stop = releases["b"] + 500e-9 + (after_ready + 2) * period
    lines = [clock(period)]
    for copy, release in releases.items():
        lines.append(power_down(release).replace("vpd pd_src", f"vpd{copy} pd_src_{copy}"))
    for node, sign in (("srcp", 1), ("srcn", -1)):
        lines.append(f"v{node} {node} 0 dc {level(3.5, sign)}")
    return lines, {"period": period, "release_a": releases["a"], "release_b": releases["b"],
                   "count": after_ready, "stop": stop}


# once the power-down switch opens, the tap capacitors discharge through the two halves of the string
# with a time constant of about 0.36 us at ss on the drawn ladder, so the window starts 11.7 of them
# after pd rises
PD_SETTLE = 4.2e-6


def pd_bench(period=50e-9, settle=PD_SETTLE, periods=10):
    """Two copies enter power-down from conversion, one with clk high and one with clk low."""
    release, first = converting(period)
    high = FIRST_RISE + (first + 1) * period + 5e-9
    low = high + period / 2
    begin = low + settle
    begin = FIRST_RISE + period * (int((begin - FIRST_RISE) / period) + 1)
    end = begin + periods * period
    lines = [clock(period)]
    for copy, enter in (("a", high), ("b", low)):
        lines.append(f"vpd{copy} pd_src_{copy} 0 pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + EDGE)} 0 "
                     f"{ns(enter)} 0 {ns(enter + EDGE)} {{vdd}})")
    for node, sign in (("srcp", 1), ("srcn", -1)):
        lines.append(f"v{node} {node} 0 dc {level(0.5, sign)}")
    timing = {"period": period, "release": release, "enter_high": high, "enter_low": low,
              "settle": settle, "start": begin, "stop": end + period / 5}
    timing["window"] = [begin, end]
    return lines, timing


def pd_stop_bench(period=50e-9, settle=PD_SETTLE, periods=10):
    """pd rises a quarter period into a high phase of clk, and clk stays high from that edge on.

    The window is that of pd_bench, read over as many periods of the stopped clock.
    """
    release, first = converting(period)
    rise = FIRST_RISE + (first + 1) * period
    enter = rise + period / 4
    begin = enter + settle
    begin = FIRST_RISE + period * (int((begin - FIRST_RISE) / period) + 1)
    end = begin + periods * period
    stop = end + period / 5
    source, _ = held_clock(period, rise, True, stop - rise + period, stop)
    lines = [source,
             f"vpda pd_src_a 0 pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + EDGE)} 0 "
             f"{ns(enter)} 0 {ns(enter + EDGE)} {{vdd}})"]
    for node, sign in (("srcp", 1), ("srcn", -1)):
        lines.append(f"v{node} {node} 0 dc {level(0.5, sign)}")
    timing = {"period": period, "release": release, "clk_stop": rise, "enter_high": enter,
              "settle": settle, "start": begin, "stop": stop, "window": [begin, end]}
    return lines, timing


BENCHES = {
    "pd": pd_bench,
    "pd_stop": pd_stop_bench,
    "codes": codes_bench,
    "ramp": ramp_bench,
    "sndr": lambda: sine_bench(50e-9, 5),
    "sndr40": lambda: sine_bench(25e-9, 5),
    "power_alt": alternating_bench,
    "wake": wake_bench,
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_stimuli.py OUTDIR")
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    for name, make in BENCHES.items():
        lines, timing = make()
        timing["bench"] = name
        with open(os.path.join(outdir, f"{name}.inc"), "w") as handle:
            handle.write(f"* generated by scripts/gen_stimuli.py\n.param tstop={timing['stop']:.6e}\n")
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(outdir, f"{name}.json"), "w") as handle:
            json.dump(timing, handle, indent=1)


if __name__ == "__main__":
    main()
