import json
from types import SimpleNamespace

import pytest

from aldrift import holdout, report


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
