"""Liberty writer: the kit's header and cell structure around our own tables."""

from pathlib import Path

import numpy as np

from . import kit, waveform
from .sampling import between
from .surrogate import TARGETS

REFINE_PCT = 0.5
REFINE_FLOOR_NS = 0.1e-3
MAX_INDEX = 40


class LibertyError(Exception):
    pass


def bilinear(index_1, index_2, table, x, y):
    """Bilinear interpolation in a table, as STA does inside the grid."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"table shape {table.shape} does not match its indices")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise LibertyError(f"point ({x}, {y}) outside the table")
    i = min(max(np.searchsorted(index_1, x, side="right") - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, y, side="right") - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def interpolation_misses(index_1, index_2, evaluate, pct=REFINE_PCT, floor=REFINE_FLOOR_NS):
    """Intervals of each axis whose midpoint misses the model by more than pct (or floor)."""
    mids_1, mids_2 = between(index_1), between(index_2)
    all_1 = np.sort(np.concatenate([index_1, mids_1]))
    all_2 = np.sort(np.concatenate([index_2, mids_2]))
    full = evaluate(all_1, all_2)  # (tables, len(all_1), len(all_2))
    on_grid = full[:, 0::2, 0::2]
    bad_1, bad_2, centres = set(), set(), set()
    for t in range(full.shape[0]):
        for a, x in enumerate(all_1):
            for b, y in enumerate(all_2):
                if a % 2 == 0 and b % 2 == 0:
                    continue
                value = full[t, a, b]
                error = abs(bilinear(index_1, index_2, on_grid[t], x, y) - value)
                if error <= max(abs(value) * pct / 100, floor):
                    continue
                if a % 2 == 1 and b % 2 == 1:
                    centres.add((a // 2, b // 2))
                elif a % 2 == 1:
                    bad_1.add(a // 2)
                else:
                    bad_2.add(b // 2)
    # a miss at a cell centre alone splits both axes, since no edge shows which one curves
    for i, j in centres:
        if i not in bad_1 and j not in bad_2:
            bad_1.add(i)
            bad_2.add(j)
    return sorted(bad_1), sorted(bad_2)


def refine_grid(index_1, index_2, evaluate, pct=REFINE_PCT):
    """Add interval midpoints until bilinear interpolation meets the model within pct."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    while True:
        bad_1, bad_2 = interpolation_misses(index_1, index_2, evaluate, pct)
        if not bad_1 and not bad_2:
            return index_1, index_2, True
        if len(index_1) + len(bad_1) > MAX_INDEX or len(index_2) + len(bad_2) > MAX_INDEX:
            return index_1, index_2, False
        index_1 = np.sort(np.concatenate([index_1, between(index_1)[bad_1]]))
        index_2 = np.sort(np.concatenate([index_2, between(index_2)[bad_2]]))


def slowest_tables(stack):
    """The greatest value over side states at every entry, each table on its own.

    stack: (states, slews, loads, 4) in TARGETS order. The state with the slowest delay is not
    always the one with the slowest transition (a22oi_1 A2 falls slowest with B1 and B2 low,
    but its fall_transition is up to 23 % longer with B2 high), so no table follows another.
    """
    stack = np.asarray(stack, dtype=float)
    if stack.ndim != 4 or stack.shape[0] == 0 or stack.shape[-1] != len(TARGETS):
        raise LibertyError(f"a stack of states x slews x loads x {len(TARGETS)} expected, got {stack.shape}")
    return {name: stack[..., column].max(axis=0) for column, name in enumerate(TARGETS)}


def group_tables(result, group, arcs_allowed, slews, loads, dvth):
    """The four tables of one kit timing group from the side states that its `when` allows."""
    grid_slew, grid_load = np.meshgrid(slews, loads, indexing="ij")
    rows = np.column_stack([grid_slew.ravel(), grid_load.ravel(),
                            np.tile(np.asarray(dvth, dtype=float), (grid_slew.size, 1))])
    predictions = []
    for number in arcs_allowed:
        surrogate = result.surrogates[number]
        if surrogate is None:
            raise LibertyError(f"{result.arcs[number].name} has no surrogate")
        predictions.append(surrogate.predict(rows).reshape(len(slews), len(loads), len(TARGETS)))
    return slowest_tables(np.stack(predictions))


def states_sense(arcs):
    """positive_unate or negative_unate when every state has that sense, non_unate when both occur."""
    senses = {arc.sense for arc in arcs}
    if not senses or not senses <= {"positive_unate", "negative_unate"}:
        raise LibertyError(f"side states with senses {sorted(senses)} have no timing_sense")
    return senses.pop() if len(senses) == 1 else "non_unate"


def timing_groups(result, cell):
    """Each kit timing group with the indices of the arcs (side states) that its `when` allows.

    The kit's timing_sense of each group must be the sense of the states it allows.
    """
    groups = []
    for pin in cell.outputs:
        for group in pin.timing:
            candidates = [number for number, arc in enumerate(result.arcs)
                          if arc.pin == group.related_pin and arc.output == pin.name]
            allowed = kit.states_allowed([result.arcs[n] for n in candidates], group.when)
            numbers = [n for n in candidates if result.arcs[n] in allowed]
            name = f"{cell.name} {group.related_pin}->{pin.name} when {group.when}"
            if not numbers:
                raise LibertyError(f"{name}: no side state")
            sense = states_sense([result.arcs[n] for n in numbers])
            if group.timing_sense != sense:
                raise LibertyError(f"{name}: the kit's timing_sense is {group.timing_sense}, "
                                   f"but its side states give {sense}")
            groups.append((pin, group, numbers))
    return groups


def state_tables(result, slews, loads, dvth):
    """Every table of every side state of a cell, stacked for the refinement check."""
    grid_slew, grid_load = np.meshgrid(slews, loads, indexing="ij")
    rows = np.column_stack([grid_slew.ravel(), grid_load.ravel(),
                            np.tile(np.asarray(dvth, dtype=float), (grid_slew.size, 1))])
    stacked = []
    for arc, surrogate in zip(result.arcs, result.surrogates):
        if surrogate is None:
            raise LibertyError(f"{arc.name} has no surrogate")
        prediction = surrogate.predict(rows).reshape(len(slews), len(loads), 4)
        stacked.extend(prediction[..., column] for column in range(4))
    return np.stack(stacked)


def cell_tables(result, cell, dvth):
    """Refined index and the tables of every timing group of one cell at one shift vector.

    The grid is refined on each side state's own tables. A group that allows several states
    takes the slowest state of each table at every entry, and where two states cross that
    table has a crease which no grid resolves. Between points the interpolated crease lies
    above the true slowest value, never below it.
    """
    groups = timing_groups(result, cell)
    first = groups[0][1]
    index_1, index_2, met = refine_grid(
        first.index_1, first.index_2, lambda slews, loads: state_tables(result, slews, loads, dvth))
    written = [(pin, group, group_tables(result, group, numbers, index_1, index_2, dvth))
               for pin, group, numbers in groups]
    return index_1, index_2, met, written


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "{_numbers(row)}"' for row in values]
    return "\n".join([
        f"{pad}{name} ({template}) {{",
        f'{pad}  index_1 ("{_numbers(index_1)}");',
        f'{pad}  index_2 ("{_numbers(index_2)}");',
        f"{pad}  values ( \\",
        ", \\\n".join(rows) + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ])


def _quoted(value):
    return f'"{value}"'


HEADER_QUOTED = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"}


def driver_name(edge):
    return f"aldrift_{edge}"


def _driver_groups(driver):
    """Templates and normalized_driver_waveform groups of our driver waveform, one per edge.

    Each row holds, per share of the swing made, the time in ns from the row's first point.
    """
    lines = []
    for edge in waveform.EDGES:
        template = f"aldrift_driver_{edge}"
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : normalized_voltage;",
                  f'    index_1 ("{_numbers(driver.slews)}");',
                  f'    index_2 ("{_numbers(driver.shares[edge])}");',
                  "  }",
                  f"  normalized_driver_waveform ({template}) {{",
                  f"    driver_waveform_name : {_quoted(driver_name(edge))};",
                  f'    index_1 ("{_numbers(driver.slews)}");',
                  f'    index_2 ("{_numbers(driver.shares[edge])}");',
                  "    values ( \\",
                  ", \\\n".join(f'      "{_numbers(row)}"' for row in driver.times[edge]) + " \\",
                  "    );",
                  "  }"]
    return lines


def check_driver_waveforms(path):
    """Every driver waveform that a pin names is there, from share 0 to 1, its times rising."""
    library = kit._parsed_liberty(path)
    groups = {}
    for group in library.get_groups("normalized_driver_waveform"):
        name = _text(group["driver_waveform_name"]) if "driver_waveform_name" in group else None
        if name is None:
            raise LibertyError(f"{path}: a normalized_driver_waveform group has no driver_waveform_name")
        slews = np.asarray(group.get_array("index_1"), dtype=float).ravel()
        shares = np.asarray(group.get_array("index_2"), dtype=float).ravel()
        times = np.asarray(group.get_array("values"), dtype=float)
        if times.shape != (len(slews), len(shares)):
            raise LibertyError(f"{path}: {name} holds {times.shape} times for {len(slews)} x {len(shares)}")
        if shares[0] != 0 or shares[-1] != 1 or np.any(np.diff(shares) <= 0):
            raise LibertyError(f"{path}: the shares of {name} must rise from 0 to 1")
        if np.any(np.diff(times, axis=1) <= 0):
            row = int(np.flatnonzero(np.any(np.diff(times, axis=1) <= 0, axis=1))[0])
            raise LibertyError(f"{path}: the times of {name} do not rise along the row of slew {slews[row]:g}")
        groups[name] = (slews, shares, times)
    named = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if _text(pin["direction"]) != "input":
                continue
            for key in ("driver_waveform_rise", "driver_waveform_fall"):
                if key not in pin:
                    raise LibertyError(f"{path}: {cell.args[0]} pin {pin.args[0]} names no {key}")
                if _text(pin[key]) not in groups:
                    raise LibertyError(f"{path}: {cell.args[0]} pin {pin.args[0]} names {key} "
                                       f"{_text(pin[key])}, which the library does not hold")
                named += 1
    if not named:
        raise LibertyError(f"{path}: no input pin names a driver waveform")
    return groups


def _text(value):
    return str(value).strip().strip('"')


def write_library(path, library_name, corner, entries, generator, driver=None):
    """entries: list of (cell, result, capacitance, index_1, index_2, written tables)."""
    header = kit.read_header(corner)
    driver = driver or waveform.table(corner)
    lines = [f"/* {library_name}: generated by {generator}; do not edit. */",
             f"library ({library_name}) {{"]
    for key, value in header.attributes.items():
        lines.append(f"  {key} : {_quoted(value) if key in HEADER_QUOTED else value};")
    lines.append(f"  capacitive_load_unit ({header.capacitive_load_unit[0]},{header.capacitive_load_unit[1]});")
    conditions = header.operating_conditions
    lines.append(f"  operating_conditions ({conditions['name']}) {{")
    lines.append(f"    process : {conditions['process']:g};")
    lines.append(f"    temperature : {conditions['temperature']:g};")
    lines.append(f"    voltage : {conditions['voltage']:g};")
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {conditions['name']};")
    lines.extend(_driver_groups(driver))
    for cell, _, _, index_1, index_2, _ in entries:
        lines.append(f"  lu_table_template (aldrift_{cell.name}) {{")
        lines.append("    variable_1 : input_net_transition;")
        lines.append("    variable_2 : total_output_net_capacitance;")
        lines.append(f'    index_1 ("{_numbers(index_1)}");')
        lines.append(f'    index_2 ("{_numbers(index_2)}");')
        lines.append("  }")
    for cell, result, capacitance, index_1, index_2, written in entries:
        template = f"aldrift_{cell.name}"
        lines.append(f"  cell ({cell.name}) {{")
        lines.append(f"    area : {cell.area:g};")
        if cell.footprint:
            lines.append(f"    cell_footprint : {_quoted(cell.footprint)};")
        for pin in cell.inputs:
            rise, fall = capacitance[pin.name]
            lines.append(f"    pin ({pin.name}) {{")
            lines.append('      direction : "input";')
            if pin.max_transition is not None:
                lines.append(f"      max_transition : {pin.max_transition:g};")
            lines.append(f"      capacitance : {(rise + fall) / 2:.6g};")
            lines.append(f"      rise_capacitance : {rise:.6g};")
            lines.append(f"      fall_capacitance : {fall:.6g};")
            lines.append(f"      driver_waveform_rise : {_quoted(driver_name('rise'))};")
            lines.append(f"      driver_waveform_fall : {_quoted(driver_name('fall'))};")
            lines.append("    }")
        for pin in cell.outputs:
            lines.append(f"    pin ({pin.name}) {{")
            lines.append('      direction : "output";')
            lines.append(f"      function : {_quoted(pin.function)};")
            if pin.min_capacitance is not None:
                lines.append(f"      min_capacitance : {pin.min_capacitance:g};")
            if pin.max_capacitance is not None:
                lines.append(f"      max_capacitance : {pin.max_capacitance:g};")
            for owner, group, tables in written:
                if owner.name != pin.name:
                    continue
                lines.append("      timing () {")
                lines.append(f"        related_pin : {_quoted(group.related_pin)};")
                if group.sdf_cond:
                    lines.append(f"        sdf_cond : {_quoted(group.sdf_cond)};")
                lines.append(f"        timing_sense : {group.timing_sense};")
                lines.append(f"        timing_type : {group.timing_type};")
                if group.when:
                    lines.append(f"        when : {_quoted(group.when)};")
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines.append(_table(name, template, index_1, index_2, tables[name], 8))
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
