"""SPICE decks: the aged subcircuit, the arc bench with its alter loop, and single-device benches."""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import kit, waveform

TEMPLATES = Path(__file__).parent / "decks"

# Output resistance taken before a cell's own drive is measured. It is high on purpose, so
# that the time limit of the drive probe is long enough for the weakest edge.
PROBE_DRIVE_OHM = 20e3
SELF_LOAD = 5e-15
EDGE_START = 20e-12
MAX_STEP = 50e-12
MIN_STEP = 0.5e-12
OUTPUT_CAP = 200
# ngspice's truncation error control: tight for a fast edge behind an internal stage, and its defaults
TIGHT_OPTIONS = "option reltol=1e-5 chgtol=1e-20 trtol=0.5"
DEFAULT_OPTIONS = "option reltol=0.001 chgtol=1e-14 trtol=7"
# a run stops once the output is this far past its last measured threshold
STOP_MARGIN = 0.05
# An ideal input edge (slew 0) is the fastest driver row scaled to last this long. A 1 ps ramp was
# 0.26 ps slower than a 0.25 ps one on nand3_1's rising output.
IDEAL_RAMP = 0.25e-12
# input slew of the pin charge runs, ns
CHARGE_SLEW = 0.1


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
    kind: str         # grid, edge, corner, seed, valid, near, holdout, twin
    round: int = 0    # validation: the round that scores it; near: the round whose score drew it
    pair: int = -1    # links an aged hold-out point with its fresh twin
    link: int = -1    # links an aged validation point with its fresh twin


def ramp_seconds(slew_ns):
    """Full input ramp of a 20 to 80 % slew in ns, never shorter than the ideal edge's ramp."""
    return np.maximum(np.asarray(slew_ns, dtype=float) * 1e-9 / 0.6, IDEAL_RAMP)


@dataclass(frozen=True)
class Drive:
    """Output resistance of one arc for each output edge, in ohm; sizes step and time limit only."""
    rise: float
    fall: float

    def of(self, edge):
        return self.rise if edge == "rise" else self.fall


PROBE_DRIVE = Drive(PROBE_DRIVE_OHM, PROBE_DRIVE_OHM)


def expected_edge(load_pf, resistance):
    """Expected output edge (s), 2.2·R·C with the cell's own load added to the load."""
    return 2.2 * resistance * (load_pf * 1e-12 + SELF_LOAD)


def edge_timing(slew_ns, load_pf, resistance, step_scale=1.0, duration=0.0):
    """Ramp length, time limit and maximum step of one output edge, in seconds.

    The ramp is the straight ramp of the same 20 to 80 % time, which sets the step. duration is
    the input edge's own length, whose tail can outlast that ramp. A run normally ends well
    before its time limit, at the stop condition after the last measured crossing, so the
    limit only has to be generous.
    """
    ramp = float(ramp_seconds(slew_ns))
    output_edge = expected_edge(load_pf, resistance)
    limit = EDGE_START + max(ramp, duration) + 10 * output_edge + 0.5e-9
    # A slow ramp into a small load gives an output edge near a tenth of the ramp, whose slew
    # a 250th of the ramp still missed by 0.18 % against a sixteenth of the step. The twelfth
    # of the ramp caps a fast ramp into a heavy load, whose edge term alone let a 52.8 ps
    # ramp run at 33.7 ps steps. That cap gives way to a 200th of the output edge, because the
    # driver waveform's breakpoints already hold ngspice to short steps along the input edge,
    # and a fast edge into a heavy load took 0.43 s a run under the twelfth against 0.10 to 0.17 s.
    step = min(MAX_STEP, max(ramp / 400, output_edge / 50), max(ramp / 12, output_edge / OUTPUT_CAP))
    step = max(MIN_STEP, step) * step_scale
    return ramp, limit, step


def tight_tolerance(slew_ns, load_pf, resistance, buffered):
    """Whether an output edge behind an internal stage needs the tight truncation error.

    Behind an internal stage the output switches in about 20 ps however slow the ramp, so where
    the ramp sets the step that step is too coarse for it (mux2_1 S at 2.5 ns into no load came
    out 12.5 % slow in rise_transition). A step that follows the output edge alone doubled the
    cost of a mux2_1 point, while TIGHT_OPTIONS place the fine steps at the output edge only.
    """
    return buffered and float(ramp_seconds(slew_ns)) / 400 > expected_edge(load_pf, resistance) / 50


def buffered_edges(subckt, arcs):
    """(arc index, output edge) pairs whose output follows an internal stage that switches."""
    return {(number, edge) for number, arc in enumerate(arcs) for edge in ("rise", "fall")
            if len(kit.switching_stages(subckt, arc, edge)) > 1}


@dataclass(frozen=True)
class InputEdge:
    """One input edge from EDGE_START, our driver waveform held at its final level to the end."""
    times: np.ndarray   # s, from 0 at EDGE_START
    volts: np.ndarray
    crossing: float     # s, when the input passes its own threshold
    duration: float     # s


def input_edge_of(table, level_from, level_to, slew_ns, threshold):
    """The driver waveform's edge between two levels, scaled to a 20 to 80 % time of slew_ns."""
    edge = "rise" if level_to > level_from else "fall"
    times, shares = table.edge(edge, slew_ns)
    share = threshold if edge == "rise" else 1 - threshold
    crossing = float(waveform.time_at(times, shares, share)[0])
    return InputEdge(times, level_from + (level_to - level_from) * shares, EDGE_START + crossing, float(times[-1]))


def _pwl(times, volts):
    return "[ " + " ".join(f"{time:.9g} {volt:.6g}" for time, volt in zip(times, volts)) + " ]"


def _edge(edge):
    return _pwl(EDGE_START + edge.times, edge.volts)


def _constant(level, count):
    """A level held for the whole run, with as many points as an edge, so that alter fits."""
    return _pwl(np.arange(count) * 1e-12, np.full(count, level))


def thresholds_of(header):
    number = header.number
    return {
        "input": number("input_threshold_pct_rise") / 100,
        "output": number("output_threshold_pct_rise") / 100,
        "slew_lower": number("slew_lower_threshold_pct_rise") / 100,
        "slew_upper": number("slew_upper_threshold_pct_rise") / 100,
    }


def input_edge(sense, output_edge):
    """The input edge that gives an output edge in a side state of the given sense."""
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise DeckError(f"an arc in one side state must be unate, not {sense}")


def _edge_run(pin, output_edge, sense, vdd, thresholds, edge, limit, step, tight=False):
    """Cards of one transient from the DC operating point of the initial input levels.

    It sets the control variables delay_<edge> and slew_<edge> to the measured values in
    seconds, or to -1 where a measurement failed. Every output crossing is the last one before
    the run stops. A fast edge into a two-stage cell couples a bump onto the output ahead of the
    real edge (xnor2_1 B rising with A high lifts Y to 0.38 V at no load), and its first crossing
    of the lower threshold would stretch the slew from 18 ps to 63 ps.
    """
    rising_input = input_edge(sense, output_edge) == "rise"
    low = thresholds["slew_lower"] * vdd
    high = thresholds["slew_upper"] * vdd
    vin = thresholds["input"] * vdd
    vout = thresholds["output"] * vdd
    input_crossing = edge.crossing
    if output_edge == "rise":
        stop = f"stop when v(out) > {(thresholds['slew_upper'] + STOP_MARGIN) * vdd:.6g}"
        slew = f"meas tran slew_{output_edge} trig v(out) val={low:.6g} rise=last targ v(out) val={high:.6g} rise=last"
    else:
        stop = f"stop when v(out) < {(thresholds['slew_lower'] - STOP_MARGIN) * vdd:.6g}"
        slew = f"meas tran slew_{output_edge} trig v(out) val={high:.6g} fall=last targ v(out) val={low:.6g} fall=last"
    lines = [TIGHT_OPTIONS] if tight else []
    lines += [
        f"alter @v_{pin}[pwl] = {_edge(edge)}",
        # the run must also have passed the input's own crossing, which a slow ramp into a
        # light load reaches after the output has switched
        f"{stop} when time > {input_crossing + step:.6g}",
        f"tran {step:.6g} {limit:.6g} 0 {step:.6g}",
        f"let delay_{output_edge} = -1",
        f"let slew_{output_edge} = -1",
        f"meas tran delay_{output_edge} trig v(in_{pin}) val={vin:.6g} {'rise' if rising_input else 'fall'}=1 "
        f"targ v(out) val={vout:.6g} {output_edge}=last",
        slew,
        f'set delay_{output_edge} = "$&delay_{output_edge}"',
        f'set slew_{output_edge} = "$&slew_{output_edge}"',
        "delete all",
        "destroy all",
    ]
    return lines + ([DEFAULT_OPTIONS] if tight else [])


def _charge_run(pin, edge, limit, step, name):
    """Cards of one transient that integrates the charge into a pin over its edge."""
    return [
        f"alter @v_{pin}[pwl] = {_edge(edge)}",
        f"tran {step:.6g} {limit:.6g} 0 {step:.6g}",
        f"let {name} = 0",
        f"meas tran {name} integ i(v_{pin}) from=0 to={limit:.6g}",
        f'set {name} = "$&{name}"',
        "destroy all",
    ]


def arc_bench(subckt, cell, arcs, points, corner, header, drives=None, capacitance_pins=(), step_scale=1.0,
              driver=None):
    """One deck that visits every point of every arc of a cell with alter, printing one line each.

    A point prints `POINT k cell_rise cell_fall rise_transition fall_transition` in seconds,
    or -1 where a measurement failed. Each output edge is its own transient, started from the
    DC operating point of its initial input levels. A capacitance point prints the charge into
    the pin on its rising and falling edge. `drives` holds one Drive per arc and sizes the time
    step; the probe of a cell's own drive runs with PROBE_DRIVE. Every input edge is our driver
    waveform (driver, by default the corner's committed table), scaled to the point's slew.
    """
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    thresholds = thresholds_of(header)
    driver = driver or waveform.table(corner)
    count = len(driver.shares["rise"])
    if len(driver.shares["fall"]) != count:
        raise DeckError("the rising and falling driver waveforms must have as many points, so that alter fits")
    inputs = [pin.name for pin in cell.inputs]
    outputs = [pin.name for pin in cell.outputs]
    if len(outputs) != 1:
        raise DeckError(f"{cell.name}: one output expected, found {outputs}")
    if drives is None or len(drives) != len(arcs):
        raise DeckError(f"{cell.name}: one drive per arc expected")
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
    sources = "\n".join(f"v_{pin} in_{pin} 0 pwl{_constant(0.0, count).replace('[', '(').replace(']', ')')}"
                         for pin in inputs)

    buffered = buffered_edges(subckt, arcs)
    lines = []
    for index, point in enumerate(points):
        arc = arcs[point.arc]
        if len(point.dvth) != len(subckt.devices):
            raise DeckError(f"point {index} has {len(point.dvth)} shifts for {len(subckt.devices)} devices")
        lines.append(f"* point {index} {point.kind} {arc.name}")
        lines.append(f"alter cload = {point.load * 1e-12:.6g}")
        side = arc.side_map()
        for pin in inputs:
            if pin != arc.pin:
                lines.append(f"alter @v_{pin}[pwl] = {_constant(vdd * side[pin], count)}")
        for device, shift in zip(subckt.devices, point.dvth):
            lines.append(f"alter v.x1.{source_name(device).lower()} dc = {source_value(device, shift):.6g}")
        for edge in ("rise", "fall"):
            resistance = drives[point.arc].of(edge)
            rising_input = input_edge(arc.sense, edge) == "rise"
            levels = (0.0, vdd) if rising_input else (vdd, 0.0)
            shape = input_edge_of(driver, *levels, point.slew, thresholds["input"])
            ramp, limit, step = edge_timing(point.slew, point.load, resistance, step_scale, shape.duration)
            tight = tight_tolerance(point.slew, point.load, resistance, (point.arc, edge) in buffered)
            lines.extend(_edge_run(arc.pin, edge, arc.sense, vdd, thresholds, shape, limit, step, tight))
        lines.append(f"echo POINT {index} $delay_rise $delay_fall $slew_rise $slew_fall")

    for offset, (pin, side) in enumerate(capacitance_pins):
        index = len(points) + offset
        rising = input_edge_of(driver, 0.0, vdd, CHARGE_SLEW, thresholds["input"])
        falling = input_edge_of(driver, vdd, 0.0, CHARGE_SLEW, thresholds["input"])
        ramp, limit, step = edge_timing(CHARGE_SLEW, 0.001, PROBE_DRIVE_OHM, step_scale,
                                        max(rising.duration, falling.duration))
        lines.append(f"* capacitance {index} {pin}")
        lines.append("alter cload = 1e-15")
        for other in inputs:
            if other != pin:
                lines.append(f"alter @v_{other}[pwl] = {_constant(vdd * side[other], count)}")
        for device in subckt.devices:
            lines.append(f"alter v.x1.{source_name(device).lower()} dc = 0")
        lines.extend(_charge_run(pin, rising, limit, step, "charge_rise"))
        lines.extend(_charge_run(pin, falling, limit, step, "charge_fall"))
        lines.append(f"echo POINT {index} $charge_rise $charge_fall 0 0")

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
