"""The committed and the built library carry the kit's header and arc strings unchanged."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from aldrift import kit
from design_runs import BUILD

LIBRARIES = {"committed": Path(__file__).resolve().parents[1] / "libraries" / "tt" / "aldrift_tt.lib",
             "built": BUILD / "lib" / "tt" / "aldrift_tt.lib"}


def text(value):
    return None if value is None else str(value).strip().strip('"')


@pytest.fixture(scope="module", params=sorted(LIBRARIES))
def library(request):
    path = LIBRARIES[request.param]
    assert path.is_file(), f"{request.param} library {path} is missing"
    return parse_liberty(path.read_text())


def test_header_matches_kit(library):
    header = kit.read_header("tt")
    for key, value in header.attributes.items():
        assert text(library[key]) == value, key
    conditions = library.get_groups("operating_conditions")[0]
    assert float(conditions["voltage"]) == header.operating_conditions["voltage"]
    assert float(conditions["temperature"]) == header.operating_conditions["temperature"]


def test_arc_strings_match_kit(library):
    assert library.get_groups("cell")
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        cell = kit.read_cell(name)
        for pin_group in group.get_groups("pin"):
            pin = cell.pins[text(pin_group.args[0])]
            assert text(pin_group["direction"]) == pin.direction
            assert text(pin_group["function"]) == pin.function
            written = [(text(t["related_pin"]), text(t["timing_sense"]), text(t["when"]), text(t["sdf_cond"]))
                       for t in pin_group.get_groups("timing")]
            expected = [(t.related_pin, t.timing_sense, t.when, t.sdf_cond) for t in pin.timing]
            assert written == expected, f"{name} {pin.name}"
