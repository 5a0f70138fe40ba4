from concurrent.futures import Future, ThreadPoolExecutor

import pytest

POOL = ThreadPoolExecutor(max_workers=1)    # one ngspice run at a time beside the tests
STARTED = {}                                # (simulation, arguments): (future, folder)
FOLDERS = None                              # the session's tmp_path_factory, set by conftest


def start(simulation, *arguments):
    """Queue simulation(folder, *arguments) for the background, once."""
    key = (simulation, arguments)
    if key not in STARTED:
        folder = FOLDERS.mktemp("_".join([simulation.__name__, *map(str, arguments)]))
        STARTED[key] = POOL.submit(simulation, folder, *arguments), folder
    return STARTED[key][0]


def run_here(key):
    (simulation, arguments), (_, folder) = key, STARTED[key]
    future = Future()
    try:
        future.set_result(simulation(folder, *arguments))
    except (Exception, pytest.fail.Exception) as error:
        future.set_exception(error)
    STARTED[key] = future, folder


def result(simulation, *arguments):
    """What the simulation returned, or what it raised, once it has finished.

    A test never waits idle. Its own simulation runs in its thread if it is
    still queued, and while the other thread runs it, the test's thread takes
    the last of the queue.
    """
    key = (simulation, arguments)
    if start(simulation, *arguments).cancel():
        run_here(key)
    while not STARTED[key][0].done():
        queued = next((other for other in reversed(list(STARTED)) if STARTED[other][0].cancel()), None)
        if queued is None:
            break
        run_here(queued)
    return STARTED[key][0].result()
