"""Circuit study of the word: each bit and generator variant in the word bench at tt and ss."""

import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bit, pgen, spice, word
from .characterise.jobs import LIMITS, corners as read_corners
from .spice import SpiceError
from .word import BenchError

BENCH = Path("benches/word.sp")
SIZES = Path("sizes/start.toml")
OUT = Path("runs/study/word.csv")
BUILD = Path("build/study")
EXTRACTED = Path("build/extracted")

SCHEMATIC = "schematic with start-point wiring"
EXTRACTED_SOURCE = "extracted"
OLD_PORTS = ["D", "DN", "P", "PN", "Q", "VDD", "VSS"]
NEW_PORTS = ["DN", "P", "PN", "Q", "VDD", "VSS"]
GENERATOR_PORTS = ["CLK", "WE", "P", "PN", "VDD", "VSS"]
COMPLEMENT = {"data_a": "data_b", "data_b": "data_a", "data_x": "datan_x", "datan_x": "data_x",
              **{f"dn{bit}": f"d{bit}" for bit in range(word.BITS)}}


class StudyError(Exception):
    pass


# CELLS

class Cell:
    def __init__(self, name, ports):
        self.name, self.ports, self.lines = name, ports, []

    def device(self, kind, drain, gate, source, width, length=0.13):
        prefix = f"XM{kind.upper()}"
        count = sum(line.startswith(prefix) for line in self.lines) + 1
        bulk = "VSS" if kind == "n" else "VDD"
        self.lines.append(f"{prefix}{count} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos "
                          f"w={width:g}u l={length:g}u")

    def inverter(self, out, source, wn, wp):
        self.device("n", out, source, "VSS", wn)
        self.device("p", out, source, "VDD", wp)

    def nand(self, out, inputs, wn, wp, middles):
        # first input next to the output
        nodes = [out, *middles, "VSS"]
        for gate, drain, source in zip(inputs, nodes, nodes[1:]):
            self.device("n", drain, gate, source, wn)
        for gate in inputs:
            self.device("p", out, gate, "VDD", wp[gate] if isinstance(wp, dict) else wp)

    def text(self):
        return "\n".join([f".subckt {self.name} {self.ports}", *self.lines, f".ends {self.name}"]) + "\n"


def pair_bit(stack=0.55, pair=0.3, pull_up=True):
    """The start point's bit: a cross-coupled pair written by NMOS stacks and, with pull_up, PMOS stacks."""
    cell = Cell("enlat_bit", "D DN P PN Q VDD VSS")
    cell.inverter("Q", "QN", pair, pair)
    cell.inverter("QN", "Q", pair, pair)
    cell.device("n", "QN", "P", "na", stack)
    cell.device("n", "na", "D", "VSS", stack)
    cell.device("n", "Q", "P", "nb", stack)
    cell.device("n", "nb", "DN", "VSS", stack)
    if pull_up:
        cell.device("p", "QN", "PN", "pa", stack)
        cell.device("p", "pa", "D", "VDD", stack)
        cell.device("p", "Q", "PN", "pb", stack)
        cell.device("p", "pb", "DN", "VDD", stack)
    return cell.text()


def start_bit(stack=0.55, pair=0.3):
    return pair_bit(stack, pair)


def eight_transistor_bit(stack=0.55, pair=0.3):
    return pair_bit(stack, pair, pull_up=False)


def qn_bit(wn=0.4, wp=0.55, keep=0.3, out_n=0.3, out_p=0.45):
    cell = Cell("enlat_bit", "D DN P PN Q VDD VSS")
    cell.device("n", "QN", "P", "n1", wn)
    cell.device("n", "n1", "D", "VSS", wn)
    cell.device("p", "QN", "PN", "p1", wp)
    cell.device("p", "p1", "D", "VDD", wp)
    cell.device("n", "QN", "PN", "n2", keep)
    cell.device("n", "n2", "Q", "VSS", keep)
    cell.device("p", "QN", "P", "p2", keep)
    cell.device("p", "p2", "Q", "VDD", keep)
    cell.inverter("Q", "QN", out_n, out_p)
    return cell.text()


def nand3_front(cell):
    """CLK, WE and the delayed not-CLK into one NAND3, and the P driver."""
    cell.nand("x1", ["CLK", "WE"], 0.3, 0.3, ["nand2_mid"])
    cell.inverter("chain1", "x1", 0.3, 0.4)
    cell.inverter("ddb", "chain1", 0.3, 0.4)
    cell.nand("pn0", ["CLK", "WE", "ddb"], 0.96, {"CLK": 0.3, "WE": 0.3, "ddb": 0.8},
              ["nand3_upper", "nand3_lower"])
    cell.inverter("P", "pn0", 0.6, 2.48)


def start_generator():
    cell = Cell("enlat_pgen", "CLK WE P PN VDD VSS")
    nand3_front(cell)
    cell.inverter("m", "pn0", 0.3, 0.6)
    cell.inverter("PN", "m", 1.4, 1.0)
    return cell.text()


def twin_generator():
    cell = Cell("enlat_pgen", "CLK WE P PN VDD VSS")
    nand3_front(cell)
    cell.nand("PN", ["CLK", "WE", "ddb"], 2.0, 0.6, ["pn_upper", "pn_lower"])
    return cell.text()


def p_only_generator():
    cell = Cell("enlat_pgen", "CLK WE P PN VDD VSS")
    nand3_front(cell)
    # PN is tied low, since the eight-transistor bit has no PMOS stacks to open
    cell.lines.append("RPN PN VSS 1")
    return cell.text()


def enable_generator():
    cell = Cell("enlat_pgen", "CLK WE P PN VDD VSS")
    cell.nand("x1", ["CLK", "WE"], 0.3, 0.3, ["nand2_mid"])
    cell.inverter("chain1", "x1", 0.3, 0.4)
    cell.inverter("ddb", "chain1", 0.3, 0.4)
    cell.nand("enb", ["ddb", "WE"], 0.3, 0.3, ["enb_mid"])
    cell.inverter("en", "enb", 0.3, 0.4)
    cell.nand("pn0", ["CLK", "en"], 0.8, 0.4, ["pn0_mid"])
    cell.inverter("P", "pn0", 0.6, 2.48)
    cell.nand("PN", ["CLK", "en"], 1.6, 0.6, ["pn_mid"])
    return cell.text()


# ESTIMATED PARASITICS
# Wiring capacitance of the start point's extracted layout, fF to VSS on each
# net; a net that the start point lacks gets DEFAULT_WIRE.
GENERATOR_WIRE = {"CLK": 0.795, "WE": 0.835, "chain1": 0.545, "ddb": 1.214, "pn0": 1.139,
                  "x1": 0.853, "P": 0.442, "m": 0.661, "PN": 0.349}
BIT_WIRE = {"D": 0.325, "DN": 0.322, "P": 0.739, "PN": 0.732, "Q": 0.788, "QN": 0.829}
DEFAULT_WIRE = 0.5
DIFFUSION = 0.25            # um of drain and source beside each gate
RAILS = {"VDD", "VSS"}


def mos(line):
    """Drain, gate, source and width of a MOS line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    models = [index for index, text in enumerate(words) if text.startswith("sg13_")
              and text.endswith(("nmos", "pmos"))]
    if not models:
        return None
    nodes = words[1:models[0]]
    params = dict(text.split("=", 1) for text in words[models[0] + 1:] if "=" in text)
    return nodes[0], nodes[1], nodes[2], words[models[0]], params


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def with_diffusion(line):
    found = mos(line)
    if found is None or "ad" in found[4]:
        return line
    width = microns(found[4]["w"])
    area, perimeter = width * DIFFUSION, width + 2 * DIFFUSION
    return (f"{line} pre_layout=0 ad={area:.4g}p as={area:.4g}p "
            f"pd={perimeter:.4g}u ps={perimeter:.4g}u")


def wired(text, table):
    lines = [with_diffusion(line) for line in text.strip().split("\n")]
    nets = set()
    for line in lines:
        found = mos(line)
        if found:
            nets.update(found[:3])
    caps = [f"Cwire_{net} {net} VSS {table.get(net, DEFAULT_WIRE):g}f" for net in sorted(nets - RAILS)]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise StudyError("a schematic with wiring must hold exactly one subcircuit")
    return "\n".join(lines[:ends[0]] + caps + lines[ends[0]:]) + "\n"


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist."""
    found, name = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def transistors(text, cell):
    """MOS count of a cell, with parallel fingers counted once."""
    cells = subcircuits(text)
    if cell not in cells:
        raise StudyError(f"no subcircuit {cell}")
    devices = set()
    for line in cells[cell][1]:
        found = mos(line)
        if found:
            drain, gate, source, model, _ = found
            devices.add((model, gate, frozenset((drain, source))))
    return len(devices)


# VARIANTS

@dataclass
class Variant:
    key: str
    name: str
    source: str
    about: str
    corners: tuple = ("tt", "ss")
    cells: object = None            # sizes -> (bit netlist, generator netlist)
    whole_bench: bool = True
    note: str = ""
    quoted: dict = field(default_factory=dict)


def schematic_pair(make_bit, make_generator):
    def cells(sizes):
        return wired(make_bit(sizes), BIT_WIRE), wired(make_generator(sizes), GENERATOR_WIRE)
    return cells


def extracted_pair(sizes):
    paths = [EXTRACTED / "enlat_bit.spice", EXTRACTED / "enlat_pgen.spice"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StudyError(f"no {' or '.join(missing)} (make extract)")
    netlists = tuple(path.read_text() for path in paths)
    ports = ports_of(netlists[0], "enlat_bit")
    if ports != NEW_PORTS:
        raise StudyError(f"{paths[0]} has the ports {' '.join(ports)}, not those of the chosen bit")
    return netlists


NO_PN = ("no PN line, so only the 1 GHz transient was run: the bench's pulse shape and "
         "least pulse need PN crossings")
QUOTED = ("quoted from the word bench note (Figures of the start point, signoff run of f17ef47); "
          "the generator share, pulse end and CLK pin capacitance were not recorded there")
QUOTED_RUN = "f17ef47436cbe9ce323152d7a838c1232888e51a"

VARIANTS = [
    Variant("A", "A", SCHEMATIC, "start point: 12T push-pull bit, NAND3 generator",
            cells=schematic_pair(lambda sizes: start_bit(), lambda sizes: start_generator())),
    Variant("A-extracted", "A", EXTRACTED_SOURCE, "start point, extracted", note=QUOTED, quoted={
        "tt": dict(clk_q_rise_ps="213", clk_q_fall_ps="184", clk_q_ps="213", e_write_fj="17.8",
                   pulse_width_ps="124", least_pulse_ps="79", pulse_margin="1.57", missed_writes="0",
                   missed_writes_100mhz="0", missed_writes_2ghz="0", unwanted_pulses="0",
                   bit_transistors=12, pgen_transistors=20),
        "ss": dict(clk_q_rise_ps="337", clk_q_fall_ps="289", clk_q_ps="337", e_write_fj="14.3",
                   pulse_width_ps="215", least_pulse_ps="133", pulse_margin="1.62", missed_writes="0",
                   missed_writes_100mhz="0", missed_writes_2ghz="4", unwanted_pulses="0",
                   bit_transistors=12, pgen_transistors=20)}),
    Variant("B", "B", SCHEMATIC, "PN from its own NAND3, 12T bit",
            cells=schematic_pair(lambda sizes: start_bit(), lambda sizes: twin_generator())),
    Variant("C", "C", SCHEMATIC, "prepared enable, NAND2 to P and PN, 12T bit",
            cells=schematic_pair(lambda sizes: start_bit(), lambda sizes: enable_generator())),
    Variant("D", "D", SCHEMATIC, "8T bit, generator with P only", whole_bench=False, note=NO_PN,
            cells=schematic_pair(lambda sizes: eight_transistor_bit(), lambda sizes: p_only_generator())),
    Variant("E", "E", SCHEMATIC, "clocked-feedback bit written onto QN, generator of F",
            cells=schematic_pair(lambda sizes: qn_bit(), pgen.schematic)),
    Variant("F", "F", SCHEMATIC, "chosen: clocked-feedback bit onto Q, prepared-enable generator",
            corners=("tt", "ss", "ff"), cells=schematic_pair(bit.schematic, pgen.schematic)),
    Variant("F-extracted", "F", EXTRACTED_SOURCE, "chosen, extracted", corners=("tt", "ss", "ff"),
            cells=extracted_pair),
]


# DECKS

def bench_body(text):
    title, _, body = text.partition("\n")
    if not body.strip():
        raise StudyError("the word bench has nothing after its title line")
    return body


def ports_of(netlist, cell):
    cells = subcircuits(netlist)
    if cell not in cells:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    return cells[cell][0]


def rewrite_bits(body, ports):
    """Fit the bench's bit instances (DN P PN Q VDD VSS) to the bit's ports."""
    if ports == NEW_PORTS:
        return body
    if ports != OLD_PORTS:
        raise StudyError(f"enlat_bit has ports {' '.join(ports)}, neither the old nor the new set")
    lines, count = [], 0
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("xbit") and words[-1] == "enlat_bit":
            if len(words) != len(NEW_PORTS) + 2:
                raise StudyError(f"bit instance {words[0]} does not have the ports DN P PN Q VDD VSS")
            if words[1] not in COMPLEMENT:
                raise StudyError(f"bit instance {words[0]}: no complement known for {words[1]}")
            line = " ".join([words[0], COMPLEMENT[words[1]], *words[1:]])
            count += 1
        lines.append(line)
    if not count:
        raise StudyError("the bench has no enlat_bit instance")
    # the bench drives only the nets that its own bits read, so a complement
    # that no source drives follows its net through an ideal inverter
    for line in list(lines):
        words = line.split()
        if words and words[0].lower().startswith("xbit") and words[-1] == "enlat_bit":
            net, complement = words[2], words[1]
            if not driven(lines, complement):
                lines.append(f"bstudy_{complement} {complement} 0 v = {{vdd}} - v({net})")
    return "\n".join(lines)


def driven(lines, net):
    return any(len(words) > 2 and words[0][0].lower() in "vb" and words[1] == net
               for words in (line.split() for line in lines))


GENERATOR_WAVE = "word_generator.txt"
GENERATOR_COLUMNS = ["v(clk)", "i(vword)", "i(vgen)"]


def split_generator_supply(body):
    """Feed xgen through its own 0 V source from the word's supply and write its current.

    The word's supply still carries the generator, so the bench's own e_write stays
    the whole word's.
    """
    lines = body.split("\n")
    generators = [index for index, line in enumerate(lines) if line.split()[:1] == ["xgen"]]
    writes = [index for index, line in enumerate(lines) if line.split()[:2] == ["wrdata", "word_1ghz.txt"]]
    if len(generators) != 1:
        raise StudyError(f"the bench has {len(generators)} xgen instances, not one")
    if len(writes) != 1:
        raise StudyError(f"the bench writes word_1ghz.txt {len(writes)} times, not once")
    words = lines[generators[0]].split()
    if len(words) != len(GENERATOR_PORTS) + 2 or words[5] != "vdd_word":
        raise StudyError("xgen does not take its supply from vdd_word")
    words[5] = "vdd_gen"
    lines[generators[0]] = " ".join(words) + "\nvgen vdd_gen vdd_word 0"
    lines[writes[0]] += f"\nwrdata {GENERATOR_WAVE} {' '.join(GENERATOR_COLUMNS)}"
    return "\n".join(lines)


def fast_only(body):
    """The bench up to and including its 1 GHz writes, then the end of the control block."""
    lines = body.split("\n")
    writes = [index for index, line in enumerate(lines)
              if line.split()[:2] == ["wrdata", "word_1ghz.txt"]]
    if len(writes) != 1:
        raise StudyError(f"the bench writes word_1ghz.txt {len(writes)} times, not once")
    end = writes[0] + 1
    while end < len(lines) and lines[end].split()[:1] == ["wrdata"]:
        end += 1
    return "\n".join(lines[:end] + [".endc", ".end", ""])


def header(title, corner):
    try:
        return word.header(title, corner)
    except BenchError as error:
        raise StudyError(str(error)) from None


def word_deck(variant, corner, bit_netlist, generator_netlist, bench):
    body = rewrite_bits(bench_body(bench), ports_of(bit_netlist, "enlat_bit"))
    if ports_of(generator_netlist, "enlat_pgen") != GENERATOR_PORTS:
        raise StudyError("enlat_pgen does not have the ports CLK WE P PN VDD VSS")
    body = split_generator_supply(body)
    if not variant.whole_bench:
        body = fast_only(body)
    lines = header(f"enlat study {variant.key} at {corner['name']}", corner)
    return "\n".join(lines + [bit_netlist, generator_netlist, body])


CLK_WAVE = "clk_pin.txt"
CLK_EDGE = 200e-12
CLK_RAMP = 30e-12
CLK_STOP = 1e-9


def clk_deck(variant, corner, generator_netlist):
    """The generator alone, WE high and its outputs open, through one rising CLK."""
    lines = header(f"enlat study {variant.key} CLK pin at {corner['name']}", corner) + [
        generator_netlist,
        "vdd vdd 0 {vdd}",
        "vwe we 0 {vdd}",
        f"vclk clk 0 pwl(0 0 {CLK_EDGE:g} 0 {CLK_EDGE + CLK_RAMP:g} {{vdd}})",
        "xgen clk we p pn vdd 0 enlat_pgen",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.97p {CLK_STOP:g}",
        f"wrdata {CLK_WAVE} v(clk) v(p) i(vclk)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENT

def generator_share(folder, vdd):
    waves = word.read_waves(folder / GENERATOR_WAVE, GENERATOR_COLUMNS)
    edges, period = word.clock_edges(waves, vdd)
    start, stop = word.window(edges, period)
    total = word.supply_energy(waves, "i(vword)", vdd, start, stop)
    generator = word.supply_energy(waves, "i(vgen)", vdd, start, stop)
    if not total > 0:
        raise BenchError(f"{folder / GENERATOR_WAVE}: the word drew no energy")
    return generator / total


def clk_fall_after(time, clk, vdd, lead):
    """CLK fall of the write whose pulse begins at lead."""
    rises = word.crossings(time, clk, vdd / 2, rising=True)
    rises = rises[rises <= lead]
    if not len(rises):
        raise BenchError("no CLK rise before the pulse on write 9")
    falls = word.crossings(time, clk, vdd / 2, rising=False)
    falls = falls[falls > rises[-1]]
    if not len(falls):
        raise BenchError("CLK does not fall after the pulse on write 9")
    return float(falls[0])


def pulse_end(shape, clk_fall):
    """End of the pulse after CLK falls: the later of P falling and PN rising."""
    return max(shape["p_fall"], shape["pn_rise"]) - clk_fall


def pulse_end_of(folder, vdd):
    kind, shape = word.read_shape(folder / "word_shape.txt")
    if kind != "measured":
        return None
    waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    lead = min(shape["p_rise"], shape["pn_fall"])
    return pulse_end(shape, clk_fall_after(waves["time"], waves["v(clk)"], vdd, lead))


def clk_pin(folder, vdd):
    """CLK pin capacitance: the charge into the pin over the rising edge and what follows, over VDD."""
    time, columns = spice.read_wave(folder / CLK_WAVE, ["v(clk)", "v(p)", "i(vclk)"])
    if not columns["v(p)"].max() > vdd / 2 or columns["v(p)"][-1] > 0.1 * vdd:
        raise SpiceError(f"{folder / CLK_WAVE}: P does not pulse once and return")
    return spice.charge(time, columns["i(vclk)"], CLK_EDGE / 2, time[-1]) / vdd


def fast_figures(folder, vdd):
    """The bench's 1 GHz figures alone, for a word that only ran its 1 GHz writes."""
    fast = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    edges, period = word.clock_edges(fast, vdd)
    start, stop = word.window(edges, period)
    found, notes = {}, []
    found["e_write_fj"] = word.supply_energy(fast, "i(vword)", vdd, start, stop) / (word.BITS * word.CYCLES) * 1e15
    found["missed_writes"] = word.lost_writes(fast, edges, period, vdd)
    rises, falls = word.clk_to_q(fast, edges, period, vdd)
    if None in rises + falls:
        notes.append("bit 7 missed a write at 1 GHz, so CLK-to-Q is not given")
    else:
        found["clk_q_rise_ps"] = max(rises) * 1e12
        found["clk_q_fall_ps"] = max(falls) * 1e12
        found["clk_q_ps"] = max(rises + falls) * 1e12
    return found, notes


def measure(folder, vdd, whole_bench):
    if whole_bench:
        found, notes = word.figures(folder, vdd)
        end = pulse_end_of(folder, vdd)
        if end is None:
            notes.append("the pulse shape on write 9 is nominal, so the pulse end is not given")
        else:
            found["pulse_end_ps"] = end * 1e12
    else:
        found, notes = fast_figures(folder, vdd)
    found["generator_share"] = generator_share(folder, vdd)
    return found, notes


# TABLE
# Figure columns and their decimals; the others are labels.

FIGURES = {
    "clk_q_rise_ps": 1, "clk_q_fall_ps": 1, "clk_q_ps": 1, "e_write_fj": 2, "generator_share": 3,
    "pulse_width_ps": 1, "least_pulse_ps": 1, "pulse_margin": 3, "missed_writes": 0,
    "missed_writes_100mhz": 0, "missed_writes_2ghz": 0, "unwanted_pulses": 0, "pulse_end_ps": 1,
    "clk_pin_ff": 2, "bit_transistors": 0, "pgen_transistors": 0,
}
COLUMNS = ["variant", "source", "corner", *FIGURES, "run", "note"]
FIRST_LINE = "# generated by python3 -m enlat.study"


def cell_text(column, value):
    if value is None or value == "":
        return ""
    if isinstance(value, str):
        number = float(value)
    else:
        number = float(value)
        value = f"{number:.{FIGURES[column]}f}"
    if not math.isfinite(number):
        raise StudyError(f"{column} is {value}, not a finite number")
    return value


def write_csv(path, rows):
    lines = [FIRST_LINE, ",".join(COLUMNS)]
    for row in rows:
        unknown = set(row) - set(COLUMNS)
        if unknown:
            raise StudyError(f"row {row.get('variant')} {row.get('corner')}: unknown columns {sorted(unknown)}")
        cells = {column: cell_text(column, row.get(column)) if column in FIGURES else str(row.get(column) or "")
                 for column in COLUMNS}
        missing = [column for column in FIGURES if not cells[column]]
        if missing and not cells["note"].strip():
            raise StudyError(f"row {cells['variant']} {cells['corner']} lacks {', '.join(missing)} "
                             f"and gives no reason")
        if not cells["run"]:
            raise StudyError(f"row {cells['variant']} {cells['corner']} has no run id")
        for column in ("variant", "source", "corner", "run", "note"):
            cells[column] = quoted(cells[column])
        lines.append(",".join(cells[column] for column in COLUMNS))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def quoted(text):
    if any(mark in text for mark in ',"\n'):
        return '"' + text.replace('"', '""') + '"'
    return text


# RUNS

def run_id():
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise StudyError("the run id needs git and a checked-out tree") from None
    return commit + ("+dirty" if changes else "")


def study_row(variant, corner, sizes, bench, run, build=BUILD):
    row = {"variant": variant.name, "source": variant.source, "corner": corner["name"], "run": run}
    if variant.quoted:
        return {**row, **variant.quoted[corner["name"]], "run": QUOTED_RUN, "note": variant.note}

    try:
        bit_netlist, generator_netlist = variant.cells(sizes)
    except StudyError as error:
        print(f"enlat.study: {variant.key} at {corner['name']} is missing: {error}", file=sys.stderr)
        return {**row, "note": f"not run: {error}"}
    row["bit_transistors"] = transistors(bit_netlist, "enlat_bit")
    row["pgen_transistors"] = transistors(generator_netlist, "enlat_pgen")

    notes = [variant.note] if variant.note else []
    folder = Path(build) / variant.key / corner["name"]
    try:
        deck = word_deck(variant, corner, bit_netlist, generator_netlist, bench)
        spice.prepare(folder)
        spice.run(folder, deck)
        found, more = measure(folder, corner["vdd"], variant.whole_bench)
        pin = spice.prepare(folder / "clk_pin")
        spice.run(pin, clk_deck(variant, corner, generator_netlist))
        found["clk_pin_ff"] = clk_pin(pin, corner["vdd"]) * 1e15
    except (StudyError, SpiceError, BenchError) as error:
        print(f"enlat.study: {variant.key} at {corner['name']} failed: {error}", file=sys.stderr)
        return {**row, "note": "; ".join(notes + [f"failed: {error}"])}
    row.update({key: value for key, value in found.items() if key in FIGURES})
    row["note"] = "; ".join(notes + more)
    print(f"enlat.study: {variant.key} ({variant.about}) at {corner['name']}: clk_q {found.get('clk_q_ps', float('nan')):.1f} ps, "
          f"e_write {found['e_write_fj']:.2f} fJ", file=sys.stderr)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.study")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--variants", default=",".join(variant.key for variant in VARIANTS))
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    known = {variant.key: variant for variant in VARIANTS}
    chosen = args.variants.split(",")
    unknown = [key for key in chosen if key not in known]
    if unknown:
        parser.error(f"unknown variants {', '.join(unknown)}")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        corners = read_corners(args.limits)
        with open(args.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        bench = word.bench_text(args.bench)
        run = run_id()
    except (OSError, StudyError, SpiceError, BenchError, tomllib.TOMLDecodeError) as error:
        print(f"enlat.study: {error}", file=sys.stderr)
        return 2
    jobs = []
    for key in chosen:
        for name in known[key].corners:
            if name not in corners:
                print(f"enlat.study: {args.limits} has no corner {name}", file=sys.stderr)
                return 2
            jobs.append((known[key], corners[name]))

    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda job: study_row(*job, sizes, bench, run), jobs))
    try:
        write_csv(args.out, rows)
    except StudyError as error:
        print(f"enlat.study: {error}", file=sys.stderr)
        return 1
    print(f"enlat.study: {len(rows)} rows in {args.out}", file=sys.stderr)
    return 1 if any("failed:" in row["note"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
