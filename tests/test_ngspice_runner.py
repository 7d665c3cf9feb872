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
