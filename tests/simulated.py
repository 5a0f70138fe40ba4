import tempfile
from pathlib import Path

DONE = {}


def result(simulation, *arguments):
    """What simulation(folder, *arguments) returns, run once in a folder of its own and kept for the session."""
    key = (simulation, arguments)
    if key not in DONE:
        folder = Path(tempfile.mkdtemp(prefix="_".join([simulation.__name__, *map(str, arguments)]) + "_"))
        DONE[key] = simulation(folder, *arguments)
    return DONE[key]
