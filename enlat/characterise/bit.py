from pathlib import Path

from .. import spice, word
from ..spice import SpiceError
from .jobs import (BENCH, RAMP, Job, Search, Sweep, area, bench_job, capacitance, cell_header, constraint, extracted,
                   leakage_job, level_judge, parse_leakage, pwl, refine, run_all, run_job, search_control, step,
                   sweep_control, sweep_points, switching_energy)

SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6]     # ns, 20-80%
LOADS = [0.0005, 0.002, 0.005, 0.012, 0.03]         # pF on Q
CONSTRAINT_SLEWS = [0.01, 0.1, 0.4]      # ns, data and enable
SEARCH_STEPS = 14                        # bisection steps, 0.06 ps resolution on 1 ns
SEARCH_RANGE = {"setup": (-0.3, 1.2), "hold": (-0.6, 0.4), "width": (0.0, 1.0)}   # ns
FLAT_TOP = 0.3                           # ns of P held high in setup and hold runs
JUDGE_TIME = 4.5                         # ns
LEAKAGE = ["!P&!DN&!Q", "!P&DN&!Q", "!P&!DN&Q", "!P&DN&Q", "P&DN&!Q", "P&!DN&Q"]
INSTANCE = "xdut DN P PN Q VDD VSS enlat_bit"


def sweeps(corner, netlist):
    """P rising to Q, and DN to Q while P is high, both directions; dv is the level Q goes to."""
    params = {"slew": 0.04, "cl": "2f", "dv": 1}
    # P is high until 0.3 ns to write !dv, DN moves to !dv at 0.5 ns, P rises at 1 ns
    enable = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist], params) + [
        "vdn DN 0 pwl(0 {dv*vdd} 0.5n {dv*vdd} 0.52n {(1-dv)*vdd})",
        f"vp P 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.32n 0 1n 0 {{1n+slew*{RAMP}*1e-9}} {{vdd}})",
        f"vpn PN 0 pwl(0 0 0.3n 0 0.32n {{vdd}} 1n {{vdd}} {{1n+slew*{RAMP}*1e-9}} 0)",
        INSTANCE, "cl Q 0 {cl}"]
    data = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist], params) + [
        f"vdn DN 0 pwl(0 {{dv*vdd}} 1n {{dv*vdd}} {{1n+slew*{RAMP}*1e-9}} {{(1-dv)*vdd}})",
        "vp P 0 {vdd}", "vpn PN 0 0",
        INSTANCE, "cl Q 0 {cl}"]
    stop = 1.0 + max(SLEWS) * RAMP + 2.0
    return [Sweep("p_q", enable, ["v(p)", "v(q)", "i(vdd)"], "dv", {1: ("rise", "rise"), 0: ("rise", "fall")}, stop),
            Sweep("dn_q", data, ["v(dn)", "v(q)", "i(vdd)"], "dv", {1: ("fall", "rise"), 0: ("rise", "fall")}, stop)]


def search_jobs(corner, netlist, slews):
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
    lines = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist], params) + [
        f"bp P 0 v = {p_wave}", "bpn PN 0 v = {vdd} - v(P)", f"bdn DN 0 v = {dn_wave}",
        INSTANCE, f"cl Q 0 {LOADS[0]}p"]
    vdd = corner["vdd"]
    tables = {}
    for value in (1, 0):
        edge = "rise" if value else "fall"
        for i, sd in enumerate(slews):
            for j, sp in enumerate(slews):
                # a slow P needs its whole ramp on top of the flat top to write at ss
                wp = (FLAT_TOP + sp * RAMP) * 1e-9
                # setup: Q goes from value to !value only if DN came early enough
                point = {"sd": sd, "sp": sp, "wp": wp, "n0": 1 - value, "n1": value, "n2": value, "th": 2e-9}
                tables.setdefault(f"setup_{edge}", []).append(Search(
                    f"setup_{edge}_{i}_{j}", point, "tsu", SEARCH_RANGE["setup"],
                    level_judge("q", vdd, JUDGE_TIME, not value)))
                # hold: DN written as !value, then moves to value; Q must stay value
                point = {"sd": sd, "sp": sp, "wp": wp, "n0": value, "n1": 1 - value, "n2": value,
                         "tsu": wp + 1.0e-9}
                tables.setdefault(f"hold_{edge}", []).append(Search(
                    f"hold_{edge}_{i}_{j}", point, "th", SEARCH_RANGE["hold"],
                    level_judge("q", vdd, JUDGE_TIME, bool(value), 1.5 + wp * 1e9)))
        for j, sp in enumerate(slews):
            point = {"sd": 0.04, "sp": sp, "n0": 1 - value, "n1": value, "n2": value, "tsu": 1.0e-9, "th": 2e-9}
            tables.setdefault("width", []).append(Search(
                f"width_{edge}_{j}", point, "wp", SEARCH_RANGE["width"],
                level_judge("q", vdd, JUDGE_TIME, not value)))
    run = ["reset", f"tran 0.5p {JUDGE_TIME + 0.1}n 0 2p"]
    return [Job(name, "\n".join(lines + search_control(searches, ["v(q)"], run, SEARCH_STEPS)),
                searches=[search.name for search in searches])
            for name, searches in tables.items()]


def pin_job(corner, netlist):
    """Pin capacitance and energy with Q unchanged.

    P sets Q to 0, DN toggles at 1 and 2 ns while P is low, and P pulses from 3
    to 4 ns while DN is !Q.
    """
    p_events = [(0, 1), (0.3e-9, 0), (3e-9, 1), (4e-9, 0)]
    lines = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist], {}) + [
        pwl("vp", "P", p_events), pwl("vpn", "PN", [(time, 1 - level) for time, level in p_events]),
        pwl("vdn", "DN", [(0, 1), (1e-9, 0), (2e-9, 1)]), INSTANCE, "cl Q 0 2f"]
    probes = ["v(q)", "i(vdd)", "i(vp)", "i(vpn)", "i(vdn)"]
    return Job("pins", "\n".join(lines + sweep_control([{}], probes, 6)), 1)


def leakage(corner, netlist):
    lines = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist],
                        {"p": 0, "dn": 0, "q": 0}) + [
        "vp P 0 {p*vdd}", "vpn PN 0 {(1-p)*vdd}", "vdn DN 0 {dn*vdd}",
        INSTANCE, ".nodeset v(Q)={q*vdd} v(xdut.qn)={(1-q)*vdd}"]
    return leakage_job(lines, LEAKAGE)


def search_q_load(corner, build, bench=BENCH):
    """The largest load on Q that keeps bit 7's margin at a corner, in F, as the word bench finds it."""
    netlists = [extracted(build, "enlat_bit"), extracted(build, "enlat_pgen")]
    parts = ["WRITES AT 1 GHZ", "SPARE BIT", "LARGEST LOAD ON Q"]
    job = bench_job("q_load", corner, netlists, parts, bench)
    folder, _ = run_job(job, Path(build) / "characterise" / corner["name"] / "q_load")
    try:
        waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
        edges, period = word.clock_edges(waves, corner["vdd"])
        shape, times = word.read_shape(folder / "word_shape.txt")
        width, runs = word.read_load(folder / "word_load.txt")
        least = min(word.pulse_widths(waves, edges, period, corner["vdd"]))
        largest, note = word.load_at_margin(shape, times, least, width, runs)
    except word.BenchError as error:
        raise SpiceError(str(error)) from None
    if largest is None:
        raise SpiceError(f"{corner['name']}: {note}")
    return min(largest.values())


def characterise(corner, build):
    vdd = corner["vdd"]
    netlist = extracted(build, "enlat_bit")
    arcs = sweeps(corner, netlist)
    points = sweep_points("dv", (1, 0), SLEWS, LOADS)
    # the bisections take longest, so they queue first
    jobs = search_jobs(corner, netlist, CONSTRAINT_SLEWS) + [sweep.job(points) for sweep in arcs] + [
        pin_job(corner, netlist), leakage(corner, netlist)]
    folder = Path(build) / "characterise" / corner["name"] / "enlat_bit"
    done = run_all(jobs, folder)

    result = {"cell": "enlat_bit", "area": area(Path(build) / "lef" / "enlat_bit.lef"),
              "leakage": parse_leakage(done["leakage"][1], LEAKAGE, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result.update(refine(arcs, done, points, (1, 0), SLEWS, LOADS, folder, vdd, mean))
    searched = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width"):
        searched.update(done[name][1])
    for kind in ("setup", "hold"):
        result[kind] = {edge: constraint(searched, kind, edge, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
                        for edge in ("rise", "fall")}
    result["width"] = {"index_1": CONSTRAINT_SLEWS,
                       "values": [max(searched[f"width_rise_{j}"], searched[f"width_fall_{j}"])
                                  for j in range(len(CONSTRAINT_SLEWS))]}

    time, wave = spice.read_wave(done["pins"][0] / "point_0.txt", ["v(q)", "i(vdd)", "i(vp)", "i(vpn)", "i(vdn)"])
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
        one = switching_energy(time, wave["i(vdd)"], vdd, first - 0.05e-9, quiet)
        two = switching_energy(time, wave["i(vdd)"], vdd, first + 0.95e-9, quiet)
        energies[pin] = {"rise": one, "fall": two} if pin == "P" else {"rise": two, "fall": one}
    result["pin_energy"] = energies
    return result
