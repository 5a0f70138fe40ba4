import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import spice
from .spice import SpiceError

BITS = 8
WARM_UP = 2
CYCLES = 16
CHANGES = 8
GUARD = 30e-12
SPACING = 5e-12                          # s by which a CLK edge may move, beyond 0.1% of the period
WRITE_CHECK = 1e-9
LEAST_STEPS = 12
WE_STEPS = 12
LOAD_STEPS = 11
IDLE_WORDS = 15                          # the other words of a 16-word file
MARGIN = 1.3
FULL = 0.1                               # share of the supply within which a written bit ends
GROWTH = 1.1                             # CLK to Q of bit 7 may grow by 10% at the WE setup and hold
CONSTANTS = {"margin": MARGIN, "growth": GROWTH, "full": FULL}     # as the benches' .csparam lines name them

WAVES = {
    "word_1ghz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)", "v(p7)", "v(pn7)",
                      "i(vword)", "i(vsense_p)", "i(vsense_pn)", "i(vclk_drive)", "i(vclk_spare)", "i(vwe_drive)",
                      "i(vwe_spare)"],
    "word_2ghz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)"],
    "word_100mhz.txt": ["v(clk)", "v(data_a)", "v(data_b)", "v(q0)", "v(q7)"],
    "word_idle.txt": ["v(clk)", "v(p7)", "v(pn7)", "i(vword)", "i(vclk_drive)", "i(vclk_spare)", "i(vwe_drive)",
                      "i(vwe_spare)"],
}
# each driven pin's buffer supply and its unloaded twin's, whose difference the word pays
PINS = {"clk": ("i(vclk_drive)", "i(vclk_spare)"), "we": ("i(vwe_drive)", "i(vwe_spare)")}
SLEWS = ["clk_rise", "we_rise", "we_fall"]
SHAPE = ["shape", "p_rise", "p_fall", "pn_fall", "pn_rise", "p_up", "p_down", "pn_down", "pn_up"]

BENCH = Path("benches/word.sp")
TIMING_BENCH = Path("benches/word_timing.sp")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PART = re.compile(r"\* ([A-Z0-9][A-Z0-9 ]*)$")      # a part of the bench's control block
INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I)
CSPARAM = re.compile(r"\s*\.csparam\s+(.*)$", re.I)

WeRun = namedtuple("WeRun", "lead ends delay passed")


class BenchError(Exception):
    pass


# PARTS OF THE BENCH

def bench_text(bench=BENCH, within=()):
    """The bench with the project files that it includes read in, as signoff reads it."""
    path = Path(bench)
    if path.resolve() in within:
        raise BenchError(f"{path} includes itself")
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise BenchError(f"no {path}") from None
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            found += bench_text(path.parent / match[1], within + (path.resolve(),)).rstrip("\n").split("\n")
        else:
            found.append(line)
    return "\n".join(found)


def bench_parts(names, bench=BENCH):
    """The bench after its title line, with only the named parts of its control block.

    A part starts at a comment in capitals inside the control block and runs
    to the next one. The netlist and the settings ahead of the first part stay,
    and the parts follow in the order named, since each leaves the settings
    that the next one finds. Benches that include the same circuit and settings
    can be given together, and each part is then taken from the first bench
    that holds it.
    """
    benches = [bench] if isinstance(bench, (str, Path)) else list(bench)
    head = tail = None
    parts = {}
    for one in benches:
        lines = bench_text(one).split("\n")[1:]
        try:
            start, stop = lines.index(".control"), lines.index(".endc")
        except ValueError:
            raise BenchError(f"{one} has no control block") from None
        marks = [index for index in range(start, stop) if PART.match(lines[index])]
        first = marks[0] if marks else stop
        if head is None:
            head, tail = lines[:first], lines[stop:]
        elif (head, tail) != (lines[:first], lines[stop:]):
            raise BenchError(f"{one} does not share its circuit and settings with {benches[0]}")
        for mark, end in zip(marks, marks[1:] + [stop]):
            parts.setdefault(PART.match(lines[mark])[1], lines[mark:end])
    missing = [name for name in names if name not in parts]
    if missing:
        raise BenchError(f"{', '.join(map(str, benches))} has no part {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise BenchError(f"a part is named twice in {', '.join(names)}")
    kept = [line for name in names for line in parts[name]]
    return "\n".join(head + kept + tail)


def bench_constants(bench=BENCH):
    """The acceptance constants that the bench's .csparam lines give, by name.

    ngspice takes a name in any case and the last line that gives it, so a
    name is compared in lower case and may be given once only.
    """
    found = {}
    for line in bench_text(bench).split("\n"):
        match = CSPARAM.match(line)
        for item in match[1].split() if match else []:
            name, _, value = item.partition("=")
            name = name.strip().lower()
            if name not in CONSTANTS:
                continue
            if name in found:
                raise BenchError(f"{bench} gives {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{bench}: {item!r} is not a number") from None
    return found


def check_constants(bench=BENCH):
    """The bench must judge with the margin, growth and write level that this module judges with."""
    found = bench_constants(bench)
    wrong = [f"{name} = {found.get(name, 'nothing')} against {value}" for name, value in CONSTANTS.items()
             if found.get(name) != value]
    if wrong:
        raise BenchError(f"{bench} gives {', '.join(wrong)} in enlat.word")


def header(title, corner):
    """Title, models, temperature, supply and the kit's buffers of a deck of the bench at a corner."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not kit.is_file():
        raise BenchError(f"no {kit}: PDK_ROOT must hold ihp-sg13g2")
    return [title, f".lib cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}", f".include {kit}"]


def bench_deck(title, corner, netlists, names, bench=BENCH):
    """A deck of the named parts at a corner, on the given cell netlists and the kit's buffers."""
    lines = header(title, corner) + [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n" + bench_parts(names, bench)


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
    return level_runs(path, lines_of(path), ["data", "overlap", "start", "written"], LEAST_STEPS)


def lines_of(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]


def rows(path, lines, header):
    if not lines or lines[0] != header:
        raise BenchError(f"{path} does not start with its header")
    return lines[1:]


def flag(word, path):
    if word not in ("0", "1"):
        raise BenchError(f"{path}: {word!r} is not 0 or 1")
    return word == "1"


def read_we(path):
    """{'setup' or 'hold': [WeRun]} in the order the bisection ran."""
    runs = {"setup": [], "hold": []}
    header = ["kind", "offset", "lead"] + [f"q{bit}" for bit in range(BITS)] + ["delay", "passed"]
    for words in rows(path, lines_of(path), header):
        if len(words) != len(header) or words[0] not in runs:
            raise BenchError(f"{path}: the row {' '.join(words)!r} is not a kind and {len(header) - 1} values")
        values = [number(value, path) for value in words[1:-1]]
        runs[words[0]].append(WeRun(values[1], values[2:-1], values[-1], flag(words[-1], path)))
    for kind, tried in runs.items():
        if len(tried) != WE_STEPS:
            raise BenchError(f"{path}: {len(tried)} runs for the {kind}, not {WE_STEPS}")
    return runs


def read_slews(path):
    """20% to 80% times of CLK rising and WE rising and falling at the generator's pins."""
    lines = rows(path, lines_of(path), SLEWS)
    if len(lines) != 1 or len(lines[0]) != len(SLEWS):
        raise BenchError(f"{path} is not its header and one row of {len(SLEWS)} slews")
    slews = {name: number(value, path) for name, value in zip(SLEWS, lines[0])}
    if min(slews.values()) <= 0:
        raise BenchError(f"{path}: a slew is not positive")
    return slews


def read_load(path):
    """The overlap tried, and {data level: [(load, written)]} in the order the bisection ran."""
    lines = lines_of(path)
    if not lines or len(lines[0]) != 2 or lines[0][0] != "width":
        raise BenchError(f"{path} does not start with the overlap that it tried")
    return number(lines[0][1], path), level_runs(path, lines[1:], ["data", "load", "start", "written"], LOAD_STEPS)


def level_runs(path, lines, header, steps):
    """Runs of the spare bit by data level. Each must have started within FULL of the other rail."""
    runs = {1: [], 0: []}
    for words in rows(path, lines, header):
        if len(words) != 4 or words[0] not in ("0", "1"):
            raise BenchError(f"{path}: the row {' '.join(words)!r} is not a level, a value, a start and 0 or 1")
        level, start = int(words[0]), number(words[2], path)
        if abs(start - (1 - level)) > FULL:
            raise BenchError(f"{path}: the spare bit started at {start:.3g} of the supply before writing {level}, "
                             f"not within {FULL:g} of {1 - level}")
        runs[level].append((number(words[1], path), flag(words[3], path)))
    for level, tried in runs.items():
        if len(tried) != steps:
            raise BenchError(f"{path}: {len(tried)} runs for data {level}, not {steps}")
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
    """The rising CLK edges of the pattern; the run may reach one more, the edge after its last cycle."""
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    count = WARM_UP + CYCLES
    if len(edges) not in (count, count + 1):
        raise BenchError(f"CLK rises {len(edges)} times, not {count}: "
                         f"the run is cut short or the clock is wrong")
    edges = edges[:count]
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    # the buffered clock's crossings move by a few ps with the output's time points
    if np.max(np.abs(np.diff(edges) - period)) > 1e-3 * period + SPACING:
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


def we_written(ends, vdd):
    """Every bit flipped to within FULL of its rail: even bits to 1 and odd bits to 0."""
    return all(end > (1 - FULL) * vdd if bit % 2 == 0 else end < FULL * vdd for bit, end in enumerate(ends))


def we_boundary(tried, vdd):
    """The least lead of WE at the pins that passed, or None where the bisection did not bracket.

    The bench decides each step, and its decisions are judged again here:
    every bit written, and CLK to Q of bit 7 at most GROWTH times that of the
    first run, the passing end. A delay within the printed digits of the
    limit may go either way.
    """
    reference = tried[0].delay
    for run in tried:
        written = we_written(run.ends, vdd)
        passed = written and run.delay <= GROWTH * reference
        close = written and abs(run.delay - GROWTH * reference) <= 1e-5 * reference
        if passed != run.passed and not close:
            raise BenchError(f"the bench {'passed' if run.passed else 'failed'} WE at a lead of "
                             f"{run.lead * 1e12:.4g} ps, which its own ends and delay do not give")
    if not tried[0].passed or tried[1].passed:
        return None
    return min(run.lead for run in tried if run.passed)


def largest_load(runs):
    """The heaviest load on Q that the shortened pulse wrote, for each data level, or None."""
    largest = {}
    for level, tried in runs.items():
        (_, light_wrote), (_, heavy_wrote) = tried[:2]
        if not light_wrote or heavy_wrote:
            return None
        largest[level] = max(load for load, wrote in tried if wrote)
    return largest


def load_at_margin(shape, times, width, load_width, load_runs):
    """The largest loads on Q, by data level, that a pulse of width over MARGIN writes, or None and the reason.

    The bench shortens the overlap of write 9, which the shape gives, so the
    two must agree to the printed digits, and write 9's overlap must be within
    1% of the least of the run.
    """
    if shape == "nominal":
        return None, "bit 7 saw no measured pulse, so q_max_load_ff is not given"
    tried = min(times["p_fall"], times["pn_rise"]) - max(times["p_rise"], times["pn_fall"])
    if abs(load_width * MARGIN - tried) > 1e-3 * tried:
        raise BenchError(f"the load search shortened an overlap of {load_width * MARGIN * 1e12:.4g} ps, "
                         f"not write 9's {tried * 1e12:.4g} ps")
    if width < 0.99 * tried:
        return None, (f"the least overlap, {width * 1e12:.4g} ps, is more than 1% under write 9's, "
                      f"{tried * 1e12:.4g} ps, so q_max_load_ff is not given")
    largest = largest_load(load_runs)
    if largest is None:
        return None, "the bisection of the load on Q did not bracket, so q_max_load_ff is not given"
    return largest, None


def pin_energy(waves, pin, vdd, start, stop):
    """What a driven pin costs its buffer's supply: the supply's energy less that of the unloaded twin."""
    drive, spare = PINS[pin]
    return supply_energy(waves, drive, vdd, start, stop) - supply_energy(waves, spare, vdd, start, stop)


def word_energy(waves, vdd, start, stop):
    """The word's own supply and what its driven pins cost, per bit and cycle."""
    drawn = supply_energy(waves, "i(vword)", vdd, start, stop)
    drawn += sum(pin_energy(waves, pin, vdd, start, stop) for pin in PINS)
    return drawn / (BITS * CYCLES)


# FIGURES

def figures(folder, vdd):
    waves = {name: read_waves(folder / name, columns) for name, columns in WAVES.items()}
    shape, _ = read_shape(folder / "word_shape.txt")
    runs = read_least(folder / "word_least.txt")
    slews = read_slews(folder / "word_slews.txt")
    found, notes = {}, []

    # writes at 1 GHz
    fast = waves["word_1ghz.txt"]
    edges, period = clock_edges(fast, vdd)
    start, stop = window(edges, period)
    per_bit = BITS * CYCLES
    e_write = word_energy(fast, vdd, start, stop)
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
    e_idle = word_energy(idle, vdd, idle_start, idle_stop)
    found["e_idle_fj"] = e_idle * 1e15
    found["e_file_fj"] = (e_write + IDLE_WORDS * e_idle) * 1e15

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
    found["e_clk_pin_fj"] = pin_energy(fast, "clk", vdd, start, stop) / per_bit * 1e15
    for name, value in slews.items():
        found[f"{name}_slew_ps"] = value * 1e12
    found["e_line_p_fj"] = e_line_p * 1e15
    found["e_line_pn_fj"] = e_line_pn * 1e15
    found["line_share"] = (e_line_p + e_line_pn) / e_write
    return found, notes


def timing_figures(folder, vdd):
    """Setup and hold of WE, and the largest load on Q, from a run of the timing bench."""
    fast = read_waves(folder / "word_1ghz.txt", WAVES["word_1ghz.txt"])
    shape, times = read_shape(folder / "word_shape.txt")
    we_runs = read_we(folder / "word_we.txt")
    load_width, load_runs = read_load(folder / "word_load.txt")
    edges, period = clock_edges(fast, vdd)
    found, notes = {}, []

    for kind in ("setup", "hold"):
        lead = we_boundary(we_runs[kind], vdd)
        if lead is None:
            notes.append(f"the bisection of the WE {kind} did not bracket, so we_{kind}_ps is not given")
        else:
            found[f"we_{kind}_ps"] = lead * 1e12

    largest, note = load_at_margin(shape, times, min(pulse_widths(fast, edges, period, vdd)), load_width, load_runs)
    if largest is None:
        notes.append(note)
    else:
        found["q_max_load_ff"] = min(largest.values()) * 1e15
        found["q_max_load_1_ff"] = largest[1] * 1e15
        found["q_max_load_0_ff"] = largest[0] * 1e15
    return found, notes


POSTS = {(): (BENCH, figures), ("timing",): (TIMING_BENCH, timing_figures)}


def main(argv=None):
    post = POSTS.get(tuple(sys.argv[1:] if argv is None else argv))
    if post is None:
        print("enlat.word: give no argument for the word bench, or timing for the timing bench", file=sys.stderr)
        return 2
    bench, measure = post
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("enlat.word: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and the supply",
              file=sys.stderr)
        return 2
    try:
        check_constants(bench)
        found, notes = measure(folder, vdd)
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
