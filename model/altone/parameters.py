"""Model parameters measured at one corner, read from the model bench's JSON."""

import json
import math
from dataclasses import dataclass

import numpy as np

from altone.calibration import CODES
from altone.loopfilter import LoopFilter

MISSION_N = range(11, 17)
PHASE_POINTS = (20, 50)
SEEDS_LEAST = 10


class ParameterError(ValueError):
    """Raised for a missing, garbled or impossible parameter."""


@dataclass(frozen=True)
class Density:
    """One-sided noise density on a frequency grid.

    Inside the grid it is interpolated on log scales, below it continues as 1/f from the lowest
    point, and above it holds the highest point. The value at the highest point is the white part.
    """
    f_hz: np.ndarray
    psd: np.ndarray

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        log_f, log_psd = np.log(self.f_hz), np.log(np.maximum(self.psd, 1e-300))
        inside = np.exp(np.interp(np.log(np.clip(f, self.f_hz[0], self.f_hz[-1])), log_f, log_psd))
        below = self.psd[0] * self.f_hz[0] / f
        return np.where(f < self.f_hz[0], below, inside)

    @property
    def white(self):
        return float(self.psd[-1])

    def flicker(self, f):
        return np.maximum(self(f) - self.white, 0.0)

    def flicker_scaled(self, factor):
        """Same density with its flicker part multiplied by factor."""
        grid = self.white + factor * np.maximum(self.psd - self.white, 0.0)
        return Density(self.f_hz, grid)


@dataclass(frozen=True)
class RingNode:
    name: str
    count: int
    phase: np.ndarray            # fraction of the cycle
    h_rad_per_c: np.ndarray
    noise: tuple                 # one Density a phase point


@dataclass(frozen=True)
class NPoint:
    n: int
    kvco_hz_per_v: float
    cal_counts: tuple            # clk4 counts at vmid - step, vmid and vmid + step


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    f_ref_hz: float
    n: int
    band: int
    vlock_v: float
    vmid_v: float
    fvco_hz: float
    kvco_hz_per_v: float
    cal_counts: tuple
    icp_table_a: np.ndarray
    pump_noise: Density
    filter: LoopFilter
    vbh_noise: Density
    vbh_gain_hz_per_v: float
    fosc_hz: float
    ring_nodes: tuple
    divider_pfd_floor_dbc_hz: float
    per_n: dict                  # n -> NPoint, the measured point included
    icp_seeds_a: tuple = ()      # pump current of each mismatch seed at the picked code

    @property
    def count_difference(self):
        """The chord: count at vmid - step less count at vmid + step."""
        return self.cal_counts[0] - self.cal_counts[2]

    def point(self, n):
        return self.per_n.get(n)

    def nominal_filter(self):
        """The filter at R and C of 1.0, the shape the self-test fits."""
        return self.filter.scaled(1 / self.rscale, 1 / self.cscale)


# FIELD CHECKS

def _take(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: an object is expected")
    if key not in table:
        raise ParameterError(f"{where}: key '{key}' is missing")
    return table[key]


def _number(table, key, where, positive=False, negative=False):
    value = _take(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key}: {value!r} is not a finite number")
    if positive and not value > 0:
        raise ParameterError(f"{where}.{key}: {value!r} must be positive")
    if negative and not value < 0:
        raise ParameterError(f"{where}.{key}: {value!r} must be negative")
    return float(value)


def _integer(table, key, where):
    value = _take(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{where}.{key}: {value!r} is not an integer")
    return value


def _string(table, key, where):
    value = _take(table, key, where)
    if not isinstance(value, str) or not value:
        raise ParameterError(f"{where}.{key}: {value!r} is not a name")
    return value


def _array(table, key, where, length=None, ndim=1):
    value = _take(table, key, where)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}.{key}: not an array of numbers") from None
    if array.ndim != ndim or array.size == 0 or any(isinstance(v, bool) for v in np.ravel(np.array(value, dtype=object))):
        raise ParameterError(f"{where}.{key}: a {ndim}-dimensional array of numbers is expected")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}.{key}: holds a value that is not finite")
    if length is not None and array.shape[0] != length:
        raise ParameterError(f"{where}.{key}: {array.shape[0]} values, {length} expected")
    return array


def _grid(table, key, where):
    f = _array(table, key, where)
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ParameterError(f"{where}.{key}: frequencies must be positive and strictly increasing, two or more")
    return f


def _density(table, key, psd_key, where):
    block = _take(table, key, where)
    where = f"{where}.{key}"
    f = _grid(block, "f_hz", where)
    psd = _array(block, psd_key, where, length=f.size)
    if np.any(psd < 0):
        raise ParameterError(f"{where}.{psd_key}: a density must not be negative")
    return Density(f, psd)


def _counts(table, where):
    counts = _take(table, "cal_counts", where)
    if (not isinstance(counts, list) or len(counts) != 3
            or any(isinstance(c, bool) or not isinstance(c, int) or c < 0 for c in counts)):
        raise ParameterError(f"{where}.cal_counts: three counts (kv = 10, 00, 01) of zero or more are expected")
    return tuple(counts)


def _seeds(table, where):
    """Seed currents are optional, but where given there are at least SEEDS_LEAST, all positive."""
    if "icp_seeds_a" not in table:
        return ()
    seeds = _array(table, "icp_seeds_a", where)
    if seeds.size < SEEDS_LEAST or np.any(seeds <= 0):
        raise ParameterError(f"{where}.icp_seeds_a: {SEEDS_LEAST} or more positive currents are expected")
    return tuple(float(value) for value in seeds)


def _ring_node(block, where):
    name = _string(block, "name", where)
    where = f"{where}[{name}]"
    count = block.get("count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ParameterError(f"{where}.count: {count!r} must be a positive integer")
    phase = _array(block, "phase", where)
    low, high = PHASE_POINTS
    if not low <= phase.size <= high:
        raise ParameterError(f"{where}.phase: {phase.size} points, {low} to {high} expected")
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise ParameterError(f"{where}.phase: fractions of the cycle in [0, 1), strictly increasing, are expected")
    h = _array(block, "h_rad_per_c", where, length=phase.size)
    f = _grid(block, "noise_f_hz", where)
    psd = _array(block, "noise_psd_a2_per_hz", where, ndim=2)
    if psd.shape != (phase.size, f.size):
        raise ParameterError(f"{where}.noise_psd_a2_per_hz: shape {psd.shape}, "
                             f"({phase.size}, {f.size}) expected (phase points, frequencies)")
    if np.any(psd < 0):
        raise ParameterError(f"{where}.noise_psd_a2_per_hz: a density must not be negative")
    return RingNode(name, count, phase, h, tuple(Density(f, row) for row in psd))


KEYS = {"note", "corner", "vdd", "temp", "rscale", "cscale", "f_ref_hz", "n", "band", "vlock_v", "vmid_v",
        "fvco_hz", "kvco_hz_per_v", "cal_counts", "icp_table_a", "pump_noise", "filter", "vbh_noise",
        "vbh_gain_hz_per_v", "ring", "divider_pfd_floor_dbc_hz", "per_n", "icp_seeds_a"}


def parse(data):
    """Parameters from the decoded JSON object."""
    where = "parameters"
    if not isinstance(data, dict):
        raise ParameterError("the parameters must be one JSON object")
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise ParameterError(f"unknown keys: {', '.join(unknown)}")

    n = _integer(data, "n", where)
    if n not in MISSION_N:
        raise ParameterError(f"n = {n} is no mission ratio (11 to 16)")
    kvco = _number(data, "kvco_hz_per_v", where, negative=True)
    counts = _counts(data, where)
    icp = _array(data, "icp_table_a", where, length=CODES)
    if np.any(icp <= 0):
        raise ParameterError("icp_table_a: pump currents must be positive")

    filter_block = _take(data, "filter", where)
    loop_filter = LoopFilter(*(_number(filter_block, key, "filter", positive=True)
                               for key in ("r1", "c1", "c2", "r3", "c3")))

    ring = _take(data, "ring", where)
    nodes = _take(ring, "nodes", "ring")
    if not isinstance(nodes, list) or not nodes:
        raise ParameterError("ring.nodes: a list of one node or more is expected")
    ring_nodes = tuple(_ring_node(node, f"ring.nodes[{index}]") for index, node in enumerate(nodes))

    per_n = {n: NPoint(n, kvco, counts)}
    extra = data.get("per_n", [])
    if not isinstance(extra, list):
        raise ParameterError("per_n: a list is expected")
    for index, block in enumerate(extra):
        point = NPoint(_integer(block, "n", f"per_n[{index}]"),
                       _number(block, "kvco_hz_per_v", f"per_n[{index}]", negative=True),
                       _counts(block, f"per_n[{index}]"))
        if point.n not in MISSION_N or point.n in per_n:
            raise ParameterError(f"per_n[{index}]: n = {point.n} is no mission ratio or is given twice")
        per_n[point.n] = point

    return Parameters(
        corner=_string(data, "corner", where),
        vdd=_number(data, "vdd", where, positive=True),
        temp=_number(data, "temp", where),
        rscale=_number(data, "rscale", where, positive=True),
        cscale=_number(data, "cscale", where, positive=True),
        f_ref_hz=_number(data, "f_ref_hz", where, positive=True),
        n=n,
        band=_integer(data, "band", where),
        vlock_v=_number(data, "vlock_v", where),
        vmid_v=_number(data, "vmid_v", where),
        fvco_hz=_number(data, "fvco_hz", where, positive=True),
        kvco_hz_per_v=kvco,
        cal_counts=counts,
        icp_table_a=icp,
        pump_noise=_density(data, "pump_noise", "psd_a2_per_hz", where),
        filter=loop_filter,
        vbh_noise=_density(data, "vbh_noise", "psd_v2_per_hz", where),
        vbh_gain_hz_per_v=_number(data, "vbh_gain_hz_per_v", where),
        fosc_hz=_number(ring, "fosc_hz", "ring", positive=True),
        ring_nodes=ring_nodes,
        divider_pfd_floor_dbc_hz=_number(data, "divider_pfd_floor_dbc_hz", where),
        per_n=per_n,
        icp_seeds_a=_seeds(data, where),
    )


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return parse(data)
