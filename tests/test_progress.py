import io
import pickle
import queue

import pytest

from aldrift import progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def point(done, planned=25, round=1):
    return {"kind": "point", "cell": "sg13g2_a22oi_1", "round": round, "done": done, "planned": planned,
            "elapsed": 5.0}


def round_event(number, done, worst, active, elapsed):
    return {"kind": "round", "cell": "sg13g2_a22oi_1", "round": number, "done": done, "planned": 3000,
            "worst": worst, "elapsed": elapsed, "active": active}


def drained(events):
    items = []
    while not events.empty():
        items.append(events.get())
    return items


# log form
def test_round_and_done_lines():
    stream = io.StringIO()
    display = progress.Display(stream)
    display.show(round_event(1, 600, None, 12, 41.6))
    display.show(round_event(3, 1234, 0.7149, 10, 312.2))
    display.show({"kind": "done", "cell": "sg13g2_a22oi_1", "done": 2890, "elapsed": 1003.7, "rounds": 5})
    assert stream.getvalue().splitlines() == [
        "sg13g2_a22oi_1 round 1: 600/3000 points, no validation yet, 12 of 12 arcs training, 42 s",
        "sg13g2_a22oi_1 round 3: 1234/3000 points, worst validation 0.71 of the limit, 10 of 12 arcs training, 312 s",
        "sg13g2_a22oi_1 done: 2890 points in 5 rounds, 1004 s",
    ]


def test_points_are_not_logged():
    stream = io.StringIO()
    progress.Display(stream).show(point(10))
    assert stream.getvalue() == ""


@pytest.mark.parametrize("event", [
    {"kind": "round", "cell": "sg13g2_a22oi_1", "round": 2},
    {"kind": "done", "cell": "sg13g2_a22oi_1", "done": 10, "elapsed": "soon", "rounds": 2},
    {"kind": "round", "cell": "sg13g2_a22oi_1", "round": 2, "done": 5, "planned": 9, "worst": "x", "elapsed": 1.0,
     "active": 1},
    {"kind": "nokit"},
    {"cell": "sg13g2_a22oi_1"},
    "garbled",
    ["round"],
])
@pytest.mark.parametrize("stream_type", [io.StringIO, Terminal])
def test_malformed_event_is_written_as_it_came(event, stream_type):
    stream = stream_type()
    display = progress.Display(stream)
    display.show(event)
    assert str(event) in stream.getvalue()
    assert "sg13g2_a22oi_1" not in display.cells


# throttle
def test_points_sent_every_ten_and_at_the_end():
    events = queue.Queue()
    reporter = progress.Reporter(events, "sg13g2_a22oi_1")
    for done in range(1, 11):
        reporter(point(done))
    assert [event["done"] for event in drained(events)] == [10]

    for done in range(11, 26):
        reporter(point(done))
    assert [event["done"] for event in drained(events)] == [20, 25]


def test_cached_jump_and_restart_are_sent():
    events = queue.Queue()
    reporter = progress.Reporter(events, "sg13g2_a22oi_1")
    reporter(point(9, planned=100))
    reporter(point(60, planned=100))
    reporter(point(3, planned=100))
    reporter(point(13, planned=100))
    assert [event["done"] for event in drained(events)] == [60, 13]


def test_other_events_are_never_held_back():
    events = queue.Queue()
    reporter = progress.Reporter(events, "sg13g2_a22oi_1")
    reporter({"kind": "round", "round": 0, "done": 1, "planned": 25, "worst": None, "elapsed": 1.0, "active": 3})
    reporter({"kind": "done", "done": 2, "elapsed": 2.0, "rounds": 1})
    reporter("garbled")
    assert [event if isinstance(event, str) else event["kind"] for event in drained(events)] == \
        ["round", "done", "garbled"]


def test_reporter_fills_in_its_cell_and_pickles():
    events = queue.Queue()
    reporter = progress.Reporter(events, "sg13g2_nand3_1")
    reporter({"kind": "done", "done": 2, "elapsed": 2.0, "rounds": 1})
    assert events.get()["cell"] == "sg13g2_nand3_1"

    copy = pickle.loads(pickle.dumps(progress.Reporter(None, "sg13g2_nand3_1")))
    assert copy.cell == "sg13g2_nand3_1"


# terminal form
def test_terminal_gets_one_bar_per_cell():
    stream = Terminal()
    display = progress.Display(stream)
    display.show(round_event(3, 1500, 0.71, 10, 312.0))
    display.show({**point(750, planned=3000), "cell": "sg13g2_nand3_1"})
    assert stream.getvalue().endswith(
        "sg13g2_a22oi_1  [##########----------]    1500/3000 pts  round 3  worst 0.71 of limit  312 s\n"
        "sg13g2_nand3_1  [#####---------------]     750/3000 pts  round 1  no fit yet  5 s\n")
    # the second drawing starts by moving back over the first
    assert "\x1b[1F\x1b[J" in stream.getvalue()

    display.show({"kind": "done", "cell": "sg13g2_nand3_1", "done": 2000, "elapsed": 9.0, "rounds": 2})
    assert stream.getvalue().endswith("sg13g2_nand3_1  [####################]    2000/3000 pts  2 rounds  done  9 s\n")


def test_message_stays_above_the_bars():
    stream = Terminal()
    display = progress.Display(stream)
    display.show(round_event(3, 1500, 0.71, 10, 312.0))
    display.message("sg13g2_nand3_1 tt: 40 points")
    assert stream.getvalue().endswith("\x1b[1F\x1b[Jsg13g2_nand3_1 tt: 40 points\n"
                                      "sg13g2_a22oi_1  [##########----------]    1500/3000 pts  round 3  "
                                      "worst 0.71 of limit  312 s\n")


# thread
def test_stop_shows_every_queued_event():
    events = queue.Queue()
    stream = io.StringIO()
    display = progress.Display(stream)
    display.start(events)
    events.put("garbled")
    for number in range(1, 4):
        events.put(round_event(number, 100 * number, 0.5, 4, 10.0))
    display.stop()
    assert len(stream.getvalue().splitlines()) == 4
    assert not display.thread


def test_stop_without_start():
    progress.Display(io.StringIO()).stop()
