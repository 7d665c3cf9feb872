"""Made-up cells with linear timing, and designs built from a short description, for calculator tests."""

from aldrift import kit
from aldrift.calculator import CellTiming
from aldrift.design import CONSTANTS, Design, Instance, Net
from aldrift.sdc import Constraints


class LinearModel:
    """delay = base + gain·slew, output slew = slew_base + slew_gain·slew, the same on both edges."""

    def __init__(self, base, gain=0.0, slew_base=0.02, slew_gain=0.0):
        self.base, self.gain, self.slew_base, self.slew_gain = base, gain, slew_base, slew_gain

    def predict(self, rows, targets):
        slew = rows[0][0]
        values = []
        for target in targets:
            if target.startswith("cell_"):
                values.append(self.base + self.gain * slew)
            else:
                values.append(self.slew_base + self.slew_gain * slew)
        return [values]


def cell_timing(name, function, inputs, models):
    """models: arc name suffix (pin and side state, as 'A:B0') -> LinearModel."""
    pins = {pin: kit.Pin(pin, "input") for pin in inputs}
    pins["Y"] = kit.Pin("Y", "output", function=function)
    cell = kit.Cell(name, 1.0, None, pins)
    arcs = kit.arcs_of(cell)
    chosen = []
    for arc in arcs:
        key = f"{arc.pin}:" + "".join(f"{pin}{level}" for pin, level in arc.side)
        chosen.append(models.get(key, models.get(arc.pin)))
    return CellTiming(cell, None, arcs, chosen, {pin: (0.002, 0.002) for pin in inputs})


def build_design(name, ports, instances, library):
    """ports: port -> direction; instances: (name, cell, {pin: net}); a port's net is its name."""
    nets = {}

    def net(net_name):
        return nets.setdefault(net_name, {"driver": None, "loads": []})

    for port, direction in ports.items():
        if direction == "input":
            net(port)["driver"] = ("port", port)
        else:
            net(port)["loads"].append(("port", port))
    made = {}
    for instance_name, cell, pins in instances:
        timing = library[cell]
        directions = {pin: ("output" if pin in timing.outputs else "input") for pin in pins}
        made[instance_name] = Instance(instance_name, cell, dict(pins), directions)
        for pin, net_name in pins.items():
            if directions[pin] == "output":
                net(net_name)["driver"] = ("instance", instance_name, pin)
            else:
                net(net_name)["loads"].append(("instance", instance_name, pin))
    for constant, value in CONSTANTS.items():
        if constant in nets:
            nets[constant]["driver"] = ("constant", value)
    return Design(name, dict(ports), {port: port for port in ports}, dict(sorted(made.items())),
                  {key: Net(key, (key,), entry["driver"], sorted(entry["loads"])) for key, entry in nets.items()})


def constraints(input_delays=None, input_transitions=None, loads=None, cases=None):
    return Constraints(clocks={}, input_delays=input_delays or {}, output_delays={},
                       input_transitions=input_transitions or {}, loads=loads or {}, cases=cases or {}, early={})
