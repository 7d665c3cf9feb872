"""Per-instance delays of a gate-level design, each instance at its own threshold shifts.

Constants from ties and set_case_analysis are propagated first and fix side states. Arrival
and slew then go through the instances in topological order, rise and fall apart. A loop is
iterated until its slews settle, and its nets carry no arrival.
"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ageing, characterise, deck, kit, sdf
from . import design as design_reader
from . import sdc as sdc_reader
from .design import CONSTANTS
from .sampling import BoxError

EDGES = ("rise", "fall")
SETTLE_NS = 0.01e-3
MAX_ROUNDS = 100


class CalculatorError(Exception):
    pass


@dataclass
class CellTiming:
    """One cell kind: its kit Liberty cell, transistor netlist, arcs, fitted models and pin loads.

    models holds one object per arc whose predict(rows, targets) gives ns, as ArcSurrogate does.
    capacitance maps each input pin to its (rise, fall) capacitance in pF from our fresh Liberty.
    """
    cell: kit.Cell
    subckt: kit.Subcircuit
    arcs: list
    models: list
    capacitance: dict

    @property
    def outputs(self):
        return [pin.name for pin in self.cell.outputs]

    @property
    def inputs(self):
        return [pin.name for pin in self.cell.inputs]

    def timing(self, arc_index, slew, load, shifts, edge):
        """Delay and output slew (ns) of one output edge of an arc.

        shifts of shape (samples, devices), or a slew per sample, give one delay and slew per sample.
        """
        targets = (f"cell_{edge}", f"{edge}_transition")
        shifts = np.asarray(shifts, dtype=float)
        if shifts.ndim == 1 and np.ndim(slew) == 0:
            values = self.models[arc_index].predict([[slew, load, *shifts]], targets=targets)[0]
            return float(values[0]), float(values[1])
        count = max(shifts.shape[0] if shifts.ndim == 2 else 1, np.size(slew))
        rows = np.column_stack([np.broadcast_to(slew, (count,)), np.full(count, float(load)),
                                np.broadcast_to(shifts, (count, shifts.shape[-1]))])
        values = self.models[arc_index].predict(rows, targets=targets)
        return values[:, 0], values[:, 1]


@dataclass
class Timing:
    """What the calculator found for one design at one set of shifts."""
    constants: dict                 # net -> 0 or 1
    pin_constants: dict             # (instance, pin) -> 0 or 1
    loads: dict                     # net -> {edge: pF}
    slews: dict                     # net -> {edge: ns}
    arrivals: dict                  # net -> {edge: ns or None}
    delays: dict                    # (instance, arc index) -> {edge: (delay ns, output slew ns)}
    enabled: dict                   # (instance, arc index) -> bool
    rounds: dict = field(default_factory=dict)   # loop nets (sorted tuple) -> rounds taken


# constants

def _determined(function, known, free):
    """The output level when every assignment of the free inputs gives the same one, else None."""
    levels = {kit.evaluate(function, {**known, **dict(zip(free, values))})
              for values in itertools.product((0, 1), repeat=len(free))}
    return levels.pop() if len(levels) == 1 else None


def propagate_constants(design, constraints, library):
    """Constant nets and input pins, from ties and set_case_analysis, carried through the logic."""
    nets = {net: value for net, value in CONSTANTS.items() if net in design.nets}
    pins = {}
    for target, value in constraints.cases.items():
        if target in design.port_nets:
            net = design.port_nets[target]
            if nets.get(net, value) != value:
                raise CalculatorError(f"set_case_analysis {value} on {target} contradicts its tie")
            nets[net] = value
        elif "/" in target:
            instance, pin = target.rsplit("/", 1)
            # a case on an output pin holds its whole net, as OpenSTA does
            if design.instances[instance].directions[pin] == "output":
                net = design.instances[instance].pins[pin]
                if nets.get(net, value) != value:
                    raise CalculatorError(f"set_case_analysis {value} on {target} contradicts its net's constant")
                nets[net] = value
            else:
                pins[(instance, pin)] = value
        else:
            raise CalculatorError(f"set_case_analysis on {target}, which is neither port nor pin")

    changed = True
    while changed:
        changed = False
        for instance in design.instances.values():
            timing = library[instance.cell]
            known = {}
            for pin in timing.inputs:
                net = instance.pins[pin]
                value = pins.get((instance.name, pin), nets.get(net))
                if value is not None:
                    known[pin] = value
            free = [pin for pin in timing.inputs if pin not in known]
            for output in timing.cell.outputs:
                net = instance.pins[output.name]
                if net in nets:
                    continue
                level = _determined(output.function, known, free)
                if level is not None:
                    nets[net] = level
                    changed = True

    for instance in design.instances.values():
        for pin in library[instance.cell].inputs:
            net = instance.pins[pin]
            if (instance.name, pin) not in pins and net in nets:
                pins[(instance.name, pin)] = nets[net]
    return nets, pins


# graph

def instance_graph(design):
    """Instances fed by each instance's outputs."""
    fanout = {name: set() for name in design.instances}
    for name, instance in design.instances.items():
        for pin, direction in instance.directions.items():
            if direction != "output":
                continue
            for load in design.nets[instance.pins[pin]].loads:
                if load[0] == "instance":
                    fanout[name].add(load[1])
    return fanout


def components(fanout):
    """Strongly connected components in topological order (Tarjan, without recursion)."""
    index, low, on_stack, stack, order = {}, {}, set(), [], []
    counter = itertools.count()
    for root in sorted(fanout):
        if root in index:
            continue
        work = [(root, iter(sorted(fanout[root])))]
        index[root] = low[root] = next(counter)
        stack.append(root)
        on_stack.add(root)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = next(counter)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(fanout[child]))))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                members = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    members.append(member)
                    if member == node:
                        break
                order.append(sorted(members))
    order.reverse()
    return order


def evaluation_order(design):
    """Groups of instances in topological order, each with whether it forms a loop."""
    fanout = instance_graph(design)
    return [(group, len(group) > 1 or group[0] in fanout[group[0]]) for group in components(fanout)]


# probabilities and shifts

def net_probabilities(design, constants, pin_constants, profile, library):
    """Signal probability of every net.

    A constant comes first, then the profile's own entry for the net (under any of its names),
    then the logic of the net's driver with independent inputs, and last the profile's default.
    A net inside a loop has no driver logic to follow, so it takes its entry or the default.
    """
    known = set(design.nets) | {alias for net in design.nets.values() for alias in net.aliases}
    unknown = sorted(set(profile.nets) - known)
    if unknown:
        raise CalculatorError(f"the profile names nets that the design does not have: {', '.join(unknown)}")

    order = evaluation_order(design)
    looped = {name for group, loop in order if loop for name in group}
    result = dict(constants)

    def listed(net):
        for alias in design.nets[net].aliases:
            if alias in profile.nets:
                return profile.nets[alias]
        return None

    def fallback(net):
        if profile.default is None:
            raise CalculatorError(f"net {net} has no signal probability and the profile has no default")
        return profile.default

    for net in design.nets:
        if net not in result:
            value = listed(net)
            if value is not None:
                result[net] = value
            elif design.nets[net].driver[0] != "instance" or design.nets[net].driver[1] in looped:
                result[net] = fallback(net)

    for group, _ in order:
        for name in group:
            instance = design.instances[name]
            timing = library[instance.cell]
            inputs = {pin: pin_constants.get((name, pin), result[instance.pins[pin]]) for pin in timing.inputs}
            for output in timing.cell.outputs:
                net = instance.pins[output.name]
                if net in result:
                    continue
                high = 0.0
                for levels in itertools.product((0, 1), repeat=len(inputs)):
                    weight = 1.0
                    for pin, level in zip(inputs, levels):
                        weight *= inputs[pin] if level else 1 - inputs[pin]
                    high += weight * kit.evaluate(output.function, dict(zip(inputs, levels)))
                result[net] = high
    return result


def instance_stresses(design, library, probabilities, pin_constants, model, profile, time, corner, build):
    """Stress of every device of every instance after a stress time, in netlist order."""
    stresses = {}
    for name, instance in design.instances.items():
        timing = library[instance.cell]
        pins = {pin: float(pin_constants.get((name, pin), probabilities[instance.pins[pin]]))
                for pin in timing.inputs}
        stresses[name] = ageing.cell_stress(model, timing.subckt, pins, time, profile.supply, corner, build)
    return stresses


# loads

def net_loads(design, constraints, library):
    loads = {}
    for name, net in design.nets.items():
        total = {"rise": 0.0, "fall": 0.0}
        for load in net.loads:
            if load[0] == "instance":
                rise, fall = library[design.instances[load[1]].cell].capacitance[load[2]]
                total["rise"] += rise
                total["fall"] += fall
            elif load[1] in constraints.loads:
                for edge in EDGES:
                    total[edge] += constraints.loads[load[1]]
        loads[name] = total
    return loads


# propagation

def _enabled(arc, instance, pin_constants):
    if (instance.name, arc.pin) in pin_constants:
        return False
    return all(pin_constants.get((instance.name, pin), level) == level for pin, level in arc.side)


def _greater(first, second):
    """The larger of two values, sample by sample where either holds one value per sample."""
    if np.ndim(first) == 0 and np.ndim(second) == 0:
        return max(first, second)
    return np.maximum(first, second)


def evaluate_instance(instance, timing, shifts, state, pin_constants):
    """Delays of every arc of one instance and the arrival and slew of each output net."""
    outputs = {}
    for arc_index, arc in enumerate(timing.arcs):
        net_in = instance.pins[arc.pin]
        net_out = instance.pins[arc.output]
        enabled = _enabled(arc, instance, pin_constants)
        state.enabled[(instance.name, arc_index)] = enabled
        edges = {}
        for edge in EDGES:
            input_edge = deck.input_edge(arc.sense, edge)
            slew_in = state.slews.get(net_in, {}).get(input_edge, 0.0)
            try:
                delay, slew_out = timing.timing(arc_index, slew_in, state.loads[net_out][edge], shifts, edge)
            except BoxError as error:
                raise CalculatorError(f"instance {instance.name} {arc.name} {edge}: {error}") from None
            edges[edge] = (delay, slew_out)
            if not enabled:
                continue
            found = outputs.setdefault(net_out, {"arrival": {}, "slew": {}})
            arrival_in = state.arrivals.get(net_in, {}).get(input_edge)
            arrival = None if arrival_in is None else arrival_in + delay
            if edge in found["arrival"]:
                earlier = found["arrival"][edge]
                arrival = None if earlier is None or arrival is None else _greater(earlier, arrival)
            found["arrival"][edge] = arrival
            # the greatest slew over every enabled arc, whichever arrives last
            found["slew"][edge] = _greater(found["slew"].get(edge, slew_out), slew_out)
        state.delays[(instance.name, arc_index)] = edges
    return outputs


def calculate(design, constraints, library, shifts, max_rounds=MAX_ROUNDS):
    """Loads, slews, arrivals and arc delays of a design; shifts maps instance -> shift vector.

    Shifts of shape (samples, devices) on every instance give every slew, arrival and delay as
    one value per sample, and a loop settles once no sample's slew moves by more than SETTLE_NS.
    """
    for name, instance in design.instances.items():
        if instance.cell not in library:
            raise CalculatorError(f"instance {name}: no timing model of {instance.cell}")
    constants, pin_constants = propagate_constants(design, constraints, library)
    state = Timing(constants, pin_constants, net_loads(design, constraints, library), {}, {}, {}, {})

    for port, direction in design.ports.items():
        if direction != "input":
            continue
        net = design.port_nets[port]
        state.slews[net] = dict(constraints.input_transitions.get(port, {"rise": 0.0, "fall": 0.0}))
        state.arrivals[net] = dict(constraints.input_delays.get(port, {"rise": 0.0, "fall": 0.0}))
    for net in constants:
        state.slews[net] = {"rise": 0.0, "fall": 0.0}
        state.arrivals[net] = {"rise": None, "fall": None}

    for group, looped in evaluation_order(design):
        if not looped:
            instance = design.instances[group[0]]
            outputs = evaluate_instance(instance, library[instance.cell], shifts[instance.name], state, pin_constants)
            for net, found in outputs.items():
                if net not in constants:
                    state.slews[net] = found["slew"]
                    state.arrivals[net] = found["arrival"]
            continue
        _settle_loop(design, group, library, shifts, state, pin_constants, max_rounds)
    return state


def _settle_loop(design, group, library, shifts, state, pin_constants, max_rounds):
    """Slews of a loop from ideal edges, in rounds, until none moves by more than SETTLE_NS."""
    nets = sorted({design.instances[name].pins[pin] for name in group
                   for pin, direction in design.instances[name].directions.items() if direction == "output"}
                  - set(state.constants))
    for net in nets:
        state.slews[net] = {"rise": 0.0, "fall": 0.0}
        state.arrivals[net] = {"rise": None, "fall": None}
    for number in range(1, max_rounds + 1):
        moved = 0.0
        for name in group:
            instance = design.instances[name]
            outputs = evaluate_instance(instance, library[instance.cell], shifts[name], state, pin_constants)
            for net, found in outputs.items():
                if net in state.constants:
                    continue
                for edge, value in found["slew"].items():
                    moved = max(moved, float(np.max(np.abs(value - state.slews[net][edge]))))
                state.slews[net] = found["slew"]
                # a loop has no first arrival to count from
                state.arrivals[net] = {"rise": None, "fall": None}
        if moved <= SETTLE_NS:
            state.rounds[tuple(nets)] = number
            return
    raise CalculatorError(f"the loop through nets {', '.join(nets)} did not settle within {max_rounds} rounds "
                          f"(last move {moved * 1e3:.4g} ps)")


# library of fitted cells

def fresh_capacitance(liberty_path):
    """(rise, fall) capacitance in pF of every input pin of every cell of our fresh Liberty."""
    from liberty.parser import parse_liberty

    path = Path(liberty_path)
    if not path.is_file():
        raise CalculatorError(f"fresh Liberty {path} not found; run aldrift build first")
    library = parse_liberty(path.read_text())
    result = {}
    for cell in library.get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            name = str(pin.args[0]).strip('"')
            if pin["rise_capacitance"] is None or pin["fall_capacitance"] is None:
                raise CalculatorError(f"{path}: pin {name} lacks rise_capacitance or fall_capacitance")
            pins[name] = (float(pin["rise_capacitance"]), float(pin["fall_capacitance"]))
        result[str(cell.args[0]).strip('"')] = pins
    return result


def load_library(cells, corner, build):
    """CellTiming of each named cell from the fitted models and our fresh Liberty of a corner."""
    capacitance = fresh_capacitance(Path(build) / "lib" / corner / f"aldrift_{corner}.lib")
    library = {}
    for name in sorted(set(cells)):
        if name not in capacitance:
            raise CalculatorError(f"{name} is not in our fresh Liberty of {corner}")
        result = characterise.load_result(name, corner, build)
        missing = [arc.name for arc, model in zip(result.arcs, result.surrogates) if model is None]
        if missing:
            raise CalculatorError(f"{name} has arcs with no fitted model: {', '.join(missing)}")
        library[name] = CellTiming(kit.read_cell(name, corner), kit.read_subcircuit(name), result.arcs,
                                   result.surrogates, capacitance[name])
    return library


def zero_shifts(design, library):
    return {name: (0.0,) * len(library[instance.cell].subckt.devices) for name, instance in design.instances.items()}


# SDF per stress time

def sdf_name(design_name, time):
    return f"{design_name}_{time:.6g}s.sdf"


@dataclass
class DesignRun:
    design: object
    constraints: object
    library: dict
    probabilities: dict            # net -> signal probability
    stresses: dict                 # stress time -> instance -> DeviceStress list
    states: dict                   # stress time -> Timing


def run_design(verilog, sdc, profile_path, ageing_path, corner, build, top=None, max_rounds=MAX_ROUNDS):
    """The calculator at the mean shifts of every stress time of a profile."""
    profile = ageing.read_profile(profile_path)
    model = ageing.read_ageing(ageing_path)
    design = design_reader.read_design(verilog, Path(build) / "lib" / corner / f"aldrift_{corner}.lib", top=top)
    constraints = sdc_reader.read_sdc(sdc, design.ports, design.pins())
    library = load_library([instance.cell for instance in design.instances.values()], corner, build)
    constants, pin_constants = propagate_constants(design, constraints, library)
    probabilities = net_probabilities(design, constants, pin_constants, profile, library)
    run = DesignRun(design, constraints, library, probabilities, {}, {})
    for time in profile.times:
        stresses = instance_stresses(design, library, probabilities, pin_constants, model, profile, time, corner, build)
        shifts = {name: ageing.mean_shifts(devices) for name, devices in stresses.items()}
        run.stresses[time] = stresses
        run.states[time] = calculate(design, constraints, library, shifts, max_rounds)
    return run


def design_sdfs(verilog, sdc, profile_path, ageing_path, corner, build, out, top=None, max_rounds=MAX_ROUNDS):
    """Write one SDF per stress time of the profile and return their paths.

    Every file is computed before the first is written, so a failure leaves nothing behind.
    """
    run = run_design(verilog, sdc, profile_path, ageing_path, corner, build, top, max_rounds)
    texts = {Path(out) / sdf_name(run.design.name, time): sdf.sdf_text(run.design, run.library, state, corner)
             for time, state in run.states.items()}
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
