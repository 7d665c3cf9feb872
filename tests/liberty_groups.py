"""Timing groups of a parsed Liberty file, for the tests that read the committed libraries."""


def default_group(library, cell, related_pin):
    """The timing group of a related pin that has no `when`."""
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == related_pin and timing["when"] is None:
                    return timing
    raise AssertionError(f"{cell} has no {related_pin} group without when")
