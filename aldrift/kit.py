"""Reading the sg13g2 kit: Liberty header and cell structure, and the cells' transistor netlists."""

import itertools
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"

# kit Liberty of each process corner
CORNER_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C",
    "ss": "sg13g2_stdcell_slow_1p08V_125C",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C",
}

CORNER_CONDITIONS = {
    "tt": {"vdd": 1.2, "temp": 25.0, "section": "mos_tt"},
    "ss": {"vdd": 1.08, "temp": 125.0, "section": "mos_ss"},
    "ff": {"vdd": 1.32, "temp": -40.0, "section": "mos_ff"},
}


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; aldrift reads {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found under $PDK_ROOT")
    return path


def stdcell_dir(kit=KIT):
    return kit_dir(kit) / "libs.ref" / LIBRARY


def spice_netlist(kit=KIT):
    return stdcell_dir(kit) / "spice" / f"{LIBRARY}.spice"


def liberty_path(corner, kit=KIT):
    if corner not in CORNER_LIBERTY:
        raise KitError(f"corner {corner!r} has no kit Liberty")
    return stdcell_dir(kit) / "lib" / f"{CORNER_LIBERTY[corner]}.lib"


def ngspice_dir(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "ngspice"


# transistor netlist

@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "nmos" or "pmos"
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: tuple  # (key, value-text) pairs in kit order

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return value
        raise KitError(f"device {self.name} has no parameter {key}")

    @property
    def width(self):
        return spice_number(self.param("w"))

    @property
    def length(self):
        return spice_number(self.param("l"))

    @property
    def fingers(self):
        return int(spice_number(self.param("ng")))

    @property
    def multiplier(self):
        return spice_number(self.param("m"))

    @property
    def gate_area(self):
        # the kit's w is the total over fingers
        return self.width * self.length * self.multiplier


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    other_cards: list = field(default_factory=list)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*",
                         text.strip())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


@lru_cache(maxsize=None)
def _netlist_text(kit):
    path = spice_netlist(kit)
    if not path.is_file():
        raise KitError(f"kit netlist missing for {kit}")
    return path.read_text()


def read_subcircuit(cell, kit=KIT):
    text = _netlist_text(kit)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"cell {cell!r} not found in the {kit} SPICE netlist")
    ports = match.group(1).split()
    devices, other = [], []
    for line in match.group(2).strip().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0].upper() == "X" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = tuple(tuple(word.split("=", 1)) for word in words[6:])
            kind = "nmos" if words[5].endswith("nmos") else "pmos"
            devices.append(Device(words[0], kind, words[1], words[2], words[3], words[4], words[5], params))
        else:
            other.append(line)
    if not devices:
        raise KitError(f"cell {cell!r} has no transistors")
    return Subcircuit(cell, ports, devices, other)


# Liberty

def _text(value):
    if value is None:
        return None
    return str(value).strip().strip('"')


@lru_cache(maxsize=None)
def _parsed_liberty(path):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def read_liberty(corner, kit=KIT):
    path = liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"kit Liberty missing for corner {corner}")
    return _parsed_liberty(str(path))


HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage", "default_max_transition",
    "default_max_capacitance", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_fanout_load", "default_max_fanout",
    "default_cell_leakage_power", "default_leakage_power_density", "in_place_swap_mode",
)


@dataclass
class Header:
    name: str
    attributes: dict  # name -> text as written by the kit
    capacitive_load_unit: tuple
    operating_conditions: dict
    time_unit_ns: float

    def number(self, key):
        return float(self.attributes[key])


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    sdf_cond: str | None
    index_1: np.ndarray  # input slew, ns
    index_2: np.ndarray  # load, pF
    template: str
    tables: dict  # kit values by table name, for the reference comparison only


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    max_transition: float | None = None
    timing: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    footprint: str | None
    pins: dict

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


def read_header(corner, kit=KIT):
    library = read_liberty(corner, kit)
    attributes = {}
    for key in HEADER_ATTRIBUTES:
        value = library[key]
        if value is not None:
            attributes[key] = _text(value)
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "input_threshold_pct_rise", "output_threshold_pct_rise", "time_unit"):
        if key not in attributes:
            raise KitError(f"kit Liberty header lacks {key}")
    load_unit = None
    for attribute in library.attributes:
        if attribute.name == "capacitive_load_unit":
            load_unit = tuple(_text(v) for v in attribute.value)
    if load_unit is None:
        raise KitError("kit Liberty header lacks capacitive_load_unit")
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError("kit Liberty has no operating_conditions")
    condition = conditions[0]
    operating = {"name": _text(condition.args[0])}
    for key in ("process", "temperature", "voltage"):
        operating[key] = float(condition[key])
    time_unit = attributes["time_unit"]
    if time_unit != "1ns":
        raise KitError(f"kit time_unit {time_unit} is not 1ns")
    if load_unit != ("1", "pf"):
        raise KitError(f"kit capacitive_load_unit {load_unit} is not (1, pf)")
    return Header(_text(library.args[0]), attributes, load_unit, operating, 1.0)


def read_cell(cell, corner="tt", kit=KIT):
    library = read_liberty(corner, kit)
    try:
        group = library.get_group("cell", cell)
    except Exception as error:  # liberty-parser raises on a missing group
        raise KitError(f"cell {cell!r} not found in the kit Liberty of {corner}") from error
    if group is None:
        raise KitError(f"cell {cell!r} not found in the kit Liberty of {corner}")
    pins = {}
    for pin_group in group.get_groups("pin"):
        name = _text(pin_group.args[0])
        pin = Pin(name, _text(pin_group["direction"]))
        pin.function = _text(pin_group["function"])
        for key in ("capacitance", "max_capacitance", "min_capacitance", "max_transition"):
            if pin_group[key] is not None:
                setattr(pin, key, float(pin_group[key]))
        for timing in pin_group.get_groups("timing"):
            tables = {}
            index_1 = index_2 = template = None
            for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if not timing.get_groups(table_name):
                    raise KitError(f"{cell}: a timing group of pin {name} has no {table_name} table")
                table = timing.get_group(table_name)
                tables[table_name] = np.asarray(table.get_array("values"), dtype=float)
                index_1 = np.asarray(table.get_array("index_1"), dtype=float).ravel()
                index_2 = np.asarray(table.get_array("index_2"), dtype=float).ravel()
                template = _text(table.args[0])
            pin.timing.append(TimingGroup(
                related_pin=_text(timing["related_pin"]),
                timing_sense=_text(timing["timing_sense"]),
                timing_type=_text(timing["timing_type"]) or "combinational",
                when=_text(timing["when"]),
                sdf_cond=_text(timing["sdf_cond"]),
                index_1=index_1, index_2=index_2, template=template, tables=tables))
        pins[name] = pin
    footprint = _text(group["cell_footprint"])
    return Cell(cell, float(group["area"]), footprint, pins)


# logic

def evaluate(expression, values):
    """Evaluate a Liberty boolean expression (!, *, &, +, |, ^, parentheses) on a pin map."""
    text = expression.replace("'", "")
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!()*&+|^]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise KitError(f"expression {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def parse_or():
        value = parse_xor()
        while peek() in ("+", "|"):
            take()
            value = parse_xor() | value
        return value

    def parse_xor():
        value = parse_and()
        while peek() == "^":
            take()
            value = value ^ parse_and()
        return value

    def parse_and():
        value = parse_not()
        while peek() in ("*", "&") or (peek() is not None and (peek() in ("!", "(") or re.match(r"[A-Za-z_]", peek()))):
            if peek() in ("*", "&"):
                take()
            value = parse_not() & value
        return value

    def parse_not():
        if peek() == "!":
            take()
            return 1 - parse_not()
        token = take()
        if token == "(":
            value = parse_or()
            if take() != ")":
                raise KitError(f"unbalanced expression {expression!r}")
            return value
        if token in ("1", "0"):
            return int(token)
        if token not in values:
            raise KitError(f"expression {expression!r} names unknown pin {token!r}")
        return int(values[token])

    result = parse_or()
    if position != len(tokens):
        raise KitError(f"cannot parse expression {expression!r}")
    return result


@dataclass(frozen=True)
class Arc:
    """One related pin of one output in one side state."""
    cell: str
    pin: str
    output: str
    side: tuple  # ((pin, level), ...) sorted by pin
    sense: str   # positive_unate or negative_unate in this state

    @property
    def name(self):
        state = "".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.cell}:{self.pin}->{self.output}:{state or 'none'}"

    def side_map(self):
        return dict(self.side)


def arcs_of(cell):
    """Every sensitising side state of every input to every output, from the function."""
    result = []
    inputs = [pin.name for pin in cell.inputs]
    for output in cell.outputs:
        if not output.function:
            raise KitError(f"{cell.name} output {output.name} has no function")
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                values = dict(zip(others, levels))
                low = evaluate(output.function, {**values, pin: 0})
                high = evaluate(output.function, {**values, pin: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                side = tuple(sorted(values.items()))
                result.append(Arc(cell.name, pin, output.name, side, sense))
    return result


def states_allowed(arcs, when):
    """The arcs whose side state satisfies a `when` string (all of them when it is None)."""
    if when is None:
        return list(arcs)
    return [arc for arc in arcs if evaluate(when, {**arc.side_map(), arc.pin: 0})
            or evaluate(when, {**arc.side_map(), arc.pin: 1})]


def channel_nets(start, devices, stop=()):
    """Nets joined to start through the channels of the given devices, start included.

    A net in stop is reached but not passed through.
    """
    seen, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        if net in stop and net != start:
            continue
        for device in devices:
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near == net and far not in seen:
                    seen.add(far)
                    frontier.append(far)
    return seen


def settle(subckt, levels):
    """Logic level of every net of a cell from its input levels, by switch-level resolution.

    A net is 1 when a conducting PMOS path reaches VDD and 0 when a conducting NMOS path reaches
    VSS. Stages settle in turn, because an internal gate is known only once its own net is. A net
    that no conducting path reaches is left out.
    """
    supplies = {port: (1 if port.upper() == "VDD" else 0) for port in subckt.ports if port.upper() in ("VDD", "VSS")}
    known = {**levels, **supplies}
    for _ in range(len(subckt.devices) + 1):
        changed = False
        for kind, rail, value in (("pmos", "VDD", 1), ("nmos", "VSS", 0)):
            rail_net = next(port for port in subckt.ports if port.upper() == rail)
            conducting = [device for device in subckt.devices if device.kind == kind
                          and known.get(device.gate) == (0 if kind == "pmos" else 1)]
            for net in channel_nets(rail_net, conducting):
                if net in supplies or net in levels:
                    continue
                if known.get(net, value) != value:
                    raise KitError(f"{subckt.name}: net {net} is driven both ways at inputs {levels}")
                if net not in known:
                    known[net] = value
                    changed = True
        if not changed:
            break
    return known


def stage_nets(subckt, output):
    """The output and every internal net that drives a gate, each the output of one stage."""
    internal = sorted({device.gate for device in subckt.devices} - set(subckt.ports))
    return [*internal, output]


def input_level_after(arc, edge):
    """Level of the arc's input after the input edge that gives this output edge."""
    output_high = edge == "rise"
    return int(output_high) if arc.sense == "positive_unate" else int(not output_high)


def switching_stages(subckt, arc, edge):
    """(net, level after the edge) of every stage whose net changes when the arc's input switches."""
    output_high = edge == "rise"
    after = input_level_after(arc, edge)
    side = arc.side_map()
    before_levels = settle(subckt, {**side, arc.pin: 1 - after})
    after_levels = settle(subckt, {**side, arc.pin: after})
    nets = stage_nets(subckt, arc.output)
    for net in nets:
        for when, levels in (("before", before_levels), ("after", after_levels)):
            if net not in levels:
                raise KitError(f"{arc.name}: stage net {net} floats {when} the input edge")
    if after_levels[arc.output] != int(output_high):
        raise KitError(f"{arc.name}: the netlist does not give a {edge} on {arc.output} for a {arc.sense} arc")
    return [(net, after_levels[net]) for net in nets if before_levels[net] != after_levels[net]]


def stage_stack(subckt, net, level, levels):
    """Devices on a conducting path from a stage net to the rail that it is pulled to."""
    kind = "pmos" if level else "nmos"
    rail = next(port for port in subckt.ports if port.upper() == ("VDD" if level else "VSS"))
    on = [device for device in subckt.devices
          if device.kind == kind and levels.get(device.gate) == (0 if kind == "pmos" else 1)]
    result = []
    for device in on:
        others = [other for other in on if other is not device]
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            # a path from the net must not pass through its rail to reach the device
            if near != rail and near in channel_nets(net, others, stop={rail}) and rail in channel_nets(far, others):
                result.append(device)
                break
    return result


def conducting_devices(subckt, arc, edge):
    """Devices of the conducting stack of every stage that switches for one output edge of an arc.

    A stage is the output or an internal net that drives a gate. It switches when its level after
    the input edge differs from its level before, and its stack holds the devices that pull it
    there at the final levels. Devices are returned in netlist order.
    """
    levels = settle(subckt, {**arc.side_map(), arc.pin: input_level_after(arc, edge)})
    found = set()
    for net, level in switching_stages(subckt, arc, edge):
        found.update(device.name for device in stage_stack(subckt, net, level, levels))
    return [device for device in subckt.devices if device.name in found]
