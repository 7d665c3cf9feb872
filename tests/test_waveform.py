"""Our driver waveform: its table, its rows and the choice of row."""

import numpy as np
import pytest

from aldrift import deck, kit, waveform


def synthetic(slews=(0.02, 0.1, 0.4), shares=(0.0, 0.2, 0.5, 0.8, 1.0)):
    """Rows whose 20 to 80 % time is each slew, the falling ones stretched at the tail."""
    shares = np.array(shares)
    unit = {"rise": np.array([0.0, 0.5, 1.0, 1.5, 3.0]), "fall": np.array([0.0, 0.4, 1.0, 1.4, 2.5])}
    times = {edge: np.array([unit[edge] * slew / (unit[edge][3] - unit[edge][1]) for slew in slews])
             for edge in waveform.EDGES}
    return waveform.Table("tt", np.array(slews), {edge: shares for edge in waveform.EDGES}, times,
                          {edge: np.full(len(slews), 0.01) for edge in waveform.EDGES}).check()


# rows
@pytest.mark.parametrize("edge", waveform.EDGES)
@pytest.mark.parametrize("slew", [0.02, 0.05, 0.3, 2.5])
def test_edge_meets_its_slew(edge, slew):
    times, shares = synthetic().edge(edge, slew)
    marks = (0.2, 0.8) if edge == "rise" else (0.2, 0.8)
    assert np.ptp(waveform.time_at(times, shares, marks)) == pytest.approx(slew * 1e-9)
    assert times[0] == 0


def test_ideal_edge_lasts_a_quarter_picosecond():
    for edge in waveform.EDGES:
        times, _ = synthetic().edge(edge, 0.0)
        assert times[-1] == pytest.approx(deck.IDEAL_RAMP)


@pytest.mark.parametrize("slew, row", [(0.05, 0), (0.07, 1), (0.26, 2), (0.24, 1), (9.0, 2), (0.0, 0)])
def test_nearest_row(slew, row):
    assert synthetic().row(slew) == row


def test_tie_takes_the_lower_row():
    assert synthetic().row(0.06) == 0
    assert synthetic().row(0.25) == 1


def test_falling_row_from_the_other_rail():
    table = synthetic()
    edge = deck.input_edge_of(table, 1.2, 0.0, 0.1, 0.5)
    assert edge.volts[0] == pytest.approx(1.2)
    assert edge.volts[-1] == pytest.approx(0.0)
    # the falling row reaches half its swing at its third point
    assert edge.crossing == pytest.approx(deck.EDGE_START + edge.times[2])


# table file
def test_table_round_trip():
    table = synthetic()
    again = waveform.parse_table(waveform.table_text(table, "test"), "tt")
    for edge in waveform.EDGES:
        assert np.allclose(again.times[edge], table.times[edge], rtol=1e-5)
        assert np.allclose(again.shares[edge], table.shares[edge])
    assert np.allclose(again.slews, table.slews)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("rise,0.1,", "rise,x,"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fall")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("rise,0.4")),
    lambda text: text.replace("edge,slew_ns,load_pf", "edge,slew,load_pf", 1),
    lambda text: "\n".join(line.rsplit(",", 1)[0] if line.startswith("rise,0.1,") else line
                           for line in text.splitlines()),
])
def test_garbled_table_fails(change):
    with pytest.raises(waveform.WaveformError):
        waveform.parse_table(change(waveform.table_text(synthetic(), "test")), "tt")


def test_row_with_falling_times_fails():
    table = synthetic()
    table.times["fall"][1, 3] = table.times["fall"][1, 2] * 0.9
    with pytest.raises(waveform.WaveformError, match="rise along every row"):
        table.check()


def test_committed_table_covers_the_kit_index():
    table = waveform.table("tt")
    index_1 = kit.read_cell("sg13g2_nand3_1", "tt").outputs[0].timing[0].index_1
    assert set(np.round(index_1, 6)) <= set(np.round(table.slews, 6))
    assert len(table.shares["rise"]) == len(table.shares["fall"]) == waveform.POINTS


# shape of a record
def test_dip_and_tail_are_clipped():
    time = np.linspace(0, 10, 1001)
    volts = 1.2 * (1 - np.exp(-np.maximum(time - 2, 0)))
    volts[(time > 1) & (time < 2.2)] -= 0.02
    times, shares = waveform.swing_share(time, volts, "rise", 1.2)
    assert shares[0] == 0 and shares[-1] == 1
    assert np.all(np.diff(shares) >= 0)
    assert times[0] > 2.0
    assert times[-1] == pytest.approx(2 + np.log(1000), abs=0.02)


def test_falling_record_is_a_share_of_the_swing():
    time = np.linspace(0, 10, 1001)
    volts = 1.2 * np.exp(-np.maximum(time - 2, 0))
    times, shares = waveform.swing_share(time, volts, "fall", 1.2)
    assert waveform.time_at(times, shares, 0.5)[0] == pytest.approx(2 + np.log(2), abs=0.01)


def test_edge_that_never_switches_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(waveform.WaveformError, match="half its swing"):
        waveform.swing_share(time, np.full(101, 0.3), "rise", 1.2)


def test_edge_that_does_not_settle_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(waveform.WaveformError, match="settle"):
        waveform.swing_share(time, np.clip(time / 10, 0, 0.99) * 1.2, "rise", 1.2)


def test_time_at_between_samples():
    assert waveform.time_at([0.0, 1.0, 3.0], [0.0, 0.4, 1.0], [0.2, 0.7])[0] == pytest.approx(0.5)
    assert waveform.time_at([0.0, 1.0, 3.0], [0.0, 0.4, 1.0], [0.7])[0] == pytest.approx(2.0)


def test_shares_go_where_the_playback_misses_most():
    time = np.linspace(0, 20, 4001)
    record = waveform.swing_share(time, 1.2 * (1 - np.exp(-np.maximum(time - 1, 0))), "rise", 1.2)
    chosen = waveform.select_shares([record], 8)
    assert len(chosen) == 8
    assert set(waveform.FIXED_SHARES) <= set(chosen)
    # an exponential approach curves most near the rail
    assert sum(share > 0.8 for share in chosen) >= 2
    with pytest.raises(waveform.WaveformError):
        waveform.select_shares([record], 4)
