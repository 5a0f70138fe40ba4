import re
import subprocess
from pathlib import Path

import pytest

import simulated
from enlat import liberty, spice

ROOT = Path(__file__).resolve().parent.parent


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            found[match.group(1)] = spice.number(match.group(2))
    return found


def simulate(folder, cell, deck, names):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist}: run make first"
    folder = spice.prepare(folder)
    (folder / "extracted").symlink_to(netlist.parent)
    log = spice.run(folder, (ROOT / "tests" / "cases" / deck).read_text())
    found = figures(log)
    for name in names:
        assert name in found, f"the second simulation printed no {name}; see {folder / 'run.log'}"
    return found


def bit_run(folder):
    return simulate(folder, "enlat_bit", "bit_second_sim.sp", ("leak_p_dn_nq_pw", "internal_q_rise_fj", "p_to_q_ps"))


def rport_run(folder):
    return simulate(folder, "enlat_rport", "rport_second_sim.sp", ("release_ps", "rwl_rise_fj", "rwl_fall_fj"))


@pytest.fixture(scope="module")
def second_sim():
    return simulated.result(bit_run)


@pytest.fixture(scope="module")
def rport_sim():
    return simulated.result(rport_run)


@pytest.fixture(scope="module")
def committed():
    return (ROOT / "lib" / "enlat_tt.lib").read_text()


def test_energy_of_p_to_q_rise_agrees_with_a_second_simulation(second_sim, committed):
    group = liberty.timing(committed, "enlat_bit", "Q", "P", "rising_edge")
    pins = liberty.groups(liberty.cell_text(committed, "enlat_bit"), r"pin\s*\(\s*Q\s*\)")[0]
    power = [body for body in liberty.groups(pins, r"internal_power\s*\(\s*\)")
             if re.search(r'related_pin\s*:\s*"P"', body)]
    assert len(power) == 1
    table_fj = liberty.entry(power[0], "rise_power", 0.04, 0.002) * 1000
    assert table_fj == pytest.approx(second_sim["internal_q_rise_fj"], rel=0.1)
    # the same point's delay, which tells a swapped rise and fall
    assert liberty.entry(group, "cell_rise", 0.04, 0.002) * 1000 == pytest.approx(
        second_sim["p_to_q_ps"], rel=0.05)


def test_leakage_of_a_state_agrees_with_a_second_simulation(second_sim, committed):
    body = liberty.cell_text(committed, "enlat_bit")
    states = {}
    for group in liberty.groups(body, r"leakage_power\s*\(\s*\)"):
        when = re.search(r'when\s*:\s*"([^"]+)"', group).group(1)
        states[when] = float(re.search(r"value\s*:\s*(\S+);", group).group(1))
    assert states["P&DN&!Q"] == pytest.approx(second_sim["leak_p_dn_nq_pw"], rel=0.1)


def pin_power(text, cell, pin, kind):
    body = liberty.groups(liberty.cell_text(text, cell), r"pin\s*\(\s*" + pin + r"\s*\)")[0]
    power = liberty.groups(body, r"internal_power\s*\(\s*\)")
    assert len(power) == 1
    return liberty.values(power[0], kind)[0]


# signoff notes the disable arc and the RWL energy as not simulated, so these stand in
def test_disable_delay_agrees_with_a_second_simulation(rport_sim, committed):
    group = liberty.timing(committed, "enlat_rport", "RBL", "RWL", "three_state_disable")
    table_ps = liberty.entry(group, "cell_fall", 0.04, 0.015) * 1000
    assert table_ps == pytest.approx(rport_sim["release_ps"], rel=0.05)


def test_rwl_energy_agrees_with_a_second_simulation(rport_sim, committed):
    assert pin_power(committed, "enlat_rport", "RWL", "rise_power") * 1000 == pytest.approx(
        rport_sim["rwl_rise_fj"], rel=0.1)
    assert pin_power(committed, "enlat_rport", "RWL", "fall_power") * 1000 == pytest.approx(
        rport_sim["rwl_fall_fj"], rel=0.1)


def test_figures_of_a_garbled_log_fail():
    with pytest.raises(spice.SpiceError):
        figures("p_to_q_ps = nan\n")
