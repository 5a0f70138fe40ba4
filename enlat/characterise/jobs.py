import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .. import spice, word
from ..spice import SpiceError

LIMITS = "signoff/enlat.limits.toml"
LOWER, UPPER = 0.2, 0.8                  # slew thresholds, as in the Liberty header
RAMP = 1.0 / (UPPER - LOWER)             # full swing of a straight ramp over its slew
PIN_SLEW = 0.04                          # ns, for capacitance and pin energy
SETTLED = 0.02                           # share of the supply an arc's output may lack at the end
BEND = 0.05                              # a point this far off its neighbours' chord is a bend

# ngspice processes at once; the main sets it to the cores this process may use
SLOTS = threading.BoundedSemaphore(1)


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise SpiceError(f"{path}: corner {corner} lacks name, process, vdd or temp")
        found[corner["name"]] = corner
    return found


def extracted(build, cell):
    netlist = Path(build) / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise SpiceError(f"no {netlist}: run make extract")
    return netlist


def area(lef):
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 4)
    raise SpiceError(f"{lef}: no SIZE line")


# DECKS

def cell_header(title, corner, netlists, params):
    """Title, models, cell netlists, corner, parameters and the supplies of a characterisation deck."""
    lines = [title, f".lib cornerMOSlv.lib mos_{corner['process']}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              # gear keeps the supply current free of the trapezoidal rule's ringing
              ".option method=gear"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return lines + ["vdd VDD 0 {vdd}", "vss VSS 0 0"]


def half(slew):
    """Half the full swing of a straight ramp with a 20-80% slew in ns, in s."""
    return slew * RAMP / 2 * 1e-9


def step(center, slew):
    """A straight ramp from 0 to 1, its 50% point at center; a B-source expression."""
    return f"max(0, min(1, (time - ({center})) / ({slew}*{RAMP}*1e-9) + 0.5))"


def pwl(name, node, events, slew=PIN_SLEW, window=(0.9e-9, 4.5e-9)):
    """A PWL source from (time, level) events, starting at the first level.

    Edges inside window take slew in ns and others are sharp (10 ps).
    """
    level = events[0][1]
    points = [f"0 {{{level}*vdd}}"]
    for time, target in events[1:]:
        ramp = (slew if window[0] < time < window[1] else 0.01) * RAMP * 1e-9
        points += [f"{time:.6g} {{{level}*vdd}}", f"{time + ramp:.6g} {{{target}*vdd}}"]
        level = target
    return f"{name} {node} 0 pwl({' '.join(points)})"


def sweep_control(points, probes, tstop, step=2):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for index, point in enumerate(points):
        lines += set_params(point) + ["reset", f"tran 0.5p {tstop}n 0 {step}p",
                  f"wrdata point_{index}.txt {' '.join(probes)}", "destroy all"]
    return lines + [".endc", ".end", ""]


class Search:
    """One bisection: control lines that set up its point, lines that apply the value held in the vector
    `value`, the range in ns, and judge lines that leave 1 in `ok` where a run passes.

    A larger value passes, so the low end must fail and the high end pass. A
    search with a guess, an expression of earlier results r_NAME in s, first
    tries a bracket of window ns either side of it.
    """

    def __init__(self, name, point, apply, span, judge, guess=None, window=None):
        self.name, self.point, self.apply, self.span, self.judge = name, point, apply, span, judge
        self.guess, self.window = guess, window


def set_params(point):
    return [f"alterparam {key} = {value}" for key, value in point.items()]


def guesses(names, window, near, fresh=()):
    """(guess, window) for each search of a table laid out as rows of names.

    A search takes the result of its neighbour before it in its row or column
    within window, and one with both neighbours the plane through three
    results within near. Searches named in fresh, and the first, take none.
    """
    found = {}
    for i, row in enumerate(names):
        for j, name in enumerate(row):
            if name in fresh or i == j == 0:
                found[name] = (None, None)
            elif i and j:
                found[name] = (f"r_{names[i - 1][j]} + r_{row[j - 1]} - r_{names[i - 1][j - 1]}", near)
            else:
                found[name] = (f"r_{names[i - 1][j] if i else row[j - 1]}", window)
    return found


def search_control(searches, probes, run, tolerance):
    """Bisections in one ngspice process, each stopped once its bracket is within tolerance.

    tolerance is (ps, share): the bracket may be no wider than the larger of
    the two, the share taken of the passing end. Without a guess the high end
    runs first, so that its run can set a reference in `ref`. The ends of the
    final bracket are echoed as tested, so that a search that did not bracket
    its boundary is seen by the caller and not taken as a figure.
    """
    least, share = tolerance
    lines = [".control", "save " + " ".join(probes), "setplot const"]
    for search in searches:
        low, high = search.span
        trial = search.apply + run + search.judge
        lines += search.point + [f"let lo = {low}e-9", f"let hi = {high}e-9"]
        if search.guess is None:
            for end in ("hi", "lo"):
                lines += [f"let value = {end}"] + trial
                lines += [f"echo \"end {search.name} {'high' if end == 'hi' else 'low'} $&ok\"", "destroy all"]
        else:
            lines += ["let hi_known = 0", "let lo_known = 0", f"let centre = {search.guess}"]
            for side, beyond in (("+", "lt hi"), ("-", "gt lo")):
                lines += [f"let value = centre {side} {search.window}e-9", f"if value {beyond}"]
                lines += ["  " + line for line in trial + _narrow(known=True)] + ["end"]
            for end, known, failed in (("hi", "hi_known", "high"), ("lo", "lo_known", "low")):
                lines += [f"if {known} eq 0", f"  let value = {end}"] + ["  " + line for line in trial]
                lines += [f"  echo \"end {search.name} {failed} $&ok\"", "  destroy all", "else",
                          f"  echo \"end {search.name} {failed} {1 if end == 'hi' else 0}\"", "end"]
        lines += [*_room(least, share), "while hi - lo gt room", "  let value = (lo + hi) / 2"]
        lines += ["  " + line for line in trial + _narrow() + _room(least, share)]
        lines += ["end", f"echo \"result {search.name} $&lo $&hi\"", f"let r_{search.name} = hi"]
    return lines + [".endc", ".end", ""]


def _narrow(known=False):
    """The run's value becomes the passing or the failing end of the bracket."""
    marks = {end: [f"  let const.{end}_known = 1"] * known for end in ("hi", "lo")}
    return (["if ok", "  let const.hi = const.value", *marks["hi"], "else", "  let const.lo = const.value",
             *marks["lo"], "end", "destroy all"])


def _room(least, share):
    return [f"let room = {share} * abs(hi)", f"if room lt {least}e-12", f"  let room = {least}e-12", "end"]


def level_judge(node, vdd, written_high, watch=None):
    """`ok` where node ends above half the supply (written_high) or below it.

    With watch, the name of a vector holding a time, the level may not cross
    half the supply even for a moment from then on.
    """
    if watch is None:
        measure = f"let qend = v({node})[length(v({node})) - 1]"
    else:
        measure = f"meas tran qend {'min' if written_high else 'max'} v({node}) from=$&{watch}"
    return [measure, f"let ok = qend {'gt' if written_high else 'lt'} {vdd / 2}"]


# RUNS

class Job:
    def __init__(self, name, deck, count=None, searches=None):
        self.name, self.deck, self.count, self.searches = name, deck, count, searches


def run_job(job, folder):
    folder = spice.prepare(folder)
    with SLOTS:
        log = spice.run(folder, job.deck)
    if job.searches is not None:
        return folder, parse_searches(log, job.searches, folder / "run.log")
    if job.count == 0:
        return folder, log
    missing = [index for index in range(job.count) if not (folder / f"point_{index}.txt").is_file()]
    if missing:
        raise SpiceError(f"{job.name}: points {missing} wrote no data; see {folder / 'run.log'}")
    return folder, None


def run_all(jobs, folder):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {job.name: pool.submit(run_job, job, Path(folder) / job.name) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def parse_searches(log, names, where="the log"):
    """Boundaries in ns from 'end' and 'result' lines; the passing end is the second value."""
    ends, results = {}, {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "end":
            ends[(words[1], words[2])] = words[3]
        elif len(words) == 4 and words[0] == "result":
            if words[1] in results:
                raise SpiceError(f"search {words[1]} reported twice in {where}")
            results[words[1]] = (spice.number(words[2]), spice.number(words[3]))
    found = {}
    for name in names:
        if (ends.get((name, "low")), ends.get((name, "high"))) != ("0", "1"):
            raise SpiceError(f"search {name} did not bracket its boundary "
                             f"(low end {ends.get((name, 'low'))}, high end {ends.get((name, 'high'))}) in {where}")
        if name not in results:
            raise SpiceError(f"search {name} has no result in {where}")
        low, high = results[name]
        if not low < high:
            raise SpiceError(f"search {name} ended with {low} not below {high} in {where}")
        found[name] = high * 1e9
    return found


def constraint(found, kind, edge, index_1, index_2):
    """A constraint table of the searches named KIND_EDGE_I_J."""
    names = [[f"{kind}_{edge}_{i}_{j}" for j in range(len(index_2))] for i in range(len(index_1))]
    missing = [name for row in names for name in row if name not in found]
    if missing:
        raise SpiceError(f"no result for {', '.join(missing)}")
    return {"index_1": index_1, "index_2": index_2, "values": [[found[name] for name in row] for row in names]}


def bench_job(name, corner, netlists, parts, bench=(word.BENCH, word.TIMING_BENCH)):
    """Parts of the word and timing benches' own decks, run by the characteriser."""
    try:
        deck = word.bench_deck(f"enlat word, {name}", corner, netlists, parts, bench)
    except word.BenchError as error:
        raise SpiceError(str(error)) from None
    return Job(name, deck, count=0)


# LEAKAGE

def levels(when):
    """Pin levels of a state written as a product of pins, such as '!P&D&Q'."""
    found = {}
    for term in when.split("&"):
        name = term.lstrip("!")
        if not name.isalnum() or name in found:
            raise SpiceError(f"state {when!r} is not a product of distinct pins")
        found[name] = 0 if term.startswith("!") else 1
    return found


def leakage_job(lines, states, point=None):
    """Supply current of each state from an operating point; point maps a state's pin levels to its params."""
    control = [".control"]
    for index, when in enumerate(states):
        values = {name.lower(): value for name, value in levels(when).items()}
        if point:
            values = point(values)
        control += set_params(values) + ["reset", "op", "let drawn = -vdd#branch", f"echo \"leak {index} $&drawn\"", "destroy all"]
    return Job("leakage", "\n".join(lines + control + [".endc", ".end", ""]), count=0)


def parse_leakage(log, states, vdd, where="the log"):
    """Leakage power in pW of each state, from 'leak INDEX CURRENT' lines."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "leak":
            index = int(words[1])
            if index in found or not 0 <= index < len(states):
                raise SpiceError(f"leakage line '{line}' repeated or out of range in {where}")
            found[index] = spice.number(words[2]) * vdd * 1e12
    missing = [states[index] for index in range(len(states)) if index not in found]
    if missing:
        raise SpiceError(f"no leakage for {missing} in {where}")
    for index, power in found.items():
        if not power > 0:
            raise SpiceError(f"leakage of {states[index]} is {power:.4g} pW in {where}")
    return {states[index]: found[index] for index in range(len(states))}


# MEASUREMENTS

def arc_point(path, probes, vdd, edge_in, edge_out, load_pf, leak_pw, start=0.9e-9):
    """Delay and output slew in ns and internal energy in pJ of one table point.

    The internal energy is the supply's, less leak_pw over the window and less
    the charge that a rising output put on the load, times VDD. The output must
    have come within SETTLED of its rail by the end, or the energy is not whole.
    """
    time, wave = spice.read_wave(path, probes)
    source, output, current = (wave[name] for name in probes)
    t_in = spice.crossing(time, source, 0.5 * vdd, edge_in, start)
    t_out, slew = spice.edge_times(time, output, vdd, edge_out, start)
    if t_out <= t_in:
        raise SpiceError(f"{path}: output at {t_out:.4g} s before its input at {t_in:.4g} s")
    first = float(numpy.interp(start, time, output))
    last = float(output[-1])
    if abs(last - (vdd if edge_out == "rise" else 0.0)) > SETTLED * vdd:
        raise SpiceError(f"{path}: the output is still moving at {last:.4g} V when the run ends")
    stop = time[-1]
    drawn = spice.energy(time, current, vdd, start, stop) - leak_pw * 1e-12 * (stop - start)
    if edge_out == "rise":
        drawn -= load_pf * 1e-12 * (last - first) * vdd
    return (t_out - t_in) * 1e9, slew * 1e9, drawn * 1e12


def capacitance(time, current, vdd, start, stop, rising):
    """Charge a source gives a pin over an edge, over the swing, in pF."""
    moved = spice.charge(time, current, start, stop)
    value = (moved if rising else -moved) / vdd * 1e12
    if not value > 0:
        raise SpiceError(f"capacitance of {value:.4g} pF between {start:.4g} and {stop:.4g} s")
    return value


def switching_energy(time, current, vdd, start, leak_pw):
    """Energy in pJ over the nanosecond from start, less leakage."""
    return (spice.energy(time, current, vdd, start, start + 0.95e-9) - leak_pw * 1e-12 * 0.95e-9) * 1e12


# ARC TABLES

class Sweep:
    """One arc table's deck, what it probes, and which edges its key selects."""

    def __init__(self, name, lines, probes, key, edges, stop, step=2):
        self.name, self.lines, self.probes, self.key = name, lines, probes, key
        self.edges, self.stop, self.step = edges, stop, step

    def job(self, points, suffix=""):
        deck = "\n".join(self.lines + sweep_control(points, self.probes, self.stop, self.step))
        return Job(self.name + suffix, deck, len(points))

    def entry(self, path, point, vdd, leak_pw):
        edge_in, edge_out = self.edges[point[self.key]]
        delay, slew, drawn = arc_point(path, self.probes, vdd, edge_in, edge_out, load(point), leak_pw)
        return edge_out, {"delay": delay, "slew": slew, "energy": drawn}

    def measure(self, folder, points, vdd, leak_pw):
        """{output edge: {(slew, load): {delay, slew, energy}}} of the points in folder."""
        found = {}
        for index, point in enumerate(points):
            edge, entry = self.entry(Path(folder) / f"point_{index}.txt", point, vdd, leak_pw)
            found.setdefault(edge, {})[(point["slew"], load(point))] = entry
        return found


def load(point):
    return float(point["cl"].rstrip("p"))


def sweep_points(key, values, slews, loads):
    return [{"slew": slew, "cl": f"{load}p", key: value} for value in values for slew in slews for load in loads]


def bends(entries):
    """Index values to add where a delay or slew leaves the chord of its neighbours by BEND.

    Both intervals next to such a point get their midpoint, along the axis where
    the bend is; a deviation under 2 ps is never a bend.
    """
    slews, loads = set(), set()
    for edge in entries.values():
        for kind in ("delay", "slew"):
            table = grid({key: value[kind] for key, value in edge.items()})
            rows, columns, values = table["index_1"], table["index_2"], table["values"]
            for j in range(len(columns)):
                slews |= _bent(rows, [row[j] for row in values])
            for i in range(len(rows)):
                loads |= _bent(columns, values[i])
    return sorted(slews), sorted(loads)


def _bent(index, values):
    added = set()
    for i in range(1, len(index) - 1):
        chord = values[i - 1] + (values[i + 1] - values[i - 1]) * (index[i] - index[i - 1]) / (index[i + 1] - index[i - 1])
        off = abs(values[i] - chord)
        if off > BEND * abs(values[i]) and off > 0.002:
            added |= {round((index[i - 1] + index[i]) / 2, 5), round((index[i] + index[i + 1]) / 2, 5)}
    return added


def to_tables(entries):
    kinds = ("delay", "slew", "energy")
    return {edge: {kind: grid({key: value[kind] for key, value in points.items()})
                   for kind in kinds if kind in next(iter(points.values()))}
            for edge, points in entries.items()}


def refine(sweeps, done, points, values, slews, loads, folder, vdd, leak_pw):
    """Tables of each sweep, with a second run for the rows and columns added at bends."""
    entries = {sweep.name: sweep.measure(done[sweep.name][0], points, vdd, leak_pw) for sweep in sweeps}
    extra, jobs = {}, []
    for sweep in sweeps:
        new_slews, new_loads = bends(entries[sweep.name])
        if not new_slews and not new_loads:
            continue
        all_slews, all_loads = sorted(set(slews) | set(new_slews)), sorted(set(loads) | set(new_loads))
        added = [point for point in sweep_points(sweep.key, values, all_slews, all_loads)
                 if point["slew"] in new_slews or load(point) in new_loads]
        extra[sweep.name] = added
        jobs.append(sweep.job(added, "_bends"))
    second = run_all(jobs, folder) if jobs else {}
    for name, added in extra.items():
        sweep = next(sweep for sweep in sweeps if sweep.name == name)
        for edge, found in sweep.measure(second[name + "_bends"][0], added, vdd, leak_pw).items():
            entries[name][edge].update(found)
    return {name: to_tables(found) for name, found in entries.items()}


def grid(values):
    slews = sorted({slew for slew, _ in values})
    loads = sorted({load for _, load in values})
    if len(values) != len(slews) * len(loads):
        raise SpiceError(f"table of {len(values)} points is not {len(slews)} by {len(loads)}")
    return {"index_1": slews, "index_2": loads,
            "values": [[values[(slew, load)] for load in loads] for slew in slews]}
