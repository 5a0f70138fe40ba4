import argparse
import json
import re
import sys
from pathlib import Path


class LibertyError(RuntimeError):
    pass


# WRITING

def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(kind, template, data, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(data["index_1"])}");']
    if "index_2" in data:
        lines.append(f'{pad}  index_2 ("{numbers(data["index_2"])}");')
        rows = [f'"{numbers(row)}"' for row in data["values"]]
    else:
        rows = [f'"{numbers(data["values"])}"']
    lines.append(f"{pad}  values ( \\")
    ends = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f"{pad}    {row}{end}" for row, end in zip(rows, ends)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def scalar(kind, value, indent):
    pad = " " * indent
    return [f"{pad}{kind} (scalar) {{", f'{pad}  values ("{value:.6g}");', f"{pad}}}"]


def arc(related, timing_type, sense, tables, indent=6):
    pad = " " * indent
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";', f"{pad}  timing_type : {timing_type};",
             f"{pad}  timing_sense : {sense};"]
    for edge in ("rise", "fall"):
        if edge in tables:
            lines += table(f"cell_{edge}", "delay_template", tables[edge]["delay"], indent + 2)
            if "slew" in tables[edge]:
                lines += table(f"{edge}_transition", "delay_template", tables[edge]["slew"], indent + 2)
    return lines + [f"{pad}}}"]


def arc_power(related, tables, indent=6):
    pad = " " * indent
    lines = [f"{pad}internal_power () {{", f'{pad}  related_pin : "{related}";']
    for edge in ("rise", "fall"):
        lines += table(f"{edge}_power", "power_template", tables[edge]["energy"], indent + 2)
    return lines + [f"{pad}}}"]


def pin_power(energy, indent=6, when=None):
    pad = " " * indent
    head = [f"{pad}internal_power () {{"] + ([f'{pad}  when : "{when}";'] if when else [])
    return (head + scalar("rise_power", energy["rise"], indent + 2)
            + scalar("fall_power", energy["fall"], indent + 2) + [f"{pad}}}"])


def capacitance(caps, indent=6):
    pad = " " * indent
    mean = (caps["rise"] + caps["fall"]) / 2
    return [f"{pad}capacitance : {mean:.6g};", f"{pad}rise_capacitance : {caps['rise']:.6g};",
            f"{pad}fall_capacitance : {caps['fall']:.6g};"]


def input_pin(name, cell, extra=(), clock=False):
    lines = [f"    pin ({name}) {{", '      direction : input;']
    if clock:
        lines.append("      clock : true;")
    lines += capacitance(cell["capacitance"][name])
    lines += list(extra)
    if name in cell.get("pin_energy", {}):
        lines += pin_power(cell["pin_energy"][name])
    return lines + ["    }"]


def constraint(related, timing_type, tables, indent=6):
    pad = " " * indent
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";', f"{pad}  timing_type : {timing_type};"]
    for edge in ("rise", "fall"):
        lines += table(f"{edge}_constraint", "constraint_template", tables[edge], indent + 2)
    return lines + [f"{pad}}}"]


def leakage(cell):
    values = cell["leakage"]
    lines = [f"    cell_leakage_power : {sum(values.values()) / len(values):.6g};"]
    for when, value in values.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value:.6g};", "    }"]
    return lines


def bit(cell):
    width = ["      timing () {", '        related_pin : "P";', "        timing_type : min_pulse_width;"]
    width += table("rise_constraint", "width_template", cell["width"], 8) + ["      }"]
    lines = ["  cell (enlat_bit) {", f"    area : {cell['area']:.6g};"] + leakage(cell)
    lines += ["    latch (IQ, IQN) {", '      enable : "P";', '      data_in : "!DN";', "    }"]
    lines += input_pin("DN", cell, constraint("P", "setup_falling", cell["setup"])
                       + constraint("P", "hold_falling", cell["hold"]))
    lines += input_pin("P", cell, width, clock=True)
    lines += input_pin("PN", cell)
    lines += ["    pin (Q) {", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {cell['max_capacitance']:.6g};"]
    lines += arc("P", "rising_edge", "non_unate", cell["p_q"])
    lines += arc("DN", "combinational", "negative_unate", cell["dn_q"])
    lines += arc_power("P", cell["p_q"]) + arc_power("DN", cell["dn_q"])
    return lines + ["    }", "  }"]


def rport(cell):
    lines = ["  cell (enlat_rport) {", f"    area : {cell['area']:.6g};"] + leakage(cell)
    lines += input_pin("A", cell) + input_pin("RWL", cell) + input_pin("RWLN", cell)
    lines += ["    pin (RBL) {", "      direction : output;", '      function : "!A";', '      three_state : "!RWL";']
    lines += capacitance(cell["capacitance"]["RBL"])
    lines += arc("A", "combinational", "negative_unate", cell["a_rbl"])
    lines += arc("RWL", "three_state_enable", "positive_unate", cell["rwl_rbl"])
    lines += arc("RWL", "three_state_disable", "negative_unate", cell["rwl_rbl_off"])
    lines += arc_power("A", cell["a_rbl"]) + arc_power("RWL", cell["rwl_rbl"])
    return lines + ["    }", "  }"]


def pgen(cell):
    arcs = cell["arcs"]
    lines = ["  cell (enlat_pgen) {", f"    area : {cell['area']:.6g};"] + leakage(cell)

    # the least high and low phases of CLK
    width = ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    width += table("rise_constraint", "width_template", cell["width"]["high"], 8)
    width += table("fall_constraint", "width_template", cell["width"]["low"], 8) + ["      }"]
    slowest = max(arcs["p_rise"]["delay"]["index_1"])
    clock = ["    pin (CLK) {", "      direction : input;", "      clock : true;", f"      max_transition : {slowest:.6g};"]
    clock += capacitance(cell["capacitance"]["CLK"]) + width
    for when, energy in cell["pin_energy"]["CLK"].items():
        clock += pin_power(energy, when=when)
    lines += clock + ["    }"]
    lines += input_pin("WE", cell, constraint("CLK", "setup_rising", cell["setup"])
                       + constraint("CLK", "hold_rising", cell["hold"]))

    # both edges of each line follow CLK rising
    largest = max(arcs["p_rise"]["delay"]["index_2"])
    for pin, kind, (leading, trailing) in (("P", "rise_triggered_high_pulse", ("rise", "fall")),
                                           ("PN", "rise_triggered_low_pulse", ("fall", "rise"))):
        name = pin.lower()
        lines += [f"    pin ({pin}) {{", "      direction : output;", f"      pulse_clock : {kind};",
                  f"      max_capacitance : {largest:.6g};"]
        for edge in (leading, trailing):
            sense = "positive_unate" if edge == "rise" else "negative_unate"
            lines += arc("CLK", "combinational", sense, {edge: arcs[f"{name}_{edge}"]})
        lines += arc_power("CLK", {edge: arcs[f"{name}_{edge}"] for edge in ("rise", "fall")})
        lines += ["    }"]
    return lines + ["  }"]


WRITERS = {"enlat_bit": bit, "enlat_rport": rport, "enlat_pgen": pgen}


def library(data):
    corner = data["corner"]
    name = f"enlat_{corner['name']}"
    lower, upper = data["thresholds"]["lower"], data["thresholds"]["upper"]
    cells = data["cells"]
    first = cells[0]
    loads = first["p_q"]["rise"]["delay"]["index_2"]
    slews = first["p_q"]["rise"]["delay"]["index_1"]
    constraint_slews = first["setup"]["rise"]["index_1"]
    lines = [f"library ({name}) {{",
             '  comment : "Generated by enlat.characterise and enlat.liberty from the signoff extract netlists; do not edit.";',
             "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";", "  capacitive_load_unit (1, pf);", "  leakage_power_unit : \"1pW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             f"  slew_lower_threshold_pct_rise : {lower:g};", f"  slew_lower_threshold_pct_fall : {lower:g};",
             f"  slew_upper_threshold_pct_rise : {upper:g};", f"  slew_upper_threshold_pct_fall : {upper:g};",
             "  slew_derate_from_library : 1;", "  default_max_transition : 0.6;",
             "  nom_process : 1;", f"  nom_voltage : {corner['vdd']:g};", f"  nom_temperature : {corner['temp']:g};",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    voltage : {corner['vdd']:g};",
             f"    temperature : {corner['temp']:g};", "  }", f"  default_operating_conditions : {name};"]
    for template, kind in (("delay_template", "lu_table_template"), ("power_template", "power_lut_template")):
        lines += [f"  {kind} ({template}) {{", "    variable_1 : input_net_transition;"
                  if kind == "lu_table_template" else "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }"]
    lines += ["  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f'    index_1 ("{numbers(constraint_slews)}");',
              f'    index_2 ("{numbers(constraint_slews)}");', "  }",
              "  lu_table_template (width_template) {", "    variable_1 : constrained_pin_transition;",
              f'    index_1 ("{numbers(constraint_slews)}");', "  }"]
    for cell in cells:
        lines += WRITERS[cell["cell"]](cell)
    return "\n".join(lines + ["}", ""])


# READING

def cell_text(text, cell):
    """The body of one cell group, by brace counting."""
    match = re.search(r"cell\s*\(\s*" + re.escape(cell) + r"\s*\)\s*\{", text)
    if not match:
        raise LibertyError(f"no cell {cell}")
    return _group(text, match.end())


def _group(text, start):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise LibertyError("a group is not closed")


def groups(text, head):
    """Bodies of every group whose header matches the regular expression head."""
    found = []
    for match in re.finditer(head + r"\s*\{", text):
        found.append(_group(text, match.end()))
    return found


def values(body, kind):
    """The values of the first table named kind (cell_rise, rise_constraint ...) in body, flattened."""
    match = re.search(re.escape(kind) + r"\s*\([^)]*\)\s*\{", body)
    if not match:
        raise LibertyError(f"no {kind} table")
    inner = _group(body, match.end())
    found = re.search(r"values\s*\((.*?)\)\s*;", inner, re.S)
    if not found:
        raise LibertyError(f"{kind} has no values")
    numbers_found = re.findall(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", found.group(1).replace("\\", " "))
    if not numbers_found:
        raise LibertyError(f"{kind} has empty values")
    return [float(number) for number in numbers_found]


def entry(body, kind, first, second=None):
    """The value of table kind in body at index_1 = first (and index_2 = second), which must be grid points."""
    match = re.search(re.escape(kind) + r"\s*\([^)]*\)\s*\{", body)
    if not match:
        raise LibertyError(f"no {kind} table")
    inner = _group(body, match.end())
    flat = values(body, kind)
    indices = []
    for name in ("index_1", "index_2"):
        found = re.search(name + r'\s*\(\s*"([^"]*)"\s*\)', inner)
        indices.append([float(word) for word in found.group(1).split(",")] if found else None)
    rows, columns = indices
    if rows is None or first not in rows:
        raise LibertyError(f"{kind} has no index_1 point {first}")
    if second is None:
        if columns is not None or len(flat) != len(rows):
            raise LibertyError(f"{kind} is not a table of index_1 alone")
        return flat[rows.index(first)]
    if columns is None or second not in columns:
        raise LibertyError(f"{kind} has no index_2 point {second}")
    if len(flat) != len(rows) * len(columns):
        raise LibertyError(f"{kind} has {len(flat)} values for {len(rows)} by {len(columns)}")
    block = re.search(r"values\s*\((.*?)\)\s*;", inner, re.S).group(1)
    lines = re.findall(r'"([^"]*)"', block)
    if len(lines) != len(rows) or any(len(line.split(",")) != len(columns) for line in lines):
        raise LibertyError(f"{kind} has rows that do not match {len(rows)} index_1 by {len(columns)} index_2 points")
    return flat[rows.index(first) * len(columns) + columns.index(second)]


def timing(text, cell, pin, related, timing_type, sense=None):
    """The timing group of pin with this related pin and timing type, and this sense if one is given."""
    body = cell_text(text, cell)
    pins = [group for group in groups(body, r"pin\s*\(\s*" + re.escape(pin) + r"\s*\)")]
    if len(pins) != 1:
        raise LibertyError(f"{cell} has {len(pins)} pins named {pin}")
    for group in groups(pins[0], r"timing\s*\(\s*\)"):
        if (re.search(r'related_pin\s*:\s*"' + re.escape(related) + '"', group)
                and re.search(r"timing_type\s*:\s*" + re.escape(timing_type) + r"\s*;", group)
                and (sense is None or re.search(r"timing_sense\s*:\s*" + re.escape(sense) + r"\s*;", group))):
            return group
    kind = f"{sense} {timing_type}" if sense else timing_type
    raise LibertyError(f"{cell}/{pin} has no {kind} arc from {related}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.liberty")
    parser.add_argument("--corner", action="append", help="default: tt and ss")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for name in args.corner or ["tt", "ss"]:
            source = Path(args.out) / "characterise" / f"{name}.json"
            try:
                data = json.loads(source.read_text())
            except FileNotFoundError:
                raise LibertyError(f"no {source}: run python3 -m enlat.characterise") from None
            target = Path(args.out) / "lib" / f"enlat_{name}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(library(data))
            print(f"wrote {target}")
    except (LibertyError, KeyError, ValueError) as error:
        print(f"enlat.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
