"""The round loop of fit_cell on sg13g2_nand3_1 with a made-up simulator in place of ngspice."""

import numpy as np
import pytest

from aldrift import characterise, deck, ngspice, sampling, surrogate

RANGES = [(-0.02, 0.06)] * 3 + [(-0.02, 0.03)] * 3
STATES = {3.15576e7: (0.009,) * 3 + (0.002,) * 3, 3.15576e8: (0.013,) * 3 + (0.0029,) * 3}


def made_up(point):
    """Smooth timing in seconds, slower with a positive shift."""
    slew, load = point.slew, point.load
    pmos, nmos = np.mean(point.dvth[:3]), np.mean(point.dvth[3:])
    base = 15e-12 + 0.25 * slew * 1e-9 + 6e3 * load * 1e-12
    wiggle = 2.5e-12 * np.sin(25 * slew) * (1 + 10 * load)
    return (base * (1 + 2.0 * pmos) + wiggle, base * (1 + 1.5 * nmos) - wiggle,
            10e-12 + 0.1 * slew * 1e-9 + 12e3 * load * 1e-12 * (1 + 2 * pmos),
            10e-12 + 0.1 * slew * 1e-9 + 9e3 * load * 1e-12 * (1 + 1.5 * nmos))


@pytest.fixture
def loop(monkeypatch):
    """fit_cell with small counts, the made-up simulator, and a set of points that fail."""
    failing = set()

    def run(self, points, capacitance_pins=()):
        values = [ngspice.FAILED if (point.arc, point.kind, point.round) in failing else made_up(point)
                  for point in points]
        self.sessions += 1
        self.done += len(points) + len(capacitance_pins)
        return values + [(1e-15, 1e-15)] * len(capacitance_pins)

    monkeypatch.setattr(characterise.Session, "run", run)
    monkeypatch.setattr(characterise, "cell_drives", lambda *args, **kwargs: [deck.Drive(5e3, 5e3)] * 3)
    monkeypatch.setattr(characterise.ageing, "shift_box", lambda *args, **kwargs: RANGES)
    monkeypatch.setattr(characterise.ageing, "aged_states", lambda *args, **kwargs: dict(STATES))
    for name, value in (("SEED_COUNT", 12), ("FACE_COUNT", 4), ("SLOW_COUNT", 4), ("VALID_COUNT", 10),
                        ("VALID_SLOW_COUNT", 3), ("HOLDOUT_COUNT", 6)):
        monkeypatch.setattr(sampling, name, value)
    monkeypatch.setattr(surrogate, "HYPER_COUNT", 60)
    # never met, so every arc trains to the cap
    stop_reason = characterise.stop_reason
    monkeypatch.setattr(characterise, "CAP_POINTS", 260)
    monkeypatch.setattr(characterise, "stop_reason", lambda worst, count, per_round: stop_reason(
        worst, count, per_round, stop_share=-1.0, cap=260))
    return failing


def test_every_arc_runs_to_the_cap(loop, tmp_path):
    result = characterise.fit_cell("sg13g2_nand3_1", "tt", tmp_path)
    for arc in result.arcs:
        history = result.history[arc.name]
        assert history[-1]["stop"] == "cap"
        assert [entry["round"] for entry in history] == list(range(1, len(history) + 1))
        assert len(history) >= 2
        count = history[-1]["training"] + history[-1]["validation"]
        assert count <= characterise.CAP_POINTS < count + characterise.points_per_round(STATES)
    assert all(model is not None for model in result.surrogates)
    # the hold-out and its twins reach no fit: every one of them sits in the last session
    held = result.points[result.points.kind.isin(["holdout", "twin"])]
    assert held.index.min() > result.points[result.points.kind.isin(sampling.TRAINING_KINDS)].index.max()


@pytest.mark.parametrize("round_number", [1, 2])
def test_failed_point_leaves_no_surrogate_in_any_round(loop, tmp_path, round_number):
    loop.add((0, "valid", round_number))
    result = characterise.fit_cell("sg13g2_nand3_1", "tt", tmp_path)
    assert result.history[result.arcs[0].name][-1]["stop"] == "failed"
    assert result.surrogates[0] is None
    assert all(model is not None for model in result.surrogates[1:])
