"""Hold-out results, the written library of a corner, and the short committed reports."""

import csv
import hashlib
import json
import math
import pickle
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ageing, characterise, deck, drift, holdout, kit, liberty, sampling
from .surrogate import TARGETS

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


def verify_corner(corner, build, pending, reports=REPORTS, baseline=None, signoff=None, studies=(), study_misses=(),
                  checks=None):
    """The hold-out and drift gates of a built corner, with its reports; 0 on a pass.

    studies holds the problems of the studies and study_misses their rows for misses.csv (one row
    per problem is written where no rows are given). checks maps a source to records of what,
    measured, limit and passed, whose failures go to misses.csv as well.
    """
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
    rows, aged_rows, boxes, drifts, library_drifts, histories, shares = [], {}, {}, {}, {}, {}, {}
    problems = [f"study: {problem}" for problem in studies]
    misses = list(study_misses) or [Miss("studies", note=problem) for problem in studies]
    misses += check_misses(checks)
    for cell in summary["cells"]:
        try:
            result, cell_rows = cell_holdout(cell, corner, build)
            speedups = holdout.speedups(result, kit.read_subcircuit(cell))
            aged_rows[cell] = (cell_rows, *aged_holdout(result, cell, corner, build))
            shares[cell] = holdout_shares(result, cell, corner, build)
            in_fresh = cell in written_cells(library)
            aged_holding = [name for name, (process, _) in ageing.AGED_CORNERS.items()
                            if process == corner and cell in written_cells(library_path(name, build))]
            if aged_holding and not in_fresh:
                problems.append(f"{cell} is in the aged libraries {aged_holding} but not in the fresh one")
                misses.append(Miss("library", cell, note=problems[-1]))
            drifts[cell], library_drifts[cell] = cell_drift(result, cell, corner, build, in_fresh)
        except (holdout.HoldoutError, characterise.CharacterisationError, kit.KitError, drift.DriftError) as error:
            problems.append(f"{cell}: {error}")
            misses.append(Miss("not run", cell, note=str(error)))
            continue
        boxes[cell] = result.boxes[0]
        histories[cell] = getattr(result, "history", {})
        rows.extend(cell_rows)
        problems.extend(f"no speed-up: {speedup}" for speedup in speedups)
        misses.extend(Miss("speed-up", cell, note=speedup) for speedup in speedups)
        misses.extend(Miss("training cap", arc, "validation", measured=share, limit=1.0, unit="share of limit",
                           note=f"worst validation point when the arc reached the cap of {characterise.CAP_POINTS} "
                                "points")
                      for arc, share in sorted(getattr(result, "capped", {}).items()))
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
        runs = signoff_runs(signoff, corner, summary_path.stat().st_mtime) if signoff else []
    except ReportError as error:
        problems.append(str(error))
        misses.append(Miss("not run", note=str(error)))
        earlier = signed = None
        runs = []
    if not rows:
        misses.append(Miss("not run", note="no hold-out rows"))
    write_reports(corner, summary, rows, reports, earlier, signed, aged_rows, boxes, drifts, library_drifts,
                  histories, shares, runs, misses, build / "reports")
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


def holdout_shares(result, cell, corner, build):
    """Every hold-out point's error as a share of its limit, for the histograms."""
    return holdout.shares(result, holdout.read_points(Path(build) / "models" / corner / f"{cell}.points.csv"))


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


# misses

@dataclass
class Miss:
    """One check over its limit, a row of reports/misses.csv."""
    source: str
    arc: str = ""
    target: str = ""
    point: str = ""
    measured: float = None
    predicted: float = None
    error: float = None
    limit: float = None
    unit: str = ""
    note: str = ""


MISS_COLUMNS = ("source", "corner", "arc", "target", "point", "measured", "predicted", "error", "limit", "unit",
                "note")


def holdout_misses(rows, shares=None):
    found = []
    for row in rows:
        if row.passed:
            continue
        note = f"{row.error_pct:.2f} % of the measured value"
        frame = (shares or {}).get(row.arc.split(":", 1)[0])
        if frame is not None:
            own = frame[(frame.arc == row.arc) & (frame.target == row.target)]
            note += f", {int((own.share > 1).sum())} of {len(own)} hold-out points over the limit"
        found.append(Miss("hold-out", row.arc, row.target, str(row.point), row.measured_ps, row.predicted_ps,
                          row.error_ps, row.limit_ps, "ps", note))
    return found


def drift_misses(drifts):
    return [Miss("drift", row.arc, row.target, f"pair {row.pair}", row.simulated_ps, row.modelled_ps, row.error_ps,
                 row.bound_ps, "ps", f"aged value {row.aged_ps:.3f} ps")
            for rows in drifts.values() for row in rows if not row.passed]


def library_drift_misses(library_drifts):
    return [Miss("library drift", f"{cell} {row.group}", row.target,
                 f"{row.aged_corner} slew {row.slew:g} ns load {row.load:g} pF", row.simulated_ps, row.modelled_ps,
                 row.error_ps, row.bound_ps, "ps", f"aged value {row.aged_ps:.3f} ps")
            for cell, rows in library_drifts.items() for row in rows if not row.passed]


def signoff_misses(runs):
    """signoff's arcs items that it did not pass, with its own status and text."""
    found = []
    for run in runs:
        for item in run.arcs or []:
            if item.status == "pass":
                continue
            found.append(Miss("signoff arcs", item.name, point=run.configuration, measured=item.ngspice_ps,
                              predicted=item.table_ps,
                              error=None if item.table_ps is None else abs(item.table_ps - item.ngspice_ps),
                              unit="ps" if item.table_ps is not None else "",
                              note=f"signoff status {item.status}: {item.text}"))
    return found


def check_misses(checks):
    """Failed records of other checks by source. A record has what, measured, limit and passed,
    as attributes or as a tuple, and may lead with a cell."""
    found = []
    for source, records in (checks or {}).items():
        for record in records:
            if hasattr(record, "what"):
                cell, what, measured, limit, passed = (getattr(record, "cell", ""), record.what, record.measured,
                                                       record.limit, record.passed)
            elif len(record) == 5:
                cell, what, measured, limit, passed = record
            else:
                cell, (what, measured, limit, passed) = "", record
            if not passed:
                found.append(Miss(source, str(cell), str(what), measured=measured, limit=limit))
    return found


def _number(value):
    return "" if value is None else f"{float(value):.6g}"


def write_misses(path, corner, misses, signoff_state):
    """reports/misses.csv, with a row of source none where nothing missed, so that it never reads empty."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by `aldrift verify --corner {corner}` from the build; one row per miss; "
                     "do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(MISS_COLUMNS)
        for miss in misses:
            writer.writerow([miss.source, corner, miss.arc, miss.target, miss.point, _number(miss.measured),
                             _number(miss.predicted), _number(miss.error), _number(miss.limit), miss.unit,
                             miss.note])
        if not misses:
            writer.writerow(["none", corner, "", "", "", "", "", "", "", "",
                             "No hold-out, drift, library drift, study or other check of aldrift verify missed its "
                             f"limit on this build. {signoff_state}"])


# histograms

@dataclass(frozen=True)
class Bins:
    """Fixed bins from each edge up to the next, the last holding its upper edge as well, and an
    open bin over the top. below adds an open bin under the first edge."""
    edges: tuple
    below: bool = False

    @property
    def labels(self):
        labels = [f"under {self.edges[0]:g}"] if self.below else []
        labels += [f"{low:g} to {high:g}" for low, high in zip(self.edges, self.edges[1:])]
        return labels + [f"over {self.edges[-1]:g}"]

    def counts(self, values):
        values = np.asarray(values, dtype=float).ravel()
        if not np.all(np.isfinite(values)):
            raise ReportError(f"{int(np.sum(~np.isfinite(values)))} values to count are not finite")
        edges = np.asarray(self.edges, dtype=float)
        under = int(np.sum(values < edges[0]))
        if under and not self.below:
            raise ReportError(f"{under} values lie under {edges[0]:g}, which no bin holds")
        inner, _ = np.histogram(values[(values >= edges[0]) & (values <= edges[-1])], bins=edges)
        return ([under] if self.below else []) + [int(count) for count in inner] + [int(np.sum(values > edges[-1]))]


# tenths of the limit, where 1 still passes; the signoff difference in %, finer near zero
SHARE_BINS = Bins(tuple(step / 10 for step in range(11)))
DIFFERENCE_BINS = Bins((-5.0, -2.0, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 2.0, 5.0), below=True)


@dataclass
class Histogram:
    name: str          # PNG file stem
    quantity: str
    bins: Bins
    columns: dict      # title -> counts

    @property
    def png(self):
        return f"{self.name}.png"


def holdout_histogram(corner, shares):
    """Hold-out errors as a share of their limit, by target, fresh points and points with a shift apart."""
    frames = [frame for frame in shares.values() if len(frame)]
    columns = {}
    for target in TARGETS:
        for label, aged in (("fresh", False), ("aged", True)):
            values = [frame.share[(frame.target == target) & (frame.aged == aged)].to_numpy() for frame in frames]
            columns[f"{target} {label}"] = SHARE_BINS.counts(np.concatenate(values) if values else [])
    return Histogram(f"holdout_{corner}", "share of limit", SHARE_BINS, columns)


def drift_histogram(corner, drifts, library_drifts):
    surrogate = [row.error_ps / row.bound_ps for rows in drifts.values() for row in rows]
    library = [row.error_ps / row.bound_ps for rows in library_drifts.values() for row in rows]
    return Histogram(f"drift_{corner}", "share of bound", SHARE_BINS,
                     {"surrogate": SHARE_BINS.counts(surrogate), "written libraries": SHARE_BINS.counts(library)})


def signoff_histogram(corner, runs):
    columns = {run.configuration: DIFFERENCE_BINS.counts([item.difference_pct for item in run.arcs
                                                          if item.table_ps is not None])
               for run in runs if run.arcs is not None}
    return Histogram(f"signoff_{corner}", "table − ngspice, % of ngspice", DIFFERENCE_BINS, columns)


def histogram_table(histogram):
    lines = [f"| {histogram.quantity} | " + " | ".join(histogram.columns) + " |",
             "| --- | " + " | ".join("---" for _ in histogram.columns) + " |"]
    for index, label in enumerate(histogram.bins.labels):
        lines.append(f"| {label} | " + " | ".join(str(counts[index]) for counts in histogram.columns.values()) + " |")
    lines.append("| all | " + " | ".join(str(sum(counts)) for counts in histogram.columns.values()) + " |")
    return lines


def plot_histogram(histogram, folder):
    """Bars of each column's counts over the same bins as its table, one panel per column."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(folder) / histogram.png
    if not histogram.columns:
        path.unlink(missing_ok=True)
        return None
    panels = len(histogram.columns)
    rows = (panels + 1) // 2
    figure, axes = pyplot.subplots(rows, min(panels, 2), figsize=(9.6, 2.6 * rows + 0.6), squeeze=False)
    labels = histogram.bins.labels
    for axis, (title, counts) in zip(axes.flat, histogram.columns.items()):
        axis.bar(range(len(labels)), counts)
        axis.set_title(title, fontsize=10)
        axis.set_xticks(range(len(labels)), labels, rotation=60, fontsize=7)
        axis.set_ylabel("count")
    for axis in list(axes.flat)[panels:]:
        axis.set_visible(False)
    figure.supxlabel(histogram.quantity)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# signoff's arcs items

@dataclass
class SignoffArc:
    name: str
    status: str
    text: str
    table_ps: float = None
    ngspice_ps: float = None    # the slowest side state
    two_values: bool = False    # ngspice gave side states apart

    @property
    def difference_pct(self):
        return signoff_difference(self.table_ps, self.ngspice_ps)


def signoff_difference(table_ps, ngspice_ps):
    """(table − ngspice) / ngspice in %."""
    return (table_ps - ngspice_ps) / ngspice_ps * 100


@dataclass
class SignoffRun:
    configuration: str
    path: Path
    arcs: list = None      # None where signoff has not run on this build
    older: bool = False    # a report is there, from an earlier build


def _signoff_item(item, corners):
    name = str(item["name"])
    if name.split("/")[1] not in corners:
        return None
    arc = SignoffArc(name, str(item["status"]), str(item.get("text", "")))
    if "table_ps" not in item and "ngspice_ps" not in item:
        return arc
    # ngspice_ps holds the fastest and slowest side states that the arc's when allows, and signoff
    # holds a delay to the slowest
    ngspice = item["ngspice_ps"]
    values = [float(value) for value in (ngspice if isinstance(ngspice, list) else [ngspice])]
    arc.table_ps = float(item["table_ps"])
    if not 1 <= len(values) <= 2 or not all(math.isfinite(value) and value > 0 for value in values) \
            or not math.isfinite(arc.table_ps):
        raise ValueError(f"item {name} gives table_ps {item['table_ps']!r} and ngspice_ps {ngspice!r}")
    arc.ngspice_ps = max(values)
    arc.two_values = len(values) == 2 and values[0] != values[1]
    return arc


def read_signoff_arcs(path, corner):
    """Items of signoff's arcs check at a corner and its aged corners, or None where signoff has not run."""
    path = Path(path)
    if not path.is_file():
        return None
    corners = {corner, *(name for name, (process, _) in ageing.AGED_CORNERS.items() if process == corner)}
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
        arcs = [_signoff_item(item, corners) for item in items]
    except (ValueError, KeyError, TypeError, AttributeError, IndexError) as error:
        raise ReportError(f"signoff report {path} cannot be read: {error!r}") from error
    return [arc for arc in arcs if arc is not None]


SIGNOFF_CONFIGURATIONS = ("aldrift", "aldrift-aged")


def signoff_runs(signoff, corner, built):
    """signoff's arcs of each configuration beside signoff's report, dropping a report older than the build."""
    runs = []
    for configuration in SIGNOFF_CONFIGURATIONS:
        path = Path(signoff).parent.parent / configuration / "report.json"
        run = SignoffRun(configuration, path, read_signoff_arcs(path, corner))
        if run.arcs is not None and path.stat().st_mtime < built:
            run.arcs, run.older = None, True
        runs.append(run)
    return runs


def signoff_state(runs):
    """A sentence on which signoff reports were read."""
    if not runs:
        return "signoff's reports were not read."
    parts = []
    for run in runs:
        if run.arcs is not None:
            parts.append(f"signoff failed no arcs item of signoff/{run.configuration}.toml on this build")
        elif run.older:
            parts.append(f"the signoff report of signoff/{run.configuration}.toml is older than this build and "
                         "was not read")
        else:
            parts.append(f"signoff had not run signoff/{run.configuration}.toml on this build")
    text = "; ".join(parts)
    return text[0].upper() + text[1:] + "."


# accuracy.md, section by section

def intro_lines(corner, summary):
    near = sampling.NEAR_CENTRES * sampling.NEAR_EACH
    return [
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
    ]


def timing_lines(summary, rows):
    lines = ["| cell | points | points per arc | sessions | ngspice s | longest session s | s per point | wall s | "
             "tables s | worker |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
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
    return lines + [""]


def baseline_lines(summary, baseline):
    if not baseline:
        return []
    lines = [f"The earlier build in the table below is {baseline['source']}, made by `{baseline['command']}`"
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
    return lines + [""]


def box_lines(boxes):
    if not boxes:
        return []
    lines = ["The shift box of each device runs from the 1e-6 quantile of its time-zero Gaussian to the "
             "1 - 1e-6 quantile of defects plus Gaussian at stressed fraction 1, the longest stress time and "
             "the supply of the library profile (tests/cases/library_profile.toml), with the parameters of "
             "tests/cases/ageing.toml.", "",
             "| cell | device | low mV | high mV |", "| --- | --- | --- | --- |"]
    for cell, box in boxes.items():
        if box is None:
            continue
        for device, (low, high) in zip(box.devices, box.dvth):
            lines.append(f"| {cell} | {device} | {low * 1e3:.2f} | {high * 1e3:.2f} |")
    return lines + [""]


def shift_lines(aged):
    if not aged:
        return []
    lines = ["Mean shift of each device at the aged corners (signal probability 0.5 on every input):", "",
             "| cell | device | " + " | ".join(f"{name} mV" for name in aged) + " |",
             "| --- | --- | " + " | ".join("---" for _ in aged) + " |"]
    first = next(iter(aged.values()))
    for cell, devices in first["shifts_mV"].items():
        for device in devices:
            lines.append(f"| {cell} | {device} | " +
                         " | ".join(f"{aged[name]['shifts_mV'][cell][device]:.3f}" for name in aged) + " |")
    return lines + [""]


def aged_worst_lines(aged_rows):
    if not aged_rows:
        return []
    lines = ["| cell | worst, all hold-out points | worst, points with a shift | worst, at the aged states |",
             "| --- | --- | --- | --- |"]
    for cell, (every, shifted, states) in aged_rows.items():
        lines.append(f"| {cell} | " + " | ".join(
            f"{row.error_pct:.2f} % ({row.error_ps:.2f} ps) {row.arc.split(':', 1)[-1]} {row.target}"
            for row in (worst_of(every), worst_of(shifted), worst_of(states))) + " |")
    return lines + [""]


def round_lines(summary, histories):
    if not histories:
        return []
    lines = ["Rounds of each arc: the training points of its last round (the validation sets of earlier rounds "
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
    return lines + [""]


def drift_lines(drifts):
    if not drifts:
        return []
    lines = ["Drift of the surrogate (aged minus fresh) against the same difference from ngspice, at each hold-out "
             "point of an aged state and its fresh twin. The bound is a quarter of the simulated drift, 0.3 ps or "
             "0.1 % of the aged value, whichever is largest. Worst target of each arc:", "",
             "| arc | target | simulated ps | surrogate ps | error ps | bound ps | result |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for cell, cell_drifts in drifts.items():
        for row in worst_per(cell_drifts, "arc"):
            lines.append(f"| {row.arc} | {row.target} | {row.simulated_ps:.3f} | {row.modelled_ps:.3f} | "
                         f"{row.error_ps:.3f} | {row.bound_ps:.3f} | {'pass' if row.passed else 'MISS'} |")
    return lines + [""]


def library_drift_lines(library_drifts):
    if not (library_drifts and any(library_drifts.values())):
        return []
    lines = ["Drift of the written aged libraries against the fresh one, at every kit grid point that training ran "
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
    return lines + [""]


def signoff_lines(signed):
    if not signed:
        return ["signoff had not run on this build when this report was written.", ""]
    median = "not reported" if signed["median"] is None else f"{float(signed['median']):.2f} %"
    line = (f"The last `signoff run signoff/aldrift.toml` on this build gave the verdict {signed['verdict']} "
            f"(only PASS is signed off), with {signed['figure']} = {median} (limit 25 %).")
    if "aged_verdict" in signed:
        line += (f" `signoff run signoff/aldrift-aged.toml` gave {signed['aged_verdict']} on the aged corners, "
                 "whose tables the kit has no counterpart for.")
    return [line, ""]


def holdout_lines(rows, summary):
    lines = ["| arc | worst target | worst error % | worst error ps | limit ps | share of limit |",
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
    return lines + ["", "Cells left out of the written library: " +
                    (", ".join(f"{cell} ({reason})" for cell, reason in left_out.items()) if left_out else "none.")]


def histogram_lines(holdout_counts, drift_counts, signoff_counts, runs, folder):
    """The counts behind each PNG, so that the histograms read without the pictures."""
    folder = Path(folder)
    lines = ["", "## Error histograms", "",
             "Every hold-out point's error as a share of its limit, by table, with the fresh points (no shift) "
             "and the points with a shift apart. A bin runs from its lower edge up to its upper one, and the bin "
             "up to 1 holds 1, which still passes. Drawn in "
             f"{folder / holdout_counts.png}.", ""]
    lines += histogram_table(holdout_counts)
    lines += ["", "The drift error as a share of its bound, for the rows of the drift tables above: the worst pair "
              "of each arc and target of the surrogate, and the worst grid point of each timing group, aged corner "
              "and target of the written libraries (value targets among them). Drawn in "
              f"{folder / drift_counts.png}.", ""]
    lines += histogram_table(drift_counts)
    lines += ["", "The difference between the table and ngspice in signoff's arcs check, (table − ngspice) / "
              "ngspice in %, over every item that gives both. Where signoff gives two ngspice values, they are the "
              "fastest and the slowest side state that the arc's when allows, and we take the slowest, which "
              "signoff holds a delay to. These are signoff's own figures, and each item passes or fails as signoff "
              "says, so no limit of ours is applied here."]
    for run in runs:
        lines.append("")
        if run.arcs is None and run.older:
            lines.append(f"{run.path} is older than this build, so its arcs are not used.")
        elif run.arcs is None:
            lines.append(f"signoff had not run signoff/{run.configuration}.toml on this build, so its arcs are "
                         "not shown.")
        else:
            counted = [item for item in run.arcs if item.table_ps is not None]
            others = sorted({item.name.split("/")[2] for item in run.arcs if item.table_ps is None
                             and len(item.name.split("/")) > 2})
            lines.append(f"signoff/{run.configuration}.toml: {len(counted)} items with a table and an ngspice "
                         f"value, {sum(item.two_values for item in counted)} of them with two different ngspice "
                         f"values, and {len(run.arcs) - len(counted)} items without a table value"
                         f"{' (' + ', '.join(others) + ')' if others else ''}, which are not counted.")
    if signoff_counts.columns:
        lines += ["", f"Drawn in {folder / signoff_counts.png}.", ""]
        lines += histogram_table(signoff_counts)
    return lines


def write_accuracy(path, corner, summary, rows, baseline=None, signed=None, aged_rows=None, boxes=None, drifts=None,
                   library_drifts=None, histories=None, histograms=None):
    lines = intro_lines(corner, summary) + timing_lines(summary, rows) + baseline_lines(summary, baseline)
    lines += box_lines(boxes) + shift_lines(summary.get("aged", {})) + aged_worst_lines(aged_rows)
    lines += round_lines(summary, histories) + drift_lines(drifts) + library_drift_lines(library_drifts)
    lines += signoff_lines(signed) + holdout_lines(rows, summary)
    if histograms:
        lines += histogram_lines(*histograms)
    Path(path).write_text("\n".join(lines) + "\n")


def write_reports(corner, summary, rows, reports, baseline=None, signed=None, aged_rows=None, boxes=None,
                  drifts=None, library_drifts=None, histories=None, shares=None, runs=(), misses=(), pictures=None):
    """accuracy.md and misses.csv in reports, and the histograms' PNGs in pictures.

    misses holds the rows of misses.csv from outside the hold-out and drift rows (studies, other checks).
    """
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    drifts, library_drifts, shares = drifts or {}, library_drifts or {}, shares or {}
    found = (holdout_misses(rows, shares) + drift_misses(drifts) + library_drift_misses(library_drifts)
             + signoff_misses(runs) + list(misses))
    write_misses(reports / "misses.csv", corner, found, signoff_state(runs))
    histograms = None
    if pictures is not None:
        counts = (holdout_histogram(corner, shares), drift_histogram(corner, drifts, library_drifts),
                  signoff_histogram(corner, runs))
        for histogram in counts:
            plot_histogram(histogram, pictures)
        histograms = (*counts, runs, pictures)
    write_accuracy(reports / "accuracy.md", corner, summary, rows, baseline, signed, aged_rows, boxes, drifts,
                   library_drifts, histories, histograms)
