"""A lone single-edge deck of a kit cell, written apart from the arc bench, as a second simulation."""

import os
import re
import subprocess
from pathlib import Path
from string import Template

from aldrift import kit, ngspice

DECK = Path(__file__).parent / "cases" / "lone_edge.sp"
VDD = 1.2


class _AtTemplate(Template):
    delimiter = "@"


def run_edge(cell, pin, side, input_edge, output_edge, slew_ns, load_pf, folder, step_ps=0.05, stop_ns=1.5,
             needs=("delay", "slew", "charge"), netlist=None, crossing="last"):
    """Delay and slew (s) and the input charge (C) of one edge at tt, with thresholds typed by hand.

    netlist replaces the kit's SPICE file, for an aged subcircuit under the kit cell's name.
    crossing picks which output crossing is measured (last, or 1 for the first).
    """
    subckt = kit.read_subcircuit(cell)
    output = kit.read_cell(cell).outputs[0].name
    ramp_ps = slew_ns / 0.6 * 1e3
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
    rising = input_edge == "rise"
    slew_from, slew_to = (0.24, 0.96) if output_edge == "rise" else (0.96, 0.24)
    text = _AtTemplate(DECK.read_text()).substitute(
        cell=cell, netlist=netlist or kit.spice_netlist(), start=f"{0 if rising else VDD:g}",
        end=f"{VDD if rising else 0:g}", end_time=f"{20 + ramp_ps:.6g}p", sides="\n".join(sides),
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
