"""The drift that the aged library writes against two ngspice runs, fresh and aged, of a lone deck."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from aldrift import ageing, deck, kit
from liberty_groups import default_group
from lone_deck import run_edge

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLEW, LOAD = 0.174, 0.0648
# drift limit: a quarter of the simulated drift, with a floor for the small falling drift
SHARE, FLOOR_PS = 0.25, 0.3


def table_entry(path, cell, pin, table):
    """Entry of the kit grid point (SLEW, LOAD), which every refined grid keeps."""
    values = default_group(parse_liberty(path.read_text()), cell, pin).get_group(table)
    index_1 = list(np.asarray(values.get_array("index_1")).ravel())
    index_2 = list(np.asarray(values.get_array("index_2")).ravel())
    return float(np.asarray(values.get_array("values"))[index_1.index(SLEW), index_2.index(LOAD)])


@pytest.mark.parametrize("table, input_edge, output_edge", [("cell_rise", "fall", "rise"),
                                                            ("cell_fall", "rise", "fall")])
def test_ten_year_drift_of_nand3(table, input_edge, output_edge, tmp_path):
    cell, pin, side = "sg13g2_nand3_1", "A", {"B": 1, "C": 1}
    subckt = kit.read_subcircuit(cell)
    model = ageing.read_ageing(CASES / "ageing.toml")
    profile = ageing.read_profile(CASES / "library_profile.toml")
    shifts = ageing.library_shifts(model, profile.supply, subckt, max(profile.times), "tt", tmp_path)
    aged = tmp_path / "aged.sp"
    aged.write_text(deck.aged_netlist(subckt, dict(zip((device.name for device in subckt.devices), shifts))))

    fresh_ps = run_edge(cell, pin, side, input_edge, output_edge, SLEW, LOAD, tmp_path / "fresh",
                        needs=("delay",))["delay"] * 1e12
    aged_ps = run_edge(cell, pin, side, input_edge, output_edge, SLEW, LOAD, tmp_path / "aged",
                       needs=("delay",), netlist=aged)["delay"] * 1e12
    simulated = aged_ps - fresh_ps

    written = (table_entry(ROOT / "libraries" / "tt_aged_10y" / "aldrift_tt_aged_10y.lib", cell, pin, table)
               - table_entry(ROOT / "libraries" / "tt" / "aldrift_tt.lib", cell, pin, table)) * 1e3
    limit = max(SHARE * abs(simulated), FLOOR_PS)
    assert abs(written - simulated) <= limit, (
        f"{table} drift after ten years: library {written:.3f} ps, ngspice {simulated:.3f} ps "
        f"(fresh {fresh_ps:.2f} ps), limit {limit:.3f} ps")
