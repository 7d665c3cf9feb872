"""The ring study through the calculator: period, draws, box misses and rings that are refused."""

from functools import lru_cache

import numpy as np
import pytest

from aldrift import ageing, calculator, deck
from aldrift.studies import ring
from design_runs import AGEING, BUILD, CASES, TEN_YEARS

FAULTS = CASES / "ring_faults"


@lru_cache(maxsize=None)
def eleven():
    case = ring.RING_CASE
    return ring.read_ring(case["verilog"], case["sdc"], case["profile"], AGEING, "tt", BUILD, top=case["top"])


def test_stages_alternate_and_invert():
    stages = eleven().stages
    assert [stage.instance for stage in stages] == [f"s{index}" for index in range(11)]
    assert [stage.cell for stage in stages].count("sg13g2_nand3_1") == 6
    assert all(stage.inverting for stage in stages)
    assert [stage.arc for stage in stages[:2]] == ["sg13g2_nand3_1:A->Y:B1C1", "sg13g2_a22oi_1:A1->Y:A21B10B20"]
    for before, after in zip(stages, stages[1:] + stages[:1]):
        assert before.output == after.input


def test_period_by_hand_from_stage_delays():
    # every stage delay again from the surrogate at its settled input slew and output load
    subject = eleven()
    state, period = ring.at_shifts(subject, ring.mean_shifts(subject, 0.0))
    shifts = ring.mean_shifts(subject, 0.0)
    total = 0.0
    for stage in subject.stages:
        timing = subject.library[stage.cell]
        sense = timing.arcs[stage.arc_index].sense
        for edge in ("rise", "fall"):
            slew = state.slews[stage.input][deck.input_edge(sense, edge)]
            delay, _ = timing.timing(stage.arc_index, slew, state.loads[stage.output][edge], shifts[stage.instance], edge)
            total += delay
    assert period == pytest.approx(total, abs=2e-6)
    assert 1.0 < period < 1.6
    assert state.rounds and max(state.rounds.values()) < calculator.MAX_ROUNDS


def test_sample_batch_equals_one_at_a_time():
    subject = eleven()
    draws = ring.draws(subject, TEN_YEARS, samples=3)
    _, periods = ring.at_shifts(subject, draws)
    for sample in range(3):
        _, alone = ring.at_shifts(subject, {name: values[sample] for name, values in draws.items()})
        # a batch settles until its last sample does, so it may take a round more than one sample
        assert periods[sample] == pytest.approx(alone, abs=1e-6)
    assert len(set(np.round(periods, 9))) == 3


def test_draws_repeat_with_the_seed_and_differ_with_another():
    subject = eleven()
    first = ring.draws(subject, TEN_YEARS)
    again = ring.draws(subject, TEN_YEARS)
    other = ring.draws(subject, TEN_YEARS, seed=subject.profile.seed + 1)
    assert sorted(first) == subject.instances
    assert first["s4"].shape == (subject.profile.samples, 6)
    assert first["s1"].shape == (subject.profile.samples, 8)
    for name in first:
        assert np.array_equal(first[name], again[name])
        assert not np.any(first[name] == other[name])


def test_draw_columns_follow_instance_and_netlist_order():
    subject = eleven()
    stresses = {time: [stress for name in subject.instances for stress in subject.stresses[time][name]]
                for time in subject.profile.times}
    table = ageing.draw_history(stresses, 4, subject.profile.seed)[TEN_YEARS]
    draws = ring.draws(subject, TEN_YEARS, samples=4)
    assert np.array_equal(np.hstack([draws[name] for name in subject.instances]), table)


def test_a_time_outside_the_profile_is_refused():
    with pytest.raises(ring.RingError, match="not a time of the ring's profile"):
        ring.draws(eleven(), 2e8)


def test_no_chip_speeds_up_with_stress_time():
    subject = eleven()
    chips = ring.histories(subject)
    frequencies = np.array([ring.spread(subject, time, chips[time]).frequencies for time in subject.profile.times])
    assert np.all(np.diff(frequencies, axis=0) < 0)


def test_chip_drift_pairs_the_same_samples():
    fresh = ring.Spread(0.0, np.array([7.0e8, 7.2e8, 7.1e8]), [0, 2, 5], [], 6)
    aged = ring.Spread(1.0, np.array([6.9e8, 7.05e8, 7.15e8]), [0, 3, 5], [], 6)
    assert ring.sample_drift(fresh, aged) == pytest.approx([(6.9 / 7.0 - 1) * 100, (7.15 / 7.1 - 1) * 100])
    assert ring.sample_drift(aged, fresh) == pytest.approx([(7.0 / 6.9 - 1) * 100, (7.1 / 7.15 - 1) * 100])


def _outside(subject, sample, instance, device, side):
    """The ten-year draws with one device 1 uV past the low or high edge of its box."""
    draws = ring.draws(subject, TEN_YEARS)
    timing = subject.library[subject.design.instances[instance].cell]
    index = [item.name for item in timing.subckt.devices].index(device)
    low, high = ring.cell_box(timing)[index]
    draws[instance][sample, index] = high + 1e-6 if side == "high" else low - 1e-6
    return draws


@pytest.mark.parametrize("side", ["high", "low"])
def test_sample_just_outside_the_box_is_listed_and_counted(side):
    subject = eleven()
    draws = _outside(subject, 7, "s2", "XP0", side)
    result = ring.spread(subject, TEN_YEARS, draws)
    assert result.missed_samples == [7]
    assert [(miss.instance, miss.device) for miss in result.misses] == [("s2", "XP0")]
    assert result.count == result.samples - 1 == 99
    assert 7 not in result.held and len(result.frequencies) == 99


def test_sample_just_inside_the_box_is_held():
    subject = eleven()
    draws = ring.draws(subject, TEN_YEARS)
    timing = subject.library["sg13g2_nand3_1"]
    draws["s2"][7, 0] = ring.cell_box(timing)[0][1] - 1e-9
    result = ring.spread(subject, TEN_YEARS, draws)
    assert result.misses == [] and result.count == 100


def test_csv_names_the_samples_outside_the_box():
    subject = eleven()
    draws = _outside(subject, 12, "s9", "XP0", "high")
    point = ring.RingPoint(TEN_YEARS, 7.5e8, -1.4, ring.spread(subject, TEN_YEARS, draws))
    comment, header, row = ring.csv_text([point]).splitlines()
    assert comment.startswith("# written by aldrift ring")
    assert header.split(",") == list(ring.CSV_COLUMNS)
    assert row.split(",")[-3:] == ["99", "100", "12"]


def test_statistics_need_two_samples():
    empty = ring.Spread(0.0, np.array([7.6e8]), [0], [], 100)
    with pytest.raises(ring.RingError, match="1 of 100 samples"):
        empty.sigma


def test_even_ring_is_refused():
    with pytest.raises(ring.RingError, match="10 inversions, an even number"):
        ring.read_ring(FAULTS / "ring_even.v", ring.RING_CASE["sdc"].parent / "ring.sdc", ring.RING_CASE["profile"],
                       AGEING, "tt", BUILD, top="ring_even")


def test_missing_probability_with_no_default_is_refused():
    with pytest.raises(calculator.CalculatorError, match="has no signal probability and the profile has no default"):
        ring.read_ring(ring.RING_CASE["verilog"], ring.RING_CASE["sdc"], FAULTS / "no_default.toml", AGEING, "tt",
                       BUILD, top="ring")


def test_garbled_ring_file_is_refused():
    from aldrift.design import DesignError

    with pytest.raises(DesignError, match="ring_garbled.v"):
        ring.read_ring(FAULTS / "ring_garbled.v", ring.RING_CASE["sdc"], ring.RING_CASE["profile"], AGEING, "tt",
                       BUILD, top="ring")


def test_every_draw_of_the_profile_lies_in_the_box():
    subject = eleven()
    for time in subject.profile.times:
        assert ring.box_misses(subject, ring.draws(subject, time)) == [], f"stress time {time:g} s"


def test_ring_command_writes_csv_and_plot(tmp_path, capsys):
    from aldrift import cli

    table, figure = tmp_path / "ring.csv", tmp_path / "ring.png"
    status = cli.main(["ring", "--profile", str(ring.RING_CASE["profile"].parent / "profile_short.toml"),
                       "--ageing", str(AGEING), "--build", str(BUILD), "--csv", str(table), "--plot", str(figure)])
    assert status == 0
    comment, header, fresh, aged = table.read_text().splitlines()
    assert "aldrift ring --profile" in comment
    assert fresh.startswith("0,") and aged.startswith("3.15576e+08,")
    assert float(aged.split(",")[2]) < 0 and float(aged.split(",")[5]) < 0 and aged.split(",")[7:9] == ["100", "100"]
    assert figure.stat().st_size > 10000
    assert "over 100 of 100 samples" in capsys.readouterr().out
