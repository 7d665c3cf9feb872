"""Running ngspice sessions, one thread each, with results cached by deck."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from functools import lru_cache
from pathlib import Path

from . import kit

FAILED = None
# ngspice start-up and model loading, ahead of the per-point allowance
SESSION_START_S = 60.0


class SimulationError(Exception):
    pass


@lru_cache(maxsize=None)
def version():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SimulationError("cannot read the ngspice version")
    return match.group(1)


def model_files():
    return sorted(path.name for path in (kit.ngspice_dir() / "models").glob("*.lib"))


def cache_key(deck_text):
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(f"\nngspice {version()}\n".encode())
    digest.update("\n".join(model_files()).encode())
    return digest.hexdigest()


def prepare_folder(folder):
    """A run folder with the kit's .spiceinit, held to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = (kit.ngspice_dir() / ".spiceinit").read_text()
    # ngspice defaults to two OpenMP threads; one run owns one core here
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    return folder


def parse_points(text, count, width):
    """POINT lines into a list indexed by point, each a tuple of floats or FAILED."""
    values = [FAILED] * count
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["POINT"]:
            continue
        try:
            index = int(words[1])
        except (IndexError, ValueError) as error:
            raise SimulationError(f"unparsed result line: {line!r}") from error
        if not 0 <= index < count:
            raise SimulationError(f"result line for unknown point {index}")
        fields = words[2:]
        if len(fields) != width:
            values[index] = FAILED
            continue
        try:
            numbers = tuple(float(field) for field in fields)
        except ValueError:
            values[index] = FAILED
            continue
        values[index] = numbers
    return values


def run(deck_text, folder, count, width, cache_dir, timeout_per_point=60.0, on_point=None):
    """Simulate a deck in its folder, or reuse the cached result of an equal deck.

    Returns (values, seconds, cached). A point whose line is missing, short or
    unparsable is FAILED; the caller decides what a negative measurement means.
    on_point, if given, is called with the number of result lines seen so far.
    With cache_dir None the deck always runs and its result is not stored.
    """
    key = cache_key(deck_text)
    cache_file = None if cache_dir is None else Path(cache_dir) / f"{key}.json"
    if cache_file is not None and cache_file.is_file():
        stored = json.loads(cache_file.read_text())
        if stored.get("key") == key and len(stored["values"]) == count:
            values = [tuple(value) if value is not None else FAILED for value in stored["values"]]
            if on_point is not None:
                on_point(count)
            return values, stored["seconds"], True

    folder = prepare_folder(folder)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    allowance = SESSION_START_S + timeout_per_point * count
    lines = []
    printed = 0
    started = time.monotonic()

    # stderr goes to a file, so that a chatty session never blocks on a full pipe
    with tempfile.TemporaryFile("w+", errors="replace") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=errors, text=True, errors="replace")
        expired = threading.Event()

        def expire():
            if process.poll() is None:
                expired.set()
                process.kill()

        timer = threading.Timer(allowance, expire)
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if line.split()[:1] == ["POINT"]:
                    printed += 1
                    if on_point is not None:
                        on_point(printed)
            returncode = process.wait()
        finally:
            timer.cancel()
            if process.poll() is None:
                process.kill()
                process.wait()
            process.stdout.close()
        seconds = time.monotonic() - started
        errors.seek(0)
        stdout = "".join(lines)
        (folder / "ngspice.log").write_text(stdout + "\n" + errors.read())

    if expired.is_set():
        raise SimulationError(f"ngspice timed out in {folder} after {allowance:.1f} s")
    if "POINT" not in stdout:
        raise SimulationError(f"ngspice printed no result in {folder} (exit {returncode})")
    values = parse_points(stdout, count, width)

    # a session that stopped early is never cached, so that the next build runs it again
    if cache_file is not None and returncode == 0 and printed == count:
        cache_file.parent.mkdir(parents=True, exist_ok=True)
        # Two workers, or two threads of one, can run the same deck, so each writes a file of its
        # own and moves it into place whole.
        partial = cache_file.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps({"key": key, "seconds": seconds, "values": values}))
        os.replace(partial, cache_file)
    return values, seconds, False
