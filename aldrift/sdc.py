"""SDC reader, which runs the file in a cut-down Tcl interpreter (values in ns and pF)."""

import math
import re
import tkinter
from dataclasses import dataclass, field
from pathlib import Path

TCL_COMMANDS = ("set", "expr", "list", "concat", "lindex", "llength", "lappend", "foreach", "if",
                "incr", "format", "string", "join")
TCL_NAMESPACES = ("::tcl::string", "::tcl::mathfunc", "::tcl::mathop")
EDGES = ("rise", "fall")
CORNERS = ("max", "min")
SDC_COMMANDS = ("create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
                "set_load", "set_case_analysis", "get_ports", "get_pins", "get_clocks",
                "all_inputs", "all_outputs")
NUMBER = re.compile(r"\s*[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\s*")

# The master interpreter keeps the whole language and drives a child, which runs the file with
# nothing but the allowed commands, our SDC aliases and a catch hidden from the file.
SETUP = r"""
namespace eval ::aldrift {}

proc ::aldrift::command {name args} {
    set reply [::aldrift::python $name {*}$args]
    if {[lindex $reply 0] eq "ok"} {
        return [lindex $reply 1]
    }
    return -code error [lindex $reply 1]
}

proc ::aldrift::commands {child} {
    set commands {}
    set pending {::}
    while {[llength $pending]} {
        set pending [lassign $pending space]
        lappend pending {*}[interp eval $child [list namespace children $space]]
        lappend commands {*}[interp eval $child [list info commands [string trimright $space :]::*]]
    }
    return $commands
}

proc ::aldrift::kept {command keep spaces} {
    expr {[string trimleft $command :] in $keep || [namespace qualifiers $command] in $spaces}
}

# the commands that list and delete the others go last
proc ::aldrift::deferred {command} {
    expr {[string trimleft $command :] in {info namespace rename}
          || [namespace qualifiers $command] in {::tcl::info ::tcl::namespace}}
}

proc ::aldrift::sandbox {keep spaces sdc_commands} {
    set child [interp create]

    # the child's env array is tied to the process environment, which ngspice inherits
    interp eval $child {
        unset -nocomplain ::env
        namespace eval ::aldrift {}
    }

    # Deleting one TclOO command can take others with it, so failures are let pass here and
    # anything left over is caught by the second count.
    interp hide $child catch
    foreach command [::aldrift::commands $child] {
        if {![::aldrift::kept $command $keep $spaces] && ![::aldrift::deferred $command]} {
            catch {interp eval $child [list rename $command {}]}
        }
    }
    set leftover {}
    foreach command [::aldrift::commands $child] {
        if {[::aldrift::kept $command $keep $spaces] || $command eq "::rename"} continue
        if {![::aldrift::deferred $command]} {
            error "cannot remove $command from the SDC interpreter"
        }
        lappend leftover $command
    }
    foreach command [lappend leftover ::rename] {
        interp eval $child [list rename $command {}]
    }

    foreach name $sdc_commands {
        interp alias $child $name {} ::aldrift::command $name
    }
    interp alias $child unknown {} ::aldrift::command unknown
    return $child
}

proc ::aldrift::run {child script} {
    set code [interp invokehidden $child -global catch $script ::aldrift::message ::aldrift::options]
    if {$code == 0} {
        return [list 0 1 {}]
    }
    set options [interp eval $child {set ::aldrift::options}]
    set line 1
    if {[dict exists $options -errorline]} {
        set line [dict get $options -errorline]
    }
    return [list $code $line [interp eval $child {set ::aldrift::message}]]
}
"""


def pattern_matches(pattern, name):
    """OpenSTA's matching: * and ? are the only wildcards, and a bus name matches each of its bits."""
    expression = "".join(".*" if char == "*" else "." if char == "?" else re.escape(char) for char in pattern)
    return re.fullmatch(expression + r"(\[\d+\])?", name) is not None


class SdcError(Exception):
    pass


@dataclass
class Constraints:
    clocks: dict = field(default_factory=dict)
    input_delays: dict = field(default_factory=dict)
    output_delays: dict = field(default_factory=dict)
    input_transitions: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    cases: dict = field(default_factory=dict)
    early: dict = field(default_factory=dict)


def number(command, text):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise SdcError(f"{command}: {text!r} is not a number")
    return float(text)


class Reader:
    """Handlers of the SDC commands, called back from the child interpreter."""

    def __init__(self, tcl, ports, pins):
        self.tcl = tcl
        self.ports = dict(ports)
        self.pins = dict.fromkeys(pins)
        self.clocks = {}
        self.cases = {}
        # (command, corner) -> port -> edge -> value; a plain command sets both corners
        self.values = {}
        self.failure = None

    def dispatch(self, name, *args):
        try:
            if name == "unknown":
                raise SdcError(f"unsupported command {args[0] if args else ''}")
            handler = getattr(self, name)
            value = handler(name, list(args))
            return ("ok", "" if value is None else value)
        except SdcError as error:
            return ("error", str(error))
        except tkinter.TclError as error:
            return ("error", f"{name}: {error}")
        except Exception as error:
            # a fault of ours, raised again once Tcl has unwound
            self.failure = error
            return ("error", f"internal error in {name}")

    # arguments

    def parse(self, command, args, flags=(), keys=()):
        options, values = {}, []
        index = 0
        while index < len(args):
            arg = args[index]
            if arg in flags:
                options[arg] = True
            elif arg in keys:
                if index + 1 == len(args):
                    raise SdcError(f"{command}: {arg} needs a value")
                index += 1
                options[arg] = args[index]
            elif arg.startswith("-") and not NUMBER.fullmatch(arg):
                raise SdcError(f"{command}: unknown option {arg}")
            else:
                values.append(arg)
            index += 1
        return options, values

    def positional(self, command, values, names):
        if len(values) < len(names):
            raise SdcError(f"{command}: missing {names[len(values)]}")
        if len(values) > len(names):
            raise SdcError(f"{command}: unexpected argument {values[len(names)]!r}")
        return values

    def port_list(self, command, text, direction=None):
        names = self.tcl.splitlist(text)
        if not names:
            raise SdcError(f"{command}: empty object list")
        for name in names:
            if name not in self.ports:
                kind = "a pin, not a port" if name in self.pins else "not a port"
                raise SdcError(f"{command}: {name} is {kind}")
            if direction and self.ports[name] != direction:
                raise SdcError(f"{command}: {name} is not an {direction} port")
        return names

    def clock_name(self, command, text):
        names = self.tcl.splitlist(text)
        if len(names) != 1:
            raise SdcError(f"{command}: -clock takes one clock, not {text!r}")
        if names[0] not in self.clocks:
            raise SdcError(f"{command}: clock {names[0]} is not defined")
        return names[0]

    def selected(self, options, pair):
        chosen = tuple(name for name in pair if options.get(f"-{name}"))
        return chosen or pair

    def store(self, command, ports, keys, corners, value, add=False):
        for corner in corners:
            records = self.values.setdefault((command, corner), {})
            for port in ports:
                record = records.setdefault(port, {})
                for key in keys:
                    # a second delay through -add_delay counts only where it is the worse one
                    if add and key in record:
                        pick = max if corner == "max" else min
                        record[key] = pick(record[key], value)
                    else:
                        record[key] = value

    # queries

    def match(self, command, names, patterns):
        if not patterns:
            raise SdcError(f"{command}: missing pattern")
        found = []
        for text in patterns:
            for pattern in self.tcl.splitlist(text):
                matches = [name for name in names if pattern_matches(pattern, name)]
                if not matches:
                    raise SdcError(f"{command}: nothing matches {pattern}")
                found.extend(name for name in matches if name not in found)
        return tuple(found)

    def get_ports(self, command, args):
        _, patterns = self.parse(command, args)
        return self.match(command, self.ports, patterns)

    def get_pins(self, command, args):
        _, patterns = self.parse(command, args)
        return self.match(command, self.pins, patterns)

    def get_clocks(self, command, args):
        _, patterns = self.parse(command, args)
        return self.match(command, self.clocks, patterns)

    def all_inputs(self, command, args):
        options, values = self.parse(command, args, flags=("-no_clocks",))
        self.positional(command, values, ())
        sources = set()
        if options.get("-no_clocks"):
            sources = {port for clock in self.clocks.values() for port in clock["sources"]}
        return tuple(port for port, direction in self.ports.items()
                     if direction == "input" and port not in sources)

    def all_outputs(self, command, args):
        _, values = self.parse(command, args)
        self.positional(command, values, ())
        return tuple(port for port, direction in self.ports.items() if direction == "output")

    # clocks

    def create_clock(self, command, args):
        options, values = self.parse(command, args, keys=("-name", "-period", "-waveform"))
        if "-period" not in options:
            raise SdcError(f"{command}: missing -period")
        period = number(command, options["-period"])
        if period <= 0:
            raise SdcError(f"{command}: period {period} is not positive")

        waveform = (0.0, period / 2)
        if "-waveform" in options:
            edges = self.tcl.splitlist(options["-waveform"])
            if len(edges) != 2:
                raise SdcError(f"{command}: -waveform takes two edges, not {options['-waveform']!r}")
            waveform = tuple(number(command, edge) for edge in edges)
            if not waveform[0] < waveform[1] < waveform[0] + period:
                raise SdcError(f"{command}: waveform {options['-waveform']} does not fit the period")

        if len(values) > 1:
            raise SdcError(f"{command}: unexpected argument {values[1]!r}")
        sources = list(self.port_list(command, values[0])) if values else []
        name = options.get("-name") or (sources[0] if sources else None)
        if not name:
            raise SdcError(f"{command}: a clock needs -name or a source port")
        self.clocks[name] = {"period": period, "waveform": waveform, "sources": sources}

    # delays and edges

    def set_input_delay(self, command, args):
        self.delay(command, args, "input")

    def set_output_delay(self, command, args):
        self.delay(command, args, "output")

    def delay(self, command, args, direction):
        options, values = self.parse(command, args,
                                     flags=("-clock_fall", "-rise", "-fall", "-max", "-min", "-add_delay"),
                                     keys=("-clock",))
        text, objects = self.positional(command, values, ("value", "objects"))
        value = number(command, text)
        clock = self.clock_name(command, options["-clock"]) if "-clock" in options else None
        ports = self.port_list(command, objects, direction)

        # Shift a delay from the falling clock edge to the rising one, because the calculator
        # takes every arrival and required time from the rising edge.
        if options.get("-clock_fall"):
            if clock is None:
                raise SdcError(f"{command}: -clock_fall needs -clock")
            period = self.clocks[clock]["period"]
            rise, fall = self.clocks[clock]["waveform"]
            value += fall - rise if direction == "input" else period - (fall - rise)

        self.store(command, ports, self.selected(options, EDGES), self.selected(options, CORNERS),
                   value, add=options.get("-add_delay", False))

    def quantity(self, command, args, flags, what):
        """Options, a value that must not be negative, and the objects of a command."""
        options, values = self.parse(command, args, flags=flags)
        text, objects = self.positional(command, values, ("value", "objects"))
        value = number(command, text)
        if value < 0:
            raise SdcError(f"{command}: negative {what} {text}")
        return options, value, objects

    def set_input_transition(self, command, args):
        options, value, objects = self.quantity(command, args, ("-rise", "-fall", "-max", "-min"), "transition")
        ports = self.port_list(command, objects, "input")
        self.store(command, ports, self.selected(options, EDGES), self.selected(options, CORNERS), value)

    def set_load(self, command, args):
        options, value, objects = self.quantity(command, args, ("-pin_load", "-wire_load", "-max", "-min"), "load")
        ports = self.port_list(command, objects)

        # pin and wire parts are kept apart and summed at the end, as plain set_load is the pin part
        parts = tuple(part for part in ("pin", "wire") if options.get(f"-{part}_load")) or ("pin",)
        self.store(command, ports, parts, self.selected(options, CORNERS), value)

    def set_case_analysis(self, command, args):
        _, values = self.parse(command, args)
        text, objects = self.positional(command, values, ("value", "objects"))
        levels = {"0": 0, "1": 1, "zero": 0, "one": 1}
        if text not in levels:
            raise SdcError(f"{command}: value {text} is not 0, 1, zero or one")
        names = self.tcl.splitlist(objects)
        if not names:
            raise SdcError(f"{command}: empty object list")
        for name in names:
            if name not in self.ports and name not in self.pins:
                raise SdcError(f"{command}: {name} is neither a port nor a pin")
            self.cases[name] = levels[text]

    # results

    def constraints(self):
        late = {}
        early = {}
        for command in ("set_input_delay", "set_output_delay", "set_input_transition", "set_load"):
            late[command] = {port: self.record(command, record)
                             for port, record in self.values.get((command, "max"), {}).items()}
            # an early record is kept only where it differs, and the late one stands in elsewhere
            early[command] = {}
            for port, record in self.values.get((command, "min"), {}).items():
                value = self.record(command, record)
                if late[command].get(port) != value:
                    early[command][port] = value

        return Constraints(clocks=self.clocks, input_delays=late["set_input_delay"],
                           output_delays=late["set_output_delay"],
                           input_transitions=late["set_input_transition"], loads=late["set_load"],
                           cases=self.cases, early=early)

    def record(self, command, record):
        if command == "set_load":
            return record.get("pin", 0.0) + record.get("wire", 0.0)
        return {edge: record.get(edge, 0.0) for edge in EDGES}


def read_sdc(path, ports, pins):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SdcError(f"cannot read SDC file {path}: {error.strerror}") from None

    tcl = tkinter.Tcl().tk
    reader = Reader(tcl, ports, pins)
    tcl.createcommand("::aldrift::python", reader.dispatch)
    child = None
    try:
        tcl.eval(SETUP)
        child = tcl.call("::aldrift::sandbox", TCL_COMMANDS, TCL_NAMESPACES, SDC_COMMANDS)

        # Feed whole commands, so an error can be placed on the line where its command starts.
        lines = text.split("\n")
        start, chunk = 0, []
        for line_number, line in enumerate(lines, 1):
            if not chunk:
                start = line_number
            chunk.append(line)
            script = "\n".join(chunk) + "\n"
            if not tcl.getboolean(tcl.call("info", "complete", script)) and line_number < len(lines):
                continue
            code, offset, message = tcl.splitlist(tcl.call("::aldrift::run", child, script))
            if reader.failure is not None:
                raise reader.failure
            if int(code) != 0:
                raise SdcError(f"{path}:{start + int(offset) - 1}: {message}")
            chunk = []
    finally:
        if child is not None:
            tcl.call("interp", "delete", child)
        tcl.deletecommand("::aldrift::python")

    return reader.constraints()
