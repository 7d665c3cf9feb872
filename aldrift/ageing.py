"""Bias-temperature ageing: the defect-centric model per device, its Monte Carlo and its shift box."""

import itertools
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, special, stats

from . import deck, kit, ngspice

YEAR_S = 3.15576e7
# the aged corners of the locked limits: process corner and stress time
AGED_CORNERS = {
    "tt_aged_1y": ("tt", 1 * YEAR_S),
    "tt_aged_3y": ("tt", 3 * YEAR_S),
    "tt_aged_10y": ("tt", 10 * YEAR_S),
    "ss_aged_10y": ("ss", 10 * YEAR_S),
}
# signal probability of every input pin of a written library
LIBRARY_PROBABILITY = 0.5
BOX_TAIL = 1e-6
VTH0_DRAIN_V = 0.05
VTH0_CURRENT_A = 100e-9
VTH0_STEP_V = 0.001


class AgeingError(ValueError):
    pass


# ageing file

MODEL_KEYS = {"origin": str, "basis": str, "gamma": float, "n": float, "eta_mV": float,
              "avt_mV_um": float, "area_ref_um2": float}
KIND_KEYS = {"A": float}


@dataclass(frozen=True)
class AgeingModel:
    origin: str
    basis: str
    gamma: float
    n: float
    eta_mV: float
    avt_mV_um: float
    area_ref_um2: float
    prefactor: dict  # device kind -> A


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgeingError(f"{where}: {key} must be a number, not {value!r}")
    if value < 0:
        raise AgeingError(f"{where}: {key} must not be negative ({value})")
    return float(value)


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise AgeingError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AgeingError(f"{path}: not a TOML file: {error}") from error


def _keys(where, table, allowed):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise AgeingError(f"{where}: unknown keys {unknown}")
    missing = [key for key in allowed if key not in table]
    if missing:
        raise AgeingError(f"{where}: missing key {missing[0]}")


def read_ageing(path):
    """The team's BTI parameters; a kit-origin, incomplete or garbled file is refused."""
    data = _load(path)
    _keys(str(path), data, [*MODEL_KEYS, "pmos", "nmos"])
    origin = data["origin"]
    if not isinstance(origin, str) or origin.strip().lower() != "team":
        raise AgeingError(f"{path}: origin must be 'team', not {origin!r}; values taken from a kit are refused")
    if not isinstance(data["basis"], str) or not data["basis"].strip():
        raise AgeingError(f"{path}: basis must name the documents the values were taken from")
    values = {key: _number(str(path), key, data[key]) for key, kind in MODEL_KEYS.items() if kind is float}
    prefactor = {}
    for kind in ("pmos", "nmos"):
        table = data[kind]
        if not isinstance(table, dict):
            raise AgeingError(f"{path}: {kind} must be a table")
        _keys(f"{path} [{kind}]", table, KIND_KEYS)
        prefactor[kind] = _number(f"{path} [{kind}]", "A", table["A"])
    for key in ("n", "eta_mV", "avt_mV_um", "area_ref_um2"):
        if values[key] == 0:
            raise AgeingError(f"{path}: {key} must be above zero")
    return AgeingModel(origin="team", basis=data["basis"].strip(), prefactor=prefactor, **values)


# stress profile

PROFILE_KEYS = ("supply_V", "times_s", "seed", "samples", "default", "nets")


@dataclass(frozen=True)
class StressProfile:
    supply: float
    times: tuple
    seed: int
    samples: int
    default: float | None
    nets: dict

    def probability(self, net):
        if net in self.nets:
            return self.nets[net]
        if self.default is None:
            raise AgeingError(f"net {net} has no signal probability and the profile has no default")
        return self.default


def _probability(where, key, value):
    value = _number(where, key, value)
    if value > 1:
        raise AgeingError(f"{where}: {key} is a probability, not {value}")
    return value


def read_profile(path):
    data = _load(path)
    where = str(path)
    _keys(where, data, PROFILE_KEYS)
    supply = _number(where, "supply_V", data["supply_V"])
    times = data["times_s"]
    if not isinstance(times, list) or not times:
        raise AgeingError(f"{where}: times_s must be a list of stress times")
    times = tuple(_number(where, "times_s", time) for time in times)
    if list(times) != sorted(set(times)):
        raise AgeingError(f"{where}: times_s must rise without repeats")
    for key in ("seed", "samples"):
        if isinstance(data[key], bool) or not isinstance(data[key], int) or data[key] < (1 if key == "samples" else 0):
            raise AgeingError(f"{where}: {key} must be a whole number{' above zero' if key == 'samples' else ''}")
    default = data["default"]
    # the default is stated even where there is none, so that no net ages at an assumed value
    if default == "none":
        default = None
    else:
        default = _probability(where, "default", default)
    if not isinstance(data["nets"], dict):
        raise AgeingError(f"{where}: nets must be a table of net = probability")
    nets = {str(net): _probability(where, f"nets.{net}", value) for net, value in data["nets"].items()}
    return StressProfile(supply, times, data["seed"], data["samples"], default, nets)


# per device

@dataclass(frozen=True)
class DeviceStress:
    name: str
    kind: str
    fraction: float
    defects: float   # N_T
    eta: float       # V per defect
    sigma: float     # V, time-zero

    @property
    def mean(self):
        return self.defects * self.eta


def stressed_fraction(kind, probability):
    """Share of the time under stress: gate low for a PMOS (NBTI), gate high for an NMOS (PBTI)."""
    if not 0 <= probability <= 1:
        raise AgeingError(f"signal probability {probability} outside 0 to 1")
    if kind == "pmos":
        return 1.0 - probability
    if kind == "nmos":
        return probability
    raise AgeingError(f"unknown device kind {kind}")


def area_um2(device):
    return device.gate_area * 1e12


def defect_count(model, kind, overdrive, fraction, time, area):
    """N_T = A·V_ov^γ·(fraction·t)^n, scaled with the gate area (µm²)."""
    if overdrive <= 0 or fraction == 0 or time == 0:
        return 0.0
    return (model.prefactor[kind] * overdrive ** model.gamma * (fraction * time) ** model.n
            * area / model.area_ref_um2)


def defect_eta(model, area):
    """Mean shift per charged defect (V); a larger gate shares one charge over more channel."""
    return model.eta_mV * 1e-3 * model.area_ref_um2 / area


def sigma_vt(model, area):
    """Time-zero σVT (V) by Pelgrom's law, A_VT over the square root of twice the gate area (µm²)."""
    return model.avt_mV_um * 1e-3 / math.sqrt(2 * area)


def device_stress(model, device, probability, time, supply, threshold):
    """Stress of one device whose gate net has the given probability; threshold is |Vth0| (V)."""
    area = area_um2(device)
    fraction = stressed_fraction(device.kind, probability)
    defects = defect_count(model, device.kind, supply - threshold, fraction, time, area)
    return DeviceStress(device.name, device.kind, fraction, defects, defect_eta(model, area), sigma_vt(model, area))


# signal probability inside a cell

def gate_probabilities(subckt, pin_probabilities):
    """Probability that each device's gate net is high, with independent inputs."""
    pins = [pin for pin in subckt.ports if pin in pin_probabilities]
    gates = {device.gate for device in subckt.devices}
    result = {gate: pin_probabilities[gate] for gate in gates if gate in pin_probabilities}
    internal = sorted(gates - set(result))
    if not internal:
        return result
    high = dict.fromkeys(internal, 0.0)
    for levels in itertools.product((0, 1), repeat=len(pins)):
        weight = 1.0
        for pin, level in zip(pins, levels):
            weight *= pin_probabilities[pin] if level else 1 - pin_probabilities[pin]
        known = kit.settle(subckt, dict(zip(pins, levels)))
        for net in internal:
            if net not in known:
                raise AgeingError(f"{subckt.name}: gate net {net} floats at inputs {dict(zip(pins, levels))}")
            high[net] += weight * known[net]
    return {**result, **high}


# threshold voltage

def threshold_deck(device, corner):
    """A DC sweep of one device at |V_DS| = 50 mV that finds where its current reaches 100 nA·W/L."""
    conditions = kit.CORNER_CONDITIONS[corner]
    sign = 1.0 if device.kind == "nmos" else -1.0
    criterion = VTH0_CURRENT_A * device.width * device.multiplier / device.length
    params = " ".join(f"{key}={value}" for key, value in device.params)
    return deck.template("threshold_bench.sp").substitute(
        model=device.model, corner=corner, section=conditions["section"], temp=f"{conditions['temp']:g}",
        vds=f"{sign * VTH0_DRAIN_V:g}", params=params, stop=f"{sign * conditions['vdd']:g}",
        step=f"{sign * VTH0_STEP_V:g}", criterion=f"{criterion:.9g}")


def threshold(device, corner, build):
    """|Vth0| (V) of a device type and geometry by the constant-current method, cached by deck."""
    text = threshold_deck(device, corner)
    key = ngspice.cache_key(text)[:16]
    # workers of different cells sweep the same devices, so each keeps its own folder
    folder = Path(build) / "runs" / corner / f"vth0.{os.getpid()}" / key
    values, _, _ = ngspice.run(text, folder, 1, 1, Path(build) / "cache")
    if values[0] is ngspice.FAILED or not 0 < abs(values[0][0]) < kit.CORNER_CONDITIONS[corner]["vdd"]:
        raise AgeingError(f"{device.name} ({device.model}) at {corner}: the threshold sweep found no crossing")
    return abs(values[0][0])


def cell_stress(model, subckt, pin_probabilities, time, supply, corner, build):
    """Stress of every device of a cell, in netlist order."""
    gates = gate_probabilities(subckt, pin_probabilities)
    return [device_stress(model, device, gates[device.gate], time, supply, threshold(device, corner, build))
            for device in subckt.devices]


def mean_shifts(stresses):
    return tuple(stress.mean for stress in stresses)


# Monte Carlo

def defect_shifts(rng, defects, eta, size):
    """Summed shift of a Poisson count of defects, each exponential of mean eta.

    A sum of k exponentials is a gamma variate of shape k, and shape 0 gives exactly 0.
    """
    return rng.gamma(rng.poisson(defects, size=size), eta)


def draw_shifts(stresses, samples, seed):
    """(samples, devices) shifts in V: defect part plus the time-zero Gaussian, device by device."""
    rng = np.random.default_rng(seed)
    defects = np.array([stress.defects for stress in stresses])
    eta = np.array([stress.eta for stress in stresses])
    sigma = np.array([stress.sigma for stress in stresses])
    part = defect_shifts(rng, defects, eta, (samples, len(stresses)))
    return part + rng.normal(0.0, 1.0, size=(samples, len(stresses))) * sigma


def draw_history(stresses, samples, seed):
    """(samples, devices) shifts at each stress time, the same chips at every time.

    stresses maps each time to the DeviceStress list of the same devices. Every device has its
    Poisson count of defects at the latest time, an exponential shift and a uniform arrival
    quantile per defect. A defect is charged by an earlier time t when its quantile lies under
    N_T(t)/N_T(latest), which thins the count to a Poisson count of mean N_T(t). So each time keeps
    the law of draw_shifts, while a chip's defect part never falls with time. The time-zero
    Gaussian is drawn once per chip and device from a stream of its own, so it does not depend on
    the times asked for.
    """
    times = sorted(stresses)
    if not times:
        raise AgeingError("no stress time to draw")
    last = stresses[times[-1]]
    for time in times:
        here = stresses[time]
        if [stress.name for stress in here] != [stress.name for stress in last]:
            raise AgeingError(f"stress time {time:g} s holds other devices than {times[-1]:g} s")
        for stress, latest in zip(here, last):
            if stress.eta != latest.eta or stress.sigma != latest.sigma:
                raise AgeingError(f"device {stress.name} changes its area between stress times")
            if stress.defects > latest.defects:
                raise AgeingError(f"device {stress.name} holds fewer defects at {times[-1]:g} s than at {time:g} s")
    zero, defect = np.random.default_rng(seed).spawn(2)
    devices = len(last)
    sigma = np.array([stress.sigma for stress in last])
    eta = np.array([stress.eta for stress in last])
    gaussian = zero.normal(0.0, 1.0, size=(samples, devices)) * sigma

    counts = defect.poisson([stress.defects for stress in last], size=(samples, devices)).ravel()
    owner = np.repeat(np.arange(samples * devices), counts)
    column = owner % devices
    amplitude = defect.exponential(1.0, size=owner.size) * eta[column]
    arrival = defect.random(owner.size)
    result = {}
    for time in times:
        share = np.array([stress.defects / latest.defects if latest.defects > 0 else 0.0
                          for stress, latest in zip(stresses[time], last)])
        charged = amplitude * (arrival < share[column])
        part = np.bincount(owner, weights=charged, minlength=samples * devices).reshape(samples, devices)
        result[time] = part + gaussian
    return result


def check_draws(draws, names, box):
    """Raise naming the first device whose draw lies outside its (low, high) range."""
    draws = np.atleast_2d(np.asarray(draws, dtype=float))
    for sample, row in enumerate(draws):
        for name, value, (low, high) in zip(names, row, box):
            if not low <= value <= high:
                raise AgeingError(f"sample {sample}: device {name} shift {value * 1e3:.4g} mV outside the "
                                  f"box {low * 1e3:.4g} to {high * 1e3:.4g} mV")


# shift box

def tail_above(x, defects, eta, sigma):
    """P(defect part + Gaussian > x).

    The defect part has an atom e^{−N} at zero and beside it the compound Poisson density
    e^{−N−y/η}·√(N/(η·y))·I₁(2√(N·y/η)), which is integrated against the Gaussian tail.
    """
    atom = math.exp(-defects) * stats.norm.sf(x / sigma)
    if defects == 0:
        return atom

    def density(y):
        if y <= 0:
            return 0.0
        z = 2 * math.sqrt(defects * y / eta)
        return math.exp(-defects - y / eta + z + 0.5 * math.log(defects / (eta * y))) * special.ive(1, z)

    def integrand(y):
        return density(y) * stats.norm.sf((x - y) / sigma)

    mean = defects * eta
    spread = math.sqrt(2 * defects) * eta
    edges = sorted({0.0, max(x - 10 * sigma, 0.0), max(x, 0.0), x + 10 * sigma, mean + 60 * spread + 60 * eta})
    total = 0.0
    for low, high in zip(edges, edges[1:]):
        if high > low:
            total += integrate.quad(integrand, low, high, epsabs=1e-14, epsrel=1e-10, limit=200)[0]
    return atom + total


def upper_quantile(defects, eta, sigma, tail=BOX_TAIL):
    """x with P(defect part + Gaussian > x) = tail."""
    mean = defects * eta
    spread = math.sqrt(2 * defects * eta ** 2 + sigma ** 2)
    high = mean + 10 * spread
    while tail_above(high, defects, eta, sigma) > tail:
        high += 10 * spread
    return optimize.brentq(lambda x: tail_above(x, defects, eta, sigma) - tail, mean, high, xtol=1e-7)


def shift_box(model, devices, supply, time, corner, build):
    """Per device (low, high) shift in V: the Gaussian's lower 1e-6 quantile to the upper
    1e-6 quantile of defects plus Gaussian at stressed fraction 1."""
    box = []
    for device in devices:
        area = area_um2(device)
        sigma = sigma_vt(model, area)
        defects = defect_count(model, device.kind, supply - threshold(device, corner, build), 1.0, time, area)
        low = stats.norm.ppf(BOX_TAIL) * sigma
        box.append((float(low), float(upper_quantile(defects, defect_eta(model, area), sigma))))
    return box


def library_shifts(model, supply, subckt, time, corner, build):
    """Mean shift vector of a cell after a stress time, at the library's input probability."""
    gates = {device.gate for device in subckt.devices}
    pins = {port: LIBRARY_PROBABILITY for port in subckt.ports if port in gates}
    return mean_shifts(cell_stress(model, subckt, pins, time, supply, corner, build))


def aged_states(model, profile, subckt, corner, build):
    """Mean shift vector of each stress time above zero."""
    return {time: library_shifts(model, profile.supply, subckt, time, corner, build)
            for time in profile.times if time > 0}
