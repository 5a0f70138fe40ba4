import io
import os
import re
import subprocess
import sys
import traceback
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

import built
from enlat import liberty, word

VDD = 1.2
HALF = VDD / 2
PATTERN = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 0]
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


# SYNTHETIC RUNS
# Every wave is piecewise linear, sampled at its own corners, so that the
# post script sees exactly the edges written here.

def ramp(points, at, start, end, span):
    points += [(at - span / 2, start), (at + span / 2, end)]


def sample(waves):
    grid = np.concatenate([[time for time, _ in points] for points in waves.values()])
    grid = np.unique(np.round(grid[grid >= 0], 16))
    columns = [grid] + [np.interp(grid, *zip(*sorted(points))) for points in waves.values()]
    return np.column_stack(columns)


def write_waves(path, names, table):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def clock(period, edges):
    points = [(0, 0)]
    for index in range(edges):
        edge = period * (index + 1)
        ramp(points, edge, 0, VDD, 30e-12)
        ramp(points, edge + period / 2, VDD, 0, 30e-12)
    return points + [(period * (edges + 1), 0)]


def data(period, levels):
    points = [(0, levels[0] * VDD)]
    for index in range(1, len(levels)):
        change = period * (index + 0.5)
        points += [(change, levels[index - 1] * VDD), (change + 110e-12, levels[index] * VDD)]
    return points


def follower(period, levels, rise, fall, settle=None):
    """Q taking each level at rise or fall after its edge; settle overrides the level of a write."""
    settle = settle or {}
    points = [(0, levels[0] * VDD)]
    for index in range(1, len(levels)):
        edge = period * (index + 1)
        old, new = levels[index - 1] * VDD, settle.get(index, levels[index] * VDD)
        if old != new:
            at = edge + (rise if new > old else fall)
            points += [(at - 10e-12, old), (at + 10e-12, new)]
        if index in settle:
            points.append((edge + period * 0.99, new))
    return points + [(period * (len(levels) + 1), points[-1][1])]


def pulses(period, cycles, rise, fall, level=VDD, inverted=False):
    points = [(0, VDD if inverted else 0)]
    for index in range(cycles):
        edge = period * (index + 1)
        low, high = (VDD, VDD - level) if inverted else (0, level)
        if level:
            ramp(points, edge + rise, low, high, 40e-12)
            ramp(points, edge + fall, high, low, 40e-12)
    return points + [(period * (cycles + 1), VDD if inverted else 0)]


def bisection(threshold):
    rows, shortest, longest = [], 1e-12, 4e-10
    for step in range(word.LEAST_STEPS):
        width = shortest if step == 0 else longest if step == 1 else (shortest + longest) / 2
        wrote = width >= threshold
        rows.append((width, wrote))
        if step > 1:
            longest, shortest = (width, shortest) if wrote else (longest, width)
    return rows


def buffer_supply(period, edges, charge):
    """A CLK buffer's supply current: 1 uA of its own, and `charge` more in 50 ps at each rise."""
    points = [(0, -1e-6)]
    for index in range(edges):
        at = period * (index + 1)
        points += [(at - 25e-12, -1e-6), (at - 24e-12, -1e-6 - charge / 49e-12),
                   (at + 24e-12, -1e-6 - charge / 49e-12), (at + 25e-12, -1e-6)]
    return points + [(period * (edges + 1), -1e-6)]


def we_runs(threshold, passing_end, failing_end, reference=140e-12, late=160e-12, skip=20e-12):
    """Rows of a WE bisection, as the bench runs it: the lead passes from threshold on, writes
    from threshold less skip on, and a write short of the threshold takes `late` CLK to Q."""
    rows, passing, failing = [], passing_end, failing_end
    for step in range(word.WE_STEPS):
        offset = passing if step == 0 else failing if step == 1 else (passing + failing) / 2
        lead = offset + 8e-12
        written = lead >= threshold - skip
        delay = (reference if lead >= threshold else late) if written else 0.0
        passed = written and delay <= word.GROWTH * reference
        ends = [(VDD - 0.01 if bit % 2 == 0 else 0.01) if written else (0.01 if bit % 2 == 0 else VDD - 0.01)
                for bit in range(word.BITS)]
        rows.append((offset, lead, ends, delay, passed))
        if step > 1:
            passing, failing = (offset, failing) if passed else (passing, offset)
    return rows


def we_text(setup, hold):
    header = "kind offset lead " + " ".join(f"q{bit}" for bit in range(word.BITS)) + " delay passed"
    lines = [header] + [f"{kind} {offset:.6e} {lead:.6e} {' '.join(f'{end:.6e}' for end in ends)} "
                        f"{delay:.6e} {int(passed)}"
                        for kind, runs in (("setup", setup), ("hold", hold))
                        for offset, lead, ends, delay, passed in runs]
    return "\n".join(lines) + "\n"


def load_runs(threshold):
    rows, lightest, heaviest = [], 0.5e-15, 40e-15
    for step in range(word.LOAD_STEPS):
        load = lightest if step == 0 else heaviest if step == 1 else (lightest + heaviest) / 2
        wrote = load <= threshold
        rows.append((load, wrote))
        if step > 1:
            lightest, heaviest = (load, heaviest) if wrote else (lightest, load)
    return rows


def spare_rows(level, runs, starts):
    """Rows of the spare bit's runs for a data level; starts holds Q's share of the supply by step."""
    return [f"{level} {value:.6e} {starts.get(step, 1 - level):.6e} {int(wrote)}"
            for step, (value, wrote) in enumerate(runs)]


def load_text(width, largest, starts=None):
    lines = [f"width {width:.6e}", "data load start written"]
    for level, threshold in zip((1, 0), largest):
        lines += spare_rows(level, load_runs(threshold), (starts or {}).get(level, {}))
    return "\n".join(lines) + "\n"


def least_text(least, starts=None):
    lines = ["data overlap start written"]
    for level, threshold in zip((1, 0), least):
        lines += spare_rows(level, bisection(threshold), (starts or {}).get(level, {}))
    return "\n".join(lines) + "\n"


def make_run(folder, clk_q=(120e-12, 100e-12), skew=(20e-12, 20e-12), least=(60e-12, 55e-12),
             idle_peak=0.0, q0_settle=None, slow_q0_droop=None, setup=150e-12, hold=10e-12,
             largest=(4e-15, 8e-15), load_width=None, clk_charge=5e-15, shape_shift=0.0,
             least_starts=None, load_starts=None):
    """Write the files of a clean run of both benches; the keywords move one thing each.

    least_starts and load_starts map a data level to {step: Q's share of the
    supply before the spare bit's pulse}.
    """
    levels_a = PATTERN
    levels_b = [1 - level for level in PATTERN]
    edges = len(PATTERN)
    runs = {"word_1ghz.txt": 1e-9, "word_2ghz.txt": 0.5e-9, "word_100mhz.txt": 10e-9}
    for name, period in runs.items():
        waves = {
            "v(clk)": clock(period, edges),
            "v(data_a)": data(period, levels_a),
            "v(data_b)": data(period, levels_b),
            "v(q0)": follower(period, levels_a, 100e-12, 90e-12, q0_settle if period == 1e-9 else None),
            "v(q7)": follower(period, levels_b, *clk_q),
        }
        if period > 1e-9 and slow_q0_droop is not None:
            index, volts = slow_q0_droop
            late = period * (index + 2) - word.GUARD
            waves["v(q0)"] += [(late - 100e-12, volts), (late + 10e-12, volts)]
        if name == "word_1ghz.txt":
            waves["v(p7)"] = pulses(period, edges, 90e-12, 210e-12)
            waves["v(pn7)"] = pulses(period, edges, 90e-12 + skew[0], 210e-12 + skew[1], inverted=True)
            waves["i(vword)"] = [(0, -100e-6), (period * (edges + 1), -100e-6)]
            waves["i(vsense_p)"] = [(0, 10e-6), (period * (edges + 1), 10e-6)]
            waves["i(vsense_pn)"] = [(0, -10e-6), (period * (edges + 1), -10e-6)]
            waves["i(vclk_drive)"] = buffer_supply(period, edges, clk_charge)
            waves["i(vclk_spare)"] = buffer_supply(period, edges, 0.0)
            waves["i(vwe_drive)"] = waves["i(vwe_spare)"] = [(0, -0.5e-6), (period * (edges + 1), -0.5e-6)]
        names = word.WAVES[name]
        waves = {column: waves[column] for column in names}
        write_waves(folder / name, list(waves), sample(waves))

    idle = {
        "v(clk)": clock(1e-9, edges),
        "v(p7)": pulses(1e-9, edges, 90e-12, 210e-12, level=0) if not idle_peak
        else [(0, 0), (10.1e-9, 0), (10.15e-9, idle_peak), (10.2e-9, 0), (19e-9, 0)],
        "v(pn7)": [(0, VDD), (19e-9, VDD)],
        "i(vword)": [(0, -1e-6), (19e-9, -1e-6)],
        "i(vclk_drive)": buffer_supply(1e-9, edges, clk_charge),
        "i(vclk_spare)": buffer_supply(1e-9, edges, 0.0),
        "i(vwe_drive)": [(0, -0.5e-6), (19e-9, -0.5e-6)],
        "i(vwe_spare)": [(0, -0.5e-6), (19e-9, -0.5e-6)],
    }
    write_waves(folder / "word_idle.txt", list(idle), sample(idle))
    # write 9 at 10 ns, as the pulses above, with its trailing edges moved by shape_shift
    edges_9 = (10.09e-9, 10.21e-9 + shape_shift, 10.09e-9 + skew[0], 10.21e-9 + skew[1] + shape_shift)
    (folder / "word_shape.txt").write_text(" ".join(word.SHAPE) + "\nmeasured "
                                           + " ".join(f"{time:.6e}" for time in edges_9)
                                           + " 9.8e-11 1.7e-10 7.7e-11 1.65e-10\n")
    (folder / "word_slews.txt").write_text(" ".join(word.SLEWS) + "\n2.1e-11 1.8e-11 1.7e-11\n")
    (folder / "word_least.txt").write_text(least_text(least, least_starts))
    (folder / "word_we.txt").write_text(we_text(we_runs(setup, 450e-12, -200e-12),
                                                we_runs(hold, 450e-12, -450e-12)))
    if load_width is None:
        load_width = (min(edges_9[1], edges_9[3]) - max(edges_9[0], edges_9[2])) / word.MARGIN
    (folder / "word_load.txt").write_text(load_text(load_width, largest, load_starts))
    return folder


def post_as_signoff(folder, *bench):
    """The word bench's post script on folder, or with "timing" the timing bench's, as signoff runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "enlat.word", *bench], env=environment,
                          capture_output=True, text=True, timeout=60)


def post(folder, *bench):
    """The post script's main in this process, with what the command would give: status, output and errors.

    An exception that main lets through ends the command with status 1 and a
    traceback, and does the same here.
    """
    output, errors = io.StringIO(), io.StringIO()
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    with mock.patch.dict(os.environ, environment), redirect_stdout(output), redirect_stderr(errors):
        try:
            status = word.main(list(bench))
        except Exception:
            traceback.print_exc()
            status = 1
    return subprocess.CompletedProcess(["enlat.word", *bench], status, output.getvalue(), errors.getvalue())


def printed(result):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


# THE POST SCRIPT IN THIS PROCESS

@pytest.mark.parametrize("bench, missing", [((), None), (("timing",), "word_we.txt"), (("word",), None)],
                         ids=["clean", "damaged", "unknown_bench"])
def test_the_post_script_gives_in_this_process_what_the_command_gives(tmp_path, bench, missing):
    make_run(tmp_path)
    if missing:
        (tmp_path / missing).unlink()
    inside, command = post(tmp_path, *bench), post_as_signoff(tmp_path, *bench)
    assert (inside.returncode, inside.stdout, inside.stderr) == (command.returncode, command.stdout, command.stderr)


def test_an_exception_in_the_post_script_fails_as_the_command_would(tmp_path, monkeypatch):
    def broken(folder, vdd):
        raise ValueError("garbled")
    monkeypatch.setitem(word.POSTS, (), (word.BENCH, broken))
    result = post(make_run(tmp_path))
    assert result.returncode == 1
    assert "ValueError: garbled" in result.stderr and not printed(result)


# A CLEAN RUN

def test_clean_run_gives_every_figure(tmp_path):
    result = post_as_signoff(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    for name in ("pulse_margin", "missed_writes", "missed_writes_100mhz", "missed_writes_2ghz",
                 "unwanted_pulses", "clk_q_ps", "e_write_fj", "e_idle_fj", "e_file_fj", "pn_skew_ps", "line_share"):
        assert name in found
    assert not {"we_setup_ps", "we_hold_ps", "q_max_load_ff"} & set(found)
    assert found["missed_writes"] == found["missed_writes_100mhz"] == found["missed_writes_2ghz"] == 0
    assert found["unwanted_pulses"] == 0
    # 5 fC a rise of CLK at 1.2 V over eight bits, beyond the unloaded twin's supply
    assert found["e_clk_pin_fj"] == pytest.approx(5e-15 * VDD / 8 * 1e15, rel=1e-6)
    assert found["e_write_fj"] == pytest.approx(100e-6 * VDD * 16e-9 / 128 * 1e15 + 0.75, rel=1e-6)
    assert found["e_idle_fj"] == pytest.approx(1e-6 * VDD * 16e-9 / 128 * 1e15 + 0.75, rel=1e-6)
    assert found["clk_rise_slew_ps"] == pytest.approx(21) and found["we_fall_slew_ps"] == pytest.approx(17)
    assert found["e_file_fj"] == pytest.approx(found["e_write_fj"] + 15 * found["e_idle_fj"], rel=1e-5)
    assert found["e_line_p_fj"] == pytest.approx(10e-6 * VDD * 16e-9 / 128 * 1e15, rel=1e-6)
    assert found["e_line_pn_fj"] == 0


def test_clean_run_gives_every_timing_figure(tmp_path):
    result = post_as_signoff(make_run(tmp_path), "timing")
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert set(found) == {"we_setup_ps", "we_hold_ps", "q_max_load_ff", "q_max_load_1_ff", "q_max_load_0_ff"}


@pytest.mark.parametrize("bench", [["word"], ["timing", "word"], ["--timing"]])
def test_an_unknown_bench_fails(tmp_path, bench):
    result = post(make_run(tmp_path), *bench)
    assert result.returncode == 2
    assert not printed(result)


# LIMITS

@pytest.mark.parametrize("peak, count", [(HALF + 0.002, 1), (HALF - 0.002, 0)])
def test_idle_pulse_counts_only_above_half_of_vdd(tmp_path, peak, count):
    assert printed(post(make_run(tmp_path, idle_peak=peak)))["unwanted_pulses"] == count


@pytest.mark.parametrize("volts, lost", [(HALF + 0.002, 0), (HALF - 0.002, 1)])
def test_written_q_just_either_side_of_half(tmp_path, volts, lost):
    # write 2 of bit 0 takes Q to 1; here Q stops just short of or just past half
    assert printed(post(make_run(tmp_path, q0_settle={2: volts})))["missed_writes"] == lost


@pytest.mark.parametrize("volts, lost", [(HALF + 0.002, 0), (HALF - 0.002, 1)])
def test_held_q_at_100mhz_checked_before_the_next_edge(tmp_path, volts, lost):
    # Q of bit 0 holds 1 after write 3, then sags before write 4's edge
    found = printed(post(make_run(tmp_path, slow_q0_droop=(3, volts))))
    assert found["missed_writes_100mhz"] == lost


# WORST OF TWO

@pytest.mark.parametrize("rise, fall", [(130e-12, 110e-12), (110e-12, 130e-12)])
def test_clk_q_takes_the_slower_edge(tmp_path, rise, fall):
    found = printed(post(make_run(tmp_path, clk_q=(rise, fall))))
    assert found["clk_q_ps"] == pytest.approx(130, abs=0.01)
    assert found["clk_q_rise_ps"] == pytest.approx(rise * 1e12, abs=0.01)
    assert found["clk_q_fall_ps"] == pytest.approx(fall * 1e12, abs=0.01)


@pytest.mark.parametrize("least", [(70e-12, 50e-12), (50e-12, 70e-12)])
def test_least_pulse_takes_the_harder_write(tmp_path, least):
    found = printed(post(make_run(tmp_path, least=least)))
    # the halvings of 399 ps, from the writing side
    assert 70 <= found["least_pulse_ps"] < 70 + 399 / 2 ** (word.LEAST_STEPS - 2)


@pytest.mark.parametrize("skew, worst", [((30e-12, -10e-12), 30), ((-30e-12, 10e-12), -30)])
def test_skew_takes_the_larger_in_either_order(tmp_path, skew, worst):
    assert printed(post(make_run(tmp_path, skew=skew)))["pn_skew_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("pn_fall, pn_rise, width", [
    (110e-12, 230e-12, 100e-12),   # PN lags: from PN falling to P falling
    (70e-12, 190e-12, 100e-12),    # PN leads: from P rising to PN rising
    (110e-12, 190e-12, 80e-12),    # PN inside P
    (230e-12, 300e-12, 0.0),       # no overlap at all
])
def test_width_is_the_overlap_of_p_and_pn(pn_fall, pn_rise, width):
    time = np.array([0, 80e-12, 100e-12, 200e-12, 220e-12, 1e-9])
    p = np.array([0, 0, VDD, VDD, 0, 0])
    pn_time = np.array([0, pn_fall - 10e-12, pn_fall + 10e-12, pn_rise - 10e-12, pn_rise + 10e-12, 1e-9])
    grid = np.unique(np.concatenate([time, pn_time]))
    pn = np.interp(grid, pn_time, [VDD, VDD, 0, 0, VDD, VDD])
    found = word.overlap(grid, np.interp(grid, time, p), pn, HALF, 0, 1e-9)
    assert found == pytest.approx(width, abs=1e-15)


# BAD FILES

def cut(path):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


SHARED_DAMAGE = {
    "truncated": lambda folder: cut(folder / "word_1ghz.txt"),
    "garbled": lambda folder: replace(folder / "word_1ghz.txt", "e-", "x-"),
    "nan": lambda folder: (folder / "word_1ghz.txt").write_text(
        re.sub(r"(?m)^(\S+ \S+ \S+ \S+) \S+", r"\1 nan", (folder / "word_1ghz.txt").read_text(), count=40)),
    "shape": lambda folder: (folder / "word_shape.txt").write_text("shape\n"),
    "shape_missing": lambda folder: (folder / "word_shape.txt").unlink(),
}
WORD_DAMAGE = {
    "missing": lambda folder: (folder / "word_2ghz.txt").unlink(),
    "empty": lambda folder: (folder / "word_idle.txt").write_text(""),
    "truncated_100mhz": lambda folder: cut(folder / "word_100mhz.txt"),
    "truncated_bisection": lambda folder: cut(folder / "word_least.txt"),
    "least_missing": lambda folder: (folder / "word_least.txt").unlink(),
    "least_no_start": lambda folder: (folder / "word_least.txt").write_text(
        re.sub(r"(?m)^(\S+ \S+) \S+ (\S+)$", r"\1 \2", (folder / "word_least.txt").read_text())),
    "least_garbled_start": lambda folder: replace(folder / "word_least.txt", " 0.000000e+00 ", " 0.0OOOOOe+00 "),
    "extra_column": lambda folder: (folder / "word_idle.txt").write_text(
        (folder / "word_idle.txt").read_text().replace("e+00", "e+00 ?", 3)),
    "slews_missing": lambda folder: (folder / "word_slews.txt").unlink(),
    "slews_short": lambda folder: (folder / "word_slews.txt").write_text(" ".join(word.SLEWS) + "\n2.1e-11 1.8e-11\n"),
    "slews_negative": lambda folder: (folder / "word_slews.txt").write_text(
        " ".join(word.SLEWS) + "\n2.1e-11 -1.8e-11 1.7e-11\n"),
}
TIMING_DAMAGE = {
    "we_missing": lambda folder: (folder / "word_we.txt").unlink(),
    "we_truncated": lambda folder: cut(folder / "word_we.txt"),
    "we_flag": lambda folder: replace(folder / "word_we.txt", " 1\n", " yes\n"),
    "we_kind": lambda folder: replace(folder / "word_we.txt", "setup", "hold"),
    "load_missing": lambda folder: (folder / "word_load.txt").unlink(),
    "load_no_width": lambda folder: (folder / "word_load.txt").write_text(
        "\n".join((folder / "word_load.txt").read_text().split("\n")[1:])),
    "load_truncated": lambda folder: cut(folder / "word_load.txt"),
    "load_garbled": lambda folder: replace(folder / "word_load.txt", "e-15", "x-15"),
    "load_no_start": lambda folder: (folder / "word_load.txt").write_text(
        re.sub(r"(?m)^(\d \S+) \S+ (\S+)$", r"\1 \2", (folder / "word_load.txt").read_text())),
}
DAMAGE = ([(name, damage, []) for name, damage in {**SHARED_DAMAGE, **WORD_DAMAGE}.items()]
          + [(name, damage, ["timing"]) for name, damage in {**SHARED_DAMAGE, **TIMING_DAMAGE}.items()])


@pytest.mark.parametrize("damage, bench", [(damage, bench) for _, damage, bench in DAMAGE],
                         ids=[f"{bench[0] if bench else 'word'}_{name}" for name, _, bench in DAMAGE])
def test_bad_output_fails_and_prints_no_figure(tmp_path, damage, bench):
    make_run(tmp_path)
    damage(tmp_path)
    result = post(tmp_path, *bench)
    assert result.returncode != 0
    assert not printed(result)


@pytest.mark.parametrize("bench, others", [
    ([], ["word_we.txt", "word_load.txt"]),
    (["timing"], ["word_2ghz.txt", "word_100mhz.txt", "word_idle.txt", "word_least.txt", "word_slews.txt"]),
], ids=["word", "timing"])
def test_each_bench_reads_only_its_own_files(tmp_path, bench, others):
    make_run(tmp_path)
    for name in others:
        (tmp_path / name).unlink()
    result = post(tmp_path, *bench)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("least", [(0.5e-12, 60e-12), (60e-12, 500e-12)])
def test_bisection_that_did_not_bracket_fails(tmp_path, least):
    result = post(make_run(tmp_path, least=least))
    assert result.returncode != 0
    assert "did not bracket" in result.stderr
    assert not printed(result)


# THE CLOCK OF A RUN

def clock_run(shift=0.0, extra=0):
    """The waves of a clean 1 GHz clock, its ninth edge moved by shift, with extra edges after the pattern."""
    edges = word.WARM_UP + word.CYCLES
    points = clock(1e-9, edges + extra)
    moved = [(time + shift if 8.9e-9 < time < 9.1e-9 else time, value) for time, value in points]
    time = np.unique([time for time, _ in moved])
    return {"time": time, "v(clk)": np.interp(time, *zip(*moved))}


@pytest.mark.parametrize("shift, even", [(5.9e-12, True), (6.1e-12, False), (-5.9e-12, True), (-6.1e-12, False)])
def test_clk_edges_may_move_by_5_ps_and_a_thousandth_of_the_period(shift, even):
    waves = clock_run(shift)
    if even:
        edges, period = word.clock_edges(waves, VDD)
        assert period == pytest.approx(1e-9, rel=1e-9, abs=0)
    else:
        with pytest.raises(word.BenchError, match="not evenly spaced"):
            word.clock_edges(waves, VDD)


@pytest.mark.parametrize("extra, counted", [(1, True), (2, False)])
def test_one_edge_past_the_pattern_is_left_out_and_two_fail(extra, counted):
    waves = clock_run(extra=extra)
    if counted:
        edges, _ = word.clock_edges(waves, VDD)
        assert len(edges) == word.WARM_UP + word.CYCLES
    else:
        with pytest.raises(word.BenchError, match="rises 20 times"):
            word.clock_edges(waves, VDD)


# SETUP AND HOLD OF WE

WRITTEN = [VDD - 0.01 if bit % 2 == 0 else 0.01 for bit in range(word.BITS)]
UNWRITTEN = [VDD - end for end in WRITTEN]


def runs_of(*rows):
    return [word.WeRun(*row) for row in rows]


def test_we_setup_and_hold_are_the_least_passing_leads(tmp_path):
    found = printed(post(make_run(tmp_path, setup=150e-12, hold=-20e-12), "timing"))
    # the halvings of 650 ps and of 900 ps, from the passing side
    halvings = word.WE_STEPS - 2
    assert 150 <= found["we_setup_ps"] < 150 + 650 / 2 ** halvings
    assert -20 <= found["we_hold_ps"] < -20 + 900 / 2 ** halvings


@pytest.mark.parametrize("delay, passed", [(153.9e-12, True), (154.1e-12, False)])
def test_we_growth_just_either_side_of_10_percent(delay, passed):
    tried = runs_of((400e-12, WRITTEN, 140e-12, True), (-200e-12, UNWRITTEN, 0.0, False),
                    (100e-12, WRITTEN, delay, passed))
    assert word.we_boundary(tried, VDD) == (100e-12 if passed else 400e-12)


@pytest.mark.parametrize("level, written", [(0.9 * VDD + 0.002, True), (0.9 * VDD - 0.002, False)])
def test_we_write_just_either_side_of_10_percent_of_the_rail(level, written):
    for bit, end in ((6, level), (7, VDD - level)):
        ends = list(WRITTEN)
        ends[bit] = end
        assert word.we_written(ends, VDD) == written


def test_a_we_decision_that_its_own_figures_do_not_give_fails():
    tried = runs_of((400e-12, WRITTEN, 140e-12, True), (-200e-12, UNWRITTEN, 0.0, False),
                    (100e-12, UNWRITTEN, 0.0, True))
    with pytest.raises(word.BenchError, match="do not give"):
        word.we_boundary(tried, VDD)


@pytest.mark.parametrize("first, second", [(120e-12, 130e-12), (130e-12, 120e-12)])
def test_we_takes_the_least_passing_lead_in_either_order(first, second):
    tried = runs_of((400e-12, WRITTEN, 140e-12, True), (-200e-12, UNWRITTEN, 0.0, False),
                    (first, WRITTEN, 140e-12, True), (second, WRITTEN, 141e-12, True),
                    (110e-12, WRITTEN, 160e-12, False))
    assert word.we_boundary(tried, VDD) == 120e-12


@pytest.mark.parametrize("setup", [500e-12, -300e-12], ids=["passing_end_fails", "failing_end_passes"])
def test_we_bisection_that_did_not_bracket_gives_no_figure(tmp_path, setup):
    result = post(make_run(tmp_path, setup=setup), "timing")
    assert result.returncode == 0, result.stderr
    assert "the bisection of the WE setup did not bracket" in result.stderr
    found = printed(result)
    assert "we_setup_ps" not in found and "we_hold_ps" in found and "q_max_load_ff" in found


# LARGEST LOAD ON Q

@pytest.mark.parametrize("largest", [(4e-15, 8e-15), (8e-15, 4e-15)])
def test_q_max_load_takes_the_harder_level(tmp_path, largest):
    found = printed(post(make_run(tmp_path, largest=largest), "timing"))
    # the halvings of 39.5 fF, from the written side
    assert 4 - 39.5 / 2 ** (word.LOAD_STEPS - 2) < found["q_max_load_ff"] <= 4


@pytest.mark.parametrize("share, fails", [(1.0009, False), (1.0011, True), (0.9991, False), (0.9989, True)])
def test_load_search_must_shorten_write_9s_overlap(tmp_path, share, fails):
    result = post(make_run(tmp_path, load_width=100e-12 * share / word.MARGIN), "timing")
    assert (result.returncode != 0) == fails
    if fails:
        assert "shortened an overlap" in result.stderr and not printed(result)


@pytest.mark.parametrize("shift, given", [(0.99e-12, True), (1.02e-12, False)])
def test_q_max_load_needs_write_9_within_1_percent_of_the_least_overlap(tmp_path, shift, given):
    result = post(make_run(tmp_path, shape_shift=shift), "timing")
    assert result.returncode == 0, result.stderr
    assert ("q_max_load_ff" in printed(result)) == given
    assert ("more than 1% under write 9's" in result.stderr) != given


@pytest.mark.parametrize("largest", [(0.4e-15, 8e-15), (41e-15, 8e-15)], ids=["light_fails", "heavy_writes"])
def test_load_bisection_that_did_not_bracket_gives_no_figure(tmp_path, largest):
    result = post(make_run(tmp_path, largest=largest), "timing")
    assert result.returncode == 0, result.stderr
    assert "the load on Q did not bracket" in result.stderr
    assert "q_max_load_ff" not in printed(result)


# START OF THE SPARE BIT
# Q's share of the supply before the pulse may lie within FULL of the other rail.

@pytest.mark.parametrize("level, start, fails", [
    (1, word.FULL - 0.002, False), (1, word.FULL + 0.002, True),
    (0, 1 - word.FULL + 0.002, False), (0, 1 - word.FULL - 0.002, True),
])
@pytest.mark.parametrize("search", ["least", "load"])
def test_spare_bit_must_start_at_the_other_rail(tmp_path, search, level, start, fails):
    # the fifth run of that level's bisection
    starts = {level: {4: start}}
    make_run(tmp_path, **{f"{search}_starts": starts})
    result = post(tmp_path, *(["timing"] if search == "load" else []))
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "the spare bit started at" in result.stderr and not printed(result)


# PARTS OF THE BENCH

def copy_benches(folder):
    for name in ("word.sp", "word_timing.sp", "word_circuit.inc", "word_pulse.inc", "word_spare_run.inc"):
        (folder / name).write_text((word.BENCH.parent / name).read_text())


def test_bench_parts_keep_the_netlist_and_only_the_named_parts():
    text = word.bench_parts(["IDLE AT 1 GHZ"])
    assert "xgen clk we pg png vdd_word 0 enlat_pgen" in text
    assert "wrdata word_idle.txt" in text and "set num_threads=1" in text
    assert "word_1ghz.txt" not in text and "* LEAST PULSE" not in text
    assert text.rstrip().endswith(".end")


def test_bench_parts_fail_on_a_missing_part_or_control_block(tmp_path):
    with pytest.raises(word.BenchError, match="no part SPARE WORD"):
        word.bench_parts(["SPARE WORD"])
    bench = tmp_path / "word.sp"
    bench.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(word.BenchError, match="no control block"):
        word.bench_parts(["IDLE AT 1 GHZ"], bench)


def test_bench_parts_read_in_the_included_files():
    text = word.bench_parts(["WRITES AT 1 GHZ", "SPARE BIT", "LARGEST LOAD ON Q"], word.TIMING_BENCH)
    assert ".include" not in text
    assert "xgen clk we pg png vdd_word 0 enlat_pgen" in text and "alter cqx = $load" in text
    # the spare bit's run is read in inside the loop
    loop = text[text.index("* LARGEST LOAD ON Q"):]
    assert "tran 9.7p $&stop" in loop and "* SETUP AND HOLD OF WE" not in loop


def test_bench_parts_take_each_part_from_the_first_bench_that_holds_it():
    text = word.bench_parts(["PIN SLEWS", "SETUP AND HOLD OF WE"], [word.BENCH, word.TIMING_BENCH])
    assert text.index("* PIN SLEWS") < text.index("* SETUP AND HOLD OF WE")
    assert "word_1ghz.txt" not in text and text.count(".control") == 1
    alone = word.bench_parts(["WRITES AT 1 GHZ"], word.BENCH)
    assert word.bench_parts(["WRITES AT 1 GHZ"], [word.BENCH, word.TIMING_BENCH]) == alone


def test_benches_with_another_circuit_can_not_give_parts_together(tmp_path):
    copy_benches(tmp_path)
    replace(tmp_path / "word_timing.sp", ".include word_circuit.inc", ".include word_circuit.inc\ncq8 q7 0 1f")
    with pytest.raises(word.BenchError, match="does not share"):
        word.bench_parts(["PIN SLEWS", "SETUP AND HOLD OF WE"], [tmp_path / "word.sp", tmp_path / "word_timing.sp"])


@pytest.mark.parametrize("text, message", [
    ("title\n.include absent.inc\n", "no .*absent.inc"),
    ("title\n.include word.sp\n", "includes itself"),
], ids=["missing", "itself"])
def test_a_bench_whose_includes_can_not_be_read_fails(tmp_path, text, message):
    (tmp_path / "word.sp").write_text(text)
    with pytest.raises(word.BenchError, match=message):
        word.bench_text(tmp_path / "word.sp")


# ACCEPTANCE CONSTANTS

@pytest.mark.parametrize("bench", [word.BENCH, word.TIMING_BENCH], ids=["word", "timing"])
def test_the_benches_judge_with_the_constants_of_the_post_script(bench):
    assert word.bench_constants(bench) == {"margin": word.MARGIN, "growth": word.GROWTH, "full": word.FULL}
    word.check_constants(bench)


@pytest.mark.parametrize("old, new, message", [
    ("margin=1.3", "margin=1.35", "margin = 1.35 against 1.3"),
    ("growth=1.1", "growth=1.05", "growth = 1.05 against 1.1"),
    (" full=0.1", " full=0.11", "full = 0.11 against 0.1"),
    (" full=0.1", "", "full = nothing against 0.1"),
    ("margin=1.3", "margin=1.3x", "is not a number"),
    ("margin=1.3", "margin=1.3 margin=1.3", "margin twice"),
], ids=["margin", "growth", "full", "missing", "garbled", "twice"])
def test_a_changed_bench_constant_is_caught(tmp_path, old, new, message):
    copy_benches(tmp_path)
    replace(tmp_path / "word_circuit.inc", old, new)
    with pytest.raises(word.BenchError, match=message):
        word.check_constants(tmp_path / "word.sp")


@pytest.mark.parametrize("bench, measure", [((), word.figures), (("timing",), word.timing_figures)],
                         ids=["word", "timing"])
def test_the_post_script_refuses_a_bench_with_other_constants(tmp_path, monkeypatch, capsys, bench, measure):
    run = tmp_path / "run"
    run.mkdir()
    make_run(run)
    copy_benches(tmp_path)
    replace(tmp_path / "word_circuit.inc", "growth=1.1", "growth=1.2")
    monkeypatch.setitem(word.POSTS, bench, (tmp_path / ("word_timing.sp" if bench else "word.sp"), measure))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert word.main(list(bench)) == 1
    captured = capsys.readouterr()
    assert "growth = 1.2 against 1.1" in captured.err and not captured.out


# LINE ENERGY AGAINST A HAND CALCULATION

def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def hand_bounds():
    """(least, most) C of P and PN together, from the kit and the extracted bit."""
    layers = (PDK / "libs.tech/librelane/config.tcl").read_text()
    metal3 = float(re.search(r'LAYERS_RC\) "\*" Metal3 cap (\S+)', layers)[1]) * 1e-12
    card = (PDK / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    oxide = {kind: float(re.search(rf"toxo\s*=\s*'(\S+?)\*sg13g2_lv_{kind}_toxo'", card)[1])
             for kind in ("nmos", "pmos")}
    permittivity = 3.9 * 8.854e-12

    wiring = gates = 0.0
    for line in built.extracted("enlat_bit")[0].read_text().split("\n"):
        words = line.split()
        if line.startswith("C") and {"P", "PN"} & set(words[1:3]):
            wiring += si(words[3]) * len({"P", "PN"} & set(words[1:3]))
        elif line.startswith("X") and words[2] in ("P", "PN"):
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            kind = "nmos" if "nmos" in words[5] else "pmos"
            gates += permittivity / oxide[kind] * si(size["w"]) * si(size["l"])
    lines = 2 * 39 * metal3
    return lines + 8 * wiring, lines + 8 * (wiring + gates)


def test_line_energy_against_hand_calculation():
    folder = built.word_run("tt", "word_1ghz.txt")
    waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    edges, period = word.clock_edges(waves, VDD)
    start, stop = word.window(edges, period)
    share = sum(word.line_energy(waves, column, VDD, start, stop)
                for column in ("i(vsense_p)", "i(vsense_pn)")) / (word.BITS * word.CYCLES)

    # One pulse a cycle charges P and PN once each, shared by eight bits. Every
    # gate draws less than its oxide capacitance and more than nothing.
    least, most = (capacitance * VDD ** 2 / word.BITS for capacitance in hand_bounds())
    assert least < share < most
    assert share / 2 < least and share * 2 > most


# LEAST PULSE AGAINST THE LIBERTY'S PULSE WIDTH

def test_least_pulse_against_the_liberty_pulse_width():
    # the shape at bit 7 from the bench's 1 GHz run, then its least-pulse bisection
    folder = built.word_run("tt", "word_shape.txt", "word_least.txt")
    shape, edges = word.read_shape(folder / "word_shape.txt")
    assert shape == "measured"
    least = max(word.least_pulse(word.read_least(folder / "word_least.txt")).values())

    # The bisection moves P's and PN's trailing edges together, so P itself is
    # high for the least overlap plus what P's width at bit 7 exceeds the overlap by.
    lead = max(edges["p_rise"], edges["pn_fall"])
    end = min(edges["p_fall"], edges["pn_rise"])
    bench_ps = (least + (edges["p_fall"] - edges["p_rise"]) - (end - lead)) * 1e12

    # The characteriser found the least P pulse apart, with PN moving with P and
    # 0.5 fF on Q. Taken at bit 7's P slew, it must agree within a third.
    slew_ns = (edges["p_up"] + edges["p_down"]) / 2 * 0.6 * 1e9
    text = Path("lib/enlat_tt.lib").read_text()
    group = liberty.timing(text, "enlat_bit", "P", "P", "min_pulse_width")
    index = [float(value) for value in re.search(r'index_1\s*\(\s*"([^"]*)"', group)[1].split(",")]
    widths = liberty.values(group, "rise_constraint")
    liberty_ps = float(np.interp(slew_ns, index, widths)) * 1000
    assert liberty_ps == pytest.approx(bench_ps, rel=0.35)


def test_bench_parts_follow_the_order_named_and_a_part_named_twice_fails():
    both = [word.BENCH, word.TIMING_BENCH]
    text = word.bench_parts(["LARGEST LOAD ON Q", "PIN SLEWS"], both)
    assert text.index("* LARGEST LOAD ON Q") < text.index("* PIN SLEWS")
    text = word.bench_parts(["PIN SLEWS", "LARGEST LOAD ON Q"], both)
    assert text.index("* PIN SLEWS") < text.index("* LARGEST LOAD ON Q")
    with pytest.raises(word.BenchError, match="twice"):
        word.bench_parts(["PIN SLEWS", "PIN SLEWS"], both)
