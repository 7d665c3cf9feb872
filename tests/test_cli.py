from types import SimpleNamespace

import threading

import pytest

from aldrift import cli, progress


@pytest.fixture
def corner(monkeypatch):
    """Stubs for the fit and the corner report, keeping what build hands them."""
    seen = SimpleNamespace(fitted=[], calls=[])

    def fit(arguments):
        cell = arguments[0]
        seen.fitted.append(cell)
        return cell, {"wall_s": 1.0, "library_s": 0.2, "ngspice_s": 0.5, "cached": False, "points": 10,
                      "sessions": 2, "longest_s": 0.3, "worker": 1}

    def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
        seen.calls.append({"corner": corner, "cells": list(cells), "timings": timings,
                           "total_seconds": total_seconds, "jobs": jobs, "command": command})
        return SimpleNamespace(library=build / f"aldrift_{corner}.lib", written=list(cells), left_out={}, aged={})

    monkeypatch.setattr(cli, "_fit", fit)
    monkeypatch.setattr(cli.report, "finish_corner", finish_corner)
    return seen


# cell list
def test_cells():
    assert cli.CELLS == ("sg13g2_nand3_1", "sg13g2_a22oi_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
                         "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1")


def test_default_cells_reach_finish_corner(corner, tmp_path):
    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path)]) == 0

    [call] = corner.calls
    assert call["cells"] == list(cli.CELLS)
    assert call["corner"] == "tt"
    assert call["jobs"] == 1
    assert sorted(call["timings"]) == sorted(cli.CELLS)

    # arcs times devices: a22oi_1 12 x 8, mux2_1 6 x 12, xnor2_1 4 x 10, o21ai_1 5 x 6, nand3_1 3 x 6,
    # nand2_1 2 x 4, buf_8 1 x 4, inv_1 1 x 2
    assert corner.fitted == ["sg13g2_a22oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_o21ai_1", "sg13g2_nand3_1",
                             "sg13g2_nand2_1", "sg13g2_buf_8", "sg13g2_inv_1"]


def test_command_is_the_one_given(corner, tmp_path):
    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path)]) == 0
    assert corner.calls[0]["command"] == f"aldrift build --jobs 1 --build {tmp_path}"


def test_given_cells_keep_their_order(corner, tmp_path):
    cells = ["sg13g2_a22oi_1", "sg13g2_nand3_1"]
    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path), "--cells", *cells]) == 0
    assert corner.calls[0]["cells"] == cells


# wall time
def test_total_seconds_from_clock(corner, monkeypatch, tmp_path):
    readings = iter([1000.0, 1042.5])
    monkeypatch.setattr(cli, "time", SimpleNamespace(monotonic=lambda: next(readings)))

    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path)]) == 0
    assert corner.calls[0]["total_seconds"] == pytest.approx(42.5, abs=1e-12)


# arguments refused
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_must_be_positive(corner, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["build", "--jobs", jobs])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err
    assert not corner.calls


def test_subcommand_required(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([])
    assert stop.value.code != 0
    assert "usage: aldrift" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["build", "verify"])
def test_unknown_corner(corner, capsys, command):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--corner", "nokit"])
    assert stop.value.code == 2
    assert "nokit" in capsys.readouterr().err
    assert not corner.calls


def test_named_baseline_must_exist(tmp_path, capsys):
    assert cli.main(["verify", "--build", str(tmp_path), "--baseline", str(tmp_path / "nokit.json")]) == 2
    assert "nokit.json" in capsys.readouterr().err


def _passing_derate_and_dcalc(monkeypatch, derate_checks=()):
    monkeypatch.setattr(cli.derate, "verify", lambda *args, **kwargs: cli.derate.Tables([], list(derate_checks), []))
    figures = [cli.dcalc.Gate(cli.dcalc.what_of(kind), 1.0, 25.0, True) for kind in cli.dcalc.FIGURES]
    monkeypatch.setattr(cli.dcalc, "verify", lambda *args: cli.dcalc.DcalcStudy(figures, [], [], {}, {}, {}))


def test_verify_appends_the_derate_problems(monkeypatch, tmp_path):
    seen = {}
    failed = cli.derate.Check("sg13g2_nand3_1", "factor at 0 s, p 0.5 (arc rise)", 1.1, 1.0, False)
    monkeypatch.setattr(cli.gates, "verify", lambda *args: (["ring frequency"], []))
    _passing_derate_and_dcalc(monkeypatch, [failed])
    monkeypatch.setattr(cli.report, "verify_corner", lambda *args, **kwargs: seen.update(kwargs) or 0)
    assert cli.main(["verify", "--build", str(tmp_path)]) == 0
    assert seen["studies"] == ["ring frequency", "derate sg13g2_nand3_1 factor at 0 s, p 0.5 (arc rise): 1.100000 "
                               "must be exactly 1.000000"]
    rows = seen["study_misses"]
    assert [(row.source, row.arc) for row in rows] == [("studies", ""), ("derate", "sg13g2_nand3_1")]
    assert rows[0].note == "ring frequency" and (rows[1].measured, rows[1].limit) == (1.1, 1.0)


def test_verify_hands_study_rows_to_the_corner_report(tmp_path, monkeypatch):
    handed = {}
    monkeypatch.setattr(cli.gates, "verify", lambda *arguments: (["path miss"], ["path row"]))
    _passing_derate_and_dcalc(monkeypatch)
    monkeypatch.setattr(cli.report, "verify_corner", lambda *arguments, **options: handed.update(options) or 1)
    assert cli.main(["verify", "--build", str(tmp_path)]) == 1
    assert (handed["studies"], handed["study_misses"]) == (["path miss"], ["path row"])


# progress
@pytest.fixture
def reported(monkeypatch):
    """A fit that sends one round and one done event, and the corner report stubbed."""
    seen = SimpleNamespace(progress=[])

    def fit_cell(cell, corner, build, ageing_path, profile_path, progress=None):
        if cell == "nokit":
            raise cli.characterise.CharacterisationError("nokit failed")
        seen.progress.append(progress)
        for done in range(1, 31):
            progress({"kind": "point", "round": 0, "done": done, "planned": 40, "elapsed": 1.0})
        progress({"kind": "round", "round": 0, "done": 30, "planned": 40, "worst": None, "elapsed": 2.0,
                  "active": 3})
        progress({"kind": "round", "round": 1, "done": 40, "planned": 40, "worst": 0.4, "elapsed": 3.0,
                  "active": 2})
        progress({"kind": "done", "done": 40, "elapsed": 4.0, "rounds": 1})
        return SimpleNamespace(seconds=1.5, cached=False, points=[None] * 40, sessions=2, longest=1.0)

    def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
        return SimpleNamespace(library=build / f"aldrift_{corner}.lib", written=list(cells), left_out={}, aged={})

    monkeypatch.setattr(cli.characterise, "fit_cell", fit_cell)
    monkeypatch.setattr(cli.report, "store_cell_library", lambda cell, corner, build, result: None)
    monkeypatch.setattr(cli.report, "finish_corner", finish_corner)
    return seen


def progress_threads():
    return [thread for thread in threading.enumerate() if thread.name == "aldrift-progress"]


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_build_logs_rounds_and_cell_ends(reported, capsys, tmp_path, jobs):
    cells = ["sg13g2_nand3_1", "sg13g2_inv_1"]
    assert cli.main(["build", "--jobs", jobs, "--build", str(tmp_path), "--cells", *cells]) == 0
    lines = capsys.readouterr().out.splitlines()

    for cell in cells:
        assert f"{cell} round 0: 30/40 points, no validation yet, 3 of 3 arcs training, 2 s" in lines
        assert f"{cell} round 1: 40/40 points, worst validation 0.40 of the limit, 2 of 3 arcs training, 3 s" in lines
        assert f"{cell} done: 40 points in 1 round, 4 s" in lines
    # every progress line comes ahead of the summary
    assert lines[-1].startswith("tt: wrote")
    assert len(lines) == 3 * len(cells) + len(cells) + 1
    assert not progress_threads()
    if jobs == "1":
        assert all(isinstance(reporter, progress.Reporter) for reporter in reported.progress)


def test_failed_fit_stops_the_display(reported, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(cli.kit, "read_subcircuit", lambda name: SimpleNamespace(devices=[]))
    monkeypatch.setattr(cli.kit, "read_cell", lambda name, corner: SimpleNamespace())
    monkeypatch.setattr(cli.kit, "arcs_of", lambda cell: [])
    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path), "--cells", "nokit"]) == 2
    assert "nokit failed" in capsys.readouterr().err
    assert not progress_threads()
