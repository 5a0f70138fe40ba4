from pathlib import Path

import numpy as np
import pytest

import simulated
import built
import test_word_rows
from enlat import spice, word
from test_pgen_second_sim import LINE, committed, pin_capacitance
from test_word import VDD, make_run, post, printed

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125)}


def needs_cells():
    missing = [name for name in ("enlat_bit", "enlat_pgen") if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"build/extracted lacks {', '.join(missing)}: run make extract first")


def netlist_of(corner, parts=("WRITES AT 1 GHZ",)):
    """The bench's circuit at a corner, up to its control block."""
    process, vdd, temp = CORNERS[corner]
    netlists = [EXTRACTED / f"{cell}.spice" for cell in ("enlat_bit", "enlat_pgen")]
    deck = word.bench_deck(f"review at {corner}", {"process": process, "vdd": vdd, "temp": temp}, netlists,
                           list(parts), ROOT / "benches" / "word.sp")
    return deck, deck[:deck.index(".control")]


def control(step, stop, columns):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step} {stop}", f"wrdata waves.txt {' '.join(columns)}", ".endc", ".end", ""])


def rewrite(path, change):
    """Apply change(time, columns) to a wave file of the post script's form."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    table = np.loadtxt(path, skiprows=1)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    change(columns["time"], columns)
    body = [" ".join(f"{columns[name][row]:.12e}" for name in names) for row in range(len(table))]
    path.write_text("\n".join([lines[0]] + body) + "\n")


# CLK PIN ENERGY AGAINST THE BUFFER'S OWN SUPPLY

SETTINGS = ".param per=1n t0={per} we_on=1 we_up={t0/4} we_down=1"


def drivers_of(corner, names):
    """The bench's header at a corner, and its source and buffer lines of the given names, for a smaller circuit."""
    _, circuit = netlist_of(corner)
    lines = circuit.split("\n")
    assert lines.count(SETTINGS) == 1
    header = [lines[0]] + [line for line in lines[1:] if line.startswith((".lib", ".temp", ".param vdd", ".include"))]
    found = [line for line in lines if line.split()[:1] in ([name] for name in names)]
    assert len(found) == len(names), found
    return header, found


def test_a_smaller_circuit_takes_the_named_drivers_of_the_bench_and_fails_without_one():
    needs_cells()
    header, found = drivers_of("tt", ("vclk", "xclk_drive"))
    assert header[1].startswith(".lib") and [line.split()[0] for line in found] == ["vclk", "xclk_drive"]
    with pytest.raises(AssertionError):
        drivers_of("tt", ("vclk", "xclk_buffer"))


def bare_buffer_supply(folder):
    """The CLK buffer's supply over the 1 GHz run at ss with nothing on its output, a second simulation.

    With the generator's CLK on an ideal copy of the buffer's input, the
    buffer drives nothing, so a run of the buffer alone gives its supply.
    """
    header, drivers = drivers_of("ss", ("vclk", "vclk_drive", "xclk_drive"))
    columns = ["i(vclk_drive)"]
    deck = "\n".join(header + [SETTINGS] + drivers) + "\n" + control("19.7p", "19.38n", columns)
    spice.run(spice.prepare(folder), deck, limit=120)
    return word.read_waves(folder / "waves.txt", columns)


def test_clk_pin_energy_is_what_the_pin_costs_the_buffer_supply():
    needs_cells()
    vdd = CORNERS["ss"][1]
    loaded = word.read_waves(built.word_run("ss", "word_1ghz.txt") / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    bare = simulated.result(bare_buffer_supply)
    edges, period = word.clock_edges(loaded, vdd)
    start, stop = word.window(edges, period)

    # counted by the post script
    counted = word.pin_energy(loaded, "clk", vdd, start, stop)

    # drawn from the buffer's supply
    drawn = (word.supply_energy(loaded, "i(vclk_drive)", vdd, start, stop)
             - word.supply_energy(bare, "i(vclk_drive)", vdd, start, stop))
    per_bit = word.BITS * word.CYCLES
    assert abs(counted - drawn) <= 0.1 * drawn, (
        f"e_clk_pin {counted / per_bit * 1e15:.3f} fJ counted, {drawn / per_bit * 1e15:.3f} fJ drawn")


# SLEWS AT THE PINS

def rise_and_fall(time, wave, vdd, start):
    """20% to 80% of the first rise after start, and 80% to 20% of the first fall after that."""
    def first(level, rising, after):
        return word.within(word.crossings(time, wave, level * vdd, rising), after, np.inf)[0]
    low = first(0.2, True, start)
    high = first(0.8, True, low)
    return high - low, first(0.2, False, high) - first(0.8, False, high)


def fine_pin_waves(folder):
    """CLK and WE of the bench's slew run at a 0.3 ps step, a second simulation.

    The pins' load is the generator, so the buffers drive it alone, with its
    lines and the eight bits' pins of the Liberty as a lumped load on P and on PN.
    """
    header, drivers = drivers_of("tt", ("vword", "vclk", "vwe", "vclk_drive", "vwe_drive", "xclk_drive",
                                        "xwe_drive"))
    text = committed("tt")
    loads = {pin: LINE + 8 * pin_capacitance(text, "enlat_bit", pin) for pin in ("P", "PN")}
    generator = ["xgen clk we pg png vdd_word 0 enlat_pgen", f"cp pg 0 {loads['P']:.6f}p",
                 f"cpn png 0 {loads['PN']:.6f}p"]
    settings = ".param per=1n t0=500p we_on=1 we_up=200p we_down=800p"
    deck = "\n".join(header + [settings] + drivers + generator)
    spice.run(spice.prepare(folder), deck + "\n" + control("0.3p", "1.2n", ["v(clk)", "v(we)"]), limit=120)
    return word.read_waves(folder / "waves.txt", ["v(clk)", "v(we)"])


def test_clk_and_we_slews_do_not_depend_on_the_output_step():
    needs_cells()
    slews = word.read_slews(built.word_run("tt", "word_slews.txt") / "word_slews.txt")
    bench = {"clk": slews["clk_rise"], "we": slews["we_rise"], "we fall": slews["we_fall"]}
    close = simulated.result(fine_pin_waves)
    we_rise, we_fall = rise_and_fall(close["time"], close["v(we)"], VDD, 0.0)
    reference = {"clk": rise_and_fall(close["time"], close["v(clk)"], VDD, 0.4e-9)[0], "we": we_rise,
                 "we fall": we_fall}
    wrong = {pin: (bench[pin] * 1e12, reference[pin] * 1e12) for pin in bench
             if abs(bench[pin] - reference[pin]) > 0.05 * reference[pin]}
    assert not wrong, f"20-80% slew in the bench against a 0.3 ps step, ps: {wrong}"


# A LISTED MISS THAT HIDES A CHECK THAT CAN'T RUN

def no_we_figure(monkeypatch, tmp_path):
    # setup search without a bracket
    make_run(built_folder(tmp_path), setup=-300e-12)
    monkeypatch.setattr(built, "BUILD", tmp_path / "build")


def no_make_run(monkeypatch, tmp_path):
    monkeypatch.setattr(built, "BUILD", tmp_path / "build")


def built_folder(tmp_path):
    folder = tmp_path / "build" / "characterise" / "tt" / "word"
    folder.mkdir(parents=True)
    return folder


@pytest.mark.parametrize("broken", [no_we_figure, no_make_run], ids=["no_we_figure", "no_make_run"])
def test_liberty_we_check_that_cannot_run_is_not_its_listed_miss(tmp_path, monkeypatch, broken):
    # the Liberty case takes any AssertionError as its listed miss
    monkeypatch.setattr(test_word_rows, "WE_RUNS", {})
    broken(monkeypatch, tmp_path)
    with pytest.raises(BaseException) as raised:
        test_word_rows.we_bench("tt")
    assert not isinstance(raised.value, AssertionError), (
        f"the listed miss would take this for its own failure: {raised.value}")


# ONE LOST PULSE

def test_one_lost_pulse_keeps_the_other_figures(tmp_path):
    make_run(tmp_path)

    def lose_write_5(time, columns):
        # write 5, at 6 ns
        inside = (time > 6.0e-9) & (time < 6.4e-9)
        columns["v(p7)"][inside] = 0.0
        columns["v(pn7)"][inside] = VDD

    rewrite(tmp_path / "word_1ghz.txt", lose_write_5)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert found["pulse_margin"] == 0
    assert "missed_writes" in found and "e_write_fj" in found


# GARBLED SETUP AND HOLD FILE

def test_garbled_we_offset_fails_and_prints_no_figure(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "word_we.txt"
    text = path.read_text()

    # first setup offset
    assert "\nsetup 4.500000e-10 " in text
    path.write_text(text.replace("\nsetup 4.500000e-10 ", "\nsetup 4.5OOOOOe-1O ", 1))
    result = post(tmp_path, "timing")
    assert result.returncode != 0
    assert not printed(result)
