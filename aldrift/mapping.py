"""A small design mapped by Yosys and ABC onto one of our Liberty files, proven against its RTL and timed."""

import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import ageing, report

CASE = Path("tests/cases/mapping")
DESIGN = {"verilog": CASE / "alu4.v", "sdc": CASE / "alu4.sdc", "top": "alu4"}

# Both cells are checked before ABC runs, because ABC crashes on a library without either of them
# instead of naming what it lacks.
MAPPING_CELLS = {
    "sg13g2_inv_1": "ABC needs an inverter and crashes without one (status B)",
    "sg13g2_nand2_1": "ABC needs a two-input NAND, AND, OR or NOR and aborts without one (status 6)",
}

TOOL_TIMEOUT_S = 300
# OpenSTA prints every time with 4 decimals (0.1 ps), so required minus arrival may miss the slack by rounding
SLACK_TOLERANCE_NS = 0.0002

# Our ABC script runs scorr, which says this about every combinational network.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.M)
AREA = re.compile(r"^\s*area\s*:\s*([^;\n]*);", re.M)
STAGE = re.compile(r"^== (\S+)$", re.M)
COUNTEREXAMPLE = re.compile(r"^\s*\\in_(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*$", re.M)
CONSTANT_BITS = {"0", "1", "x", "z"}


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    arrival: float
    required: float
    slack: float


@dataclass
class Mapping:
    library: Path
    cells: Counter = field(default_factory=Counter)
    area: float = 0.0
    equivalence: str = ""
    path: TimedPath = None
    seconds: dict = field(default_factory=dict)
    error: str = None


def built_libraries(build):
    """Every Liberty that the builds under build/lib must have written, then any other found there."""
    build = Path(build)
    expected = []
    order = list(ageing.AGED_CORNERS)
    for summary_path in sorted((build / "lib").glob("*/summary.json")):
        try:
            summary = json.loads(summary_path.read_text())
            corner = summary["corner"]
            aged = set(summary["aged"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MappingError(f"cannot read the build summary {summary_path}: {error!r}") from None
        aged |= {name for name, (process, _) in ageing.AGED_CORNERS.items() if process == corner}
        aged = sorted(aged, key=lambda name: (order.index(name) if name in order else len(order), name))
        expected += [report.library_path(name, build) for name in [corner, *aged]]
    found = sorted(set((build / "lib").glob("*/*.lib")) - set(expected))
    if not expected and not found:
        raise MappingError(f"no build summary and no Liberty under {build / 'lib'}; run aldrift build first")
    return expected + found


def library_cells(liberty):
    """Area of every cell group in a Liberty file, read from its text."""
    name = Path(liberty).name
    try:
        text = Path(liberty).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot read {name}: {error}") from None
    starts = list(CELL_GROUP.finditer(text))
    if not starts:
        raise MappingError(f"{name} holds no cell group")
    cells = {}
    for number, match in enumerate(starts):
        cell = match.group(1)
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        area = AREA.search(text, match.end(), end)
        if area is None:
            raise MappingError(f"{name}: cell {cell} has no area")
        try:
            value = float(area.group(1).strip().strip('"'))
        except ValueError:
            raise MappingError(f"{name}: cell {cell} has area {area.group(1).strip()!r}, not a number") from None
        if cell in cells:
            raise MappingError(f"{name} holds cell {cell} twice")
        cells[cell] = value
    return cells


def _quoted(path):
    text = str(Path(path).resolve())
    if '"' in text or "\n" in text:
        raise MappingError(f"path {text!r} cannot be passed to yosys")
    return f'"{text}"'


def _run(command, folder, environment, tool, liberty):
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env={**os.environ, **environment}, capture_output=True,
                                text=True, errors="replace", timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{tool} did not finish within {TOOL_TIMEOUT_S} s on {Path(liberty).name}") from None
    return result, time.monotonic() - started


def _yosys(script_name, lines, folder, liberty):
    executable = shutil.which("yosys")
    if executable is None:
        raise MappingError("yosys is not on PATH")
    folder = Path(folder).resolve()
    script = folder / script_name
    script.write_text("\n".join([*lines, ""]))
    log = folder / script.with_suffix(".log").name
    log.unlink(missing_ok=True)
    # Yosys keeps ABC's converted copy of a Liberty under TMPDIR, found by the Liberty's path and
    # refreshed by its date, so each run gets a TMPDIR of its own and never reads another run's copy.
    result, seconds = _run([executable, "-q", "-l", log.name, script.name], folder, {"TMPDIR": str(folder)},
                           "yosys", liberty)
    text = log.read_text(errors="replace") if log.is_file() else ""
    return result, text or result.stdout + result.stderr, seconds


def yosys_error(text):
    """The first ERROR of a Yosys log with its continuation lines, and the stage it came in."""
    start = text.find("ERROR:")
    if start < 0:
        return None, None
    message = text[start + len("ERROR:"):]
    # Yosys repeats the message at exit, with no line break between the two
    message = message.split("ERROR:")[0]
    lines = []
    for line in message.splitlines():
        if lines and not line.startswith(" "):
            break
        lines.append(line.strip())
    stages = STAGE.findall(text, 0, start)
    return " ".join(line for line in lines if line), stages[-1] if stages else None


def yosys_warnings(text):
    return [line.strip() for line in text.splitlines()
            if re.search(r"warning", line, re.I) and line.strip() != ABC_NOTE]


def map_design(liberty, design, folder):
    """Yosys synth and abc with one Liberty; the mapped Verilog and JSON are left in folder."""
    name = Path(liberty).name
    folder = Path(folder).resolve()
    lines = ["log == library", f"read_liberty -lib {_quoted(liberty)}", "log == cells"]
    lines += [f"select -assert-any ={cell}" for cell in MAPPING_CELLS]
    lines += ["log == design", f"read_verilog {_quoted(design['verilog'])}", f"synth -top {design['top']}",
              "log == abc", f"abc -liberty {_quoted(liberty)}", "opt_clean",
              "log == netlist", "write_verilog -noattr mapped.v", "write_json mapped.json"]
    result, text, seconds = _yosys("map.ys", lines, folder, liberty)

    message, stage = yosys_error(text)
    if result.returncode != 0 or message:
        message = message or f"exit status {result.returncode}"
        if stage == "library":
            raise MappingError(f"Yosys could not read {name}: {message}")
        if stage == "cells":
            missing = [cell for cell in MAPPING_CELLS if message.endswith(f"={cell}")]
            if missing:
                raise MappingError(f"{name} holds no {missing[0]}, a mapping cell: {MAPPING_CELLS[missing[0]]}")
        if stage == "abc":
            raise MappingError(f"ABC failed to map {design['top']} onto {name}: {message}")
        raise MappingError(f"Yosys failed on {design['verilog']} with {name}: {message}")
    warnings = yosys_warnings(text)
    if warnings:
        raise MappingError(f"Yosys warned while mapping onto {name}: " + " / ".join(warnings))
    try:
        netlist = json.loads((folder / "mapped.json").read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"cannot read the mapped netlist of {name}: {error}") from None
    return netlist, seconds


def check_cells(netlist, top, cells, library):
    """Instances of the mapped top module by cell, refused unless every one is a cell of the library."""
    name = Path(library).name
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise MappingError(f"the mapped netlist with {name} has no module {top}")
    used = Counter()
    for instance, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind.startswith("$"):
            raise MappingError(f"instance {instance} of the mapped netlist is the Yosys internal cell {kind}, "
                               f"which {name} does not hold")
        if kind not in cells:
            raise MappingError(f"instance {instance} of the mapped netlist is a {kind}, which {name} does not hold")
        # our libraries hold no tie cell, so a constant cannot be built
        for pin, bits in cell.get("connections", {}).items():
            if CONSTANT_BITS & set(map(str, bits)):
                raise MappingError(f"pin {instance}/{pin} of the mapped netlist is tied to a constant, "
                                   f"and {name} holds no tie cell")
        used[kind] += 1
    for port, spec in module.get("ports", {}).items():
        if spec.get("direction") == "output" and CONSTANT_BITS & set(map(str, spec.get("bits", []))):
            raise MappingError(f"output {port} of the mapped netlist is a constant, and {name} holds no tie cell")
    if not used:
        raise MappingError(f"the mapped netlist of {top} with {name} holds no cell")
    return used


def prove(liberty, design, mapped, folder):
    """Yosys SAT on a miter of the RTL and the mapped netlist, the cells' logic read from the same Liberty."""
    name = Path(liberty).name
    top = design["top"]
    lines = ["log == library", f"read_liberty {_quoted(liberty)}",
             "log == design", f"read_verilog {_quoted(design['verilog'])}", "proc", f"rename {top} gold",
             "log == netlist", f"read_verilog {_quoted(mapped)}", f"rename {top} gate", "hierarchy -check",
             "log == miter", "miter -equiv -flatten -make_assert gold gate miter", "hierarchy -top miter",
             "log == proof", "sat -verify -prove-asserts -show-ports miter"]
    result, text, seconds = _yosys("prove.ys", lines, folder, liberty)

    message, stage = yosys_error(text)
    if "SAT proof finished - model found: FAIL!" in text:
        inputs = " ".join(f"{port}={bits}" for port, bits in COUNTEREXAMPLE.findall(text))
        raise MappingError(f"the mapped netlist of {top} with {name} is not equivalent to the RTL"
                           + (f", for example at {inputs}" if inputs else ""))
    if result.returncode != 0 or message:
        message = message or f"exit status {result.returncode}"
        if stage == "library":
            raise MappingError(f"Yosys could not read the cell functions of {name}: {message}")
        raise MappingError(f"the equivalence proof of {top} with {name} did not run ({stage} stage): {message}")
    if "Import proof for assert" not in text or "SAT proof finished - no model found: SUCCESS!" not in text:
        raise MappingError(f"the equivalence proof of {top} with {name} ended undecided")
    warnings = yosys_warnings(text)
    if warnings:
        raise MappingError(f"Yosys warned in the equivalence proof with {name}: " + " / ".join(warnings))
    return seconds


READ_SCRIPT = """\
read_liberty $::env(ALDRIFT_LIBERTY)
puts "== read"
"""

STA_SCRIPT = """\
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)
check_setup -verbose
puts "== path"
report_checks -path_delay max -digits 4
"""


def sta_problems(output):
    return [line.strip() for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


def _sta(script_name, script_text, environment, folder, liberty):
    executable = shutil.which("sta")
    if executable is None:
        raise MappingError("sta (OpenSTA) is not on PATH")
    folder = Path(folder).resolve()
    script = folder / script_name
    script.write_text(script_text)
    result, seconds = _run([executable, "-no_init", "-no_splash", "-exit", script.name], folder,
                           {"ALDRIFT_LIBERTY": str(Path(liberty).resolve()), **environment}, "OpenSTA", liberty)
    output = result.stdout + result.stderr
    script.with_suffix(".log").write_text(output)
    return result, output, seconds


def read_library(liberty, folder):
    """OpenSTA reads the Liberty alone first, because its parser is the stricter one of the two tools."""
    name = Path(liberty).name
    result, output, seconds = _sta("read.tcl", READ_SCRIPT, {}, folder, liberty)
    problems = sta_problems(output)
    if problems or result.returncode != 0 or "== read" not in output:
        raise MappingError(f"OpenSTA could not read {name}: "
                           + (" / ".join(problems) or f"exit status {result.returncode}"))
    return seconds


def parse_path(output):
    """The one path of report_checks: start, end, arrival, required and slack, in ns."""
    if output.count("== path") != 1:
        raise MappingError("the OpenSTA output holds no path report")
    text = output.split("== path", 1)[1]
    starts = re.findall(r"^Startpoint: (\S+)", text, re.M)
    ends = re.findall(r"^Endpoint: (\S+)", text, re.M)
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", text, re.M)
    if len(starts) != 1 or len(ends) != 1 or len(slacks) != 1:
        raise MappingError(f"cannot read one path from report_checks (startpoints {len(starts)}, endpoints "
                           f"{len(ends)}, slacks {len(slacks)}): {' / '.join(text.strip().splitlines()[:3])}")
    # the summary at the foot of the path repeats both times, the arrival negated
    arrivals = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, re.M)
    requireds = re.findall(r"^\s*(-?\d+\.\d+)\s+data required time\s*$", text, re.M)
    if len(arrivals) != 2 or len(requireds) != 2:
        raise MappingError(f"cannot read the arrival and required times of report_checks "
                           f"({len(arrivals)} arrival and {len(requireds)} required lines)")
    arrival, required = float(arrivals[0]), float(requireds[0])
    slack, verdict = float(slacks[0][0]), slacks[0][1]
    if abs(float(arrivals[1]) + arrival) > 1e-9 or abs(float(requireds[1]) - required) > 1e-9:
        raise MappingError(f"report_checks gives two arrival or required times for one path: {arrivals}, {requireds}")
    if abs(required - arrival - slack) > SLACK_TOLERANCE_NS or (verdict == "MET") != (slack >= 0):
        raise MappingError(f"report_checks slack {slack:.4f} ns ({verdict}) does not follow from required "
                           f"{required:.4f} ns and arrival {arrival:.4f} ns")
    return TimedPath(starts[0], ends[0], arrival, required, slack)


def time_design(liberty, design, mapped, folder):
    """OpenSTA on the mapped netlist; any warning or error fails."""
    name = Path(liberty).name
    environment = {"ALDRIFT_VERILOG": str(Path(mapped).resolve()), "ALDRIFT_TOP": design["top"],
                   "ALDRIFT_SDC": str(Path(design["sdc"]).resolve())}
    result, output, seconds = _sta("time.tcl", STA_SCRIPT, environment, folder, liberty)
    problems = sta_problems(output)
    if problems:
        raise MappingError(f"OpenSTA reported on the mapped netlist with {name}: " + " / ".join(problems))
    if result.returncode != 0:
        raise MappingError(f"OpenSTA stopped with exit status {result.returncode} on {name}")
    try:
        return parse_path(output), seconds
    except MappingError as error:
        raise MappingError(f"OpenSTA on the mapped netlist with {name}: {error}") from None


def map_library(liberty, folder, design=DESIGN):
    """Map, prove and time the design with one Liberty; a failure raises MappingError naming its cause."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"Liberty {liberty} not found")
    for label in ("verilog", "sdc"):
        if not Path(design[label]).is_file():
            raise MappingError(f"design file {design[label]} not found")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = Mapping(liberty)

    reading = read_library(liberty, folder)
    netlist, result.seconds["yosys_map"] = map_design(liberty, design, folder)
    cells = library_cells(liberty)
    result.cells = check_cells(netlist, design["top"], cells, liberty)
    result.area = sum(cells[kind] * count for kind, count in result.cells.items())

    result.seconds["yosys_proof"] = prove(liberty, design, folder / "mapped.v", folder)
    result.equivalence = "proven"

    result.path, timing = time_design(liberty, design, folder / "mapped.v", folder)
    result.seconds["opensta"] = reading + timing
    return result


def map_all(libraries, folder, design=DESIGN):
    """Every library in turn, each failure kept with its cause so that the others still run."""
    results = []
    names = Counter()
    for liberty in libraries:
        liberty = Path(liberty)
        names[liberty.stem] += 1
        run = liberty.stem if names[liberty.stem] == 1 else f"{liberty.stem}_{names[liberty.stem]}"
        try:
            results.append(map_library(liberty, Path(folder) / run, design))
        except MappingError as error:
            results.append(Mapping(liberty, error=str(error)))
    return results


def _cell_list(cells):
    return ", ".join(f"{kind.removeprefix('sg13g2_')} {count}" for kind, count in sorted(cells.items()))


def report_text(results, command, design=DESIGN):
    lines = [f"<!-- generated by `{command}`; do not edit -->", "", "# Mapping", "",
             f"Yosys maps {design['verilog']} (top {design['top']}) onto each Liberty with `synth` and "
             "`abc -liberty`. Every instance must be a cell of that Liberty, the mapped netlist is proven "
             "equivalent to the RTL by a SAT miter on the cells' functions from the same Liberty, and OpenSTA "
             f"times it against {design['sdc']} with no warning. The times are those of the worst path of "
             "report_checks, in ns.", "",
             "| library | cells used | area (µm²) | equivalence | worst path | arrival | slack | Yosys map (s) "
             "| Yosys proof (s) | OpenSTA (s) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        if result.error:
            continue
        path = result.path
        lines.append(f"| {result.library} | {_cell_list(result.cells)} | {result.area:.3f} | {result.equivalence} "
                     f"| {path.startpoint} to {path.endpoint} | {path.arrival:.4f} | {path.slack:.4f} "
                     f"| {result.seconds['yosys_map']:.2f} | {result.seconds['yosys_proof']:.2f} "
                     f"| {result.seconds['opensta']:.2f} |")
    failed = [result for result in results if result.error]
    if failed:
        lines += ["", "These libraries failed:", "", "| library | cause |", "| --- | --- |"]
        lines += [f"| {result.library} | {result.error.replace('|', '/')} |" for result in failed]
    return "\n".join(lines) + "\n"
