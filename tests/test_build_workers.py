"""The per-cell library work done in the build worker, and the corner assembled from it."""

import json
import pickle
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from aldrift import ageing, characterise, cli, drift, holdout, kit, liberty, report
from aldrift.liberty import write_library
from test_aged_library import Stub

CELLS = ("sg13g2_nand3_1", "sg13g2_a22oi_1")
AGED = [name for name, (process, _) in ageing.AGED_CORNERS.items() if process == "tt"]


def stub_result(cell_name):
    cell = kit.read_cell(cell_name)
    devices = kit.read_subcircuit(cell_name).devices
    arcs = kit.arcs_of(cell)
    aged = {time: tuple(np.linspace(0.001, 0.004, len(devices)) * (1 + number))
            for number, (_, time) in enumerate(ageing.AGED_CORNERS[name] for name in AGED)}
    points = pd.DataFrame({"arc": [arcs[0].name, arcs[0].name, arcs[-1].name, arcs[0].name],
                           "kind": ["holdout", "twin", "holdout", "grid"]})
    return SimpleNamespace(arcs=arcs, surrogates=[Stub(len(devices), 2.0 + number) for number in range(len(arcs))],
                           capacitance={pin.name: (0.002, 0.0021) for pin in cell.inputs},
                           boxes=[SimpleNamespace(devices=tuple(device.name for device in devices))],
                           aged=aged, points=points, capped={})


def passing_row(cell_name):
    return holdout.Worst(f"{cell_name}:A", "cell_rise", 0, 100.0, 101.0, 1.0, 1.0, 5.0)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder with a model file per cell, and checks that pass unless told otherwise."""
    seen = SimpleNamespace(path=tmp_path, results={}, rows={}, holdout_error=None, drift_error=None)
    for name in CELLS:
        seen.results[name] = stub_result(name)
        seen.rows[name] = [passing_row(name)]
        path = report.model_path(name, "tt", tmp_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(f"model of {name}".encode())

    def cell_holdout(cell, corner, build, result=None):
        if seen.holdout_error == cell:
            raise holdout.HoldoutError(f"{cell}: measurement file is missing")
        return result, seen.rows[cell]

    def surrogate_drift(result, frame):
        if seen.drift_error is result:
            raise drift.DriftError("the point file has no pair column")
        return []

    monkeypatch.setattr(report, "cell_holdout", cell_holdout)
    monkeypatch.setattr(report.drift, "surrogate_drift", surrogate_drift)
    return seen


def store_all(build, order=CELLS):
    for name in order:
        report.store_cell_library(name, "tt", build.path, build.results[name])


def finish(build, cells=CELLS):
    return report.finish_corner("tt", list(cells), build.path, {}, 1.0, 2, "aldrift build")


def summary(build):
    return json.loads((build.path / "lib" / "tt" / "summary.json").read_text())


# same files as the tables made in one process
def test_stored_tables_write_the_same_libraries(build, tmp_path_factory):
    store_all(build)
    finish(build)

    pairs = [(kit.read_cell(name), build.results[name]) for name in CELLS]
    reference = tmp_path_factory.mktemp("reference")
    zero = {name: (0.0,) * len(kit.read_subcircuit(name).devices) for name in CELLS}
    entries, left_out = report.library_entries(pairs, zero)
    assert not left_out
    expected = write_library(reference / "fresh.lib", "aldrift_tt", "tt", entries, "aldrift build --corner tt")
    assert report.library_path("tt", build.path).read_text() == expected.read_text()
    for aged_corner in AGED:
        time = ageing.AGED_CORNERS[aged_corner][1]
        entries, _ = report.library_entries(pairs, {name: build.results[name].aged[time] for name in CELLS})
        expected = write_library(reference / f"{aged_corner}.lib", f"aldrift_{aged_corner}", "tt", entries,
                                 "aldrift build --corner tt")
        assert report.library_path(aged_corner, build.path).read_text() == expected.read_text()
        for name in CELLS:
            assert (build.path / "netlists" / aged_corner / f"{name}.sp").is_file()


def test_summary_from_stored_tables(build):
    store_all(build)
    finish(build)

    written = summary(build)
    assert written["written"] == list(CELLS)
    assert written["left_out"] == {}
    assert written["holdout_points"] == {"sg13g2_nand3_1:A->Y:B1C1": 2, "sg13g2_nand3_1:C->Y:A1B1": 1,
                                         "sg13g2_a22oi_1:A1->Y:A21B10B20": 2, "sg13g2_a22oi_1:B2->Y:A11A20B11": 1}
    ten_years = written["aged"]["tt_aged_10y"]["shifts_mV"]["sg13g2_nand3_1"]
    assert list(ten_years.values()) == pytest.approx(list(np.linspace(1.0, 4.0, 6) * 3))


@pytest.mark.parametrize("order", [CELLS, CELLS[::-1]])
def test_cells_keep_the_given_order(build, order):
    store_all(build, order)
    finish(build, CELLS[::-1])
    assert summary(build)["written"] == list(CELLS[::-1])
    assert report.written_cells(report.library_path("tt", build.path)) == set(CELLS)
    text = report.library_path("tt_aged_1y", build.path).read_text()
    assert text.index("cell (sg13g2_a22oi_1)") < text.index("cell (sg13g2_nand3_1)")


# cells left out
@pytest.mark.parametrize("failure", ["holdout", "drift", "miss", "cap"])
def test_failed_check_leaves_the_cell_out(build, monkeypatch, failure):
    failing = "sg13g2_a22oi_1"
    if failure == "holdout":
        build.holdout_error = failing
    elif failure == "drift":
        build.drift_error = build.results[failing]
    elif failure == "miss":
        # 5.01 ps against a 5 ps limit
        build.rows[failing] = [holdout.Worst(f"{failing}:A1", "cell_fall", 3, 100.0, 105.01, 5.01, 5.01, 5.0)]
    else:
        build.results[failing].capped = {f"{failing}:A1": 1.2}
    tabled = []
    monkeypatch.setattr(report.liberty, "cell_tables",
                        lambda result, cell, dvth, real=liberty.cell_tables: tabled.append(cell.name)
                        or real(result, cell, dvth))
    store_all(build)
    outcome = finish(build)

    reason = {"holdout": "hold-out check could not run", "drift": "drift check could not run",
              "miss": "hold-out miss on 1 arc targets", "cap": "reached the cap"}[failure]
    assert reason in outcome.left_out[failing]
    assert outcome.written == ["sg13g2_nand3_1"]
    assert failing not in tabled
    for aged_corner in AGED:
        assert outcome.aged[aged_corner]["written"] == ["sg13g2_nand3_1"]
        assert reason in outcome.aged[aged_corner]["left_out"][failing]
        assert not (build.path / "netlists" / aged_corner / f"{failing}.sp").exists()
        assert failing not in report.written_cells(report.library_path(aged_corner, build.path))


def test_limit_met_keeps_the_cell(build):
    # exactly 5 ps against a 5 ps limit passes
    build.rows["sg13g2_a22oi_1"] = [holdout.Worst("sg13g2_a22oi_1:A1", "cell_fall", 3, 100.0, 105.0, 5.0, 5.0, 5.0)]
    store_all(build)
    assert finish(build).written == list(CELLS)


def test_refinement_miss_leaves_the_cell_out_of_that_library(build, monkeypatch):
    real = liberty.cell_tables

    def cell_tables(result, cell, dvth):
        index_1, index_2, met, written = real(result, cell, dvth)
        return index_1, index_2, met and not (cell.name == "sg13g2_nand3_1" and not any(dvth)), written

    monkeypatch.setattr(report.liberty, "cell_tables", cell_tables)
    store_all(build)
    outcome = finish(build)

    assert outcome.written == ["sg13g2_a22oi_1"]
    assert outcome.left_out == {"sg13g2_nand3_1": report.REFINE_MISS}
    # the aged libraries keep a cell whose fresh grid missed, as library_entries always did
    assert outcome.aged["tt_aged_1y"]["written"] == list(CELLS)
    assert outcome.aged["tt_aged_1y"]["left_out"] == {"sg13g2_nand3_1": report.REFINE_MISS}


# stored tables refused
def test_missing_tables_fail(build):
    report.store_cell_library("sg13g2_nand3_1", "tt", build.path, build.results["sg13g2_nand3_1"])
    with pytest.raises(characterise.CharacterisationError, match="no library tables of sg13g2_a22oi_1"):
        finish(build)


def test_missing_model_fails(build):
    store_all(build)
    report.model_path("sg13g2_a22oi_1", "tt", build.path).unlink()
    with pytest.raises(characterise.CharacterisationError, match="no fitted model of sg13g2_a22oi_1"):
        finish(build)


@pytest.mark.parametrize("damage", ["empty", "text", "cut"])
def test_garbled_tables_fail(build, damage):
    store_all(build)
    path = report.cell_library_path("sg13g2_a22oi_1", "tt", build.path)
    stored = path.read_bytes()
    path.write_bytes({"empty": b"", "text": b"no tables here\n", "cut": stored[:len(stored) // 2]}[damage])
    with pytest.raises(characterise.CharacterisationError, match="cannot be read"):
        finish(build)


def test_tables_of_another_model_fail(build):
    store_all(build)
    # one byte changed in the model after its tables were made
    path = report.model_path("sg13g2_a22oi_1", "tt", build.path)
    model = bytearray(path.read_bytes())
    model[-1] ^= 1
    path.write_bytes(bytes(model))
    with pytest.raises(characterise.CharacterisationError, match="another model of sg13g2_a22oi_1"):
        finish(build)


def test_tables_of_another_cell_fail(build):
    store_all(build)
    nand3 = report.cell_library_path("sg13g2_nand3_1", "tt", build.path)
    report.cell_library_path("sg13g2_a22oi_1", "tt", build.path).write_bytes(nand3.read_bytes())
    with pytest.raises(characterise.CharacterisationError, match="does not hold the library tables of sg13g2_a22oi_1"):
        finish(build)


def test_tables_short_of_an_aged_corner_fail(build):
    store_all(build)
    path = report.cell_library_path("sg13g2_a22oi_1", "tt", build.path)
    product = pickle.loads(path.read_bytes())
    del product.tables["tt_aged_3y"]
    path.write_bytes(pickle.dumps(product))
    with pytest.raises(characterise.CharacterisationError, match="tt_aged_3y"):
        finish(build)


# worker
def test_worker_stores_the_tables_and_returns_timing_only(monkeypatch, tmp_path):
    result = SimpleNamespace(seconds=1.5, cached=False, points=[None] * 40, sessions=2, longest=1.0)
    stored = []
    monkeypatch.setattr(cli.characterise, "fit_cell", lambda *arguments, progress=None: result)
    monkeypatch.setattr(cli.report, "store_cell_library",
                        lambda cell, corner, build, fitted: stored.append((cell, corner, build, fitted)))
    readings = iter([100.0, 160.0, 175.5])
    monkeypatch.setattr(cli, "time", SimpleNamespace(monotonic=lambda: next(readings)))

    cell, timing = cli._fit(("sg13g2_nand3_1", "tt", tmp_path, "ageing.toml", "profile.toml", None))

    assert stored == [("sg13g2_nand3_1", "tt", tmp_path, result)]
    assert cell == "sg13g2_nand3_1"
    assert timing["wall_s"] == pytest.approx(60.0)
    assert timing["library_s"] == pytest.approx(15.5)
    assert result not in timing.values()
    assert len(pickle.dumps((cell, timing))) < 1000


def test_worker_failure_reaches_the_build(monkeypatch, tmp_path):
    result = SimpleNamespace(seconds=1.5, cached=False, points=[None] * 40, sessions=2, longest=1.0)
    monkeypatch.setattr(cli.characterise, "fit_cell", lambda *arguments, progress=None: result)

    def broken(cell, corner, build, fitted):
        raise liberty.LibertyError(f"{cell} A->Y when nokit: no side state")

    monkeypatch.setattr(cli.report, "store_cell_library", broken)
    with pytest.raises(liberty.LibertyError, match="nokit"):
        cli._fit(("sg13g2_nand3_1", "tt", tmp_path, "ageing.toml", "profile.toml", None))
