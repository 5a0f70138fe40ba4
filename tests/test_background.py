import pickle
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

import background


@pytest.fixture
def queue(tmp_path_factory, monkeypatch):
    pool = ThreadPoolExecutor(max_workers=1)
    monkeypatch.setattr(background, "POOL", pool)
    monkeypatch.setattr(background, "STARTED", {})
    monkeypatch.setattr(background, "FOLDERS", tmp_path_factory)
    yield pool
    pool.shutdown(cancel_futures=True)


def test_a_simulation_runs_once_in_its_own_folder(queue):
    calls = []

    def simulation(folder, corner):
        calls.append(corner)
        return folder, corner

    folder, corner = background.result(simulation, "ss")
    assert folder.is_dir() and corner == "ss"
    assert background.result(simulation, "ss") == (folder, "ss") and calls == ["ss"]


@pytest.mark.parametrize("raised", [ValueError("garbled"), pytest.fail.Exception("run make first")],
                         ids=["error", "failed"])
def test_what_a_simulation_raises_reaches_the_test(queue, raised):
    def simulation(folder):
        raise raised

    background.start(simulation)
    with pytest.raises(type(raised), match=str(raised)):
        background.result(simulation)


def test_a_failure_survives_the_way_back_from_the_pools_process():
    def fails(folder):
        pytest.fail("no build/extracted/enlat_bit.spice: run make first")

    with pytest.raises(background.Failure) as raised:
        background.call(fails, None)
    returned = pickle.loads(pickle.dumps(raised.value))
    assert isinstance(returned, background.Failure) and str(returned).endswith("run make first")


def blocking(entered, release, threads):
    def running(folder):
        entered.set()
        assert release.wait(10), "the test's thread did not take the queue"
        threads["running"] = threading.current_thread()
    return running


def test_a_queued_simulation_runs_in_the_tests_thread(queue):
    entered, release, threads = threading.Event(), threading.Event(), {}

    def queued(folder):
        threads["queued"] = threading.current_thread()

    background.start(blocking(entered, release, threads))
    assert entered.wait(10)
    background.result(queued)
    release.set()
    assert threads["queued"] is threading.current_thread()


def test_while_the_other_thread_runs_its_simulation_a_test_takes_the_last_of_the_queue(queue):
    entered, release, threads = threading.Event(), threading.Event(), {}
    running = blocking(entered, release, threads)

    def queued(folder, name):
        threads[name] = threading.current_thread()
        if name == "last":
            release.set()

    background.start(running)
    assert entered.wait(10)
    background.start(queued, "first")
    background.start(queued, "last")
    background.result(running)
    assert threads["last"] is threading.current_thread()
    assert threads["running"] is not threading.current_thread()
