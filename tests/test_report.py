import csv
import json
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from aldrift import ageing, drift, holdout, report
from aldrift.surrogate import TARGETS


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
    monkeypatch.setattr(report, "holdout_shares", lambda result, cell, corner, build: pd.DataFrame(
        {"arc": [], "target": [], "point": [], "aged": [], "share": []}))
    monkeypatch.setattr(report, "plot_histogram", lambda histogram, folder: None)
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"verdict": "OPEN", "figures": {"kit_median_error_tt_plain_pct": 3.45},
                                   "checks": {"arcs": {"items": []}}}))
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
        paths[name].write_text(json.dumps({"verdict": verdict, "figures": {}, "checks": {"arcs": {"items": []}}}))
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


# histogram bins
def test_bins_split_at_each_edge_and_over_the_limit():
    # just under and over 0.3, exactly 1 (a pass) and just over it
    counts = report.SHARE_BINS.counts([0.0, 0.2999, 0.3001, 1.0, 1.0001, 1.5])
    assert report.SHARE_BINS.labels[2:4] == ["0.2 to 0.3", "0.3 to 0.4"]
    assert counts == [1, 0, 1, 1, 0, 0, 0, 0, 0, 1, 2]


def test_difference_bins_take_both_signs():
    counts = report.DIFFERENCE_BINS.counts([-6.0, -0.2001, -0.1999, 0.0, 0.1999, 0.2001, 5.0, 5.0001])
    assert dict(zip(report.DIFFERENCE_BINS.labels, counts)) == {
        "under -5": 1, "-5 to -2": 0, "-2 to -1": 0, "-1 to -0.5": 0, "-0.5 to -0.2": 1, "-0.2 to 0": 1,
        "0 to 0.2": 2, "0.2 to 0.5": 1, "0.5 to 1": 0, "1 to 2": 0, "2 to 5": 1, "over 5": 1}


@pytest.mark.parametrize("values", [[0.5, float("nan")], [0.5, float("inf")], [-0.1]])
def test_bins_refuse_values_they_cannot_hold(values):
    with pytest.raises(report.ReportError):
        report.SHARE_BINS.counts(values)


def drift_share(share, bound_ps=0.4):
    return drift.Drift("c:A->Y:", "cell_rise", 0, 100.0, 1.0, 1.0, share * bound_ps, bound_ps, share <= 1)


def library_share(share, bound_ps=0.4):
    return drift.LibraryDrift("A->Y", "tt_aged_10y", "cell_rise", 0.1, 0.01, 100.0, 1.0, 1.0, share * bound_ps,
                              bound_ps, share <= 1)


def test_drift_histogram_counts_rows_by_share_of_bound():
    histogram = report.drift_histogram("tt", {"c": [drift_share(share) for share in (0.2999, 0.3001, 1.0, 1.25)]},
                                       {"c": [library_share(0.05)], "d": [library_share(1.0001)]})
    assert histogram.png == "drift_tt.png"
    assert histogram.columns["surrogate"] == [0, 0, 1, 1, 0, 0, 0, 0, 0, 1, 1]
    assert histogram.columns["written libraries"] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]


class Fixed:
    """A surrogate that returns given values (ns) for the points it is asked about, in order."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)

    def predict(self, points):
        assert len(points) == len(self.values)
        return self.values


def held_frame(measured_ns, shifts, kinds=None):
    count = len(measured_ns)
    frame = pd.DataFrame({"arc": "c:A->Y:", "kind": kinds or ["holdout"] * count, "slew": 0.1, "load": 0.01,
                          "status": "ok", "dvth_0": shifts})
    for target in TARGETS:
        frame[target] = measured_ns
    return frame


def test_holdout_histogram_keeps_fresh_and_aged_points_apart():
    # 250 ps measured, so the limit is 12.5 ps: 3.74 and 3.76 ps fall either side of 0.3, 13 ps is over
    measured = [0.25, 0.25, 0.25, 0.25]
    errors = np.array([3.74, 3.76, 13.0, 0.0]) / 1e3
    frame = held_frame(measured + [0.25], [0.0, 0.0, 0.02, 0.02, 0.0], kinds=["holdout"] * 4 + ["twin"])
    predicted = np.repeat((np.array(measured) + errors)[:, None], len(TARGETS), axis=1)
    predicted[:, 1] = measured  # cell_fall exact
    result = SimpleNamespace(cell="c", arcs=[SimpleNamespace(name="c:A->Y:")], surrogates=[Fixed(predicted)])
    shares = holdout.shares(result, frame)
    assert len(shares) == 4 * len(TARGETS)
    histogram = report.holdout_histogram("tt", {"c": shares})
    assert histogram.columns["cell_rise fresh"] == [0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert histogram.columns["cell_rise aged"] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert histogram.columns["cell_fall aged"] == [2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_holdout_shares_refuse_a_failed_point():
    frame = held_frame([0.25, 0.25], [0.0, 0.02])
    frame.loc[1, "status"] = "error"
    result = SimpleNamespace(cell="c", arcs=[SimpleNamespace(name="c:A->Y:")], surrogates=[Fixed(np.zeros((2, 4)))])
    with pytest.raises(holdout.HoldoutError, match="failed in ngspice"):
        holdout.shares(result, frame)


def test_histogram_table_and_picture(tmp_path):
    histogram = report.Histogram("drift_tt", "share of bound", report.SHARE_BINS,
                                 {"surrogate": [1] + [0] * 10, "written libraries": [0] * 10 + [2]})
    lines = report.histogram_table(histogram)
    assert lines[0] == "| share of bound | surrogate | written libraries |"
    assert lines[2] == "| 0 to 0.1 | 1 | 0 |" and lines[-2] == "| over 1 | 0 | 2 |" and lines[-1] == "| all | 1 | 2 |"
    path = report.plot_histogram(histogram, tmp_path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # no column left, as when signoff has not run: an earlier picture goes
    assert report.plot_histogram(report.Histogram("drift_tt", "", report.SHARE_BINS, {}), tmp_path) is None
    assert not path.exists()


# signoff's arcs items
def arc_item(table_ps, ngspice_ps, name="sg13g2_inv_1/tt/delay/A-Y/fall", status="pass"):
    return {"name": name, "status": status, "text": "the table gives ...", "gate": True, "table_ps": table_ps,
            "ngspice_ps": ngspice_ps}


def write_signoff(path, items):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {}, "checks": {"arcs": {"items": items}}}))
    return path


@pytest.mark.parametrize("table_ps, ngspice_ps, percent", [
    (110.0, [100.0, 100.0], 10.0), (100.0, [110.0, 110.0], -100 / 11),
    # two side states in either order: the slowest is taken
    (110.0, [90.0, 100.0], 10.0), (110.0, [100.0, 90.0], 10.0), (110.0, 100.0, 10.0)])
def test_signoff_difference_by_hand(tmp_path, table_ps, ngspice_ps, percent):
    path = write_signoff(tmp_path / "report.json", [arc_item(table_ps, ngspice_ps)])
    [item] = report.read_signoff_arcs(path, "tt")
    assert item.difference_pct == pytest.approx(percent)
    assert item.two_values == (isinstance(ngspice_ps, list) and ngspice_ps[0] != ngspice_ps[1])


def test_signoff_arcs_of_the_corner_and_its_aged_corners_only(tmp_path):
    items = [arc_item(110.0, [100.0, 100.0]), arc_item(120.0, [100.0, 100.0], "sg13g2_inv_1/tt_aged_1y/slew/A-Y/rise"),
             arc_item(130.0, [100.0, 100.0], "sg13g2_inv_1/ff/delay/A-Y/fall"),
             {"name": "sg13g2_inv_1/tt/capacitance/A", "status": "pass", "text": "capacitance is 2 fF"}]
    found = report.read_signoff_arcs(write_signoff(tmp_path / "report.json", items), "tt")
    assert [item.name.split("/")[1] for item in found] == ["tt", "tt_aged_1y", "tt"]
    assert found[-1].table_ps is None


def test_missing_signoff_arcs_are_not_run(tmp_path):
    assert report.read_signoff_arcs(tmp_path / "absent.json", "tt") is None
    [fresh, aged] = report.signoff_runs(tmp_path / "signoff" / "aldrift" / "report.json", "tt", 0.0)
    assert fresh.arcs is None and not fresh.older and aged.arcs is None
    assert report.signoff_state([fresh, aged]) == ("Signoff had not run signoff/aldrift.toml on this build; "
                                                   "signoff had not run signoff/aldrift-aged.toml on this build.")


@pytest.mark.parametrize("content", [
    "{not json", '{"verdict": "OPEN"}', '{"checks": {"arcs": {}}}',
    json.dumps({"checks": {"arcs": {"items": [arc_item("fast", [100.0, 100.0])]}}}),
    json.dumps({"checks": {"arcs": {"items": [arc_item(110.0, [100.0, 100.0, 100.0])]}}}),
    json.dumps({"checks": {"arcs": {"items": [arc_item(110.0, [0.0, 0.0])]}}}),
    json.dumps({"checks": {"arcs": {"items": [arc_item(110.0, None)]}}}),
    json.dumps({"checks": {"arcs": {"items": [arc_item(110.0, [100.0, 100.0], name="sg13g2_inv_1")]}}})])
def test_garbled_signoff_arcs_fail(tmp_path, content):
    path = tmp_path / "report.json"
    path.write_text(content)
    with pytest.raises(report.ReportError, match="signoff report"):
        report.read_signoff_arcs(path, "tt")


@pytest.mark.parametrize("age, used", [(10, True), (-10, False)])
def test_signoff_arcs_older_than_the_build_are_not_used(tmp_path, age, used):
    stamp = 1.0e9
    paths = [write_signoff(tmp_path / "signoff" / name / "report.json", [arc_item(110.0, [100.0, 100.0])])
             for name in report.SIGNOFF_CONFIGURATIONS]
    for path in paths:
        os.utime(path, (stamp + age, stamp + age))
    runs = report.signoff_runs(paths[0], "tt", stamp)
    assert [run.arcs is not None for run in runs] == [used, used]
    assert [run.older for run in runs] == [not used, not used]
    lines = report.histogram_lines(report.holdout_histogram("tt", {}), report.drift_histogram("tt", {}, {}),
                                   report.signoff_histogram("tt", runs), runs, tmp_path)
    text = "\n".join(lines)
    assert ("is older than this build, so its arcs are not used" in text) is not used
    assert ("| -0.2 to 0 | 0 | 0 |" in text) is used


# misses.csv
def read_misses(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by `aldrift verify --corner tt`")
    return list(csv.DictReader(lines[1:]))


def reported(tmp_path, **options):
    summary = {"command": "aldrift build", "jobs": 1, "wall_s": 1.0, "left_out": {},
               "cells": {"c": {"wall_s": 1.0, "ngspice_s": 1.0, "cached": False, "points": 10}}}
    rows = options.pop("rows", [row("c:A->Y:", "cell_rise", 1.0)])
    report.write_reports("tt", summary, rows, tmp_path / "reports", **options)
    return read_misses(tmp_path / "reports" / "misses.csv")


def test_no_miss_is_one_row_that_says_so(tmp_path):
    [miss] = reported(tmp_path)
    assert miss["source"] == "none" and miss["arc"] == "" and miss["measured"] == ""
    assert miss["note"].startswith("No hold-out, drift, library drift, study or other check of aldrift verify "
                                   "missed its limit on this build.")
    assert "signoff's reports were not read" in miss["note"].lower()


class Record:
    def __init__(self, what, measured, limit, passed, cell=""):
        self.what, self.measured, self.limit, self.passed, self.cell = what, measured, limit, passed, cell


def test_misses_of_every_source(tmp_path):
    failed = report.SignoffArc("sg13g2_inv_1/tt/delay/A-Y/fall", "fail", "the table gives 110 ps", 110.0, 100.0)
    passed = report.SignoffArc("sg13g2_inv_1/tt/slew/A-Y/fall", "pass", "", 101.0, 100.0)
    runs = [report.SignoffRun("aldrift", Path("report.json"), [failed, passed])]
    studies = [report.Miss("studies", "ring", "frequency", "tt_aged_10y", 700.0, 800.0, 100.0, 70.0, "MHz")]
    checks = {"derate": [Record("factor at zero time", 1.01, 1.0, False, "sg13g2_inv_1"),
                         Record("factor at zero time", 1.0, 1.0, True, "sg13g2_nand2_1")],
              "dcalc": [("median error", 27.0, 25.0, False), ("median error", 3.0, 25.0, True)],
              "tuples": [("sg13g2_inv_1", "factor below 1", 0.98, 1.0, False)]}
    misses = reported(tmp_path, rows=[row("c:A->Y:", "cell_rise", 1.0), row("c:A->Y:", "cell_fall", 5.1)],
                      drifts={"c": [drift_share(1.01), drift_share(0.99)]},
                      library_drifts={"c": [library_share(1.5), library_share(0.5)]}, runs=runs,
                      misses=studies + report.check_misses(checks))
    assert [miss["source"] for miss in misses] == ["hold-out", "drift", "library drift", "signoff arcs", "studies",
                                                   "derate", "dcalc", "tuples"]
    holdout_miss = misses[0]
    assert (holdout_miss["arc"], holdout_miss["target"], holdout_miss["measured"], holdout_miss["predicted"],
            holdout_miss["error"], holdout_miss["limit"], holdout_miss["unit"]) == (
        "c:A->Y:", "cell_fall", "100", "105.1", "5.1", "5", "ps")
    assert (misses[1]["error"], misses[1]["limit"]) == ("0.404", "0.4")
    assert (misses[2]["arc"], misses[2]["point"]) == ("c A->Y", "tt_aged_10y slew 0.1 ns load 0.01 pF")
    assert (misses[3]["arc"], misses[3]["measured"], misses[3]["predicted"], misses[3]["error"]) == (
        "sg13g2_inv_1/tt/delay/A-Y/fall", "100", "110", "10")
    assert misses[3]["note"] == "signoff status fail: the table gives 110 ps"
    assert (misses[5]["arc"], misses[5]["target"], misses[5]["measured"], misses[5]["limit"]) == (
        "sg13g2_inv_1", "factor at zero time", "1.01", "1")
    assert (misses[6]["arc"], misses[6]["target"], misses[6]["measured"], misses[6]["limit"]) == (
        "", "median error", "27", "25")
    assert (misses[7]["arc"], misses[7]["target"], misses[7]["measured"]) == ("sg13g2_inv_1", "factor below 1", "0.98")


def test_holdout_miss_counts_its_points_over_the_limit(tmp_path):
    shares = pd.DataFrame({"arc": "c:A->Y:", "target": "cell_fall", "point": [0, 1, 2], "aged": True,
                           "share": [0.5, 1.02, 1.2]})
    [miss] = reported(tmp_path, rows=[row("c:A->Y:", "cell_fall", 5.1)], shares={"c": shares})
    assert miss["note"] == "5.10 % of the measured value, 2 of 3 hold-out points over the limit"


def test_verify_lists_study_problems_without_rows(built):
    build, _, reports = built
    assert report.verify_corner("tt", build, build / "pending", reports, studies=["ring sigma at ten years"]) == 1
    [miss] = read_misses(reports / "misses.csv")
    assert (miss["source"], miss["note"]) == ("studies", "ring sigma at ten years")


def test_verify_lists_study_rows_and_other_checks(built):
    build, _, reports = built
    study = report.Miss("studies", "path", "rise input", "fresh", 100.0, 111.0, 11.0, 10.0, "ps")
    assert report.verify_corner("tt", build, build / "pending", reports, studies=["path"], study_misses=[study],
                                checks={"dcalc": [("median error", 27.0, 25.0, False)]}) == 1
    assert [miss["source"] for miss in read_misses(reports / "misses.csv")] == ["studies", "dcalc"]


def test_verify_fails_on_garbled_signoff_arcs(built):
    build, signoff, reports = built
    stamp = (build / "lib" / "tt" / "summary.json").stat().st_mtime
    path = write_signoff(build / "signoff" / "aldrift" / "report.json", [arc_item(110.0, "fast")])
    os.utime(path, (stamp + 10, stamp + 10))
    assert report.verify_corner("tt", build, build / "pending", reports, signoff=path) == 1
    [miss] = read_misses(reports / "misses.csv")
    assert miss["source"] == "not run" and "cannot be read" in miss["note"]


def test_verify_reports_signoff_arcs_not_run(built):
    build, signoff, reports = built
    assert report.verify_corner("tt", build, build / "pending", reports,
                                signoff=build / "signoff" / "aldrift" / "report.json") == 0
    [miss] = read_misses(reports / "misses.csv")
    assert miss["source"] == "none"
    assert "signoff had not run signoff/aldrift.toml on this build" in miss["note"].lower()
    assert "signoff had not run signoff/aldrift-aged.toml on this build, so its arcs are not shown" in (
        reports / "accuracy.md").read_text()


def test_committed_reports_name_no_scratch_folder():
    # a test that ran verify into the checkout once left a report of a pytest folder in reports/
    root = Path(__file__).resolve().parent.parent / "reports"
    written = [path for path in root.rglob("*") if path.suffix in (".md", ".csv")]
    assert len(written) >= 10
    assert [path.name for path in written if "/tmp/" in path.read_text() or "pytest-of" in path.read_text()] == []
