import numpy as np
import pytest

from aldrift import characterise, cli, holdout, kit
from aldrift.characterise import CellResult
from aldrift.sampling import Box
from design_runs import BUILD


class StubSurrogate:
    """Delay falls by `drop_ps` for a shift on one device, and is flat otherwise."""

    def __init__(self, device_index, drop_ps):
        self.device_index = device_index
        self.drop_ps = drop_ps

    def predict(self, rows):
        rows = np.atleast_2d(rows)
        values = np.full((len(rows), 4), 0.100)
        shifted = rows[:, 2 + self.device_index] > 0
        values[shifted, :2] -= self.drop_ps * 1e-3
        return values


def nand3_result(drop_ps, device="XN1", top=0.1):
    subckt = kit.read_subcircuit("sg13g2_nand3_1")
    arcs = kit.arcs_of(kit.read_cell("sg13g2_nand3_1"))
    names = [d.name for d in subckt.devices]
    surrogates = [StubSurrogate(names.index(device), drop_ps) for _ in arcs]
    boxes = [Box((0.0, 2.5), (0.0, 0.3), tuple(names), ((-0.02, top),) * len(names)) for _ in arcs]
    return CellResult("sg13g2_nand3_1", "tt", arcs, boxes, surrogates, None, {}, 0.0, False), subckt


@pytest.mark.parametrize("drop_ps, flagged", [(0.11, True), (0.09, False), (-0.5, False)])
def test_speedup_limit(drop_ps, flagged):
    result, subckt = nand3_result(drop_ps)
    found = holdout.speedups(result, subckt)
    assert bool(found) == flagged
    if flagged:
        assert all("XN1" in line for line in found)


def test_speedup_off_the_stack_is_not_judged():
    # XP1 conducts only when B falls, so a speed-up on the A arc is not a fault
    result, subckt = nand3_result(1.0, device="XP1")
    found = holdout.speedups(result, subckt)
    assert found and all(":B->Y" in line for line in found)


def test_speedup_without_surrogate_fails():
    result, subckt = nand3_result(0.0)
    result.surrogates[1] = None
    with pytest.raises(holdout.HoldoutError):
        holdout.speedups(result, subckt)


def test_speedup_shift_held_inside_a_narrow_box():
    # a box ending at 42 mV, as buf_8's does: the shift is the box top, and the check still runs
    result, subckt = nand3_result(0.11, top=0.042)
    found = holdout.speedups(result, subckt)
    assert found and all("+42.0 mV on XN1" in line for line in found)


@pytest.mark.parametrize("top", [0.0, -0.01])
def test_speedup_box_without_positive_shift_fails(top):
    result, subckt = nand3_result(0.11, top=top)
    with pytest.raises(holdout.HoldoutError, match="no positive shift"):
        holdout.speedups(result, subckt)


def test_speedup_without_boxes_fails():
    result, subckt = nand3_result(0.0)
    result.boxes = []
    with pytest.raises(holdout.HoldoutError, match="fitted boxes"):
        holdout.speedups(result, subckt)


# the built surrogates, as aldrift verify runs them
@pytest.mark.parametrize("cell", cli.CELLS)
def test_built_surrogate_does_not_speed_up(cell):
    result = characterise.load_result(cell, "tt", BUILD)
    assert holdout.speedups(result, kit.read_subcircuit(cell)) == []
