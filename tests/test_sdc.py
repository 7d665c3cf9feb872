import os
import re
from pathlib import Path

import pytest

from aldrift.sdc import SdcError, read_sdc

DESIGN = Path(__file__).parent / "cases" / "design"


def design_ports():
    text = (DESIGN / "calc_demo.v").read_text()
    ports = {}
    for direction, names in re.findall(r"^\s*(input|output)\s+([\w\s,]+);", text, re.M):
        ports.update((name.strip(), direction) for name in names.split(","))
    pins = [f"{instance}/{pin}"
            for instance, connections in re.findall(r"^\s*sg13g2_\w+\s+(\w+)\s*\((.*)\);", text, re.M)
            for pin in re.findall(r"\.(\w+)\(", connections)]
    return ports, pins


PORTS, PINS = design_ports()


def read(tmp_path, text):
    path = tmp_path / "calc.sdc"
    path.write_text(text)
    return read_sdc(path, PORTS, PINS)


def both(value):
    return {"rise": value, "fall": value}


# the design's own file
def test_design_ports():
    assert PORTS == {**dict.fromkeys("abcdes", "input"), **dict.fromkeys("yzw", "output")}
    assert len(PINS) == 43 and "u1/A" in PINS and "u9/B2" in PINS


def test_calc_demo():
    constraints = read_sdc(DESIGN / "calc_demo.sdc", PORTS, PINS)
    assert constraints.clocks == {"vclk": {"period": 2.0, "waveform": (0.0, 1.0), "sources": []}}
    assert constraints.input_delays == {**{port: both(0.4) for port in "abcde"}, "s": both(0.0)}
    assert constraints.output_delays == {port: both(0.2) for port in "yzw"}
    assert constraints.input_transitions == {**{port: both(0.05) for port in "bcde"}, "s": both(1.0)}
    assert constraints.loads == {"y": 0.02, "z": 0.05}
    assert constraints.cases == {"e": 1}
    assert constraints.early == {"set_input_delay": {}, "set_output_delay": {},
                                 "set_input_transition": {}, "set_load": {}}


# recorded values
def test_delay_on_query(tmp_path):
    constraints = read(tmp_path, "create_clock -name clk -period 1\n"
                                 "set_input_delay 0.1 -clock clk [get_ports a]\n")
    assert constraints.clocks["clk"]["waveform"] == (0.0, 0.5)
    assert constraints.input_delays == {"a": both(0.1)}


def test_rise_fall_split(tmp_path):
    constraints = read(tmp_path, "set_input_delay 0.3 a\n"
                                 "set_input_delay -fall 0.5 a\n"
                                 "set_input_transition -rise 0.1 b\n"
                                 "set_output_delay -rise 0.2 y\n"
                                 "set_output_delay -rise -fall 0.7 z\n")
    assert constraints.input_delays == {"a": {"rise": 0.3, "fall": 0.5}}
    assert constraints.input_transitions == {"b": {"rise": 0.1, "fall": 0.0}}
    assert constraints.output_delays == {"y": {"rise": 0.2, "fall": 0.0}, "z": both(0.7)}


def test_min_max_split(tmp_path):
    constraints = read(tmp_path, "set_input_delay 0.4 a\n"
                                 "set_input_delay -max 0.6 a\n"
                                 "set_input_delay -min 0.1 b\n"
                                 "set_input_delay 0.3 c\n"
                                 "set_input_delay -min -fall 0.2 c\n"
                                 "set_input_transition -max 0.2 d\n"
                                 "set_load -min 0.01 y\n"
                                 "set_load 0.03 z\n")
    assert constraints.input_delays == {"a": both(0.6), "c": both(0.3)}
    assert constraints.input_transitions == {"d": both(0.2)}
    assert constraints.loads == {"z": 0.03}
    assert constraints.early == {
        "set_input_delay": {"a": both(0.4), "b": both(0.1), "c": {"rise": 0.3, "fall": 0.2}},
        "set_output_delay": {}, "set_input_transition": {}, "set_load": {"y": 0.01}}


def test_add_delay(tmp_path):
    constraints = read(tmp_path, "set_input_delay 0.4 a\n"
                                 "set_input_delay -add_delay 0.2 a\n"
                                 "set_input_delay -add_delay 0.7 a\n")
    assert constraints.input_delays == {"a": both(0.7)}
    assert constraints.early["set_input_delay"] == {"a": both(0.2)}


@pytest.mark.parametrize("first, second", [(0.7, 0.2), (0.2, 0.7)])
def test_second_delay_replaces(tmp_path, first, second):
    constraints = read(tmp_path, f"set_input_delay {first} a\nset_input_delay {second} a\n")
    assert constraints.input_delays == {"a": both(second)}
    assert constraints.early["set_input_delay"] == {}


@pytest.mark.parametrize("first, second", [(0.7, 0.2), (0.2, 0.7)])
def test_added_delay_keeps_worse(tmp_path, first, second):
    constraints = read(tmp_path, f"set_input_delay {first} a\nset_input_delay -add_delay {second} a\n")
    assert constraints.input_delays == {"a": both(0.7)}
    assert constraints.early["set_input_delay"] == {"a": both(0.2)}


def test_clock_fall(tmp_path):
    constraints = read(tmp_path, "create_clock -period 4 -waveform {0.5 1.5} [get_ports s]\n"
                                 "set_input_delay 0.1 -clock s -clock_fall a\n"
                                 "set_output_delay 0.2 -clock [get_clocks s] -clock_fall y\n")
    assert constraints.clocks == {"s": {"period": 4.0, "waveform": (0.5, 1.5), "sources": ["s"]}}
    assert constraints.input_delays["a"] == pytest.approx(both(1.1))
    assert constraints.output_delays["y"] == pytest.approx(both(3.2))


def test_load_parts(tmp_path):
    constraints = read(tmp_path, "set_load 0.01 y\n"
                                 "set_load -wire_load 0.02 y\n"
                                 "set_load -pin_load 0.04 y\n")
    assert constraints.loads == {"y": pytest.approx(0.06)}


def test_case_analysis(tmp_path):
    constraints = read(tmp_path, "set_case_analysis zero [get_ports {a b}]\n"
                                 "set_case_analysis one u1/C\n"
                                 "set_case_analysis 1 [get_pins u2/B*]\n")
    assert constraints.cases == {"a": 0, "b": 0, "u1/C": 1, "u2/B1": 1, "u2/B2": 1}


def test_tcl_language(tmp_path):
    constraints = read(tmp_path, "set period 2.0\n"
                                 "set loads {}\n"
                                 "foreach port {y z} {\n"
                                 "    lappend loads $port\n"
                                 "    if {$port eq \"z\"} { set_load [expr {$period / 40}] $port }\n"
                                 "}\n"
                                 "set_load 0.01 [lindex $loads 0]; set_load 0.03 w\n")
    assert constraints.loads == {"y": 0.01, "z": 0.05, "w": 0.03}


# object queries
def test_glob_patterns(tmp_path):
    constraints = read(tmp_path, "set_input_transition 0.1 [get_ports {a b s}]\n"
                                 "set_input_delay 0.2 [get_ports {c d e}]\n"
                                 "set_load 0.01 [get_ports y*]\n"
                                 "set_case_analysis 0 [get_pins u?/C]\n")
    assert list(constraints.input_transitions) == ["a", "b", "s"]
    assert list(constraints.input_delays) == ["c", "d", "e"]
    assert constraints.loads == {"y": 0.01}
    assert sorted(constraints.cases) == ["u1/C", "u3/C", "u4/C", "u5/C", "u7/C", "u8/C"]


def test_bus_bits_match_literally(tmp_path):
    ports = {"a[0]": "input", "a[1]": "input", "ab": "input", "y": "output"}
    path = tmp_path / "bus.sdc"
    path.write_text("set_input_delay 0.1 [get_ports {a[1]}]\nset_input_transition 0.2 [get_ports a]\n")
    constraints = read_sdc(path, ports, [])
    assert list(constraints.input_delays) == ["a[1]"]
    assert list(constraints.input_transitions) == ["a[0]", "a[1]"]


def test_bracket_is_no_character_class(tmp_path):
    with pytest.raises(SdcError, match=r"nothing matches \[ab\]"):
        read(tmp_path, "set_input_transition 0.1 [get_ports {[ab]}]\n")


def test_no_clocks(tmp_path):
    constraints = read(tmp_path, "create_clock -period 2 -name clk [get_ports s]\n"
                                 "set_input_delay 0.3 -clock clk [all_inputs -no_clocks]\n"
                                 "set_input_transition 0.1 [all_inputs]\n")
    assert list(constraints.input_delays) == ["a", "b", "c", "d", "e"]
    assert list(constraints.input_transitions) == ["a", "b", "c", "d", "e", "s"]


def test_query_matches_nothing(tmp_path):
    with pytest.raises(SdcError, match=r"calc\.sdc:2: get_ports: nothing matches q\*"):
        read(tmp_path, "set_load 0.01 y\nset_load 0.01 [get_ports {y q*}]\n")


# unsupported commands
@pytest.mark.parametrize("text, line, command", [
    ("set_load 0.01 y\nset_false_path -from a\n", 2, "set_false_path"),
    ("set_load [set_max_delay 1] y\n", 1, "set_max_delay"),
    ("set_load 0.01 {\n    y\n}\n\nset_driving_cell -lib_cell x a\n", 5, "set_driving_cell"),
    ("set_load 0.01 [list \\\n    y]; set_clock_uncertainty 0.1\n", 2, "set_clock_uncertainty"),
])
def test_unsupported_command(tmp_path, text, line, command):
    with pytest.raises(SdcError, match=rf"calc\.sdc:{line}: unsupported command {command}$"):
        read(tmp_path, text)


@pytest.mark.parametrize("command", ["exec ls", "source other.sdc", "open x w", "file delete x",
                                     "proc p {} {}", "rename set {}", "catch {exec ls}",
                                     "info commands", "interp create", "while 1 {}"])
def test_removed_tcl_command(tmp_path, command):
    name = command.split()[0]
    with pytest.raises(SdcError, match=rf"calc\.sdc:2: unsupported command {name}$"):
        read(tmp_path, f"set x 1\n{command}\n")


def test_environment_untouched(tmp_path):
    before = dict(os.environ)
    read(tmp_path, "set env(PATH) /nowhere\nset_load 0.01 y\n")
    assert dict(os.environ) == before


# bad values
@pytest.mark.parametrize("text, message", [
    ("set_input_delay 0.1 -early a", "set_input_delay: unknown option -early"),
    ("set_input_delay 0.1 -clock", "set_input_delay: -clock needs a value"),
    ("set_input_delay 0.1", "set_input_delay: missing objects"),
    ("set_input_delay fast a", "set_input_delay: 'fast' is not a number"),
    ("set_input_delay 0.1 -clock clk2 a", "set_input_delay: clock clk2 is not defined"),
    ("set_input_delay 0.1 y", "set_input_delay: y is not an input port"),
    ("set_input_transition -0.01 b", "set_input_transition: negative transition -0.01"),
    ("set_load -1e-9 y", "set_load: negative load -1e-9"),
    ("set_load 0.01 u1/A", "set_load: u1/A is a pin, not a port"),
    ("set_load 0.01 [get_pins u1/A]", "set_load: u1/A is a pin, not a port"),
    ("set_load 0.01 n1", "set_load: n1 is not a port"),
    ("set_case_analysis rising a", "set_case_analysis: value rising is not 0, 1, zero or one"),
    ("set_case_analysis falling a", "set_case_analysis: value falling is not 0, 1, zero or one"),
    ("set_case_analysis 1 u1/Q", "set_case_analysis: u1/Q is neither a port nor a pin"),
    ("create_clock -name clk", "create_clock: missing -period"),
    ("create_clock -name clk -period 0", "create_clock: period 0.0 is not positive"),
    ("create_clock -name clk -period 2 -waveform {1 0}", "create_clock: waveform 1 0 does not fit"),
    ("set_load 0.01 {y", "missing close-brace"),
    ("set_load 0.01 [get_ports]", "get_ports: missing pattern"),
])
def test_bad_value(tmp_path, text, message):
    with pytest.raises(SdcError, match=r"calc\.sdc:3: " + re.escape(message)):
        read(tmp_path, f"# header\nset_load 0.01 z\n{text}\n")


def test_limits(tmp_path):
    constraints = read(tmp_path, "set_load 0 y\nset_input_transition 0 b\nset_input_delay -1e-9 a\n")
    assert constraints.loads == {"y": 0.0}
    assert constraints.input_transitions == {"b": both(0.0)}
    assert constraints.input_delays == {"a": both(-1e-9)}


def test_missing_file(tmp_path):
    path = tmp_path / "missing.sdc"
    with pytest.raises(SdcError, match=re.escape(str(path))):
        read_sdc(path, PORTS, PINS)
