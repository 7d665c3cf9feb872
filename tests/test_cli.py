from types import SimpleNamespace

import pytest

from aldrift import cli


@pytest.fixture
def corner(monkeypatch):
    """Stubs for the fit and the corner report, keeping what build hands them."""
    seen = SimpleNamespace(fitted=[], calls=[])

    def fit(arguments):
        cell = arguments[0]
        seen.fitted.append(cell)
        return cell, 1.0, 0.5, False, 10

    def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
        seen.calls.append({"corner": corner, "cells": list(cells), "timings": timings,
                           "total_seconds": total_seconds, "jobs": jobs, "command": command})
        return SimpleNamespace(library=build / f"aldrift_{corner}.lib", written=list(cells), left_out={}, aged={})

    monkeypatch.setattr(cli, "_fit", fit)
    monkeypatch.setattr(cli.report, "finish_corner", finish_corner)
    return seen


# cell list
def test_slice_cells():
    assert cli.SLICE_CELLS == ("sg13g2_nand3_1", "sg13g2_a22oi_1")


def test_default_cells_reach_finish_corner(corner, tmp_path):
    assert cli.main(["build", "--jobs", "1", "--build", str(tmp_path)]) == 0

    [call] = corner.calls
    assert call["cells"] == ["sg13g2_nand3_1", "sg13g2_a22oi_1"]
    assert call["corner"] == "tt"
    assert call["jobs"] == 1
    assert sorted(call["timings"]) == ["sg13g2_a22oi_1", "sg13g2_nand3_1"]

    # a22oi_1 has 12 side states to nand3_1's 3, so it is fitted first
    assert corner.fitted == ["sg13g2_a22oi_1", "sg13g2_nand3_1"]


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
