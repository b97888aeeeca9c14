import numpy as np
import pytest

from benches.spice import SimulationError, measures, read_wrdata

LOG = """
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1586
supply_current      =  -1.088792e-03 from=  2.420000e-08 to=  2.820050e-08
ISupply             =  2.871096e-05 from=  3.000000e-09 to=  1.100000e-08
vdl#branch                        -0.000309023
calibrated_code = 92
clock_high_ns = 9.72.211e-01
clock_fall_ps = failed
rise_ps = 1.5e-9x
 = 3.3
"""


def test_measures_reads_meas_and_echo_lines():
    values = measures(LOG)
    assert values["supply_current"] == -1.088792e-03
    assert values["isupply"] == 2.871096e-05
    assert values["calibrated_code"] == 92.0


def test_measures_skips_garbled_lines_and_prose():
    values = measures(LOG)
    assert set(values) == {"supply_current", "isupply", "calibrated_code"}
    assert measures("") == {}


def test_measures_leaves_a_missing_name_out():
    values = measures("read0               =  1.799998e+00\n")
    assert values == {"read0": 1.799998}
    assert values.get("supply_current") is None
    with pytest.raises(KeyError):
        values["supply_current"]


def test_read_wrdata_names_columns(tmp_path):
    path = tmp_path / "waves.dat"
    time = np.array([0.0, 1e-9, 2e-9])
    np.savetxt(path, np.column_stack([time, [0.0, 0.9, 1.8], time, [1.8, 0.5, 0.0]]))
    waves = read_wrdata(path, ["clock", "data"])
    assert list(waves["time"]) == list(time)
    assert list(waves["clock"]) == [0.0, 0.9, 1.8]
    assert list(waves["data"]) == [1.8, 0.5, 0.0]


def test_read_wrdata_rejects_a_missing_file_or_wrong_columns(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "none.dat", ["clock"])
    path = tmp_path / "waves.dat"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(SimulationError):
        read_wrdata(path, ["clock"])


# NGSPICE SLOTS

import fcntl
import threading
import time
import types

from benches import spice
from benches.spice import Slots


def test_slots_hold_no_more_runs_than_slots(tmp_path):
    slots = Slots(tmp_path, count=2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0, "done": 0}

    def work():
        with slots.hold():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.3)
            with lock:
                state["now"] -= 1
                state["done"] += 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert state == {"now": 0, "most": 2, "done": 6}


def served_order(slots, waiters):
    """The order in which WAITERS (name, urgent), queued 0.3 s apart behind a held slot, got it."""
    order = []
    release = threading.Event()

    def holder():
        with slots.hold():
            release.wait(10)

    def waiter(name, urgent):
        with slots.hold(urgent):
            order.append(name)

    threads = [threading.Thread(target=holder)]
    threads[0].start()
    time.sleep(0.3)
    for name, urgent in waiters:
        threads.append(threading.Thread(target=waiter, args=(name, urgent)))
        threads[-1].start()
        time.sleep(0.3)
    release.set()
    for thread in threads:
        thread.join(10)
    return order


def test_slots_serve_an_urgent_run_first(tmp_path):
    assert served_order(Slots(tmp_path, count=1), [("plain", False), ("urgent", True)]) == ["urgent", "plain"]


def test_slots_serve_waiters_in_order(tmp_path):
    waiters = [("first", False), ("second", False), ("third", False)]
    assert served_order(Slots(tmp_path, count=1), waiters) == ["first", "second", "third"]


def test_slots_ignore_the_marker_of_an_ended_run(tmp_path):
    slots = Slots(tmp_path, count=1)
    (tmp_path / "wait-0-00000000000000000001-1-1").write_text("")
    done = []

    def take():
        with slots.hold():
            done.append(1)

    thread = threading.Thread(target=take)
    thread.start()
    thread.join(5)
    assert done == [1]
    assert not (tmp_path / "wait-0-00000000000000000001-1-1").exists()


def fake_context(folder):
    return types.SimpleNamespace(dir=folder, preamble=lambda: "", urgent=False)


def test_a_started_deck_runs_and_finishes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", Slots(tmp_path / "slots", count=1))
    job = spice.start(fake_context(tmp_path), "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n")
    text = spice.finish(job)
    assert "v(b) = 7.500000e-01" in text


def test_a_deck_that_cannot_start_or_fails_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", Slots(tmp_path / "slots", count=1))
    job = spice.start(fake_context(tmp_path), "broken", "r1 a 0 1k\nx1 a nothing\n.op\n")
    with pytest.raises(SimulationError):
        spice.finish(job)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    job = spice.start(fake_context(tmp_path), "lost", ".op\n")
    with pytest.raises(SimulationError, match="did not start"):
        spice.finish(job)



def test_a_marker_being_made_is_not_taken_for_an_ended_runs(tmp_path, monkeypatch):
    """A waiter whose marker another waiter took for an ended run's (and removed) would wait for ever."""
    slots = Slots(tmp_path, count=1)
    real = fcntl.flock
    made, go = threading.Event(), threading.Event()

    def slow_flock(handle, operation):
        # the waiter's own lock of its new marker comes late
        if operation == fcntl.LOCK_EX and not made.is_set():
            made.set()
            go.wait(5)
        return real(handle, operation)

    monkeypatch.setattr(fcntl, "flock", slow_flock)
    done = []

    def waiter():
        with slots.hold():
            done.append(1)

    thread = threading.Thread(target=waiter, daemon=True)
    thread.start()
    assert made.wait(5)
    slots._head()
    go.set()
    thread.join(5)
    assert done == [1]


def test_a_deck_past_its_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", Slots(tmp_path / "slots", count=1))
    body = "v1 a 0 sin(0 1 1g)\nr1 a 0 1k\nc1 a 0 1p\n.control\ntran 1p 1u\n.endc\n"
    with pytest.raises(SimulationError, match="still running"):
        spice.finish(spice.start(fake_context(tmp_path), "long", body, timeout=0.5))
    with pytest.raises(SimulationError, match="still running"):
        spice.run(fake_context(tmp_path), "long", body, timeout=0.5)
