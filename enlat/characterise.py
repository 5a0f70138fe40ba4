"""Characterise enlat_bit and enlat_rport on their `signoff extract` netlists.

    python3 -m enlat.characterise [--corner tt] [--jobs N] [--out build]

Each arc table is one ngspice process that loops over its points, with one
thread and its own run folder under build/characterise/CORNER/. The figures go
to build/characterise/CORNER.json, which enlat.liberty turns into Liberty.
"""

import argparse
import json
import os
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice
from .spice import SpiceError

LIMITS = "signoff/enlat.limits.toml"
LOWER, UPPER = 0.2, 0.8                  # slew thresholds, as in the Liberty header
RAMP = 1.0 / (UPPER - LOWER)             # full swing of a straight ramp over its slew

SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6]     # ns, 20-80%
BIT_LOADS = [0.0005, 0.002, 0.005, 0.012, 0.03]     # pF on Q
RBL_LOADS = [0.005, 0.015, 0.03, 0.06, 0.12]        # pF on RBL
CONSTRAINT_SLEWS = [0.01, 0.1, 0.4]      # ns, data and enable
PIN_SLEW = 0.04                          # ns, for capacitance and pin energy
PULL = "100k"                            # pulls a disabled RBL to the other rail
RELEASE = 0.1                            # share of the supply a released RBL moves to count as off
BEND = 0.05                              # a point this far off its neighbours' chord is a bend
SETTLED = 0.02                           # share of the supply an arc's output may lack at the end
SEARCH_STEPS = 14                        # bisection steps, 0.06 ps resolution on 1 ns
SEARCH_RANGE = {"setup": (-0.3, 1.2), "hold": (-0.6, 0.4), "width": (0.0, 1.0)}   # ns
FLAT_TOP = 0.3                           # ns of P held high in setup and hold runs


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise SpiceError(f"{path}: corner {corner} lacks name, process, vdd or temp")
        found[corner["name"]] = corner
    return found


def ramp(start, slew):
    return start, start + slew * RAMP * 1e-9


# DECKS

def header(cell, corner, netlist, params):
    lines = [f"{cell} characterisation at {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             # gear keeps the supply current free of the trapezoidal rule's ringing
             ".option method=gear"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0"]
    return lines


def sweep_control(points, probes, tstop):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for index, point in enumerate(points):
        lines += [f"alterparam {name} = {value}" for name, value in point.items()]
        lines += ["reset", f"tran 0.5p {tstop}n 0 2p",
                  f"wrdata point_{index}.txt {' '.join(probes)}", "destroy all"]
    return lines + [".endc", ".end", ""]


def search_control(searches, vdd, judge_node, judge_time):
    """Bisection in ngspice: each search names its point, searched param, range and sense.

    The two ends are run first and echoed, so that a search that did not bracket
    its boundary is seen by the caller and not taken as a figure. A search with a
    sixth entry, a time in ns, judges the level from then on instead of at the end.
    """
    lines = [".control", f"save v({judge_node})", "setplot const"]
    for search in searches:
        name, point, param, (low, high), written_high = search[:5]
        watch = search[5] if len(search) > 5 else None
        lines += [f"alterparam {key} = {value}" for key, value in point.items()]
        test = f"qend > {vdd / 2}" if written_high else f"qend < {vdd / 2}"
        if watch is None:
            judge = f"meas tran qend find v({judge_node}) at={judge_time}n"
        else:
            # a level that must stand may not cross half the supply even for a moment
            extreme = "min" if written_high else "max"
            judge = f"meas tran qend {extreme} v({judge_node}) from={watch:.6g}n to={judge_time}n"
        for end, value in (("low", low), ("high", high)):
            lines += [f"alterparam {param} = {value}e-9", "reset",
                      f"tran 0.5p {judge_time + 0.1}n 0 2p", judge,
                      f"if {test}", f"  echo \"end {name} {end} 1\"", "else",
                      f"  echo \"end {name} {end} 0\"", "end", "destroy all"]
        lines += [f"let lo = {low}e-9", f"let hi = {high}e-9", "let step = 0",
                  f"while step < {SEARCH_STEPS}", "  let mid = (lo + hi) / 2",
                  f"  alterparam {param} = $&mid", "  reset",
                  f"  tran 0.5p {judge_time + 0.1}n 0 2p", f"  {judge}",
                  f"  if {test}", "    let const.hi = const.mid", "  else",
                  "    let const.lo = const.mid", "  end", "  destroy all",
                  "  let step = step + 1", "end", f"echo \"result {name} $&lo $&hi\""]
    return lines + [".endc", ".end", ""]


# RUNS

class Job:
    def __init__(self, name, deck, count=None, searches=None):
        self.name, self.deck, self.count, self.searches = name, deck, count, searches


def run_job(job, folder):
    folder = spice.prepare(folder)
    with spice.SLOTS:
        log = spice.run(folder, job.deck)
    if job.searches is not None:
        return folder, parse_searches(log, job.searches, folder / "run.log")
    if job.count == 0:
        return folder, log
    missing = [index for index in range(job.count) if not (folder / f"point_{index}.txt").is_file()]
    if missing:
        raise SpiceError(f"{job.name}: points {missing} wrote no data; see {folder / 'run.log'}")
    return folder, None


def parse_searches(log, names, where="the log"):
    """Boundaries from 'end' and 'result' lines; the passing end is the second value."""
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


# ENLAT_BIT

def bit_sweeps(corner, netlist):
    """P rising to Q, and DN to Q while P is high, both directions; dv is the level Q goes to."""
    params = {"slew": 0.04, "cl": "2f", "dv": 1}
    # P is high until 0.3 ns to write !dv, DN moves to !dv at 0.5 ns, P rises at 1 ns
    enable = header("enlat_bit", corner, netlist, params) + [
        "vdn DN 0 pwl(0 {dv*vdd} 0.5n {dv*vdd} 0.52n {(1-dv)*vdd})",
        f"vp P 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.32n 0 1n 0 {{1n+slew*{RAMP}*1e-9}} {{vdd}})",
        f"vpn PN 0 pwl(0 0 0.3n 0 0.32n {{vdd}} 1n {{vdd}} {{1n+slew*{RAMP}*1e-9}} 0)",
        "xdut DN P PN Q VDD VSS enlat_bit", "cl Q 0 {cl}"]
    data = header("enlat_bit", corner, netlist, params) + [
        f"vdn DN 0 pwl(0 {{dv*vdd}} 1n {{dv*vdd}} {{1n+slew*{RAMP}*1e-9}} {{(1-dv)*vdd}})",
        "vp P 0 {vdd}", "vpn PN 0 0",
        "xdut DN P PN Q VDD VSS enlat_bit", "cl Q 0 {cl}"]
    stop = 1.0 + max(SLEWS) * RAMP + 2.0
    return [Sweep("p_q", enable, ["v(p)", "v(q)", "i(vdd)"], "dv", {1: ("rise", "rise"), 0: ("rise", "fall")}, stop),
            Sweep("dn_q", data, ["v(dn)", "v(q)", "i(vdd)"], "dv", {1: ("fall", "rise"), 0: ("rise", "fall")}, stop)]


def step(center, slew):
    """A straight ramp from 0 to 1, its 50% point at center; a B-source expression."""
    return f"max(0, min(1, (time - ({center})) / ({slew}*{RAMP}*1e-9) + 0.5))"


def bit_search_job(corner, netlist, slews):
    """Setup and hold of DN against P falling, and the least P pulse that writes, by bisection.

    P and DN are B-sources built from straight ramps, so that each edge keeps its
    50% point where it is set however short the pulse. P first sets Q to !n0
    until 0.2 ns, then rises at 1.5 ns and falls wp later. DN moves from n0 to n1
    tsu before P falls and to n2 th after it. Tables are named by DN's edge.
    """
    params = {"sd": 0.04, "sp": 0.04, "n0": 0, "n1": 1, "n2": 1, "tsu": 1.4e-9, "th": 2e-9, "wp": 0.4e-9}
    fall = "1.5e-9+wp"
    p_wave = (f"{{vdd}} * (1 - {step('0.2e-9', 0.01)}"
              f" + min({step('1.5e-9', '{sp}')}, 1 - {step('{' + fall + '}', '{sp}')}))")
    dn_wave = (f"{{vdd}} * ({{n0}} + ({{n1}}-{{n0}}) * {step('{' + fall + '-tsu}', '{sd}')}"
               f" + ({{n2}}-{{n1}}) * {step('{' + fall + '+th}', '{sd}')})")
    lines = header("enlat_bit", corner, netlist, params) + [
        f"bp P 0 v = {p_wave}", "bpn PN 0 v = {vdd} - v(P)", f"bdn DN 0 v = {dn_wave}",
        "xdut DN P PN Q VDD VSS enlat_bit", f"cl Q 0 {BIT_LOADS[0]}p"]
    tables = {}
    for value in (1, 0):
        edge = "rise" if value else "fall"
        for i, sd in enumerate(slews):
            for j, sp in enumerate(slews):
                # a slow P needs its whole ramp on top of the flat top to write at ss
                wp = (FLAT_TOP + sp * RAMP) * 1e-9
                # setup: Q goes from value to !value only if DN came early enough
                point = {"sd": sd, "sp": sp, "wp": wp, "n0": 1 - value, "n1": value, "n2": value, "th": 2e-9}
                tables.setdefault(f"setup_{edge}", []).append(
                    (f"setup_{edge}_{i}_{j}", point, "tsu", SEARCH_RANGE["setup"], not value))
                # hold: DN written as !value, then moves to value; Q must stay value
                point = {"sd": sd, "sp": sp, "wp": wp, "n0": value, "n1": 1 - value, "n2": value,
                         "tsu": wp + 1.0e-9}
                tables.setdefault(f"hold_{edge}", []).append(
                    (f"hold_{edge}_{i}_{j}", point, "th", SEARCH_RANGE["hold"], bool(value),
                     1.5 + wp * 1e9))
        for j, sp in enumerate(slews):
            point = {"sd": 0.04, "sp": sp, "n0": 1 - value, "n1": value, "n2": value,
                     "tsu": 1.0e-9, "th": 2e-9}
            tables.setdefault("width", []).append(
                (f"width_{edge}_{j}", point, "wp", SEARCH_RANGE["width"], not value))
    return [Job(name, "\n".join(lines + search_control(searches, corner["vdd"], "q", 4.5)),
                searches=[search[0] for search in searches])
            for name, searches in tables.items()]


def bit_pin_job(corner, netlist):
    """Pin capacitance and energy with Q unchanged.

    P sets Q to 0, DN toggles at 1 and 2 ns while P is low, and P pulses from 3
    to 4 ns while DN is !Q.
    """
    p_events = [(0, 1), (0.3e-9, 0), (3e-9, 1), (4e-9, 0)]
    dn_events = [(0, 1), (1e-9, 0), (2e-9, 1)]
    lines = (header("enlat_bit", corner, netlist, {})
             + _pin_sources("P", p_events) + _pin_sources("DN", dn_events, single=True)
             + ["xdut DN P PN Q VDD VSS enlat_bit", "cl Q 0 2f"])
    probes = ["v(q)", "i(vdd)", "i(vp)", "i(vpn)", "i(vdn)"]
    return Job("pins", "\n".join(lines + sweep_control([{}], probes, 6)), 1)


def _pin_sources(name, events, single=False):
    """Edges from 1 to 4 ns at the pin slew, others sharp."""
    def points(invert):
        level = events[0][1] ^ invert
        text = [f"0 {{{level}*vdd}}"]
        for time, target in events[1:]:
            target ^= invert
            slew = PIN_SLEW if 0.9e-9 < time < 4.5e-9 else 0.01
            start, stop = ramp(time, slew)
            text += [f"{start:.6g} {{{level}*vdd}}", f"{stop:.6g} {{{target}*vdd}}"]
            level = target
        return "pwl(" + " ".join(text) + ")"
    low = name.lower()
    if single:
        return [f"v{low} {name} 0 {points(0)}"]
    return [f"v{low} {name} 0 {points(0)}", f"v{low}n {name}N 0 {points(1)}"]


BIT_LEAKAGE = ["!P&!DN&!Q", "!P&DN&!Q", "!P&!DN&Q", "!P&DN&Q", "P&DN&!Q", "P&!DN&Q"]
RPORT_LEAKAGE = ["!RWL&!A&!RBL", "!RWL&!A&RBL", "!RWL&A&!RBL", "!RWL&A&RBL", "RWL&!A", "RWL&A"]


def levels(when):
    """Pin levels of a state written as a product of pins, such as '!P&D&Q'."""
    found = {}
    for term in when.split("&"):
        name = term.lstrip("!")
        if not name.isalnum() or name in found:
            raise SpiceError(f"state {when!r} is not a product of distinct pins")
        found[name] = 0 if term.startswith("!") else 1
    return found


def leakage_job(cell, corner, netlist, states):
    """Supply current of each state from an operating point, with the stored nodes set."""
    if cell == "enlat_bit":
        params = {"p": 0, "dn": 0, "q": 0}
        lines = header(cell, corner, netlist, params) + [
            "vp P 0 {p*vdd}", "vpn PN 0 {(1-p)*vdd}", "vdn DN 0 {dn*vdd}",
            "xdut DN P PN Q VDD VSS enlat_bit", ".nodeset v(Q)={q*vdd} v(xdut.qn)={(1-q)*vdd}"]
    else:
        # a disabled port sees RBL held by a source; an enabled one drives it alone
        params = {"rwl": 0, "a": 0, "rbl": 0, "held": 1}
        lines = header(cell, corner, netlist, params) + [
            "va A 0 {a*vdd}", "vrwl RWL 0 {rwl*vdd}", "vrwln RWLN 0 {(1-rwl)*vdd}",
            "vrbl RBLS 0 {rbl*vdd}", "rrbl RBLS RBL {held > 0.5 ? 1 : 1e15}",
            "xdut A RWL RWLN RBL VDD VSS enlat_rport"]
    control = [".control"]
    for index, when in enumerate(states):
        point = {name.lower(): value for name, value in levels(when).items()}
        if cell == "enlat_rport":
            point.setdefault("rbl", 1 - point["a"])
            point["held"] = 1 - point["rwl"]
        control += [f"alterparam {name} = {value}" for name, value in point.items()]
        control += ["reset", "op", "let drawn = -vdd#branch", f"echo \"leak {index} $&drawn\"", "destroy all"]
    return Job("leakage", "\n".join(lines + control + [".endc", ".end", ""]), searches=None, count=0)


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


# ENLAT_RPORT

def rport_sweeps(corner, netlist):
    """A to RBL while RWL is high, RWL rising onto an RBL held at the other rail, and RWL falling."""
    params = {"slew": 0.04, "cl": "20f", "av": 0}
    edge = f"{{1n+slew*{RAMP}*1e-9}}"
    data = header("enlat_rport", corner, netlist, params) + [
        f"va A 0 pwl(0 {{(1-av)*vdd}} 1n {{(1-av)*vdd}} {edge} {{av*vdd}})",
        "vrwl RWL 0 {vdd}", "vrwln RWLN 0 0",
        "xdut A RWL RWLN RBL VDD VSS enlat_rport", "cl RBL 0 {cl}"]
    # RBL starts at av, the rail it leaves once RWL drives it to !av
    enable = header("enlat_rport", corner, netlist, params) + [
        "va A 0 {av*vdd}",
        f"vrwl RWL 0 pwl(0 0 1n 0 {edge} {{vdd}})",
        f"vrwln RWLN 0 pwl(0 {{vdd}} 1n {{vdd}} {edge} 0)",
        "xdut A RWL RWLN RBL VDD VSS enlat_rport", "cl RBL 0 {cl}",
        ".ic v(RBL)={av*vdd}"]
    # RBL leaves the rail it was driven to through a pull to the other rail once RWL falls
    disable = header("enlat_rport", corner, netlist, params) + [
        "va A 0 {av*vdd}",
        f"vrwl RWL 0 pwl(0 {{vdd}} 1n {{vdd}} {edge} 0)",
        f"vrwln RWLN 0 pwl(0 0 1n 0 {edge} {{vdd}})",
        "xdut A RWL RWLN RBL VDD VSS enlat_rport", "cl RBL 0 {cl}",
        "vpull PULL 0 {av*vdd}", f"rpull RBL PULL {PULL}"]
    stop = 1.0 + max(SLEWS) * RAMP + 6.0
    return [Sweep("a_rbl", data, ["v(a)", "v(rbl)", "i(vdd)"], "av", {0: ("fall", "rise"), 1: ("rise", "fall")}, stop),
            Sweep("rwl_rbl", enable, ["v(rwl)", "v(rbl)", "i(vdd)"], "av",
                  {0: ("rise", "rise"), 1: ("rise", "fall")}, stop),
            Sweep("rwl_rbl_off", disable, ["v(rwl)", "v(rbl)", "i(vdd)"], "av",
                  {0: ("fall", "fall"), 1: ("fall", "rise")}, stop, release=True)]


def rport_pin_jobs(corner, netlist):
    """Capacitance and pin energy of the read port.

    With RWL low, A toggles at 1 and 2 ns and a source moves RBL at 3 and 4 ns.
    With RBL free on 10 fF, RWL toggles at 1 and 2 ns while RBL is already high.
    """
    disabled = (header("enlat_rport", corner, netlist, {})
                + _pin_sources("A", [(0, 0), (1e-9, 1), (2e-9, 0)], single=True)
                + _pin_sources("RWL", [(0, 0)])
                + _pin_sources("RBL", [(0, 0), (3e-9, 1), (4e-9, 0)], single=True)
                + ["xdut A RWL RWLN RBL VDD VSS enlat_rport"])
    enabled = (header("enlat_rport", corner, netlist, {})
               + _pin_sources("A", [(0, 0)], single=True)
               + _pin_sources("RWL", [(0, 1), (0.3e-9, 0), (1e-9, 1), (2e-9, 0)])
               + ["xdut A RWL RWLN RBL VDD VSS enlat_rport", "cl RBL 0 10f"])
    return [Job("pins", "\n".join(disabled + sweep_control(
                [{}], ["v(rbl)", "i(vdd)", "i(va)", "i(vrbl)"], 6)), 1),
            Job("pins_enabled", "\n".join(enabled + sweep_control(
                [{}], ["v(rbl)", "i(vdd)", "i(vrwl)", "i(vrwln)"], 4)), 1)]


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


def release_point(path, vdd, edge_out, start=0.9e-9):
    """RWL at 50% to RBL leaving its driven level by RELEASE of the supply, in ns.

    The driven level is RBL's at start, before RWL begins to fall.
    """
    time, wave = spice.read_wave(path, ["v(rwl)", "v(rbl)", "i(vdd)"])
    t_in = spice.crossing(time, wave["v(rwl)"], 0.5 * vdd, "fall", start)
    driven = float(numpy.interp(start, time, wave["v(rbl)"]))
    level = driven + RELEASE * vdd if edge_out == "rise" else driven - RELEASE * vdd
    # under a slow RWL the port lets go before RWL is half way, and the delay is negative
    return (spice.crossing(time, wave["v(rbl)"], level, edge_out, start) - t_in) * 1e9


class Sweep:
    """One arc table's deck, what it probes, and which edges its key selects."""

    def __init__(self, name, lines, probes, key, edges, stop, release=False):
        self.name, self.lines, self.probes, self.key = name, lines, probes, key
        self.edges, self.stop, self.release = edges, stop, release

    def job(self, points, suffix=""):
        deck = "\n".join(self.lines + sweep_control(points, self.probes, self.stop))
        return Job(self.name + suffix, deck, len(points))

    def measure(self, folder, points, vdd, leak_pw):
        """{output edge: {(slew, load): {delay, slew, energy}}} of the points in folder."""
        found = {}
        for index, point in enumerate(points):
            edge_in, edge_out = self.edges[point[self.key]]
            load = float(point["cl"].rstrip("p"))
            path = Path(folder) / f"point_{index}.txt"
            if self.release:
                delay = release_point(path, vdd, edge_out)
                # as in the kit's three-state cells, a released output's transition is given as its delay
                entry = {"delay": delay, "slew": delay}
            else:
                delay, slew, drawn = arc_point(path, self.probes, vdd, edge_in, edge_out, load, leak_pw)
                entry = {"delay": delay, "slew": slew, "energy": drawn}
            found.setdefault(edge_out, {})[(point["slew"], load)] = entry
        return found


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
                 if point["slew"] in new_slews or float(point["cl"].rstrip("p")) in new_loads]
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


def capacitance(time, current, vdd, start, stop, rising):
    """Charge a source gives a pin over an edge, over the swing, in pF."""
    moved = spice.charge(time, current, start, stop)
    value = (moved if rising else -moved) / vdd * 1e12
    if not value > 0:
        raise SpiceError(f"capacitance of {value:.4g} pF between {start:.4g} and {stop:.4g} s")
    return value


def pin_energy(time, current, vdd, start, leak_pw):
    """Energy in pJ over the nanosecond from start, less leakage."""
    return (spice.energy(time, current, vdd, start, start + 0.95e-9) - leak_pw * 1e-12 * 0.95e-9) * 1e12


# CORNERS

def area(lef):
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 4)
    raise SpiceError(f"{lef}: no SIZE line")


def run_all(jobs, folder):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {job.name: pool.submit(run_job, job, Path(folder) / job.name) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def constraint(found, kind, edge, slews):
    return {"index_1": slews, "index_2": slews,
            "values": [[found[f"{kind}_{edge}_{i}_{j}"] for j in range(len(slews))]
                       for i in range(len(slews))]}


def extracted(build, cell):
    netlist = Path(build) / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise SpiceError(f"no {netlist}: run make extract")
    return netlist


def characterise_bit(corner, build):
    vdd = corner["vdd"]
    netlist = extracted(build, "enlat_bit")
    sweeps = bit_sweeps(corner, netlist)
    points = sweep_points("dv", (1, 0), SLEWS, BIT_LOADS)
    # the bisections take longest, so they queue first
    jobs = bit_search_job(corner, netlist, CONSTRAINT_SLEWS) + [sweep.job(points) for sweep in sweeps] + [
        bit_pin_job(corner, netlist), leakage_job("enlat_bit", corner, netlist, BIT_LEAKAGE)]
    folder = Path(build) / "characterise" / corner["name"] / "enlat_bit"
    done = run_all(jobs, folder)

    result = {"cell": "enlat_bit", "area": area(Path(build) / "lef" / "enlat_bit.lef"),
              "leakage": parse_leakage(done["leakage"][1], BIT_LEAKAGE, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result.update(refine(sweeps, done, points, (1, 0), SLEWS, BIT_LOADS, folder, vdd, mean))
    searched = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width"):
        searched.update(done[name][1])
    for kind in ("setup", "hold"):
        result[kind] = {edge: constraint(searched, kind, edge, CONSTRAINT_SLEWS) for edge in ("rise", "fall")}
    result["width"] = {"index_1": CONSTRAINT_SLEWS,
                       "values": [max(searched[f"width_rise_{j}"], searched[f"width_fall_{j}"])
                                  for j in range(len(CONSTRAINT_SLEWS))]}

    time, wave = spice.read_wave(done["pins"][0] / "point_0.txt",
                                 ["v(q)", "i(vdd)", "i(vp)", "i(vpn)", "i(vdn)"])
    quiet = result["leakage"]["!P&DN&!Q"]
    caps = {}
    for pin, source, first in (("DN", "i(vdn)", 1e-9), ("P", "i(vp)", 3e-9), ("PN", "i(vpn)", 3e-9)):
        rises_first = pin == "P"
        one = capacitance(time, wave[source], vdd, first - 0.05e-9, first + 0.9e-9, rises_first)
        two = capacitance(time, wave[source], vdd, first + 0.95e-9, first + 1.9e-9, not rises_first)
        caps[pin] = {"rise": one if rises_first else two, "fall": two if rises_first else one}
    result["capacitance"] = caps
    energies = {}
    for pin, first in (("DN", 1e-9), ("P", 3e-9)):
        one = pin_energy(time, wave["i(vdd)"], vdd, first - 0.05e-9, quiet)
        two = pin_energy(time, wave["i(vdd)"], vdd, first + 0.95e-9, quiet)
        energies[pin] = {"rise": one, "fall": two} if pin == "P" else {"rise": two, "fall": one}
    result["pin_energy"] = energies
    return result


def characterise_rport(corner, build):
    vdd = corner["vdd"]
    netlist = extracted(build, "enlat_rport")
    sweeps = rport_sweeps(corner, netlist)
    points = sweep_points("av", (0, 1), SLEWS, RBL_LOADS)
    folder = Path(build) / "characterise" / corner["name"] / "enlat_rport"
    done = run_all([sweep.job(points) for sweep in sweeps] + rport_pin_jobs(corner, netlist)
                   + [leakage_job("enlat_rport", corner, netlist, RPORT_LEAKAGE)], folder)

    result = {"cell": "enlat_rport", "area": area(Path(build) / "lef" / "enlat_rport.lef"),
              "leakage": parse_leakage(done["leakage"][1], RPORT_LEAKAGE, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result.update(refine(sweeps, done, points, (0, 1), SLEWS, RBL_LOADS, folder, vdd, mean))

    time, wave = spice.read_wave(done["pins"][0] / "point_0.txt", ["v(rbl)", "i(vdd)", "i(va)", "i(vrbl)"])
    quiet = result["leakage"]["!RWL&!A&!RBL"]
    caps = {"A": {"rise": capacitance(time, wave["i(va)"], vdd, 0.95e-9, 1.9e-9, True),
                  "fall": capacitance(time, wave["i(va)"], vdd, 1.95e-9, 2.9e-9, False)},
            "RBL": {"rise": capacitance(time, wave["i(vrbl)"], vdd, 2.95e-9, 3.9e-9, True),
                    "fall": capacitance(time, wave["i(vrbl)"], vdd, 3.95e-9, 4.9e-9, False)}}
    energies = {"A": {"rise": pin_energy(time, wave["i(vdd)"], vdd, 0.95e-9, quiet),
                      "fall": pin_energy(time, wave["i(vdd)"], vdd, 1.95e-9, quiet)}}

    time, wave = spice.read_wave(done["pins_enabled"][0] / "point_0.txt",
                                 ["v(rbl)", "i(vdd)", "i(vrwl)", "i(vrwln)"])
    caps["RWL"] = {"rise": capacitance(time, wave["i(vrwl)"], vdd, 0.95e-9, 1.9e-9, True),
                   "fall": capacitance(time, wave["i(vrwl)"], vdd, 1.95e-9, 2.9e-9, False)}
    caps["RWLN"] = {"fall": capacitance(time, wave["i(vrwln)"], vdd, 0.95e-9, 1.9e-9, False),
                    "rise": capacitance(time, wave["i(vrwln)"], vdd, 1.95e-9, 2.9e-9, True)}
    energies["RWL"] = {"rise": pin_energy(time, wave["i(vdd)"], vdd, 0.95e-9, quiet),
                       "fall": pin_energy(time, wave["i(vdd)"], vdd, 1.95e-9, quiet)}
    result["capacitance"], result["pin_energy"] = caps, energies
    return result


def characterise(chosen, build="build", workers=None):
    """Every cell at every chosen corner, all at once; one JSON file per corner."""
    from .characterise_pgen import characterise_pgen, largest_load
    # the cores this process may use, which taskset and CI runners can make fewer than the machine's
    spice.SLOTS = threading.BoundedSemaphore(workers or len(os.sched_getaffinity(0)))
    functions = {"bit": characterise_bit, "rport": characterise_rport, "pgen": characterise_pgen}
    # the bit's largest load holds at every corner of the specification, Liberty or not
    every = corners()
    with ThreadPoolExecutor(max_workers=len(functions) * len(chosen) + len(every)) as pool:
        loads = [pool.submit(largest_load, corner, build) for corner in every.values()]
        futures = {(corner["name"], cell): pool.submit(function, corner, build)
                   for corner in chosen for cell, function in functions.items()}
        results = {key: future.result() for key, future in futures.items()}
        largest = min(future.result() for future in loads)
    written = []
    for corner in chosen:
        results[(corner["name"], "bit")]["max_capacitance"] = largest * 1e12
        cells = [results[(corner["name"], cell)] for cell in functions]
        data = {"corner": corner, "thresholds": {"lower": LOWER * 100, "upper": UPPER * 100}, "cells": cells}
        out = Path(build) / "characterise" / f"{corner['name']}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(data, indent=1))
        written.append(out)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.characterise")
    parser.add_argument("--corner", action="append", help="default: tt and ss")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        known = corners()
        names = args.corner or ["tt", "ss"]
        missing = [name for name in names if name not in known]
        if missing:
            raise SpiceError(f"no corner {', '.join(missing)} in {LIMITS}")
        for out in characterise([known[name] for name in names], args.out, args.jobs):
            print(f"characterised {out}")
    except (SpiceError, OSError) as error:
        print(f"enlat.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
