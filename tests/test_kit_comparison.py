import re
from pathlib import Path

import pytest

from enlat import kit_comparison as kit
from enlat.kit_comparison import RunError

GOOD_ENERGY = """
supply_charge       =   -1.88585e-12 from=  2.65000e-09 to=  1.86500e-08
clock_charge        =   7.71352e-14 from=  2.65000e-09 to=  1.86500e-08
data_charge         =   1.55499e-13 from=  2.65000e-09 to=  1.86500e-08
clk_q_rise          =  2.133314e-10 targ=  3.213331e-09 trig=  3.000000e-09
clk_q_fall          =  1.830143e-10 targ=  5.183014e-09 trig=  5.000000e-09
q_before            =  1.424884e-05
"""


def energy_values(rise=2.1e-10, fall=1.8e-10):
    text = GOOD_ENERGY
    for cycle, bit in enumerate(kit.PATTERN):
        text += f"q_cycle_{cycle:02d} = {1.2 if bit == '1' else 0.0}\n"
    values = kit.parse_figures(text, kit.ENERGY_NAMES)
    values["clk_q_rise"], values["clk_q_fall"] = rise, fall
    return values


def fake_ngspice(tmp_path, body):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


# SEQUENCE
def test_sequence_is_half_changes_and_returns_to_its_start():
    assert kit.changes(kit.PATTERN) == 8
    assert len(kit.PATTERN) == kit.CYCLES
    assert kit.PATTERN[-1] == kit.START


def test_energy_deck_changes_d_where_the_sequence_changes():
    deck = (Path(kit.DECKS) / "energy.sp").read_text()
    source = re.search(r"^vd D 0 pwl\((.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    times = sorted({float(t) for t in re.findall(r"\{([0-9.]+)n-slew/2\}", source)})
    cycles = [round(t - 2.75) for t in times]
    previous, expected = kit.START, []
    for cycle, bit in enumerate(kit.PATTERN):
        if bit != previous:
            expected.append(cycle)
        previous = bit
    assert cycles == expected
    assert len(re.findall(r"^\.meas tran q_cycle_\d\d ", deck, re.MULTILINE)) == kit.CYCLES


# NGSPICE OUTPUT
def test_figures_are_read():
    values = kit.parse_figures("a_b = 1.5e-12 from=1\nc = -2\n", ("a_b", "c"))
    assert values == {"a_b": 1.5e-12, "c": -2.0}


def test_missing_figure_fails():
    with pytest.raises(RunError, match="no value for clk_q_fall"):
        kit.parse_figures(GOOD_ENERGY.replace("clk_q_fall", "other"), kit.ENERGY_NAMES[:6])


def test_empty_output_fails():
    with pytest.raises(RunError, match="no value"):
        kit.parse_figures("", ("supply_charge",))


def test_garbled_figure_fails():
    with pytest.raises(RunError, match="not a number"):
        kit.parse_figures("supply_charge = 1.2.3e-12\n", ("supply_charge",))


def test_nan_figure_fails():
    with pytest.raises(RunError, match="not finite"):
        kit.parse_figures("supply_charge = nan\n", ("supply_charge",))


def test_failed_measure_fails():
    text = GOOD_ENERGY + "Error: measure  clk_q_rise  trig : out of interval\n"
    with pytest.raises(RunError, match="ngspice reported"):
        kit.parse_figures(text, ("supply_charge",))


def test_garbled_ngspice_run_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'supply_charge = #'\n")
    with pytest.raises(RunError, match="not a number"):
        kit.simulate("energy.sp", tmp_path / "run", "dlhq.inc", {"slew": 3e-11}, ("supply_charge",),
                     ngspice)


def test_silent_ngspice_run_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 0\n")
    with pytest.raises(RunError, match="no value"):
        kit.simulate("energy.sp", tmp_path / "run", "dlhq.inc", {"slew": 3e-11}, ("supply_charge",),
                     ngspice)


def test_ngspice_status_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'supply_charge = -1e-12'\nexit 3\n")
    with pytest.raises(RunError, match="status 3"):
        kit.simulate("energy.sp", tmp_path / "run", "dlhq.inc", {"slew": 3e-11}, ("supply_charge",),
                     ngspice)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(RunError, match="not on PATH"):
        kit.simulate("energy.sp", tmp_path / "run", "dlhq.inc", {"slew": 3e-11}, ("supply_charge",),
                     str(tmp_path / "nokit-ngspice"))


def test_run_folder_gets_one_thread(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'supply_charge = -1e-12'\n")
    kit.simulate("energy.sp", tmp_path / "run", "dlhq.inc", {"slew": 3e-11}, ("supply_charge",),
                 ngspice)
    assert (tmp_path / "run" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


# WORSE OF RISE AND FALL
def test_worse_picks_rise_when_rise_is_larger():
    assert kit.worse(210.0, 180.0) == ("rise", 210.0)


def test_worse_picks_fall_when_fall_is_larger():
    assert kit.worse(180.0, 210.0) == ("fall", 210.0)


def test_clk_q_takes_the_slower_edge_in_both_orders():
    assert kit.energy_figures(energy_values(2.1e-10, 1.8e-10), 8)["clk_q_worse_edge"] == "rise"
    figures = kit.energy_figures(energy_values(1.8e-10, 2.1e-10), 8)
    assert figures["clk_q_worse_edge"] == "fall"
    assert figures["clk_q_ps"] == pytest.approx(210.0)


# ENERGY
def test_energy_is_per_bit_and_cycle():
    figures = kit.energy_figures(energy_values(), 8)
    assert figures["energy_fj"] == pytest.approx(1.88585e-12 * 1.2 / 16 / 8 * 1e15)
    assert figures["clock_pin_fj"] == pytest.approx(7.71352e-14 * 1.2 / 16 / 8 * 1e15)


def test_supply_that_delivers_nothing_fails():
    values = energy_values()
    values["supply_charge"] = 0.0
    with pytest.raises(RunError, match="no charge"):
        kit.energy_figures(values, 8)


def test_clk_q_of_zero_fails():
    with pytest.raises(RunError, match="clk_q_fall"):
        kit.energy_figures(energy_values(fall=0.0), 1)


def test_lost_write_fails():
    values = energy_values()
    values["q_cycle_04"] = 0.5
    with pytest.raises(RunError, match="after cycle 4"):
        kit.energy_figures(values, 8)


def test_lost_write_is_told_from_other_failures():
    values = energy_values()
    values["q_cycle_00"] = 0.043
    with pytest.raises(kit.LostWrite, match="after cycle 0, where 1 was written"):
        kit.energy_figures(values, 8)
    values = energy_values()
    values["supply_charge"] = 0.0
    with pytest.raises(RunError) as error:
        kit.energy_figures(values, 8)
    assert not isinstance(error.value, kit.LostWrite)


def logged_sequence(lost_cycle=None):
    text = "q_before = 0.0005\n"
    for cycle, bit in enumerate(kit.PATTERN):
        voltage = 1.2 if bit == "1" and cycle != lost_cycle else 0.04
        text += f"q_cycle_{cycle:02d} = {voltage}\n"
    return text


def test_energy_run_with_a_lost_write_is_a_lost_write(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "OUT", tmp_path / "out")
    body = ("echo 'Error: measure  clk_q_rise  trig(TARG) : out of interval'\n"
            f"printf '{logged_sequence(lost_cycle=0)}'\n")
    with pytest.raises(kit.LostWrite, match="after cycle 0"):
        kit.energy_run(kit.CELLS[0], 10, fake_ngspice(tmp_path, body))


def test_energy_run_that_fails_with_every_write_stored_is_no_lost_write(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "OUT", tmp_path / "out")
    body = ("echo 'Error: measure  clk_q_rise  trig(TARG) : out of interval'\n"
            f"printf '{logged_sequence()}'\n")
    with pytest.raises(RunError, match="ngspice reported") as error:
        kit.energy_run(kit.CELLS[0], 10, fake_ngspice(tmp_path, body))
    assert not isinstance(error.value, kit.LostWrite)


def test_timing_reference_that_does_not_store_is_a_lost_write(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "OUT", tmp_path / "out")
    body = ("printf 'q_before = 0.0\\nwrong_time = 1.4e-09\\nq_min = -0.01\\nq_max = 0.531\\n"
            "q_end = 0.0\\npulse_time = 3.072e-09\\n'\n")
    with pytest.raises(kit.LostWrite, match="no further than 0.531 V"):
        kit.timing_case(kit.CELLS[0], "setup", True, 10, fake_ngspice(tmp_path, body))


def test_stored_value_just_past_the_margin():
    assert kit.stored(0.1199, False)
    assert not kit.stored(0.1201, False)
    assert kit.stored(1.0801, True)
    assert not kit.stored(1.0799, True)


# LEAKAGE
def leakage_values(early=-6.0e-10, late=-6.0e-10):
    return {"supply_current_1": early, "supply_current_1_late": late, "q_held_1": 1.2,
            "supply_current_0": -5e-10, "supply_current_0_late": -5e-10, "q_held_0": 0.0}


def test_leakage_is_per_bit():
    figures = kit.leakage_figures(leakage_values(), 8)
    assert figures["leakage_1_nw"] == pytest.approx(6e-10 * 1.2 / 8 * 1e9)


def test_leakage_just_past_settling_fails():
    assert kit.leakage_figures(leakage_values(-6.0e-10, -6.119e-10), 1)
    with pytest.raises(RunError, match="not settled"):
        kit.leakage_figures(leakage_values(-6.0e-10, -6.121e-10), 1)


def test_leakage_of_zero_fails():
    with pytest.raises(RunError, match="no current"):
        kit.leakage_figures(leakage_values(0.0, 0.0), 1)


def test_leakage_of_the_wrong_state_fails():
    values = leakage_values()
    values["q_held_1"] = 0.3
    with pytest.raises(RunError, match="where 1 is held"):
        kit.leakage_figures(values, 1)


# SETUP AND HOLD CRITERION
def timing_values(wrong_time, q_min=1.2, q_max=1.2):
    return {"wrong_time": wrong_time, "q_min": q_min, "q_max": q_max}


def test_delay_just_past_the_growth_limit_fails():
    assert kit.passes(timing_values(109.9e-12), True, 100e-12)
    assert not kit.passes(timing_values(110.1e-12), True, 100e-12)


def test_value_just_past_half_supply_fails():
    assert kit.passes(timing_values(100e-12, q_min=0.601), True, 100e-12)
    assert not kit.passes(timing_values(100e-12, q_min=0.599), True, 100e-12)
    assert kit.passes(timing_values(100e-12, q_min=0.0, q_max=0.599), False, 100e-12)
    assert not kit.passes(timing_values(100e-12, q_min=0.0, q_max=0.601), False, 100e-12)


def test_bisection_is_limited_by_count():
    calls = []

    def passes_at(offset, label):
        calls.append(label)
        return offset >= 123e-12

    found = kit.bisect(passes_at, -400e-12, 700e-12, steps=10)
    assert len(calls) == 12
    assert 123e-12 <= found <= 123e-12 + 1100e-12 / 2 ** 10


def test_bisection_fails_when_the_passing_end_fails():
    with pytest.raises(RunError, match="should pass"):
        kit.bisect(lambda offset, label: offset >= 800e-12, -400e-12, 700e-12)


def test_bisection_fails_when_the_failing_end_passes():
    with pytest.raises(RunError, match="should fail"):
        kit.bisect(lambda offset, label: offset >= -500e-12, -400e-12, 700e-12)


# AREAS
def test_lef_size_is_read():
    text = "MACRO a_1\n  CLASS CORE ;\n  SIZE 8.16 BY 3.78 ;\nEND a_1\n"
    assert kit.lef_size(text, "a_1") == (8.16, 3.78)


def test_missing_macro_fails():
    with pytest.raises(RunError, match="no MACRO b_1"):
        kit.lef_size("MACRO a_1\n  SIZE 1 BY 2 ;\nEND a_1\n", "b_1")


def test_garbled_size_fails():
    with pytest.raises(RunError, match="garbled SIZE"):
        kit.lef_size("MACRO a_1\n  SIZE 1.0.0 BY 2 ;\nEND a_1\n", "a_1")


def test_bit_area_takes_an_eighth_of_the_generator():
    figures = kit.areas()
    assert figures["enlat_bit"]["area_um2"] == pytest.approx((3.36 + 9.12 / 8) * 3.78)
    assert figures["sg13g2_dlhq_1"]["column_um2"] == pytest.approx((8.16 + 4.8) * 3.78)


# REPORT
def synthetic_figures(timing):
    """Every cell with the same energy and leakage, and `timing` at every load."""
    figures = {}
    for cell in kit.CELLS:
        entry = {("leakage", None): {"leakage_1_nw": 0.1, "leakage_0_nw": 0.1}}
        for load_ff in kit.LOADS_FF:
            entry[("energy", load_ff)] = kit.energy_figures(energy_values(), cell.bits)
            entry.update({(name, load_ff): dict(value) for name, value in timing.items()})
        figures[cell.name] = entry
    return figures


def test_report_takes_the_worse_edge_of_setup_and_hold_in_both_orders():
    figures = synthetic_figures({"setup_rise": {"value_ps": -20.0, "pulse_ps": 99.0},
                                 "setup_fall": {"value_ps": -30.0, "pulse_ps": 99.0},
                                 "hold_rise": {"value_ps": 200.0, "pulse_ps": 99.0},
                                 "hold_fall": {"value_ps": 210.0, "pulse_ps": 99.0}})
    areas = {cell.name: {"area_um2": 1.0} for cell in kit.CELLS}
    lines = kit.report_lines(figures, areas)
    assert "enlat_bit 2fF setup_ps -20 (rise)" in lines
    assert "enlat_bit 2fF hold_ps 210 (fall)" in lines
    assert "enlat_bit 2fF setup_at_p_ps 79" in lines
    assert "enlat_bit 2fF hold_at_p_ps 111" in lines
    assert "sg13g2_dlhq_1 10fF clk_q_ps 210.0 (rise)" in lines
    assert "enlat_bit 2fF clk_to_p_rise_ps 99.0" in lines
    assert not kit.lost_cases(figures)


def test_report_names_lost_writes_and_gives_no_worse_edge_for_them():
    figures = synthetic_figures({f"{check}_{edge}": {"value_ps": value, "pulse_ps": pulse}
                                 for check in ("setup", "hold")
                                 for edge, value, pulse in (("rise", 10.0, 70.0), ("fall", 20.0, 72.0))})
    bit = figures["enlat_bit"]
    bit[("energy", 10)] = {"lost": "Q is 0.043 V after cycle 0, where 1 was written"}
    bit[("setup_rise", 10)] = {"lost": "Q goes no further than 0.531 V"}
    bit[("hold_rise", 10)] = {"lost": "Q goes no further than 0.531 V"}
    areas = {cell.name: {"area_um2": 1.0} for cell in kit.CELLS}
    lines = kit.report_lines(figures, areas)
    assert "enlat_bit 10fF energy lost: Q is 0.043 V after cycle 0, where 1 was written" in lines
    assert "enlat_bit 10fF setup_rise_ps lost: Q goes no further than 0.531 V" in lines
    assert "enlat_bit 10fF setup_fall_ps 20" in lines
    assert "enlat_bit 10fF setup_ps lost (rise)" in lines
    assert "enlat_bit 10fF hold_ps lost (rise)" in lines
    assert not any(line.startswith("enlat_bit 10fF clk_q_ps") for line in lines)
    assert not any(line.startswith("enlat_bit 10fF setup_at_p_ps") for line in lines)
    assert "enlat_bit 10fF clk_to_p_fall_ps 72.0" in lines
    assert not any(line.startswith("enlat_bit 10fF clk_to_p_rise_ps") for line in lines)
    assert "enlat_bit 2fF setup_ps 20 (fall)" in lines
    assert len(kit.lost_cases(figures)) == 3
