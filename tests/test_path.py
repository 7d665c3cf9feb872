"""The six-cell path study: its checks, OpenSTA's report and entries, the bench's step and a hand sum."""

import math
import re
from functools import lru_cache
from types import SimpleNamespace

import numpy as np
import pytest

from aldrift.studies import path
from design_runs import AGEING, BUILD, ROOT, TEN_YEARS

CASE = {**path.PATH_CASE, **{key: ROOT / path.PATH_CASE[key] for key in ("verilog", "sdc", "profile")}}
LIBERTY = BUILD / "lib" / "tt" / "aldrift_tt.lib"
STATES = ["sg13g2_nand3_1:A->Y:B1C1", "sg13g2_a22oi_1:A1->Y:A21B10B20", "sg13g2_o21ai_1:A1->Y:A20B11",
          "sg13g2_xnor2_1:A->Y:B1", "sg13g2_mux2_1:A0->X:A11S0", "sg13g2_buf_8:A->X:none"]
# the IOPATH entry that OpenSTA takes for each stage under the case analysis, None for the plain one
TAKEN = {"u1": None, "u2": None, "u3": None, "u4": "(B == 1'b1)", "u5": None, "u6": None}
# a step four times finer may move the path delay and every stage delay by no more than this
STEP_TOLERANCE_PS = 0.1


@lru_cache(maxsize=None)
def subject():
    return path.read_subject(CASE, AGEING, "tt", BUILD)


@pytest.fixture(scope="module")
def sdfs(tmp_path_factory):
    return path.write_sdfs(subject(), tmp_path_factory.mktemp("sdf"))


@pytest.fixture(scope="module")
def sta_text(sdfs):
    return path.sta_output(subject(), LIBERTY, sdfs[TEN_YEARS])


# path delay, 10 % of ngspice's
@pytest.mark.parametrize("value, passed", [(100.0, True), (109.99, True), (110.01, False), (90.01, True),
                                           (89.99, False), (200.0, False)])
def test_path_check_bound(value, passed):
    check = path.check_path(value, 100.0)
    assert check.passed is passed
    assert check.bound == pytest.approx(10.0)


@pytest.mark.parametrize("value, reference", [(0.0, 100.0), (100.0, 0.0), (-100.0, 100.0), (100.0, -100.0),
                                              (math.nan, 100.0), (100.0, math.nan), (math.inf, 100.0),
                                              (100.0, math.inf)])
def test_path_check_refuses_garbled_values(value, reference):
    with pytest.raises(path.PathError):
        path.check_path(value, reference)


@pytest.mark.parametrize("value, passed", [(50.0099, True), (50.0101, False), (49.9901, True), (49.9899, False)])
def test_annotation_check_bound(value, passed):
    assert path.check_annotation(value, 50.0).passed is passed


@pytest.mark.parametrize("value, reference", [(math.nan, 50.0), (50.0, math.inf)])
def test_annotation_check_refuses_garbled_values(value, reference):
    with pytest.raises(path.PathError):
        path.check_annotation(value, reference)


@pytest.mark.parametrize("errors, picked", [((4.0, -6.0), -6.0), ((-6.0, 4.0), -6.0), ((6.0, -4.0), 6.0),
                                            ((-4.0, 6.0), 6.0), ((1.0, 3.0, 2.0), 3.0), ((2.0, 3.0, 1.0), 3.0)])
def test_worst_takes_the_largest_error_in_either_order(errors, picked):
    rows = [SimpleNamespace(error_pct=error) for error in errors]
    assert path.worst(rows).error_pct == picked


def test_worst_of_nothing_fails():
    with pytest.raises(path.PathError):
        path.worst([])


def test_problems_name_every_miss():
    inside, outside = path.check_path(105.0, 100.0), path.check_path(111.0, 100.0)
    stage = SimpleNamespace(stage=SimpleNamespace(instance="u2"), opensta=50.02, calculator=50.0,
                            annotation=path.check_annotation(50.02, 50.0))
    rows = [path.PathRow("fresh", 0.0, "rise", 105.0, 100.0, inside),
            path.PathRow("tt_aged_10y", TEN_YEARS, "fall", 111.0, 100.0, outside, [stage])]
    study = path.PathStudy(rows, [], 2e-12, {}, 0.05, {}, 2, False)
    assert study.problems == [
        "path at tt_aged_10y, fall input: OpenSTA 111.00 ps against ngspice's 100.00 ps (+11.00 %), limit 10 %",
        "path at tt_aged_10y, fall input: OpenSTA times u2 at 50.020 ps, the calculator at 50.000 ps"]
    whole, stage_miss = study.misses
    assert (whole.arc, whole.target, whole.point, whole.measured, whole.predicted, whole.limit) == (
        "path", "fall input", "tt_aged_10y", 100.0, 111.0, 10.0)
    assert whole.error == pytest.approx(11.0)
    assert (stage_miss.arc, stage_miss.measured, stage_miss.predicted) == ("path u2", 50.0, 50.02)
    assert stage_miss.limit == path.ANNOTATION_PS


# the design
def test_side_inputs_fix_the_intended_states():
    found = subject()
    assert [stage.arc for stage in found.stages] == STATES
    assert [stage.instance for stage in found.stages] == ["u1", "u2", "u3", "u4", "u5", "u6"]
    # three inverting stages, so each input edge reaches the output turned over
    assert found.edges("rise") == ["rise", "fall", "rise", "fall", "fall", "fall", "fall"]
    state = found.run.states[0.0]
    assert state.slews["in"] == {"rise": 0.1, "fall": 0.1}
    assert state.loads["out"]["rise"] == pytest.approx(0.05)


def test_bench_ties_side_inputs_to_the_rails():
    text = path.bench_deck(subject(), path.bench_runs()[:1])
    instances = dict(re.findall(r"^x(u\d) (.*) \S+_aged$", text, re.M))
    assert instances == {"u1": "n1 in vdd vdd vdd vss", "u2": "n2 n1 vdd vss vss vdd vss",
                         "u3": "n3 n2 vss vdd vdd vss", "u4": "n4 n3 vdd vdd vss", "u5": "n5 n4 vdd vss vdd vss",
                         "u6": "out n5 vdd vss"}
    assert re.search(r"^cload_out out 0 5e-14$", text, re.M)


def test_bench_refuses_an_input_that_is_not_held():
    found = subject()
    constants = dict(found.run.states[0.0].constants)
    del constants["xnor_b"]
    run = SimpleNamespace(design=found.run.design, constraints=found.run.constraints, stresses=found.run.stresses,
                          states={0.0: SimpleNamespace(constants=constants)})
    loose = path.Subject(run, found.stages, found.start, found.end, found.corner, found.case)
    with pytest.raises(path.PathError, match="xnor_b"):
        path.bench_deck(loose, path.bench_runs()[:1])


# OpenSTA's report
def test_report_parsed(sta_text):
    paths = path.read_sta(subject(), sta_text)
    state = subject().run.states[TEN_YEARS]
    for edge, found in paths.items():
        out_edge = subject().edges(edge)[-1]
        assert found.delay == pytest.approx(state.arrivals["out"][out_edge], abs=2e-6)


@pytest.mark.parametrize("old, new", [
    ("data arrival time", "data arrival"),
    ("(sg13g2_a22oi_1)", "[sg13g2_a22oi_1]"),
    ("Startpoint: in (input port)", "Startpoint: nand_b (input port)"),
    ("Endpoint: out (output port)", "Endpoint: n5 (internal pin)"),
    ("== path fall", "== path"),
    ("== annotation", "== notes"),
    ("cell arcs", "arcs"),
])
def test_garbled_report_fails(sta_text, old, new):
    assert old in sta_text
    with pytest.raises(path.PathError):
        path.read_sta(subject(), sta_text.replace(old, new, 1))


def test_report_with_a_stray_line_fails(sta_text):
    garbled = re.sub(r"^(.*u3/Y.*)$", r"\1\n   stray words here", sta_text, count=1, flags=re.M)
    with pytest.raises(path.PathError, match="unparsed line"):
        path.read_sta(subject(), garbled)


def test_report_through_other_cells_fails(sta_text):
    with pytest.raises(path.PathError, match="times the path through"):
        path.read_sta(subject(), sta_text.replace("u4/Y", "u9/Y"))


def test_empty_report_fails():
    with pytest.raises(path.PathError):
        path.read_sta(subject(), "")


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(path.PathError, match="not found"):
        path.run_sta(subject(), LIBERTY, tmp_path / "none.sdf")


def test_garbled_sdf_fails(sdfs, tmp_path):
    broken = tmp_path / "broken.sdf"
    broken.write_text(sdfs[0.0].read_text().replace("(IOPATH A Y", "(IOPATH A Y (", 1))
    with pytest.raises(path.PathError):
        path.run_sta(subject(), LIBERTY, broken)


def test_sdf_without_an_instance_fails(sdfs, tmp_path):
    text = sdfs[0.0].read_text()
    start = text.index('  (CELL\n    (CELLTYPE "sg13g2_o21ai_1")')
    end = text.index("\n  (CELL\n", start) + 1
    short = tmp_path / "short.sdf"
    short.write_text(text[:start] + text[end:])
    with pytest.raises(path.PathError, match="annotated"):
        path.run_sta(subject(), LIBERTY, short)


# the ten-year derate file on the fresh Liberty
@pytest.fixture(scope="module")
def derated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("derate")
    derate_path, factors = path.write_derate(subject(), TEN_YEARS, folder)
    output = path.sta_output(subject(), LIBERTY, derate_path, path.DERATE_SCRIPT, "ALDRIFT_DERATE", "derate file")
    return output, factors


def test_derate_scales_each_stage_by_its_own_factor(derated):
    output, factors = derated
    plain, scaled = path.read_derated(subject(), output)
    assert set(factors) == {stage.instance for stage in subject().stages}
    for edge in path.EDGES:
        for before, after in zip(plain[edge].stages, scaled[edge].stages):
            # both delays are printed to 1e-6 ns and the factor to 1e-6; the factor is the stage output edge's
            expected = before.delay * factors[before.instance].output[before.edge].late.value
            assert abs(after.delay - expected) <= 2e-6, f"{edge} {before.instance}: {after.delay} against {expected}"
        assert scaled[edge].delay > plain[edge].delay


@pytest.mark.parametrize("old, new", [("== derated path fall", "== derated fall"), ("== path rise", "== rise"),
                                      ("u4/Y", "u9/Y")])
def test_garbled_derate_report_fails(derated, old, new):
    output, _ = derated
    assert old in output
    with pytest.raises(path.PathError):
        path.read_derated(subject(), output.replace(old, new, 1))


def test_missing_derate_file_fails(tmp_path):
    with pytest.raises(path.PathError, match="not found"):
        path.run_derated(subject(), LIBERTY, tmp_path / "none.tcl")


def test_derate_file_that_opensta_warns_on_fails(tmp_path):
    broken = tmp_path / "broken.tcl"
    broken.write_text("set_timing_derate -cell_delay -late 1.02 [get_cells {u9}]\n")
    with pytest.raises(path.PathError):
        path.run_derated(subject(), LIBERTY, broken)


def test_derate_rows_need_both_edges_at_the_time():
    check = path.check_path(100.0, 100.0)
    rows = [path.PathRow("fresh", 0.0, edge, 100.0, 100.0, check) for edge in path.EDGES]
    rows.append(path.PathRow("tt_aged_10y", TEN_YEARS, "rise", 100.0, 100.0, check))
    sta = {edge: SimpleNamespace(delay=0.1) for edge in path.EDGES}
    with pytest.raises(path.PathError, match="one per input edge"):
        path.derate_rows(rows, sta, sta, TEN_YEARS)


def test_derate_rows_need_the_fresh_row():
    check = path.check_path(100.0, 100.0)
    rows = [path.PathRow("tt_aged_10y", TEN_YEARS, edge, 100.0, 100.0, check) for edge in path.EDGES]
    rows.append(path.PathRow("fresh", 0.0, "rise", 100.0, 100.0, check))
    sta = {edge: SimpleNamespace(delay=0.1) for edge in path.EDGES}
    with pytest.raises(path.PathError, match="no fresh path row for a fall input"):
        path.derate_rows(rows, sta, sta, TEN_YEARS)


def test_derate_drift_is_against_its_own_fresh_figure():
    check = path.check_path(100.0, 100.0)
    rows = [path.PathRow("fresh", 0.0, edge, 200.0, 210.0, check) for edge in path.EDGES]
    rows += [path.PathRow("tt_aged_10y", TEN_YEARS, edge, 206.0, 220.5, check) for edge in path.EDGES]
    plain = {edge: SimpleNamespace(delay=0.25) for edge in path.EDGES}
    derated = {edge: SimpleNamespace(delay=0.26) for edge in path.EDGES}
    [row, _] = path.derate_rows(rows, plain, derated, TEN_YEARS)
    assert row.drifts() == pytest.approx((10.0, 6.0, 10.5))
    assert row.drifts_pct() == pytest.approx((4.0, 3.0, 5.0))


# which entry OpenSTA takes, and a sum by hand
def iopath_entries(text):
    """{instance: [(condition or None, source, (rise, fall) ps)]} in file order."""
    entries = {}
    for block in re.split(r"\(CELL\s*\n", text)[1:]:
        instance = re.search(r"\(INSTANCE (\S+)\)", block).group(1)
        found = re.findall(r"^\s+(?:\(COND (.+?) )?\(IOPATH (\S+|\(\w+ \w+\)) \w+ \(([-\d.]+)\) \(([-\d.]+)\)\)",
                           block, re.M)
        entries[instance] = [(condition or None, source, (float(rise), float(fall)))
                             for condition, source, rise, fall in found]
    return entries


def test_opensta_takes_the_entry_of_the_case_state(sdfs, tmp_path):
    # every entry gets a value of its own, so the delay that OpenSTA reports names the entry it took
    text = sdfs[0.0].read_text()
    marks, lines = {}, []
    for line in text.splitlines():
        if "(INSTANCE" in line:
            instance, number = line.split()[1].rstrip(")"), 0
        if "IOPATH" in line:
            number += 1
            values = iter((1000.0 * number + 1, 1000.0 * number + 2))
            line = re.sub(r"\(-?[\d.]+\)", lambda _: f"({next(values):.3f})", line)
            marks[(instance, number)] = line
        lines.append(line)
    marked = tmp_path / "marked.sdf"
    marked.write_text("\n".join(lines) + "\n")
    paths, _ = path.parse_output(path.sta_output(subject(), LIBERTY, marked), "in", "out")
    for edge, found in paths.items():
        for stage in found.stages:
            value = round(stage.delay * 1e3)
            line = marks[(stage.instance, value // 1000)]
            assert value % 1000 == (1 if stage.edge == "rise" else 2)
            condition = re.search(r"\(COND (.+?) \(IOPATH", line)
            assert (condition.group(1) if condition else None) == TAKEN[stage.instance], line


def test_path_delay_is_the_sum_of_iopaths_by_hand(sdfs, sta_text):
    entries = iopath_entries(sdfs[TEN_YEARS].read_text())
    paths = path.read_sta(subject(), sta_text)
    for edge, found in paths.items():
        total = 0.0
        for stage, out_edge in zip(subject().stages, subject().edges(edge)[1:]):
            taken = [values for condition, source, values in entries[stage.instance]
                     if source == stage.pin and condition == TAKEN[stage.instance]]
            assert len(taken) == 1, stage.instance
            total += taken[0][0 if out_edge == "rise" else 1]
        assert abs(found.delay * 1e3 - total) <= 0.01, f"{edge}: OpenSTA {found.delay * 1e3:.4f} ps, sum {total:.4f} ps"


# transistor-level bench
def test_step_against_a_step_four_times_finer(tmp_path):
    found = subject()
    runs = [path.BenchRun("fresh", 0.0, "fall")]
    (coarse,), _, _, _ = path.run_bench(found, runs, tmp_path / "coarse", step_s=path.STEP_S)
    (fine,), _, _, _ = path.run_bench(found, runs, tmp_path / "fine", step_s=path.STEP_S / 4)
    nets = found.nets
    for first, second in [(nets[0], nets[-1])] + list(zip(nets, nets[1:])):
        moved = ((coarse[second].crossing - coarse[first].crossing)
                 - (fine[second].crossing - fine[first].crossing)) * 1e12
        assert abs(moved) <= STEP_TOLERANCE_PS, f"{first} to {second}: {moved:+.4f} ps"


LEVELS = {"threshold": 0.6, "slew_lower": 0.24, "slew_upper": 0.96}


def test_net_figures_by_hand():
    time = np.linspace(0, 200e-12, 201)
    rising = np.clip(time / 100e-12, 0, 1) * 1.2
    figures = path.net_figures(time, rising, "rise", LEVELS, "a")
    assert figures.crossing == pytest.approx(50e-12)
    assert figures.slew == pytest.approx(60e-12)
    falling = path.net_figures(time, 1.2 - rising, "fall", LEVELS, "a")
    assert falling.crossing == pytest.approx(50e-12)
    with pytest.raises(path.PathError):
        path.net_figures(time, 1.2 - rising, "rise", LEVELS, "a")


@pytest.mark.parametrize("wave", [
    lambda time: np.full_like(time, 0.1),
    lambda time: np.where((time > 40e-12) & (time < 60e-12), 0.9, np.where(time > 100e-12, 1.2, 0.0)),
    lambda time: np.clip(time / 100e-12, 0, 1) * 0.7,
])
def test_net_that_does_not_switch_once_fails(wave):
    time = np.linspace(0, 200e-12, 201)
    with pytest.raises(path.PathError):
        path.net_figures(time, wave(time), "rise", LEVELS, "a")


def waveform_file(folder, found, edge, stage_ps=50.0):
    """Ramps of 100 ps, each path net 50 ps after the one before, in wrdata's form."""
    time = np.linspace(0, 1000e-12, 1001)
    columns = [time]
    for number, net_edge in enumerate(found.edges(edge)):
        ramp = np.clip((time - number * stage_ps * 1e-12) / 100e-12, 0, 1) * 1.2
        columns.append(ramp if net_edge == "rise" else 1.2 - ramp)
    data = folder / "path_0.data"
    header = " ".join(["time"] + [f"v({net})" for net in found.nets])
    np.savetxt(data, np.column_stack(columns), header=header, comments="")
    return data


def test_waveform_must_agree_with_the_measured_delay(tmp_path):
    found = subject()
    bench = path.BenchRun("fresh", 0.0, "rise")
    data = waveform_file(tmp_path, found, "rise")
    figures = path.read_run(found, bench, data, 300e-12, "tt")
    assert figures["out"].crossing - figures["in"].crossing == pytest.approx(300e-12)
    with pytest.raises(path.PathError, match="path delay"):
        path.read_run(found, bench, data, 300.02e-12, "tt")


def test_missing_or_garbled_waveform_fails(tmp_path):
    found = subject()
    bench = path.BenchRun("fresh", 0.0, "rise")
    with pytest.raises(path.PathError):
        path.read_run(found, bench, tmp_path / "path_0.data", 300e-12, "tt")
    data = waveform_file(tmp_path, found, "rise")
    data.write_text(data.read_text().replace("v(n3)", "v(n9)"))
    with pytest.raises(path.PathError):
        path.read_run(found, bench, data, 300e-12, "tt")


@pytest.mark.parametrize("values", [None, (-1e12, 0.0)])
def test_unmeasured_run_fails(values):
    with pytest.raises(path.PathError):
        path.measured_delay(values, 0)
