import math
from dataclasses import dataclass, field

import numpy as np

from altone.loopfilter import LoopFilter

VMID = 0.275
KV_STEP = 0.06
WINDOW_LOW = 0.15
WINDOW_HIGH = 0.40
VDD = 0.70
REFERENCE_PERIOD = 3333.334e-12   # the harness toggles ref_clk every 1666.667 ps
DESIGN_GAIN = 30e-6 * 2.0e9 / 16  # Icp |Kvco| / N of the design loop


class PlantError(ValueError):
    """Raised when a stand-in is asked for something it cannot represent."""


def pump_current(icp):
    return 15e-6 + 5e-6 * icp


# OSCILLATOR

@dataclass(frozen=True)
class BandCurve:
    """f = f_band / (1 + step)^band + Kvco (vctrl - vmid), so band 0 is the fastest."""
    fastest: float       # band 0 at vmid (Hz)
    step: float          # frequency ratio of neighbouring bands, less one
    kvco: float = -2.0e9
    bands: int = 16
    bend: float = 0.0    # Hz/V^2, so Kvco grows by 2 bend (vctrl - vmid)

    def frequency(self, band, vctrl):
        return self.at_vmid(band) + self.kvco * (vctrl - VMID) + self.bend * (vctrl - VMID) ** 2

    def slope(self, vctrl):
        return self.kvco + 2 * self.bend * (vctrl - VMID)

    def at_vmid(self, band):
        if not 0 <= band < self.bands:
            raise PlantError(f"band {band} outside 0 to {self.bands - 1}")
        return self.fastest / (1 + self.step) ** band

    def nearest_band(self, target):
        return min(range(self.bands), key=lambda band: abs(self.at_vmid(band) - target))

    def lock_voltage(self, band, target):
        gap = target - self.at_vmid(band)
        if self.bend == 0:
            return VMID + gap / self.kvco
        root = math.sqrt(self.kvco ** 2 + 4 * self.bend * gap)
        return VMID + (math.copysign(root, self.kvco) - self.kvco) / (2 * self.bend)

    @classmethod
    def spanning(cls, low, high, kvco, bands=16):
        """Band 0 reaches high at the low end of the window and the last band reaches low at its high end."""
        fastest = high - kvco * (WINDOW_LOW - VMID)
        slowest = low - kvco * (WINDOW_HIGH - VMID)
        return cls(fastest, (fastest / slowest) ** (1 / (bands - 1)) - 1, kvco, bands)

    @classmethod
    def around(cls, target, band, offset, step, kvco):
        """The target lies offset band steps faster than band at vmid (negative offset: slower)."""
        return cls(target / (1 + step) ** offset * (1 + step) ** band, step, kvco)


# LOOP FILTER

def _integrals(rate, h):
    """(e^(rate h) - 1) / rate and its integral less h over rate, both finite at rate 0."""
    x = rate * h
    if abs(x) < 1e-3:
        first = h * (1 + x / 2 + x * x / 6 + x ** 3 / 24)
        second = h * h * (0.5 + x / 6 + x * x / 24 + x ** 3 / 120)
    else:
        first = math.expm1(x) / rate
        second = (first - h) / rate
    return first, second


class FilterModes:
    """Third-order filter as independent modes: x' = A x + B i with x = (v_c1, v_pump, vctrl)."""

    def __init__(self, loop_filter=LoopFilter()):
        f = loop_filter
        a = np.array([
            [-1 / (f.r1 * f.c1), 1 / (f.r1 * f.c1), 0.0],
            [1 / (f.r1 * f.c2), -(1 / f.r1 + 1 / f.r3) / f.c2, 1 / (f.r3 * f.c2)],
            [0.0, 1 / (f.r3 * f.c3), -1 / (f.r3 * f.c3)],
        ])
        b = np.array([0.0, 1 / f.c2, 0.0])
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 0 or np.max(rates.real) > 1e-6 * np.max(np.abs(rates.real)):
            raise PlantError("the filter must have real, non-positive rates")
        self.rates = [float(rate) for rate in rates.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.input = [float(value) for value in self.inverse @ b]
        self.output = [float(value) for value in self.vectors[2]]
        self.pump_node = [float(value) for value in self.vectors[1]]

    def modes(self, voltages):
        return [float(value) for value in self.inverse @ np.asarray(voltages, dtype=float)]

    def voltages(self, modes):
        return [float(value) for value in self.vectors @ np.asarray(modes)]

    def vctrl(self, modes):
        return sum(w * z for w, z in zip(self.output, modes))

    def pump_voltage(self, modes):
        return sum(w * z for w, z in zip(self.pump_node, modes))

    def advance(self, modes, current, h):
        """Modes after h at a constant current, and the integral of vctrl over h."""
        after, area = [], 0.0
        for rate, z, b, w in zip(self.rates, modes, self.input, self.output):
            first, second = _integrals(rate, h)
            after.append(z * math.exp(rate * h) + b * current * first)
            area += w * (z * first + b * current * second)
        return after, area


# CALIBRATION AMPLIFIER

@dataclass(frozen=True)
class CalSettling:
    """With cal high, vctrl slews at rate toward its target and then settles with time constant tau."""
    rate: float = 1.3e6    # V/s, 20 uA into the filter's 15.4 pF
    tau: float = 20e-9

    def advance(self, vctrl, target, h):
        """vctrl after h and its integral over h."""
        gap = vctrl - target
        sign = 1.0 if gap > 0 else -1.0
        knee = self.rate * self.tau
        area = 0.0
        if abs(gap) > knee:
            ramp = min(h, (abs(gap) - knee) / self.rate)
            area += (vctrl - sign * self.rate * ramp / 2) * ramp
            vctrl -= sign * self.rate * ramp
            gap = vctrl - target
            h -= ramp
        if h > 0:
            decay = math.exp(-h / self.tau)
            area += target * h + gap * self.tau * (1 - decay)
            vctrl = target + gap * decay
        return vctrl, area


# PUMP, FILTER, OSCILLATOR AND DIVIDER

@dataclass
class Plant:
    """Phase-domain loop around the logic, advanced from event to event.

    The detector is three-state and the pump is a current of Icp while UP or DN is held (UP sinks,
    because vctrl must fall to speed the ring up). Reference edges are not signals here but times,
    k T from the reference's own start.
    """
    curve: BandCurve
    vctrl: float = VMID
    loop_filter: LoopFilter = LoopFilter()
    settling: CalSettling = CalSettling()
    amplifier_offset: float = 0.0
    reference_start: float = 0.0
    reference_stop: float = math.inf
    leak: float = 0.0              # extra pump current, sets a static phase error
    pump_enabled: bool = True
    frequency_factor: float = 1.0
    coarse_ratio: float = 1.09     # frequency ratio of neighbouring header steps

    time: float = 0.0
    phase: float = 0.0             # oscillator cycles
    fb_phase: float = math.inf     # phase of the next feedback edge
    detector: int = 0              # +1 UP, -1 DN
    running: bool = False
    cal: bool = True
    kv: int = 0
    band: int = 0
    icp: int = 3
    hr: int = 2
    modes: list = field(default_factory=list)
    reference_edges: int = 0       # reference edges already taken by the detector
    violations: list = field(default_factory=list)

    def __post_init__(self):
        self.filter = FilterModes(self.loop_filter)
        self.reference_edges = self._edges_before(self.time)

    # CONTROLS
    def set_controls(self, start, cal, kv, band, icp, hr=2):
        if kv == 3:
            self.violations.append(f"kv = 11 at {self.time * 1e9:.3f} ns")
        if cal and not self.cal:
            self.vctrl = self.filter.vctrl(self.modes)
        if not cal and self.cal:
            self.modes = self.filter.modes([self.vctrl] * 3)
            self.detector = 0
        if not start and not self.running:
            self.running = True
        self.cal, self.kv, self.band, self.icp, self.hr = bool(cal), kv, band, icp, hr

    def start_divider(self, first_count):
        self.fb_phase = self.phase + first_count

    def control_voltage(self):
        return self.vctrl if self.cal else self.filter.vctrl(self.modes)

    def factor(self):
        """Frequency factor of the pulled oscillator and the header step."""
        return self.frequency_factor * self.coarse_ratio ** (self.hr - 2)

    def frequency(self):
        return self.factor() * self.curve.frequency(self.band, self.control_voltage())

    def cal_target(self):
        step = {0: 0.0, 1: KV_STEP, 2: -KV_STEP}.get(self.kv, 0.0)
        return VMID + step + self.amplifier_offset

    def current(self):
        if self.cal or not self.pump_enabled:
            return 0.0
        current = self.leak - self.detector * pump_current(self.icp)
        v = self.filter.pump_voltage(self.modes)
        if (current > 0 and v >= VDD) or (current < 0 and v <= 0):
            return 0.0
        return current

    # STATE OVER AN INTERVAL
    def _span(self, h):
        """State after h with the present inputs, as (vctrl or modes, phase gained)."""
        if self.cal:
            state, area = self.settling.advance(self.vctrl, self.cal_target(), h)
        else:
            state, area = self.filter.advance(self.modes, self.current(), h)
        if not self.running:
            return state, 0.0
        f_vmid = self.curve.at_vmid(self.band)
        # The bend is taken at the mean vctrl of the span, which is close for spans of one feedback period.
        mean = area / h - VMID if h > 0 else 0.0
        return state, self.factor() * (f_vmid * h + self.curve.kvco * (area - VMID * h) + self.curve.bend * mean * mean * h)

    def _advance(self, h):
        state, gained = self._span(h)
        if self.cal:
            self.vctrl = state
        else:
            self.modes = state
        self.phase += gained
        self.time += h

    # REFERENCE EDGES
    def _edges_before(self, time):
        """Reference rising edges at or before time."""
        if time < self.reference_start:
            return 0
        last = min(time, self.reference_stop)
        return int(math.floor((last - self.reference_start) / REFERENCE_PERIOD + 1e-9)) + 1

    def reference_time(self, edge):
        return self.reference_start + edge * REFERENCE_PERIOD

    def next_reference(self):
        time = self.reference_time(self.reference_edges)
        return time if time <= self.reference_stop else math.inf

    def advance_to(self, time):
        """Run to time, with the detector taking every reference edge on the way."""
        if time < self.time - 1e-15:
            raise PlantError(f"cannot run back from {self.time} s to {time} s")
        while self.next_reference() <= time:
            edge = self.next_reference()
            self._advance(edge - self.time)
            self.reference_edges += 1
            if not self.cal:
                self.detector = min(self.detector + 1, 1)
        self._advance(max(0.0, time - self.time))

    # FEEDBACK EDGES
    def _time_to_phase(self, target, horizon):
        """h at which the phase reaches target with the present inputs, or None beyond horizon.

        The phase only rises, so Newton's method from the present frequency finds the one root.
        """
        if not self.running:
            return None
        f_vmid = self.curve.at_vmid(self.band)
        h = max(0.0, (target - self.phase) / max(self.frequency(), 1.0))
        if h > horizon and self.phase + self._span(horizon)[1] < target:
            return None
        for _ in range(30):
            state, gained = self._span(h)
            vctrl = state if self.cal else self.filter.vctrl(state)
            rate = self.factor() * (f_vmid + self.curve.kvco * (vctrl - VMID) + self.curve.bend * (vctrl - VMID) ** 2)
            if rate <= 0:
                raise PlantError(f"oscillator frequency {rate:.4g} Hz is not positive")
            miss = self.phase + gained - target
            h -= miss / rate
            if abs(miss) < 1e-7:
                return h if h <= horizon else None
        raise PlantError("feedback edge time did not converge")

    def next_feedback(self):
        """Time of the next feedback edge, taking the reference edges on the way."""
        probe = Plant.__new__(Plant)
        probe.__dict__.update(self.__dict__)
        probe.modes = list(self.modes)
        probe.violations = []
        for _ in range(10000):
            edge = probe.next_reference()
            horizon = edge - probe.time if edge < math.inf else 100 * REFERENCE_PERIOD
            h = probe._time_to_phase(probe.fb_phase, horizon)
            if h is not None:
                return probe.time + h
            if edge == math.inf:
                probe._advance(horizon)
            else:
                probe.advance_to(edge)
        raise PlantError("no feedback edge within 10000 reference periods")

    def feedback_edge(self, count):
        """Detector takes the feedback edge at the present time, and the divider starts a count."""
        if not self.cal:
            self.detector = max(self.detector - 1, -1)
        if not 8 <= count <= 31:
            self.violations.append(f"divider word {count} outside 8 to 31 at {self.time * 1e9:.3f} ns")
        self.fb_phase += count

    def phase_error(self):
        """Time of now less the nearest reference edge."""
        edge = round((self.time - self.reference_start) / REFERENCE_PERIOD)
        return self.time - self.reference_time(edge)

    def open_loop(self, factor):
        """Stop the pump and pull the oscillator by factor, so the loop slips steadily."""
        self.pump_enabled = False
        self.frequency_factor *= factor


# DUTY-CYCLE CORRECTOR

def signed_code(code_up, code_dn):
    if code_up and code_dn:
        raise PlantError(f"code_up {code_up} and code_dn {code_dn} switch both directions at once")
    return code_up - code_dn


@dataclass
class DutySensor:
    """Duty against signed code, sensed through one pole and read by a comparator with an offset.

    The comparator output is high when the sensed duty less 50 % is above the offset, which swap turns
    over, so the direct and swapped searches end either side of the true 50 % code.
    """
    untrimmed: float = 50.8   # duty at code 0 (%)
    step: float = 1.0         # duty per code (%)
    offset: float = 0.0       # comparator offset, direct (% of duty)
    tau: float = 5e-9
    sensed: float = None
    time: float = 0.0

    def duty(self, code):
        return self.untrimmed + self.step * code

    def decide(self, time, code, swap):
        target = self.duty(code)
        if self.sensed is None:
            self.sensed = target
        self.sensed = target + (self.sensed - target) * math.exp(-(time - self.time) / self.tau)
        self.time = time
        offset = -self.offset if swap else self.offset
        return int(self.sensed - 50.0 > offset)

    def crossing(self, swap):
        """Signed code at which the comparator turns over."""
        offset = -self.offset if swap else self.offset
        return (50.0 + offset - self.untrimmed) / self.step

    def centre(self):
        return (50.0 - self.untrimmed) / self.step
