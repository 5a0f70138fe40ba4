import argparse
import json
import os
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..spice import SpiceError
from . import bit, jobs, pgen, rport

# The bit's largest load holds at every corner of the specification. The Liberty corners also get the least
# pulse, which the generator's high width needs, and the runs that the tests read. The idle run must come
# before the WE search, which moves the first CLK edge.
LOAD_PARTS = ["WRITES AT 1 GHZ", "SPARE BIT", "LARGEST LOAD ON Q"]
LIBERTY_PARTS = ["WRITES AT 1 GHZ", "SPARE BIT", "LEAST PULSE", "LARGEST LOAD ON Q", "IDLE AT 1 GHZ",
                 "SETUP AND HOLD OF WE", "PIN SLEWS"]


def word_run(corner, build, parts):
    """Parts of the word and timing benches at a corner, in build/characterise/CORNER/word."""
    netlists = [jobs.extracted(build, "enlat_bit"), jobs.extracted(build, "enlat_pgen")]
    job = jobs.bench_job("word", corner, netlists, parts)
    return jobs.run_job(job, Path(build) / "characterise" / corner["name"] / "word")[0]


def generator(corner, build, run):
    """The generator, once the word run of its corner has given the least pulse."""
    return pgen.characterise(corner, build, pgen.read_least_pulse(run.result()))


CELLS = {"enlat_bit": bit.characterise, "enlat_rport": rport.characterise, "enlat_pgen": generator}


def characterise(chosen, build="build", workers=None):
    """Every cell at every chosen corner, all at once; one JSON file per corner."""
    # the cores this process may use, which taskset and CI runners can make fewer than the machine's
    jobs.SLOTS = threading.BoundedSemaphore(workers or len(os.sched_getaffinity(0)))
    every = jobs.corners()
    names = {corner["name"] for corner in chosen}
    # a folder of an earlier run would add its CPU time to this one's
    for name in every:
        for cell in ["word", *CELLS] if name in names else ["word"]:
            shutil.rmtree(Path(build) / "characterise" / name / cell, ignore_errors=True)
    with ThreadPoolExecutor(max_workers=len(CELLS) * len(chosen) + len(every)) as pool:
        runs = {name: pool.submit(word_run, corner, build, LIBERTY_PARTS if name in names else LOAD_PARTS)
                for name, corner in every.items()}
        futures = {}
        for corner in chosen:
            for cell, function in CELLS.items():
                extra = (runs[corner["name"]],) if cell == "enlat_pgen" else ()
                futures[(corner["name"], cell)] = pool.submit(function, corner, build, *extra)
        results = {key: future.result() for key, future in futures.items()}
        largest = min(bit.q_load_limit(runs[name].result(), corner) for name, corner in every.items())
    written = []
    for corner in chosen:
        results[(corner["name"], "enlat_bit")]["max_capacitance"] = largest * 1e12
        data = {"corner": corner, "thresholds": {"lower": jobs.LOWER * 100, "upper": jobs.UPPER * 100},
                "cells": [results[(corner["name"], cell)] for cell in CELLS]}
        out = Path(build) / "characterise" / f"{corner['name']}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(data, indent=1))
        written.append(out)
    return written


def cpu_times(chosen, build="build"):
    """CPU seconds of each characterised cell at each chosen corner, and of the word runs at every corner."""
    folder = Path(build) / "characterise"
    found = {corner["name"]: {cell: spice.cpu_seconds(folder / corner["name"] / cell) for cell in CELLS}
             for corner in chosen}
    for corner in jobs.corners():
        found.setdefault(corner, {})["word"] = spice.cpu_seconds(folder / corner / "word")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.characterise")
    parser.add_argument("--corner", action="append", help="default: tt and ss")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        known = jobs.corners()
        names = args.corner or ["tt", "ss"]
        if len(set(names)) != len(names):
            raise SpiceError(f"a corner is named twice in {', '.join(names)}")
        missing = [name for name in names if name not in known]
        if missing:
            raise SpiceError(f"no corner {', '.join(missing)} in {jobs.LIMITS}")
        chosen = [known[name] for name in names]
        for out in characterise(chosen, args.out, args.jobs):
            print(f"characterised {out}")
        cpu = cpu_times(chosen, args.out)
        (Path(args.out) / "characterise" / "cpu.json").write_text(json.dumps(cpu, indent=1))
        for corner, cells in cpu.items():
            print(f"CPU at {corner}: " + ", ".join(f"{cell} {seconds:.0f} s" for cell, seconds in cells.items()))
    except (SpiceError, OSError) as error:
        print(f"enlat.characterise: {error}", file=sys.stderr)
        return 1
    return 0
