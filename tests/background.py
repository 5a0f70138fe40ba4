from concurrent.futures import Future

import pytest

POOL = None                                 # set by conftest
STARTED = {}                                # (simulation, arguments): (future, folder)
FOLDERS = None                              # the session's tmp_path_factory, set by conftest


class Failure(Exception):
    """pytest.fail in the pool's process, whose own exception can't be sent back."""


def call(simulation, folder, *arguments):
    try:
        return simulation(folder, *arguments)
    except pytest.fail.Exception as failed:
        raise Failure(failed.msg) from None


def start(simulation, *arguments):
    """Queue simulation(folder, *arguments) for the pool, once."""
    key = (simulation, arguments)
    if key not in STARTED:
        folder = FOLDERS.mktemp("_".join([simulation.__name__, *map(str, arguments)]))
        STARTED[key] = POOL.submit(call, simulation, folder, *arguments), folder
    return STARTED[key][0]


def run_here(key):
    (simulation, arguments), (_, folder) = key, STARTED[key]
    future = Future()
    try:
        future.set_result(call(simulation, folder, *arguments))
    except Exception as error:
        future.set_exception(error)
    STARTED[key] = future, folder


def result(simulation, *arguments):
    """What the simulation returned, or what it raised, once it has finished.

    A test never waits idle. Its own simulation runs here if it is still
    queued, and while the pool runs it, the test takes the last of the queue.
    """
    key = (simulation, arguments)
    if start(simulation, *arguments).cancel():
        run_here(key)
    while not STARTED[key][0].done():
        queued = next((other for other in reversed(list(STARTED)) if STARTED[other][0].cancel()), None)
        if queued is None:
            break
        run_here(queued)
    try:
        return STARTED[key][0].result()
    except Failure as failure:
        pytest.fail(str(failure))
