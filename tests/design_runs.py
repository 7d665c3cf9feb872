"""The calculator on the test design and the three-stage ring, run once per test session."""

from functools import lru_cache
from pathlib import Path

from aldrift import ageing, calculator, deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
AGEING = CASES / "ageing.toml"
DEMO = {"verilog": CASES / "design" / "calc_demo.v", "sdc": CASES / "design" / "calc_demo.sdc",
        "profile": CASES / "design" / "profile.toml", "top": "calc_demo"}
RING = {"verilog": CASES / "ring3" / "ring3.v", "sdc": CASES / "ring3" / "ring3.sdc",
        "profile": CASES / "ring3" / "profile.toml", "top": "ring3"}
TWO_STAGE = {"verilog": CASES / "two_stage" / "two_stage.v", "sdc": CASES / "two_stage" / "two_stage.sdc",
             "profile": CASES / "two_stage" / "profile.toml", "top": "two_stage"}
CASES_BY_NAME = {"demo": DEMO, "ring": RING, "two_stage": TWO_STAGE}
TEN_YEARS = 3.15576e8


@lru_cache(maxsize=None)
def run(name):
    case = CASES_BY_NAME[name]
    return calculator.run_design(case["verilog"], case["sdc"], case["profile"], AGEING, "tt", BUILD, top=case["top"])


def aged_netlist(name, instance, folder):
    """The aged subcircuit of one instance of a test design at its ten-year mean shifts."""
    result = run(name)
    subckt = result.library[result.design.instances[instance].cell].subckt
    shifts = ageing.mean_shifts(result.stresses[TEN_YEARS][instance])
    path = Path(folder) / f"{instance}.sp"
    path.write_text(deck.aged_netlist(subckt, dict(zip((device.name for device in subckt.devices), shifts))))
    return path
