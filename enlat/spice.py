"""ngspice runs in their own folders, and the waveform measurements made on what they write."""

import math
import os
import shutil
import subprocess
import threading
from pathlib import Path

import numpy


class SpiceError(RuntimeError):
    """A run failed, or its output can't be measured; the message names the file."""


# RUNS

def prepare(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"no {init}: PDK_ROOT must hold ihp-sg13g2")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return folder


def run(folder, deck, ngspice="ngspice", limit=1800):
    """Run deck text in folder with one thread; return the log text.

    The process's own CPU time, user and system, goes to cpu_seconds in the folder.
    """
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not on PATH") from None
    # wait4 reaps the process with its own resource use, which Popen.wait would not give
    timer = threading.Timer(limit, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    text = log.read_text(errors="replace")
    if process.returncode < 0:
        raise SpiceError(f"ngspice did not finish; see {log}")
    if process.returncode:
        raise SpiceError(f"ngspice ended with status {process.returncode}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered or "failed" in lowered:
            raise SpiceError(f"ngspice reported '{line.strip()}'; see {log}")
    return text


def cpu_seconds(folder):
    """CPU time of every ngspice run under folder; a folder without a finished run fails."""
    decks = sorted(Path(folder).rglob("deck.sp"))
    if not decks:
        raise SpiceError(f"no ngspice run under {folder}")
    total = 0.0
    for deck in decks:
        path = deck.parent / "cpu_seconds"
        try:
            total += number(path.read_text())
        except FileNotFoundError:
            raise SpiceError(f"{deck.parent} has no cpu_seconds: its run did not end") from None
        except ValueError:
            raise SpiceError(f"{path} is not a number of seconds") from None
    return total


# WAVEFORMS

def read_wave(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time and each named column as arrays; a missing file, a header
    other than time and the columns in that order, a NaN or a time that goes
    backwards raises SpiceError.
    """
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise SpiceError(f"no {path}") from None
    header = lines[0].split() if lines else []
    if header != ["time"] + list(columns):
        raise SpiceError(f"{path}: header {header} is not time and {' '.join(columns)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3:
        raise SpiceError(f"{path}: {len(rows)} samples")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        raise SpiceError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SpiceError(f"{path}: rows of unequal length")
    if not numpy.all(numpy.isfinite(data)):
        raise SpiceError(f"{path}: a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise SpiceError(f"{path}: time goes backwards")
    return time, {name: data[:, index + 1] for index, name in enumerate(columns)}


def crossings(time, value, level, edge):
    """Every time at which value crosses level going up ('rise') or down ('fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0] + 1
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge, after=0.0):
    """First crossing after `after`."""
    found = crossings(time, value, level, edge)
    found = found[found > after]
    if not len(found):
        raise SpiceError(f"no {edge} through {level:.4g} after {after:.4g} s")
    return float(found[0])


def edge_times(time, value, vdd, edge, after=0.0, lower=0.2, upper=0.8):
    """50% time of the first edge after `after`, and its lower-to-upper slew."""
    middle = crossing(time, value, 0.5 * vdd, edge, after)
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    before = crossings(time, value, first * vdd, edge)
    before = before[before <= middle]
    if not len(before):
        raise SpiceError(f"the {edge} at {middle:.4g} s starts inside the run's first sample")
    return middle, crossing(time, value, last * vdd, edge, middle) - float(before[-1])


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply between start and stop; current is the source's (negative while sourcing)."""
    if not time[0] <= start < stop <= time[-1]:
        raise SpiceError(f"window {start:.4g} to {stop:.4g} s outside the run")
    grid = numpy.linspace(start, stop, 4001)
    drawn = -numpy.interp(grid, time, current) * vdd
    return float(numpy.trapezoid(drawn, grid))


def charge(time, current, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise SpiceError(f"window {start:.4g} to {stop:.4g} s outside the run")
    grid = numpy.linspace(start, stop, 4001)
    return float(-numpy.trapezoid(numpy.interp(grid, time, current), grid))


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise SpiceError(f"{text} is not a finite number")
    return value
