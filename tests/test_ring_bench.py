"""The transistor-level ring bench: its deck, its crossing arithmetic and short ngspice runs."""

from types import SimpleNamespace

import numpy as np
import pytest

from aldrift import ngspice
from aldrift.studies import ring, ring_bench
from aldrift.studies.ring_bench import RingBenchError
from design_runs import AGEING, BUILD, CASES

# fresh ring period at a 0.5 ps step, measured with this bench
REFERENCE_PERIOD = 1409.27e-12
COARSE_STEP = 10e-12


@pytest.fixture(scope="module")
def ring_case():
    folder = CASES / "ring"
    return ring.read_ring(folder / "ring.v", folder / "ring.sdc", folder / "profile.toml", AGEING, "tt", BUILD,
                          top="ring")


def fresh(ring_case):
    return ring.mean_shifts(ring_case, 0.0)


# deck
def test_deck_names_every_stage_and_source_and_ties_the_side_pins(ring_case):
    sample = {name: tuple(0.001 * (index + 1) for index in range(len(shifts)))
              for name, shifts in fresh(ring_case).items()}
    text = ring_bench.ring_deck(ring_case, [sample], "tt", COARSE_STEP, 14e-9)
    lines = text.splitlines()
    assert lines[0] == "* aldrift ring bench ring at tt"
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert "xs0 n0 tap vdd vdd vdd vss sg13g2_nand3_1_aged" in lines
    assert "xs1 n1 n0 vdd vss vss vdd vss sg13g2_a22oi_1_aged" in lines
    assert "xs10 tap n9 vdd vdd vdd vss sg13g2_nand3_1_aged" in lines
    assert sum(line.startswith("xs") for line in lines) == 11
    assert "cload_tap tap 0 2e-15" in lines
    # only s10 starts against its input: n9 low would drive tap high
    assert ".ic v(n0)=1.2 v(n1)=0 v(n2)=1.2 v(n3)=0 v(n4)=1.2 v(n5)=0 v(n6)=1.2 v(n7)=0 v(n8)=1.2 v(n9)=0 v(tap)=0" \
        in lines
    alters = [line for line in lines if line.startswith("alter ")]
    assert len(alters) == 6 * 6 + 5 * 8
    # nand3_1 devices in kit order XP0 XP1 XP2 XN1 XN2 XN0; a positive shift weakens both kinds
    assert "alter v.xs0.vxp0 dc = 0.001" in alters
    assert "alter v.xs0.vxn1 dc = -0.004" in alters
    assert "alter v.xs9.vxp0 dc = 0.008" in alters
    assert "meas tran last when v(tap)=0.6 rise=9" in lines


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "long", "nan"])
def test_a_malformed_sample_is_refused(ring_case, change, tmp_path):
    sample = dict(fresh(ring_case))
    if change == "missing":
        del sample["s7"]
    elif change == "unknown":
        sample["s11"] = sample["s0"]
    elif change == "short":
        sample["s3"] = sample["s3"][:-1]
    elif change == "long":
        sample["s4"] = sample["s4"] + (0.0,)
    else:
        sample["s5"] = (float("nan"),) + sample["s5"][1:]
    with pytest.raises(RingBenchError, match="sample 1"):
        ring_bench.ring_deck(ring_case, [fresh(ring_case), sample], "tt", COARSE_STEP, 14e-9)
    # split over sessions, the error still names the sample's place in the whole list
    with pytest.raises(RingBenchError, match="sample 2"):
        ring_bench.run_ring(ring_case, [fresh(ring_case)] * 2 + [sample], "tt", tmp_path, COARSE_STEP, 14e-9, jobs=3)


def test_chips_refuse_an_empty_or_malformed_list(ring_case, tmp_path):
    with pytest.raises(RingBenchError, match="no samples"):
        ring_bench.run_chips(ring_case, [], "tt", tmp_path)
    sample = dict(fresh(ring_case))
    del sample["s7"]
    with pytest.raises(RingBenchError, match="sample 1"):
        ring_bench.run_chips(ring_case, [fresh(ring_case), sample], "tt", tmp_path, jobs=2)
    assert not (tmp_path / "runs").exists()


def test_a_net_name_that_is_not_a_node_is_refused():
    with pytest.raises(RingBenchError, match="not a plain SPICE node"):
        ring_bench._net("bus[3]")


# crossings and period
def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.2, 0.2, 1.2])
    assert ring_bench.crossings(time, values, 0.6, True) == pytest.approx([0.6, 3.4])
    assert ring_bench.crossings(time, values, 0.6, False) == pytest.approx([1.5])


def test_period_by_hand():
    rises = [0.1, 1.0, 2.0, 3.0, 4.0, 5.1, 6.0, 7.0, 8.5]
    assert ring_bench.period_of(rises) == pytest.approx((8.5 - 3.0) / 5)
    with pytest.raises(RingBenchError, match="8 rising crossings"):
        ring_bench.period_of(rises[:-1])


def test_the_window_needs_both_crossings():
    assert ring_bench._window((4931.0, 0.52, 11990.0, 0.25), 0, 14e-9) == pytest.approx((4931.52e-12, 11990.25e-12))
    with pytest.raises(RingBenchError, match="sample 3: the ring did not reach rising crossing 4"):
        ring_bench._window((-1e12, 0.0, -1e12, 0.0), 3, 14e-9)
    with pytest.raises(RingBenchError, match="sample 3: rising crossing 9 was not reached"):
        ring_bench._window((4931.0, 0.52, -1e12, 0.0), 3, 14e-9)
    with pytest.raises(RingBenchError, match="printed no result"):
        ring_bench._window(ngspice.FAILED, 3, 14e-9)


# stage figures on a three-stage ring of straight ramps
LEVELS = {"input": 0.6, "output": 0.6, "slew_lower": 0.24, "slew_upper": 0.96}
# (output rise delay, output fall delay) of stages a->b, b->c, c->a, and (rise, fall) ramps of b, c, a
DELAYS = ((50.0, 70.0), (40.0, 90.0), (60.0, 55.0))
RAMPS = ((30.0, 45.0), (25.0, 50.0), (35.0, 40.0))


def synthetic_ring(cycles=24, skip=None, skip_net="b"):
    """Piecewise-linear nets of an inverting three-stage ring; skip drops one pulse of skip_net."""
    nets = ("b", "c", "a")
    edges = {net: [] for net in nets}
    time, rising = 0.0, True
    edges["a"].append((time, True))
    for _ in range(cycles):
        for stage in range(3):
            rising = not rising
            time += DELAYS[stage][0 if rising else 1]
            edges[nets[stage]].append((time, rising))
    waves = {}
    for net, ramps in zip(nets, RAMPS):
        points = [(-100.0, 0.0 if edges[net][0][1] else 1.2)]
        for number, (middle, up) in enumerate(edges[net]):
            if net == skip_net and skip is not None and number in (skip, skip + 1):
                continue
            ramp = ramps[0] if up else ramps[1]
            points += [(middle - ramp / 2, 0.0 if up else 1.2), (middle + ramp / 2, 1.2 if up else 0.0)]
        waves[net] = points
    time = np.unique([point[0] for points in waves.values() for point in points])
    sampled = {net: np.interp(time, *zip(*points)) for net, points in waves.items()}
    stages = [SimpleNamespace(instance=name, input=source, output=target, inverting=True)
              for name, source, target in (("u0", "a", "b"), ("u1", "b", "c"), ("u2", "c", "a"))]
    return SimpleNamespace(stages=stages), time, sampled


def test_stage_figures_pair_each_edge_with_its_cause():
    ring_shape, time, waves = synthetic_ring()
    figures = ring_bench.stage_figures(ring_shape, time, waves, LEVELS)
    for figure, (rise, fall), (rise_ramp, fall_ramp) in zip(figures, DELAYS, RAMPS):
        assert figure.rise_delay == pytest.approx(rise)
        assert figure.fall_delay == pytest.approx(fall)
        # 20 to 80 % of a straight ramp
        assert figure.rise_slew == pytest.approx(0.6 * rise_ramp)
        assert figure.fall_slew == pytest.approx(0.6 * fall_ramp)
    assert sum(figure.rise_delay + figure.fall_delay for figure in figures) == pytest.approx(sum(map(sum, DELAYS)))


def test_a_missing_output_edge_cannot_be_paired():
    ring_shape, time, waves = synthetic_ring(skip=9)
    with pytest.raises(RingBenchError, match="stage u0"):
        ring_bench.stage_figures(ring_shape, time, waves, LEVELS)


@pytest.mark.parametrize("text", [None, "time v(b)\n0 0\n1 1\n", "time v(b) v(c)\n0 0 x\n1 1 1\n"])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "ring_0.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RingBenchError, match="waveform file"):
        ring_bench.read_waveforms(path, ["b", "c"])


# ngspice
def test_fresh_and_aged_rings_at_a_coarse_step(ring_case, tmp_path):
    aged = ring.mean_shifts(ring_case, 3.15576e8)
    stop = ring_bench.stop_time(ring.at_shifts(ring_case, fresh(ring_case))[1] * 1e-9)
    fresh_result, aged_result = ring_bench.run_ring(ring_case, [fresh(ring_case), aged], "tt", tmp_path,
                                                    COARSE_STEP, stop, jobs=2, waveforms=True)
    assert fresh_result.period == pytest.approx(REFERENCE_PERIOD, rel=0.01)
    assert 1.005 < aged_result.period / fresh_result.period < 1.05
    total = sum(figure.rise_delay + figure.fall_delay for figure in fresh_result.stages)
    assert total == pytest.approx(fresh_result.period, abs=0.01e-12)
    assert fresh_result.waveforms.is_file() and fresh_result.waveforms != aged_result.waveforms

    # the stop time a little past and a little short of the 9th rising crossing
    last = fresh_result.window[1]
    (again,) = ring_bench.run_ring(ring_case, [fresh(ring_case)], "tt", tmp_path, COARSE_STEP, last + 2 * COARSE_STEP)
    assert again.period == pytest.approx(fresh_result.period, abs=0.5e-12)
    with pytest.raises(RingBenchError, match="sample 0: rising crossing 9 was not reached"):
        ring_bench.run_ring(ring_case, [fresh(ring_case)], "tt", tmp_path, COARSE_STEP, last - 2 * COARSE_STEP)
