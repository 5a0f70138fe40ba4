import argparse
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..spice import SpiceError
from . import bit, jobs, pgen, rport

CELLS = {"enlat_bit": bit.characterise, "enlat_rport": rport.characterise, "enlat_pgen": pgen.characterise}


def characterise(chosen, build="build", workers=None):
    """Every cell at every chosen corner, all at once; one JSON file per corner."""
    # the cores this process may use, which taskset and CI runners can make fewer than the machine's
    jobs.SLOTS = threading.BoundedSemaphore(workers or len(os.sched_getaffinity(0)))
    # the bit's largest load holds at every corner of the specification, Liberty or not
    every = jobs.corners()
    with ThreadPoolExecutor(max_workers=len(CELLS) * len(chosen) + len(every)) as pool:
        loads = [pool.submit(bit.search_q_load, corner, build) for corner in every.values()]
        futures = {(corner["name"], cell): pool.submit(function, corner, build)
                   for corner in chosen for cell, function in CELLS.items()}
        results = {key: future.result() for key, future in futures.items()}
        largest = min(future.result() for future in loads)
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
    """CPU seconds of each characterised cell at each chosen corner, and of the load search at every corner."""
    folder = Path(build) / "characterise"
    found = {corner["name"]: {cell: spice.cpu_seconds(folder / corner["name"] / cell) for cell in CELLS}
             for corner in chosen}
    for corner in jobs.corners():
        found.setdefault(corner, {})["q_load"] = spice.cpu_seconds(folder / corner / "q_load")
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
