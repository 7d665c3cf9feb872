"""The ring split: its edge playback, its sums, its picks and failures, and one stage in ngspice."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from aldrift import calculator, deck, ngspice, waveform
from aldrift.studies import ring_split
from aldrift.studies.ring_bench import RingBenchError
from aldrift.studies.ring_split import NetSlew, PlayedEdge, Split, SplitError, StageRow
from design_runs import BUILD
import test_ring_bench as ring_bench_cases
from test_ring_bench import DELAYS, LEVELS, RAMPS

SPACING = 0.5


def synthetic_ring(cycles=24, skip=None):
    """The three-stage ring of test_ring_bench, in ps; skip drops one pulse of c."""
    return ring_bench_cases.synthetic_ring(cycles, skip, skip_net="c")


def write_waves(path, time, waves, nets=("b", "c", "a")):
    lines = ["time " + " ".join(f"v({net})" for net in nets)]
    lines += [" ".join(f"{value:.12g}" for value in (moment, *(waves[net][index] for net in nets)))
              for index, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


# playback of recorded edges
def test_each_played_edge_has_its_stage_delay_and_its_input_slew(tmp_path):
    shape, time, waves = synthetic_ring()
    path = write_waves(tmp_path / "ring_0.data", time, waves)
    edges = ring_split.recorded_edges(shape, path, LEVELS, SPACING)
    assert len(edges) == 6
    # the input of u0 is a, whose ramps are RAMPS[2]; a falling input gives a rising output
    for number, stage in enumerate(shape.stages):
        ramps = RAMPS[number - 1]
        rise, fall = edges[(stage.instance, "rise")], edges[(stage.instance, "fall")]
        assert rise.delay == pytest.approx(DELAYS[number][0])
        assert fall.delay == pytest.approx(DELAYS[number][1])
        assert rise.slew == pytest.approx(0.6 * ramps[1])
        assert fall.slew == pytest.approx(0.6 * ramps[0])
        for played, start, end in ((rise, 1.2, 0.0), (fall, 0.0, 1.2)):
            assert played.times[0] == 0.0
            assert np.all(np.diff(played.times) > 0)
            assert np.max(np.diff(played.times)) == pytest.approx(SPACING)
            assert (played.volts[0], played.volts[-1]) == (start, end)
            assert np.interp(played.crossing, played.times, played.volts) == pytest.approx(0.6)


def test_a_lead_plays_the_whole_cycle_before_the_same_edge(tmp_path):
    shape, time, waves = synthetic_ring()
    path = write_waves(tmp_path / "ring_0.data", time, waves)
    alone = ring_split.recorded_edges(shape, path, LEVELS, SPACING)
    led = ring_split.recorded_edges(shape, path, LEVELS, SPACING, lead=1)
    period = sum(map(sum, DELAYS))
    for key, played in led.items():
        assert played.lead == 1 and alone[key].lead == 0
        assert (played.delay, played.slew) == pytest.approx((alone[key].delay, alone[key].slew))
        assert played.crossing - alone[key].crossing == pytest.approx(period)
        assert played.times[-1] - alone[key].times[-1] == pytest.approx(period)
        # the input crosses once each way in the cycle ahead, and the played edge is its second in its own sense
        assert len(ring_split.ring_bench.crossings(played.times, played.volts, 0.6, played.volts[0] < 0.6)) == 2


# the played edge is a's sixth rising crossing, and its first has no falling crossing before it
@pytest.mark.parametrize("lead, message", [(-1, "cannot be played ahead"), (6, "cannot be played ahead"),
                                           (5, "no opposite edge on both sides"), (4, None)])
def test_a_lead_beyond_the_record_raises(lead, message):
    _, time, waves = synthetic_ring()
    tap = ring_split.ring_bench.crossings(time, waves["a"], 0.6, True)
    arguments = (time, waves["a"], waves["b"], "rise", "fall", (tap[3], tap[8]), LEVELS, SPACING, "u0", lead)
    if message is None:
        assert ring_split.played_edge(*arguments).delay == pytest.approx(DELAYS[0][1])
        return
    with pytest.raises(SplitError, match=message):
        ring_split.played_edge(*arguments)


@pytest.mark.parametrize("edge_in", ["rise", "fall"])
def test_a_missing_input_edge_raises(edge_in):
    _, time, waves = synthetic_ring(skip=9)
    tap = ring_split.ring_bench.crossings(time, waves["a"], 0.6, True)
    edge_out = "fall" if edge_in == "rise" else "rise"
    with pytest.raises(SplitError, match=f"u2: 4 {edge_in} input edges recorded in the measured cycles, not 5"):
        ring_split.played_edge(time, waves["c"], waves["a"], edge_in, edge_out, (tap[3], tap[8]), LEVELS, SPACING,
                               "u2")


def test_a_missing_output_edge_raises():
    _, time, waves = synthetic_ring()
    tap = ring_split.ring_bench.crossings(time, waves["a"], 0.6, True)
    flat = np.full_like(waves["b"], 1.2)
    with pytest.raises(SplitError, match="u0: no fall output edge follows"):
        ring_split.played_edge(time, waves["a"], flat, "rise", "fall", (tap[3], tap[8]), LEVELS, SPACING, "u0")


@pytest.mark.parametrize("text", [None, "time v(b) v(c) v(a)\n0 0 0 x\n1 1 1 1\n", "time v(b)\n0 0\n1 1\n"])
def test_a_missing_or_garbled_waveform_file_raises(tmp_path, text):
    shape, _, _ = synthetic_ring()
    path = tmp_path / "ring_0.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RingBenchError, match="waveform file"):
        ring_split.recorded_edges(shape, path, LEVELS, SPACING)


def test_a_record_too_short_for_the_measured_cycles_raises(tmp_path):
    shape, time, waves = synthetic_ring(cycles=4)
    path = write_waves(tmp_path / "ring_0.data", time, waves)
    with pytest.raises(RingBenchError, match="rising crossings"):
        ring_split.recorded_edges(shape, path, LEVELS, SPACING)


# failed runs
@pytest.mark.parametrize("values", [[ngspice.FAILED], [(-1.0, 3e-11)], [(5e-11, -1.0)], [(math.nan, 3e-11)],
                                    [(5e-11, 0.0)], [], [(5e-11, 3e-11), (6e-11, 3e-11)]])
def test_a_lone_deck_that_measured_nothing_raises(values):
    with pytest.raises(SplitError, match="s4 rise next stage"):
        ring_split.measured(values, "s4 rise next stage")


def test_a_lone_deck_delay_and_slew_are_read_in_seconds():
    assert ring_split.measured([(6.97e-11, 3.3e-11)], "s4") == (6.97e-11, 3.3e-11)


REQUESTS = [(SimpleNamespace(instance="s2"), "rise", 0.05, 0.003),
            (SimpleNamespace(instance="s4"), "fall", 0.05, 0.003)]


@pytest.mark.parametrize("values", [[(4e-11, 6e-11, 3e-11, 3e-11), ngspice.FAILED],
                                    [(-1.0, 6e-11, 3e-11, 3e-11), (4e-11, 6e-11, 3e-11, 3e-11)],
                                    [(4e-11, 6e-11, 3e-11, 3e-11), (4e-11, -1.0, 3e-11, 3e-11)],
                                    [(4e-11, 6e-11, -1.0, 3e-11), (4e-11, 6e-11, 3e-11, 3e-11)],
                                    [(4e-11, 6e-11, 3e-11, 3e-11), (4e-11, 6e-11, 3e-11, -1.0)],
                                    [(4e-11, 6e-11, 3e-11, 3e-11)]])
def test_an_arc_bench_point_that_failed_raises(values):
    with pytest.raises(SplitError, match="arc bench"):
        ring_split.bench_values(values, REQUESTS, "sg13g2_nand3_1 arc bench")


def test_arc_bench_values_take_each_request_own_edge():
    values = [(-2e-12, 7e-11, 3e-11, -1.0), (5e-11, 6e-11, -1.0, 4e-11)]
    # a negative delay is a delay, not a failure
    assert ring_split.bench_values(values, REQUESTS, "bench") == [(-2e-12, 3e-11), (6e-11, 4e-11)]


# sums
def row(instance="s0", edge="rise", values=(49.2, 50.1, 51.0, 52.4, 53.9, 54.3)):
    a, s, b, c1, c2, d = values
    return StageRow(instance, "sg13g2_nand3_1", edge, a, s, b, c1, c2, d + 0.01, d, 60.0, 55.0, 2.9, d)


@pytest.mark.parametrize("values", [(49.2, 50.1, 51.0, 52.4, 53.9, 54.3), (62.66, 61.0, 64.2, 63.1, 70.5, 69.72),
                                    (-3.5, 1e-3, 120.0, -0.25, 7.0, 0.5)])
def test_the_parts_add_up_to_d_minus_a(values):
    stage = row(values=values)
    assert list(stage.parts) == list(ring_split.PARTS)
    assert sum(stage.parts.values()) == pytest.approx(stage.total, abs=1e-12)
    assert ring_split.check_sums([stage]) == [stage]


def test_parts_that_do_not_add_up_raise():
    bad = SimpleNamespace(instance="s3", edge="fall", parts={"slew": 1.0, "fit": 2.0}, total=3.0 + 2e-9)
    good = SimpleNamespace(instance="s3", edge="rise", parts={"slew": 1.0, "fit": 2.0}, total=3.0 + 0.5e-9)
    assert ring_split.check_sums([good]) == [good]
    with pytest.raises(SplitError, match="s3 fall"):
        ring_split.check_sums([good, bad])


# picks
def net(name, edge, calculator, ring):
    return NetSlew(name, "s" + name[1:], edge, calculator, math.nan, math.nan, math.nan, math.nan, ring)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_net_slew_is_picked_in_either_order(order):
    # -10 % against +7.5 %, then -6 % against +7.5 %
    nets = [net("n0", "rise", 45.0, 50.0), net("n1", "fall", 86.0, 80.0),
            net("n2", "rise", 51.0, 50.0)][::order]
    assert ring_split.worst_net(nets).net == "n0"
    nets = [net("n0", "rise", 47.0, 50.0), net("n1", "fall", 86.0, 80.0)][::order]
    assert ring_split.worst_net(nets).net == "n1"


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_share_of_d_is_picked_in_either_order(order):
    rows = [row("s0", values=(49.0, 49.0, 49.0, 49.0, 49.0, 54.0)),
            row("s1", values=(80.0, 80.0, 80.0, 80.0, 80.0, 86.0))]
    # 5 ps of 54 is more than 6 ps of 86
    assert ring_split.largest_total(rows[::order]).instance == "s0"
    # 4 ps of 54 is less than 10 ps of 86
    rows = [row("s0", values=(50.0, 50.0, 50.0, 50.0, 50.0, 54.0)),
            row("s1", values=(76.0, 76.0, 76.0, 76.0, 76.0, 86.0))]
    assert ring_split.largest_total(rows[::order]).instance == "s1"


def test_no_rows_and_no_nets_raise():
    with pytest.raises(SplitError):
        ring_split.worst_net([])
    with pytest.raises(SplitError):
        ring_split.largest_total([])


def test_report_totals_are_the_sums_over_the_ring():
    rows = (row("s0", "rise", (49.0, 50.0, 51.0, 52.0, 53.0, 54.0)),
            row("s0", "fall", (60.0, 59.0, 62.0, 64.0, 65.0, 66.0)))
    nets = (net("n0", "rise", 45.0, 50.0), net("n0", "fall", 61.0, 60.0))
    result = Split(rows, nets, 120.0, 109.0, 2e-12, 0.5e-12)
    totals = ring_split.part_totals(result)
    assert totals == pytest.approx({"slew": 0.0, "fit": 4.0, "edge shape": 3.0, "load": 2.0, "history": 2.0,
                                    "total": 11.0})
    text = ring_split.report_text(result)
    assert "| fit | +4.00 | +3.33 |" in text
    assert "| D − A | +11.00 | +9.17 |" in text
    assert ("| s0 | sg13g2_nand3_1 | fall | 60.00 | 59.00 | 62.00 | 64.00 | 65.00 | 66.01 | 66.00 | -1.00 (-1.5 %) | "
            "+3.00 (+4.5 %) | +2.00 (+3.0 %) | +1.00 (+1.5 %) | +1.00 (+1.5 %) | +6.00 (+9.1 %) |") in text
    assert "The worst is n0 rise, -10.00 %." in text


# decks on the ring of the build
@pytest.fixture(scope="module")
def ring_case():
    return ring_split.fresh_ring(BUILD)


@pytest.fixture(scope="module")
def state(ring_case):
    zero = calculator.zero_shifts(ring_case.design, ring_case.library)
    return calculator.calculate(ring_case.design, ring_case.constraints, ring_case.library, zero)


# The lone deck's fixed 0.5 ps step against the arc bench's step rule. On s1, s4 and s10 at two
# slews each the two decks were 0.0085 ps apart in delay and 0.026 ps in slew at most.
LONE_AGAINST_BENCH_S = 0.02e-12
LONE_SLEW_AGAINST_BENCH_S = 0.05e-12


def table_edge(edge_in, slew_ns):
    levels = (0.0, 1.2) if edge_in == "rise" else (1.2, 0.0)
    shape = deck.input_edge_of(waveform.table("tt"), *levels, slew_ns, 0.5)
    times = np.concatenate([[0.0], deck.EDGE_START + shape.times, [deck.EDGE_START + shape.duration + 400e-12]])
    volts = np.concatenate([[shape.volts[0]], shape.volts, [shape.volts[-1]]])
    return PlayedEdge(times, volts, shape.crossing, slew_ns * 1e-9, math.nan)


def test_lone_decks_load_the_tap_stage_as_the_ring_does(ring_case, state):
    position = [stage.instance for stage in ring_case.stages].index("s10")
    played = table_edge("rise", 0.06)
    own = ring_split.lone_deck(ring_case, position, "fall", played, state, "own load").splitlines()
    following = ring_split.lone_deck(ring_case, position, "fall", played, state, "next stage").splitlines()
    assert own[0] == "* aldrift ring split s10 fall own load at tt"
    assert "xs10 tap n9 vdd vdd vdd vss sg13g2_nand3_1_aged" in own
    assert not any(line.startswith("xs0 ") for line in own)
    assert f"cload tap 0 {state.loads['tap']['fall'] * 1e-12:.9g}" in own
    # the next stage s0 on tap, its own output on the calculator's load of n0, and the 2 fF of tap
    assert "xs0 n0 tap vdd vdd vdd vss sg13g2_nand3_1_aged" in following
    assert f"cnext n0 0 {state.loads['n0']['rise'] * 1e-12:.9g}" in following
    assert "cload_tap tap 0 2e-15" in following
    assert any(line.startswith("meas tran delay trig v(n9) val=0.6 rise=1 targ v(tap) val=0.6 fall=last")
               for line in following)
    led = PlayedEdge(played.times, played.volts, played.crossing, played.slew, played.delay, lead=1)
    text = ring_split.lone_deck(ring_case, position, "fall", led, state, "next stage")
    assert "meas tran delay trig v(n9) val=0.6 rise=2 targ v(tap) val=0.6 fall=last" in text
    with pytest.raises(SplitError, match="not 'bare'"):
        ring_split.lone_deck(ring_case, position, "fall", played, state, "bare")


def test_a_lone_deck_on_our_edge_meets_the_arc_bench(ring_case, state, tmp_path):
    """s4 both edges: the lone deck driven by our driver waveform against the build's own deck.

    The edge shape part is C1 - B, so any gap between the two decks at the same edge would be
    counted as shape.
    """
    position = [stage.instance for stage in ring_case.stages].index("s4")
    stage = ring_case.stages[position]
    slews = {"rise": 0.048, "fall": 0.043}
    requests = [(stage, edge, slews[edge], state.loads[stage.output][edge]) for edge in ring_split.EDGES]
    bench = ring_split.bench_run(ring_case, stage.cell, requests, tmp_path)
    for (_, edge, slew, _), reference in zip(requests, bench):
        played = table_edge(ring_split.input_edge_of(stage, edge), slew)
        text = ring_split.lone_deck(ring_case, position, edge, played, state, "own load")
        lone = ring_split.lone_run(text, f"s4 {edge} own load", tmp_path)
        assert abs(lone[0] - reference[0]) <= LONE_AGAINST_BENCH_S, (edge, lone, reference)
        assert abs(lone[1] - reference[1]) <= LONE_SLEW_AGAINST_BENCH_S, (edge, lone, reference)

