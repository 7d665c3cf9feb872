"""SPICE decks: the aged subcircuit, the arc bench with its alter loop, and single-device benches."""

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import kit

TEMPLATES = Path(__file__).parent / "decks"

# Output drive of a unit cell, used only to size stop time and time step. It is taken
# high on purpose (a22oi_1 rising measures near 5 kohm) so that every edge settles.
UNIT_DRIVE_OHM = 8e3
SELF_LOAD = 5e-15
EDGE_START = 20e-12
MAX_STEP = 50e-12
MIN_STEP = 0.2e-12


class DeckError(Exception):
    pass


class _AtTemplate(Template):
    delimiter = "@"


def template(name):
    return _AtTemplate((TEMPLATES / name).read_text())


def aged_name(cell):
    return f"{cell}_aged"


def source_name(device):
    return f"V{device.name}"


def source_value(device, dvth):
    # a positive shift always weakens the device
    return -dvth if device.kind == "nmos" else dvth


def aged_subcircuit(subckt, shifts=None, name=None):
    """The kit subcircuit with a DC source between each transistor gate and its net."""
    shifts = shifts or {}
    unknown = set(shifts) - {device.name for device in subckt.devices}
    if unknown:
        raise DeckError(f"{subckt.name} has no device {sorted(unknown)}")
    lines = [f".subckt {name or aged_name(subckt.name)} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        inner = f"g_{device.name}"
        value = source_value(device, float(shifts.get(device.name, 0.0)))
        lines.append(f"{source_name(device)} {inner} {device.gate} dc {value:.9g}")
        params = " ".join(f"{key}={value_text}" for key, value_text in device.params)
        lines.append(f"{device.name} {device.drain} {inner} {device.source} {device.bulk} {device.model} {params}")
    lines.extend(subckt.other_cards)
    lines.append(".ends")
    return "\n".join(lines)


def aged_netlist(subckt, shifts):
    """A stand-alone aged netlist under the kit cell's own name, for signoff's netlist key."""
    body = aged_subcircuit(subckt, shifts, name=subckt.name)
    return template("aged_netlist.sp").substitute(cell=subckt.name, subcircuit=body)


@dataclass(frozen=True)
class Point:
    arc: int          # index into the session's arc list
    slew: float       # ns, 20-80 %
    load: float       # pF
    dvth: tuple       # V, one per device in netlist order
    kind: str         # train, grid, holdout


def drive_strength(cell):
    match = re.search(r"_(\d+)$", cell)
    return float(match.group(1)) if match else 1.0


def edge_timing(cell, slew_ns, load_pf):
    """Ramp length, settle time and maximum step of one point, in seconds."""
    ramp = slew_ns * 1e-9 / 0.6
    resistance = UNIT_DRIVE_OHM / drive_strength(cell)
    output_edge = 2.2 * resistance * (load_pf * 1e-12 + SELF_LOAD)
    settle = 3 * output_edge + 0.3e-9
    # A slow ramp into a small load gives an output edge near a tenth of the ramp, which a
    # fiftieth of the ramp resolved to only 1.7 % in slew; a 250th holds it to 0.1 %.
    step = min(MAX_STEP, max(MIN_STEP, ramp / 250, output_edge / 50))
    return ramp, settle, step


def _pulse(level_low, level_high, start, ramp, width, period):
    return f"[ {level_low:.6g} {level_high:.6g} {start:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g} ]"


def _constant(level):
    return f"[ {level:.6g} {level:.6g} 0 1e-12 1e-12 1 2 ]"


def _measures(sense, vdd, thresholds, second_edge):
    """meas cards for both output edges of one transient, in seconds."""
    low = thresholds["slew_lower"] * vdd
    high = thresholds["slew_upper"] * vdd
    vin = thresholds["input"] * vdd
    vout = thresholds["output"] * vdd
    if sense == "negative_unate":
        rise_edge, fall_edge = "fall", "rise"
    else:
        rise_edge, fall_edge = "rise", "fall"
    rise_td = 0.0 if rise_edge == "rise" else second_edge
    fall_td = 0.0 if fall_edge == "rise" else second_edge
    return [
        f"meas tran cr trig v(in_active) val={vin:.6g} {rise_edge}=1 targ v(out) val={vout:.6g} rise=1 td={rise_td:.6g}",
        f"meas tran cf trig v(in_active) val={vin:.6g} {fall_edge}=1 targ v(out) val={vout:.6g} fall=1 td={fall_td:.6g}",
        f"meas tran rt trig v(out) val={low:.6g} rise=1 td={rise_td:.6g} targ v(out) val={high:.6g} rise=1 td={rise_td:.6g}",
        f"meas tran ft trig v(out) val={high:.6g} fall=1 td={fall_td:.6g} targ v(out) val={low:.6g} fall=1 td={fall_td:.6g}",
    ]


def thresholds_of(header):
    number = header.number
    return {
        "input": number("input_threshold_pct_rise") / 100,
        "output": number("output_threshold_pct_rise") / 100,
        "slew_lower": number("slew_lower_threshold_pct_rise") / 100,
        "slew_upper": number("slew_upper_threshold_pct_rise") / 100,
    }


def arc_bench(subckt, cell, arcs, points, corner, header, capacitance_pins=()):
    """One deck that visits every point of every arc of a cell with alter, printing one line each.

    A point prints `POINT k cell_rise cell_fall rise_transition fall_transition` in seconds,
    or -1 where a measurement failed. A capacitance point prints the charge into the pin on
    its rising and falling edge.
    """
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    thresholds = thresholds_of(header)
    inputs = [pin.name for pin in cell.inputs]
    outputs = [pin.name for pin in cell.outputs]
    if len(outputs) != 1:
        raise DeckError(f"{cell.name}: one output expected, found {outputs}")
    port_nets = []
    for port in subckt.ports:
        if port in inputs:
            port_nets.append(f"in_{port}")
        elif port in outputs:
            port_nets.append("out")
        elif port.upper() == "VDD":
            port_nets.append("vdd")
        elif port.upper() == "VSS":
            port_nets.append("vss")
        else:
            raise DeckError(f"{cell.name}: port {port} is neither pin nor supply")
    sources = "\n".join(f"v_{pin} in_{pin} 0 pulse(0 0 0 1e-12 1e-12 1 2)" for pin in inputs)

    lines = []
    for index, point in enumerate(points):
        arc = arcs[point.arc]
        if len(point.dvth) != len(subckt.devices):
            raise DeckError(f"point {index} has {len(point.dvth)} shifts for {len(subckt.devices)} devices")
        ramp, settle, step = edge_timing(cell.name, point.slew, point.load)
        second = EDGE_START + ramp + settle
        stop = second + ramp + settle
        lines.append(f"* point {index} {point.kind} {arc.name}")
        lines.append(f"alter cload = {point.load * 1e-12:.6g}")
        side = arc.side_map()
        for pin in inputs:
            if pin == arc.pin:
                waveform = _pulse(0, vdd, EDGE_START, ramp, second - EDGE_START - ramp, 4 * stop)
            else:
                waveform = _constant(vdd * side[pin])
            lines.append(f"alter @v_{pin}[pulse] = {waveform}")
        for device, shift in zip(subckt.devices, point.dvth):
            lines.append(f"alter v.x1.{source_name(device).lower()} dc = {source_value(device, shift):.6g}")
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
        lines.append("let in_active = v(in_" + arc.pin + ")")
        lines.append("let cr = -1\nlet cf = -1\nlet rt = -1\nlet ft = -1")
        lines.extend(_measures(arc.sense, vdd, thresholds, second))
        lines.append(f"echo POINT {index} $&cr $&cf $&rt $&ft")
        lines.append("destroy all")

    for offset, (pin, side) in enumerate(capacitance_pins):
        index = len(points) + offset
        ramp, settle, step = edge_timing(cell.name, 0.1, 0.001)
        second = EDGE_START + ramp + settle
        stop = second + ramp + settle
        lines.append(f"* capacitance {index} {pin}")
        lines.append("alter cload = 1e-15")
        for other in inputs:
            if other == pin:
                waveform = _pulse(0, vdd, EDGE_START, ramp, second - EDGE_START - ramp, 4 * stop)
            else:
                waveform = _constant(vdd * side[other])
            lines.append(f"alter @v_{other}[pulse] = {waveform}")
        for device in subckt.devices:
            lines.append(f"alter v.x1.{source_name(device).lower()} dc = 0")
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
        lines.append("let qr = 0\nlet qf = 0")
        lines.append(f"meas tran qr integ i(v_{pin}) from=0 to={second:.6g}")
        lines.append(f"meas tran qf integ i(v_{pin}) from={second:.6g} to={stop:.6g}")
        lines.append(f"echo POINT {index} $&qr $&qf 0 0")
        lines.append("destroy all")

    return template("arc_bench.sp").substitute(
        cell=cell.name, corner=corner, section=conditions["section"], temp=f"{conditions['temp']:g}",
        vdd=f"{vdd:g}", subcircuit=aged_subcircuit(subckt), sources=sources,
        ports=" ".join(port_nets), aged_name=aged_name(subckt.name), output="out",
        points="\n".join(lines))


def device_bench(device, corner, shift, method, gate_voltages, drain_voltage):
    """A lone transistor swept over gate voltage, printing its drain current per point.

    method "source" puts the shift in the builder's gate source; "moved" keeps the source at
    zero and moves the applied gate voltage by the shift instead.
    """
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    subckt = kit.Subcircuit("lone", ["d", "g", "s", "b"], [kit.Device(
        device.name, device.kind, "d", "g", "s", "b", device.model, device.params)])
    sign = 1.0 if device.kind == "nmos" else -1.0
    supply = 0.0 if device.kind == "nmos" else vdd
    body = aged_subcircuit(subckt, {device.name: shift if method == "source" else 0.0})
    body += f"\nx1 d g vs vs lone_aged\nvs vs 0 {supply:g}"
    lines = []
    for index, gate in enumerate(gate_voltages):
        applied = gate
        if method == "moved":
            # the same shift taken off the applied overdrive, away from conduction
            applied = gate - shift
        lines.append(f"alter vg dc = {supply + sign * applied:.9g}")
        lines.append(f"alter vd dc = {supply + sign * drain_voltage:.9g}")
        lines.append("op")
        lines.append("let drain = i(vd)")
        lines.append(f"echo POINT {index} $&drain")
        lines.append("destroy all")
    return template("device_bench.sp").substitute(
        model=device.model, method=method, corner=corner, section=conditions["section"],
        temp=f"{conditions['temp']:g}", vds=f"{drain_voltage:g}", device=body,
        points="\n".join(lines))


def as_array(points):
    return np.array([[point.slew, point.load, *point.dvth] for point in points], dtype=float)
