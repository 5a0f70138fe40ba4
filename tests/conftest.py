import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import pytest

import background


# SECOND SIMULATIONS
# make check has two cores and the tests use one, so the second simulations
# that a module lists in SECOND_SIMULATIONS start on the other as soon as the
# session does, in the order of the modules. Those modules run last, to give
# the simulations the time of the other tests.

def module_of(item):
    return getattr(item, "module", None)


def second_simulations_of(item):
    return getattr(module_of(item), "SECOND_SIMULATIONS", ())


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: bool(second_simulations_of(item)))


@pytest.fixture(scope="session", autouse=True)
def second_simulations(request, tmp_path_factory):
    # The pool's process is forked before the first test, so that a test that patches a module or the
    # environment, as several do, can't reach a simulation running beside it.
    background.POOL = ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork"))
    background.FOLDERS = tmp_path_factory
    for module in dict.fromkeys(map(module_of, request.session.items)):
        for simulation, *arguments in getattr(module, "SECOND_SIMULATIONS", ()):
            background.start(simulation, *arguments)
    yield
    background.POOL.shutdown(cancel_futures=True)
