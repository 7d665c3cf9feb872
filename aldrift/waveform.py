"""Our driver waveform: a straight ramp through two sg13g2_inv_1, recorded at the second output."""

import csv
import io
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import deck, kit, ngspice

DRIVER = "sg13g2_inv_1"
EDGES = ("rise", "fall")
TABLES = Path(__file__).parent / "waveforms"
# the pin's 20 to 80 % time must meet its slew this closely; the architecture allows 0.1 %
SEARCH_TOLERANCE = 2e-4
SEARCH_ROUNDS = 12
# points per row of the committed tables, chosen by `aldrift waveform --study`
POINTS = 12
# the dip below the start rail and the tail past 99.9 % of the swing are clipped
TAIL = 1e-3
# slew (ns) under which table rows are a quarter interval apart
FINE_BELOW = 0.18
# loads of the first search pass, pF
SEARCH_LOADS = (0.0, 0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0)
# shares of swing that every table holds, so that the thresholds fall on points
FIXED_SHARES = (0.0, 0.2, 0.5, 0.8, 1.0)
# shares between which the playback is also judged in time
MIDDLE = (0.1, 0.9)
# a recorded waveform is kept at this spacing in share for the dense playback
DENSE_SPACING = 0.005


class WaveformError(Exception):
    pass


def table_slews(index_1):
    """The kit's index_1 with every interval midpoint, which signoff simulates between points.

    Below FINE_BELOW the chain's shape still changes with its slew, so those intervals are split
    in quarters.
    """
    index_1 = np.asarray(index_1, dtype=float)
    lower, upper = index_1[:-1], index_1[1:]
    steps = np.where(upper <= FINE_BELOW, 4, 2)
    inner = [low + (high - low) * part / count for low, high, count in zip(lower, upper, steps)
             for part in range(1, count)]
    return np.sort(np.concatenate([index_1, inner]))


# bench

def _timing(slew_ns, load_pf):
    """Ramp, stop time and step of one driver run, in seconds."""
    ramp = max(slew_ns * 1e-9 / 0.6, deck.IDEAL_RAMP)
    # a thousandth of the slower of the ramp and the pin's own edge, taken as 8 kohm into the load
    step = max(0.02e-12, max(slew_ns * 1e-9, 8e3 * load_pf * 1e-12) / 1000)
    # only a bound: each run stops once the pin is past the clipped tail
    stop = deck.EDGE_START + ramp + 20e-9
    return ramp, stop, step


def bench(corner, runs, record=False):
    """One deck over runs of (edge, slew in ns, load in pF).

    Each run prints `POINT k slew` in seconds, the pin's 20 to 80 % time, or -1. With record,
    run k also writes the pin to driver_<k>.data in the run folder.
    """
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    thresholds = deck.thresholds_of(kit.read_header(corner))
    subckt = kit.read_subcircuit(DRIVER)
    nets = {"first": {"A": "ramp", "Y": "mid"}, "second": {"A": "mid", "Y": "pin"}}
    ports = {}
    for stage, pins in nets.items():
        names = []
        for port in subckt.ports:
            if port in pins:
                names.append(pins[port])
            elif port.upper() in ("VDD", "VSS"):
                names.append(port.lower())
            else:
                raise WaveformError(f"{DRIVER}: port {port} is neither pin nor supply")
        ports[stage] = " ".join(names)

    low = thresholds["slew_lower"] * vdd
    high = thresholds["slew_upper"] * vdd
    lines = []
    for index, (edge, slew_ns, load_pf) in enumerate(runs):
        if edge not in EDGES:
            raise WaveformError(f"edge {edge!r} is neither rise nor fall")
        ramp, stop, step = _timing(slew_ns, load_pf)
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        settled = f"v(pin) > {(1 - TAIL / 2) * vdd:.9g}" if edge == "rise" else f"v(pin) < {TAIL / 2 * vdd:.9g}"
        if edge == "rise":
            measure = f"meas tran slew trig v(pin) val={low:.6g} rise=last targ v(pin) val={high:.6g} rise=last"
        else:
            measure = f"meas tran slew trig v(pin) val={high:.6g} fall=last targ v(pin) val={low:.6g} fall=last"
        lines += [
            f"* run {index} {edge} {slew_ns:.6g} ns {load_pf:.6g} pF",
            f"alter cload = {max(load_pf, 0.0) * 1e-12:.9g}",
            f"alter @vramp[pulse] = [ {start:g} {end:g} {deck.EDGE_START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]",
            f"stop when {settled} when time > {deck.EDGE_START + ramp:.6g}",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            "let slew = -1",
            measure,
        ]
        if record:
            lines.append(f"wrdata driver_{index}.data v(pin)")
        lines += [f"echo POINT {index} $&slew", "delete all", "destroy all"]
    return deck.template("driver_bench.sp").substitute(
        driver=DRIVER, corner=corner, section=conditions["section"], temp=f"{conditions['temp']:g}",
        vdd=f"{vdd:g}", subcircuit=deck.aged_subcircuit(subckt), aged_name=deck.aged_name(DRIVER),
        first=ports["first"], second=ports["second"],
        setup="set wr_singlescale\nset wr_vecnames" if record else "",
        points="\n".join(lines))


def _slews(corner, runs, folder, record=False):
    text = bench(corner, runs, record)
    folder = Path(folder)
    cache = folder / "cache"
    # a cached record whose files are gone runs again
    if record and not all((folder / f"driver_{index}.data").is_file() for index in range(len(runs))):
        (cache / f"{ngspice.cache_key(text)}.json").unlink(missing_ok=True)
    values, _, _ = ngspice.run(text, folder, len(runs), 1, cache, timeout_per_point=60.0)
    slews = []
    for (edge, slew_ns, load_pf), value in zip(runs, values):
        if value is ngspice.FAILED or value[0] <= 0:
            raise WaveformError(f"the driver bench measured no slew at {edge} {slew_ns} ns into {load_pf} pF")
        slews.append(value[0] * 1e9)
    return np.array(slews)


def search_loads(corner, targets, folder):
    """The pin load (pF) at which the chain's 20 to 80 % time meets each (edge, slew)."""
    runs = [(edge, slew, load) for edge, slew in targets for load in SEARCH_LOADS]
    measured = _slews(corner, runs, Path(folder) / "scan").reshape(len(targets), len(SEARCH_LOADS))
    loads = []
    for (edge, slew), row in zip(targets, measured):
        if np.any(np.diff(row) <= 0):
            raise WaveformError(f"{edge} {slew} ns: the pin's slew does not grow with its load ({row})")
        if not row[0] <= slew <= row[-1]:
            raise WaveformError(f"{edge} {slew} ns lies outside the chain's reach, "
                                f"{row[0]:.6g} to {row[-1]:.6g} ns")
        # interpolate on log(load + 1 fF), where the slew is nearly straight
        axis = np.log(np.array(SEARCH_LOADS) + 1e-3)
        loads.append(float(np.exp(np.interp(slew, row, axis)) - 1e-3))

    # secant steps on every target at once
    previous = None
    for round_number in range(SEARCH_ROUNDS):
        runs = [(edge, slew, load) for (edge, slew), load in zip(targets, loads)]
        got = _slews(corner, runs, Path(folder) / f"round{round_number}")
        errors = got / np.array([slew for _, slew in targets]) - 1
        if np.all(np.abs(errors) <= SEARCH_TOLERANCE):
            return np.array(loads), got
        updated = []
        for number, ((edge, slew), load) in enumerate(zip(targets, loads)):
            if abs(errors[number]) <= SEARCH_TOLERANCE:
                updated.append(load)
                continue
            if previous is not None and previous[1][number] != got[number]:
                old_load, old_slew = previous[0][number], previous[1][number]
                slope = (got[number] - old_slew) / (load - old_load)
            else:
                # the slew of an RC edge grows about as 1.4·R·C, with R from this point
                slope = max(got[number] - 0.0, 1e-6) / max(load + 0.002, 1e-6)
            updated.append(max(load + (slew - got[number]) / slope, 0.0))
        previous = (loads, got)
        loads = updated
    raise WaveformError(f"the load search did not meet {SEARCH_TOLERANCE:.0e} in {SEARCH_ROUNDS} rounds: "
                        f"worst {np.max(np.abs(errors)):.2e}")


def read_record(path):
    """Time (s) and voltage columns of a wrdata file with vector names."""
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 2:
            raise WaveformError(f"{path}: unparsed line {line!r}")
        rows.append((float(words[0]), float(words[1])))
    if len(rows) < 10:
        raise WaveformError(f"{path}: {len(rows)} samples")
    return np.array(rows).T


# shape

def swing_share(time, volts, edge, vdd):
    """(times, shares) of one edge from its last start to its end, clipped and monotonic.

    The share of the swing made is V/VDD for a rising pin and 1 - V/VDD for a falling one. The
    dip beyond the start rail and the tail past 1 - TAIL are clipped, and the share is made
    monotonic, so that every share has one time.
    """
    share = volts / vdd if edge == "rise" else 1 - volts / vdd
    share = np.clip(share, 0.0, 1.0)
    middle = np.flatnonzero(share >= 0.5)
    if not middle.size:
        raise WaveformError(f"the {edge} edge never reaches half its swing")
    centre = middle[0]
    before = np.flatnonzero(share[:centre] <= TAIL)
    after = np.flatnonzero(share[centre:] >= 1 - TAIL)
    if not before.size or not after.size:
        raise WaveformError(f"the {edge} edge does not settle within {TAIL:g} of both rails")
    first, last = before[-1], centre + after[0]
    times = time[first:last + 1]
    shares = np.maximum.accumulate(share[first:last + 1])
    shares[0], shares[-1] = 0.0, 1.0
    return times, shares


def time_at(times, shares, levels):
    """First time that a monotonic share reaches each level, interpolated linearly."""
    times = np.asarray(times, dtype=float)
    shares = np.asarray(shares, dtype=float)
    found = []
    for level in np.atleast_1d(levels):
        index = int(np.searchsorted(shares, level, side="left"))
        if index == 0:
            found.append(times[0])
        elif index >= len(shares):
            raise WaveformError(f"share {level} is never reached")
        else:
            low, high = shares[index - 1], shares[index]
            fraction = 0.0 if high == low else (level - low) / (high - low)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return np.array(found)


def select_shares(records, count):
    """count shares, the fixed ones first, each added where the playback misses most.

    records: list of (times, shares) with times scaled to their 20 to 80 % time. The miss of a
    set is the largest error of the piecewise-linear playback against a record, in share, and
    between MIDDLE shares also in time. A slow edge into a light load switches its receiver at
    one input level, so there an error in time is an error in delay.
    """
    if count < len(FIXED_SHARES):
        raise WaveformError(f"a row needs at least {len(FIXED_SHARES)} points")
    chosen = list(FIXED_SHARES)
    while len(chosen) < count:
        worst, where = -1.0, None
        for times, shares in records:
            knots = time_at(times, shares, chosen)
            vertical = np.abs(np.interp(times, knots, chosen) - shares)
            horizontal = np.abs(np.interp(shares, chosen, knots) - times)
            horizontal[(shares < MIDDLE[0]) | (shares > MIDDLE[1])] = 0.0
            error = np.maximum(vertical, horizontal)
            index = int(np.argmax(error))
            if error[index] > worst:
                worst, where = error[index], float(shares[index])
        where = round(where, 6) if where is not None else None
        if where is None or where in chosen:
            raise WaveformError(f"no share can be added after {len(chosen)}")
        chosen = sorted(chosen + [where])
    return np.array(chosen)


def dense_shares():
    """Shares at DENSE_SPACING, the playback that a point count is judged against."""
    return np.unique(np.round(np.concatenate([np.arange(0.0, 1.0, DENSE_SPACING), FIXED_SHARES]), 9))


# table

@dataclass(frozen=True)
class Table:
    corner: str
    slews: np.ndarray   # ns, index_1
    shares: dict        # edge -> share of swing, index_2
    times: dict         # edge -> (slews, shares) in ns from each row's first point
    loads: dict         # edge -> pin load of each row, pF

    def row(self, slew_ns):
        """The nearest row, the lower one on a tie, as signoff picks it."""
        return int(np.abs(self.slews - slew_ns).argmin())

    def edge(self, edge, slew_ns, lower=0.2, upper=0.8):
        """(times in s from the first point, shares) of an edge whose 20 to 80 % time is slew_ns.

        An ideal edge (slew 0) and any slew whose edge would last less than deck.IDEAL_RAMP are
        the fastest row scaled to last deck.IDEAL_RAMP.
        """
        if edge not in EDGES:
            raise WaveformError(f"edge {edge!r} is neither rise nor fall")
        shares = self.shares[edge]
        times = self.times[edge][self.row(slew_ns)] * 1e-9
        marks = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)
        span = np.ptp(time_at(times, shares, marks))
        scale = max(max(slew_ns, 0.0) * 1e-9 / span, deck.IDEAL_RAMP / (times[-1] - times[0]))
        return (times - times[0]) * scale, shares.copy()

    def check(self):
        for edge in EDGES:
            shares, times = self.shares.get(edge), self.times.get(edge)
            if shares is None or times is None:
                raise WaveformError(f"{self.corner}: no {edge} rows")
            if shares[0] != 0 or shares[-1] != 1 or np.any(np.diff(shares) <= 0):
                raise WaveformError(f"{self.corner} {edge}: shares must rise from 0 to 1")
            if times.shape != (len(self.slews), len(shares)):
                raise WaveformError(f"{self.corner} {edge}: {times.shape} times for "
                                    f"{len(self.slews)} slews and {len(shares)} shares")
            if np.any(np.diff(times, axis=1) <= 0):
                raise WaveformError(f"{self.corner} {edge}: times must rise along every row")
            if np.any(times[:, 0] != 0):
                raise WaveformError(f"{self.corner} {edge}: every row starts at time 0")
        if np.any(np.diff(self.slews) <= 0):
            raise WaveformError(f"{self.corner}: slews must rise")
        return self


def table_text(table, command):
    out = io.StringIO()
    out.write(f"# driver waveform of {table.corner}, generated by `{command}`; do not edit\n")
    writer = csv.writer(out, lineterminator="\n")
    for edge in EDGES:
        writer.writerow(["edge", "slew_ns", "load_pf", *(f"{share:.6g}" for share in table.shares[edge])])
        for slew, load, row in zip(table.slews, table.loads[edge], table.times[edge]):
            writer.writerow([edge, f"{slew:.6g}", f"{load:.6g}", *(f"{value:.6g}" for value in row)])
    return out.getvalue()


def parse_table(text, corner):
    rows = [row for row in csv.reader(io.StringIO(text)) if row and not row[0].startswith("#")]
    shares, times, loads, slews = {}, {}, {}, {}
    edge = None
    for row in rows:
        try:
            if row[0] == "edge":
                if row[1:3] != ["slew_ns", "load_pf"]:
                    raise WaveformError(f"unparsed header {row}")
                edge = None
                heading = np.array([float(value) for value in row[3:]])
                continue
            edge = row[0]
            if edge not in EDGES:
                raise WaveformError(f"unknown edge {edge!r}")
            shares.setdefault(edge, heading)
            values = [float(value) for value in row[1:]]
        except (ValueError, IndexError, UnboundLocalError) as error:
            raise WaveformError(f"{corner}: unparsed driver waveform line {row}") from error
        if len(values) != 2 + len(shares[edge]):
            raise WaveformError(f"{corner}: a {edge} row of {len(values) - 2} times for {len(shares[edge])} shares")
        slews.setdefault(edge, []).append(values[0])
        loads.setdefault(edge, []).append(values[1])
        times.setdefault(edge, []).append(values[2:])
    if set(slews) != set(EDGES) or slews["rise"] != slews["fall"]:
        raise WaveformError(f"{corner}: rise and fall rows must cover the same slews")
    return Table(corner, np.array(slews["rise"]), shares,
                 {edge: np.array(times[edge]) for edge in EDGES},
                 {edge: np.array(loads[edge]) for edge in EDGES}).check()


def table_path(corner):
    return TABLES / f"{corner}.csv"


@lru_cache(maxsize=None)
def table(corner):
    path = table_path(corner)
    if not path.is_file():
        raise WaveformError(f"no driver waveform for {corner}: run `aldrift waveform --corner {corner}`")
    return parse_table(path.read_text(), corner)


# measurement

def record(corner, folder, slews=None):
    """Search the loads and record every (edge, slew) of the table's slews.

    Returns {edge: [(slew, load, times in s, shares)]} with each record from its own start.
    """
    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    if slews is None:
        slews = table_slews(kit.read_cell("sg13g2_nand3_1", corner).outputs[0].timing[0].index_1)
    targets = [(edge, float(slew)) for edge in EDGES for slew in slews]
    loads, _ = search_loads(corner, targets, Path(folder) / "search")
    runs = [(edge, slew, load) for (edge, slew), load in zip(targets, loads)]
    folder = Path(folder) / "record"
    recorded = _slews(corner, runs, folder, record=True)
    records = {edge: [] for edge in EDGES}
    for index, ((edge, slew, load), measured) in enumerate(zip(runs, recorded)):
        time, volts = read_record(folder / f"driver_{index}.data")
        times, shares = swing_share(time, volts, edge, vdd)
        span = np.ptp(time_at(times, shares, (0.2, 0.8)))
        if abs(span * 1e9 / slew - 1) > 1e-3:
            raise WaveformError(f"{edge} {slew} ns: the recorded edge takes {span * 1e9:.6g} ns from 20 to 80 %")
        records[edge].append((slew, load, times - times[0], shares))
    return records


def build_table(corner, records, count):
    slews = np.array([slew for slew, _, _, _ in records["rise"]])
    shares, times, loads = {}, {}, {}
    for edge in EDGES:
        scaled = []
        for slew, _, edge_times, edge_shares in records[edge]:
            scaled.append((edge_times / (slew * 1e-9), edge_shares))
        shares[edge] = select_shares(scaled, count)
        times[edge] = np.array([time_at(edge_times, edge_shares, shares[edge]) * 1e9
                                for _, _, edge_times, edge_shares in records[edge]])
        times[edge] -= times[edge][:, :1]
        loads[edge] = np.array([load for _, load, _, _ in records[edge]])
    return Table(corner, slews, shares, times, loads).check()


def dense_table(corner, records):
    """Every record kept at DENSE_SPACING in share, the reference for the point count."""
    slews = np.array([slew for slew, _, _, _ in records["rise"]])
    shares, times, loads = {}, {}, {}
    for edge in EDGES:
        shares[edge] = dense_shares()
        times[edge] = np.array([time_at(edge_times, edge_shares, shares[edge]) * 1e9
                                for _, _, edge_times, edge_shares in records[edge]])
        times[edge] -= times[edge][:, :1]
        loads[edge] = np.array([load for _, load, _, _ in records[edge]])
    return Table(corner, slews, shares, times, loads).check()


def write_table(measured, command, path=None):
    path = Path(path or table_path(measured.corner))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table_text(measured, command))
    table.cache_clear()
    return path
