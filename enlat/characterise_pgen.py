"""Characterise enlat_pgen on its `signoff extract` netlist.

The arcs, pin figures and leakage come from the generator alone. The setup and
hold of WE and the least CLK widths are judged at the bits, on the word bench's
word of eight extracted bits, and the high width uses the word bench's own
least pulse at bit 7.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice, word
from .characterise import (RAMP, SETTLED, Job, Sweep, area, capacitance, extracted, header, levels,
                           parse_leakage, pin_energy, refine, run_job, step, sweep_control, sweep_points)
from .spice import SpiceError

BENCH = "benches/word.sp"
SLEWS = [0.01, 0.04, 0.1, 0.25]         # ns on CLK, 20-80%
LOADS = [0.004, 0.008, 0.012, 0.018, 0.02]          # pF on each of P and PN
SWING = 0.1                              # share of the supply each line must come within of its far rail
WE_SLEWS = [0.01, 0.1, 0.4]              # ns at the word
CLK_SLEWS = [0.01, 0.1, 0.25]            # ns at the word, within the CLK transitions the arcs cover
LINE_LOAD = 0.02                         # pF on P and PN in the pin runs
STATES = ["!CLK&WE", "!CLK&!WE", "CLK&WE", "CLK&!WE"]
EDGES = {"p": ("rise", "fall"), "pn": ("fall", "rise")}     # each output's leading and trailing edge
MARGIN = 1.3                             # least pulse_margin at bit 7
GROWTH = 1.1                             # CLK-to-Q of bit 7 may grow by 10%
WORD_STEPS = 10                          # bisection steps, 1.2 ps on 1.2 ns
WORD_RANGE = (-0.6, 0.6)                 # ns, WE from CLK rising
WIDTH_RANGE = (0.0, 0.8)                 # ns, CLK high or low
CLK_EDGE = 1.5                           # ns, the judged rising CLK in the WE runs
WIDTH_EDGE = 1.0                         # ns, the edge that starts the judged phase in the width runs
STOP = 3.0                               # ns


# ARCS FROM CLK RISING

class PulseSweep(Sweep):
    """CLK rising with WE high, both lines loaded alike; each point gives four edges."""

    def __init__(self, corner, netlist):
        params = {"slew": 0.04, "cl": "20f", "we": 1}
        lines = header("enlat_pgen", corner, netlist, params) + [
            f"vclk CLK 0 pwl(0 0 1n 0 {{1n+slew*{RAMP}*1e-9}} {{vdd}})", "vwe WE 0 {we*vdd}",
            "xdut CLK WE P PN VDD VSS enlat_pgen", "clp P 0 {cl}", "clpn PN 0 {cl}"]
        super().__init__("clk_p", lines, ["v(clk)", "v(p)", "v(pn)", "i(vdd)"], "we", {},
                         1.0 + max(SLEWS) * RAMP + 2.0)

    def measure(self, folder, points, vdd, leak_pw):
        found = {}
        for index, point in enumerate(points):
            load = float(point["cl"].rstrip("p"))
            for edge, entry in pulse_point(Path(folder) / f"point_{index}.txt", vdd, load, leak_pw).items():
                found.setdefault(edge, {})[(point["slew"], load)] = entry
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

# CLK and WE edges in ns; CLK first rises with WE high and pulses, then toggles with WE low
PIN_EVENTS = {"CLK": [(0, 0), (1, 1), (2, 0), (4, 1), (5, 0)], "WE": [(0, 1), (3, 0), (6, 1)]}
PIN_STOP = 7.0


def pin_job(corner, netlist, slew=0.04):
    lines = header("enlat_pgen", corner, netlist, {})
    for pin, events in PIN_EVENTS.items():
        points = [f"0 {{{events[0][1]}*vdd}}"]
        for (_, before), (at, level) in zip(events, events[1:]):
            stop = at * 1e-9 + slew * RAMP * 1e-9
            points += [f"{at}n {{{before}*vdd}}", f"{stop:.6g} {{{level}*vdd}}"]
        lines.append(f"v{pin.lower()} {pin} 0 pwl({' '.join(points)})")
    lines += ["xdut CLK WE P PN VDD VSS enlat_pgen", f"clp P 0 {LINE_LOAD}p", f"clpn PN 0 {LINE_LOAD}p"]
    probes = ["v(p)", "i(vdd)", "i(vclk)", "i(vwe)"]
    return Job("pins", "\n".join(lines + sweep_control([{}], probes, PIN_STOP)), 1)


def pin_figures(path, vdd, leakage):
    """Capacitance of CLK and WE, the larger of the two states for CLK, and the pins' own energy."""
    time, wave = spice.read_wave(path, ["v(p)", "i(vdd)", "i(vclk)", "i(vwe)"])

    def charge(source, at, rising):
        return capacitance(time, wave[source], vdd, (at - 0.05) * 1e-9, (at + 0.9) * 1e-9, rising)

    def drawn(at, state):
        return pin_energy(time, wave["i(vdd)"], vdd, (at - 0.05) * 1e-9, leakage[state])

    caps = {"CLK": {"rise": max(charge("i(vclk)", 1, True), charge("i(vclk)", 4, True)),
                    "fall": max(charge("i(vclk)", 2, False), charge("i(vclk)", 5, False))},
            "WE": {"rise": charge("i(vwe)", 6, True), "fall": charge("i(vwe)", 3, False)}}
    # CLK rising with WE high is the pulse, whose energy the output arcs carry
    energies = {"CLK": {"WE": {"rise": 0.0, "fall": drawn(2, "!CLK&WE")},
                        "!WE": {"rise": drawn(4, "CLK&!WE"), "fall": drawn(5, "!CLK&!WE")}},
                "WE": {"rise": drawn(6, "!CLK&WE"), "fall": drawn(3, "!CLK&!WE")}}
    return caps, energies


def leakage_job(corner, netlist):
    lines = header("enlat_pgen", corner, netlist, {"clk": 0, "we": 0}) + [
        "vclk CLK 0 {clk*vdd}", "vwe WE 0 {we*vdd}", "xdut CLK WE P PN VDD VSS enlat_pgen"]
    control = [".control"]
    for index, when in enumerate(STATES):
        control += [f"alterparam {name.lower()} = {value}" for name, value in levels(when).items()]
        control += ["reset", "op", "let drawn = -vdd#branch", f"echo \"leak {index} $&drawn\"", "destroy all"]
    return Job("leakage", "\n".join(lines + control + [".endc", ".end", ""]), count=0)


# THE WORD

def word_netlist(bench=BENCH):
    """The word bench's Metal3 lines, generator and eight bits with their loads on Q."""
    try:
        text = Path(bench).read_text()
    except FileNotFoundError:
        raise SpiceError(f"no {bench}") from None
    wires = re.search(r"^\.param m3_sheet=.*$", text, re.M)
    if not wires or "* WORD LINE" not in text or "* SPARE BIT" not in text:
        raise SpiceError(f"{bench} lacks its Metal3 parameters, its WORD LINE or its SPARE BIT section")
    body = text[text.index("* WORD LINE"):text.index("* SPARE BIT")]
    # odd bits hold 1 and take DN high, even bits the reverse, so every bit flips and bit 7 falls
    levels = " ".join(f"v(q{bit})={{{bit % 2}*vdd}}" for bit in range(word.BITS))
    lines = [f"vdn{bit} dn{bit} 0 {{{bit % 2}*vdd}}" for bit in range(word.BITS)]
    return [wires.group(0), "vword vdd_word 0 {vdd}"] + lines + [body, f".ic {levels}"]


def word_header(corner, bit_netlist, pgen_netlist, params):
    lines = header("enlat word", corner, pgen_netlist, params)
    return lines[:3] + [f".include {Path(bit_netlist).resolve()}"] + lines[3:]


def judge(kind, vdd, least=None):
    """ngspice lines that leave 1 or 0 in `ok` after a run of the word.

    write: every bit has flipped to within 10% of its rail, and bit 7's Q fell
    no later after CLK rose than GROWTH times the reference in const.ref.
    quiet: no Q crossed half the supply. margin: the time with P above half
    and PN below it at bit 7 is at least MARGIN times the least pulse.
    """
    half = vdd / 2
    if kind == "quiet":
        terms = [f"(vecmax(v(q{bit})) lt {half})" if bit % 2 == 0 else f"(vecmin(v(q{bit})) gt {half})"
                 for bit in range(word.BITS)]
        return ["let ok = " + " * ".join(terms)]
    if kind == "write":
        terms = [f"(v(q{bit})[last] gt {0.9 * vdd})" if bit % 2 == 0 else f"(v(q{bit})[last] lt {0.1 * vdd})"
                 for bit in range(word.BITS)]
        return ["let last = length(time) - 1", "let ok = " + " * ".join(terms), "if ok",
                f"  meas tran tclk when v(clk)={half} rise=1",
                f"  meas tran tq when v(q7)={half} fall=1",
                "  let delay = tq - tclk", "  if const.ref eq 0", "    let const.ref = delay", "  end",
                f"  let ok = delay le {GROWTH} * const.ref", "end"]
    if kind == "margin":
        return ["let ok = 0", "let p_peak = vecmax(v(p7))", "let pn_least = vecmin(v(pn7))",
                f"if (p_peak gt {half}) & (pn_least lt {half})",
                f"  meas tran p_rise when v(p7)={half} rise=1", f"  meas tran p_fall when v(p7)={half} fall=1",
                f"  meas tran pn_fall when v(pn7)={half} fall=1", f"  meas tran pn_rise when v(pn7)={half} rise=1",
                "  let lead = (p_rise gt pn_fall) * p_rise + (p_rise le pn_fall) * pn_fall",
                "  let tail = (p_fall lt pn_rise) * p_fall + (p_fall ge pn_rise) * pn_rise",
                f"  let ok = (tail - lead) ge {MARGIN * least:.6g}", "end"]
    raise ValueError(f"judge {kind!r}")


def word_search_control(searches, probes):
    """Bisection over the word: the high end first, whose write sets the reference, then the low end.

    Each search is (name, point, param, (low, high), judge lines). A larger
    value of the param passes, so the low end must fail and the high end pass.
    """
    lines = [".control", "save " + " ".join(probes), "setplot const"]
    # a longer step than 10 ps moves the bit's CLK-to-Q, and with it the boundary, by several ps
    run = ["reset", f"tran 10p {STOP}n"]
    for name, point, param, (low, high), judged in searches:
        lines += ["let ref = 0"] + [f"alterparam {key} = {value}" for key, value in point.items()]
        for end, value in (("high", high), ("low", low)):
            lines += [f"alterparam {param} = {value}e-9"] + run + judged
            lines += [f"echo \"end {name} {end} $&ok\"", "destroy all"]
        lines += [f"let lo = {low}e-9", f"let hi = {high}e-9", "let step = 0",
                  f"while step < {WORD_STEPS}", "  let mid = (lo + hi) / 2", f"  alterparam {param} = $&mid"]
        lines += ["  " + line for line in run + judged]
        lines += ["  if ok", "    let const.hi = const.mid", "  else", "    let const.lo = const.mid", "  end",
                  "  destroy all", "  let step = step + 1", "end", f"echo \"result {name} $&lo $&hi\""]
    return lines + [".endc", ".end", ""]


WORD_PROBES = ["v(clk)", "v(p7)", "v(pn7)"] + [f"v(q{bit})" for bit in range(word.BITS)]


def we_jobs(corner, bit_netlist, pgen_netlist):
    """Setup and hold of WE against CLK rising, one table a job, named by WE's edge.

    WE moves from w0 to w1 at tsu before, or th after, CLK rises. A rising WE
    must write in full, and a falling one must leave every bit alone.
    """
    params = {"sw": 0.04, "sc": 0.04, "w0": 0, "w1": 1, "tsu": 0, "th": 0}
    clk = step(f"{CLK_EDGE}e-9", "{sc}")
    we = step(f"{{{CLK_EDGE}e-9-tsu+th}}", "{sw}")
    lines = word_header(corner, bit_netlist, pgen_netlist, params) + [
        f"bclk clk 0 v = {{vdd}} * {clk}", f"bwe we 0 v = {{vdd}} * ({{w0}} + ({{w1}}-{{w0}}) * {we})"]
    lines += word_netlist()
    jobs = []
    for kind, param in (("setup", "tsu"), ("hold", "th")):
        for edge, (w0, w1) in (("rise", (0, 1)), ("fall", (1, 0))):
            # setup_rise and hold_fall write; setup_fall and hold_rise must not
            writes = (kind == "setup") == (edge == "rise")
            judged = judge("write" if writes else "quiet", corner["vdd"])
            searches = [(f"{kind}_{edge}_{i}_{j}", {"sw": we_slew, "sc": clk_slew, "w0": w0, "w1": w1,
                                                     "tsu": 0, "th": 0}, param, WORD_RANGE, judged)
                        for i, we_slew in enumerate(WE_SLEWS) for j, clk_slew in enumerate(CLK_SLEWS)]
            deck = "\n".join(lines + word_search_control(searches, WORD_PROBES))
            jobs.append(Job(f"{kind}_{edge}", deck, searches=[search[0] for search in searches]))
    return jobs


def width_job(corner, bit_netlist, pgen_netlist, phase, least=None):
    """Least high phase of CLK that keeps bit 7's margin, or least low phase that writes in full."""
    params = {"sc": 0.04, "wh": 0.5e-9, "wl": 0.5e-9}
    if phase == "high":
        clk = f"({step(f'{WIDTH_EDGE}e-9', '{sc}')} - {step(f'{{{WIDTH_EDGE}e-9+wh}}', '{sc}')})"
        param, judged = "wh", judge("margin", corner["vdd"], least)
    else:
        clk = f"(1 - {step(f'{WIDTH_EDGE}e-9', '{sc}')} + {step(f'{{{WIDTH_EDGE}e-9+wl}}', '{sc}')})"
        param, judged = "wl", judge("write", corner["vdd"])
    lines = word_header(corner, bit_netlist, pgen_netlist, params) + [
        f"bclk clk 0 v = {{vdd}} * {clk}", "vwe we 0 {vdd}"] + word_netlist()
    searches = [(f"width_{phase}_{j}", {"sc": slew}, param, WIDTH_RANGE, judged)
                for j, slew in enumerate(CLK_SLEWS)]
    deck = "\n".join(lines + word_search_control(searches, WORD_PROBES))
    return Job(f"width_{phase}", deck, searches=[search[0] for search in searches])


def bench_job(name, corner, bit_netlist, pgen_netlist, parts, bench=BENCH):
    """Parts of the word bench's own deck, run by the characteriser."""
    try:
        deck = word.bench_deck(f"enlat word, {name}", corner, [bit_netlist, pgen_netlist], parts, bench)
    except word.BenchError as error:
        raise SpiceError(str(error)) from None
    return Job(name, deck, count=0)


def least_job(corner, bit_netlist, pgen_netlist, bench=BENCH):
    """The word bench's 1 GHz run and its least-pulse bisection."""
    return bench_job("least", corner, bit_netlist, pgen_netlist, ["WRITES AT 1 GHZ", "SPARE BIT", "LEAST PULSE"],
                     bench)


def least_pulse(folder):
    """The longer of the least pulses writing 1 and 0, in seconds, as the word bench finds it."""
    try:
        return max(word.least_pulse(word.read_least(Path(folder) / "word_least.txt")).values())
    except word.BenchError as error:
        raise SpiceError(str(error)) from None


def largest_load(corner, build, bench=BENCH):
    """The largest load on Q of enlat_bit that keeps bit 7's margin at a corner, in F, as the word bench finds it."""
    bit, pgen = extracted(build, "enlat_bit"), extracted(build, "enlat_pgen")
    job = bench_job("q_load", corner, bit, pgen, ["WRITES AT 1 GHZ", "SPARE BIT", "LARGEST LOAD ON Q"], bench)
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


# THE CELL

def constraint(found, kind, edge):
    missing = [f"{kind}_{edge}_{i}_{j}" for i in range(len(WE_SLEWS)) for j in range(len(CLK_SLEWS))
               if f"{kind}_{edge}_{i}_{j}" not in found]
    if missing:
        raise SpiceError(f"no result for {', '.join(missing)}")
    return {"index_1": WE_SLEWS, "index_2": CLK_SLEWS,
            "values": [[found[f"{kind}_{edge}_{i}_{j}"] for j in range(len(CLK_SLEWS))]
                       for i in range(len(WE_SLEWS))]}


def characterise_pgen(corner, build):
    vdd = corner["vdd"]
    pgen, bit = extracted(build, "enlat_pgen"), extracted(build, "enlat_bit")
    folder = Path(build) / "characterise" / corner["name"] / "enlat_pgen"
    sweep = PulseSweep(corner, pgen)
    points = sweep_points("we", (1,), SLEWS, LOADS)

    # the high width needs the least pulse, so it is queued once that job is done
    first = [least_job(corner, bit, pgen)] + we_jobs(corner, bit, pgen) + [
        width_job(corner, bit, pgen, "low"), sweep.job(points), pin_job(corner, pgen),
        leakage_job(corner, pgen)]
    with ThreadPoolExecutor(max_workers=len(first)) as pool:
        futures = {job.name: pool.submit(run_job, job, folder / job.name) for job in first}
        least = least_pulse(futures["least"].result()[0])
        high = width_job(corner, bit, pgen, "high", least)
        futures[high.name] = pool.submit(run_job, high, folder / high.name)
        done = {name: future.result() for name, future in futures.items()}

    result = {"cell": "enlat_pgen", "area": area(Path(build) / "lef" / "enlat_pgen.lef"),
              "leakage": parse_leakage(done["leakage"][1], STATES, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result["arcs"] = refine([sweep], done, points, (1,), SLEWS, LOADS, folder, vdd, mean)[sweep.name]

    searched = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width_low", "width_high"):
        searched.update(done[name][1])
    for kind in ("setup", "hold"):
        result[kind] = {edge: constraint(searched, kind, edge) for edge in ("rise", "fall")}
    result["width"] = {phase: {"index_1": CLK_SLEWS,
                               "values": [searched[f"width_{phase}_{j}"] for j in range(len(CLK_SLEWS))]}
                       for phase in ("high", "low")}
    result["least_pulse"] = least * 1e9
    result["capacitance"], result["pin_energy"] = pin_figures(done["pins"][0] / "point_0.txt", vdd,
                                                              result["leakage"])
    return result
