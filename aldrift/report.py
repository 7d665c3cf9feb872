"""Hold-out results, the written library of a corner, and the short committed reports."""

import csv
import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import ageing, characterise, deck, holdout, kit, liberty, sampling

REPORTS = Path("reports")


@dataclass
class CornerOutcome:
    library: Path
    written: list
    left_out: dict  # cell -> reason
    aged: dict = None  # aged corner -> its summary


def library_path(corner, build):
    return Path(build) / "lib" / corner / f"aldrift_{corner}.lib"


def cell_holdout(cell, corner, build):
    """Worst rows of a cell, or the reason that its check could not run."""
    result = characterise.load_result(cell, corner, build)
    frame = holdout.read_points(Path(build) / "models" / corner / f"{cell}.points.csv")
    return result, holdout.check_cell(result, frame)


def library_entries(fitted, shifts):
    """Entries of a library written at one shift vector per cell, and the cells left out.

    fitted: (cell, result) pairs that passed the hold-out gate; shifts: cell name -> shift vector.
    """
    entries, left_out = [], {}
    for cell, result in fitted:
        index_1, index_2, met, written = liberty.cell_tables(result, cell, shifts[cell.name])
        if not met:
            left_out[cell.name] = (f"grid refinement stopped at {liberty.MAX_INDEX} points before meeting "
                                   f"{liberty.REFINE_PCT} %")
            continue
        entries.append((cell, result, result.capacitance, index_1, index_2, written))
    return entries, left_out


def write_entries(path, name, corner, entries, generator):
    if entries:
        liberty.write_library(path, name, corner, entries, generator=generator)
    elif path.exists():
        path.unlink()


def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
    build = Path(build)
    fitted, left_out, rows = [], {}, []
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
        fitted.append((kit.read_cell(cell_name, corner), result))

    # fresh library
    zero = {cell.name: (0.0,) * len(result.boxes[0].devices) for cell, result in fitted}
    entries, refine_left_out = library_entries(fitted, zero)
    left_out.update(refine_left_out)
    path = library_path(corner, build)
    write_entries(path, f"aldrift_{corner}", corner, entries, f"aldrift build --corner {corner}")

    # aged libraries and netlists at the mean shifts of their stress time
    aged = {}
    for aged_corner, (process, time) in ageing.AGED_CORNERS.items():
        if process != corner:
            continue
        shifts = {cell.name: result.aged[time] for cell, result in fitted}
        aged_entries, aged_left_out = library_entries(fitted, shifts)
        aged_path = library_path(aged_corner, build)
        write_entries(aged_path, f"aldrift_{aged_corner}", corner, aged_entries, f"aldrift build --corner {corner}")
        devices = {}
        for cell, result in fitted:
            subckt = kit.read_subcircuit(cell.name)
            values = dict(zip((device.name for device in subckt.devices), shifts[cell.name]))
            netlist = build / "netlists" / aged_corner / f"{cell.name}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(deck.aged_netlist(subckt, values))
            devices[cell.name] = {name: value * 1e3 for name, value in values.items()}
        aged[aged_corner] = {"time_s": time, "written": [entry[0].name for entry in aged_entries],
                             "left_out": {**{name: left_out[name] for name in cells if name in left_out},
                                          **aged_left_out},
                             "shifts_mV": devices}

    summary = {
        "corner": corner, "command": command, "jobs": jobs, "wall_s": total_seconds,
        "cells": timings, "written": [entry[0].name for entry in entries], "left_out": left_out,
        "grid": {entry[0].name: [len(entry[3]), len(entry[4])] for entry in entries},
        "aged": aged,
    }
    (build / "lib" / corner).mkdir(parents=True, exist_ok=True)
    (build / "lib" / corner / "summary.json").write_text(json.dumps(summary, indent=1))
    return CornerOutcome(path, [entry[0].name for entry in entries], left_out, aged)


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


def aged_holdout(result, cell, corner, build):
    """Worst rows over the hold-out points with a shift, and over those at the aged states."""
    frame = holdout.read_points(Path(build) / "models" / corner / f"{cell}.points.csv")
    return (holdout.check_cell(result, frame, holdout.aged_mask(frame)),
            holdout.check_cell(result, frame, holdout.state_mask(frame, result.aged.values())))


def verify_corner(corner, build, pending, reports=REPORTS, baseline=None, signoff=None):
    build = Path(build)
    summary_path = build / "lib" / corner / "summary.json"
    if not summary_path.is_file():
        print(f"aldrift verify: no build of {corner}; run aldrift build first")
        return 2
    summary = json.loads(summary_path.read_text())
    library = library_path(corner, build)
    in_library = written_cells(library)
    for aged_corner, (process, _) in ageing.AGED_CORNERS.items():
        if process == corner:
            in_library |= written_cells(library_path(aged_corner, build))
    keys = pending_keys(pending)
    rows, problems, aged_rows, boxes = [], [], {}, {}
    for cell in summary["cells"]:
        try:
            result, cell_rows = cell_holdout(cell, corner, build)
            speedups = holdout.speedups(result, kit.read_subcircuit(cell))
            aged_rows[cell] = (cell_rows, *aged_holdout(result, cell, corner, build))
        except (holdout.HoldoutError, characterise.CharacterisationError, kit.KitError) as error:
            problems.append(f"{cell}: {error}")
            continue
        boxes[cell] = result.boxes[0]
        rows.extend(cell_rows)
        problems.extend(f"no speed-up: {speedup}" for speedup in speedups)
        missed = [row for row in cell_rows if not row.passed]
        if missed and cell in in_library:
            problems.append(f"{cell} misses the hold-out gate but is in the written library")
        if missed and not listed(cell, corner, keys):
            problems.append(f"{cell} misses the hold-out gate and is not on the pending list")
        for aged_corner, (process, _) in ageing.AGED_CORNERS.items():
            if missed and process == corner and not listed(cell, aged_corner, keys):
                problems.append(f"{cell} misses the hold-out gate and is not on the pending list at {aged_corner}")
    try:
        earlier = read_baseline(baseline) if baseline else None
        signed = read_signoff(signoff, corner) if signoff else None
        # a signoff report older than the build judged an earlier one
        if signed and Path(signoff).stat().st_mtime < summary_path.stat().st_mtime:
            signed = None
        aged_path = Path(signoff).parent.parent / "aldrift-aged" / "report.json" if signoff else None
        signed_aged = read_signoff(aged_path, corner) if aged_path else None
        if signed_aged and aged_path.stat().st_mtime < summary_path.stat().st_mtime:
            signed_aged = None
        if signed and signed_aged:
            signed["aged_verdict"] = signed_aged["verdict"]
    except ReportError as error:
        problems.append(str(error))
        earlier = signed = None
    write_reports(corner, summary, rows, reports, earlier, signed, aged_rows, boxes)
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


def worst_of(rows):
    return max(rows, key=lambda row: row.error_ps / row.limit_ps)


def write_reports(corner, summary, rows, reports, baseline=None, signed=None, aged_rows=None, boxes=None):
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
        f"(seed {sampling.SLOW_SEED} plus the arc number), the kit grid at zero shift, and the ideal edge and the "
        "bare output along the box's lower edges at zero shift. The box runs from an ideal edge and zero load, on "
        f"log(slew + {sampling.SLEW_OFFSET * 1e3:g} ps) and log(load + {sampling.LOAD_OFFSET * 1e3:g} fF). "
        f"It was checked on {sampling.HOLDOUT_COUNT} "
        f"hypercube points of another seed ({sampling.HOLDOUT_SEED} plus the arc number), on fresh "
        "points between the grid lines, the last interval of both axes included, and on "
        f"{sampling.AGED_HOLDOUT_COUNT} points of slew and load at each aged state (seed {sampling.AGED_SEED}). "
        "Training also held the slew and load corners of each aged state. The fit never saw "
        "the check points. The limit is 5 % or 2 ps, whichever is larger, at every point.",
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
    if boxes:
        lines += ["The shift box of each device runs from the 1e-6 quantile of its time-zero Gaussian to the "
                  "1 - 1e-6 quantile of defects plus Gaussian at stressed fraction 1, the longest stress time and "
                  "the supply of the library profile (tests/cases/library_profile.toml), with the parameters of "
                  "tests/cases/ageing.toml.", "",
                  "| cell | device | low mV | high mV |", "| --- | --- | --- | --- |"]
        for cell, box in boxes.items():
            if box is None:
                continue
            for device, (low, high) in zip(box.devices, box.dvth):
                lines.append(f"| {cell} | {device} | {low * 1e3:.2f} | {high * 1e3:.2f} |")
        lines.append("")
    aged = summary.get("aged", {})
    if aged:
        lines += ["Mean shift of each device at the aged corners (signal probability 0.5 on every input):", "",
                  "| cell | device | " + " | ".join(f"{name} mV" for name in aged) + " |",
                  "| --- | --- | " + " | ".join("---" for _ in aged) + " |"]
        first = next(iter(aged.values()))
        for cell, devices in first["shifts_mV"].items():
            for device in devices:
                lines.append(f"| {cell} | {device} | " +
                             " | ".join(f"{aged[name]['shifts_mV'][cell][device]:.3f}" for name in aged) + " |")
        lines.append("")
    if aged_rows:
        lines += ["| cell | worst, all hold-out points | worst, points with a shift | worst, at the aged states |",
                  "| --- | --- | --- | --- |"]
        for cell, (every, shifted, states) in aged_rows.items():
            lines.append(f"| {cell} | " + " | ".join(
                f"{row.error_pct:.2f} % ({row.error_ps:.2f} ps) {row.arc.split(':', 1)[-1]} {row.target}"
                for row in (worst_of(every), worst_of(shifted), worst_of(states))) + " |")
        lines.append("")
    if signed:
        median = "not reported" if signed["median"] is None else f"{float(signed['median']):.2f} %"
        lines += [f"The last `signoff run signoff/aldrift.toml` on this build gave the verdict {signed['verdict']} "
                  f"(only PASS is signed off), with {signed['figure']} = {median} (limit 25 %)."]
        if "aged_verdict" in signed:
            lines[-1] += (f" `signoff run signoff/aldrift-aged.toml` gave {signed['aged_verdict']} on the aged corners, "
                          "whose tables the kit has no counterpart for.")
        lines.append("")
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
