"""Bad inputs to the SDF writer: each a clear error, with nothing written."""

import pytest

from aldrift import calculator, cli
from aldrift.calculator import CalculatorError
from aldrift.design import DesignError
from aldrift.sdc import SdcError
from design_runs import AGEING, BUILD, DEMO, RING


def write(tmp_path, case, max_rounds=calculator.MAX_ROUNDS, **replaced):
    files = {**case, **replaced}
    out = tmp_path / "sdf"
    return calculator.design_sdfs(files["verilog"], files["sdc"], files["profile"], AGEING, "tt", BUILD, out,
                                  top=files["top"], max_rounds=max_rounds), out


def case_file(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_unknown_cell_names_instance(tmp_path):
    # a kit cell that no build characterises
    assert "sg13g2_inv_2" not in cli.CELLS
    verilog = case_file(tmp_path, "inv.v", DEMO["verilog"].read_text().replace(
        "sg13g2_nand3_1 u3 (.A(e), .B(n1), .C(c), .Y(n3));", "sg13g2_inv_2 u3 (.A(e), .Y(n3));"))
    with pytest.raises(DesignError, match=r"u3.*sg13g2_inv_2|sg13g2_inv_2.*u3"):
        write(tmp_path, DEMO, verilog=verilog)
    assert not (tmp_path / "sdf").exists()


def test_unsupported_sdc_command_named_with_line(tmp_path):
    lines = DEMO["sdc"].read_text().splitlines()
    lines.insert(3, "set_false_path -from [get_ports a]")
    sdc = case_file(tmp_path, "bad.sdc", "\n".join(lines) + "\n")
    with pytest.raises(SdcError, match=r"bad\.sdc:4: unsupported command set_false_path"):
        write(tmp_path, DEMO, sdc=sdc)
    assert not (tmp_path / "sdf").exists()


def test_net_missing_from_profile(tmp_path):
    profile = case_file(tmp_path, "profile.toml", DEMO["profile"].read_text().replace(
        "default = 0.5", 'default = "none"'))
    with pytest.raises(CalculatorError, match="net c has no signal probability"):
        write(tmp_path, DEMO, profile=profile)
    assert not (tmp_path / "sdf").exists()


def test_unsettled_loop_names_nets(tmp_path):
    with pytest.raises(CalculatorError, match="loop through nets n0, n1, tap did not settle within 1 rounds"):
        write(tmp_path, RING, max_rounds=1)
    assert not (tmp_path / "sdf").exists()


def test_verilog_syntax_error(tmp_path):
    verilog = case_file(tmp_path, "broken.v", DEMO["verilog"].read_text().replace(".Y(n3));", ".Y(n3))"))
    with pytest.raises(DesignError, match="broken.v"):
        write(tmp_path, DEMO, verilog=verilog)
    assert not (tmp_path / "sdf").exists()


def test_command_line_reports_error(tmp_path, capsys):
    lines = DEMO["sdc"].read_text().splitlines()
    lines.insert(0, "set_max_delay 1.0 -to [get_ports y]")
    sdc = case_file(tmp_path, "bad.sdc", "\n".join(lines) + "\n")
    out = tmp_path / "sdf"
    code = cli.main(["sdf", "--verilog", str(DEMO["verilog"]), "--sdc", str(sdc), "--profile", str(DEMO["profile"]),
                     "--ageing", str(AGEING), "--build", str(BUILD), "--out", str(out)])
    assert code == 2
    assert "bad.sdc:1: unsupported command set_max_delay" in capsys.readouterr().err
    assert not out.exists()
