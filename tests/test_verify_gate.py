import json
from types import SimpleNamespace

import pytest

from aldrift import drift, holdout, report


def row(arc, error_ps, measured_ps=100.0):
    return holdout.Worst(arc, "cell_rise", 0, measured_ps, measured_ps + error_ps, error_ps,
                         100 * error_ps / measured_ps, holdout.limit_ps(measured_ps))


AGED = ["tt_aged_1y", "tt_aged_3y", "tt_aged_10y"]


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A built corner of two cells whose rows and library the test sets."""
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    timing = {"wall_s": 1.0, "ngspice_s": 1.0, "cached": False, "points": 10}
    summary = {"corner": "tt", "command": "aldrift build", "jobs": 1, "wall_s": 2.0, "left_out": {},
               "cells": {"sg13g2_nand3_1": timing, "sg13g2_a22oi_1": timing}}
    (build / "lib" / "tt" / "summary.json").write_text(json.dumps(summary))
    rows = {}
    monkeypatch.setattr(report, "cell_holdout", lambda cell, corner, build: (SimpleNamespace(boxes=[None]), rows[cell]))
    monkeypatch.setattr(report.kit, "read_subcircuit", lambda cell: None)
    monkeypatch.setattr(report.holdout, "speedups", lambda result, subckt: [])
    monkeypatch.setattr(report, "cell_drift", lambda result, cell, corner, build, written: ([], []))
    monkeypatch.setattr(report, "aged_holdout",
                        lambda result, cell, corner, build: ([row(cell, 0.5)], [row(cell, 0.4)]))

    def run(library_cells, pending_rows):
        text = "".join(f"  cell ({cell}) {{\n  }}\n" for cell in library_cells)
        (build / "lib" / "tt" / "aldrift_tt.lib").write_text(f"library (x) {{\n{text}}}\n")
        pending = tmp_path / "pending"
        pending.write_text("".join(f"{key} reason\n" for key in pending_rows))
        return report.verify_corner("tt", build, pending, tmp_path / "reports")

    return rows, run


def test_all_inside_passes(corner):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 4.9)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 0


def test_miss_in_written_library_fails(corner):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 5.1)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], ["aldrift:liberty:sg13g2_nand3_1/tt/present"]) == 1


def test_miss_left_out_and_listed_passes(corner, tmp_path):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 5.1)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    assert run(["sg13g2_a22oi_1"], ["aldrift:liberty:sg13g2_nand3_1/tt/present",
                                    *(f"aldrift-aged:liberty:sg13g2_nand3_1/{name}/present" for name in AGED)]) == 0
    misses = (tmp_path / "reports" / "misses.csv").read_text().splitlines()
    assert len(misses) == 2 and "nand3" in misses[1]


def test_miss_listed_for_another_corner_fails(corner):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 5.1)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    assert run(["sg13g2_a22oi_1"], ["aldrift:liberty:sg13g2_nand3_1/ff/present"]) == 1


@pytest.mark.parametrize("unlisted", AGED)
def test_miss_unlisted_at_an_aged_corner_fails(corner, unlisted):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 5.1)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    listed = [f"aldrift-aged:liberty:sg13g2_nand3_1/{name}/present" for name in AGED if name != unlisted]
    assert run(["sg13g2_a22oi_1"], ["aldrift:liberty:sg13g2_nand3_1/tt/present", *listed]) == 1


def test_speedup_fails_the_gate(corner, monkeypatch):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    monkeypatch.setattr(report.holdout, "speedups", lambda result, subckt: ["arc rise: sped up"])
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 1


def test_miss_left_out_but_unlisted_fails(corner):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 5.1)]
    assert run(["sg13g2_nand3_1"], []) == 1


def test_unreadable_points_fail(corner, monkeypatch):
    rows, run = corner

    def broken(cell, corner, build):
        raise holdout.HoldoutError("measurement file is missing")

    monkeypatch.setattr(report, "cell_holdout", broken)
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 1


# drift
def drift_row(arc, error_ps, bound_ps=0.4):
    return drift.Drift(arc, "cell_rise", 0, 100.0, 1.0, 1.0 + error_ps, error_ps, bound_ps, error_ps <= bound_ps)


def library_row(error_ps, bound_ps=0.4):
    return drift.LibraryDrift("A->Y", "tt_aged_10y", "cell_rise", 2.5074, 0.3, 900.0, 30.0, 30.0 + error_ps,
                              error_ps, bound_ps, error_ps <= bound_ps)


def drifting(surrogate, library):
    return lambda result, cell, corner, build, written: (surrogate.get(cell, []), library.get(cell, []))


def test_drift_miss_in_written_library_fails(corner, monkeypatch):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    monkeypatch.setattr(report, "cell_drift", drifting({"sg13g2_nand3_1": [drift_row("nand3", 0.41)]}, {}))
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 1
    monkeypatch.setattr(report, "cell_drift", drifting({"sg13g2_nand3_1": [drift_row("nand3", 0.39)]}, {}))
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 0


def test_drift_miss_left_out_and_listed_passes(corner, monkeypatch):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    monkeypatch.setattr(report, "cell_drift", drifting({"sg13g2_nand3_1": [drift_row("nand3", 0.41)]}, {}))
    listed = ["aldrift:liberty:sg13g2_nand3_1/tt/present",
              *(f"aldrift-aged:liberty:sg13g2_nand3_1/{name}/present" for name in AGED)]
    assert run(["sg13g2_a22oi_1"], listed) == 0
    assert run(["sg13g2_a22oi_1"], listed[:-1]) == 1


def test_library_drift_miss_fails_even_when_listed(corner, monkeypatch):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    monkeypatch.setattr(report, "cell_drift", drifting({}, {"sg13g2_a22oi_1": [library_row(0.39), library_row(0.41)]}))
    listed = ["aldrift:liberty:sg13g2_a22oi_1/tt/present",
              *(f"aldrift-aged:liberty:sg13g2_a22oi_1/{name}/present" for name in AGED)]
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], listed) == 1
    monkeypatch.setattr(report, "cell_drift", drifting({}, {"sg13g2_a22oi_1": [library_row(0.41), library_row(0.39)]}))
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 1
    monkeypatch.setattr(report, "cell_drift", drifting({}, {"sg13g2_a22oi_1": [library_row(0.39)]}))
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 0


def test_drift_that_cannot_run_fails(corner, monkeypatch):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]

    def broken(result, cell, corner, build, written):
        raise drift.DriftError("hold-out point 3 has no twin")

    monkeypatch.setattr(report, "cell_drift", broken)
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 1


def test_cell_in_aged_libraries_only_fails(corner, tmp_path):
    rows, run = corner
    rows["sg13g2_nand3_1"] = [row("nand3", 1.0)]
    rows["sg13g2_a22oi_1"] = [row("a22oi", 1.0)]
    build = tmp_path / "build"
    for name in AGED:
        path = build / "lib" / name / f"aldrift_{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (x) {\n  cell (sg13g2_nand3_1) {\n  }\n  cell (sg13g2_a22oi_1) {\n  }\n}\n")
    assert run(["sg13g2_nand3_1", "sg13g2_a22oi_1"], []) == 0
    listed = ["aldrift:liberty:sg13g2_nand3_1/tt/present"]
    assert run(["sg13g2_a22oi_1"], listed) == 1
