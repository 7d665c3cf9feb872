"""A lone single-edge deck of a kit cell, written apart from the arc bench, as a second simulation."""

import csv
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from aldrift import kit, ngspice

DECK = Path(__file__).parent / "cases" / "lone_edge.sp"
WAVEFORM = Path(__file__).resolve().parents[1] / "aldrift" / "waveforms" / "tt.csv"
VDD = 1.2


class _AtTemplate(Template):
    delimiter = "@"


def driver_points(input_edge, slew_ns, start_ps=20.0, shortest_ps=0.25):
    """PWL points (ps, V) of our driver waveform at tt, read from its committed table on their own.

    The nearest row of the table (the lower on a tie) is scaled so that its 20 to 80 % time is
    slew_ns, and never to last less than shortest_ps.
    """
    rows = [row for row in csv.reader(WAVEFORM.read_text().splitlines()) if row and not row[0].startswith("#")]
    heading, shares = None, None
    slews, times = [], []
    for row in rows:
        if row[0] == "edge":
            heading = [float(value) for value in row[3:]]
        elif row[0] == input_edge:
            # each edge has a heading of its own
            shares = np.array(heading)
            slews.append(float(row[1]))
            times.append([float(value) for value in row[3:]])
    row = np.array(times[int(np.argmin(np.abs(np.array(slews) - slew_ns)))])
    lower, upper = (0.2, 0.8) if input_edge == "rise" else (0.8, 0.2)
    span = abs(np.interp(upper, shares, row) - np.interp(lower, shares, row))
    scale = max(slew_ns / span, shortest_ps * 1e-3 / (row[-1] - row[0]))
    volts = VDD * shares if input_edge == "rise" else VDD * (1 - shares)
    return [(start_ps + (time - row[0]) * scale * 1e3, volt) for time, volt in zip(row, volts)]


def run_edge(cell, pin, side, input_edge, output_edge, slew_ns, load_pf, folder, step_ps=0.05, stop_ns=1.5,
             needs=("delay", "slew", "charge"), netlist=None, crossing="last", shortest_ps=0.25):
    """Delay and slew (s) and the input charge (C) of one edge at tt, with thresholds typed by hand.

    netlist replaces the kit's SPICE file, for an aged subcircuit under the kit cell's name.
    crossing picks which output crossing is measured (last, or 1 for the first). The input edge is
    our driver waveform, and an edge faster than shortest_ps is that row scaled to last shortest_ps.
    """
    subckt = kit.read_subcircuit(cell)
    output = kit.read_cell(cell).outputs[0].name
    points = driver_points(input_edge, slew_ns, shortest_ps=shortest_ps)
    ramp_ps = points[-1][0] - points[0][0]
    nets, sides = [], []
    for port in subckt.ports:
        if port == pin:
            nets.append("in")
        elif port == output:
            nets.append("out")
        elif port in ("VDD", "VSS"):
            nets.append(port.lower())
        else:
            nets.append(f"side_{port}")
            sides.append(f"v_{port} side_{port} 0 {VDD * side[port]:g}")
    slew_from, slew_to = (0.24, 0.96) if output_edge == "rise" else (0.96, 0.24)
    text = _AtTemplate(DECK.read_text()).substitute(
        cell=cell, netlist=netlist or kit.spice_netlist(),
        points=" ".join(f"{time:.9g}p {volt:.6g}" for time, volt in points), sides="\n".join(sides),
        ports=" ".join(nets), load=f"{load_pf:.6g}p", step=f"{step_ps:g}p",
        stop=f"{stop_ns + ramp_ps / 1e3:.6g}n", input_edge=input_edge, output_edge=output_edge,
        slew_from=f"{slew_from:g}", slew_to=f"{slew_to:g}", crossing=crossing)

    folder = ngspice.prepare_folder(Path(folder) / f"{pin}_{input_edge}")
    (folder / "lone.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(delay|slew|charge)\s*=\s*(\S+)", result.stdout, re.M))
    missing = set(needs) - set(found)
    assert not missing, f"lone deck of {cell} {pin} {input_edge} did not measure {sorted(missing)}"
    return {key: float(found[key]) for key in needs}
