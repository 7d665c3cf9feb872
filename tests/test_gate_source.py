"""The builder's gate source against a second simulation that moves the gate itself."""

import pytest

from aldrift import deck, kit, ngspice

SHIFT = 0.050
GATES = (0.6, 0.9, 1.2)
TOLERANCE = 0.005


def drain_currents(device, method, shift, folder):
    text = deck.device_bench(device, "tt", shift, method, GATES, 1.2)
    values, _, _ = ngspice.run(text, folder / method, len(GATES), 1, folder / "cache")
    assert all(value is not ngspice.FAILED for value in values), f"{method} run failed"
    return [abs(value[0]) for value in values]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_source_matches_moved_gate(kind, tmp_path):
    subckt = kit.read_subcircuit("sg13g2_inv_1")
    device = next(device for device in subckt.devices if device.kind == kind)

    fresh = drain_currents(device, "source", 0.0, tmp_path / "fresh")
    source = drain_currents(device, "source", SHIFT, tmp_path)
    moved = drain_currents(device, "moved", SHIFT, tmp_path)

    for gate, current, reference, unshifted in zip(GATES, source, moved, fresh):
        # a positive shift weakens the device
        assert reference < unshifted
        error = abs(current - reference) / reference
        assert error <= TOLERANCE, (
            f"{kind} drain current at |Vgs| {gate} V: gate source {current:.6e} A, "
            f"moved gate {reference:.6e} A, error {error * 100:.2f} %")
