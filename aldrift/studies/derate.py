"""Derate factors: per cell at the centre of its kit grid, and per instance at its own operating point."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import ageing, calculator, deck, holdout, kit, opensta, report

EDGES = ("rise", "fall")
PROBABILITIES = tuple(step / 10 for step in range(11))
# every half decade from 1e3 to 1e7 s; the profile's one, three and ten years carry on from there
HALF_DECADES = tuple(float(f"{10 ** (exponent / 2):.6g}") for exponent in range(6, 15))
# the no-speed-up check's allowance
ALLOWED_PS = holdout.SPEEDUP_ALLOWED_PS
FOLDER = Path(report.REPORTS) / "derate"
DIGITS = 6
STA_TIMEOUT_S = 120


class DerateError(Exception):
    pass


@dataclass(frozen=True)
class Factor:
    """Aged over fresh delay of the arc and output edge that is slowed the most."""
    value: float
    arc: str
    edge: str
    fresh: float      # ns
    aged: float       # ns


@dataclass(frozen=True)
class ArcRatio:
    """Aged over fresh delay of one enabled arc of an instance on one output edge."""
    value: float
    arc: str
    edge: str           # output edge
    input_edge: str     # the edge at the arc's input, which OpenSTA's -rise and -fall select
    fresh: float        # ns
    aged: float         # ns


@dataclass(frozen=True)
class Bounds:
    """Late and early factor, the greatest and least of a set of ratios."""
    late: ArcRatio
    early: ArcRatio


def bounds(ratios):
    """Bounds of the ratios, the first of equals."""
    late = early = None
    for ratio in ratios:
        if late is None or ratio.value > late.value:
            late = ratio
        if early is None or ratio.value < early.value:
            early = ratio
    if late is None:
        raise DerateError("no ratios to bound")
    return Bounds(late, early)


def edge_bounds(ratios, edge_of):
    return {edge: bounds([ratio for ratio in ratios if edge_of(ratio) == edge])
            for edge in EDGES if any(edge_of(ratio) == edge for ratio in ratios)}


@dataclass(frozen=True)
class InstanceFactors:
    ratios: tuple       # ArcRatio per enabled arc and output edge

    @property
    def output(self):
        """{output edge: Bounds} over the enabled arcs that end in that edge."""
        return edge_bounds(self.ratios, lambda ratio: ratio.edge)

    @property
    def opensta(self):
        """{input edge: Bounds} over the enabled arcs and output edges that start with it.

        OpenSTA's -rise and -fall of set_timing_derate -cell_delay select the arc's input edge, so a
        negative unate arc takes its rising output's factor on the -fall line. An instance whose
        enabled arcs have both senses puts both output edges on each line.
        """
        return edge_bounds(self.ratios, lambda ratio: ratio.input_edge)


@dataclass(frozen=True)
class Check:
    cell: str
    what: str
    measured: float
    limit: float
    passed: bool


@dataclass(frozen=True)
class ArcDelay:
    """Surrogate delay of one arc and output edge at the grid centre, aged on its conducting stack only."""
    arc: str
    edge: str
    fresh: float      # ns
    aged: float       # ns

    @property
    def change_ps(self):
        return (self.aged - self.fresh) * 1e3


@dataclass
class Table:
    cell: str
    corner: str
    times: tuple
    probabilities: tuple
    factors: dict     # (time, probability) -> Factor
    stacks: dict = field(default_factory=dict)     # (time, probability) -> ArcDelay list


# centre of the kit grid

def centre(values):
    """The middle entry, the lower of the two middle ones for an even count."""
    values = list(values)
    if not values:
        raise DerateError("an empty index has no centre")
    return float(values[(len(values) - 1) // 2])


def arc_centre(cell, arc):
    """(slew ns, load pF) at the centre of the kit tables that hold an arc."""
    grids = set()
    for group in cell.pins[arc.output].timing:
        if group.related_pin == arc.pin and kit.states_allowed([arc], group.when):
            grids.add((tuple(group.index_1), tuple(group.index_2)))
    if len(grids) != 1:
        raise DerateError(f"{arc.name}: {len(grids)} kit grids hold this arc, one expected")
    index_1, index_2 = grids.pop()
    return centre(index_1), centre(index_2)


def centres(timing):
    return [arc_centre(timing.cell, arc) for arc in timing.arcs]


# factor

def factor(timing, shifts, points):
    """The greatest aged over fresh delay over every arc and output edge, the first of equals.

    Each row is predicted on its own, so that the same shifts always give the same figure and
    zero shifts give exactly 1.
    """
    shifts = [float(shift) for shift in shifts]
    zero = [0.0] * len(shifts)
    targets = tuple(f"cell_{edge}" for edge in EDGES)
    best = None
    for index, (arc, (slew, load)) in enumerate(zip(timing.arcs, points)):
        model = timing.models[index]
        fresh = model.predict([[slew, load, *zero]], targets=targets)[0]
        aged = model.predict([[slew, load, *shifts]], targets=targets)[0]
        for edge, fresh_ns, aged_ns in zip(EDGES, fresh, aged):
            if not fresh_ns > 0:
                raise DerateError(f"{arc.name} {edge}: fresh delay {fresh_ns * 1e3:.4g} ps at the centre "
                                  f"({slew:g} ns, {load:g} pF) is not positive")
            ratio = float(aged_ns / fresh_ns)
            if not math.isfinite(ratio):
                raise DerateError(f"{arc.name} {edge}: aged delay {aged_ns} ns is not finite")
            if best is None or ratio > best.value:
                best = Factor(ratio, arc.name, edge, float(fresh_ns), float(aged_ns))
    if best is None:
        raise DerateError(f"{timing.cell.name}: no arcs")
    return best


def stack_masks(timing):
    """{(arc index, edge): 0/1 per device}, 1 on the conducting stack of that arc and output edge."""
    masks = {}
    for index, arc in enumerate(timing.arcs):
        for edge in EDGES:
            names = {device.name for device in kit.conducting_devices(timing.subckt, arc, edge)}
            if not names:
                raise DerateError(f"{arc.name} {edge}: no conducting stack")
            masks[(index, edge)] = [1.0 if device.name in names else 0.0 for device in timing.subckt.devices]
    return masks


def stack_delays(timing, shifts, points, masks):
    """An ArcDelay per arc and output edge, the shifts applied to its conducting stack and every other device at 0."""
    shifts = [float(shift) for shift in shifts]
    zero = [0.0] * len(shifts)
    found = []
    for index, (arc, (slew, load)) in enumerate(zip(timing.arcs, points)):
        model = timing.models[index]
        for edge in EDGES:
            target = (f"cell_{edge}",)
            masked = [shift * keep for shift, keep in zip(shifts, masks[(index, edge)])]
            fresh = float(model.predict([[slew, load, *zero]], targets=target)[0][0])
            aged = float(model.predict([[slew, load, *masked]], targets=target)[0][0])
            if not (math.isfinite(fresh) and math.isfinite(aged)):
                raise DerateError(f"{arc.name} {edge}: surrogate delay {fresh} or {aged} ns is not finite")
            found.append(ArcDelay(arc.name, edge, fresh, aged))
    return found


def table_times(profile):
    return tuple(sorted({0.0, *profile.times, *HALF_DECADES}))


def cell_table(timing, model, profile, corner, build):
    """Factors of one cell over stress time and probability, every input pin at that probability."""
    points = centres(timing)
    masks = stack_masks(timing)
    times = table_times(profile)
    table = Table(timing.cell.name, corner, times, PROBABILITIES, {}, {})
    for time in times:
        for probability in PROBABILITIES:
            pins = dict.fromkeys(timing.inputs, probability)
            stresses = ageing.cell_stress(model, timing.subckt, pins, time, profile.supply, corner, build)
            shifts = ageing.mean_shifts(stresses)
            table.factors[(time, probability)] = factor(timing, shifts, points)
            table.stacks[(time, probability)] = stack_delays(timing, shifts, points, masks)
    return table


# checks

def floor(found):
    """The least factor that the no-speed-up allowance lets pass."""
    return 1 - ALLOWED_PS * 1e-3 / found.fresh


def check_factor(cell, time, probability, found):
    """Exactly 1 at zero stress time, else no lower than the floor."""
    what = f"factor at {time:.6g} s, p {probability:.1f} ({found.arc} {found.edge})"
    if time == 0:
        return Check(cell, what, found.value, 1.0, found.value == 1.0)
    limit = floor(found)
    return Check(cell, what, found.value, limit, found.value >= limit)


def check_stack(cell, time, probability, found):
    """The delay aged on the conducting stack alone no more than the allowance below the fresh delay."""
    what = f"stack floor at {time:.6g} s, p {probability:.1f} ({found.arc} {found.edge})"
    return Check(cell, what, found.change_ps, -ALLOWED_PS, found.change_ps >= -ALLOWED_PS)


def check_table(table):
    checks = [check_factor(table.cell, time, probability, table.factors[(time, probability)])
              for time in table.times for probability in table.probabilities]
    for time in table.times:
        for probability in table.probabilities:
            stacks = table.stacks.get((time, probability))
            if not stacks:
                raise DerateError(f"{table.cell}: no stack delays at {time:.6g} s, p {probability:.1f}")
            checks += [check_stack(table.cell, time, probability, found) for found in stacks]
    return checks


def least_margin(tables):
    """(cell, time, probability, ArcDelay) of the aged stack delay nearest its floor, the first of equals.

    Zero stress time is left out, since there every delay is its fresh one.
    """
    worst = None
    for table in tables:
        for (time, probability), stacks in table.stacks.items():
            if time == 0:
                continue
            for found in stacks:
                if worst is None or found.change_ps < worst[3].change_ps:
                    worst = (table.cell, time, probability, found)
    if worst is None:
        raise DerateError("no stack delays")
    return worst


def describe(check):
    if check.what.startswith("stack floor"):
        return (f"derate {check.cell} {check.what}: {check.measured:+.4f} ps against the fresh delay, "
                f"below the floor {check.limit:+.4f} ps")
    relation = "must be exactly" if check.what.startswith("factor at 0 s") else "below the floor"
    return f"derate {check.cell} {check.what}: {check.measured:.6f} {relation} {check.limit:.6f}"


# CSV

CENTRE_NOTE = ("the value at the centre and not a bound elsewhere on the grid (sg13g2_inv_1 A rise at 10 y, p 0.5, "
               "2.5074 ns and 1 fF drifts by 1.2264 against its table's 1.0255), so a design takes the per-instance "
               "file of `aldrift derate --verilog V --sdc S --profile P`")


def table_text(table, command):
    lines = [f"# generated by `{command}` from the {table.corner} models; {table.cell} aged over fresh cell delay, "
             f"the greatest over its arcs and output edges at the centre of the kit grid; {CENTRE_NOTE}; do not edit",
             ",".join(["stress_time_s", *(f"{probability:.1f}" for probability in table.probabilities)])]
    for time in table.times:
        lines.append(",".join([f"{time:.6g}", *(f"{table.factors[(time, probability)].value:.{DIGITS}f}"
                                                for probability in table.probabilities)]))
    return "\n".join(lines) + "\n"


def table_path(cell, folder=FOLDER):
    return Path(folder) / f"{cell}.csv"


def read_table(path):
    """{(time, probability): factor} of a written table; a missing, unmarked or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"derate table {path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by") or "do not edit" not in lines[0]:
        raise DerateError(f"{path}: the first line must say how the table was generated")
    rows = list(csv.reader(lines[1:]))
    expected = ["stress_time_s", *(f"{probability:.1f}" for probability in PROBABILITIES)]
    if not rows or rows[0] != expected:
        raise DerateError(f"{path}: the header must be {','.join(expected)}")
    values = {}
    times = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(expected):
            raise DerateError(f"{path} line {number}: {len(row)} fields, {len(expected)} expected")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise DerateError(f"{path} line {number}: not a row of numbers: {','.join(row)}") from None
        time = numbers[0]
        if not math.isfinite(time) or time < 0 or (times and time <= times[-1]):
            raise DerateError(f"{path} line {number}: stress time {row[0]} must be finite, non-negative and rising")
        times.append(time)
        for probability, value in zip(PROBABILITIES, numbers[1:]):
            if not math.isfinite(value) or value <= 0:
                raise DerateError(f"{path} line {number}: factor {value} at p {probability:.1f} "
                                  "is not a positive number")
            values[(time, probability)] = value
    if not times:
        raise DerateError(f"{path}: no rows")
    return values


def write_tables(tables, command, folder=FOLDER):
    """Write each table and read it back, so that a file that does not read as written fails here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for table in tables:
        path = table_path(table.cell, folder)
        path.write_text(table_text(table, command))
        found = read_table(path)
        for (time, probability), value in table.factors.items():
            key = (float(f"{time:.6g}"), probability)
            if found.get(key) != float(f"{value.value:.{DIGITS}f}"):
                raise DerateError(f"{path}: the factor at {time:.6g} s, p {probability:.1f} reads back as "
                                  f"{found.get(key)}, not {value.value:.{DIGITS}f}")
        paths.append(path)
    return paths


# OpenSTA lines

def tcl_name(name, time):
    return f"{name}_{time:.6g}s.derate.tcl"


def instance_line(instance, value, bound, edge):
    return f"set_timing_derate -cell_delay -{edge} -{bound} {value:.{DIGITS}f} [get_cells {{{instance}}}]"


def cell_line(cell, value):
    # */ matches the cell in whichever library of ours is read
    return f"set_timing_derate -cell_delay -late {value:.{DIGITS}f} [get_lib_cells {{*/{cell}}}]"


def tcl_text(lines, command, note=""):
    return "\n".join([f"# generated by `{command}`{note}; do not edit", *lines]) + "\n"


def instance_lines(factors):
    lines = []
    for name, found in sorted(factors.items()):
        for edge, edge_found in found.opensta.items():
            lines += [instance_line(name, edge_found.late.value, "late", edge),
                      instance_line(name, edge_found.early.value, "early", edge)]
    return lines


def lineless(factors):
    """(instance, OpenSTA edge) of every edge that no enabled arc starts with, so gets no line."""
    return [(name, edge) for name, found in sorted(factors.items()) for edge in EDGES if edge not in found.opensta]


def state_factors(design, library, fresh, aged):
    """{instance: InstanceFactors} from the calculator's fresh and aged Timing, over every enabled arc.

    An instance with no enabled arc times nothing and gets no entry. An output edge missing from an
    arc's delays in both states is one that the arc does not have.
    """
    found = {}
    for name, instance in sorted(design.instances.items()):
        timing = library[instance.cell]
        ratios = []
        for index, arc in enumerate(timing.arcs):
            key = (name, index)
            if key not in fresh.enabled or key not in aged.enabled:
                raise DerateError(f"instance {name} {arc.name}: not timed by the calculator")
            if fresh.enabled[key] != aged.enabled[key]:
                raise DerateError(f"instance {name} {arc.name}: enabled in one state and not the other")
            if not fresh.enabled[key]:
                continue
            for edge in EDGES:
                if (edge in fresh.delays[key]) != (edge in aged.delays[key]):
                    raise DerateError(f"instance {name} {arc.name}: a {edge} output delay in one state and not "
                                      "the other")
                if edge not in fresh.delays[key]:
                    continue
                fresh_ns, aged_ns = float(fresh.delays[key][edge][0]), float(aged.delays[key][edge][0])
                if not fresh_ns > 0:
                    raise DerateError(f"instance {name} {arc.name} {edge}: fresh delay {fresh_ns * 1e3:.4g} ps "
                                      "is not positive, so it has no ratio")
                ratio = aged_ns / fresh_ns
                if not math.isfinite(ratio):
                    raise DerateError(f"instance {name} {arc.name} {edge}: aged delay {aged_ns} ns is not finite")
                ratios.append(ArcRatio(ratio, arc.name, edge, deck.input_edge(arc.sense, edge), fresh_ns, aged_ns))
        if ratios:
            found[name] = InstanceFactors(tuple(ratios))
    return found


@dataclass
class DesignDerate:
    design: object
    factors: dict     # stress time -> {instance: InstanceFactors}
    idle: list        # instances with no enabled arc
    lineless: list    # (instance, OpenSTA edge) that no enabled arc starts with


def run_factors(run):
    """{time: {instance: InstanceFactors}} of a calculator.DesignRun against its own zero-shift state.

    At zero stress time the aged state is the fresh one, so every ratio must be exactly 1.
    """
    fresh = calculator.calculate(run.design, run.constraints, run.library,
                                 calculator.zero_shifts(run.design, run.library))
    factors = {}
    for time, state in run.states.items():
        factors[time] = state_factors(run.design, run.library, fresh, state)
        if time == 0:
            for name, found in factors[time].items():
                for ratio in found.ratios:
                    if ratio.value != 1.0:
                        raise DerateError(f"instance {name} {ratio.arc} {ratio.edge}: factor {ratio.value!r} at "
                                          "zero stress time, exactly 1 expected")
    return factors


def design_factors(verilog, sdc, profile_path, ageing_path, corner, build, top=None):
    """Per-instance factors at every stress time of a profile, from the calculator's own fresh and aged timing."""
    run = calculator.run_design(verilog, sdc, profile_path, ageing_path, corner, Path(build), top=top)
    factors = run_factors(run)
    timed = set().union(*(found.keys() for found in factors.values())) if factors else set()
    missing = sorted({pair for found in factors.values() for pair in lineless(found)})
    return DesignDerate(run.design, factors, sorted(set(run.design.instances) - timed), missing)


DESIGN_NOTE = ("; -rise and -fall name the edge at each arc's input, as OpenSTA reads them, so an inverting arc "
               "takes its rising output's factor from the -fall lines")


def write_design(derate, command, out):
    """One Tcl file per stress time; every file is made before the first is written."""
    texts = {Path(out) / tcl_name(derate.design.name, time): tcl_text(instance_lines(factors), command, DESIGN_NOTE)
             for time, factors in derate.factors.items()}
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


CELLS_NOTE = (f"; late factors only, every pin at p {ageing.LIBRARY_PROBABILITY:.1f}, each the table's value at "
              "the centre of the kit grid and not a bound; a design with nets held mostly low or high takes the "
              "per-instance file of `aldrift derate --verilog V --sdc S --profile P` instead")


def write_cells(cells, profile, command, out, tables=FOLDER):
    """One Tcl file per stress time of a profile, each cell at the library's probability, from the CSV tables."""
    found = {cell: read_table(table_path(cell, tables)) for cell in cells}
    texts = {}
    for time in profile.times:
        lines = []
        for cell in cells:
            key = (float(f"{time:.6g}"), ageing.LIBRARY_PROBABILITY)
            if key not in found[cell]:
                raise DerateError(f"{table_path(cell, tables)} holds no factor at {time:.6g} s, "
                                  f"p {ageing.LIBRARY_PROBABILITY:.1f}")
            lines.append(cell_line(cell, found[cell][key]))
        texts[Path(out) / tcl_name("cells", time)] = tcl_text(lines, command, CELLS_NOTE)
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def sta_read(liberty, tcl, verilog=None, top=None):
    """Source a derate file in OpenSTA after the Liberty (and the design); a warning or error raises."""
    paths = [Path(liberty), Path(tcl)] + ([Path(verilog)] if verilog else [])
    for path in paths:
        if not path.is_file():
            raise DerateError(f"{path} not found")
    lines = [f"read_liberty {{{Path(liberty).resolve()}}}"]
    if verilog:
        lines += [f"read_verilog {{{Path(verilog).resolve()}}}", f"link_design {top}"]
    lines += [f"source {{{Path(tcl).resolve()}}}", "puts derate-read"]
    script = Path(tcl).with_suffix(".check.tcl")
    script.write_text("\n".join(lines) + "\n")
    try:
        output = opensta.run(script, f"on {tcl}", STA_TIMEOUT_S)
    except opensta.OpenStaError as error:
        raise DerateError(str(error)) from None
    finally:
        script.unlink(missing_ok=True)
    if "derate-read" not in output.splitlines():
        raise DerateError(f"OpenSTA on {tcl} stopped before the end of the file")
    return output


# aldrift verify

@dataclass
class Tables:
    tables: list
    checks: list
    paths: list

    @property
    def problems(self):
        return [describe(check) for check in self.checks if not check.passed]


def run(cells, corner, build, ageing_path, profile_path):
    model = ageing.read_ageing(ageing_path)
    profile = ageing.read_profile(profile_path)
    library = calculator.load_library(cells, corner, Path(build))
    return [cell_table(library[cell], model, profile, corner, Path(build)) for cell in cells]


def verify(cells, corner, build, command, ageing_path, profile_path, folder=FOLDER):
    """Write every cell's table, check it and return the problems found; a table that can't be made raises."""
    tables = run(cells, corner, build, ageing_path, profile_path)
    checks = [check for table in tables for check in check_table(table)]
    paths = write_tables(tables, command, folder)
    return Tables(tables, checks, paths)
