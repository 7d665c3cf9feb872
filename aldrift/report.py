"""Hold-out results, the written library of a corner, and the short committed reports."""

import csv
import hashlib
import json
import pickle
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ageing, characterise, deck, drift, holdout, kit, liberty, sampling

REPORTS = Path("reports")


@dataclass
class CornerOutcome:
    library: Path
    written: list
    left_out: dict  # cell -> reason
    aged: dict = None  # aged corner -> its summary


def library_path(corner, build):
    return Path(build) / "lib" / corner / f"aldrift_{corner}.lib"


def cell_holdout(cell, corner, build, result=None):
    """Worst rows of a cell, or the reason that its check could not run."""
    if result is None:
        result = characterise.load_result(cell, corner, build)
    frame = holdout.read_points(Path(build) / "models" / corner / f"{cell}.points.csv")
    return result, holdout.check_cell(result, frame)


def cell_misses(result, rows, drifts):
    """Why a fitted cell is left out of every library, or None: its hold-out, its drift or its cap."""
    reasons = []
    missed = [row for row in rows if not row.passed]
    if missed:
        worst = max(missed, key=lambda row: row.error_ps / row.limit_ps)
        reasons.append(f"hold-out miss on {len(missed)} arc targets, worst {worst.arc} {worst.target} "
                       f"{worst.error_pct:.2f} % ({worst.error_ps:.2f} ps)")
    drifted = [row for row in drifts if not row.passed]
    if drifted:
        worst = max(drifted, key=lambda row: row.error_ps / row.bound_ps)
        reasons.append(f"drift miss on {len(drifted)} arc targets, worst {worst.arc} {worst.target} "
                       f"{worst.error_ps:.3f} ps against {worst.bound_ps:.3f} ps")
    for arc, share in sorted(getattr(result, "capped", {}).items()):
        reasons.append(f"{arc} reached the cap of {characterise.CAP_POINTS} points at {share:.2f} of its limit")
    return "; ".join(reasons) or None


REFINE_MISS = f"grid refinement stopped at {liberty.MAX_INDEX} points before meeting {liberty.REFINE_PCT} %"


def library_entries(fitted, shifts):
    """Entries of a library written at one shift vector per cell, and the cells left out.

    fitted: (cell, result) pairs that passed the hold-out gate; shifts: cell name -> shift vector.
    """
    entries, left_out = [], {}
    for cell, result in fitted:
        index_1, index_2, met, written = liberty.cell_tables(result, cell, shifts[cell.name])
        if not met:
            left_out[cell.name] = REFINE_MISS
            continue
        entries.append((cell, result, result.capacitance, index_1, index_2, written))
    return entries, left_out


def write_entries(path, name, corner, entries, generator):
    if entries:
        liberty.write_library(path, name, corner, entries, generator=generator)
        liberty.check_driver_waveforms(path)
    elif path.exists():
        path.unlink()


@dataclass
class CellLibrary:
    """The per-cell part of a corner's libraries, made in the build worker next to the fitted model.

    tables maps a library corner (the fresh one and each aged one) to cell_tables' output, and is
    empty for a cell left out by its hold-out or drift check.
    """
    cell: str
    corner: str
    model: str  # SHA-256 of the model file the tables came from
    held: dict  # arc -> hold-out points with their twins
    rows: list
    drifts: list
    reason: str = None
    capacitance: dict = None
    devices: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)


def model_path(cell, corner, build):
    return Path(build) / "models" / corner / f"{cell}.pkl"


def cell_library_path(cell, corner, build):
    return Path(build) / "models" / corner / f"{cell}.library.pkl"


def model_digest(cell, corner, build):
    path = model_path(cell, corner, build)
    if not path.is_file():
        raise characterise.CharacterisationError(f"no fitted model of {cell} at {corner}; run aldrift build first")
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def cell_library(cell_name, corner, build, result=None):
    """Hold-out and drift rows of one fitted cell, and its tables and aged netlists if it passes."""
    build = Path(build)
    digest = model_digest(cell_name, corner, build)
    if result is None:
        result = characterise.load_result(cell_name, corner, build)
    frame = result.points
    counts = frame[frame.kind.isin(["holdout", "twin"])].groupby("arc").size()
    product = CellLibrary(cell_name, corner, digest, {arc: int(count) for arc, count in counts.items()}, [], [])
    try:
        _, product.rows = cell_holdout(cell_name, corner, build, result)
        product.drifts = drift.surrogate_drift(result, result.points)
    except holdout.HoldoutError as error:
        product.reason = f"hold-out check could not run: {error}"
        return product
    except drift.DriftError as error:
        product.reason = f"drift check could not run: {error}"
        return product
    product.reason = cell_misses(result, product.rows, product.drifts)
    if product.reason:
        return product

    # fresh tables, then the aged ones and their netlists at the mean shifts of each stress time
    cell = kit.read_cell(cell_name, corner)
    subckt = kit.read_subcircuit(cell_name)
    product.capacitance = result.capacitance
    product.devices = [device.name for device in subckt.devices]
    product.tables[corner] = liberty.cell_tables(result, cell, (0.0,) * len(result.boxes[0].devices))
    for aged_corner, (process, time) in ageing.AGED_CORNERS.items():
        if process != corner:
            continue
        shifts = result.aged[time]
        product.shifts[aged_corner] = shifts
        product.tables[aged_corner] = liberty.cell_tables(result, cell, shifts)
        product.netlists[aged_corner] = deck.aged_netlist(subckt, dict(zip(product.devices, shifts)))
    return product


def store_cell_library(cell_name, corner, build, result=None):
    product = cell_library(cell_name, corner, build, result)
    path = cell_library_path(cell_name, corner, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    # written under another name and moved, so that a killed worker leaves no half file
    partial = path.with_suffix(".partial")
    partial.write_bytes(pickle.dumps(product))
    partial.replace(path)
    return product


def read_cell_library(cell_name, corner, build):
    """The stored per-cell part of a cell, refused when missing, garbled or made from another model."""
    path = cell_library_path(cell_name, corner, build)
    if not path.is_file():
        raise characterise.CharacterisationError(f"no library tables of {cell_name} at {corner} in {path}; "
                                                 "run aldrift build first")
    try:
        product = pickle.loads(path.read_bytes())
    except Exception as error:
        raise characterise.CharacterisationError(f"library tables {path} cannot be read: {error!r}") from error
    if not isinstance(product, CellLibrary) or (product.cell, product.corner) != (cell_name, corner):
        raise characterise.CharacterisationError(f"{path} does not hold the library tables of {cell_name} at {corner}")
    if product.model != model_digest(cell_name, corner, build):
        raise characterise.CharacterisationError(f"library tables {path} were made from another model of {cell_name}")
    libraries = {corner, *(name for name, (process, _) in ageing.AGED_CORNERS.items() if process == corner)}
    if product.reason is None and (set(product.tables) != libraries or set(product.netlists) != libraries - {corner}):
        raise characterise.CharacterisationError(f"library tables {path} hold {sorted(product.tables)}, "
                                                 f"not {sorted(libraries)}")
    return product


def stored_entries(cells, products, library_corner):
    """Entries of one library from the stored tables of the passing cells, in the order of cells."""
    entries, left_out = [], {}
    for cell in cells:
        product = products[cell.name]
        index_1, index_2, met, written = product.tables[library_corner]
        if not met:
            left_out[cell.name] = REFINE_MISS
            continue
        entries.append((cell, None, product.capacitance, index_1, index_2, written))
    return entries, left_out


def finish_corner(corner, cells, build, timings, total_seconds, jobs, command):
    build = Path(build)
    products = {name: read_cell_library(name, corner, build) for name in cells}
    left_out = {name: products[name].reason for name in cells if products[name].reason}
    fitted = [kit.read_cell(name, corner) for name in cells if name not in left_out]

    # fresh library
    entries, refine_left_out = stored_entries(fitted, products, corner)
    left_out.update(refine_left_out)
    path = library_path(corner, build)
    write_entries(path, f"aldrift_{corner}", corner, entries, f"aldrift build --corner {corner}")

    # aged libraries and netlists
    aged = {}
    for aged_corner, (process, time) in ageing.AGED_CORNERS.items():
        if process != corner:
            continue
        aged_entries, aged_left_out = stored_entries(fitted, products, aged_corner)
        aged_path = library_path(aged_corner, build)
        write_entries(aged_path, f"aldrift_{aged_corner}", corner, aged_entries, f"aldrift build --corner {corner}")
        devices = {}
        for cell in fitted:
            product = products[cell.name]
            netlist = build / "netlists" / aged_corner / f"{cell.name}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(product.netlists[aged_corner])
            devices[cell.name] = {name: value * 1e3
                                  for name, value in zip(product.devices, product.shifts[aged_corner])}
        aged[aged_corner] = {"time_s": time, "written": [entry[0].name for entry in aged_entries],
                             "left_out": {**{name: left_out[name] for name in cells if name in left_out},
                                          **aged_left_out},
                             "shifts_mV": devices}

    held = {}
    for name in cells:
        held.update(products[name].held)
    summary = {
        "corner": corner, "command": command, "jobs": jobs, "wall_s": total_seconds, "holdout_points": held,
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


def verify_corner(corner, build, pending, reports=REPORTS, baseline=None, signoff=None, studies=()):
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
    rows, aged_rows, boxes, drifts, library_drifts, histories = [], {}, {}, {}, {}, {}
    problems = [f"study: {problem}" for problem in studies]
    for cell in summary["cells"]:
        try:
            result, cell_rows = cell_holdout(cell, corner, build)
            speedups = holdout.speedups(result, kit.read_subcircuit(cell))
            aged_rows[cell] = (cell_rows, *aged_holdout(result, cell, corner, build))
            in_fresh = cell in written_cells(library)
            aged_holding = [name for name, (process, _) in ageing.AGED_CORNERS.items()
                            if process == corner and cell in written_cells(library_path(name, build))]
            if aged_holding and not in_fresh:
                problems.append(f"{cell} is in the aged libraries {aged_holding} but not in the fresh one")
            drifts[cell], library_drifts[cell] = cell_drift(result, cell, corner, build, in_fresh)
        except (holdout.HoldoutError, characterise.CharacterisationError, kit.KitError, drift.DriftError) as error:
            problems.append(f"{cell}: {error}")
            continue
        boxes[cell] = result.boxes[0]
        histories[cell] = getattr(result, "history", {})
        rows.extend(cell_rows)
        problems.extend(f"no speed-up: {speedup}" for speedup in speedups)
        problems.extend(f"library drift: {cell} {row.group} {row.aged_corner} {row.target} {row.error_ps:.3f} ps "
                        f"against {row.bound_ps:.3f} ps" for row in library_drifts.get(cell, []) if not row.passed)
        missed = cell_misses(result, cell_rows, drifts[cell])
        if missed and cell in in_library:
            problems.append(f"{cell} misses its gate but is in the written library ({missed})")
        if missed and not listed(cell, corner, keys):
            problems.append(f"{cell} misses its gate and is not on the pending list ({missed})")
        for aged_corner, (process, _) in ageing.AGED_CORNERS.items():
            if missed and process == corner and not listed(cell, aged_corner, keys):
                problems.append(f"{cell} misses its gate and is not on the pending list at {aged_corner}")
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
    write_reports(corner, summary, rows, reports, earlier, signed, aged_rows, boxes, drifts, library_drifts,
                  histories)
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


def cell_drift(result, cell, corner, build, written):
    """Drift rows of the surrogate, and of the written libraries where the cell is in them."""
    return (drift.surrogate_drift(result, result.points),
            written_drift(result, cell, corner, build) if written else [])


def written_drift(result, cell, corner, build):
    """Drift of every written aged library of a corner that holds the cell, at the kit grid points
    that training ran at its state, against training's runs. A library that holds other cells but
    not this one was written without it and is passed over. A library that is missing, or that has
    no cell group we can find, goes to the check and fails it (an empty library is never written)."""
    aged_libs = {}
    for name, (process, time) in ageing.AGED_CORNERS.items():
        if process != corner:
            continue
        held = written_cells(library_path(name, build))
        if cell in held or not held:
            aged_libs[name] = (library_path(name, build), result.aged[time])
    return drift.library_drift(result, result.points, kit.read_cell(cell, corner), library_path(corner, build),
                               aged_libs)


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


def worst_per(rows, key):
    """The row of each key whose error uses the largest share of its bound."""
    worst = {}
    for row in rows:
        name = getattr(row, key)
        if name not in worst or row.error_ps / row.bound_ps > worst[name].error_ps / worst[name].bound_ps:
            worst[name] = row
    return list(worst.values())


def worst_of(rows):
    return max(rows, key=lambda row: row.error_ps / row.limit_ps)


def write_reports(corner, summary, rows, reports, baseline=None, signed=None, aged_rows=None, boxes=None,
                  drifts=None, library_drifts=None, histories=None):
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
    near = sampling.NEAR_CENTRES * sampling.NEAR_EACH
    lines = [
        f"# Surrogate accuracy at {corner}",
        "",
        "Generated by `aldrift verify --corner " + corner + "` from the build made by "
        f"`{summary['command']}` with {summary['jobs']} ngspice workers. Do not edit.",
        "",
        "Each arc was trained in rounds. Round 0 holds the kit grid at zero shift, the ideal edge and the bare "
        "output along the box's lower edges at zero shift, the kit grid at the last aged state and every other grid "
        "line at the others, "
        f"{sampling.SEED_COUNT} Latin hypercube points over the box (seed {sampling.SEED_SEED} plus the arc number), "
        f"{sampling.FACE_COUNT} on the face of zero load (seed {sampling.FACE_SEED} plus the arc number) "
        f"and {sampling.SLOW_COUNT} more at slow ramps and light loads (seed {sampling.SLOW_SEED} plus the arc "
        f"number). Every round fits the arc and scores {sampling.VALID_COUNT} validation points of its own seed "
        f"({sampling.VALID_SEED} plus 1000 times the arc number plus the round, {sampling.VALID_SLOW_COUNT} of them "
        f"at slow ramps and light loads) and {sampling.VALID_PAIRS} pairs of an aged point and its fresh twin at each "
        "aged state, whose drift is scored against the drift bound below. The arc stops once the worst "
        f"validation score uses at most {characterise.STOP_SHARE:g} of its limit, or when the next round would pass "
        f"{characterise.CAP_POINTS} training and validation points. Otherwise {near} points are drawn near its "
        f"{sampling.NEAR_CENTRES} worst validation points, {sampling.NEAR_EACH} pairs near its worst pair where that "
        "is over the same share, and the validation set joins training. The box runs from "
        f"an ideal edge and zero load, on log(slew + {sampling.SLEW_OFFSET * 1e3:g} ps) and "
        f"log(load + {sampling.LOAD_OFFSET * 1e3:g} fF).",
        "",
        f"The hold-out, which no round and no fit sees, is {sampling.HOLDOUT_COUNT} hypercube points (seed "
        f"{sampling.HOLDOUT_SEED} plus the arc number), fresh points between the grid lines with the last interval "
        f"of both axes, and {sampling.AGED_HOLDOUT_COUNT} points of slew and load at each aged state (seed "
        f"{sampling.AGED_SEED}), each with a fresh twin at the same slew and load, run in a session of its own "
        "after the last round. These seeds were picked after the counts and sets of the rounds had been chosen "
        "(doc/method.rst names the earlier ones), and nothing was changed after this hold-out was read. The limit "
        "is 5 % or 2 ps, whichever is larger, at every point, against the magnitude of the measured value.",
        "",
        "| cell | points | points per arc | sessions | ngspice s | longest session s | s per point | wall s | tables s | "
        "worker |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    workers = {}
    for cell, timing in summary["cells"].items():
        per_point = timing["ngspice_s"] / max(timing["points"], 1)
        arcs = len({row.arc for row in rows if row.arc.startswith(f"{cell}:")})
        per_arc_count = f"{timing['points'] / arcs:.0f}" if arcs else "unknown"
        worker = workers.setdefault(timing.get("worker"), len(workers) + 1)
        lines.append(f"| {cell} | {timing['points']} | {per_arc_count} | {timing.get('sessions', 'unknown')} | "
                     f"{timing['ngspice_s']:.1f}{' (cached)' if timing['cached'] else ''} | "
                     f"{timing.get('longest_s', float('nan')):.1f} | {per_point:.3f} | {timing['wall_s']:.1f} | "
                     f"{timing.get('library_s', float('nan')):.1f} | {worker} |")
    lines += ["", f"The cells took {summary['wall_s']:.0f} s of wall time on {summary['jobs']} workers, each running "
              "its cells one after another with their rounds in sequence. After a cell's training its worker "
              "computes the hold-out, the drift and the Liberty tables of every library (tables s), which is in "
              "that time, and writing the files afterwards is not. Every point runs one transient per output edge "
              "from its own operating point."]
    if any(timing["cached"] for timing in summary["cells"].values()):
        lines.append("A cell marked cached reused the results of an earlier ngspice run of the same decks, so its "
                     "ngspice seconds are that run's and its wall time is this build's.")
    lines.append("")
    if baseline:
        lines += [f"The earlier build in the table below is {baseline['source']}, made by `{baseline['command']}`"
                  f" on the same machine. {baseline.get('note', '')}".rstrip(), "",
                  "| cell | points, earlier | points, this build | ngspice s, earlier | ngspice s, this build | "
                  "s per point, earlier | s per point, this build | wall s, earlier | wall s, this build |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for cell, timing in summary["cells"].items():
            before = baseline["cells"].get(cell)
            if before:
                earlier = (f"{before['points']} | {timing['points']} | {before['ngspice_s']:.1f} | "
                           f"{timing['ngspice_s']:.1f} | {before['ngspice_s'] / before['points']:.3f}")
                wall = before.get("wall_s")
                wall = f"{wall:.1f}" if wall is not None else "not recorded"
            else:
                earlier = f"not built | {timing['points']} | not built | {timing['ngspice_s']:.1f} | not built"
                wall = "not built"
            lines.append(f"| {cell} | {earlier} | {timing['ngspice_s'] / max(timing['points'], 1):.3f} | {wall} | "
                         f"{timing['wall_s']:.1f} |")
        if "wall_s" in baseline:
            lines.append(f"| corner | | | | | | | {baseline['wall_s']:.1f} | {summary['wall_s']:.1f} |")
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
    if histories:
        lines += ["Rounds of each arc: the training points of its last round (the validation sets of earlier rounds "
                  "among them), the validation set of that round, the hold-out points with their twins, and the worst "
                  "validation point of each round as a share of its limit.",
                  "", "| arc | rounds | training | validation | hold-out | worst validation per round | stop |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for cell, history in histories.items():
            for arc, entries in history.items():
                last = entries[-1] if entries else {}
                shares = ", ".join("failed" if entry["worst"] is None else f"{entry['worst']:.2f}" for entry in entries)
                held = summary.get("holdout_points", {}).get(arc, "")
                lines.append(f"| {arc} | {len(entries)} | {last.get('training', 0)} | {last.get('validation', 0)} | "
                             f"{held} | {shares} | {last.get('stop')} |")
        lines.append("")
    if drifts:
        lines += ["Drift of the surrogate (aged minus fresh) against the same difference from ngspice, at each hold-out "
                  "point of an aged state and its fresh twin. The bound is a quarter of the simulated drift, 0.3 ps or "
                  "0.1 % of the aged value, whichever is largest. Worst target of each arc:", "",
                  "| arc | target | simulated ps | surrogate ps | error ps | bound ps | result |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for cell, cell_drifts in drifts.items():
            for row in worst_per(cell_drifts, "arc"):
                lines.append(f"| {row.arc} | {row.target} | {row.simulated_ps:.3f} | {row.modelled_ps:.3f} | "
                             f"{row.error_ps:.3f} | {row.bound_ps:.3f} | {'pass' if row.passed else 'MISS'} |")
        lines.append("")
    if library_drifts and any(library_drifts.values()):
        lines += ["Drift of the written aged libraries against the fresh one, at every kit grid point that training ran "
                  "at each aged state, against the aged and fresh ngspice runs there, with the same bound. A target "
                  "marked value compares the aged entry with its own aged run within 0.3 ps or 0.1 % of the value. "
                  "Worst target and point of each timing group:", "",
                  "| cell | group | aged corner | target | slew ns | load pF | simulated ps | library ps | error ps | "
                  "bound ps | result |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for cell, cell_drifts in library_drifts.items():
            for row in worst_per(cell_drifts, "group"):
                lines.append(f"| {cell} | {row.group} | {row.aged_corner} | {row.target} | {row.slew:g} | {row.load:g} | "
                             f"{row.simulated_ps:.3f} | {row.modelled_ps:.3f} | {row.error_ps:.3f} | "
                             f"{row.bound_ps:.3f} | {'pass' if row.passed else 'MISS'} |")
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
