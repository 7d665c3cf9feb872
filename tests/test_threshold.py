"""Vth0 by the constant-current method against a second simulation at the extracted voltage."""

from pathlib import Path
from string import Template

import pytest

from aldrift import ageing, kit, ngspice
from aldrift.ageing import AgeingError

POINT = (Path(__file__).resolve().parent / "cases" / "threshold_point.sp").read_text()


class _At(Template):
    delimiter = "@"


@pytest.mark.parametrize("cell, name", [("sg13g2_nand3_1", "XP0"), ("sg13g2_nand3_1", "XN0"),
                                        ("sg13g2_buf_8", "XN1")])
def test_current_at_threshold_equals_criterion(cell, name, tmp_path):
    device = next(device for device in kit.read_subcircuit(cell).devices if device.name == name)
    vth0 = ageing.threshold(device, "tt", tmp_path)
    assert 0.2 < vth0 < 0.8

    sign = 1.0 if device.kind == "nmos" else -1.0
    text = _At(POINT).substitute(vds=f"{sign * 0.05:g}", vgs=f"{sign * vth0:.9g}", model=device.model,
                                 params=" ".join(f"{key}={value}" for key, value in device.params))
    [value], _, _ = ngspice.run(text, tmp_path / "point", 1, 1, tmp_path / "cache")
    assert value is not ngspice.FAILED
    # 100 nA times W/L, with W the total width over fingers
    criterion = 100e-9 * device.width * device.multiplier / device.length
    assert value[0] == pytest.approx(criterion, rel=0.01), (
        f"{name}: drain current {value[0]:.4e} A at Vth0 {vth0:.4f} V, criterion {criterion:.4e} A")


# range of a sweep result
VDD = kit.CORNER_CONDITIONS["tt"]["vdd"]


@pytest.mark.parametrize("value, accepted", [
    (0.0, False), (1e-6, True), (-1e-6, True), (VDD - 1e-6, True), (VDD, False), (-VDD, False),
    (None, False)])
def test_threshold_limits(monkeypatch, tmp_path, value, accepted):
    device = kit.read_subcircuit("sg13g2_nand3_1").devices[0]
    result = [ngspice.FAILED if value is None else (value,)]
    monkeypatch.setattr(ageing.ngspice, "run", lambda *args, **kwargs: (result, 0.0, False))
    if accepted:
        assert ageing.threshold(device, "tt", tmp_path) == abs(value)
    else:
        with pytest.raises(AgeingError, match="found no crossing"):
            ageing.threshold(device, "tt", tmp_path)
