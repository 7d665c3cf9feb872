"""Hold-out results, the written library of a corner, and the short committed reports."""

import csv
import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import characterise, holdout, kit, liberty, sampling

REPORTS = Path("reports")


@dataclass
class CornerOutcome:
    library: Path
    written: list
    left_out: dict  # cell -> reason


def library_path(corner, build):
    return Path(build) / "lib" / corner / f"aldrift_{corner}.lib"


def cell_holdout(cell, corner, build):
    """Worst rows of a cell, or the reason that its check could not run."""
    result = characterise.load_result(cell, corner, build)
    frame = holdout.read_points(Path(build) / "models" / corner / f"{cell}.points.csv")
    return result, holdout.check_cell(result, frame)


def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
    build = Path(build)
    entries, left_out, rows = [], {}, []
    for cell_name in cells:
        try:
            result, cell_rows = cell_holdout(cell_name, corner, build)
        except holdout.HoldoutError as error:
            left_out[cell_name] = f"hold-out check could not run: {error}"
            continue
        rows.extend(cell_rows)
        missed = [row for row in cell_rows if not row.passed]
        if missed:
            worst = max(missed, key=lambda row: row.error_ps / row.limit_ps)
            left_out[cell_name] = (f"hold-out miss on {len(missed)} arc targets, worst {worst.arc} "
                                   f"{worst.target} {worst.error_pct:.2f} % ({worst.error_ps:.2f} ps)")
            continue
        cell = kit.read_cell(cell_name, corner)
        zero = (0.0,) * len(result.boxes[0].devices)
        index_1, index_2, met, written = liberty.cell_tables(result, cell, zero)
        if not met:
            left_out[cell_name] = f"grid refinement stopped at {liberty.MAX_INDEX} points before meeting {liberty.REFINE_PCT} %"
            continue
        entries.append((cell, result, result.capacitance, index_1, index_2, written))
    path = library_path(corner, build)
    if entries:
        liberty.write_library(path, f"aldrift_{corner}", corner, entries,
                              generator=f"aldrift build --corner {corner}")
    elif path.exists():
        path.unlink()
    summary = {
        "corner": corner, "command": command, "jobs": jobs, "wall_s": total_seconds,
        "cells": timings, "written": [entry[0].name for entry in entries], "left_out": left_out,
        "grid": {entry[0].name: [len(entry[3]), len(entry[4])] for entry in entries},
    }
    (build / "lib" / corner).mkdir(parents=True, exist_ok=True)
    (build / "lib" / corner / "summary.json").write_text(json.dumps(summary, indent=1))
    return CornerOutcome(path, [entry[0].name for entry in entries], left_out)


def written_cells(path):
    if not Path(path).is_file():
        return set()
    return set(re.findall(r"^\s*cell \((\S+)\)", Path(path).read_text(), re.M))


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        return []
    keys = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def listed(cell, corner, keys):
    """A cell left out of a corner stands as NAME:liberty:CELL/CORNER/present."""
    return any(key.split(":", 1)[-1] == f"liberty:{cell}/{corner}/present" for key in keys)


def verify_corner(corner, build, pending, reports=REPORTS, baseline=None, signoff=None):
    build = Path(build)
    summary_path = build / "lib" / corner / "summary.json"
    if not summary_path.is_file():
        print(f"aldrift verify: no build of {corner}; run aldrift build first")
        return 2
    summary = json.loads(summary_path.read_text())
    library = library_path(corner, build)
    in_library = written_cells(library)
    keys = pending_keys(pending)
    rows, problems = [], []
    for cell in summary["cells"]:
        try:
            result, cell_rows = cell_holdout(cell, corner, build)
            speedups = holdout.speedups(result, kit.read_subcircuit(cell))
        except (holdout.HoldoutError, characterise.CharacterisationError, kit.KitError) as error:
            problems.append(f"{cell}: {error}")
            continue
        rows.extend(cell_rows)
        problems.extend(f"no speed-up: {speedup}" for speedup in speedups)
        missed = [row for row in cell_rows if not row.passed]
        if missed and cell in in_library:
            problems.append(f"{cell} misses the hold-out gate but is in the written library")
        if missed and not listed(cell, corner, keys):
            problems.append(f"{cell} misses the hold-out gate and is not on the pending list")
    try:
        earlier = read_baseline(baseline) if baseline else None
        signed = read_signoff(signoff, corner) if signoff else None
        # a signoff report older than the build judged an earlier one
        if signed and Path(signoff).stat().st_mtime < summary_path.stat().st_mtime:
            signed = None
    except ReportError as error:
        problems.append(str(error))
        earlier = signed = None
    write_reports(corner, summary, rows, reports, earlier, signed)
    for problem in problems:
        print(f"aldrift verify: FAIL {problem}")
    worst = max(rows, key=lambda row: row.error_ps / row.limit_ps) if rows else None
    if worst:
        print(f"aldrift verify: {corner} worst hold-out error {worst.error_pct:.2f} % ({worst.error_ps:.2f} ps, "
              f"limit {worst.limit_ps:.2f} ps) at {worst.arc} {worst.target}")
    if not rows:
        problems.append("no hold-out rows")
    print(f"aldrift verify: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


class ReportError(Exception):
    pass


def read_baseline(path):
    """The timing of an earlier build of the corner, kept in reports/ to compare run costs."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        baseline = json.loads(path.read_text())
        missing = [key for key in ("source", "command", "cells") if key not in baseline]
        bad = [cell for cell, timing in baseline.get("cells", {}).items()
               if not (float(timing["ngspice_s"]) > 0 and int(timing["points"]) > 0)]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"baseline {path} cannot be read: {error!r}") from error
    if missing or bad:
        raise ReportError(f"baseline {path} lacks {missing} or has no timing for {bad}")
    return baseline


def read_signoff(path, corner):
    """Verdict and kit median of the last signoff run, or None where it has not run."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        figure = f"kit_median_error_{corner}_plain_pct"
        return {"verdict": str(report["verdict"]), "figure": figure, "median": report["figures"].get(figure)}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"signoff report {path} cannot be read: {error!r}") from error


def per_arc(rows):
    """The worst target of each arc, by share of its limit."""
    worst = {}
    for row in rows:
        if row.arc not in worst or row.error_ps / row.limit_ps > worst[row.arc].error_ps / worst[row.arc].limit_ps:
            worst[row.arc] = row
    return list(worst.values())


def write_reports(corner, summary, rows, reports, baseline=None, signed=None):
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    misses = [row for row in rows if not row.passed]
    with open(reports / "misses.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "arc", "target", "point", "measured_ps", "predicted_ps", "error_ps",
                         "error_pct", "limit_ps"])
        for row in misses:
            writer.writerow([corner, row.arc, row.target, row.point, f"{row.measured_ps:.3f}",
                             f"{row.predicted_ps:.3f}", f"{row.error_ps:.3f}", f"{row.error_pct:.2f}",
                             f"{row.limit_ps:.3f}"])
    lines = [
        f"# Surrogate accuracy at {corner}",
        "",
        "Generated by `aldrift verify --corner " + corner + "` from the build made by "
        f"`{summary['command']}` with {summary['jobs']} ngspice workers. Do not edit.",
        "",
        f"Each arc was fitted on {sampling.TRAIN_COUNT} Latin hypercube points over its box (seed "
        f"{sampling.TRAIN_SEED} plus the arc number), {sampling.SLOW_COUNT} more at slow ramps and light loads "
        f"(seed {sampling.SLOW_SEED} plus the arc number) and the kit grid at zero shift. It was checked on {sampling.HOLDOUT_COUNT} "
        f"hypercube points of another seed ({sampling.HOLDOUT_SEED} plus the arc number) and on fresh "
        "points between the grid lines, the last interval of both axes included. The fit never saw "
        "the check points. The shift of every device ranged from "
        f"{sampling.DVTH_RANGE[0] * 1e3:g} to {sampling.DVTH_RANGE[1] * 1e3:g} mV. The limit is 5 % or 2 ps, "
        "whichever is larger, at every point.",
        "",
        "| cell | points | points per arc | ngspice s | s per point | wall s |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for cell, timing in summary["cells"].items():
        per_point = timing["ngspice_s"] / max(timing["points"], 1)
        arcs = len({row.arc for row in rows if row.arc.startswith(f"{cell}:")})
        per_arc_count = f"{timing['points'] / arcs:g}" if arcs else "unknown"
        lines.append(f"| {cell} | {timing['points']} | {per_arc_count} | {timing['ngspice_s']:.1f}"
                     f"{' (cached)' if timing['cached'] else ''} | {per_point:.3f} | {timing['wall_s']:.1f} |")
    lines += ["", f"The corner took {summary['wall_s']:.0f} s of wall time. Every point runs one transient "
              "per output edge from its own operating point."]
    if any(timing["cached"] for timing in summary["cells"].values()):
        lines.append("A cell marked cached reused the results of an earlier ngspice run of the same decks, so its "
                     "ngspice seconds are that run's and its wall time is this build's.")
    lines.append("")
    if baseline:
        lines += [f"The earlier build in the table below is {baseline['source']}, made by `{baseline['command']}`"
                  f" on the same machine. {baseline.get('note', '')}".rstrip(), "",
                  "| cell | s per point, earlier | s per point, this build |",
                  "| --- | --- | --- |"]
        for cell, timing in summary["cells"].items():
            before = baseline["cells"].get(cell)
            earlier = f"{before['ngspice_s'] / before['points']:.3f}" if before else "not built"
            lines.append(f"| {cell} | {earlier} | {timing['ngspice_s'] / max(timing['points'], 1):.3f} |")
        lines.append("")
    if signed:
        median = "not reported" if signed["median"] is None else f"{float(signed['median']):.2f} %"
        lines += [f"The last `signoff run signoff/aldrift.toml` on this build gave the verdict {signed['verdict']} "
                  f"(only PASS is signed off), with {signed['figure']} = {median} (limit 25 %).", ""]
    else:
        lines += ["signoff had not run on this build when this report was written.", ""]
    lines += ["| arc | worst target | worst error % | worst error ps | limit ps | share of limit |",
              "| --- | --- | --- | --- | --- | --- |"]
    for row in per_arc(rows):
        lines.append(f"| {row.arc} | {row.target} | {row.error_pct:.2f} | {row.error_ps:.2f} | {row.limit_ps:.2f} | "
                     f"{row.error_ps / row.limit_ps:.2f} |")
    lines += ["", "| arc | target | worst error % | worst error ps | limit ps | point | result |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.arc} | {row.target} | {row.error_pct:.2f} | {row.error_ps:.2f} | "
                     f"{row.limit_ps:.2f} | {row.point} | {'pass' if row.passed else 'MISS'} |")
    left_out = summary.get("left_out", {})
    lines += ["", "Cells left out of the written library: " +
              (", ".join(f"{cell} ({reason})" for cell, reason in left_out.items()) if left_out else "none.")]
    (reports / "accuracy.md").write_text("\n".join(lines) + "\n")
