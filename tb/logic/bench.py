import collections
import json
import math
import os
import traceback

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from plant import REFERENCE_PERIOD, VMID, DutySensor, Plant, PlantError, signed_code

STEP = 1e-15   # the harness runs at 1 fs precision
FLAGS = ("cal", "lock", "ready", "loss_of_lock", "cal_fail", "dcc_fail", "reg_error")

# REGISTER ADDRESSES
CONTROL, OVERRIDE = 0x0, 0x1
TONE0_B, TONE0_SHIFT, TONE0_AMPLITUDE = 0x2, 0x3, 0x4
TONE1_B, TONE1_SHIFT, TONE1_AMPLITUDE = 0x5, 0x6, 0x7
STATUS, CAL_COUNT, TRIM, CLEAR = 0x8, 0x9, 0xA, 0xB


def now():
    return get_sim_time("step") * STEP


def known(signal):
    """Integer value of a signal, which must hold no X or Z."""
    value = signal.value
    if not value.is_resolvable:
        raise ValueError(f"{signal._name} = {value} holds X or Z")
    return int(value)


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class Case:
    """Checks of one case, written as one JSON line when the case ends."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, condition, what):
        self.checks.append((bool(condition), what))
        if not condition:
            cocotb.log.error("%s: FAILED %s", self.name, what)
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = str(value)
        cocotb.log.info("%s: %s = %s", self.name, name, value)

    def failures(self):
        return [what for passed, what in self.checks if not passed]

    def record(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": self.name, "checks": len(self.checks), "failed": self.failures(),
                                     "figures": self.figures}) + "\n")


def logic_case(name, timeout_us=120):
    """Run body(dut, case) as a cocotb test that always records its checks, a crash as one failed check."""
    def wrap(body):
        async def run(dut):
            case = Case(name)
            try:
                await body(dut, case)
            except Exception as error:
                case.check(False, f"case stopped: {type(error).__name__}: {error}")
                cocotb.log.error(traceback.format_exc())
            finally:
                case.record()
            assert not case.failures(), f"{len(case.failures())} failed checks: {case.failures()}"
        run.__name__ = name
        run.__qualname__ = name
        return cocotb.test(timeout_time=timeout_us, timeout_unit="us", name=name)(run)
    return wrap


class Bench:
    """Logic, reset and registers driven from Python, its loops closed around the stand-ins."""

    def __init__(self, dut, case, curve, duty=None, **plant_options):
        self.dut = dut
        self.case = case
        self.curve = curve
        self.plant_options = plant_options
        self.duty = duty or DutySensor()
        self.plant = None
        self.history = []          # (time, flags) after every change
        self.words = collections.Counter()
        self.worst_early = 0.0     # feedback edge before the nearest reference edge (s)
        self.worst_late = 0.0
        self.violations = []
        self.bands_tried = set()   # bands in which the loop was closed
        self.released = None
        self.closing_vctrl = []    # (time, vctrl) as cal falls
        self.launched = None       # every word offered to the p register's capture, once watched
        self.captured = set()
        self.odd_edges = []        # reference cycles in lock with other than one feedback edge
        self.edges_watched = False

    # START
    async def start(self, hold_cycles=4):
        dut = self.dut
        dut.reset.value = 1
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.cmp.value = 0
        dut.oscillator_running.value = 0
        dut.reference_running.value = 1
        dut.fb_high_time.value = 800.0
        for _ in range(hold_cycles):
            await RisingEdge(dut.ref_clk)
        self.plant = Plant(self.curve, time=now(), reference_start=now(), **self.plant_options)
        for task in (self._watch_flags, self._drive_loop, self._drive_comparator, self._watch_swap):
            cocotb.start_soon(self._guard(task))
        await FallingEdge(dut.ref_clk)
        dut.reset.value = 0
        self.released = now()

    async def _guard(self, task):
        """A stand-in that stops records why, so the case fails with the reason rather than hanging."""
        try:
            await task()
        except Exception as error:
            self.case.check(False, f"{task.__name__} stopped at {now() * 1e9:.1f} ns: {type(error).__name__}: {error}")

    async def cycles(self, count):
        await Timer(round(count * REFERENCE_PERIOD / STEP), "step")

    # STAND-INS
    async def _drive_loop(self):
        dut, plant = self.dut, self.plant
        request = int(dut.fb_request.value)
        half_period = None
        while True:
            controls = known(dut.plant_controls)
            start, cal, kv = controls >> 16 & 1, controls >> 15 & 1, controls >> 13 & 3
            band, icp, p = controls >> 9 & 15, controls >> 5 & 15, controls & 31
            hr = controls >> 17 & 3
            plant.advance_to(now())
            if plant.cal and not cal:
                self.closing_vctrl.append((now(), plant.vctrl))
            plant.set_controls(start, cal, kv, band, icp, hr)
            if not cal:
                self.bands_tried.add(band)
            if not plant.running:
                await Timer(round(REFERENCE_PERIOD / STEP), "step")
                continue
            if plant.fb_phase == math.inf:
                plant.start_divider(p)
                self.words[p] += 1
                dut.oscillator_running.value = 1

            # Writes wait for the next edge, because this point is reached in the read-only phase.
            edge = plant.next_feedback()
            await Timer(max(1, round(edge / STEP) - get_sim_time("step")), "step")
            plant.advance_to(now())
            wanted = 2e12 / plant.frequency()
            if half_period is None or abs(wanted - half_period) > 2e-6 * half_period:
                half_period = wanted
                dut.clk4_half_period.value = half_period
            request ^= 1
            dut.fb_request.value = request
            error = plant.phase_error()
            self.worst_early = min(self.worst_early, error)
            self.worst_late = max(self.worst_late, error)

            await ReadOnly()
            p = known(dut.p)
            self.words[p] += 1
            self.captured.add(p)
            plant.feedback_edge(p)

    async def _drive_comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmpclk)
            trim = known(dut.trim_controls)
            swap, code_up, code_dn = trim >> 8 & 1, trim >> 4 & 15, trim & 15
            try:
                code = signed_code(code_up, code_dn)
            except PlantError as error:
                self.violations.append(f"{error} at {now() * 1e9:.1f} ns")
                continue
            dut.cmp.value = self.duty.decide(now(), code, swap)

    async def _watch_swap(self):
        dut = self.dut
        while True:
            await dut.swap.value_change
            await ReadOnly()
            if dut.cmpclk.value == 1:
                self.violations.append(f"swap changed while cmpclk was high at {now() * 1e9:.1f} ns")

    def watch_launch(self):
        register = self.dut.dut.p_register
        self.launched = {known(register.launch), known(register.word)}
        self.captured = set()
        cocotb.start_soon(self._guard(self._watch_launch))

    async def _watch_launch(self):
        register = self.dut.dut.p_register
        while True:
            await First(register.launch.value_change, register.word.value_change)
            await ReadOnly()
            self.launched.update((known(register.launch), known(register.word)))

    def watch_edges(self):
        cocotb.start_soon(self._guard(self._watch_edges))

    async def _watch_edges(self):
        dut = self.dut
        while True:
            await dut.dut.edges.value_change
            await ReadOnly()
            if self.edges_watched and dut.dut.locked.value == 1 and known(dut.dut.edges) != 1:
                self.odd_edges.append(f"{known(dut.dut.edges)} at {now() * 1e9:.1f} ns")

    async def _watch_flags(self):
        dut = self.dut
        while True:
            self.history.append((now(), known(dut.flags)))
            await dut.flags.value_change
            await ReadOnly()

    def clear_errors(self):
        self.worst_early = self.worst_late = 0.0
        self.words.clear()

    # FLAGS
    def flag(self, name):
        return self.history[-1][1] >> (len(FLAGS) - 1 - FLAGS.index(name)) & 1

    def changes(self, name, value, since=0.0):
        """Times at which flag name took value, from since on."""
        bit = len(FLAGS) - 1 - FLAGS.index(name)
        times, last = [], None
        for time, flags in self.history:
            level = flags >> bit & 1
            if level != last and level == value and time >= since:
                times.append(time)
            last = level
        return times

    async def wait_for(self, name, value, limit):
        """Time at which flag name reaches value, or None after limit seconds."""
        deadline = now() + limit
        while self.flag(name) != value:
            remaining = round((deadline - now()) / STEP)
            if remaining <= 0:
                return None
            await First(self.dut.flags.value_change, Timer(remaining, "step"))
            await ReadOnly()
            await Timer(1, "step")
        return now()

    # REGISTERS
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0
        await FallingEdge(dut.ref_clk)

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = address
        await FallingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        return known(dut.reg_read_data)

    def output(self, name):
        return known(getattr(self.dut, name))

    # COMMON CHECKS
    def check_stand_ins(self):
        self.case.check(not self.plant.violations, f"controls the plant accepts: {self.plant.violations[:3]}")
        far = [(f"{time * 1e6:.2f} us", f"{vctrl:.4f} V") for time, vctrl in self.closing_vctrl if abs(vctrl - VMID) > 1e-3]
        self.case.check(not far, f"vctrl within 1 mV of vmid as the loop closes: {far[:3]}")
        if self.launched is not None:
            stray = sorted(self.captured - self.launched)
            self.case.check(not stray, f"every captured p a launched word: {stray}")
        self.case.check(not self.violations, f"corrector controls as specified: {self.violations[:3]}")

    def check_no_flag(self, *names):
        for name in names:
            self.case.check(not self.changes(name, 1), f"{name} never raised")
