"""OpenSTA reads every SDF of the test design and the ring with no warning, every cell arc annotated."""

import os
import re
import subprocess

import pytest

from aldrift import calculator
from design_runs import AGEING, BUILD, DEMO, RING, ROOT, TWO_STAGE

SCRIPT = ROOT / "tcl" / "sdf_check.tcl"
LIBERTY = BUILD / "lib" / "tt" / "aldrift_tt.lib"


def written(case, folder):
    return calculator.design_sdfs(case["verilog"], case["sdc"], case["profile"], AGEING, "tt", BUILD, folder,
                                  top=case["top"])


def sta_read(case, sdf_path):
    environment = dict(os.environ, ALDRIFT_LIBERTY=str(LIBERTY), ALDRIFT_VERILOG=str(case["verilog"]),
                       ALDRIFT_TOP=case["top"], ALDRIFT_SDC=str(case["sdc"]), ALDRIFT_SDF=str(sdf_path))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                            text=True, timeout=300, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def annotation(output):
    """Total, annotated and unannotated cell arcs from report_annotated_delay."""
    found = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", output, re.M)
    assert found, f"no cell arc count in the OpenSTA output:\n{output}"
    return tuple(int(number) for number in found.groups())


@pytest.mark.parametrize("case, arcs", [(DEMO, 51), (RING, 9), (TWO_STAGE, 36)], ids=["calc_demo", "ring3", "two_stage"])
def test_every_sdf_read_clean_and_annotated(case, arcs, tmp_path):
    paths = written(case, tmp_path)
    assert len(paths) == 4
    for path in paths:
        output = sta_read(case, path)
        assert not re.search(r"warning|error", output, re.I), f"{path.name}:\n{output}"
        total, annotated, missing = annotation(output)
        assert (total, annotated, missing) == (arcs, arcs, 0), f"{path.name}:\n{output}"
        assert "== paths" in output


def test_unannotated_arc_is_seen(tmp_path):
    # the check itself must fail on an SDF that leaves an instance out
    path = written(DEMO, tmp_path)[-1]
    text = path.read_text()
    start = text.index("  (CELL\n    (CELLTYPE \"sg13g2_a22oi_1\")\n    (INSTANCE u2)")
    end = text.index("\n  (CELL\n", start) + 1
    path.write_text(text[:start] + text[end:])
    total, annotated, missing = annotation(sta_read(DEMO, path))
    assert missing == 10 and annotated == total - 10


def test_missing_sdf_fails(tmp_path):
    environment = dict(os.environ, ALDRIFT_LIBERTY=str(LIBERTY), ALDRIFT_VERILOG=str(DEMO["verilog"]),
                       ALDRIFT_TOP=DEMO["top"], ALDRIFT_SDC=str(DEMO["sdc"]), ALDRIFT_SDF=str(tmp_path / "none.sdf"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                            text=True, timeout=300, env=environment)
    assert result.returncode != 0 or re.search(r"error", result.stdout + result.stderr, re.I)


def test_hierarchical_netlist_annotated(tmp_path):
    verilog = tmp_path / "hier.v"
    verilog.write_text("module leaf (input a, input b, output y);\n"
                       "  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(1'b1), .Y(y));\n"
                       "endmodule\n"
                       "module hier (input a, input b, output y);\n"
                       "  wire n;\n"
                       "  leaf sub (.a(a), .b(b), .y(n));\n"
                       "  sg13g2_nand3_1 u2 (.A(n), .B(a), .C(b), .Y(y));\n"
                       "endmodule\n")
    sdc = tmp_path / "hier.sdc"
    sdc.write_text("set_load 0.01 [get_ports y]\nset_case_analysis 1 [get_pins sub/u1/B]\n")
    case = {**RING, "verilog": verilog, "sdc": sdc, "top": "hier"}
    path = written(case, tmp_path / "sdf")[0]
    assert "(INSTANCE sub/u1)" in path.read_text()
    output = sta_read(case, path)
    assert not re.search(r"warning|error", output, re.I), output
    assert annotation(output) == (6, 6, 0)


def sta_arrivals(case, sdf_path):
    """OpenSTA's latest arrival (ns) at each output port and edge, from report_checks."""
    environment = dict(os.environ, ALDRIFT_LIBERTY=str(LIBERTY), ALDRIFT_VERILOG=str(case["verilog"]),
                       ALDRIFT_TOP=case["top"], ALDRIFT_SDC=str(case["sdc"]), ALDRIFT_SDF=str(sdf_path))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "tcl" / "arrivals.tcl")],
                            capture_output=True, text=True, timeout=300, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    arrivals = {}
    for block in output.split("== arrival ")[1:]:
        port, edge = block.split(None, 2)[:2]
        found = re.search(r"^\s*([-\d.]+)\s+data arrival time\s*$", block, re.M)
        assert found, f"no data arrival time for {port} {edge}:\n{block}"
        arrivals[(port, edge)] = float(found.group(1))
    return arrivals


def test_two_stage_arrivals_match_opensta(tmp_path):
    # u3 is a free xnor2_1 and u5 a free mux2_1 S, so both senses of each are live
    run = calculator.run_design(TWO_STAGE["verilog"], TWO_STAGE["sdc"], TWO_STAGE["profile"], AGEING, "tt", BUILD,
                                top=TWO_STAGE["top"])
    path = written(TWO_STAGE, tmp_path)[-1]
    state = run.states[max(run.states)]
    arrivals = sta_arrivals(TWO_STAGE, path)
    assert sorted(arrivals) == sorted((port, edge) for port in ("x", "y", "z") for edge in ("rise", "fall"))
    for (port, edge), found in arrivals.items():
        ours = state.arrivals[port][edge]
        assert abs(found - ours) <= 0.0001, f"{port} {edge}: OpenSTA {found:.4f} ns, calculator {ours:.4f} ns"
