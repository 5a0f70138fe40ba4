from pathlib import Path

from .. import spice, word
from ..spice import SpiceError
from .jobs import (RAMP, Job, Search, Sweep, area, capacitance, cell_header, constraint, extracted,
                   guesses, half, leakage_job, level_judge, parse_leakage, pwl, refine, run_all, search_control,
                   set_params, step, sweep_control, sweep_points, switching_energy)

SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6]     # ns, 20-80%
LOADS = [0.0005, 0.002, 0.005, 0.012, 0.03]         # pF on Q
CONSTRAINT_SLEWS = [0.01, 0.1, 0.4]      # ns, data and enable
TOLERANCE = (1.0, 0.05)                  # ps and share of the value within which a bisection stops
WINDOW, NEAR = 0.15, 0.05                # ns either side of a guess from one and from three neighbours
STEP = 5                                 # ps, the longest time step of a search run
SEARCH_RANGE = {"setup": (-0.3, 1.2), "hold": (-0.6, 0.4), "width": (0.0, 1.0)}   # ns
FLAT_TOP = 0.3                           # ns of P held high in setup and hold runs
SET_END = 0.25e-9                        # s, the set pulse of Q is over
DN_LEAD = 0.5e-9                         # s by which DN moves ahead of P in hold and width runs
SETTLE = 0.8e-9                          # s from the last edge to the end of a run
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
    until 0.2 ns, then rises at p_at and falls wp later. DN moves from n0 to n1
    at dn_at and to n2 at dn_back. Each run places these edges as early as its
    value allows and ends SETTLE after the last of them. Tables are named by
    DN's edge.
    """
    params = {"sd": 0.04, "sp": 0.04, "n0": 0, "n1": 1, "n2": 1, "p_at": 1e-9, "wp": 0.4e-9, "dn_at": 0.5e-9,
              "dn_back": 2e-9}
    p_wave = (f"{{vdd}} * (1 - {step('0.2e-9', 0.01)}"
              f" + min({step('{p_at}', '{sp}')}, 1 - {step('{p_at+wp}', '{sp}')}))")
    dn_wave = (f"{{vdd}} * ({{n0}} + ({{n1}}-{{n0}}) * {step('{dn_at}', '{sd}')}"
               f" + ({{n2}}-{{n1}}) * {step('{dn_back}', '{sd}')})")
    lines = cell_header("enlat_bit characterisation at " + corner["name"], corner, [netlist], params) + [
        f"bp P 0 v = {p_wave}", "bpn PN 0 v = {vdd} - v(P)", f"bdn DN 0 v = {dn_wave}",
        INSTANCE, f"cl Q 0 {LOADS[0]}p"]
    vdd = corner["vdd"]
    tables = {}
    for value in (1, 0):
        edge = "rise" if value else "fall"
        for kind in ("setup", "hold"):
            names = [[f"{kind}_{edge}_{i}_{j}" for j in range(len(slews))] for i in range(len(slews))]
            guessed = guesses(names, WINDOW, NEAR)
            for i, sd in enumerate(slews):
                for j, sp in enumerate(slews):
                    # a slow P needs its whole ramp on top of the flat top to write at ss
                    wp = (FLAT_TOP + sp * RAMP) * 1e-9
                    if kind == "setup":
                        # Q goes from value to !value only if DN came early enough
                        point = {"sd": sd, "sp": sp, "wp": wp, "n0": 1 - value, "n1": value, "n2": value}
                        apply, judge = setup_run(sd, sp, wp), level_judge("q", vdd, not value)
                    else:
                        # DN written as !value, then moves to value; Q must stay value. DN's return ramp
                        # may start before P rises unless P also stays high for the whole of it, and
                        # then the hold would be set by a half-written Q.
                        wp += sd * RAMP * 1e-9
                        point = {"sd": sd, "sp": sp, "wp": wp, "n0": value, "n1": 1 - value, "n2": value}
                        apply, judge = hold_run(sd, sp, wp), level_judge("q", vdd, bool(value), "watch")
                    tables.setdefault(f"{kind}_{edge}", []).append(Search(
                        names[i][j], set_params(point), apply, SEARCH_RANGE[kind], judge, *guessed[names[i][j]]))
        names = [[f"width_{edge}_{j}" for j in range(len(slews))]]
        guessed = guesses(names, WINDOW, NEAR)
        for j, sp in enumerate(slews):
            point = {"sd": 0.04, "sp": sp, "n0": 1 - value, "n1": value, "n2": value}
            tables.setdefault("width", []).append(Search(
                names[0][j], set_params(point), width_run(0.04, sp), SEARCH_RANGE["width"],
                level_judge("q", vdd, not value), *guessed[names[0][j]]))
    run = [f"tran 0.5p $&finish 0 {STEP}p"]
    return [Job(name, "\n".join(lines + search_control(searches, ["v(q)"], run, TOLERANCE)),
                searches=[search.name for search in searches])
            for name, searches in tables.items()]


def timed(**times):
    """Control lines that set the edge times, each given as an expression of `value`, and reset."""
    lines = [f"let {name} = {expression}" for name, expression in times.items() if name != expression]
    return lines + [f"alterparam {name} = $&{name}" for name in times if name != "finish"] + ["reset"]


def setup_run(sd, sp, wp):
    # P rises once the set pulse is over, or later where DN must move tsu before P falls
    lines = [f"let p_at = {SET_END + half(sp):.6g}", f"let later = {SET_END + half(sd) - wp:.6g} + value",
             "if later gt p_at", "  let p_at = later", "end"]
    return lines + timed(p_at="p_at", dn_at=f"p_at + {wp:.6g} - value",
                         finish=f"p_at + {wp + half(sp) + SETTLE:.6g}")


def hold_run(sd, sp, wp):
    # DN moves to n1 DN_LEAD before P rises and back th after P falls; Q is watched from P's fall
    p_at = SET_END + max(half(sp), half(sd)) + DN_LEAD
    fall = p_at + wp
    lines = [f"let watch = {fall:.6g}"]
    return lines + timed(p_at=f"{p_at:.6g}", dn_at=f"{p_at - DN_LEAD:.6g}", dn_back=f"{fall:.6g} + value",
                         finish=f"{fall + half(sd) + SETTLE:.6g} + value * (value gt 0)")


def width_run(sd, sp):
    p_at = SET_END + max(half(sp), half(sd)) + DN_LEAD
    return timed(p_at=f"{p_at:.6g}", dn_at=f"{p_at - DN_LEAD:.6g}", wp="value",
                 finish=f"{p_at + half(sp) + SETTLE:.6g} + value")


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


def q_load_limit(folder, corner):
    """The largest load on Q that keeps bit 7's margin, in F, from the timing bench's run in folder."""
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
