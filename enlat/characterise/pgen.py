import re
from pathlib import Path

import numpy

from .. import spice, word
from ..spice import SpiceError
from .jobs import (RAMP, SETTLED, Job, Search, Sweep, area, capacitance, cell_header, constraint,
                   extracted, guesses, half, leakage_job, load, parse_leakage, pwl, refine, run_all, search_control,
                   sweep_control, sweep_points, switching_energy)

SLEWS = [0.01, 0.04, 0.1, 0.25]         # ns on CLK, 20-80%
LOADS = [0.004, 0.008, 0.012, 0.018, 0.02]          # pF on each of P and PN
SWING = 0.1                              # share of the supply each line must come within of its far rail
WE_SLEWS = [0.01, 0.4]                   # ns at the word
CLK_SLEWS = [0.01, 0.25]                 # ns at the word, within the CLK transitions the arcs cover
WIDTH_SLEWS = [0.01, 0.1, 0.25]          # ns of CLK in the width runs
LINE_LOAD = 0.02                         # pF on P and PN in the pin runs
STATES = ["!CLK&WE", "!CLK&!WE", "CLK&WE", "CLK&!WE"]
EDGES = {"p": ("rise", "fall"), "pn": ("fall", "rise")}     # each output's leading and trailing edge
TOLERANCE = (1.0, 0.05)                  # ps and share of the value within which a bisection stops
WINDOW, NEAR = 0.15, 0.03                # ns either side of a guess from one and from three neighbours
WORD_RANGE = (-0.6, 0.6)                 # ns, WE from CLK rising
WIDTH_RANGE = (0.0, 0.8)                 # ns, CLK high or low
LEAD = 0.05                              # ns from the start of a run to the first edge
AFTER = 1.0                              # ns from the judged rising CLK to the end of a run
INSTANCE = "xdut CLK WE P PN VDD VSS enlat_pgen"


def title(corner):
    return "enlat_pgen characterisation at " + corner["name"]


# ARCS FROM CLK RISING

class PulseSweep(Sweep):
    """CLK rising with WE high, both lines loaded alike; each point gives four edges."""

    def __init__(self, corner, netlist):
        params = {"slew": 0.04, "cl": "20f", "we": 1}
        lines = cell_header(title(corner), corner, [netlist], params) + [
            f"vclk CLK 0 pwl(0 0 1n 0 {{1n+slew*{RAMP}*1e-9}} {{vdd}})", "vwe WE 0 {we*vdd}",
            INSTANCE, "clp P 0 {cl}", "clpn PN 0 {cl}"]
        super().__init__("clk_p", lines, ["v(clk)", "v(p)", "v(pn)", "i(vdd)"], "we", {},
                         1.0 + max(SLEWS) * RAMP + 2.0)

    def measure(self, folder, points, vdd, leak_pw):
        found = {}
        for index, point in enumerate(points):
            for edge, entry in pulse_point(Path(folder) / f"point_{index}.txt", vdd, load(point), leak_pw).items():
                found.setdefault(edge, {})[(point["slew"], load(point))] = entry
        return found


def pulse_point(path, vdd, load_pf, leak_pw, start=0.9e-9):
    """Delay and slew of each edge of P and PN after CLK rises, in ns, and a quarter of the pulse's energy each.

    The pulse's internal energy is the supply's less leakage and less the
    charge that both lines take from VDD, one full swing each. Both lines must
    be back within SETTLED of their rails by the end.
    """
    time, wave = spice.read_wave(path, ["v(clk)", "v(p)", "v(pn)", "i(vdd)"])
    # a load the pulse can't swing has no delay or slew worth a table
    if numpy.max(wave["v(p)"]) < (1 - SWING) * vdd or numpy.min(wave["v(pn)"]) > SWING * vdd:
        raise SpiceError(f"{path}: P reaches {numpy.max(wave['v(p)']):.4g} V and PN "
                         f"{numpy.min(wave['v(pn)']):.4g} V, not within {SWING:.0%} of the rails")
    t_in = spice.crossing(time, wave["v(clk)"], 0.5 * vdd, "rise", start)
    found = {}
    for line, (leading, trailing) in EDGES.items():
        t_lead, slew_lead = spice.edge_times(time, wave[f"v({line})"], vdd, leading, start)
        t_trail, slew_trail = spice.edge_times(time, wave[f"v({line})"], vdd, trailing, t_lead)
        if t_lead <= t_in:
            raise SpiceError(f"{path}: {line} moves at {t_lead:.4g} s, before CLK at {t_in:.4g} s")
        found[f"{line}_{leading}"] = {"delay": (t_lead - t_in) * 1e9, "slew": slew_lead * 1e9}
        found[f"{line}_{trailing}"] = {"delay": (t_trail - t_in) * 1e9, "slew": slew_trail * 1e9}
    for line, rail in (("p", 0.0), ("pn", vdd)):
        if abs(wave[f"v({line})"][-1] - rail) > SETTLED * vdd:
            raise SpiceError(f"{path}: {line} ends at {wave[f'v({line})'][-1]:.4g} V, not back at its rail")
    drawn = spice.energy(time, wave["i(vdd)"], vdd, start, time[-1]) - leak_pw * 1e-12 * (time[-1] - start)
    drawn -= 2 * load_pf * 1e-12 * vdd * vdd
    for entry in found.values():
        entry["energy"] = drawn * 1e12 / 4
    return found


# PIN CAPACITANCE, PIN ENERGY AND LEAKAGE

# CLK and WE edges in s; CLK first rises with WE high and pulses, then toggles with WE low
PIN_EVENTS = {"CLK": [(0, 0), (1e-9, 1), (2e-9, 0), (4e-9, 1), (5e-9, 0)], "WE": [(0, 1), (3e-9, 0), (6e-9, 1)]}
PIN_STOP = 7.0


def pin_job(corner, netlist):
    lines = cell_header(title(corner), corner, [netlist], {})
    lines += [pwl(f"v{pin.lower()}", pin, events, window=(0, PIN_STOP * 1e-9)) for pin, events in PIN_EVENTS.items()]
    lines += [INSTANCE, f"clp P 0 {LINE_LOAD}p", f"clpn PN 0 {LINE_LOAD}p"]
    probes = ["v(p)", "i(vdd)", "i(vclk)", "i(vwe)"]
    return Job("pins", "\n".join(lines + sweep_control([{}], probes, PIN_STOP)), 1)


def pin_figures(path, vdd, leakage):
    """Capacitance of CLK and WE, the larger of the two states for CLK, and the pins' own energy."""
    time, wave = spice.read_wave(path, ["v(p)", "i(vdd)", "i(vclk)", "i(vwe)"])

    def charge(source, at, rising):
        return capacitance(time, wave[source], vdd, (at - 0.05) * 1e-9, (at + 0.9) * 1e-9, rising)

    def drawn(at, state):
        return switching_energy(time, wave["i(vdd)"], vdd, (at - 0.05) * 1e-9, leakage[state])

    caps = {"CLK": {"rise": max(charge("i(vclk)", 1, True), charge("i(vclk)", 4, True)),
                    "fall": max(charge("i(vclk)", 2, False), charge("i(vclk)", 5, False))},
            "WE": {"rise": charge("i(vwe)", 6, True), "fall": charge("i(vwe)", 3, False)}}
    # CLK rising with WE high is the pulse, whose energy the output arcs carry
    energies = {"CLK": {"WE": {"rise": 0.0, "fall": drawn(2, "!CLK&WE")},
                        "!WE": {"rise": drawn(4, "CLK&!WE"), "fall": drawn(5, "!CLK&!WE")}},
                "WE": {"rise": drawn(6, "!CLK&WE"), "fall": drawn(3, "!CLK&!WE")}}
    return caps, energies


def leakage(corner, netlist):
    lines = cell_header(title(corner), corner, [netlist], {"clk": 0, "we": 0}) + [
        "vclk CLK 0 {clk*vdd}", "vwe WE 0 {we*vdd}", INSTANCE]
    return leakage_job(lines, STATES)


# THE WORD

def word_netlist(bench=word.BENCH):
    """The word bench's Metal3 lines, generator and eight bits with their loads on Q."""
    try:
        text = word.bench_text(bench)
    except word.BenchError as error:
        raise SpiceError(str(error)) from None
    wires = re.search(r"^\.param m3_sheet=.*$", text, re.M)
    if not wires or "* WORD LINE" not in text or "* SPARE BIT" not in text:
        raise SpiceError(f"{bench} lacks its Metal3 parameters, its WORD LINE or its SPARE BIT section")
    body = text[text.index("* WORD LINE"):text.index("* SPARE BIT")]
    # odd bits hold 1 and take DN high, even bits the reverse, so every bit flips and bit 7 falls
    levels = " ".join(f"v(q{bit})={{{bit % 2}*vdd}}" for bit in range(word.BITS))
    lines = [f"vdn{bit} dn{bit} 0 {{{bit % 2}*vdd}}" for bit in range(word.BITS)]
    return [wires.group(0), "vword vdd_word 0 {vdd}"] + lines + [body, f".ic {levels}"]


def judge(kind, vdd, least=None, reference="ref"):
    """ngspice lines that leave 1 or 0 in `ok` after a run of the word.

    write: every bit has flipped to within word.FULL of its rail, and bit 7's Q
    fell no later after CLK rose than word.GROWTH times the reference, which
    the first written run sets where it is zero. quiet: no Q crossed half the supply. margin: the time with P
    above half and PN below it at bit 7 is at least word.MARGIN times the least pulse.
    """
    half = vdd / 2
    if kind == "quiet":
        terms = [f"(vecmax(v(q{bit})) lt {half})" if bit % 2 == 0 else f"(vecmin(v(q{bit})) gt {half})"
                 for bit in range(word.BITS)]
        return ["let ok = " + " * ".join(terms)]
    if kind == "write":
        full, none = (1 - word.FULL) * vdd, word.FULL * vdd
        terms = [f"(v(q{bit})[last] gt {full:.6g})" if bit % 2 == 0 else f"(v(q{bit})[last] lt {none:.6g})"
                 for bit in range(word.BITS)]
        return ["let last = length(time) - 1", "let ok = " + " * ".join(terms), "if ok",
                f"  meas tran tclk when v(clk)={half} rise=1",
                f"  meas tran tq when v(q7)={half} fall=1",
                "  let delay = tq - tclk", f"  if const.{reference} eq 0", f"    let const.{reference} = delay",
                "  end", f"  let ok = delay le {word.GROWTH} * const.{reference}", "end"]
    if kind == "margin":
        return ["let ok = 0", "let p_peak = vecmax(v(p7))", "let pn_least = vecmin(v(pn7))",
                f"if (p_peak gt {half}) & (pn_least lt {half})",
                f"  meas tran p_rise when v(p7)={half} rise=1", f"  meas tran p_fall when v(p7)={half} fall=1",
                f"  meas tran pn_fall when v(pn7)={half} fall=1", f"  meas tran pn_rise when v(pn7)={half} rise=1",
                "  let lead = (p_rise gt pn_fall) * p_rise + (p_rise le pn_fall) * pn_fall",
                "  let tail = (p_fall lt pn_rise) * p_fall + (p_fall ge pn_rise) * pn_rise",
                f"  let ok = (tail - lead) ge {word.MARGIN * least:.6g}", "end"]
    raise ValueError(f"judge {kind!r}")


PROBES = ["v(clk)", "v(p7)", "v(pn7)"] + [f"v(q{bit})" for bit in range(word.BITS)]
# a longer step than 10 ps moves the bit's CLK-to-Q, and with it the boundary, by several ps
RUN = ["tran 10p $&finish"]


def word_deck(corner, netlists, sources, searches):
    lines = cell_header("enlat word characterisation at " + corner["name"], corner, netlists, {}) + sources
    return "\n".join(lines + word_netlist() + search_control(searches, PROBES, RUN, TOLERANCE))


def half_ramp(name, slew):
    """A vector holding half the full swing of a straight ramp with a 20-80% slew in ns, in s."""
    return f"let {name} = {half(slew) * 1e9:.6g}e-9"


def we_jobs(corner, netlists):
    """Setup and hold of WE against CLK rising, one table a job, named by WE's edge.

    WE moves from w0 to w1 at tsu before, or th after, CLK rises. A rising WE
    must write in full, and a falling one must leave every bit alone. Each run
    starts LEAD before the first edge and stops AFTER the rising CLK, and the
    sources are set with alter, so that no run needs a reset of the word.
    """
    vdd = corner["vdd"]
    sources = ["vclk clk 0 pwl(0 0 0.1n 0 0.2n {vdd})", "vwe we 0 pwl(0 0 0.1n 0 0.2n 0)"]
    jobs = []
    for kind, sense in (("setup", -1), ("hold", 1)):
        for edge, (w0, w1) in (("rise", (0, 1)), ("fall", (1, 0))):
            # setup_rise and hold_fall write; setup_fall and hold_rise must not
            writes = (kind == "setup") == (edge == "rise")
            apply = [f"let offset = {sense} * value", f"let clk_at = clk_half + {LEAD}e-9",
                     f"let we_first = we_half - offset + {LEAD}e-9", "if we_first gt clk_at",
                     "  let clk_at = we_first", "end",
                     "let clk_a = clk_at - clk_half", "let clk_b = clk_at + clk_half",
                     "let we_a = clk_at + offset - we_half", "let we_b = clk_at + offset + we_half",
                     f"let finish = clk_at + {AFTER}e-9",
                     f"alter @vclk[pwl] = [ 0 0 $&clk_a 0 $&clk_b {vdd} ]",
                     f"alter @vwe[pwl] = [ 0 {w0 * vdd} $&we_a {w0 * vdd} $&we_b {w1 * vdd} ]"]
            names = [[f"{kind}_{edge}_{i}_{j}" for j in range(len(CLK_SLEWS))] for i in range(len(WE_SLEWS))]
            # a written table's first search at each CLK slew runs its far end first, which sets the reference
            fresh = names[0] if writes else ()
            guessed = guesses(names, WINDOW, NEAR, fresh)
            searches = []
            for i, we_slew in enumerate(WE_SLEWS):
                for j, clk_slew in enumerate(CLK_SLEWS):
                    name = names[i][j]
                    point = [half_ramp("we_half", we_slew), half_ramp("clk_half", clk_slew)]
                    point += [f"let ref_{j} = 0"] * (name in fresh)
                    judged = judge("write", vdd, reference=f"ref_{j}") if writes else judge("quiet", vdd)
                    searches.append(Search(name, point, apply, WORD_RANGE, judged, *guessed[name]))
            jobs.append(Job(f"{kind}_{edge}", word_deck(corner, netlists, sources, searches),
                            searches=[search.name for search in searches]))
    return jobs


def width_job(corner, netlists, phase, least=None):
    """Least high phase of CLK that keeps bit 7's margin, or least low phase that writes in full.

    A phase shorter than CLK's full ramp is a trapezoid that does not reach
    the far rail, as two overlapping straight ramps give.
    """
    vdd = corner["vdd"]
    judged = judge("margin", vdd, least) if phase == "high" else judge("write", vdd)
    start, far = (0, vdd) if phase == "high" else (vdd, 0)
    apply = [f"let clk_a = {LEAD}e-9", "let short = value lt 2 * clk_half",
             "let clk_b = clk_a + value * short + 2 * clk_half * (1 - short)",
             "let clk_c = clk_a + 2 * clk_half * short + value * (1 - short)",
             "let clk_d = clk_a + value + 2 * clk_half",
             "let height = value / (2 * clk_half)", "if height gt 1", "  let height = 1", "end",
             f"let level = {start} + ({far} - {start}) * height",
             # equal times would stop the source, so a phase of zero keeps a sliver
             "if clk_b le clk_a", "  let clk_b = clk_a + 1e-14", "end",
             "if clk_c le clk_b", "  let clk_c = clk_b + 1e-14", "end",
             "if clk_d le clk_c", "  let clk_d = clk_c + 1e-14", "end",
             f"let finish = clk_d + {AFTER}e-9",
             f"alter @vclk[pwl] = [ 0 {start} $&clk_a {start} $&clk_b $&level $&clk_c $&level $&clk_d {start} ]"]
    sources = [f"vclk clk 0 pwl(0 {start} 0.1n {start} 0.2n {far} 0.3n {far} 0.4n {start})", "vwe we 0 {vdd}"]
    names = [[f"width_{phase}_{j}" for j in range(len(WIDTH_SLEWS))]]
    # a written search runs its far end first, which sets its reference
    guessed = guesses(names, WINDOW, NEAR, names[0] if phase == "low" else ())
    searches = [Search(names[0][j], [half_ramp("clk_half", slew), "let ref = 0"], apply, WIDTH_RANGE, judged,
                       *guessed[names[0][j]]) for j, slew in enumerate(WIDTH_SLEWS)]
    return Job(f"width_{phase}", word_deck(corner, netlists, sources, searches),
               searches=[search.name for search in searches])


def read_least_pulse(folder):
    """The longer of the least pulses writing 1 and 0, in seconds, from the word bench's record in folder."""
    try:
        return max(word.least_pulse(word.read_least(Path(folder) / "word_least.txt")).values())
    except word.BenchError as error:
        raise SpiceError(str(error)) from None


# THE CELL

def characterise(corner, build, least):
    """The generator at a corner; least is bit 7's least pulse at that corner, in s, from the word bench."""
    vdd = corner["vdd"]
    pgen, bit = extracted(build, "enlat_pgen"), extracted(build, "enlat_bit")
    folder = Path(build) / "characterise" / corner["name"] / "enlat_pgen"
    sweep = PulseSweep(corner, pgen)
    points = sweep_points("we", (1,), SLEWS, LOADS)

    done = run_all(we_jobs(corner, [pgen, bit]) + [
        width_job(corner, [pgen, bit], "low"), width_job(corner, [pgen, bit], "high", least), sweep.job(points),
        pin_job(corner, pgen), leakage(corner, pgen)], folder)

    result = {"cell": "enlat_pgen", "area": area(Path(build) / "lef" / "enlat_pgen.lef"),
              "leakage": parse_leakage(done["leakage"][1], STATES, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result["arcs"] = refine([sweep], done, points, (1,), SLEWS, LOADS, folder, vdd, mean)[sweep.name]

    searched = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width_low", "width_high"):
        searched.update(done[name][1])
    for kind in ("setup", "hold"):
        result[kind] = {edge: constraint(searched, kind, edge, WE_SLEWS, CLK_SLEWS) for edge in ("rise", "fall")}
    result["width"] = {phase: {"index_1": WIDTH_SLEWS,
                               "values": [searched[f"width_{phase}_{j}"] for j in range(len(WIDTH_SLEWS))]}
                       for phase in ("high", "low")}
    result["least_pulse"] = least * 1e9
    result["capacitance"], result["pin_energy"] = pin_figures(done["pins"][0] / "point_0.txt", vdd,
                                                              result["leakage"])
    return result
