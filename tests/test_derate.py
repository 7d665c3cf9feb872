"""Derate factors: the centre, the greatest over arcs, the table checks, the CSV, OpenSTA's lines and ngspice."""

import os
import re
import shutil
import subprocess
from functools import lru_cache
from types import SimpleNamespace

import numpy as np
import pytest

from aldrift import ageing, calculator, cli, deck, kit, ngspice
from aldrift.studies import derate
from bench_inputs import bench_inputs
from design_runs import AGEING, BUILD, CASES, ROOT, TEN_YEARS

PROFILE = CASES / "library_profile.toml"
PATH_CASE = CASES / "path"
EDGE_CASE = CASES / "derate_edge"
LIBERTY = BUILD / "lib" / "tt" / "aldrift_tt.lib"
TABLES = ROOT / "reports" / "derate"
CELL = "sg13g2_nand3_1"
# A factor against the ratio of two arc bench runs. The grid centre at the library's ten-year
# state is a training point of the fit, so the other two cases sit at states that were not trained.
RATIO_CASES = [(CELL, TEN_YEARS, 0.5), (CELL, TEN_YEARS, 0.0), ("sg13g2_a22oi_1", 1e6, 0.8)]
RATIO_PCT = 0.2


@lru_cache(maxsize=None)
def library(cell):
    return calculator.load_library([cell], "tt", BUILD)[cell]


@lru_cache(maxsize=None)
def table(cell):
    return derate.cell_table(library(cell), ageing.read_ageing(AGEING), ageing.read_profile(PROFILE), "tt", BUILD)


# centre of the kit grid
@pytest.mark.parametrize("values, middle", [((1.0, 2.0, 3.0), 2.0), ((1.0, 2.0, 3.0, 4.0), 2.0), ((5.0,), 5.0)])
def test_centre_takes_the_middle_entry(values, middle):
    assert derate.centre(values) == middle


def test_centre_of_nothing_fails():
    with pytest.raises(derate.DerateError):
        derate.centre([])


def test_centre_of_the_kit_grid():
    # seven entries, so the fourth
    timing = library(CELL)
    assert derate.centres(timing) == [(0.3294, 0.0648)] * len(timing.arcs)


# greatest over arcs and edges
class Model:
    """A surrogate stand-in: fixed (rise, fall) delays in ns, fresh at zero shifts and aged otherwise."""

    def __init__(self, fresh, aged):
        self.fresh, self.aged = fresh, aged

    def predict(self, rows, targets):
        assert targets == ("cell_rise", "cell_fall")
        return np.array([self.aged if any(rows[0][2:]) else self.fresh])


def stand_in(*models):
    arcs = [kit.Arc("cell", f"A{number}", "Y", (), "negative_unate") for number in range(len(models))]
    return SimpleNamespace(arcs=arcs, models=list(models), cell=SimpleNamespace(name="cell"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_over_arcs_in_either_order(order):
    models = [Model((0.1, 0.1), (0.102, 0.101)), Model((0.1, 0.1), (0.101, 0.103))]
    timing = stand_in(*(models[index] for index in order))
    found = derate.factor(timing, (0.01,), [(0.1, 0.01)] * 2)
    assert found.value == pytest.approx(1.03)
    assert found.edge == "fall"
    assert found.arc == timing.arcs[order.index(1)].name


@pytest.mark.parametrize("rise, fall, edge", [((0.2, 0.21), (0.2, 0.202), "rise"), ((0.2, 0.202), (0.2, 0.21), "fall")])
def test_greatest_over_edges_in_either_order(rise, fall, edge):
    timing = stand_in(Model((rise[0], fall[0]), (rise[1], fall[1])))
    found = derate.factor(timing, (0.01,), [(0.1, 0.01)])
    assert found.edge == edge
    assert found.value == pytest.approx(1.05)


def test_zero_shifts_give_exactly_one():
    timing = library(CELL)
    points = derate.centres(timing)
    assert derate.factor(timing, (0.0,) * len(timing.subckt.devices), points).value == 1.0


@pytest.mark.parametrize("fresh", [0.0, -0.01, float("nan")])
def test_fresh_delay_not_positive_fails(fresh):
    timing = stand_in(Model((0.1, 0.1), (0.101, 0.101)), Model((0.1, fresh), (0.101, 0.101)))
    with pytest.raises(derate.DerateError, match="not positive"):
        derate.factor(timing, (0.01,), [(0.1, 0.01)] * 2)


# checks
def test_floor_is_the_allowance_over_the_fresh_delay():
    found = derate.Factor(1.0, "arc", "rise", 0.1, 0.1)
    assert derate.floor(found) == pytest.approx(0.999)


@pytest.mark.parametrize("value, passed", [(0.99901, True), (0.99899, False), (1.02, True)])
def test_factor_against_its_floor(value, passed):
    check = derate.check_factor("cell", TEN_YEARS, 0.5, derate.Factor(value, "arc", "rise", 0.1, 0.1 * value))
    assert check.passed is passed
    assert check.limit == pytest.approx(0.999)
    assert check.measured == value


@pytest.mark.parametrize("value, passed", [(1.0, True), (1.0 + 1e-12, False), (1.0 - 1e-12, False)])
def test_factor_at_zero_time_is_exactly_one(value, passed):
    check = derate.check_factor("cell", 0.0, 0.5, derate.Factor(value, "arc", "rise", 0.1, 0.1 * value))
    assert check.passed is passed
    assert check.limit == 1.0


def test_table_of_a_cell_passes_its_checks():
    found = table(CELL)
    assert len(found.times) >= 13
    assert found.probabilities == tuple(step / 10 for step in range(11))
    checks = derate.check_table(found)
    arcs = len(library(CELL).arcs)
    assert len(checks) == len(found.times) * 11 * (1 + 2 * arcs)
    assert [derate.describe(check) for check in checks if not check.passed] == []
    # ten years do slow the cell, so the zero-time check can fail
    assert found.factors[(TEN_YEARS, 0.5)].value > 1.01


def test_problems_name_every_failed_check():
    checks = [derate.Check("cell", "factor at 0 s, p 0.5 (arc rise)", 1.1, 1.0, False),
              derate.Check("cell", "factor at 1000 s, p 0.5 (arc rise)", 1.0, 0.999, True)]
    assert derate.Tables([], checks, []).problems == [
        "derate cell factor at 0 s, p 0.5 (arc rise): 1.100000 must be exactly 1.000000"]


# the floor on every arc
@pytest.mark.parametrize("aged, passed", [(0.1 - 0.099e-3, True), (0.1 - 0.101e-3, False), (0.1, True)])
def test_stack_delay_against_the_allowance(aged, passed):
    check = derate.check_stack("cell", TEN_YEARS, 0.5, derate.ArcDelay("cell:A->Y:none", "rise", 0.1, aged))
    assert check.passed is passed
    assert check.limit == -0.1
    assert "cell:A->Y:none rise" in check.what


def test_failed_stack_floor_is_described():
    check = derate.check_stack("cell", TEN_YEARS, 0.0, derate.ArcDelay("cell:A->Y:none", "fall", 0.1, 0.0998))
    assert derate.describe(check) == ("derate cell stack floor at 3.15576e+08 s, p 0.0 (cell:A->Y:none fall): "
                                      "-0.2000 ps against the fresh delay, below the floor -0.1000 ps")


def test_conducting_stacks_of_nand3():
    timing = library(CELL)
    masks = derate.stack_masks(timing)
    kinds = [device.kind for device in timing.subckt.devices]
    rise = [kind for kind, keep in zip(kinds, masks[(0, "rise")]) if keep]
    fall = [kind for kind, keep in zip(kinds, masks[(0, "fall")]) if keep]
    assert rise == ["pmos"]
    assert fall == ["nmos"] * 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_either_order(order):
    delays = [derate.ArcDelay("a", "rise", 0.1, 0.10002), derate.ArcDelay("b", "fall", 0.1, 0.10001)]
    tables = [derate.Table("cell", "tt", (1.0,), (0.5,), {}, {(1.0, 0.5): [delays[index] for index in order]})]
    cell, time, probability, found = derate.least_margin(tables)
    assert (cell, time, probability, found.arc) == ("cell", 1.0, 0.5, "b")


def test_table_without_stack_delays_fails():
    table = small_table()
    with pytest.raises(derate.DerateError, match="no stack delays"):
        derate.check_table(table)


def flipped_pmos(stresses):
    return tuple(-stress.mean if stress.kind == "pmos" else stress.mean for stress in stresses)


def test_pmos_sign_flip_is_caught_by_the_stack_floor(monkeypatch):
    # the table factor takes the worst arc, which the NMOS stack still slows, so its own floor passes
    monkeypatch.setattr(ageing, "mean_shifts", flipped_pmos)
    found = derate.cell_table(library(CELL), ageing.read_ageing(AGEING), ageing.read_profile(PROFILE), "tt", BUILD)
    checks = derate.check_table(found)
    factors = [check for check in checks if check.what.startswith("factor")]
    stacks = [check for check in checks if check.what.startswith("stack floor")]
    assert all(check.passed for check in factors)
    failed = [check for check in stacks if not check.passed]
    assert failed and all(" rise)" in check.what for check in failed)
    assert any(f"at {TEN_YEARS:.6g} s, p 0.5" in check.what for check in failed)


# CSV
def small_table():
    factors = {(time, probability): derate.Factor(1 + time * 1e-9 + probability * 1e-3, "arc", "rise", 0.1, 0.1)
               for time in (0.0, 1e3, TEN_YEARS) for probability in derate.PROBABILITIES}
    return derate.Table("sg13g2_nand3_1", "tt", (0.0, 1e3, TEN_YEARS), derate.PROBABILITIES, factors)


def test_table_written_and_read_back(tmp_path):
    [path] = derate.write_tables([small_table()], "aldrift verify", tmp_path)
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by `aldrift verify`")
    assert "the value at the centre and not a bound" in first and "1.2264" in first
    found = derate.read_table(path)
    assert found[(TEN_YEARS, 0.5)] == pytest.approx(1 + TEN_YEARS * 1e-9 + 0.5e-3, abs=1e-6)
    assert len(found) == 33


GARBLES = [("stress_time_s,", "time,"), ("1.315576", "1.3x5576"), (",1.000500", ""), ("# generated by", "#"),
           ("\n1000,", "\n1e9,"), ("1.000000", "-1.000000"), ("1.000000", "nan")]


@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_table_fails(old, new, tmp_path):
    [path] = derate.write_tables([small_table()], "aldrift verify", tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(derate.DerateError):
        derate.read_table(path)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="not found"):
        derate.read_table(tmp_path / "sg13g2_nand3_1.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(derate.DerateError):
        derate.read_table(tmp_path / "empty.csv")


# OpenSTA lines
def copy_tables(folder):
    for cell in cli.CELLS:
        shutil.copy(TABLES / f"{cell}.csv", folder / f"{cell}.csv")


def test_cell_lines_from_the_tables_read_by_opensta(tmp_path):
    copy_tables(tmp_path)
    profile = ageing.read_profile(PROFILE)
    paths = derate.write_cells(list(cli.CELLS), profile, "aldrift derate --cells", tmp_path / "out", tmp_path)
    assert len(paths) == len(profile.times)
    lines = paths[-1].read_text().splitlines()
    assert "late factors only, every pin at p 0.5" in lines[0] and "aldrift derate --verilog" in lines[0]
    expected = derate.read_table(tmp_path / f"{CELL}.csv")[(TEN_YEARS, 0.5)]
    assert lines[1] == f"set_timing_derate -cell_delay -late {expected:.6f} [get_lib_cells {{*/{CELL}}}]"
    for path in paths:
        derate.sta_read(LIBERTY, path)


def test_cell_lines_fail_on_a_garbled_table(tmp_path):
    copy_tables(tmp_path)
    victim = tmp_path / "sg13g2_mux2_1.csv"
    text = victim.read_text()
    assert "\nstress_time_s,0.0,0.1," in text
    victim.write_text(text.replace("\nstress_time_s,0.0,0.1,", "\nstress_time_s;0.0;0.1;"))
    with pytest.raises(derate.DerateError, match="mux2_1"):
        derate.write_cells(list(cli.CELLS), ageing.read_profile(PROFILE), "aldrift derate --cells", tmp_path / "out",
                           tmp_path)


def test_cell_lines_fail_on_a_missing_table(tmp_path):
    copy_tables(tmp_path)
    (tmp_path / "sg13g2_buf_8.csv").unlink()
    with pytest.raises(derate.DerateError, match="not found"):
        derate.write_cells(list(cli.CELLS), ageing.read_profile(PROFILE), "aldrift derate --cells", tmp_path / "out",
                           tmp_path)


def test_opensta_warning_on_an_unknown_cell_fails(tmp_path):
    path = tmp_path / "unknown.tcl"
    path.write_text(derate.tcl_text([derate.cell_line("sg13g2_nokit_1", 1.01)], "test"))
    with pytest.raises(derate.DerateError, match="not found"):
        derate.sta_read(LIBERTY, path)


# the edge that OpenSTA's -rise selects
def edge_delays(output):
    """{(title, input edge, output edge): ns or None} from derate_edge/edge.tcl."""
    found = {}
    for block in re.split(r"^== ", output, flags=re.M)[1:]:
        heading, _, body = block.partition("\n")
        title, start, end = heading.split()
        if "No paths found." in body:
            found[(title, start, end)] = None
            continue
        match = re.search(r"^y \(output\)\s+\S+\s+(\S+)\s+\S+\s+\(", body, re.M)
        assert match, f"no arrival for {heading}: {body}"
        found[(title, start, end)] = float(match.group(1))
    assert len(found) == 8, output
    return found


@pytest.mark.parametrize("top, sense", [("edge_inv", "negative_unate"), ("edge_buf", "positive_unate")])
def test_opensta_rise_selects_the_input_edge(top, sense):
    environment = dict(os.environ, ALDRIFT_LIBERTY=str(LIBERTY), ALDRIFT_VERILOG=str(EDGE_CASE / "edge.v"),
                       ALDRIFT_TOP=top)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(EDGE_CASE / "edge.tcl")],
                            capture_output=True, text=True, timeout=derate.STA_TIMEOUT_S, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"warning|error", output, re.I), output
    found = edge_delays(output)
    # one arc per input edge, each to the output edge its sense gives
    timed = {(start, end) for (title, start, end), delay in found.items() if title == "plain" and delay is not None}
    assert timed == {(deck.input_edge(sense, end), end) for end in derate.EDGES}
    for start, end in timed:
        before, after = found[("plain", start, end)], found[("derated", start, end)]
        if start == "rise":
            assert abs(after - 2 * before) <= 2e-6, f"{top} {start} to {end}: {before} then {after}"
        else:
            assert after == before, f"{top} {start} to {end}: {before} then {after}"
    # so the rising output's factor goes on the line of the input edge that makes it
    moved = [end for start, end in timed if start == "rise"]
    assert moved == ["fall" if sense == "negative_unate" else "rise"]


def design_factors(profile):
    return derate.design_factors(PATH_CASE / "path.v", PATH_CASE / "path.sdc", profile, AGEING, "tt", BUILD,
                                 top="path")


@lru_cache(maxsize=None)
def path_factors():
    return design_factors(PATH_CASE / "profile.toml")


def test_instance_lines_read_by_opensta(tmp_path):
    found = path_factors()
    paths = derate.write_design(found, "aldrift derate", tmp_path)
    assert len(paths) == 4
    assert found.idle == [] and found.lineless == []
    lines = paths[-1].read_text().splitlines()
    assert "-rise and -fall name the edge at each arc's input" in lines[0]
    assert len(lines) == 1 + 4 * len(found.design.instances)
    # u1 inverts, so its rising output is on the -fall lines
    u1 = found.factors[TEN_YEARS]["u1"].output
    assert lines[1:5] == [f"set_timing_derate -cell_delay -rise -late {u1['fall'].late.value:.6f} [get_cells {{u1}}]",
                          f"set_timing_derate -cell_delay -rise -early {u1['fall'].early.value:.6f} [get_cells {{u1}}]",
                          f"set_timing_derate -cell_delay -fall -late {u1['rise'].late.value:.6f} [get_cells {{u1}}]",
                          f"set_timing_derate -cell_delay -fall -early {u1['rise'].early.value:.6f} [get_cells {{u1}}]"]
    # u6 does not
    u6 = found.factors[TEN_YEARS]["u6"].output
    assert lines[-4:] == [f"set_timing_derate -cell_delay -rise -late {u6['rise'].late.value:.6f} [get_cells {{u6}}]",
                          f"set_timing_derate -cell_delay -rise -early {u6['rise'].early.value:.6f} [get_cells {{u6}}]",
                          f"set_timing_derate -cell_delay -fall -late {u6['fall'].late.value:.6f} [get_cells {{u6}}]",
                          f"set_timing_derate -cell_delay -fall -early {u6['fall'].early.value:.6f} [get_cells {{u6}}]"]
    for path in paths:
        derate.sta_read(LIBERTY, path, PATH_CASE / "path.v", "path")


@lru_cache(maxsize=None)
def path_run():
    return calculator.run_design(PATH_CASE / "path.v", PATH_CASE / "path.sdc", PATH_CASE / "profile.toml", AGEING,
                                 "tt", BUILD, top="path")


@pytest.mark.parametrize("instance", ["u3", "u4"])
def test_instance_factors_are_the_calculators_own_ratios(instance):
    run = path_run()
    found = path_factors().factors[TEN_YEARS][instance].output
    fresh, aged = run.states[0.0], run.states[TEN_YEARS]
    ratios = {edge: [] for edge in derate.EDGES}
    for index, arc in enumerate(run.library[run.design.instances[instance].cell].arcs):
        if fresh.enabled[(instance, index)]:
            for edge in derate.EDGES:
                ratios[edge].append(aged.delays[(instance, index)][edge][0] / fresh.delays[(instance, index)][edge][0])
    for edge in derate.EDGES:
        assert ratios[edge]
        assert found[edge].late.value == max(ratios[edge])
        assert found[edge].early.value == min(ratios[edge])
        assert found[edge].late.edge == found[edge].early.edge == edge


def test_output_edges_of_an_instance_drift_apart():
    # a factor over both edges gave u3's falling output its rising output's drift
    found = path_factors().factors[TEN_YEARS]["u3"].output
    assert found["rise"].late.value - found["fall"].late.value > 0.02


def test_zero_stress_time_gives_exactly_one(tmp_path):
    found = path_factors()
    for factors in found.factors[0.0].values():
        assert [ratio.value for ratio in factors.ratios] == [1.0] * len(factors.ratios)
    zero = derate.DesignDerate(found.design, {0.0: found.factors[0.0]}, [], [])
    [path] = derate.write_design(zero, "aldrift derate", tmp_path)
    lines = path.read_text().splitlines()[1:]
    assert len(lines) == 4 * len(found.design.instances)
    assert all(" 1.000000 " in line for line in lines)


def test_zero_stress_time_not_at_the_fresh_state_fails(monkeypatch):
    run = path_run()
    aged = SimpleNamespace(**{**run.states[0.0].__dict__, "delays": run.states[TEN_YEARS].delays})
    stand = SimpleNamespace(design=run.design, constraints=run.constraints, library=run.library,
                            states={0.0: aged})
    with pytest.raises(derate.DerateError, match="zero stress time"):
        derate.run_factors(stand)


def state(delays, enabled):
    """A calculator Timing stand-in: delays {(instance, arc index): {edge: (ns, slew ns)}}."""
    return SimpleNamespace(delays=delays, enabled=enabled)


def two_arc_design(senses=("negative_unate", "negative_unate")):
    arcs = [kit.Arc("cell", f"A{number}", "Y", (), sense) for number, sense in enumerate(senses)]
    timing = SimpleNamespace(arcs=arcs, cell=SimpleNamespace(name="cell"))
    design = SimpleNamespace(instances={"i1": SimpleNamespace(cell="cell")})
    return design, {"cell": timing}


def delays(values):
    return {("i1", index): {edge: (value, 0.05) for edge, value in zip(derate.EDGES, pair)}
            for index, pair in enumerate(values)}


ENABLED = {("i1", 0): True, ("i1", 1): True}


def two_arc_factors(fresh, aged, senses=("negative_unate", "negative_unate"), enabled=ENABLED):
    design, library = two_arc_design(senses)
    return derate.state_factors(design, library, state(delays(fresh), enabled), state(delays(aged), enabled))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_late_and_early_per_output_edge_in_either_order(order):
    # arc 0 sets the rising output's late and the falling output's early, arc 1 the other two
    fresh = [(0.1, 0.2), (0.1, 0.2)]
    aged = [(0.103, 0.19), (0.102, 0.196)]
    found = two_arc_factors([fresh[index] for index in order], [aged[index] for index in order])["i1"]
    first, second = f"cell:A{order.index(0)}->Y:none", f"cell:A{order.index(1)}->Y:none"
    rise, fall = found.output["rise"], found.output["fall"]
    assert (rise.late.value, rise.late.arc) == (pytest.approx(1.03), first)
    assert (rise.early.value, rise.early.arc) == (pytest.approx(1.02), second)
    assert (fall.late.value, fall.late.arc) == (pytest.approx(0.98), second)
    assert (fall.early.value, fall.early.arc) == (pytest.approx(0.95), first)
    # both arcs invert, so OpenSTA's -fall carries the rising output
    assert found.opensta == {"rise": fall, "fall": rise}


def test_lines_per_edge_and_sense():
    found = two_arc_factors([(0.1, 0.2), (0.1, 0.2)], [(0.103, 0.19), (0.102, 0.196)])
    assert derate.instance_lines(found) == [
        "set_timing_derate -cell_delay -rise -late 0.980000 [get_cells {i1}]",
        "set_timing_derate -cell_delay -rise -early 0.950000 [get_cells {i1}]",
        "set_timing_derate -cell_delay -fall -late 1.030000 [get_cells {i1}]",
        "set_timing_derate -cell_delay -fall -early 1.020000 [get_cells {i1}]"]


def test_arcs_of_both_senses_share_each_line():
    # a rising input makes the positive arc's rising output and the negative arc's falling output
    found = two_arc_factors([(0.1, 0.2), (0.1, 0.2)], [(0.103, 0.19), (0.102, 0.196)],
                            senses=("positive_unate", "negative_unate"))["i1"]
    rise, fall = found.opensta["rise"], found.opensta["fall"]
    assert [(rise.late.arc, rise.late.edge), (rise.early.arc, rise.early.edge)] == [
        ("cell:A0->Y:none", "rise"), ("cell:A1->Y:none", "fall")]
    assert (rise.late.value, rise.early.value) == (pytest.approx(1.03), pytest.approx(0.98))
    assert [(fall.late.arc, fall.late.edge), (fall.early.arc, fall.early.edge)] == [
        ("cell:A1->Y:none", "rise"), ("cell:A0->Y:none", "fall")]
    assert (fall.late.value, fall.early.value) == (pytest.approx(1.02), pytest.approx(0.95))


def test_edge_that_no_enabled_arc_starts_gets_no_line(tmp_path):
    fresh, aged = delays([(0.1, 0.2), (0.1, 0.2)]), delays([(0.103, 0.19), (0.102, 0.196)])
    for key in fresh:
        del fresh[key]["rise"], aged[key]["rise"]
    design, library = two_arc_design()
    found = derate.state_factors(design, library, state(fresh, ENABLED), state(aged, ENABLED))
    assert list(found["i1"].output) == ["fall"] and list(found["i1"].opensta) == ["rise"]
    assert derate.lineless(found) == [("i1", "fall")]
    assert [line.split()[2:4] for line in derate.instance_lines(found)] == [["-rise", "-late"], ["-rise", "-early"]]


def test_edge_in_one_state_only_fails():
    fresh, aged = delays([(0.1, 0.2), (0.1, 0.2)]), delays([(0.103, 0.19), (0.102, 0.196)])
    del aged[("i1", 1)]["fall"]
    design, library = two_arc_design()
    with pytest.raises(derate.DerateError, match="a fall output delay in one state and not the other"):
        derate.state_factors(design, library, state(fresh, ENABLED), state(aged, ENABLED))


def test_bounds_of_nothing_fails():
    with pytest.raises(derate.DerateError):
        derate.bounds([])


def test_command_names_the_edges_without_a_line(monkeypatch, tmp_path, capsys):
    found = two_arc_factors([(0.1, 0.2), (0.1, 0.2)], [(0.103, 0.19), (0.102, 0.196)])
    design = SimpleNamespace(name="stand_in")
    monkeypatch.setattr(derate, "design_factors",
                        lambda *args, **kwargs: derate.DesignDerate(design, {TEN_YEARS: found}, [], [("i1", "fall")]))
    monkeypatch.setattr(derate, "sta_read", lambda *args, **kwargs: "")
    assert cli.main(["derate", "--verilog", "x.v", "--sdc", "x.sdc", "--profile", "x.toml",
                     "--out", str(tmp_path)]) == 0
    assert "1 instance edges start no enabled arc and get no line: i1 -fall" in capsys.readouterr().out


def test_disabled_arc_is_left_out():
    # the disabled arc would set both factors, and its fresh delay is not even positive
    enabled = {("i1", 0): True, ("i1", 1): False}
    found = two_arc_factors([(0.1, 0.2), (-0.01, 0.2)], [(0.101, 0.202), (0.5, 0.01)], enabled=enabled)["i1"]
    assert [ratio.arc for ratio in found.ratios] == ["cell:A0->Y:none"] * 2
    assert found.output["rise"].late.value == pytest.approx(1.01)
    assert found.output["fall"].early.value == pytest.approx(1.01)


def test_instance_with_every_arc_disabled_gets_no_factor():
    design, library = two_arc_design()
    enabled = {("i1", 0): False, ("i1", 1): False}
    timing = state(delays([(0.1, 0.2), (0.1, 0.2)]), enabled)
    assert derate.state_factors(design, library, timing, timing) == {}


def test_arc_held_by_a_constant_sets_no_factor():
    # u1 holds B and C at 1 by set_case_analysis, so only its arc from A times anything
    run = path_run()
    found = path_factors().factors[TEN_YEARS]["u1"]
    arcs = run.library[run.design.instances["u1"].cell].arcs
    enabled = [arc.name for index, arc in enumerate(arcs) if run.states[0.0].enabled[("u1", index)]]
    assert len(enabled) == 1 and enabled[0].split(":")[1].startswith("A->")
    assert {ratio.arc for ratio in found.ratios} == {enabled[0]}


@pytest.mark.parametrize("fresh", [0.0, -0.004, float("nan")])
def test_instance_fresh_delay_not_positive_fails(fresh):
    with pytest.raises(derate.DerateError, match=r"instance i1 cell:A1->Y:none fall: fresh delay .* not positive"):
        two_arc_factors([(0.1, 0.2), (0.1, fresh)], [(0.101, 0.202), (0.101, 0.2)])


def test_table_is_the_value_at_the_grid_centre():
    # buf_8 at ten years and p 0.5, against the greatest surrogate ratio at the centre by hand
    timing = library("sg13g2_buf_8")
    model, profile = ageing.read_ageing(AGEING), ageing.read_profile(PROFILE)
    stresses = ageing.cell_stress(model, timing.subckt, dict.fromkeys(timing.inputs, 0.5), TEN_YEARS,
                                  profile.supply, "tt", BUILD)
    shifts = ageing.mean_shifts(stresses)
    zero = (0.0,) * len(shifts)
    ratios = [timing.timing(index, *derate.arc_centre(timing.cell, arc), shifts, edge)[0]
              / timing.timing(index, *derate.arc_centre(timing.cell, arc), zero, edge)[0]
              for index, arc in enumerate(timing.arcs) for edge in derate.EDGES]
    assert table("sg13g2_buf_8").factors[(TEN_YEARS, 0.5)].value == pytest.approx(max(ratios), rel=1e-12)
    assert derate.arc_centre(timing.cell, timing.arcs[0]) == (0.3294, 0.5184)


def test_profile_without_a_probability_or_default_fails(tmp_path):
    text = (PATH_CASE / "profile.toml").read_text().replace("default = 0.5", 'default = "none"')
    profile = tmp_path / "profile.toml"
    profile.write_text(text)
    with pytest.raises(calculator.CalculatorError, match="no signal probability"):
        design_factors(profile)


def test_command_without_a_design_or_cells_fails(capsys):
    assert cli.main(["derate", "--verilog", str(PATH_CASE / "path.v")]) == 2
    assert "--sdc" in capsys.readouterr().err


# the factor against ngspice
@pytest.mark.parametrize("cell_name, time, probability", RATIO_CASES)
def test_factor_against_two_ngspice_runs(cell_name, time, probability, tmp_path):
    timing = library(cell_name)
    found = table(cell_name).factors[(time, probability)]
    model, profile = ageing.read_ageing(AGEING), ageing.read_profile(PROFILE)
    stresses = ageing.cell_stress(model, timing.subckt, dict.fromkeys(timing.inputs, probability), time,
                                  profile.supply, "tt", BUILD)
    shifts = ageing.mean_shifts(stresses)
    index = [arc.name for arc in timing.arcs].index(found.arc)
    slew, load = derate.arc_centre(timing.cell, timing.arcs[index])

    subckt, cell, arcs, header, drives = bench_inputs(cell_name, tmp_path)
    assert [arc.name for arc in arcs] == [arc.name for arc in timing.arcs]
    points = [deck.Point(index, slew, load, (0.0,) * len(shifts), "check"),
              deck.Point(index, slew, load, tuple(shifts), "check")]
    text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives)
    values, _, _ = ngspice.run(text, tmp_path / "run", len(points), 4, tmp_path / "cache")
    assert all(value is not ngspice.FAILED for value in values)
    column = 0 if found.edge == "rise" else 1
    fresh, aged = values[0][column] * 1e12, values[1][column] * 1e12
    ratio = aged / fresh
    error = (found.value / ratio - 1) * 100
    assert abs(error) <= RATIO_PCT, (
        f"{found.arc} {found.edge} at {time:g} s, p {probability}: factor {found.value:.6f} "
        f"({found.fresh * 1e3:.3f} to {found.aged * 1e3:.3f} ps), ngspice {ratio:.6f} ({fresh:.3f} to {aged:.3f} ps), "
        f"{error:+.3f} %, limit {RATIO_PCT} %")
    print(f"factor {found.value:.6f} ({found.fresh * 1e3:.3f} to {found.aged * 1e3:.3f} ps), ngspice {ratio:.6f} "
          f"({fresh:.3f} to {aged:.3f} ps), {error:+.3f} %")


def test_table_is_not_a_bound_off_the_centre():
    # the counter-example that the tables' first line cites, at the slowest slew and least load of the grid
    timing = library("sg13g2_inv_1")
    model, profile = ageing.read_ageing(AGEING), ageing.read_profile(PROFILE)
    shifts = ageing.mean_shifts(ageing.cell_stress(model, timing.subckt, {"A": 0.5}, TEN_YEARS, profile.supply,
                                                   "tt", BUILD))
    fresh = timing.timing(0, 2.5074, 0.001, (0.0,) * len(shifts), "rise")[0]
    aged = timing.timing(0, 2.5074, 0.001, shifts, "rise")[0]
    assert round(aged / fresh, 4) == 1.2264
    assert round(table("sg13g2_inv_1").factors[(TEN_YEARS, 0.5)].value, 4) == 1.0255
