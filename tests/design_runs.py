"""The calculator on the test design and the three-stage ring, run once per test session."""

from functools import lru_cache
from pathlib import Path

from aldrift import calculator

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
AGEING = CASES / "ageing.toml"
DEMO = {"verilog": CASES / "design" / "calc_demo.v", "sdc": CASES / "design" / "calc_demo.sdc",
        "profile": CASES / "design" / "profile.toml", "top": "calc_demo"}
RING = {"verilog": CASES / "ring3" / "ring3.v", "sdc": CASES / "ring3" / "ring3.sdc",
        "profile": CASES / "ring3" / "profile.toml", "top": "ring3"}
TEN_YEARS = 3.15576e8


@lru_cache(maxsize=None)
def run(name):
    case = DEMO if name == "demo" else RING
    return calculator.run_design(case["verilog"], case["sdc"], case["profile"], AGEING, "tt", BUILD, top=case["top"])
