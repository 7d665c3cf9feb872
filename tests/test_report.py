import json
import os
from types import SimpleNamespace

import pandas as pd
import pytest

from aldrift import ageing, drift, holdout, report


def row(arc, target, error_ps, measured_ps=100.0):
    return holdout.Worst(arc, target, 0, measured_ps, measured_ps + error_ps, error_ps,
                         100 * error_ps / measured_ps, holdout.limit_ps(measured_ps))


# worst target per arc
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_per_arc_takes_largest_share_of_limit(order):
    # 3 ps on 20 ps uses 150 % of its 2 ps floor, 4 ps on 200 ps only 40 % of its 10 ps
    rows = [row("a:A->Y:B1", "cell_rise", 4.0, 200.0), row("a:A->Y:B1", "fall_transition", 3.0, 20.0)]
    [worst] = report.per_arc([rows[i] for i in order])
    assert worst.target == "fall_transition"


def test_per_arc_keeps_arcs_apart():
    rows = [row("a:A->Y:B1", "cell_rise", 1.0), row("a:B->Y:A1", "cell_fall", 0.5)]
    assert [worst.arc for worst in report.per_arc(rows)] == ["a:A->Y:B1", "a:B->Y:A1"]


# earlier build
def baseline():
    return {"source": "commit 5bd5cbe", "command": "aldrift build --corner tt --jobs 2",
            "cells": {"sg13g2_nand3_1": {"points": 2691, "ngspice_s": 136.8}}}


def test_baseline_reads(tmp_path):
    path = tmp_path / "baseline.json"
    path.write_text(json.dumps(baseline()))
    assert report.read_baseline(path)["cells"]["sg13g2_nand3_1"]["points"] == 2691


def test_missing_baseline_is_none(tmp_path):
    assert report.read_baseline(tmp_path / "absent.json") is None


@pytest.mark.parametrize("damage", ["garbled", "no source", "zero points", "text seconds"])
def test_bad_baseline_fails(tmp_path, damage):
    content = baseline()
    timing = content["cells"]["sg13g2_nand3_1"]
    if damage == "no source":
        del content["source"]
    elif damage == "zero points":
        timing["points"] = 0
    elif damage == "text seconds":
        timing["ngspice_s"] = "abc"
    path = tmp_path / "baseline.json"
    path.write_text("{not json" if damage == "garbled" else json.dumps(content))
    with pytest.raises(report.ReportError, match="baseline"):
        report.read_baseline(path)


# signoff verdict
def test_signoff_verdict_and_median(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {"kit_median_error_tt_plain_pct": 3.35}}))
    signed = report.read_signoff(path, "tt")
    assert signed == {"verdict": "OPEN", "figure": "kit_median_error_tt_plain_pct", "median": 3.35}


def test_signoff_not_run_is_none(tmp_path):
    assert report.read_signoff(tmp_path / "absent.json", "tt") is None


@pytest.mark.parametrize("text", ["", "[]", '{"figures": {}}', '{"verdict": "SIGNOFF PASS"}'])
def test_garbled_signoff_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(report.ReportError, match="signoff report"):
        report.read_signoff(path, "tt")


# verify's signoff section
@pytest.fixture
def built(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    timing = {"wall_s": 1.0, "ngspice_s": 1.0, "cached": False, "points": 10}
    (build / "lib" / "tt" / "summary.json").write_text(json.dumps(
        {"corner": "tt", "command": "aldrift build", "jobs": 1, "wall_s": 2.0, "left_out": {},
         "cells": {"sg13g2_nand3_1": timing}}))
    (build / "lib" / "tt" / "aldrift_tt.lib").write_text("library (x) {\n  cell (sg13g2_nand3_1) {\n  }\n}\n")
    rows = [row("n:A->Y:B1C1", "cell_rise", 1.0)]
    monkeypatch.setattr(report, "cell_holdout", lambda cell, corner, build: (SimpleNamespace(boxes=[None]), rows))
    monkeypatch.setattr(report, "aged_holdout", lambda result, cell, corner, build: (rows, rows))
    monkeypatch.setattr(report.kit, "read_subcircuit", lambda cell: None)
    monkeypatch.setattr(report.holdout, "speedups", lambda result, subckt: [])
    monkeypatch.setattr(report, "cell_drift", lambda result, cell, corner, build, written: ([], []))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"verdict": "OPEN", "figures": {"kit_median_error_tt_plain_pct": 3.45}}))
    return build, signoff, tmp_path / "reports"


def test_signoff_of_this_build_is_reported(built):
    build, signoff, reports = built
    summary = build / "lib" / "tt" / "summary.json"
    stamp = summary.stat().st_mtime
    os.utime(signoff, (stamp + 10, stamp + 10))
    assert report.verify_corner("tt", build, build / "pending", reports, signoff=signoff) == 0
    assert "verdict OPEN" in (reports / "accuracy.md").read_text()


def test_signoff_older_than_the_build_is_not_reported(built):
    build, signoff, reports = built
    summary = build / "lib" / "tt" / "summary.json"
    stamp = summary.stat().st_mtime
    os.utime(signoff, (stamp - 10, stamp - 10))
    assert report.verify_corner("tt", build, build / "pending", reports, signoff=signoff) == 0
    text = (reports / "accuracy.md").read_text()
    assert "verdict" not in text and "signoff had not run on this build" in text


@pytest.mark.parametrize("aged_age, shown", [(10, True), (-10, False)])
def test_aged_verdict_reported_only_for_this_build(built, aged_age, shown):
    build, _, reports = built
    stamp = (build / "lib" / "tt" / "summary.json").stat().st_mtime
    paths = {}
    for name, verdict in (("aldrift", "OPEN"), ("aldrift-aged", "FAIL")):
        paths[name] = build / "signoff" / name / "report.json"
        paths[name].parent.mkdir(parents=True)
        paths[name].write_text(json.dumps({"verdict": verdict, "figures": {}}))
    os.utime(paths["aldrift"], (stamp + 10, stamp + 10))
    os.utime(paths["aldrift-aged"], (stamp + aged_age, stamp + aged_age))
    assert report.verify_corner("tt", build, build / "pending", reports, signoff=paths["aldrift"]) == 0
    text = (reports / "accuracy.md").read_text()
    assert "verdict OPEN" in text
    assert ("gave FAIL on the aged corners" in text) == shown


# aged libraries of the written-library drift check
CELL = "sg13g2_nand3_1"


def write_library(path, cells):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"library ({path.stem}) {{", '  time_unit : "1ns";']
    for cell in cells:
        lines += [f"  cell ({cell}) {{", "  }"]
    path.write_text("\n".join(lines + ["}"]) + "\n")


@pytest.fixture
def aged_build(tmp_path, monkeypatch):
    # the cell is in the fresh and one-year libraries, refined out of the three-year one,
    # and the ten-year library was never written
    build = tmp_path / "build"
    write_library(report.library_path("tt", build), [CELL])
    write_library(report.library_path("tt_aged_1y", build), [CELL, "sg13g2_inv_1"])
    write_library(report.library_path("tt_aged_3y", build), ["sg13g2_inv_1"])
    monkeypatch.setattr(report.kit, "read_cell", lambda cell, corner: SimpleNamespace(name=cell))
    states = {ageing.AGED_CORNERS[name][1]: (shift,)
              for name, shift in (("tt_aged_1y", 0.001), ("tt_aged_3y", 0.003), ("tt_aged_10y", 0.01))}
    return build, SimpleNamespace(aged=states, points=pd.DataFrame())


def test_drift_check_takes_libraries_holding_the_cell_and_missing_ones(aged_build, monkeypatch):
    build, result = aged_build
    handed = []

    def record(result, frame, cell, fresh_lib, aged_libs):
        handed.append((fresh_lib, aged_libs))
        return []

    monkeypatch.setattr(report.drift, "library_drift", record)
    assert report.written_drift(result, CELL, "tt", build) == []

    [(fresh_lib, aged_libs)] = handed
    assert fresh_lib == report.library_path("tt", build)
    assert aged_libs == {"tt_aged_1y": (report.library_path("tt_aged_1y", build), (0.001,)),
                         "tt_aged_10y": (report.library_path("tt_aged_10y", build), (0.01,))}


def test_missing_aged_library_fails_the_drift_check(aged_build):
    build, result = aged_build
    with pytest.raises(drift.DriftError, match="aldrift_tt_aged_10y.lib is missing"):
        report.written_drift(result, CELL, "tt", build)


def test_unreadable_aged_library_fails_the_drift_check(aged_build):
    build, result = aged_build
    ten_year = report.library_path("tt_aged_10y", build)
    ten_year.parent.mkdir(parents=True)
    ten_year.write_text('library (aldrift_tt_aged_10y) {\n  time_unit : "1n')
    with pytest.raises(drift.DriftError, match="aldrift_tt_aged_10y.lib cannot be read"):
        report.written_drift(result, CELL, "tt", build)
