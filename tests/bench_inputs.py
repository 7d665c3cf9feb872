"""The kit's view of a cell and its measured drive, as the arc bench tests need them."""

from aldrift import characterise, kit


def bench_inputs(cell_name, folder):
    subckt = kit.read_subcircuit(cell_name)
    cell = kit.read_cell(cell_name)
    header = kit.read_header("tt")
    arcs = kit.arcs_of(cell)
    index_1, index_2 = characterise.cell_grid(cell, arcs)
    drives = characterise.cell_drives(subckt, cell, arcs, "tt", header, index_1, index_2, folder)
    return subckt, cell, arcs, header, drives
