from pathlib import Path

import numpy

from .. import spice
from .jobs import (RAMP, Job, Sweep, area, capacitance, cell_header, extracted, leakage_job, parse_leakage,
                   pwl, refine, run_all, sweep_control, sweep_points, switching_energy)

SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6]     # ns, 20-80%
LOADS = [0.005, 0.015, 0.03, 0.06, 0.12]            # pF on RBL
PULL = "100k"                            # pulls a disabled RBL to the other rail
RELEASE = 0.1                            # share of the supply a released RBL moves to count as off
LEAKAGE = ["!RWL&!A&!RBL", "!RWL&!A&RBL", "!RWL&A&!RBL", "!RWL&A&RBL", "RWL&!A", "RWL&A"]
INSTANCE = "xdut A RWL RWLN RBL VDD VSS enlat_rport"


def title(corner):
    return "enlat_rport characterisation at " + corner["name"]


class ReleaseSweep(Sweep):
    """RWL falling: the released RBL's delay, given as its transition too, as in the kit's three-state cells."""

    def entry(self, path, point, vdd, leak_pw):
        _, edge_out = self.edges[point[self.key]]
        delay = release_point(path, vdd, edge_out)
        return edge_out, {"delay": delay, "slew": delay}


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


def sweeps(corner, netlist):
    """A to RBL while RWL is high, RWL rising onto an RBL held at the other rail, and RWL falling."""
    params = {"slew": 0.04, "cl": "20f", "av": 0}
    edge = f"{{1n+slew*{RAMP}*1e-9}}"
    data = cell_header(title(corner), corner, [netlist], params) + [
        f"va A 0 pwl(0 {{(1-av)*vdd}} 1n {{(1-av)*vdd}} {edge} {{av*vdd}})",
        "vrwl RWL 0 {vdd}", "vrwln RWLN 0 0", INSTANCE, "cl RBL 0 {cl}"]
    # RBL starts at av, the rail it leaves once RWL drives it to !av
    enable = cell_header(title(corner), corner, [netlist], params) + [
        "va A 0 {av*vdd}",
        f"vrwl RWL 0 pwl(0 0 1n 0 {edge} {{vdd}})",
        f"vrwln RWLN 0 pwl(0 {{vdd}} 1n {{vdd}} {edge} 0)",
        INSTANCE, "cl RBL 0 {cl}", ".ic v(RBL)={av*vdd}"]
    # RBL leaves the rail it was driven to through a pull to the other rail once RWL falls
    disable = cell_header(title(corner), corner, [netlist], params) + [
        "va A 0 {av*vdd}",
        f"vrwl RWL 0 pwl(0 {{vdd}} 1n {{vdd}} {edge} 0)",
        f"vrwln RWLN 0 pwl(0 0 1n 0 {edge} {{vdd}})",
        INSTANCE, "cl RBL 0 {cl}", "vpull PULL 0 {av*vdd}", f"rpull RBL PULL {PULL}"]
    stop = 1.0 + max(SLEWS) * RAMP + 6.0
    # a released RBL has crossed its level 1.4 ns after RWL at the most, and no energy is taken
    released = 1.0 + max(SLEWS) * RAMP + 2.0
    return [Sweep("a_rbl", data, ["v(a)", "v(rbl)", "i(vdd)"], "av", {0: ("fall", "rise"), 1: ("rise", "fall")}, stop),
            Sweep("rwl_rbl", enable, ["v(rwl)", "v(rbl)", "i(vdd)"], "av",
                  {0: ("rise", "rise"), 1: ("rise", "fall")}, stop),
            ReleaseSweep("rwl_rbl_off", disable, ["v(rwl)", "v(rbl)", "i(vdd)"], "av",
                         {0: ("fall", "fall"), 1: ("fall", "rise")}, released)]


def pin_jobs(corner, netlist):
    """Capacitance and pin energy of the read port.

    With RWL low, A toggles at 1 and 2 ns and a source moves RBL at 3 and 4 ns.
    With RBL free on 10 fF, RWL toggles at 1 and 2 ns while RBL is already high.
    """
    disabled = cell_header(title(corner), corner, [netlist], {}) + [
        pwl("va", "A", [(0, 0), (1e-9, 1), (2e-9, 0)]), pwl("vrwl", "RWL", [(0, 0)]), pwl("vrwln", "RWLN", [(0, 1)]),
        pwl("vrbl", "RBL", [(0, 0), (3e-9, 1), (4e-9, 0)]), INSTANCE]
    rwl = [(0, 1), (0.3e-9, 0), (1e-9, 1), (2e-9, 0)]
    enabled = cell_header(title(corner), corner, [netlist], {}) + [
        pwl("va", "A", [(0, 0)]), pwl("vrwl", "RWL", rwl),
        pwl("vrwln", "RWLN", [(time, 1 - level) for time, level in rwl]), INSTANCE, "cl RBL 0 10f"]
    return [Job("pins", "\n".join(disabled + sweep_control(
                [{}], ["v(rbl)", "i(vdd)", "i(va)", "i(vrbl)"], 6)), 1),
            Job("pins_enabled", "\n".join(enabled + sweep_control(
                [{}], ["v(rbl)", "i(vdd)", "i(vrwl)", "i(vrwln)"], 4)), 1)]


def leakage(corner, netlist):
    """A disabled port sees RBL held by a source, and an enabled one drives it alone."""
    lines = cell_header(title(corner), corner, [netlist], {"rwl": 0, "a": 0, "rbl": 0, "held": 1}) + [
        "va A 0 {a*vdd}", "vrwl RWL 0 {rwl*vdd}", "vrwln RWLN 0 {(1-rwl)*vdd}",
        "vrbl RBLS 0 {rbl*vdd}", "rrbl RBLS RBL {held > 0.5 ? 1 : 1e15}", INSTANCE]

    def point(values):
        values.setdefault("rbl", 1 - values["a"])
        values["held"] = 1 - values["rwl"]
        return values

    return leakage_job(lines, LEAKAGE, point)


def characterise(corner, build):
    vdd = corner["vdd"]
    netlist = extracted(build, "enlat_rport")
    arcs = sweeps(corner, netlist)
    points = sweep_points("av", (0, 1), SLEWS, LOADS)
    folder = Path(build) / "characterise" / corner["name"] / "enlat_rport"
    done = run_all([sweep.job(points) for sweep in arcs] + pin_jobs(corner, netlist) + [leakage(corner, netlist)],
                   folder)

    result = {"cell": "enlat_rport", "area": area(Path(build) / "lef" / "enlat_rport.lef"),
              "leakage": parse_leakage(done["leakage"][1], LEAKAGE, vdd, done["leakage"][0])}
    mean = sum(result["leakage"].values()) / len(result["leakage"])
    result.update(refine(arcs, done, points, (0, 1), SLEWS, LOADS, folder, vdd, mean))

    time, wave = spice.read_wave(done["pins"][0] / "point_0.txt", ["v(rbl)", "i(vdd)", "i(va)", "i(vrbl)"])
    quiet = result["leakage"]["!RWL&!A&!RBL"]
    caps = {"A": {"rise": capacitance(time, wave["i(va)"], vdd, 0.95e-9, 1.9e-9, True),
                  "fall": capacitance(time, wave["i(va)"], vdd, 1.95e-9, 2.9e-9, False)},
            "RBL": {"rise": capacitance(time, wave["i(vrbl)"], vdd, 2.95e-9, 3.9e-9, True),
                    "fall": capacitance(time, wave["i(vrbl)"], vdd, 3.95e-9, 4.9e-9, False)}}
    energies = {"A": {"rise": switching_energy(time, wave["i(vdd)"], vdd, 0.95e-9, quiet),
                      "fall": switching_energy(time, wave["i(vdd)"], vdd, 1.95e-9, quiet)}}

    time, wave = spice.read_wave(done["pins_enabled"][0] / "point_0.txt", ["v(rbl)", "i(vdd)", "i(vrwl)", "i(vrwln)"])
    caps["RWL"] = {"rise": capacitance(time, wave["i(vrwl)"], vdd, 0.95e-9, 1.9e-9, True),
                   "fall": capacitance(time, wave["i(vrwl)"], vdd, 1.95e-9, 2.9e-9, False)}
    caps["RWLN"] = {"fall": capacitance(time, wave["i(vrwln)"], vdd, 0.95e-9, 1.9e-9, False),
                    "rise": capacitance(time, wave["i(vrwln)"], vdd, 1.95e-9, 2.9e-9, True)}
    energies["RWL"] = {"rise": switching_energy(time, wave["i(vdd)"], vdd, 0.95e-9, quiet),
                       "fall": switching_energy(time, wave["i(vdd)"], vdd, 1.95e-9, quiet)}
    result["capacitance"], result["pin_energy"] = caps, energies
    return result
