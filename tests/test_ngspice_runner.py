import json
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from aldrift import ngspice


def test_parse_points_marks_missing_and_short_lines_failed():
    text = "POINT 0 1e-11 2e-11 3e-11 4e-11\nPOINT 2 1e-11 2e-11\nPOINT 3 1e-11 x 3e-11 4e-11\n"
    values = ngspice.parse_points(text, 4, 4)
    assert values[0] == (1e-11, 2e-11, 3e-11, 4e-11)
    assert values[1] is ngspice.FAILED
    assert values[2] is ngspice.FAILED
    assert values[3] is ngspice.FAILED


@pytest.mark.parametrize("line", ["POINT x 1 2 3 4", "POINT 9 1 2 3 4", "POINT"])
def test_parse_points_refuses_garbled_index(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_points(line + "\n", 4, 4)


def test_stopped_session_is_not_cached(tmp_path):
    deck = "* aldrift runner test\n.control\necho POINT 0 1 2 3 4\nquit\n.endc\n.end\n"
    values, _, cached = ngspice.run(deck, tmp_path / "run", 2, 4, tmp_path / "cache")
    assert not cached and values[0] == (1.0, 2.0, 3.0, 4.0) and values[1] is ngspice.FAILED
    assert not list((tmp_path / "cache").glob("*.json"))

    complete = deck.replace("quit", "echo POINT 1 5 6 7 8\nquit")
    ngspice.run(complete, tmp_path / "run", 2, 4, tmp_path / "cache")
    values, _, cached = ngspice.run(complete, tmp_path / "run", 2, 4, tmp_path / "cache")
    assert cached and values[1] == (5.0, 6.0, 7.0, 8.0)



def test_without_a_cache_the_deck_always_runs(tmp_path):
    deck = "* aldrift runner uncached test\n.control\necho POINT 0 1 2 3 4\nquit\n.endc\n.end\n"
    ngspice.run(deck, tmp_path / "run", 1, 4, tmp_path / "cache")
    for _ in range(2):
        values, _, cached = ngspice.run(deck, tmp_path / "run", 1, 4, None)
        assert not cached and values == [(1.0, 2.0, 3.0, 4.0)]
    assert len(list((tmp_path / "cache").iterdir())) == 1


def test_one_deck_run_at_once_leaves_one_whole_entry(tmp_path, monkeypatch):
    # two threads of one process, each in its own folder, store the same key, and neither moves
    # its file into place before both have written theirs
    deck = "* aldrift runner shared cache test\n.control\necho POINT 0 1 2 3 4\nquit\n.endc\n.end\n"
    both = threading.Barrier(2, timeout=60)
    replace = os.replace

    def held(source, target):
        both.wait()
        replace(source, target)

    monkeypatch.setattr(os, "replace", held)
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda number: ngspice.run(deck, tmp_path / f"run{number}", 1, 4, tmp_path / "cache"),
                                range(2)))
    assert all(values == [(1.0, 2.0, 3.0, 4.0)] for values, _, _ in results)
    (entry,) = (tmp_path / "cache").iterdir()
    assert json.loads(entry.read_text())["values"] == [[1.0, 2.0, 3.0, 4.0]]


# time-out
def rc_deck(stop, count):
    """An RC transient of about a second per 200 ns of stop time, then one line per point."""
    echoes = "".join(f"echo POINT {index} 1 2 3 4\n" for index in range(count))
    return (f"* aldrift runner time-out test\nv1 in 0 pulse(0 1 0 1p 1p 1n 2n)\nr1 in out 1k\nc1 out 0 1p\n"
            f".control\ntran 1p {stop}\n{echoes}quit\n.endc\n.end\n")


def test_session_past_its_allowance_is_killed(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SESSION_START_S", 0.0)
    started = time.monotonic()
    with pytest.raises(ngspice.SimulationError, match=str(tmp_path / "run")):
        ngspice.run(rc_deck("1u", 2), tmp_path / "run", 2, 4, tmp_path / "cache", 0.2)

    # the transient alone needs several seconds, so an early return means the kill worked
    assert time.monotonic() - started < 3.0
    assert not list((tmp_path / "cache").glob("*"))


def test_allowance_grows_with_the_point_count(tmp_path, monkeypatch):
    # 20 points at 0.5 s each allow 10 s; a per-point share of 0.5 / 20 would stop it in 25 ms
    monkeypatch.setattr(ngspice, "SESSION_START_S", 0.0)
    values, seconds, cached = ngspice.run(rc_deck("200n", 20), tmp_path / "run", 20, 4, tmp_path / "cache", 0.5)
    assert not cached and seconds > 0.1
    assert values == [(1.0, 2.0, 3.0, 4.0)] * 20
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1


def test_session_start_is_added_once(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SESSION_START_S", 10.0)
    values, _, _ = ngspice.run(rc_deck("200n", 2), tmp_path / "run", 2, 4, tmp_path / "cache", 0.0)
    assert values == [(1.0, 2.0, 3.0, 4.0)] * 2


# progress
def test_on_point_counts_up_to_the_point_count(tmp_path):
    deck = ("* aldrift runner progress test\n.control\necho POINT 0 1 2 3 4\necho not a result\n"
            "echo POINT 1 5 6 7 8\necho POINT 2 1 2 3 4\nquit\n.endc\n.end\n")
    seen = []
    _, _, cached = ngspice.run(deck, tmp_path / "run", 3, 4, tmp_path / "cache", on_point=seen.append)
    assert not cached and seen == [1, 2, 3]

    seen.clear()
    _, _, cached = ngspice.run(deck, tmp_path / "run", 3, 4, tmp_path / "cache", on_point=seen.append)
    assert cached and seen == [3]


def test_log_keeps_both_streams(tmp_path):
    deck = "* aldrift runner log test\n.control\necho POINT 0 1 2 3 4\nnosuchcommand\nquit\n.endc\n.end\n"
    ngspice.run(deck, tmp_path / "run", 1, 4, tmp_path / "cache")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "POINT 0 1 2 3 4" in log and "nosuchcommand" in log


def test_failing_callback_stops_the_session(tmp_path, monkeypatch):
    def refuse(seen):
        raise RuntimeError("stop")

    monkeypatch.setattr(ngspice, "SESSION_START_S", 0.0)
    started = time.monotonic()
    deck = rc_deck("1u", 1).replace(".control\n", ".control\necho POINT 0 1 2 3 4\n")
    with pytest.raises(RuntimeError):
        ngspice.run(deck, tmp_path / "run", 2, 4, tmp_path / "cache", 30.0, on_point=refuse)
    assert time.monotonic() - started < 3.0
    assert not list((tmp_path / "cache").glob("*"))
