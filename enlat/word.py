import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .spice import SpiceError

BITS = 8
WARM_UP = 2
CYCLES = 16
CHANGES = 8
GUARD = 30e-12
WRITE_CHECK = 1e-9
LEAST_STEPS = 14

WAVES = {
    "word_1ghz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)", "v(p7)", "v(pn7)",
                      "i(vword)", "i(vsense_p)", "i(vsense_pn)"],
    "word_2ghz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)"],
    "word_100mhz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)"],
    "word_idle.txt": ["v(clk)", "v(p7)", "v(pn7)", "i(vword)"],
}
SHAPE = ["shape", "p_rise", "p_fall", "pn_fall", "pn_rise", "p_up", "p_down", "pn_down", "pn_up"]


class BenchError(Exception):
    pass


# READING

def read_waves(path, names):
    try:
        time, columns = spice.read_wave(path, names)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not rise from row to row")
    return {"time": time, **columns}


def read_shape(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) != 2 or lines[0] != SHAPE or len(lines[1]) != len(SHAPE):
        raise BenchError(f"{path} is not the header and one row of the pulse shape")
    if lines[1][0] not in ("measured", "nominal"):
        raise BenchError(f"{path}: the shape is {lines[1][0]!r}")
    values = [number(word, path) for word in lines[1][1:]]
    return lines[1][0], dict(zip(SHAPE[1:], values))


def read_least(path):
    """{data level: [(overlap, written)]} in the order the bisection ran."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[0] != ["data", "overlap", "written"]:
        raise BenchError(f"{path} does not start with its header")
    runs = {1: [], 0: []}
    for words in lines[1:]:
        if len(words) != 3 or words[0] not in ("0", "1") or words[2] not in ("0", "1"):
            raise BenchError(f"{path}: the row {' '.join(words)!r} is not a level, a width and 0 or 1")
        runs[int(words[0])].append((number(words[1], path), words[2] == "1"))
    for level, tried in runs.items():
        if len(tried) != LEAST_STEPS:
            raise BenchError(f"{path}: {len(tried)} runs for data {level}, not {LEAST_STEPS}")
    return runs


def number(word, path):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{path}: {word!r} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{path} holds a NaN or an infinite value")
    return value


# WAVEFORMS

def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def within(times, start, stop):
    return times[(times >= start) & (times < stop)]


def clock_edges(waves, vdd):
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    if len(edges) != WARM_UP + CYCLES:
        raise BenchError(f"CLK rises {len(edges)} times, not {WARM_UP + CYCLES}: "
                         f"the run is cut short or the clock is wrong")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if np.max(np.abs(np.diff(edges) - period)) > 1e-3 * period:
        raise BenchError("the CLK edges are not evenly spaced")
    if waves["time"][-1] < edges[-1] + period - GUARD:
        raise BenchError("the run ends before the last cycle does")
    return edges, period


def overlap(time, p, pn, level, start, stop):
    """Time in [start, stop] with P above the level and PN below it."""
    events = np.concatenate([[start, stop],
                             *(within(crossings(time, wave, level, rising), start, stop)
                               for wave in (p, pn) for rising in (True, False))])
    events = np.unique(events)
    middles = (events[:-1] + events[1:]) / 2
    inside = (np.interp(middles, time, p) > level) & (np.interp(middles, time, pn) < level)
    return float(np.sum(np.diff(events)[inside]))


def pulse_widths(waves, edges, period, vdd):
    time, p, pn = waves["time"], waves["v(p7)"], waves["v(pn7)"]
    return [overlap(time, p, pn, vdd / 2, edge, edge + period) for edge in edges[WARM_UP:]]


def skews(waves, edges, period, vdd):
    """P-to-PN skew at each edge of each pulse, positive where PN lags P."""
    time, p, pn = waves["time"], waves["v(p7)"], waves["v(pn7)"]
    found = []
    for edge in edges[WARM_UP:]:
        marks = [within(crossings(time, wave, vdd / 2, rising), edge, edge + period)
                 for wave, rising in ((p, True), (pn, False), (p, False), (pn, True))]
        if all(len(mark) == 1 for mark in marks):
            p_rise, pn_fall, p_fall, pn_rise = (mark[0] for mark in marks)
            found += [pn_fall - p_rise, pn_rise - p_fall]
    return found


def worst_skew(found):
    return max(found, key=abs)


def data_levels(waves, column, edges, vdd):
    return np.interp(edges, waves["time"], waves[column]) > vdd / 2


def checked_activity(levels, name):
    changes = int(np.sum(levels[WARM_UP:] != levels[WARM_UP - 1:-1]))
    if changes != CHANGES:
        raise BenchError(f"the data of {name} changes {changes} times in {CYCLES} writes, "
                         f"not {CHANGES}")
    return levels


def lost_writes(waves, edges, period, vdd):
    """Writes at bit 0 and bit 7 whose Q is wrong just after the write or before the next edge."""
    lost = 0
    for q, column in (("v(q0)", "v(data_a)"), ("v(q7)", "v(data_b)")):
        expected = checked_activity(data_levels(waves, column, edges, vdd), column)
        for edge, level in zip(edges[WARM_UP:], expected[WARM_UP:]):
            times = {edge + min(period, WRITE_CHECK) - GUARD, edge + period - GUARD}
            held = np.interp(sorted(times), waves["time"], waves[q]) > vdd / 2
            lost += bool(np.any(held != level))
    return lost


def clk_to_q(waves, edges, period, vdd):
    """CLK-to-Q of bit 7 for each rising and each falling write, or None where Q never crossed."""
    levels = checked_activity(data_levels(waves, "v(data_b)", edges, vdd), "v(data_b)")
    delays = {True: [], False: []}
    for index in range(WARM_UP, len(edges)):
        if levels[index] == levels[index - 1]:
            continue
        rising = bool(levels[index])
        marks = within(crossings(waves["time"], waves["v(q7)"], vdd / 2, rising),
                       edges[index], edges[index] + period)
        delays[rising].append(marks[0] - edges[index] if len(marks) else None)
    return delays[True], delays[False]


def supply_energy(waves, column, vdd, start, stop):
    time, current = waves["time"], waves[column]
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return -vdd * float(np.trapezoid(np.interp(points, time, current), points))


def line_energy(waves, column, vdd, start, stop):
    """Energy that VDD spends charging a line: VDD times the charge flowing into it."""
    time, current = waves["time"], waves[column]
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    charging = np.clip(np.interp(points, time, current), 0, None)
    return vdd * float(np.trapezoid(charging, points))


def window(edges, period):
    start = edges[WARM_UP] - period / 2
    return start, start + CYCLES * period


def unwanted_pulses(waves, edges, period, vdd):
    start, stop = window(edges, period)
    return len(within(crossings(waves["time"], waves["v(p7)"], vdd / 2, rising=True), start, stop))


def least_pulse(runs):
    """The shortest overlap that wrote, for each data level; the bisection must bracket."""
    least = {}
    for level, tried in runs.items():
        (shortest, short_wrote), (longest, long_wrote) = tried[:2]
        if short_wrote or not long_wrote:
            raise BenchError(f"the least-pulse bisection for data {level} did not bracket: "
                             f"{shortest * 1e12:.4g} ps {'wrote' if short_wrote else 'did not write'}, "
                             f"{longest * 1e12:.4g} ps {'wrote' if long_wrote else 'did not write'}")
        least[level] = min(width for width, wrote in tried if wrote)
    return least


# FIGURES

def figures(folder, vdd):
    waves = {name: read_waves(folder / name, columns) for name, columns in WAVES.items()}
    shape, _ = read_shape(folder / "word_shape.txt")
    runs = read_least(folder / "word_least.txt")
    found, notes = {}, []

    # writes at 1 GHz
    fast = waves["word_1ghz.txt"]
    edges, period = clock_edges(fast, vdd)
    start, stop = window(edges, period)
    per_bit = BITS * CYCLES
    e_write = supply_energy(fast, "i(vword)", vdd, start, stop) / per_bit
    e_line_p = line_energy(fast, "i(vsense_p)", vdd, start, stop) / per_bit
    e_line_pn = line_energy(fast, "i(vsense_pn)", vdd, start, stop) / per_bit
    rises, falls = clk_to_q(fast, edges, period, vdd)
    widths = pulse_widths(fast, edges, period, vdd)
    skew = skews(fast, edges, period, vdd)
    least = least_pulse(runs)
    least_ps = max(least.values()) * 1e12
    width_ps = min(widths) * 1e12

    found["pulse_margin"] = width_ps / least_ps
    found["missed_writes"] = lost_writes(fast, edges, period, vdd)
    for name, label in (("word_100mhz.txt", "missed_writes_100mhz"), ("word_2ghz.txt", "missed_writes_2ghz")):
        other = waves[name]
        other_edges, other_period = clock_edges(other, vdd)
        found[label] = lost_writes(other, other_edges, other_period, vdd)

    # idle at 1 GHz
    idle = waves["word_idle.txt"]
    idle_edges, idle_period = clock_edges(idle, vdd)
    found["unwanted_pulses"] = unwanted_pulses(idle, idle_edges, idle_period, vdd)

    if None in rises + falls:
        notes.append("bit 7 missed a write at 1 GHz, so CLK-to-Q is not given")
    else:
        found["clk_q_ps"] = max(rises + falls) * 1e12
    found["e_write_fj"] = e_write * 1e15
    idle_start, idle_stop = window(idle_edges, idle_period)
    found["e_idle_fj"] = supply_energy(idle, "i(vword)", vdd, idle_start, idle_stop) / per_bit * 1e15

    # informative
    if "clk_q_ps" in found:
        found["clk_q_rise_ps"] = max(rises) * 1e12
        found["clk_q_fall_ps"] = max(falls) * 1e12
    found["pulse_width_ps"] = width_ps
    found["least_pulse_ps"] = least_ps
    found["least_pulse_1_ps"] = least[1] * 1e12
    found["least_pulse_0_ps"] = least[0] * 1e12
    if skew:
        found["pn_skew_ps"] = worst_skew(skew) * 1e12
    else:
        notes.append("bit 7 saw no whole pulse at 1 GHz, so the P-to-PN skew is not given")
    if shape == "nominal":
        notes.append("P and PN at bit 7 did not swing past 20% and 80% on write 9, so the "
                     "least pulse was found with 30 ps edges and no skew")
    found["e_line_p_fj"] = e_line_p * 1e15
    found["e_line_pn_fj"] = e_line_pn * 1e15
    found["line_share"] = (e_line_p + e_line_pn) / e_write
    return found, notes


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("enlat.word: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and the supply",
              file=sys.stderr)
        return 2
    try:
        found, notes = figures(folder, vdd)
    except BenchError as error:
        print(f"enlat.word: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
