"""Sign of the charge on the rising and falling capacitance runs of the arc bench."""

from aldrift import characterise, deck, kit, ngspice

CELL = "sg13g2_nand3_1"


def test_falling_run_returns_charge(tmp_path):
    subckt = kit.read_subcircuit(CELL)
    cell = kit.read_cell(CELL)
    arcs = kit.arcs_of(cell)
    state = ("A", {"B": 1, "C": 1})
    assert state in characterise.capacitance_states(cell)

    text = deck.arc_bench(subckt, cell, arcs, [], "tt", kit.read_header("tt"),
                          drives=[deck.PROBE_DRIVE] * len(arcs), capacitance_pins=[state])
    [value], _, _ = ngspice.run(text, tmp_path / "run", 1, 4, tmp_path / "cache")
    assert value is not ngspice.FAILED

    # i(v_A) counts current into the source's plus node, so charge drawn by the rising edge
    # reads negative and charge returned on the falling edge positive
    rise, fall = value[:2]
    assert rise < 0 < fall, f"rising run {rise * 1e15:.4f} fC, falling run {fall * 1e15:.4f} fC"
