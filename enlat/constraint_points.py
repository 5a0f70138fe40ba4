import argparse
import hashlib
import re
import shutil
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import liberty, spice, word
from .characterise.jobs import corners

WORKING = (0.05, 0.002)                  # share of the value and ns past it at which the cell must work
SHORT = (0.3, 0.002)                     # share of the value and ns short of it at which it must be disturbed
BENCH = "benches/pgen_word.sp"
REPORT = "runs/constraint_points/report.txt"
BIT_START, WORD_START = 0.4e-9, 0.2e-9   # s before which no edge under test starts
SET_FALL = 0.2e-9                        # s, P's first pulse, which sets Q, ends here
SHARP = 0.02e-9                          # s, full ramp of an edge that is not under test
TOP = 0.5e-9                             # s of P at its rail in setup and hold runs
GAP = 0.2e-9                             # s between edges that must not overlap
SETTLE = 1.0e-9                          # s from the end of the last edge to the end of a run
FAR = 1.0e-9                             # s of WE from the edge, or of CLK low, in a reference run
LIMIT = 900                              # s an ngspice process may take
FOLLOW = 0.005                           # share of the supply by which a source may miss its waveform
BIT_PROBES = ["v(p)", "v(dn)", "v(q)"]
WORD_PROBES = ["v(clk)", "v(we)", "v(p7)", "v(pn7)"] + [f"v(q{bit})" for bit in range(word.BITS)]

Table = namedtuple("Table", "cell pin related timing_type kind")
Point = namedtuple("Point", "table index stated")
Run = namedtuple("Run", "name sources stop expect watch edge")
Row = namedtuple("Row", "corner point working disturbed at_working at_disturbed result")

BIT, PGEN = "enlat_bit", "enlat_pgen"
TABLES = [Table(BIT, "DN", "P", kind, edge) for kind in ("setup_falling", "hold_falling")
          for edge in ("rise_constraint", "fall_constraint")]
TABLES += [Table(BIT, "P", "P", "min_pulse_width", "rise_constraint")]
TABLES += [Table(PGEN, "WE", "CLK", kind, edge) for kind in ("setup_rising", "hold_rising")
           for edge in ("rise_constraint", "fall_constraint")]
TABLES += [Table(PGEN, "CLK", "CLK", "min_pulse_width", edge) for edge in ("rise_constraint", "fall_constraint")]


class PointError(RuntimeError):
    pass


def working(stated):
    share, least = WORKING
    return stated + max(share * abs(stated), least)


def disturbed(stated):
    share, least = SHORT
    return stated - max(share * abs(stated), least)


# LIBERTY

def read_points(text, table):
    """Every point of a constraint or width table as (constrained slew, related slew) or (slew,), in ns."""
    name = f"{table.cell} {table.pin} {table.timing_type} {table.kind}"
    try:
        body = liberty.timing(text, table.cell, table.pin, table.related, table.timing_type)
        found = re.search(re.escape(table.kind) + r"\s*\(\s*(\w+)\s*\)\s*\{", body)
        if not found:
            raise PointError("no such table")
        inner = liberty.groups(body, re.escape(table.kind) + r"\s*\(\s*\w+\s*\)")[0]
        variables = template(text, found.group(1))
        rows, columns = axis(inner, "index_1"), axis(inner, "index_2")
        if (columns is None) != (len(variables) == 1) or rows is None:
            raise PointError(f"its indices do not match template {found.group(1)}")
        if columns is None:
            return [Point(table, (first,), liberty.entry(body, table.kind, first)) for first in rows]
        points = [Point(table, (first, second), liberty.entry(body, table.kind, first, second))
                  for first in rows for second in columns]
    except (liberty.LibertyError, ValueError) as error:
        raise PointError(f"{name}: {error}") from None
    except PointError as error:
        raise PointError(f"{name}: {error}") from None
    if variables[0] == "related_pin_transition":
        points = [Point(table, point.index[::-1], point.stated) for point in points]
    return points


def template(text, name):
    """The variables of a table template, which must be the constrained and related pins' slews."""
    groups = liberty.groups(text, r"lu_table_template\s*\(\s*" + re.escape(name) + r"\s*\)")
    if len(groups) != 1:
        raise PointError(f"{len(groups)} templates named {name}")
    variables = [re.search(rf"variable_{count}\s*:\s*(\w+)\s*;", groups[0]) for count in (1, 2, 3)]
    variables = [found.group(1) for found in variables if found]
    allowed = {"constrained_pin_transition", "related_pin_transition"}
    if not variables or not set(variables) <= allowed or len(set(variables)) != len(variables):
        raise PointError(f"template {name} has variables {variables}, not the two pins' slews")
    return variables


def axis(group, name):
    found = re.search(name + r'\s*\(\s*"([^"]*)"\s*\)', group)
    if not found:
        return None
    values = [float(item) for item in found.group(1).split(",")]
    if len(set(values)) != len(values) or not all(numpy.isfinite(values)):
        raise PointError(f"{name} repeats a slew or holds one that is not finite")
    return values


def slew_share(text):
    """The share of the swing between the library's slew thresholds, which must be alike for both edges."""
    found = {}
    for end in ("lower", "upper"):
        matches = [re.search(rf"slew_{end}_threshold_pct_{edge}\s*:\s*([-\d.eE+]+)\s*;", text)
                   for edge in ("rise", "fall")]
        if None in matches or len({match.group(1) for match in matches}) != 1:
            raise PointError(f"the Liberty's {end} slew thresholds are missing or differ between edges")
        found[end] = float(matches[0].group(1))
    share = (found["upper"] - found["lower"]) / 100
    if not 0 < share <= 1:
        raise PointError(f"slew thresholds {found['lower']:g}% and {found['upper']:g}%")
    return share


def q_load(text):
    """The lightest load of the bit's P-to-Q tables in F, which loads Q in its runs."""
    try:
        group = liberty.timing(text, BIT, "Q", "P", "rising_edge")
        table = liberty.groups(group, r"cell_rise\s*\(\s*\w+\s*\)")
        loads = axis(table[0], "index_2") if table else None
    except (liberty.LibertyError, ValueError) as error:
        raise PointError(f"{BIT} Q: {error}") from None
    if not loads or min(loads) <= 0:
        raise PointError(f"{BIT} Q: its P-to-Q table has no positive loads")
    return min(loads) * 1e-12


def least_pulse(build, corner):
    """The longer of the word bench's least pulses writing 1 and 0 at a corner, in s."""
    path = Path(build) / "characterise" / corner / "word" / "word_least.txt"
    try:
        least = max(word.least_pulse(word.read_least(path)).values())
    except word.BenchError as error:
        raise PointError(f"least pulse: {error}") from None
    if not least > 0:
        raise PointError(f"least pulse: {least:.4g} s in {path}")
    return least


# WAVEFORMS OF THE SOURCES

def steps(first, edges):
    """PWL points of a level that moves through (50% time, full ramp, new level) edges."""
    points, level = [(0.0, first)], first
    for at, ramp, target in edges:
        points += [(at - ramp / 2, level), (at + ramp / 2, target)]
        level = target
    return points


def p_wave(rise, width, ramp):
    """P: high until SET_FALL, then a pulse whose 50% points are width apart.

    A pulse shorter than its full ramp is the two ramps clipped where they
    cross, so its 50% points stay width apart, as P is shaped in the bit's
    characterisation.
    """
    if width <= 0:
        raise PointError(f"a pulse of {width * 1e12:.4g} ps can't be run")
    start = rise - ramp / 2
    points = [(0.0, 1), (SET_FALL - SHARP / 2, 1), (SET_FALL + SHARP / 2, 0), (start, 0)]
    if width >= ramp:
        return points + [(start + ramp, 1), (start + width, 1), (start + width + ramp, 0)]
    return points + [(start + (width + ramp) / 2, (width + ramp) / (2 * ramp)), (start + width + ramp, 0)]


def clk_phase(first, at, width, ramp):
    """CLK from level first to the other rail at `at` and back width later, the two ramps added.

    A phase shorter than the full ramp does not reach the other rail, as in
    the hand-written word deck's sources.
    """
    if width <= 0:
        raise PointError(f"a phase of {width * 1e12:.4g} ps can't be run")
    other, start = 1 - first, at - ramp / 2
    height = first + (other - first) * min(1.0, width / ramp)
    return [(0.0, first), (start, first), (start + min(width, ramp), height), (start + max(width, ramp), height),
            (start + width + ramp, first)]


def inverse(points):
    return [(time, 1 - level) for time, level in points]


def pwl_values(points, vdd):
    """The points of a source as alter takes them; equal times must hold equal levels, and time must rise."""
    kept = [points[0]]
    for time, level in points[1:]:
        if abs(time - kept[-1][0]) < 1e-16 and abs(level - kept[-1][1]) < 1e-9:
            continue
        if time <= kept[-1][0]:
            raise PointError(f"a source's points do not rise in time at {time * 1e9:.4g} ns")
        kept.append((time, level))
    if kept[0][0] != 0:
        raise PointError("a source does not start at time 0")
    return " ".join(f"{time:.7g} {level * vdd:.6g}" for time, level in kept)


def follows(time, values, points, vdd, name):
    """The simulated source is the waveform that was asked for."""
    times, levels = zip(*points)
    wanted = numpy.interp(time, times, numpy.array(levels) * vdd)
    miss = float(numpy.max(numpy.abs(values - wanted)))
    if miss > FOLLOW * vdd:
        raise PointError(f"{name} misses its waveform by {miss:.3g} V")


# RUNS OF THE BIT

def bit_runs(table, value, ramps, name):
    """Runs of the bit at a setup, hold or width value in s; Q must end at run.expect, and hold it from run.watch."""
    rising = table.kind == "rise_constraint"
    if table.timing_type == "min_pulse_width":
        p_ramp, = ramps
        runs = []
        for level in (1, 0):
            at = BIT_START + SHARP / 2
            rise = at + SHARP / 2 + GAP + p_ramp / 2
            dn = steps(level, [(at, SHARP, 1 - level)])
            p = p_wave(rise, value, p_ramp)
            runs.append(Run(f"{name}_{level}", {"vp": p, "vpn": inverse(p), "vdn": dn},
                            rise + value + p_ramp / 2 + SETTLE, level, None, None))
        return runs
    d_ramp, p_ramp = ramps
    width = TOP + p_ramp
    if table.timing_type == "setup_falling":
        # DN moves value before P falls; Q ends at the complement of DN's new level
        before, after = (0, 1) if rising else (1, 0)
        fall = BIT_START + max(p_ramp / 2 + width, value + d_ramp / 2)
        dn = steps(before, [(fall - value, d_ramp, after)])
        stop = max(fall + p_ramp / 2, fall - value + d_ramp / 2) + SETTLE
        expect, watch = 1 - after, None
    else:
        # DN leaves its final level before the pulse, which writes Q, and comes back value after P falls
        final = 1 if rising else 0
        first = BIT_START + d_ramp / 2
        fall = max(first + d_ramp / 2 + GAP + p_ramp / 2 + width, first + d_ramp + GAP - value)
        dn = steps(final, [(first, d_ramp, 1 - final), (fall + value, d_ramp, final)])
        stop = max(fall + p_ramp / 2, fall + value + d_ramp / 2) + SETTLE
        expect, watch = final, fall
    p = p_wave(fall - width, width, p_ramp)
    return [Run(name, {"vp": p, "vpn": inverse(p), "vdn": dn}, stop, expect, watch, None)]


def bit_outcome(runs, waves, vdd):
    """Whether every run ends with Q within word.FULL of its rail, and held it from its watch, and what Q did."""
    works, seen = True, []
    for run in runs:
        time, q = waves[run.name]["time"], waves[run.name]["v(q)"]
        ends = abs(q[-1] - run.expect * vdd) <= word.FULL * vdd
        text = f"Q {q[-1]:.2f} V"
        if len(runs) > 1:
            text = f"Q to {run.expect} {q[-1]:.2f} V"
        if run.watch is not None:
            after = numpy.concatenate([numpy.interp([run.watch], time, q), q[time > run.watch]])
            if numpy.min(after) < vdd / 2 if run.expect else numpy.max(after) > vdd / 2:
                ends = False
                text = f"Q crossed half, ends {q[-1]:.2f} V"
        works &= bool(ends)
        seen.append(text)
    return works, ", ".join(seen)


# RUNS OF THE WORD

def word_runs(table, value, ramps, name):
    """A run of the word at a setup, hold or CLK phase in s; run.edge is the rising CLK that writes."""
    if table.timing_type == "min_pulse_width":
        clk_ramp, = ramps
        at = WORD_START + clk_ramp / 2
        stop = at + value + clk_ramp / 2 + SETTLE
        we = [(0.0, 1), (at, 1)]
        if table.kind == "rise_constraint":
            return [Run(name, {"vclk": clk_phase(0, at, value, clk_ramp), "vwe": we}, stop, None, None, None)]
        return [Run(name, {"vclk": clk_phase(1, at, value, clk_ramp), "vwe": we}, stop, None, None, at + value)]
    we_ramp, clk_ramp = ramps
    offset = -value if table.timing_type == "setup_rising" else value
    before, after = (0, 1) if table.kind == "rise_constraint" else (1, 0)
    at = WORD_START + max(clk_ramp / 2, we_ramp / 2 - offset)
    clk = steps(0, [(at, clk_ramp, 1)])
    we = steps(before, [(at + offset, we_ramp, after)])
    stop = max(at + clk_ramp / 2, at + offset + we_ramp / 2) + SETTLE
    return [Run(name, {"vclk": clk, "vwe": we}, stop, None, None, at)]


def writes(table):
    """A rising WE before the edge, a falling one after it and a low phase of CLK must write."""
    return (table.timing_type, table.kind) in (("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
                                               ("min_pulse_width", "fall_constraint"))


def margin_judged(table):
    return table.cell == PGEN and (table.timing_type, table.kind) == ("min_pulse_width", "rise_constraint")


def written(wave, vdd, edge):
    """CLK-to-Q of bit 7 in s from the edge, where every bit ended within word.FULL of its new rail, else None.

    Even bits are written to 1 and odd bits to 0. The second value says what was seen.
    """
    for bit in range(word.BITS):
        end = wave[f"v(q{bit})"][-1]
        if (end < (1 - word.FULL) * vdd) if bit % 2 == 0 else (end > word.FULL * vdd):
            return None, f"q{bit} ends {end:.2f} V"
    falls = spice.crossings(wave["time"], wave["v(q7)"], vdd / 2, "fall")
    falls = falls[falls > edge]
    if not len(falls):
        return None, "q7 fell before the edge"
    return float(falls[-1] - edge), "written"


def quiet(wave, vdd):
    """The bits whose Q crossed half the supply; even bits hold 0 and odd bits 1."""
    return [bit for bit in range(word.BITS)
            if (numpy.max(wave[f"v(q{bit})"]) > vdd / 2 if bit % 2 == 0 else numpy.min(wave[f"v(q{bit})"]) < vdd / 2)]


def margin(wave, vdd, least):
    """Bit 7's overlap of P above half the supply and PN below it, over the least pulse."""
    time = wave["time"]
    return word.overlap(time, wave["v(p7)"], wave["v(pn7)"], vdd / 2, time[0], time[-1]) / least


def word_outcome(table, runs, waves, vdd, least=None, reference=None):
    run = runs[0]
    wave = waves[run.name]
    if margin_judged(table):
        found = margin(wave, vdd, least)
        return found >= word.MARGIN, f"margin {found:.3f}"
    if not writes(table):
        crossed = quiet(wave, vdd)
        return not crossed, f"q{crossed[0]} crossed half" if crossed else "no Q crossed half"
    delay, text = written(wave, vdd, run.edge)
    if delay is None:
        return False, text
    growth = delay / reference
    return growth <= word.GROWTH, f"written, CLK-to-Q7 {growth:.3f} of far"


# TABLES

def table_runs(point, number, share):
    """The runs of one point by role: working, disturbed and, where a write is judged, reference."""
    make = bit_runs if point.table.cell == BIT else word_runs
    ramps = [slew * 1e-9 / share for slew in point.index]
    found = {"working": make(point.table, working(point.stated) * 1e-9, ramps, f"p{number}_working"),
             "disturbed": make(point.table, disturbed(point.stated) * 1e-9, ramps, f"p{number}_disturbed")}
    if point.table.cell == PGEN and writes(point.table):
        # WE far from the edge, or CLK long low, gives the CLK-to-Q of bit 7 that a write may grow from
        found["reference"] = make(point.table, FAR, ramps, f"p{number}_reference")
    return found


def header(title, corner, netlists):
    return [title, f".lib cornerMOSlv.lib mos_{corner['process']}"] + [
        f".include {Path(netlist).resolve()}" for netlist in netlists] + [
        f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def control(runs, probes, step, vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for run in runs:
        lines += [f"alter @{source}[pwl] = [ {pwl_values(points, vdd)} ]" for source, points in run.sources.items()]
        lines += [f"tran 1p {run.stop:.7g} 0 {step}", f"wrdata {run.name}.txt {' '.join(probes)}",
                  f'echo "ran {run.name}"', "destroy all"]
    return lines + [".endc", ".end", ""]


def bit_deck(corner, build, load, runs):
    lines = header(f"enlat_bit constraint points at {corner['name']}", corner, [netlist(build, BIT)]) + [
        "vdd VDD 0 {vdd}", "vss VSS 0 0", "vp P 0 pwl(0 0 1n 0)", "vpn PN 0 pwl(0 0 1n 0)", "vdn DN 0 pwl(0 0 1n 0)",
        "xbit DN P PN Q VDD VSS enlat_bit", f"cq Q 0 {load:.6g}"]
    return "\n".join(lines + control(runs, BIT_PROBES, "2p", corner["vdd"]))


def word_deck(corner, build, bench, runs):
    if not Path(bench).is_file():
        raise PointError(f"no {bench}")
    lines = header(f"enlat word constraint points at {corner['name']}", corner,
                   [netlist(build, BIT), netlist(build, PGEN)]) + [
        "vclk clk 0 pwl(0 0 1n 0)", "vwe we 0 pwl(0 0 1n 0)", f".include {Path(bench).resolve()}"]
    return "\n".join(lines + control(runs, WORD_PROBES, "5p", corner["vdd"]))


def netlist(build, cell):
    path = Path(build) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise PointError(f"no {path}: run make")
    return path


def finished(log, names, where="the log"):
    """Every run named has its 'ran NAME' line in the log, once."""
    seen = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["ran"]:
            if len(words) != 2:
                raise PointError(f"the line {line.strip()!r} in {where} is not 'ran' and a run's name")
            seen.append(words[1])
    repeated = sorted({name for name in seen if seen.count(name) > 1})
    missing = [name for name in names if name not in seen]
    if repeated or missing:
        raise PointError(f"runs {missing} did not finish and runs {repeated} finished twice in {where}")


def measure(points, runs, waves, vdd, least):
    """(works at the working value, seen, works at the disturbed value, seen) of each point."""
    found = []
    for number, point in enumerate(points):
        mine = runs[number]
        if point.table.cell == BIT:
            found.append(bit_outcome(mine["working"], waves, vdd) + bit_outcome(mine["disturbed"], waves, vdd))
            continue
        reference = None
        if writes(point.table):
            run = mine["reference"][0]
            reference, text = written(waves[run.name], vdd, run.edge)
            if reference is None or reference <= 0:
                raise PointError(f"point {point.index}: the reference run did not write ({text})")
        found.append(word_outcome(point.table, mine["working"], waves, vdd, least, reference)
                     + word_outcome(point.table, mine["disturbed"], waves, vdd, least, reference))
    return found


def check_table(corner, table, text, build, folder, bench=BENCH):
    """Rows of one table at a corner, from one ngspice process; a table that can't be read raises PointError."""
    points = read_points(text, table)
    try:
        share = slew_share(text)
        least = least_pulse(build, corner["name"]) if margin_judged(table) else None
        runs = [table_runs(point, number, share) for number, point in enumerate(points)]
        flat = [run for mine in runs for role in ("reference", "working", "disturbed") for run in mine.get(role, [])]
        if table.cell == BIT:
            deck, probes = bit_deck(corner, build, q_load(text), flat), BIT_PROBES
            drawn = {"vp": "v(p)", "vdn": "v(dn)"}
        else:
            deck, probes = word_deck(corner, build, bench, flat), WORD_PROBES
            drawn = {"vclk": "v(clk)", "vwe": "v(we)"}
        folder = spice.prepare(folder)
        log = spice.run(folder, deck, limit=LIMIT)
        finished(log, [run.name for run in flat], folder / "run.log")
        waves = {}
        for run in flat:
            time, columns = spice.read_wave(folder / f"{run.name}.txt", probes)
            waves[run.name] = {"time": time, **columns}
            for source, probe in drawn.items():
                follows(time, columns[probe], run.sources[source], corner["vdd"], f"{run.name} {probe}")
        outcomes = measure(points, runs, waves, corner["vdd"], least)
    except (PointError, spice.SpiceError, word.BenchError) as error:
        return [Row(corner["name"], point, working(point.stated), disturbed(point.stated), "", "", f"error: {error}")
                for point in points]
    return [Row(corner["name"], point, working(point.stated), disturbed(point.stated), seen_working, seen_short,
                "pass" if works and not short_works else "fail")
            for point, (works, seen_working, short_works, seen_short) in zip(points, outcomes)]


# REPORT

def label(table):
    edges = ("high", "low") if table.timing_type == "min_pulse_width" else ("rise", "fall")
    return f"{table.pin} {table.timing_type} {edges[table.kind == 'fall_constraint']}"


def slews(point):
    table = point.table
    if len(point.index) == 1:
        return f"{table.pin} {point.index[0]:g}"
    return f"{table.pin} {point.index[0]:g} {table.related} {point.index[1]:g}"


def report(rows, unread, sources, cpu):
    lines = ["Generated by python3 -m enlat.constraint_points (make constraint-points) from "
             + " and ".join(f"{path} (sha256 {digest[:12]})" for path, digest in sources) + "; do not edit.",
             "Values in ps. A point passes where the cell works at the working value and is disturbed at the "
             "disturbed one.", ""]
    table = [["corner", "cell", "table", "slews (ns)", "stated", "working", "disturbed", "at working",
              "at disturbed", "result"]]
    for row in rows:
        table.append([row.corner, row.point.table.cell, label(row.point.table), slews(row.point),
                      f"{row.point.stated * 1e3:.1f}", f"{row.working * 1e3:.1f}", f"{row.disturbed * 1e3:.1f}",
                      row.at_working, row.at_disturbed, row.result])
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    lines += [f"not run: {text}" for text in unread]
    failed = sum(row.result != "pass" for row in rows)
    lines += ["", f"ngspice CPU time: {cpu}", f"{len(rows)} points, {failed} failed"
              + f", {len(unread)} tables not read" * bool(unread)]
    return "\n".join(lines) + "\n"


def run_checks(names, build, lib, folder, jobs, bench=BENCH):
    known = corners()
    tasks, unread, sources = [], [], []
    for name in names:
        path = Path(lib) / f"enlat_{name}.lib"
        if name not in known:
            unread.append(f"corner {name} is not in the limits")
            continue
        try:
            text = path.read_text()
        except OSError:
            unread.append(f"no {path}")
            continue
        sources.append((str(path), hashlib.sha256(text.encode()).hexdigest()))
        tasks += [(known[name], table, text) for table in TABLES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, table, pool.submit(_checked, corner, table, text, build,
                                               Path(folder) / corner["name"] / run_folder(table), bench))
                   for corner, table, text in tasks]
        rows = []
        for corner, table, future in futures:
            found, error = future.result()
            if error:
                unread.append(f"{corner['name']} {error}")
            rows += found
    return rows, unread, sources


def run_folder(table):
    return f"{table.cell}_{table.pin}_{table.timing_type}_{table.kind.split('_')[0]}".lower()


def _checked(corner, table, text, build, folder, bench):
    try:
        return check_table(corner, table, text, build, folder, bench), None
    except PointError as error:
        return [], str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.constraint_points")
    parser.add_argument("--corner", action="append", help="default: tt and ss")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args(argv)
    folder = Path(args.build) / "constraint_points"
    shutil.rmtree(folder, ignore_errors=True)
    rows, unread, sources = run_checks(args.corner or ["tt", "ss"], args.build, args.lib, folder, args.jobs)
    try:
        cpu = f"{spice.cpu_seconds(folder):.0f} s"
    except spice.SpiceError as error:
        cpu = f"not known ({error})"
    text = report(rows, unread, sources, cpu)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    failed = sum(row.result != "pass" for row in rows)
    if failed or unread or not rows:
        print(f"enlat.constraint_points: {failed} points failed, {len(unread)} tables not read", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
