"""Gate-level netlists read through Yosys into instances and nets."""

import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

CONSTANTS = {"1'b0": 0, "1'b1": 1}

YOSYS_TIMEOUT = 600

CONSTANT_BITS = {"0": "1'b0", "1": "1'b1"}

# flatten leaves one of these per flattened submodule, with no connections
SCOPE_CELL = "$scopeinfo"

MISSING_MODULE = re.compile(r"Module `\\?(\S+?)' referenced in module `\\?(\S+?)' in cell `\\?(\S+?)' is not part of the design")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict
    directions: dict


@dataclass
class Net:
    name: str
    aliases: tuple
    driver: tuple
    loads: list


@dataclass
class Design:
    name: str
    ports: dict
    port_nets: dict
    instances: dict
    nets: dict

    def pins(self):
        return [f"{name}/{pin}" for name, instance in self.instances.items() for pin in instance.pins]


def read_design(verilog, liberty, top=None, workdir=None):
    verilog = Path(verilog)
    liberty = Path(liberty)
    for label, path in (("Verilog netlist", verilog), ("Liberty", liberty)):
        if not path.is_file():
            raise DesignError(f"{label} {path} not found")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise DesignError("yosys is not on PATH, so the netlist cannot be read")

    if workdir is not None:
        folder = Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
        return _read(yosys, verilog, liberty, top, folder)
    with tempfile.TemporaryDirectory(prefix="aldrift-design-") as folder:
        return _read(yosys, verilog, liberty, top, Path(folder))


def _quoted(path):
    text = str(path.resolve())
    if '"' in text or "\n" in text:
        raise DesignError(f"path {text!r} cannot be passed to yosys")
    return f'"{text}"'


def _read(yosys, verilog, liberty, top, folder):
    netlist_json = folder / "design.json"
    script = folder / "read_design.ys"
    netlist_json.unlink(missing_ok=True)
    hierarchy = f"hierarchy -check -top {top}" if top else "hierarchy -check -auto-top"
    script.write_text("\n".join([
        f"read_liberty -lib {_quoted(liberty)}",
        f"read_verilog {_quoted(verilog)}",
        hierarchy,
        # OpenSTA names a flattened instance sub/u1, so the SDF and SDC must too
        "flatten -separator /",
        f"write_json {_quoted(netlist_json)}",
        "",
    ]))

    # run inside the work folder so that nothing yosys writes lands elsewhere
    try:
        result = subprocess.run([yosys, "-q", str(script)], cwd=folder, capture_output=True,
                                text=True, timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DesignError(f"yosys did not finish reading {verilog} within {YOSYS_TIMEOUT} s") from None
    if result.returncode != 0:
        raise _yosys_error(result, verilog, liberty)

    try:
        modules = json.loads(netlist_json.read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise DesignError(f"cannot read the yosys netlist of {verilog}: {error}") from None
    return build_design(modules, top, liberty_cells(liberty), liberty.name)


def _yosys_error(result, verilog, liberty):
    output = result.stderr + result.stdout
    match = MISSING_MODULE.search(output)
    if match:
        cell, module, instance = match.groups()
        return DesignError(f"instance {instance} in module {module} is a {cell}, which {liberty.name} does not hold")
    errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
    if not errors:
        errors = output.strip().splitlines()[-3:] or [f"exit status {result.returncode}"]
    return DesignError(f"yosys failed on {verilog}: " + " / ".join(errors))


def liberty_cells(liberty):
    text = Path(liberty).read_text()
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', text, re.MULTILINE))


def _flag(attributes, key):
    # attribute constants come as strings of binary digits
    value = attributes.get(key, 0)
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def _top_module(modules, top):
    if top is not None:
        if top not in modules:
            raise DesignError(f"top module {top} is missing from the yosys netlist")
        return top
    tops = [name for name, module in modules.items() if _flag(module.get("attributes", {}), "top")]
    if len(tops) != 1:
        raise DesignError(f"cannot tell the top module, yosys marked {len(tops)}")
    return tops[0]


def bit_names(name, spec):
    """HDL name of every bit of a port or netname, in the order of its bits."""
    bits = spec["bits"]
    offset = spec.get("offset", 0)
    upto = _flag(spec, "upto")
    if len(bits) == 1 and offset == 0:
        return [(name, bits[0])]
    width = len(bits)
    return [(f"{name}[{offset + (width - 1 - i if upto else i)}]", bit) for i, bit in enumerate(bits)]


def _check_bit(bit, where):
    if isinstance(bit, str) and bit not in CONSTANT_BITS:
        raise DesignError(f"{where} is tied to the constant {bit}, which has no logic level")


def _describe(driver):
    if driver[0] == "port":
        return f"input port {driver[1]}"
    if driver[0] == "constant":
        return f"constant {driver[1]}"
    return f"{driver[1]}/{driver[2]}"


def _by_length(names):
    return sorted(names, key=lambda name: (len(name), name))


def build_design(modules, top, cells, liberty_name="the Liberty"):
    top = _top_module(modules, top)
    module = modules[top]
    drivers = {}
    loads = {}
    port_bits = {}

    # ports
    ports = {}
    for port, spec in module["ports"].items():
        direction = spec["direction"]
        if direction not in ("input", "output"):
            raise DesignError(f"port {port} is {direction}, and only input and output ports are supported")
        for name, bit in bit_names(port, spec):
            _check_bit(bit, f"port {name}")
            ports[name] = direction
            port_bits[name] = bit
            if direction == "input":
                drivers.setdefault(bit, []).append(("port", name))
            else:
                loads.setdefault(bit, []).append(("port", name))

    # instances
    instance_bits = {}
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind == SCOPE_CELL:
            continue
        if kind not in cells or kind not in modules:
            raise DesignError(f"instance {name} is a {kind}, which {liberty_name} does not hold")
        pin_directions = {pin: spec["direction"] for pin, spec in modules[kind]["ports"].items()}
        connections = cell["connections"]
        for pin, direction in pin_directions.items():
            if len(connections.get(pin, [])) != 1:
                raise DesignError(f"instance {name} pin {pin} is not connected to exactly one net")
            if direction not in ("input", "output"):
                raise DesignError(f"instance {name} pin {pin} is {direction}, which is not supported")
            bit = connections[pin][0]
            _check_bit(bit, f"instance {name} pin {pin}")
            if direction == "output":
                drivers.setdefault(bit, []).append(("instance", name, pin))
            else:
                loads.setdefault(bit, []).append(("instance", name, pin))
        instance_bits[name] = ({pin: connections[pin][0] for pin in sorted(pin_directions)},
                               dict(sorted(pin_directions.items())))

    # names of each bit
    public = {}
    hidden = {}
    for netname, spec in module["netnames"].items():
        table = hidden if _flag(spec, "hide_name") else public
        for name, bit in bit_names(netname, spec):
            table.setdefault(bit, []).append(name)

    names = {}
    for bit in sorted(set(drivers) | set(loads), key=str):
        if bit in CONSTANT_BITS:
            names[bit] = CONSTANT_BITS[bit]
            continue
        # A feedthrough puts input and output ports on one bit. The input port
        # names the net because it is the driver.
        on_bit = [port for port, port_bit in port_bits.items() if port_bit == bit]
        inputs = [port for port in on_bit if ports[port] == "input"]
        choices = inputs or on_bit or public.get(bit) or hidden.get(bit)
        if not choices:
            raise DesignError(f"yosys bit {bit} carries no net name")
        names[bit] = _by_length(choices)[0]
    taken = {}
    for bit, name in names.items():
        if name in taken:
            raise DesignError(f"net name {name} stands for two different nets")
        taken[name] = bit

    # nets, checked for drivers
    nets = {}
    for bit, name in sorted(names.items(), key=lambda item: item[1]):
        bit_drivers = drivers.get(bit, [])
        if bit in CONSTANT_BITS:
            bit_drivers = [("constant", int(bit))] + bit_drivers
        aliases = tuple(_by_length(set(public.get(bit, [])) | {name}))
        label = name
        if bit in CONSTANT_BITS and len(aliases) > 1:
            label = f"{_by_length(alias for alias in aliases if alias != name)[0]} (tied to {name})"
        if len(bit_drivers) > 1:
            listed = ", ".join(_describe(driver) for driver in bit_drivers)
            raise DesignError(f"net {label} has {len(bit_drivers)} drivers: {listed}")
        bit_loads = sorted(loads.get(bit, []))
        if not bit_drivers:
            listed = ", ".join(_describe(load) if load[0] == "instance" else f"output port {load[1]}"
                               for load in bit_loads)
            raise DesignError(f"net {label} has no driver, and it feeds {listed}")
        nets[name] = Net(name, aliases, bit_drivers[0], bit_loads)

    instances = {name: Instance(name, module["cells"][name]["type"], {pin: names[bit] for pin, bit in pins.items()},
                                directions)
                 for name, (pins, directions) in instance_bits.items()}
    return Design(
        name=top,
        ports=ports,
        port_nets={port: names[bit] for port, bit in port_bits.items()},
        instances=instances,
        nets=dict(sorted(nets.items())),
    )
