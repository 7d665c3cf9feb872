from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from aldrift import kit
from aldrift.drift import DriftError, drift_bound, library_drift, surrogate_drift
from aldrift.surrogate import TARGETS

STATE = (0.02, 0.03)
DEVICES = ("MN0", "MP0")
ARC = kit.Arc("cellx", "A", "Y", (("B", 1),), "negative_unate")


class Surrogate:
    """Fixed values (ns) per slew, with the drift added to any row that carries a shift."""

    def __init__(self, fresh, drift):
        self.fresh, self.drift = fresh, drift

    def predict(self, rows):
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        return np.array([np.add(self.fresh[row[0]], self.drift[row[0]] if np.any(row[2:]) else 0.0)
                         for row in rows])


def point(kind, slew, load, state, values, pair=-1, arc=ARC.name, status="ok"):
    row = {"arc": arc, "kind": kind, "round": 0, "pair": pair, "slew": slew, "load": load}
    row.update({f"dvth_{device}": shift for device, shift in zip(DEVICES, state)})
    row.update(dict(zip(TARGETS, values)))
    row["status"] = status
    return row


def pair_case(pairs):
    """pairs: (slew ns, fresh ns, measured drift ps, modelled drift ps), one aged hold-out and twin each."""
    rows = [point("grid", 0.1, 0.01, (0.0, 0.0), (0.05,) * 4),
            point("holdout", 0.2, 0.02, (0.01, -0.01), (0.06,) * 4)]
    fresh, drift = {}, {}
    for number, (slew, fresh_ns, measured_ps, modelled_ps) in enumerate(pairs):
        rows.append(point("holdout", slew, 0.05, STATE, (fresh_ns + measured_ps * 1e-3,) * 4, pair=number))
        rows.append(point("twin", slew, 0.05, (0.0, 0.0), (fresh_ns,) * 4, pair=number))
        fresh[slew], drift[slew] = (fresh_ns,) * 4, (modelled_ps * 1e-3,) * 4
    result = SimpleNamespace(arcs=[ARC], surrogates=[Surrogate(fresh, drift)], aged={3.15576e7: STATE})
    return result, pd.DataFrame(rows)


# the bound
@pytest.mark.parametrize("simulated, aged, bound", [
    (10.0, 50.0, 2.5),       # a quarter of the drift
    (-10.0, -50.0, 2.5),
    (0.4, 50.0, 0.3),        # the floor
    (0.4, 1000.0, 1.0),      # 0.1 % of the aged value
])
def test_bound_terms(simulated, aged, bound):
    assert drift_bound(simulated, aged) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("simulated, aged, bound", [(10.0, 50.0, 2.5), (0.4, 50.0, 0.3), (0.4, 1000.0, 1.0)])
@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_error_at_the_bound(simulated, aged, bound, share, passed):
    result, frame = pair_case([(0.3, (aged - simulated) * 1e-3, simulated, simulated + share * bound)])
    rows = surrogate_drift(result, frame)
    assert [row.target for row in rows] == list(TARGETS)
    for row in rows:
        assert row.bound_ps == pytest.approx(bound, rel=1e-9)
        assert row.error_ps == pytest.approx(share * bound, rel=1e-6)
        assert row.passed is passed


def test_negative_delay_is_a_value():
    result, frame = pair_case([(2.5, -0.02, 1.0, 1.1)])
    rows = surrogate_drift(result, frame)
    assert all(row.passed for row in rows)
    assert rows[0].aged_ps == pytest.approx(-19.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_in_either_order(order):
    pairs = [(0.3, 0.05, 2.0, 2.1), (0.6, 0.05, 2.0, 2.25)]
    result, frame = pair_case([pairs[i] for i in order])
    row = surrogate_drift(result, frame)[0]
    assert row.pair == order.index(1)
    assert row.modelled_ps == pytest.approx(2.25)
    assert row.error_ps == pytest.approx(0.25)


def test_drift_of_several_arcs():
    result, frame = pair_case([(0.3, 0.05, 2.0, 2.0)])
    other = kit.Arc("cellx", "B", "Y", (("A", 1),), "negative_unate")
    copy = frame.assign(arc=other.name)
    result.arcs.append(other)
    result.surrogates.append(result.surrogates[0])
    rows = surrogate_drift(result, pd.concat([frame, copy], ignore_index=True))
    assert [row.arc for row in rows] == [ARC.name] * 4 + [other.name] * 4


def spoil_pairs(frame, result):
    aged = (frame.kind == "holdout") & (frame.pair == 0)
    twin = frame.kind == "twin"
    return {
        "no twin": lambda: frame[~twin],
        "no partner": lambda: frame[~aged],
        "failed twin": lambda: frame.assign(status=np.where(twin, "failed", "ok")),
        "shared pair": lambda: pd.concat([frame, frame[twin]], ignore_index=True),
        "moved twin": lambda: frame.assign(slew=np.where(twin, 0.31, frame.slew)),
        "shifted twin": lambda: frame.assign(dvth_MN0=np.where(twin, 0.01, frame.dvth_MN0)),
        "unpaired aged point": lambda: pd.concat([frame, frame[aged].assign(pair=-1)], ignore_index=True),
        "no pairs": lambda: frame[~aged & ~twin],
        "no measurement": lambda: frame.assign(cell_rise=np.where(twin, np.nan, frame.cell_rise)),
    }


@pytest.mark.parametrize("spoil", ["no twin", "no partner", "failed twin", "shared pair", "moved twin",
                                   "shifted twin", "unpaired aged point", "no pairs", "no measurement"])
def test_bad_pairs_raise(spoil):
    result, frame = pair_case([(0.3, 0.05, 2.0, 2.0)])
    with pytest.raises(DriftError, match="cellx"):
        surrogate_drift(result, spoil_pairs(frame, result)[spoil]())


def test_no_surrogate_raises():
    result, frame = pair_case([(0.3, 0.05, 2.0, 2.0)])
    result.surrogates = [None]
    with pytest.raises(DriftError, match="no surrogate"):
        surrogate_drift(result, frame)


# the written library
INDEX_1 = (0.0186, 0.174, 2.5074)
INDEX_2 = (0.001, 0.0648, 0.3)
WRITTEN_1 = (0.0186, 0.0966, 0.174, 2.5074)
WRITTEN_2 = (0.001, 0.0234, 0.0648, 0.3)
CORNERS = [(slew, load) for slew in (INDEX_1[0], INDEX_1[-1]) for load in (INDEX_2[0], INDEX_2[-1])]
SHIFTS = {"tt_aged_1y": (0.004, 0.006), "tt_aged_10y": (0.01, 0.015)}


def a21oi():
    pins = {name: kit.Pin(name, "input") for name in ("A1", "A2", "B1")}
    groups = [kit.TimingGroup(related_pin, "negative_unate", "combinational", when, None,
                              np.array(INDEX_1), np.array(INDEX_2), "t", {})
              for related_pin, when in (("A1", None), ("B1", "(!A1)"))]
    pins["Y"] = kit.Pin("Y", "output", function="!((A1*A2)+B1)", timing=groups)
    cell = kit.Cell("cellx", 1.0, None, pins)
    return cell, SimpleNamespace(arcs=kit.arcs_of(cell), surrogates=[None] * 5)


def timing(arc, slew, load, years):
    """Made-up measurement (ns): the two B1 states under !A1 trade places between targets and with age."""
    base = {"A1": (0.05, 0.04, 0.06, 0.05), "B1:A10A20": (0.05, 0.06, 0.08, 0.04),
            "B1:A10A21": (0.06, 0.05, 0.07, 0.05), "B1:A11A20": (0.09, 0.09, 0.09, 0.09)}[arc]
    rate = {"A1": 0.3, "B1:A10A20": 1.5, "B1:A10A21": 0.2, "B1:A11A20": 2.0}[arc]
    return tuple(value + 0.1 * slew + load + rate * 1e-3 * years for value in base)


def arc_key(arc):
    key = arc.name.split(":")[1].split("->")[0]
    return key if key != "B1" else key + ":" + arc.name.split(":")[2]


def measured_frame(cell, result, swap=False):
    """Grid points at zero shift and corner points at every aged state, for every arc."""
    names = {arc.name: arc_key(arc) for arc in result.arcs if arc.pin in ("A1", "B1")}
    if swap:
        names = {name: {"B1:A10A20": "B1:A10A21", "B1:A10A21": "B1:A10A20"}.get(key, key)
                 for name, key in names.items()}
    rows = []
    for name, key in names.items():
        for slew, load in CORNERS:
            rows.append(point("grid", slew, load, (0.0, 0.0), timing(key, slew, load, 0), arc=name))
            for corner, state in SHIFTS.items():
                rows.append(point("corner", slew, load, state, timing(key, slew, load, years(corner)), arc=name))
    return pd.DataFrame(rows)


def years(corner):
    return {"tt": 0, "tt_aged_1y": 1, "tt_aged_10y": 10}[corner]


def slowest(keys, slew, load, corner):
    return np.max([timing(key, slew, load, years(corner)) for key in keys], axis=0)


GROUPS = (("A1", None, ("A1",)), ("B1", "(!A1)", ("B1:A10A20", "B1:A10A21")))


def write_library(path, corner, gain=1.0, cell="cellx", groups=GROUPS, index_1=WRITTEN_1):
    """A written library whose drift is gain times the slowest measured drift at every entry."""
    lines = [f"library (aldrift_{corner}) {{", '  time_unit : "1ns";', f"  cell ({cell}) {{",
             "    pin (Y) {", '      direction : "output";']
    for related_pin, when, keys in groups:
        lines += ["      timing () {", f'        related_pin : "{related_pin}";']
        if when:
            lines.append(f'        when : "{when}";')
        for column, target in enumerate(TARGETS):
            values = [[slowest(keys, slew, load, "tt")[column]
                       + gain * (slowest(keys, slew, load, corner) - slowest(keys, slew, load, "tt"))[column]
                       for load in WRITTEN_2] for slew in index_1]
            lines += [f"        {target} (t) {{",
                      f'          index_1 ("{", ".join(f"{value:g}" for value in index_1)}");',
                      f'          index_2 ("{", ".join(f"{value:g}" for value in WRITTEN_2)}");',
                      "          values ( \\",
                      ", \\\n".join(f'            "{", ".join(f"{value:.9g}" for value in row)}"' for row in values)
                      + " \\", "          );", "        }"]
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def libraries(tmp_path, gain=1.0, **options):
    fresh = write_library(tmp_path / "fresh.lib", "tt", **options)
    aged = {corner: (write_library(tmp_path / f"{corner}.lib", corner, gain, **options), state)
            for corner, state in SHIFTS.items()}
    return fresh, aged


def test_right_drift_passes(tmp_path):
    cell, result = a21oi()
    rows = library_drift(result, measured_frame(cell, result), cell, *libraries(tmp_path))
    # one drift row and one aged value row per group, corner and target
    assert len(rows) == 2 * len(SHIFTS) * len(TARGETS) * 2
    assert {row.group for row in rows} == {"A1->Y", "B1->Y when (!A1)"}
    assert all(row.passed for row in rows)
    ten_year = [row for row in rows if row.aged_corner == "tt_aged_10y" and row.group == "A1->Y"]
    assert ten_year[0].simulated_ps == pytest.approx(3.0)


def test_library_a_sixth_of_the_drift_off_fails_on_its_value(tmp_path):
    # A library written at a neighbouring stress time is off by 16 to 21 % of the drift, inside the
    # drift bound's quarter. Its aged entries then miss their own aged runs by more than 0.3 ps.
    cell, result = a21oi()
    rows = library_drift(result, measured_frame(cell, result), cell, *libraries(tmp_path, 0.84))
    ten_year = [row for row in rows if row.aged_corner == "tt_aged_10y" and row.group == "A1->Y"]
    assert all(row.passed for row in ten_year if not row.target.endswith("value"))
    assert not all(row.passed for row in ten_year if row.target.endswith("value"))


@pytest.mark.parametrize("gain", [0.0, 2.0])
def test_zero_or_twice_the_drift_fails(tmp_path, gain):
    cell, result = a21oi()
    rows = library_drift(result, measured_frame(cell, result), cell, *libraries(tmp_path, gain))
    failed = {(row.group, row.aged_corner) for row in rows if not row.passed}
    assert ("A1->Y", "tt_aged_10y") in failed
    assert ("B1->Y when (!A1)", "tt_aged_10y") in failed


@pytest.mark.parametrize("swap", [False, True])
def test_group_takes_the_slowest_state_of_each_table(tmp_path, swap):
    cell, result = a21oi()
    rows = library_drift(result, measured_frame(cell, result, swap), cell, *libraries(tmp_path))
    drifts = {row.target: row.simulated_ps for row in rows
              if row.group == "B1->Y when (!A1)" and row.aged_corner == "tt_aged_10y"}
    # cell_rise: the slowest state moves from A10A21 (60 ps) to A10A20 (50 + 15 ps)
    assert drifts["cell_rise"] == pytest.approx(5.0)
    assert drifts["cell_fall"] == pytest.approx(15.0)
    assert drifts["rise_transition"] == pytest.approx(15.0)
    assert drifts["fall_transition"] == pytest.approx(5.0)
    assert all(row.passed for row in rows)


def test_library_of_one_state_fails(tmp_path):
    cell, result = a21oi()
    one_state = (GROUPS[0], ("B1", "(!A1)", ("B1:A10A21",)))
    rows = library_drift(result, measured_frame(cell, result), cell, *libraries(tmp_path, groups=one_state))
    assert not all(row.passed for row in rows if row.group == "B1->Y when (!A1)")


def test_bad_libraries_and_points_raise(tmp_path):
    cell, result = a21oi()
    frame = measured_frame(cell, result)
    fresh, aged = libraries(tmp_path)
    cases = {
        "is missing": (frame, tmp_path / "none.lib", aged),
        "cells named": (frame, write_library(tmp_path / "other.lib", "tt", cell="celly"), aged),
        "timing groups": (frame, write_library(tmp_path / "short.lib", "tt", groups=GROUPS[:1]), aged),
        "no entry at 2.5074": (frame, write_library(tmp_path / "cut.lib", "tt", index_1=WRITTEN_1[:3]), aged),
        "0 in the point file": (frame.drop(index=frame.index[frame.kind == "corner"][0]), fresh, aged),
        "2 in the point file": (pd.concat([frame, frame[frame.kind == "grid"][:1]], ignore_index=True), fresh, aged),
        "failed in ngspice": (frame.assign(status=np.where(frame.kind == "grid", "failed", "ok")), fresh, aged),
        "no aged library": (frame, fresh, {}),
    }
    for message, (points, fresh_lib, aged_libs) in cases.items():
        with pytest.raises(DriftError, match=message):
            library_drift(result, points, cell, fresh_lib, aged_libs)
    missing_aged = {**aged, "tt_aged_3y": (tmp_path / "tt_aged_3y.lib", (0.007, 0.01))}
    with pytest.raises(DriftError, match="is missing"):
        library_drift(result, frame, cell, fresh, missing_aged)
