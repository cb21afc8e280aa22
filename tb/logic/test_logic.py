import math

from cocotb.triggers import FallingEdge, RisingEdge

from altone import tone
from altone.calibration import WINDOW, icp_code_from_counts

from bench import (CAL_COUNT, CLEAR, CONTROL, OVERRIDE, STATUS, TONE0_AMPLITUDE, TONE0_B, TONE0_SHIFT,
                   TONE1_AMPLITUDE, TONE1_B, TONE1_SHIFT, TRIM, Bench, logic_case, now, signed)
from plant import (DESIGN_GAIN, REFERENCE_PERIOD, WINDOW_HIGH, WINDOW_LOW, BandCurve, CalSettling, DutySensor,
                   pump_current)

MISSION = 16 / REFERENCE_PERIOD
SLOW_HOT_KVCO = -0.97e9
LOCK_LIMIT = 25e-6           # reset to lock, band search and calibration included
READY_LIMIT = 40e-6          # with the 4096-cycle proof of lock
SLIP_LIMIT = 1.4e-6          # design review C5
WATCHDOG_LIMIT = 1e-6
TONE_CYCLES = 4096

RESET_CONTROL = 0x0010
RESET_OVERRIDE = 0x0230
RESET_TONE = {TONE0_B: 0x3D68, TONE0_SHIFT: 0x2DC6, TONE0_AMPLITUDE: 10000,
              TONE1_B: 0x8EAC, TONE1_SHIFT: 0x0093, TONE1_AMPLITUDE: 7000}


def kvco_for(difference):
    """Kvco that gives the count difference of the gain calibration."""
    return -difference * 4 / (WINDOW * REFERENCE_PERIOD * 0.12)


def loop_gain(icp, kvco, n=16):
    return pump_current(icp) * abs(kvco) / n / DESIGN_GAIN


def calibration_counts(bench):
    """(low, mid, high) clk4 counts that the logic kept from its last calibration."""
    gain = bench.dut.dut.gain_cal
    return int(gain.low_count.value), int(gain.window_count.value), int(gain.high_count.value)


def check_rtl_pick(bench, n=16):
    """The logic's icp code and cal_fail against the model's rule at the logic's own counts."""
    counts = calibration_counts(bench)
    code, failed = icp_code_from_counts(*counts, n)
    picked = int(bench.dut.dut.gain_code.value)
    bench.case.figure("calibration_counts", "{} {} {}".format(*counts))
    bench.case.check(picked == code, f"logic's code {picked} is the rule's {code} for counts {counts}, N = {n}")
    bench.case.check(int(bench.dut.dut.gain_fail.value) == int(failed),
                     f"logic's gain fail {int(bench.dut.dut.gain_fail.value)} is the rule's {int(failed)}")
    return counts, code, failed


# SEQUENCE CHECKS

def nearest_bands(curve, target, factor=1.0):
    """Bands whose 256-cycle count is within two counts of the nearest band's distance from 256."""
    distance = [abs(curve.at_vmid(band) * factor / target - 1) * 256 for band in range(curve.bands)]
    return {band for band in range(curve.bands) if distance[band] <= min(distance) + 2}


async def reach_lock(bench, expected_band=None):
    case = bench.case
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT)
    if not case.check(locked is not None, f"lock within {LOCK_LIMIT * 1e6:.0f} us of reset"):
        return False
    case.figure("lock_us", f"{(locked - bench.released) * 1e6:.2f}")
    if expected_band is not None:
        case.check(bench.output("band") == expected_band,
                   f"kept band {bench.output('band')} is the nearest, {expected_band}")
    vctrl = bench.plant.control_voltage()
    case.figure("vctrl_at_lock_v", f"{vctrl:.3f}")
    case.check(WINDOW_LOW <= vctrl <= WINDOW_HIGH, f"vctrl {vctrl:.3f} V inside the window at lock")
    return True


async def reach_ready(bench):
    ready = await bench.wait_for("ready", 1, READY_LIMIT - (now() - bench.released))
    return bench.case.check(ready is not None, f"ready within {READY_LIMIT * 1e6:.0f} us of reset")


async def hold_lock(bench, cycles):
    """Lock must stay high over cycles reference periods."""
    since = now()
    await bench.cycles(cycles)
    falls = bench.changes("lock", 0, since)
    bench.case.check(not falls and bench.flag("lock") == 1,
                     f"lock held over {cycles} cycles (falls at {[f'{t * 1e6:.3f}' for t in falls[:3]]} us)")


def curve_for_band(band, offset):
    return BandCurve.around(MISSION, band, offset, 0.04, SLOW_HOT_KVCO)


# BAND SEARCH

def band_case(band, offset):
    side = "above" if offset > 0 else "below"
    name = f"band_target_{abs(offset):.1f}_{side}_band_{band}".replace(".", "p")

    @logic_case(name)
    async def body(dut, case):
        curve = curve_for_band(band, offset)
        bench = Bench(dut, case, curve)
        await bench.start()
        if await reach_lock(bench, curve.nearest_band(MISSION)):
            await hold_lock(bench, 256)
        bench.check_no_flag("cal_fail", "loss_of_lock", "reg_error")
        bench.check_stand_ins()
    return body


test_band_0p3_above = band_case(5, 0.3)
test_band_0p3_below = band_case(5, -0.3)
test_band_0p4_above = band_case(9, 0.4)
test_band_0p4_below = band_case(9, -0.4)
test_band_0p9_above = band_case(12, 0.9)
test_band_0p9_below = band_case(12, -0.9)


def end_band_case(n, name):
    @logic_case(name)
    async def body(dut, case):
        # 2 MHz of margin at each end keeps the lock voltage just inside the window
        curve = BandCurve.spanning(3.298e9, 4.902e9, SLOW_HOT_KVCO)
        target = n / REFERENCE_PERIOD
        bench = Bench(dut, case, curve)
        await bench.start()
        if n != 16:
            await bench.cycles(4)
            await bench.write(CONTROL, n)
        if await reach_lock(bench):
            factor = bench.plant.coarse_ratio ** (bench.output("hr") - 2)
            nearest = nearest_bands(curve, target, factor)
            case.check(bench.output("band") in nearest, f"kept band {bench.output('band')} among the nearest {sorted(nearest)}")
            case.figure("hr", f"{bench.output('hr'):02b}")
            await hold_lock(bench, 256)
        case.check(bench.output("p") == n, f"p holds N = {n}")
        difference = signed(await bench.read(CAL_COUNT), 16)
        _, code, _ = check_rtl_pick(bench, n)
        case.check(bench.output("icp") == code, f"icp {bench.output('icp')} is the rule's {code}, N = {n}")
        case.figure("icp_code", f"{bench.output('icp')} at D = {difference}")
        bench.check_no_flag("cal_fail", "loss_of_lock", "reg_error")
        bench.check_stand_ins()
    return body


test_n11_lowest_band = end_band_case(11, "n11_band_range_just_meets_3g3")
test_n16_highest_band = end_band_case(16, "n16_band_range_just_meets_4g9")


def out_of_range_case(name, curve):
    @logic_case(name)
    async def body(dut, case):
        bench = Bench(dut, case, curve)
        await bench.start()
        failed = await bench.wait_for("cal_fail", 1, LOCK_LIMIT)
        case.check(failed is not None, "cal_fail raised for a target beyond the end band")
        await bench.cycles(1024)
        case.check(not bench.changes("lock", 1) and not bench.changes("ready", 1), "neither lock nor ready raised")
        bench.check_stand_ins()
    return body


# Even with the pump at its rail (vctrl at 0 V or at the supply) the end band cannot reach the target.
test_target_above_range = out_of_range_case("target_above_range_raises_cal_fail",
                                            BandCurve.spanning(3.0e9, 4.2e9, -2.0e9))
test_target_below_range = out_of_range_case("target_below_range_raises_cal_fail",
                                            BandCurve.spanning(5.6e9, 6.8e9, -2.0e9))


@logic_case("lock_timeout_on_both_bands_raises_cal_fail")
async def test_lock_timeout(dut, case):
    curve = curve_for_band(5, 0.3)
    bench = Bench(dut, case, curve, pump_enabled=False)
    await bench.start()
    failed = await bench.wait_for("cal_fail", 1, LOCK_LIMIT)
    case.check(failed is not None, "cal_fail raised when the loop locks on neither band")
    tried = bench.bands_tried
    case.check({5, 4} <= tried, f"both bands around the target tried: {sorted(tried)}")
    case.check(not bench.changes("lock", 1) and not bench.changes("ready", 1), "neither lock nor ready raised")
    bench.check_stand_ins()


@logic_case("filter_starts_at_0v")
async def test_filter_at_zero(dut, case):
    curve = curve_for_band(7, 0.4)
    bench = Bench(dut, case, curve, vctrl=0.0, settling=CalSettling(rate=0.45e6))
    await bench.start()
    if await reach_lock(bench, curve.nearest_band(MISSION)):
        await hold_lock(bench, 256)
    bench.check_no_flag("cal_fail", "loss_of_lock", "reg_error")
    bench.check_stand_ins()


# GAIN CALIBRATION

def gain_case(name, kvco, expect_in_table, neighbours=False, codes=(), resolution=None, curve=None):
    @logic_case(name)
    async def body(dut, case, curve=curve):
        curve = curve or BandCurve.around(MISSION, 6, 0.2, 0.03, kvco)
        bench = Bench(dut, case, curve)
        await bench.start()
        ideal = WINDOW * REFERENCE_PERIOD * abs(kvco) * 0.12 / 4
        if expect_in_table:
            await reach_lock(bench, curve.nearest_band(MISSION))
        else:
            await bench.wait_for("cal_fail", 1, LOCK_LIMIT)
            await bench.cycles(64)
        difference = signed(await bench.read(CAL_COUNT), 16)
        counts, code, failed = check_rtl_pick(bench)
        case.figure("count_difference", f"{difference} (ideal {ideal:.2f})")
        case.figure("icp_code", bench.output("icp"))
        case.check(abs(difference - ideal) < 2.0, f"CAL_COUNT {difference} within two counts of {ideal:.2f}")
        if resolution:
            case.check(abs(difference - ideal) <= resolution * ideal,
                       f"CAL_COUNT {difference} within {resolution:.0%} of {ideal:.2f}")
        case.check(bench.output("icp") == code, f"icp {bench.output('icp')} is the rule's {code} for D = {difference}")
        case.check(bench.flag("cal_fail") == int(failed), f"cal_fail {bench.flag('cal_fail')} is the rule's {int(failed)}")
        case.check(failed != expect_in_table, f"D = {difference} {'inside' if expect_in_table else 'beyond'} the table")
        if codes:
            case.check(code in codes, f"code {code} at the table's end {codes}")
        status = await bench.read(STATUS)
        case.check(status >> 10 & 15 == bench.output("icp"), "STATUS icp matches the icp output")
        if expect_in_table:
            # each count one off in turn, with the loop gain taken at the plant's own lock point
            slope = curve.slope(curve.lock_voltage(curve.nearest_band(MISSION), MISSION))
            variants = [counts]
            if neighbours:
                variants += [tuple(c + (delta if i == j else 0) for j, c in enumerate(counts))
                             for i in range(3) for delta in (-1, 1)]
            for variant in variants:
                gain = loop_gain(icp_code_from_counts(*variant, 16)[0], slope)
                case.check(0.75 <= gain <= 1.33, f"loop gain {gain:.3f} at counts {variant} inside 0.75 to 1.33")
            bench.check_no_flag("cal_fail")
        bench.check_stand_ins()
    return body


# Each count can be one edge off its true value, so a reading lies within two of the ideal difference.
# At N = 16 code 15 takes D = 34 and 35 alone, so the low end sits at 35.5, where every reading stays in the table.
test_gain_table_low_end = gain_case("gain_table_low_end", kvco_for(35.5), True, codes=(14, 15))
test_gain_table_high_end = gain_case("gain_table_high_end", kvco_for(243.4), True, codes=(0,))
test_gain_beyond_slow = gain_case("gain_beyond_table_slow_ring", kvco_for(24.0), False)
test_gain_beyond_fast = gain_case("gain_beyond_table_fast_ring", kvco_for(270.0), False)
# The slow_hot ring bends: its chord reads 1.15 GHz/V while the lock point 0.07 V below vmid has 1.32.
SLOW_HOT_BENT = BandCurve(MISSION / 1.04 ** 0.45 * 1.04 ** 6, 0.04, -1.15e9, bend=1.25e9)
test_gain_slow_hot = gain_case("gain_slow_hot_count_one_off", -1.15e9, True, neighbours=True, resolution=0.05,
                               curve=SLOW_HOT_BENT)
# The fast_cold ring bends the other way and locks 56 mV below vmid at -1.24 GHz/V against a chord of -2.77.
# The slope at the chord's lock point gave code 4 and a loop gain of 0.72 here, so this case needs the second step.
FAST_COLD_BENT = BandCurve(MISSION * (1 - 112.5e6 / 4.8e9) * 1.06 ** 8, 0.06, -2.773e9, bend=-1.367e10)
test_gain_fast_cold = gain_case("gain_fast_cold_count_one_off", -2.773e9, True, neighbours=True, resolution=0.05,
                                curve=FAST_COLD_BENT)


# LOCK DETECTION

def tone_case(tone):
    name = f"test_mode_{('1mhz', '20mhz')[tone]}_tone_holds_lock"

    @logic_case(name, timeout_us=400)
    async def body(dut, case):
        bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
        await bench.start()
        if not (await reach_lock(bench) and await reach_ready(bench)):
            return
        await bench.write(CONTROL, 16 | 1 << 5 | tone << 6)
        bench.clear_errors()
        await hold_lock(bench, TONE_CYCLES)
        words = dict(bench.words)
        case.figure("divider_words", sorted(words.items()))
        case.figure("feedback_edge_ps", f"{bench.worst_early * 1e12:.0f} to {bench.worst_late * 1e12:.0f}")
        case.check(set(words) <= {15, 16, 17, 18} and {15, 17} <= set(words), f"p moves within 15 to 18: {words}")
        case.check(sum(words.values()) >= TONE_CYCLES - 2, "the divider took p in every feedback period")
        case.check(max(-bench.worst_early, bench.worst_late) < REFERENCE_PERIOD / 4,
                   "feedback edges stay well inside half a period")
        bench.check_no_flag("cal_fail", "loss_of_lock", "reg_error", "dcc_fail")
        bench.check_stand_ins()
    return body


test_tone_1mhz = tone_case(0)
test_tone_20mhz = tone_case(1)


@logic_case("tone_switch_and_return_to_mission")
async def test_tone_switch(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    since = now()
    for control in (16 | 1 << 5, 16 | 1 << 5 | 1 << 6, 16 | 1 << 5):
        await bench.write(CONTROL, control)
        bench.clear_errors()
        await bench.cycles(1024)
        case.check({15, 17} <= set(bench.words), f"MASH running after CONTROL {control:#x}: {dict(bench.words)}")
    # The last tone word stays until the handshake has carried 16 into fb_clk, a few cycles.
    await bench.write(CONTROL, 16)
    await bench.cycles(16)
    bench.clear_errors()
    await bench.cycles(1024)
    case.check(set(bench.words) == {16}, f"p back at 16 in mission mode: {dict(bench.words)}")
    case.check(not bench.changes("lock", 0, since), "lock held through the tone switches and back to mission mode")
    bench.check_no_flag("loss_of_lock", "cal_fail", "reg_error")
    bench.check_stand_ins()


@logic_case("n_change_restarts_and_relocks")
async def test_n_change(dut, case):
    curve = BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9)
    bench = Bench(dut, case, curve)
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    changed = now()
    await bench.write(CONTROL, 15)
    restarted = await bench.wait_for("cal", 1, 16 * REFERENCE_PERIOD)
    case.check(restarted is not None, "an accepted change of N restarts the sequence")
    case.check(await bench.wait_for("lock", 0, 16 * REFERENCE_PERIOD) is not None, "lock cleared by the restart")
    bench.released = changed
    if await reach_lock(bench, curve.nearest_band(15 / REFERENCE_PERIOD)):
        case.check(bench.output("p") == 15, "p holds N = 15")
    bench.check_no_flag("cal_fail", "reg_error")
    bench.check_stand_ins()


@logic_case("band_and_icp_overrides_skip_the_search")
async def test_overrides(dut, case):
    curve = BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9)
    bench = Bench(dut, case, curve)
    await bench.start()
    await bench.cycles(4)
    await bench.write(OVERRIDE, 5 << 4 | curve.nearest_band(MISSION))
    await bench.write(CONTROL, 16 | 1 << 7 | 1 << 8)
    if await reach_lock(bench, curve.nearest_band(MISSION)):
        case.check(bench.output("icp") == 5, f"icp {bench.output('icp')} follows OVERRIDE")
    tried = sorted(bench.bands_tried)
    case.check(tried == [curve.nearest_band(MISSION)], f"the loop closed in the override band alone: {tried}")
    bench.check_no_flag("cal_fail", "reg_error", "loss_of_lock")
    bench.check_stand_ins()


async def slip(bench, factor, test_mode):
    """Open the loop with the oscillator pulled by factor, and time the flags."""
    case = bench.case
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return None
    if test_mode:
        await bench.write(CONTROL, 16 | 1 << 5)
        bench.watch_launch()
        await hold_lock(bench, 512)
    band = bench.output("band")
    bench.plant.open_loop(factor)
    opened = now()
    flagged = await bench.wait_for("loss_of_lock", 1, 2 * SLIP_LIMIT)
    if not case.check(flagged is not None and flagged - opened <= SLIP_LIMIT,
                      f"loss_of_lock within {SLIP_LIMIT * 1e6:.1f} us of a {100 * (factor - 1):+.1f} % slip"):
        return None
    case.figure("flagged_after_us", f"{(flagged - opened) * 1e6:.3f}")
    case.check(bench.flag("lock") == 0 and bench.changes("lock", 0, opened), "lock cleared")
    return opened, band


@logic_case("test_mode_slip_flagged_without_restart")
async def test_test_mode_slip(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    result = await slip(bench, 1.005, test_mode=True)
    if result:
        opened, band = result
        await bench.cycles(600)
        case.check(not bench.changes("cal", 1, opened), "band search not restarted in test mode")
        case.check(bench.output("band") == band, "band kept in test mode")
        case.check(bench.flag("loss_of_lock") == 1, "loss_of_lock stays set")
        await bench.write(CLEAR, 1 << 1)
        await bench.cycles(2)
        case.check(bench.flag("loss_of_lock") == 0, "CLEAR clears loss_of_lock")
    bench.check_stand_ins()


@logic_case("mission_slip_restarts_band_search")
async def test_mission_slip(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    result = await slip(bench, 0.995, test_mode=False)
    if result:
        opened, _ = result
        restarted = await bench.wait_for("cal", 1, 64 * REFERENCE_PERIOD)
        case.check(restarted is not None, "band search restarted (cal raised) within 64 cycles of the flag")
    bench.check_stand_ins()


@logic_case("mission_feedback_edge_swept_50ps")
async def test_edge_sweep(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    since = now()
    bench.clear_errors()
    full = pump_current(bench.output("icp")) * 50e-12 / REFERENCE_PERIOD
    for step in range(-10, 11):
        bench.plant.leak = full * step / 10
        await bench.cycles(160)
    case.figure("feedback_edge_ps", f"{bench.worst_early * 1e12:.1f} to {bench.worst_late * 1e12:.1f}")
    case.check(bench.worst_early < -45e-12 and bench.worst_late > 45e-12, "edge swept at least 45 ps either way")
    case.check(not bench.changes("lock", 0, since), "lock held through the sweep")
    bench.check_no_flag("loss_of_lock", "cal_fail", "reg_error")
    bench.check_stand_ins()


@logic_case("reference_stopped_drops_lock")
async def test_reference_stopped(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    await FallingEdge(dut.ref_clk)
    dut.reference_running.value = 0
    bench.plant.reference_stop = now()
    stopped = now()
    dropped = await bench.wait_for("lock", 0, WATCHDOG_LIMIT)
    case.check(dropped is not None, f"lock fell within {WATCHDOG_LIMIT * 1e6:.0f} us of the reference stopping")
    if dropped is not None:
        case.figure("dropped_after_ns", f"{(dropped - stopped) * 1e9:.0f}")

    # REFERENCE BACK
    # The flags live in the ref_clk domain, so loss_of_lock can only be set once the reference runs again.
    await bench.cycles(64)
    dut.reference_running.value = 1
    await RisingEdge(dut.ref_clk)
    bench.plant.reference_start = now()
    bench.plant.reference_stop = float("inf")
    bench.plant.reference_edges = 1
    returned = now()
    restarted = await bench.wait_for("cal", 1, 64 * REFERENCE_PERIOD)
    case.check(restarted is not None, "band search restarted within 64 cycles of the reference returning")
    case.check(bench.changes("loss_of_lock", 1, returned), "loss_of_lock set once the reference returned")
    relocked = await bench.wait_for("ready", 1, READY_LIMIT)
    case.check(relocked is not None, f"ready again within {READY_LIMIT * 1e6:.0f} us of the reference returning")
    bench.check_stand_ins()


# DUTY-CYCLE TRIM

def trim_case(name, offset, expect_fail):
    @logic_case(name)
    async def body(dut, case):
        duty = DutySensor(untrimmed=50.2, step=1.0, offset=offset)
        bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9), duty=duty)
        await bench.start()
        if expect_fail:
            failed = await bench.wait_for("dcc_fail", 1, READY_LIMIT)
            case.check(failed is not None, f"dcc_fail raised for an offset of {offset} codes")
            bench.check_stand_ins()
            return
        if not await reach_ready(bench):
            return
        trim = await bench.read(TRIM)
        applied, direct, swapped = signed(trim, 5), signed(trim >> 5, 5), signed(trim >> 10, 5)
        case.figure("trim_codes", f"direct {direct}, swapped {swapped}, applied {applied}")
        case.check(abs(direct - duty.crossing(0)) < 1, f"direct code {direct} next to {duty.crossing(0):.1f}")
        case.check(abs(swapped - duty.crossing(1)) < 1, f"swapped code {swapped} next to {duty.crossing(1):.1f}")
        case.check(abs(2 * applied - direct - swapped) <= 1, "applied code is the mean")
        legs = bench.output("code_up") - bench.output("code_dn")
        case.check(legs == applied, f"legs {legs} carry the applied code {applied}")
        case.check(abs(duty.duty(applied) - 50) <= duty.step, f"trimmed duty {duty.duty(applied):.1f} % within a step")
        bench.check_no_flag("dcc_fail", "cal_fail", "loss_of_lock", "reg_error")
        bench.check_stand_ins()
    return body


test_trim_offset_high = trim_case("trim_offset_at_high_end", 14.5, False)
test_trim_offset_low = trim_case("trim_offset_at_low_end", -14.5, False)
test_trim_offset_beyond = trim_case("trim_offset_beyond_raises_dcc_fail", 16.0, True)


# REGISTERS

@logic_case("register_write_and_read_back")
async def test_register_read_back(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    await bench.cycles(16)
    writes = [
        (OVERRIDE, 0x00A5), (CONTROL, 0x01CD), (OVERRIDE, 0x005A), (CONTROL, 0x0030), (CONTROL, RESET_CONTROL),
        (OVERRIDE, 0x0312), (OVERRIDE, RESET_OVERRIDE), (CONTROL, 0x0210), (CONTROL, RESET_CONTROL),
        (TONE0_B, 0x3D69), (TONE0_B, RESET_TONE[TONE0_B]), (TONE0_SHIFT, 0x54C6), (TONE0_SHIFT, RESET_TONE[TONE0_SHIFT]),
        (TONE0_AMPLITUDE, 0x2AAA), (TONE0_AMPLITUDE, 0x1555), (TONE0_AMPLITUDE, RESET_TONE[TONE0_AMPLITUDE]),
        (TONE1_B, 0x3D68), (TONE1_B, RESET_TONE[TONE1_B]), (TONE1_SHIFT, 0x3B93), (TONE1_SHIFT, RESET_TONE[TONE1_SHIFT]),
        (TONE1_AMPLITUDE, 0x1234), (TONE1_AMPLITUDE, 0x0321), (TONE1_AMPLITUDE, RESET_TONE[TONE1_AMPLITUDE]),
    ]
    for address, value in writes:
        await bench.write(address, value)
        back = await bench.read(address)
        case.check(back == value, f"register {address:#x} reads {back:#06x} after writing {value:#06x}")
        if address == CONTROL and value == 0x01CD:
            override = await bench.read(OVERRIDE)
            await bench.cycles(4)
            case.check(bench.output("band") == override & 15 and bench.output("icp") == override >> 4 & 15,
                       f"band {bench.output('band')} and icp {bench.output('icp')} follow OVERRIDE {override:#x}")
            status = await bench.read(STATUS)
            case.check(status >> 6 & 15 == bench.output("band") and status >> 10 & 15 == bench.output("icp"),
                       f"STATUS {status:#06x} reports the band and icp")
    bench.check_no_flag("reg_error")
    bench.check_stand_ins()


@logic_case("register_writes_out_of_range_refused")
async def test_register_refused(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    since = now()
    band, icp = bench.output("band"), bench.output("icp")
    limit = tone.amplitude_limit(tone.coefficient_value(tone.TONES["20mhz"]["digits"]), 0)
    refused = [
        (CONTROL, 10, "N = 10 in mission mode"),
        (CONTROL, 17, "N = 17 in mission mode"),
        (CONTROL, 15 | 1 << 5, "test mode with N = 15"),
        (TONE0_B, 0x0000, "tone 0 digits with b = -1"),
        (TONE1_SHIFT, 0x0092, "tone 1 digits with a b of 4.02"),
        (TONE1_B, 0x8BEF, "tone 1 digits with a b of 3.99"),
        (TONE1_AMPLITUDE, limit + 1, f"tone 1 amplitude {limit + 1}, one above its bound"),
    ]
    await bench.write(TONE1_AMPLITUDE, limit)
    await bench.cycles(2)
    case.check(bench.flag("reg_error") == 0 and await bench.read(TONE1_AMPLITUDE) == limit,
               f"tone 1 amplitude {limit} at its bound accepted")
    for address, value, what in refused:
        before = await bench.read(address)
        await bench.write(address, value)
        await bench.cycles(2)
        case.check(bench.flag("reg_error") == 1, f"{what} raises reg_error")
        after = await bench.read(address)
        case.check(after == before, f"{what} refused, register keeps {before:#06x} (reads {after:#06x})")
        await bench.write(CLEAR, 1 << 5 | 1 << 1)
        await bench.cycles(2)
        case.check(bench.flag("reg_error") == 0, f"CLEAR clears reg_error after {what}")
    await bench.write(TONE1_AMPLITUDE, RESET_TONE[TONE1_AMPLITUDE])
    await bench.cycles(256)
    case.check(not bench.changes("lock", 0, since), "lock held through the refused writes")
    case.check(bench.output("p") == 16 and bench.output("band") == band and bench.output("icp") == icp,
               "p, band and icp untouched")
    bench.check_no_flag("loss_of_lock", "cal_fail")
    bench.check_stand_ins()


# COARSE STEP

def coarse_case(n, side, miss, expect_hr, expect_fail=False):
    """The end band misses the target by miss (a fraction of frequency): slow at band 0, fast at band 15."""
    name = f"coarse_n{n}_{'slow' if side == 'slow' else 'fast'}_{round(miss * 1000)}permille_{'fails' if expect_fail else f'hr{expect_hr:02b}'}"

    @logic_case(name)
    async def body(dut, case):
        target = n / REFERENCE_PERIOD
        if side == "slow":
            curve = BandCurve(target / (1 + miss), 0.04, SLOW_HOT_KVCO)
        else:
            curve = BandCurve(target * (1 + miss) * 1.04 ** 15, 0.04, SLOW_HOT_KVCO)
        bench = Bench(dut, case, curve)
        await bench.start()
        if n != 16:
            await bench.cycles(4)
            await bench.write(CONTROL, n)
        if expect_fail:
            failed = await bench.wait_for("cal_fail", 1, LOCK_LIMIT)
            case.check(failed is not None, "cal_fail raised with hr at its end")
            case.check(bench.output("hr") == expect_hr, f"hr {bench.output('hr'):02b} at its end {expect_hr:02b}")
            case.check(not bench.changes("ready", 1), "ready never raised")
            bench.check_stand_ins()
            return
        nearest = nearest_bands(curve, target, bench.plant.coarse_ratio ** (expect_hr - 2))
        locked = await bench.wait_for("lock", 1, LOCK_LIMIT)
        if case.check(locked is not None, f"lock within {LOCK_LIMIT * 1e6:.0f} us of reset"):
            case.figure("lock_us", f"{(locked - bench.released) * 1e6:.2f}")
            vctrl = bench.plant.control_voltage()
            case.figure("vctrl_at_lock_v", f"{vctrl:.3f}")
            case.check(WINDOW_LOW <= vctrl <= WINDOW_HIGH, f"vctrl {vctrl:.3f} V inside the window at lock")
            case.check(bench.output("band") in nearest, f"kept band {bench.output('band')} among the nearest {sorted(nearest)}")
        case.check(bench.output("hr") == expect_hr, f"hr {bench.output('hr'):02b} is {expect_hr:02b}")
        status = await bench.read(STATUS)
        case.check(status >> 14 == bench.output("hr"), f"STATUS {status:#06x} reports hr")
        case.figure("hr", f"{bench.output('hr'):02b}")
        bench.check_no_flag("cal_fail", "loss_of_lock", "reg_error")
        bench.check_stand_ins()
    return body


test_coarse_n16_slow_3 = coarse_case(16, "slow", 0.03, 0b11)
test_coarse_n16_slow_10 = coarse_case(16, "slow", 0.10, 0b11)
test_coarse_n16_fast_3 = coarse_case(16, "fast", 0.03, 0b01)
test_coarse_n16_fast_10 = coarse_case(16, "fast", 0.10, 0b01)
test_coarse_n11_slow_3 = coarse_case(11, "slow", 0.03, 0b11)
test_coarse_n11_slow_10 = coarse_case(11, "slow", 0.10, 0b11)
test_coarse_n11_fast_3 = coarse_case(11, "fast", 0.03, 0b01)
test_coarse_n11_fast_10 = coarse_case(11, "fast", 0.10, 0b01)
# within five counts (1.5 %) the nominal step stays
test_coarse_n16_slow_within = coarse_case(16, "slow", 0.015, 0b10)
test_coarse_n11_fast_within = coarse_case(11, "fast", 0.015, 0b10)
# two steps needed, and only one is left
test_coarse_at_end = coarse_case(16, "slow", 0.20, 0b11, expect_fail=True)


# PROOF OF LOCK

def dead_pump_case(error):
    name = f"dead_pump_{abs(error) * 1e4:.0f}e-4_{'fast' if error > 0 else 'slow'}_never_ready"

    @logic_case(name, timeout_us=120)
    async def body(dut, case):
        offset = -math.log(1 + error) / math.log(1.04)
        bench = Bench(dut, case, curve_for_band(5, offset), pump_enabled=False)
        await bench.start()
        # two passes of at most 27 us each, the second ending in FAILED
        failed = await bench.wait_for("cal_fail", 1, 75e-6)
        case.check(failed is not None, "cal_fail raised for a dead pump")
        if failed is not None:
            case.figure("cal_fail_us", f"{(failed - bench.released) * 1e6:.2f}")
        await bench.cycles(256)
        case.check(bench.flag("cal_fail") == 1, "cal_fail stays set")
        case.check(not bench.changes("ready", 1), "ready never raised")
        case.figure("lock_rises", len(bench.changes("lock", 1)))
        bench.check_stand_ins()
    return body


test_dead_pump_5 = dead_pump_case(0.0005)
test_dead_pump_20 = dead_pump_case(-0.002)
test_dead_pump_30 = dead_pump_case(0.003)


# OVERRIDES WHILE CLOSED

def override_refused_case(what, override_value, control_bit, output, shift, width):
    @logic_case(f"{what}_override_refused_while_closed")
    async def body(dut, case):
        bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
        await bench.start()
        if not (await reach_lock(bench) and await reach_ready(bench)):
            return
        since = now()
        before = bench.output(output)
        for address, value, label in ((OVERRIDE, override_value, "OVERRIDE"),
                                      (CONTROL, RESET_CONTROL | 1 << control_bit, "CONTROL enable")):
            stored = await bench.read(address)
            await bench.write(address, value)
            await bench.cycles(2)
            case.check(bench.flag("reg_error") == 1, f"{what} {label} write raises reg_error")
            case.check(await bench.read(address) == stored, f"{what} {label} write refused, register keeps {stored:#06x}")
            await bench.write(CLEAR, 1 << 5)
        await bench.cycles(256)
        case.check(bench.output(output) == before, f"{output} kept at {before}")
        status = await bench.read(STATUS)
        case.check(status >> shift & (1 << width) - 1 == before, f"STATUS {status:#06x} reports {output} {before}")
        case.check(not bench.changes("lock", 0, since), "lock held")
        bench.check_no_flag("loss_of_lock", "cal_fail")
        bench.check_stand_ins()
    return body


test_band_override_refused = override_refused_case("band", 0x0230 | 9, 7, "band", 6, 4)
test_hr_override_refused = override_refused_case("hr", 0x0330, 9, "hr", 14, 2)
test_icp_override_refused = override_refused_case("icp", 0x02F0, 8, "icp", 10, 4)


# EDGES AT THE SAMPLE POINT

@logic_case("test_mode_relock_at_static_errors", timeout_us=200)
async def test_relock_at_static_errors(dut, case):
    bench = Bench(dut, case, BandCurve.around(MISSION, 4, 0.2, 0.025, -2.0e9))
    await bench.start()
    if not (await reach_lock(bench) and await reach_ready(bench)):
        return
    check_rtl_pick(bench)
    await bench.write(CONTROL, 16 | 1 << 5)
    bench.watch_edges()
    bench.watch_launch()
    full = pump_current(bench.output("icp")) * 50e-12 / REFERENCE_PERIOD
    for fraction in (-1.0, 0.0, 1.0):
        bench.plant.leak = full * fraction
        await bench.cycles(256)
        bench.plant.open_loop(1.005)
        lost = await bench.wait_for("lock", 0, SLIP_LIMIT)
        bench.plant.pump_enabled = True
        bench.plant.frequency_factor /= 1.005
        case.check(lost is not None, f"lock dropped by the slip at {50 * fraction:+.0f} ps")
        relocked = await bench.wait_for("lock", 1, 10e-6)
        if not case.check(relocked is not None, f"lock re-acquired at {50 * fraction:+.0f} ps with the tone on"):
            continue
        bench.clear_errors()
        bench.edges_watched = True
        await hold_lock(bench, 1024)
        bench.edges_watched = False
        case.check({15, 17} <= set(bench.words), f"tone running after relock at {50 * fraction:+.0f} ps: {dict(bench.words)}")
        case.figure(f"edges_{50 * fraction:+.0f}ps", f"{bench.worst_early * 1e12:.0f} to {bench.worst_late * 1e12:.0f}")
    case.check(not bench.odd_edges, f"one feedback edge in every reference cycle in lock: {bench.odd_edges[:3]}")
    bench.check_stand_ins()
