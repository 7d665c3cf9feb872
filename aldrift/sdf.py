"""SDF 3.0 of the calculator's arc delays, one file per stress time."""

import re

from . import kit

PROGRAM = "aldrift"


class SdfError(Exception):
    pass


def identifier(name):
    """An SDF path, the divider / kept and every other character outside letters, digits and _ escaped."""
    return re.sub(r"([^A-Za-z0-9_/])", r"\\\1", name)


def _value(delay_ns):
    return f"({delay_ns * 1e3:.3f})"


def _slowest(delays, arc_indices):
    return {edge: max(delays[index][edge][0] for index in arc_indices) for edge in ("rise", "fall")}


def _by_input_edge(delays, arcs, arc_indices):
    """(input edge or None, {output edge: delay ns}) of a set of side states.

    States of one sense give one entry for both input edges. Where both senses occur, each input
    edge gets its own entry, with each output edge from the states of the sense that pairs them
    (a rising input gives a rising output through a positive unate state).
    """
    positive = [index for index in arc_indices if arcs[index].sense == "positive_unate"]
    negative = [index for index in arc_indices if arcs[index].sense == "negative_unate"]
    if not (positive and negative):
        return [(None, _slowest(delays, arc_indices))]
    return [
        ("posedge", {"rise": _slowest(delays, positive)["rise"], "fall": _slowest(delays, negative)["fall"]}),
        ("negedge", {"rise": _slowest(delays, negative)["rise"], "fall": _slowest(delays, positive)["fall"]}),
    ]


def instance_paths(instance, timing, state):
    """IOPATH entries of one instance: (condition or None, pin, output, {edge: delay ns}, input edge or None).

    Per pin pair the plain entries come first, with the slowest enabled side state (every state
    when a constant disables the pin). OpenSTA lets a plain IOPATH read after a COND one
    overwrite it, so the order matters. One COND entry follows per kit timing group that has an
    sdf_cond, with the slowest enabled state that its `when` allows. A pin whose enabled states
    have both senses gets one entry per input edge (posedge, negedge), because OpenSTA applies
    an entry without an edge to both input edges of a non_unate arc and would pair a rising
    input with the slower of both senses.
    """
    delays = {index: state.delays[(instance.name, index)] for index in range(len(timing.arcs))}
    entries = []
    for output in timing.cell.outputs:
        for pin in timing.inputs:
            pair = [index for index, arc in enumerate(timing.arcs) if arc.pin == pin and arc.output == output.name]
            if not pair:
                continue
            enabled = [index for index in pair if state.enabled[(instance.name, index)]] or pair
            for edge, values in _by_input_edge(delays, timing.arcs, enabled):
                entries.append((None, pin, output.name, values, edge))
            for group in output.timing:
                if group.related_pin != pin or not group.sdf_cond:
                    continue
                allowed = kit.states_allowed([timing.arcs[index] for index in pair], group.when)
                if not allowed:
                    raise SdfError(f"{instance.cell} {pin}->{output.name}: no side state satisfies {group.when}")
                indices = [index for index in pair if timing.arcs[index] in allowed and index in enabled]
                # a condition that a constant makes impossible takes the plain value
                for edge, values in _by_input_edge(delays, timing.arcs, indices or enabled):
                    entries.append((group.sdf_cond, pin, output.name, values, edge))
    return entries


def sdf_text(design, library, state, corner):
    conditions = kit.CORNER_CONDITIONS[corner]
    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{design.name}")',
        f'  (VENDOR "{PROGRAM}")',
        f'  (PROGRAM "{PROGRAM}")',
        "  (DIVIDER /)",
        f"  (VOLTAGE {conditions['vdd']:g}::{conditions['vdd']:g})",
        f'  (PROCESS "{corner}")',
        f"  (TEMPERATURE {conditions['temp']:g}::{conditions['temp']:g})",
        "  (TIMESCALE 1ps)",
    ]
    for name, instance in design.instances.items():
        timing = library[instance.cell]
        lines += [
            "  (CELL",
            f'    (CELLTYPE "{instance.cell}")',
            f"    (INSTANCE {identifier(name)})",
            "    (DELAY",
            "      (ABSOLUTE",
        ]
        for condition, pin, output, values, edge in instance_paths(instance, timing, state):
            source = pin if edge is None else f"({edge} {pin})"
            path = f"(IOPATH {source} {output} {_value(values['rise'])} {_value(values['fall'])})"
            lines.append(f"        {path}" if condition is None else f"        (COND {condition} {path})")
        lines += ["      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"
