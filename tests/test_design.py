import tempfile
from pathlib import Path

import pytest

from aldrift.design import DesignError, read_design

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "libraries" / "tt" / "aldrift_tt.lib"
CASES = ROOT / "tests" / "cases"

HEADER = "module top (a, b, y);\n  input a, b;\n  output y;\n  wire n;\n"


@pytest.fixture(scope="module")
def calc_demo():
    return read_design(CASES / "design" / "calc_demo.v", LIBERTY)


def test_calc_demo_instances(calc_demo):
    nand, aoi = "sg13g2_nand3_1", "sg13g2_a22oi_1"
    expected = {
        "u1": (nand, "a", "b", "1'b1", "n1"),
        "u2": (aoi, "n1", "c", "d", "1'b0", "n2"),
        "u3": (nand, "e", "n1", "c", "n3"),
        "u4": (nand, "n1", "d", "b", "n4"),
        "u5": (nand, "n3", "n2", "c", "n5"),
        "u6": (aoi, "s", "n5", "n4", "e", "n6"),
        "u7": (nand, "n6", "n4", "1'b1", "n7"),
        "u8": (nand, "n7", "n2", "d", "y"),
        "u9": (aoi, "n7", "n3", "n5", "a", "z"),
        "u10": (nand, "n6", "b", "e", "w"),
    }
    assert list(calc_demo.instances) == sorted(expected)
    for name, (cell, *nets) in expected.items():
        instance = calc_demo.instances[name]
        pins = ["A", "B", "C", "Y"] if cell == nand else ["A1", "A2", "B1", "B2", "Y"]
        assert instance.cell == cell
        assert instance.pins == dict(zip(pins, nets))
        assert instance.directions == {pin: "output" if pin == "Y" else "input" for pin in pins}
    assert len(calc_demo.pins()) == 43 and "u10/Y" in calc_demo.pins()


def test_calc_demo_nets_and_ports(calc_demo):
    nets = calc_demo.nets
    assert nets["n1"].driver == ("instance", "u1", "Y")
    assert nets["n1"].loads == [("instance", "u2", "A1"), ("instance", "u3", "B"), ("instance", "u4", "A")]
    assert nets["1'b1"].driver == ("constant", 1) and ("instance", "u1", "C") in nets["1'b1"].loads
    assert nets["1'b0"].loads == [("instance", "u2", "B2")]
    assert nets["w"].driver == ("instance", "u10", "Y") and nets["w"].loads == [("port", "w")]
    assert nets["s"].driver == ("port", "s") and nets["s"].loads == [("instance", "u6", "A1")]

    assert calc_demo.name == "calc_demo"
    assert calc_demo.ports == {**dict.fromkeys("abcdes", "input"), **dict.fromkeys("yzw", "output")}
    assert calc_demo.port_nets == {port: port for port in "abcdesyzw"}


def test_ring3_loop_and_tap_alias(tmp_path):
    design = read_design(CASES / "ring3" / "ring3.v", LIBERTY, top="ring3", workdir=tmp_path / "work")
    nets = design.nets
    assert sorted(nets) == ["1'b1", "n0", "n1", "tap"]
    assert nets["n0"].driver == ("instance", "r0", "Y") and nets["n0"].loads == [("instance", "r1", "A")]
    assert nets["n1"].driver == ("instance", "r1", "Y") and nets["n1"].loads == [("instance", "r2", "A")]
    assert nets["tap"].driver == ("instance", "r2", "Y")
    assert nets["tap"].loads == [("instance", "r0", "A"), ("port", "tap")]
    assert set(nets["tap"].aliases) == {"n2", "tap"}
    assert design.port_nets == {"tap": "tap"}
    assert len(nets["1'b1"].loads) == 6


BAD_NETLISTS = {
    "unknown cell": (
        "  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(b), .Y(n));\n  sg13g2_inv_2 u3 (.A(n), .Y(y));\n",
        ["u3", "sg13g2_inv_2"]),
    "two drivers": (
        "  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(b), .Y(y));\n  sg13g2_nand3_1 u2 (.A(b), .B(a), .C(a), .Y(y));\n",
        ["net y", "u1/Y", "u2/Y"]),
    "output on an input port": (
        "  sg13g2_nand3_1 u1 (.A(b), .B(b), .C(b), .Y(a));\n  assign y = a;\n",
        ["net a", "input port a", "u1/Y"]),
    "output on a constant": (
        "  assign n = 1'b0;\n  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(b), .Y(n));\n"
        "  sg13g2_nand3_1 u2 (.A(n), .B(b), .C(b), .Y(y));\n",
        ["net n", "constant 0", "u1/Y"]),
    "undriven input": (
        "  sg13g2_nand3_1 u1 (.A(a), .B(n), .C(b), .Y(y));\n",
        ["net n", "no driver"]),
    "syntax error": (
        "  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(b), .Y(y))\n",
        ["ERROR", "bad.v:"]),
    "and gate from an assign": (
        "  assign y = a & b;\n",
        ["$and"]),
    "x constant": (
        "  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(1'bx), .Y(y));\n",
        ["u1 pin C", "x"]),
}


@pytest.mark.parametrize("case", sorted(BAD_NETLISTS))
def test_bad_netlist_is_refused(case, tmp_path, monkeypatch):
    body, words = BAD_NETLISTS[case]
    verilog = tmp_path / "bad.v"
    verilog.write_text(HEADER + body + "endmodule\n")
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.chdir(scratch)
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))

    with pytest.raises(DesignError) as error:
        read_design(verilog, LIBERTY)
    for word in words:
        assert word in str(error.value)
    assert list(scratch.iterdir()) == []


def test_inout_port_is_refused(tmp_path):
    verilog = tmp_path / "inout.v"
    verilog.write_text("module top (a, y);\n  inout a;\n  output y;\n"
                       "  sg13g2_nand3_1 u1 (.A(a), .B(a), .C(a), .Y(y));\nendmodule\n")
    with pytest.raises(DesignError, match="inout"):
        read_design(verilog, LIBERTY)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(DesignError, match="absent.v"):
        read_design(tmp_path / "absent.v", LIBERTY)


def test_missing_yosys_is_reported(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(DesignError, match="yosys is not on PATH"):
        read_design(CASES / "ring3" / "ring3.v", LIBERTY)


def test_flattened_instance_takes_slash_divider(tmp_path):
    verilog = tmp_path / "hier.v"
    verilog.write_text("module leaf (input a, output y);\n"
                       "  sg13g2_nand3_1 u1 (.A(a), .B(1'b1), .C(1'b1), .Y(y));\n"
                       "endmodule\n"
                       "module hier (input a, output y);\n"
                       "  leaf sub (.a(a), .y(y));\n"
                       "endmodule\n")
    design = read_design(verilog, LIBERTY, top="hier")
    assert list(design.instances) == ["sub/u1"]
    assert "sub/u1/A" in design.pins()
