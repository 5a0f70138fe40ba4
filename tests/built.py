from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parent.parent / "build"


def word_run(corner, *names):
    """make's run of the word and timing benches' parts at a corner, which must hold the named files."""
    folder = BUILD / "characterise" / corner / "word"
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        # not an assertion, which a listed miss would take for its own
        pytest.fail(f"{folder} has no {', '.join(missing)}: run make first")
    return folder


def extracted(*cells):
    netlists = [BUILD / "extracted" / f"{cell}.spice" for cell in cells]
    missing = [str(netlist) for netlist in netlists if not netlist.is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)}: run make first")
    return netlists
