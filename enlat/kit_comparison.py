import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .spice import SpiceError

# CONDITIONS
VDD = 1.2
SLEW = 30e-12
LOADS_FF = (2, 10)
CYCLES = 16
PATTERN = "1100100011101100"
START = "0"
GROWTH = 1.1
STEPS = 10
STORED_MARGIN = 0.1
SETTLED = 0.02

# TIMING BENCH
OPENING_EDGE = 3.0e-9
EARLY_DATA = 2.2e-9
NEVER = 100e-9

DECKS = Path("runs/kit_comparison")
OUT = Path("build/kit_comparison")
EXTRACTED = Path("build/extracted")
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

STORED_NAMES = ("q_before",) + tuple(f"q_cycle_{cycle:02d}" for cycle in range(CYCLES))
ENERGY_NAMES = ("supply_charge", "clock_charge", "data_charge", "clk_q_rise",
                "clk_q_fall") + STORED_NAMES
LEAKAGE_NAMES = ("supply_current_1", "supply_current_1_late", "q_held_1",
                 "supply_current_0", "supply_current_0_late", "q_held_0")
TIMING_NAMES = ("q_before", "wrong_time", "q_min", "q_max", "q_end", "pulse_time")

FIGURE = re.compile(r"^([a-z][a-z_0-9]*)\s*=\s*(\S+)", re.MULTILINE)
TROUBLE = re.compile(r"error|failed|interrupted|aborted|singular|too small", re.IGNORECASE)


class RunError(RuntimeError):
    pass


class LostWrite(RunError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    wrapper: str
    bits: int
    latching_edge: float
    setup_range: tuple
    setup_reference: float
    hold_range: tuple
    hold_reference: float
    follows_data: bool = False


# Each range is (a value that must fail, a value that must pass), in seconds.
# The latch's setup counts its delay from D, because D reaches Q while GATE is high.
CELLS = (
    Cell("enlat_bit", "word.inc", 8, 3.0e-9,
         (-400e-12, 700e-12), 700e-12, (-400e-12, 600e-12), 600e-12),
    Cell("sg13g2_dlhq_1", "dlhq.inc", 1, 3.5e-9,
         (-300e-12, 400e-12), 250e-12, (-400e-12, 400e-12), 400e-12, follows_data=True),
    Cell("sg13g2_dfrbpq_1", "dfrbpq.inc", 1, 3.0e-9,
         (-300e-12, 700e-12), 700e-12, (-400e-12, 600e-12), 600e-12),
)


# OUTPUT OF NGSPICE
def parse_figures(text, names, where="ngspice output"):
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise RunError(f"{where}: ngspice reported '{line.strip()}'")
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise RunError(f"{where}: {name} = {value} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{where}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def lef_size(text, macro):
    block = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not block:
        raise RunError(f"no MACRO {macro} in the LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.MULTILINE)
    if not size:
        raise RunError(f"MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise RunError(f"MACRO {macro} has a garbled SIZE") from None
    if width <= 0 or height <= 0:
        raise RunError(f"MACRO {macro} has an empty SIZE")
    return width, height


# JUDGEMENTS
def changes(pattern, start=START):
    count = 0
    previous = start
    for bit in pattern:
        count += bit != previous
        previous = bit
    return count


def worse(rise, fall):
    if rise >= fall:
        return "rise", rise
    return "fall", fall


def stored(voltage, high):
    if high:
        return voltage >= (1 - STORED_MARGIN) * VDD
    return voltage <= STORED_MARGIN * VDD


def check_sequence(values):
    if not stored(values["q_before"], START == "1"):
        raise LostWrite(f"Q is {values['q_before']:.3f} V before the sequence, not {START}")
    for cycle, bit in enumerate(PATTERN):
        voltage = values[f"q_cycle_{cycle:02d}"]
        if not stored(voltage, bit == "1"):
            raise LostWrite(f"Q is {voltage:.3f} V after cycle {cycle}, where {bit} was written")


def energy_figures(values, bits):
    check_sequence(values)
    if values["supply_charge"] >= 0:
        raise RunError("the supply delivered no charge")
    for name in ("clock_charge", "data_charge"):
        if values[name] < 0:
            raise RunError(f"{name} is negative")
    for name in ("clk_q_rise", "clk_q_fall"):
        if not 0 < values[name] < 1e-9:
            raise RunError(f"{name} = {values[name]:.4g} s is not within the cycle")
    scale = VDD / CYCLES / bits * 1e15
    edge, delay = worse(values["clk_q_rise"], values["clk_q_fall"])
    return {
        "clk_q_rise_ps": values["clk_q_rise"] * 1e12,
        "clk_q_fall_ps": values["clk_q_fall"] * 1e12,
        "clk_q_ps": delay * 1e12,
        "clk_q_worse_edge": edge,
        "energy_fj": -values["supply_charge"] * scale,
        "clock_pin_fj": values["clock_charge"] * scale,
        "data_pins_fj": values["data_charge"] * scale,
    }


def leakage_figures(values, bits):
    figures = {}
    for state in ("1", "0"):
        if not stored(values[f"q_held_{state}"], state == "1"):
            raise LostWrite(f"Q is {values[f'q_held_{state}']:.3f} V where {state} is held")
        current = -values[f"supply_current_{state}"]
        late = -values[f"supply_current_{state}_late"]
        if current <= 0 or late <= 0:
            raise RunError(f"the supply delivers no current while {state} is held")
        if abs(late - current) > SETTLED * current:
            raise RunError(f"the held {state} has not settled: {current:.4g} A, then {late:.4g} A")
        figures[f"leakage_{state}_nw"] = late * VDD / bits * 1e9
    return figures


def passes(values, rising, reference):
    if values["wrong_time"] > GROWTH * reference:
        return False
    if rising:
        return values["q_min"] > VDD / 2
    return values["q_max"] < VDD / 2


def bisect(passes_at, failing, passing, steps=STEPS):
    if not passes_at(passing, "passing_end"):
        raise RunError(f"{passing * 1e12:.0f} ps should pass and fails")
    if passes_at(failing, "failing_end"):
        raise RunError(f"{failing * 1e12:.0f} ps should fail and passes")
    for step in range(steps):
        middle = (failing + passing) / 2
        if passes_at(middle, f"step_{step:02d}"):
            passing = middle
        else:
            failing = middle
    return passing


# NGSPICE RUNS
def simulate(deck, folder, wrapper, params, names, ngspice="ngspice"):
    try:
        folder = spice.prepare(folder)
        (folder / "corner.inc").write_text(f".lib cornerMOSlv.lib mos_tt\n.param vdd={VDD}\n.temp 25\n")
        (folder / "params.inc").write_text(
            "".join(f".param {name}={value:.9g}\n" for name, value in params.items()))
        (folder / "extracted").symlink_to(EXTRACTED.resolve())
        shutil.copyfile(DECKS / wrapper, folder / "dut.inc")
        text = spice.run(folder, (DECKS / deck).read_text(), ngspice)
    except SpiceError as error:
        raise RunError(str(error)) from None
    return parse_figures(text, names, where=str(folder / "run.log"))


def check_logged_sequence(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            return
    if all(name in values for name in STORED_NAMES):
        check_sequence(values)


def energy_run(cell, load_ff, ngspice="ngspice"):
    folder = OUT / cell.name / f"energy_{load_ff}ff"
    params = {"slew": SLEW, "cload": load_ff * 1e-15}
    try:
        values = simulate("energy.sp", folder, cell.wrapper, params, ENERGY_NAMES, ngspice)
    except RunError:
        # A lost write leaves the CLK to Q measures without a crossing, and ngspice then
        # reports an error. The stored values in the log tell that case from a failed run.
        check_logged_sequence(folder / "run.log")
        raise
    return energy_figures(values, cell.bits)


def leakage_run(cell, ngspice="ngspice"):
    folder = OUT / cell.name / "leakage"
    params = {"slew": SLEW, "cload": LOADS_FF[0] * 1e-15}
    values = simulate("leakage.sp", folder, cell.wrapper, params, LEAKAGE_NAMES, ngspice)
    return leakage_figures(values, cell.bits)


def timing_run(cell, check, rising, load_ff, offset, folder, reference=None, ngspice="ngspice"):
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    if check == "setup":
        first, second = cell.latching_edge - offset, NEVER
        launch = first if cell.follows_data else OPENING_EDGE
    else:
        first, second = EARLY_DATA, cell.latching_edge + offset
        launch = OPENING_EDGE
    deadline = launch if reference is None else launch + GROWTH * reference
    params = {"slew": SLEW, "cload": load_ff * 1e-15, "rising": int(rising), "old": old,
              "new": new, "t1": first, "t2": second, "launch": launch, "deadline": deadline}
    values = simulate("timing.sp", folder, cell.wrapper, params, TIMING_NAMES, ngspice)
    if not stored(values["q_before"], not rising):
        raise LostWrite(f"{folder}: Q is {values['q_before']:.3f} V after the first pulse, "
                        f"where {old:.1f} V was written")
    return values


def timing_case(cell, check, rising, load_ff, ngspice="ngspice"):
    edge = "rise" if rising else "fall"
    folder = OUT / cell.name / f"{check}_{edge}_{load_ff}ff"
    failing, passing = cell.setup_range if check == "setup" else cell.hold_range
    offset = cell.setup_reference if check == "setup" else cell.hold_reference

    values = timing_run(cell, check, rising, load_ff, offset, folder / "reference", ngspice=ngspice)
    if not stored(values["q_end"], rising):
        furthest = values["q_max"] if rising else values["q_min"]
        raise LostWrite(f"{folder}: in the reference run Q goes no further than {furthest:.3f} V "
                        f"and is {values['q_end']:.3f} V at 4.4 ns, where "
                        f"{VDD if rising else 0.0:.1f} V was written")
    reference = values["wrong_time"]

    def passes_at(offset, label):
        result = timing_run(cell, check, rising, load_ff, offset, folder / label, reference, ngspice)
        return passes(result, rising, reference)

    return {"value_ps": bisect(passes_at, failing, passing) * 1e12,
            "reference_ps": reference * 1e12,
            "pulse_ps": (values["pulse_time"] - OPENING_EDGE) * 1e12}


# AREAS
def areas(project="lef", kit_lef=None):
    kit_text = Path(kit_lef or Path(os.environ.get("PDK_ROOT", "")) / KIT_LEF).read_text()

    def area(macro, text=None):
        if text is None:
            text = (Path(project) / f"{macro}.lef").read_text()
        width, height = lef_size(text, macro)
        return width * height

    bit = area("enlat_bit") + area("enlat_pgen") / 8
    return {
        "enlat_bit": {"area_um2": bit,
                      "area_with_tap_um2": bit + area("enlat_tap") / 4,
                      "column_cells_um2": area("enlat_bit") + area("enlat_rport"),
                      "column_um2": bit + area("enlat_rport")},
        "sg13g2_dlhq_1": {"area_um2": area("sg13g2_dlhq_1", kit_text),
                          "column_um2": area("sg13g2_dlhq_1", kit_text)
                          + area("sg13g2_ebufn_2", kit_text)},
        "sg13g2_dfrbpq_1": {"area_um2": area("sg13g2_dfrbpq_1", kit_text)},
    }


# REPORT
def collect(jobs, ngspice="ngspice"):
    figures = {cell.name: {} for cell in CELLS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        work = {}
        for cell in CELLS:
            for check in ("setup", "hold"):
                for rising in (True, False):
                    for load_ff in LOADS_FF:
                        future = pool.submit(timing_case, cell, check, rising, load_ff, ngspice)
                        edge = "rise" if rising else "fall"
                        work[future] = (cell.name, f"{check}_{edge}", load_ff)
            for load_ff in LOADS_FF:
                work[pool.submit(energy_run, cell, load_ff, ngspice)] = (cell.name, "energy", load_ff)
            work[pool.submit(leakage_run, cell, ngspice)] = (cell.name, "leakage", None)
        try:
            for future in concurrent.futures.as_completed(work):
                try:
                    result = future.result()
                except LostWrite as error:
                    result = {"lost": str(error)}
                figures[work[future][0]][work[future][1:]] = result
        except BaseException:
            for future in work:
                future.cancel()
            raise
    return figures


def lost_cases(figures):
    return [(name, key) for name, entries in figures.items()
            for key, entry in entries.items() if "lost" in entry]


def report_lines(figures, area_figures):
    lines = []
    for cell in CELLS:
        name = cell.name
        own = figures[name]
        for figure, value in area_figures[name].items():
            lines.append(f"{name} {figure} {value:.2f}")
        leakage = own[("leakage", None)]
        if "lost" in leakage:
            lines.append(f"{name} leakage lost: {leakage['lost']}")
        else:
            for figure, value in leakage.items():
                lines.append(f"{name} {figure} {value:.3f}")

        for load_ff in LOADS_FF:
            energy = own[("energy", load_ff)]
            if "lost" in energy:
                lines.append(f"{name} {load_ff}fF energy lost: {energy['lost']}")
            else:
                for figure in ("clk_q_rise_ps", "clk_q_fall_ps"):
                    lines.append(f"{name} {load_ff}fF {figure} {energy[figure]:.1f}")
                lines.append(f"{name} {load_ff}fF clk_q_ps {energy['clk_q_ps']:.1f} "
                             f"({energy['clk_q_worse_edge']})")
                for figure in ("energy_fj", "clock_pin_fj", "data_pins_fj"):
                    lines.append(f"{name} {load_ff}fF {figure} {energy[figure]:.2f}")
                lines.append(f"{name} {load_ff}fF energy_with_clock_pin_fj "
                             f"{energy['energy_fj'] + energy['clock_pin_fj']:.2f}")

            for check in ("setup", "hold"):
                cases = {edge: own[(f"{check}_{edge}", load_ff)] for edge in ("rise", "fall")}
                for edge, case in cases.items():
                    if "lost" in case:
                        lines.append(f"{name} {load_ff}fF {check}_{edge}_ps lost: {case['lost']}")
                    else:
                        lines.append(f"{name} {load_ff}fF {check}_{edge}_ps {case['value_ps']:.0f}")
                lost = [edge for edge, case in cases.items() if "lost" in case]
                if lost:
                    lines.append(f"{name} {load_ff}fF {check}_ps lost ({', '.join(lost)})")
                    continue
                edge, value = worse(cases["rise"]["value_ps"], cases["fall"]["value_ps"])
                lines.append(f"{name} {load_ff}fF {check}_ps {value:.0f} ({edge})")
                if cell.bits > 1:
                    pulse = cases[edge]["pulse_ps"]
                    at_pulse = value + pulse if check == "setup" else value - pulse
                    lines.append(f"{name} {load_ff}fF {check}_at_p_ps {at_pulse:.0f}")
            if cell.bits > 1:
                for edge in ("rise", "fall"):
                    case = own[(f"setup_{edge}", load_ff)]
                    if "lost" not in case:
                        lines.append(f"{name} {load_ff}fF clk_to_p_{edge}_ps "
                                     f"{case['pulse_ps']:.1f}")
    return lines


def ngspice_version(ngspice="ngspice"):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{ngspice} is not on PATH") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise RunError("ngspice -v printed no version")
    return found.group(0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.kit_comparison")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report", default=str(DECKS / "report.txt"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        for cell in ("enlat_bit", "enlat_pgen", "sg13g2_dlhq_1", "sg13g2_dfrbpq_1"):
            if not (EXTRACTED / f"{cell}.spice").is_file():
                raise RunError(f"no {EXTRACTED / cell}.spice: run make kit-comparison")
        if changes(PATTERN) * 2 != len(PATTERN) or PATTERN[-1] != START:
            raise RunError(f"the sequence {PATTERN} is not 50% activity returning to {START}")
        version = ngspice_version()
        area_figures = areas()
        if OUT.exists():
            shutil.rmtree(OUT)
        figures = collect(args.jobs)
    except RunError as error:
        print(f"enlat.kit_comparison: {error}", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = [f"# made by make kit-comparison on {date}, {version}, mos_tt, {VDD} V, 25 C, "
             f"slew {SLEW * 1e12:.0f} ps, {STEPS} bisection steps"]
    lines += report_lines(figures, area_figures)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    lost = lost_cases(figures)
    if lost:
        print(f"enlat.kit_comparison: {len(lost)} cases lost a write; see {args.report}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
