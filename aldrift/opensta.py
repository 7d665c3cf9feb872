"""OpenSTA as a subprocess: one Tcl script, and a warning or error in its output fails the run."""

import os
import re
import subprocess
from pathlib import Path

COMPLAINT = re.compile(r"^.*(warning|error).*$", re.I | re.M)


class OpenStaError(Exception):
    pass


def complaint(output):
    """The first line of OpenSTA's output that warns or errs, or None."""
    found = COMPLAINT.search(output)
    return found.group(0).strip() if found else None


def run(script, subject, timeout, environment=None):
    """Everything that the script printed. subject names the run in a message ("on path.sdf")."""
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script))], capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, **(environment or {})))
    except FileNotFoundError:
        raise OpenStaError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OpenStaError(f"OpenSTA {subject} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise OpenStaError(f"OpenSTA {subject} exited with {result.returncode}: {output.strip()[-500:]}")
    found = complaint(output)
    if found:
        raise OpenStaError(f"OpenSTA {subject}: {found}")
    return output
