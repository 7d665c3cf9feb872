"""The point count study's worst errors against the dense playback, on made-up session results."""

import numpy as np
import pytest

from aldrift import deck, driver_study, waveform


def fake_records():
    time = np.linspace(0, 1e-9, 2001)
    records = {}
    for edge in waveform.EDGES:
        shares = np.clip((time - 1e-10) / 6e-10, 0, 1)
        records[edge] = [(slew, 0.01, time * slew / 0.36, shares) for slew in (0.1, 0.4)]
    return records


def patched(monkeypatch, values):
    """Sessions that return values[count] for a table of that many points (0 is the dense one)."""
    points = [deck.Point(0, 0.1, 0.001, (), "study"), deck.Point(0, 2.5, 0.3, (), "study")]

    def session(cell, corner, driver, label, build):
        return points, np.array(values[label], dtype=float), 1.0, 1.0
    monkeypatch.setattr(driver_study, "_session", session)
    monkeypatch.setattr(waveform, "build_table", lambda corner, records, count: count)
    monkeypatch.setattr(waveform, "dense_table", lambda corner, records: 0)


@pytest.mark.parametrize("first, second, where", [(101.0, 200.0, "0.1 ns"), (100.0, 204.0, "2.5 ns")])
def test_worst_point_in_either_order(monkeypatch, first, second, where):
    dense = [[100.0, 100.0, 100.0, 100.0], [200.0, 200.0, 200.0, 200.0]]
    patched(monkeypatch, {0: dense, 6: [[first, 100, 100, 100], [second, 200, 200, 200]]})
    rows = driver_study.run("tt", fake_records(), [6], "build", jobs=1, cells=("sg13g2_nand3_1",))
    six = [row for row in rows if row.points == 6][0]
    assert six.worst_pct == pytest.approx(max(abs(first - 100) / 100, abs(second - 200) / 200) * 100)
    assert where in six.where
    dense_row = [row for row in rows if row.points == 0][0]
    assert dense_row.worst_pct == 0


def test_fast_slews_apart(monkeypatch):
    dense = [[100.0, 100.0, 100.0, 100.0], [200.0, 200.0, 200.0, 200.0]]
    patched(monkeypatch, {0: dense, 6: [[100.4, 100, 100, 100], [220.0, 200, 200, 200]]})
    six = [row for row in driver_study.run("tt", fake_records(), [6], "build", jobs=1, cells=("sg13g2_nand3_1",))
           if row.points == 6][0]
    assert six.worst_pct == pytest.approx(10.0)
    assert six.fast_pct == pytest.approx(0.4)


def test_failed_run_fails(monkeypatch):
    def session(cell, corner, driver, label, build):
        raise waveform.WaveformError("a run failed")
    monkeypatch.setattr(driver_study, "_session", session)
    with pytest.raises(waveform.WaveformError):
        driver_study.run("tt", fake_records(), [6], "build", jobs=1, cells=("sg13g2_nand3_1",))
