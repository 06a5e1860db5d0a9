"""Controller RTL around the cycle-level plant"""
import random
import sys
import time

import cocotb
from cocotb.triggers import Timer

from model.lock_time import (ADDR_BAND_OVR, ADDR_CODES, ADDR_COUNT, ADDR_CTRL, ADDR_STATUS, ADDR_TRIM_OVR,
                             BAND_OVERRIDE, CAL_DONE, CAL_FAIL, DIVIDER_FAIL, LOCK, LOCK_ERROR_S, LOSS_OF_LOCK,
                             OPEN_LOOP, RECAL, RELOCK_ON_LOSS, TRIM_OVERRIDE, LoopHarness)
from model.plant import RATIO, WINDOW_MARGIN_V

TRIM_MAP = [0, 1, 1, 2, 2, 3, 3, 3, 4, 5, 5, 5, 6, 6, 7, 7]
LOCK_LIMIT_S = 20e-6
LOSS_LIMIT_S = 2e-6
LANDING_LIMIT = 0.016
FREFS_HZ = (146.9e6, 150.0e6, 153.1e6)
CYCLES_20US = 800
REGISTER_RESET_CYCLES = 3
POWER_UP_CYCLES = 40
COUNT_CYCLES = 64
COUNT_CYCLES_LSB = 128
MONITOR_CYCLES = 64
CLOSE_TIMEOUT_CYCLES = 512
TIMEOUT_TOLERANCE = 2
STOPS_US = tuple(range(3, 21))
STATE_COUNT = 4


# ---------------------------------------------------------------- plant conditions

def ladder(low_hz, high_hz):
    """Mid-rail frequencies of 16 bands in equal ratio steps."""
    return [low_hz * (high_hz / low_hz) ** (band / 15) for band in range(16)]


def miller_ranges(band_mid_hz, kvco_hz_per_v, trim_map, margin, vdd=1.8):
    """Each code divides its bands' window, widened by `margin` on both sides."""
    half_span = kvco_hz_per_v * (vdd / 2 - WINDOW_MARGIN_V)
    ranges = {}
    for code in range(8):
        bands = [band for band in range(16) if trim_map[band] == code]
        if bands:
            ranges[str(code)] = [(band_mid_hz[min(bands)] - half_span) * (1 - margin),
                                 (band_mid_hz[max(bands)] + half_span) * (1 + margin)]
    return ranges


def condition(low_hz, high_hz, kvco_hz_per_v, icp_up_a, icp_dn_a, startup_s, margin=0.03, trim_map=TRIM_MAP):
    # Preset at mid-rail, so that band_mid_hz is also each band's frequency during the search
    mids = ladder(low_hz, high_hz)
    plant = {
        "vdd": 1.8, "fref_hz": 150e6, "band_mid_hz": mids, "kvco_hz_per_v": kvco_hz_per_v,
        "trim_map": list(trim_map), "icp_up_a": icp_up_a, "icp_dn_a": icp_dn_a, "reset_s": 250e-12,
        "r1_ohm": 6.5e3, "c1_f": 60e-12, "c2_f": 0.5e-12, "r3_ohm": 1e3, "c3_f": 1.0e-12,
        "startup_s": startup_s, "preset_v": 0.9,
    }
    if margin is not None:
        plant["miller_ranges"] = miller_ranges(mids, kvco_hz_per_v, trim_map, margin)
    return plant


# State conditions that span the corners: bands, gain, pump, start-up and a 3 % Miller margin
TYPICAL = condition(4.32e9, 5.38e9, 225e6, 380e-6, 375e-6, 61e-9)
SLOW = condition(4.14e9, 5.21e9, 200e6, 370e-6, 362e-6, 80e-9)
FAST = condition(4.51e9, 5.56e9, 260e6, 380e-6, 372e-6, 56e-9)
CONDITIONS = {"typical": TYPICAL, "slow": SLOW, "fast": FAST}


def shifted(trim_map, offset):
    return [min(7, max(0, code + offset)) for code in trim_map]


def with_ranges(plant, ranges):
    changed = dict(plant)
    changed["miller_ranges"] = {str(code): list(edges) for code, edges in ranges.items()}
    return changed


DEAD = [0.0, 0.0]


# ---------------------------------------------------------------- helpers

def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


class Check:
    """Collects failed expectations so that one case reports all of them."""

    def __init__(self, name):
        self.name = name
        self.failures = []
        self.started = time.process_time()

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
            progress(f"{self.name}: FAILED {message}")

    def finish(self):
        spent = time.process_time() - self.started
        if self.failures:
            progress(f"{self.name}: {len(self.failures)} failed ({spent:.1f} s)")
            raise AssertionError("; ".join(self.failures))
        progress(f"{self.name}: passed ({spent:.1f} s)")


async def start(dut, plant, fref_hz, count_phase=0.37, **changes):
    harness = LoopHarness(dut, plant)
    released = await harness.cold_start(fref_hz, count_phase, **changes)
    return harness, released


async def start_for_writes(dut, plant, fref_hz):
    """Cold start, then wait out the register block's own reset release."""
    harness, released = await start(dut, plant, fref_hz)
    await harness.tick(REGISTER_RESET_CYCLES)
    return harness, released


async def status(harness):
    return await harness.read(ADDR_STATUS)


async def wait_for(harness, predicate, cycles):
    """Tick until predicate() holds. Returns the cycles spent, or None."""
    for spent in range(cycles):
        if predicate():
            return spent
        await harness.tick()
    return None


async def cold_start_case(dut, check, plant_name, fref_hz):
    harness, released = await start(dut, CONDITIONS[plant_name], fref_hz)
    lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
    label = f"{plant_name} {fref_hz / 1e6:.1f} MHz"
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S,
                 f"{label}: no lock within 20 us" if lock_time is None else
                 f"{label}: lock at {lock_time * 1e6:.2f} us")
    check.expect(not early, f"{label}: lock asserted with the phase error above 100 ps")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL | LOSS_OF_LOCK) == 0, f"{label}: status {flags:#04x}")
    check.expect(flags & CAL_DONE, f"{label}: cal_done clear after lock")
    if lock_time is not None:
        progress(f"{check.name}: {label} locks at {lock_time * 1e6:.2f} us on band {harness.band} "
                 f"trim {harness.trim}")
    return harness


# ---------------------------------------------------------------- cold starts

@cocotb.test()
async def cold_start_146_9(dut):
    check = Check("cold start 146.9 MHz")
    for name in CONDITIONS:
        await cold_start_case(dut, check, name, 146.9e6)
    check.finish()


@cocotb.test()
async def cold_start_150(dut):
    check = Check("cold start 150 MHz")
    for name in CONDITIONS:
        await cold_start_case(dut, check, name, 150.0e6)
    check.finish()


@cocotb.test()
async def cold_start_153_1(dut):
    check = Check("cold start 153.1 MHz")
    for name in CONDITIONS:
        await cold_start_case(dut, check, name, 153.1e6)
    check.finish()


# ---------------------------------------------------------------- limits of reach

async def beyond_reach(dut, check, fref_hz):
    harness, released = await start(dut, TYPICAL, fref_hz)
    seen_lock = False
    for _ in range(CYCLES_20US):
        await harness.tick()
        seen_lock |= harness.lock
    flags = await status(harness)
    label = f"{fref_hz / 1e6:.1f} MHz"
    check.expect(flags & CAL_FAIL, f"{label}: cal_fail clear (status {flags:#04x})")
    check.expect(not seen_lock and not flags & LOCK, f"{label}: lock reported")
    check.expect(not harness.cp_en and harness.preset, f"{label}: pump on or preset off after cal_fail")
    check.expect(abs(harness.plant.vtune - 0.9) < 0.01, f"{label}: vtune {harness.plant.vtune:.3f} V, not parked")
    progress(f"{check.name}: {label} ends on band {harness.band}, status {flags:#04x}")


@cocotb.test()
async def reference_below_reach(dut):
    check = Check("reference below reach")
    await beyond_reach(dut, check, 125.0e6)
    check.finish()


@cocotb.test()
async def reference_above_reach(dut):
    check = Check("reference above reach")
    await beyond_reach(dut, check, 180.0e6)
    check.finish()


@cocotb.test()
async def reference_just_outside_range(dut):
    check = Check("reference just outside the range")
    for name in CONDITIONS:
        for fref_hz in (146.0e6, 154.0e6):
            await cold_start_case(dut, check, name, fref_hz)
    check.finish()


# ---------------------------------------------------------------- Miller trim

@cocotb.test()
async def mapped_code_fails(dut):
    check = Check("mapped code fails")
    ranges = miller_ranges(TYPICAL["band_mid_hz"], TYPICAL["kvco_hz_per_v"], TRIM_MAP, 0.03)
    ranges["3"] = DEAD
    plant = with_ranges(TYPICAL, ranges)
    # Land on band 8, whose mapped code 3 cannot divide
    fref_hz = TYPICAL["band_mid_hz"][8] / RATIO * 0.997
    harness, released = await start(dut, plant, fref_hz)
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    codes = await harness.read(ADDR_CODES)
    flags = await status(harness)
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S, "no lock within 20 us")
    check.expect(codes & 0xF == 8 and codes >> 4 in (2, 4), f"band and trim in use {codes:#04x}, not band 8 code 2 or 4")
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"status {flags:#04x}")
    progress(f"{check.name}: band {codes & 0xF} trim {codes >> 4}")
    check.finish()


@cocotb.test()
async def every_code_fails(dut):
    check = Check("every code fails")
    plant = with_ranges(TYPICAL, {code: DEAD for code in range(8)})
    harness, released = await start(dut, plant, 150.0e6)
    spent = await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_FAIL, CYCLES_20US)
    flags = await status(harness)
    check.expect(spent is not None, "cal_fail not set within 20 us")
    check.expect(flags & CAL_FAIL and flags & DIVIDER_FAIL, f"status {flags:#04x}")
    check.expect(not flags & LOCK and not harness.cp_en and harness.preset, "loop not parked")
    check.finish()


# ---------------------------------------------------------------- band search

@cocotb.test()
async def count_equal_to_m(dut):
    """A trial band exactly on target counts M and keeps its bit."""
    check = Check("count equal to M")
    for band in (8, 9):
        fref_hz = TYPICAL["band_mid_hz"][band] / RATIO
        harness, released = await start(dut, TYPICAL, fref_hz)
        harness.drive("addr", ADDR_STATUS)
        await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_DONE, CYCLES_20US)
        check.expect(harness.band == band, f"target on band {band} lands on band {harness.band}")
    check.finish()


@cocotb.test()
async def landing_across_band_edges(dut):
    """Targets swept across every band edge in 0.05 % steps with random counter phases."""
    check = Check("landing across band edges")
    chooser = random.Random(4)
    mids = TYPICAL["band_mid_hz"]
    harness = LoopHarness(dut, TYPICAL)
    worst = 0.0
    runs = 0
    for band in range(1, 16):
        for step in range(-16, 17):
            target_hz = mids[band] * (1 + 0.0005 * step)
            await harness.cold_start(target_hz / RATIO, chooser.random())
            harness.drive("addr", ADDR_STATUS)
            spent = await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_DONE, 600)
            runs += 1
            if spent is None:
                check.expect(False, f"{target_hz / 1e9:.4f} GHz: search did not finish")
                continue
            landing = mids[harness.band] / target_hz - 1
            worst = max(worst, abs(landing))
            check.expect(abs(landing) <= LANDING_LIMIT and not harness.rdata & CAL_FAIL,
                         f"{target_hz / 1e9:.4f} GHz lands on band {harness.band} at {landing * 100:+.2f} %")
        progress(f"{check.name}: band {band} edge done, worst so far {worst * 100:.2f} % in {runs} searches")
    check.finish()


# ---------------------------------------------------------------- lock and loss

@cocotb.test()
async def loss_and_relock(dut):
    check = Check("loss and relock")
    harness = await cold_start_case(dut, check, "typical", 146.9e6)
    band_before = harness.band
    await harness.write(ADDR_CTRL, RELOCK_ON_LOSS)
    harness.set_reference(153.1e6)
    hop = harness.now_s()
    seen_loss = await wait_for(harness, lambda: not harness.lock, 200)
    lost_s = harness.now_s() - hop
    check.expect(seen_loss is not None and lost_s <= LOSS_LIMIT_S, f"lock still asserted {lost_s * 1e6:.2f} us after the hop")
    relocked_s, early = await harness.run_until_lock(hop, CYCLES_20US)
    check.expect(relocked_s is not None and relocked_s <= LOCK_LIMIT_S, "no relock within 20 us of the hop")
    check.expect(not early, "relock asserted with the phase error above 100 ps")
    check.expect(harness.band != band_before, f"relocked on the old band {band_before}")
    flags = await status(harness)
    check.expect(flags & LOSS_OF_LOCK, "loss_of_lock not kept")
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"status {flags:#04x}")
    progress(f"{check.name}: loss after {lost_s * 1e6:.2f} us, relock on band {harness.band}")
    check.finish()


@cocotb.test()
async def loss_without_relock(dut):
    """A reference hop asserts loss within 2 us, and the loop keeps its band."""
    check = Check("reference hop without relock")
    harness = await cold_start_case(dut, check, "typical", 146.9e6)
    band_before = harness.band
    harness.set_reference(153.1e6)
    hop = harness.now_s()
    seen_loss = await wait_for(harness, lambda: not harness.lock, 200)
    lost_s = harness.now_s() - hop
    check.expect(seen_loss is not None and lost_s <= LOSS_LIMIT_S, f"lock still asserted {lost_s * 1e6:.2f} us after the hop")
    await harness.tick(200)
    flags = await status(harness)
    check.expect(flags & LOSS_OF_LOCK and not flags & LOCK, f"status {flags:#04x} after the hop")
    check.expect(harness.band == band_before and harness.cp_en, "calibration restarted without relock_on_loss")
    check.finish()


@cocotb.test()
async def railed_loop_never_locks(dut):
    """A band whose top is 0.2 % short of the target rails vtune and never asserts lock."""
    check = Check("railed loop 0.2 % short")
    fref_hz = 150.0e6
    target_hz = fref_hz * RATIO
    band = 7
    curve = {"vtune": [0.0, 0.9, 1.8], "freq_hz": [target_hz * 0.958, target_hz * 0.978, target_hz * 0.998]}
    plant = dict(TYPICAL, band_curves={str(band): curve})
    harness, released = await start_for_writes(dut, plant, fref_hz)
    await harness.write(ADDR_BAND_OVR, band)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE)
    seen_lock = False
    for _ in range(CYCLES_20US):
        await harness.tick()
        seen_lock |= harness.lock
    check.expect(harness.band == band and harness.cp_en, f"loop not closed on band {band}")
    check.expect(not seen_lock, "lock asserted on a railed loop")
    check.expect(harness.plant.vtune > 1.5, f"vtune {harness.plant.vtune:.2f} V, not railed")
    check.finish()


# ---------------------------------------------------------------- interruptions

@cocotb.test()
async def pd_mid_search(dut):
    check = Check("pd mid-search")
    harness, released = await start(dut, TYPICAL, 150.0e6)
    await harness.tick(150)
    harness.pd = True
    await harness.tick(40)
    check.expect(harness.preset and not harness.cp_en, "pd high without preset")
    harness.pd = False
    released = harness.now_s()
    lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S, "no lock within 20 us of pd release")
    check.expect(not early, "lock asserted with the phase error above 100 ps")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"status {flags:#04x}")
    check.finish()


@cocotb.test()
async def reset_mid_search(dut):
    check = Check("reset mid-search")
    harness, released = await start(dut, TYPICAL, 150.0e6)
    await harness.tick(150)
    released = await harness.reset()
    check.expect(harness.preset and not harness.cp_en and harness.band == 8, "outputs not at their reset values")
    lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S, "no lock within 20 us of reset release")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL | LOSS_OF_LOCK) == 0, f"status {flags:#04x}")
    check.finish()


@cocotb.test()
async def register_write_mid_search(dut):
    check = Check("register write mid-search")
    harness, released = await start(dut, TYPICAL, 150.0e6)
    await harness.run_until_lock(released, CYCLES_20US)
    band_alone = harness.band

    # Write override values alone, which must not disturb the search
    harness, released = await start(dut, TYPICAL, 150.0e6)
    await harness.tick(150)
    await harness.write(ADDR_BAND_OVR, 3)
    await harness.write(ADDR_TRIM_OVR, 5)
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    check.expect(lock_time is not None, "no lock after writing override values")
    check.expect(harness.band == band_alone, f"band {harness.band}, alone {band_alone}")
    check.expect(await harness.read(ADDR_BAND_OVR) == 3, "BAND_OVR does not read back")
    check.expect(await harness.read(ADDR_TRIM_OVR) == 5, "TRIM_OVR does not read back")

    # Set the band override mid-search, for the next step
    target = band_alone - 1
    harness, released = await start(dut, TYPICAL, 150.0e6)
    await harness.tick(150)
    await harness.write(ADDR_BAND_OVR, target)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE)
    spent = await wait_for(harness, lambda: harness.band == target, 140)
    check.expect(spent is not None, f"band {target} not in use one step after the override")
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    check.expect(lock_time is not None and harness.band == target, f"no lock on the written band {target}")
    check.expect(await harness.read(ADDR_CTRL) == BAND_OVERRIDE, "CTRL does not read back")
    check.finish()


@cocotb.test()
async def fault_flag_with_address_at_status(dut):
    """Sticky flags survive an address resting at STATUS and clear on a write of one."""
    check = Check("fault flag with the address at STATUS")
    harness, released = await start(dut, TYPICAL, 180.0e6)
    harness.drive("addr", ADDR_STATUS)
    spent = await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_FAIL, CYCLES_20US)
    check.expect(spent is not None, "cal_fail never seen at address 3")
    await harness.tick(100)
    check.expect(harness.rdata & CAL_FAIL, "cal_fail lost while the address rests at 3")
    await harness.write(ADDR_STATUS, LOSS_OF_LOCK)
    await harness.tick()
    check.expect(harness.rdata & CAL_FAIL, "cal_fail cleared by a write of another bit")
    await harness.write(ADDR_STATUS, CAL_FAIL)
    await harness.tick()
    check.expect(not harness.rdata & CAL_FAIL, "cal_fail not cleared by a write of one")

    harness = await cold_start_case(dut, check, "typical", 150.0e6)
    harness.drive("addr", ADDR_STATUS)
    harness.set_reference(146.9e6)
    await harness.tick(300)
    check.expect(harness.rdata & LOSS_OF_LOCK, "loss_of_lock lost while the address rests at 3")
    check.finish()


# ---------------------------------------------------------------- overrides

@cocotb.test()
async def band_override(dut):
    check = Check("band override")
    harness, released = await start_for_writes(dut, TYPICAL, 150.0e6)
    await harness.run_until_lock(released, CYCLES_20US)
    target = harness.band + 1

    harness, released = await start_for_writes(dut, TYPICAL, 150.0e6)
    await harness.write(ADDR_BAND_OVR, target)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE)
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    codes = await harness.read(ADDR_CODES)
    check.expect(lock_time is not None, f"no lock on band {target}")
    check.expect(codes & 0xF == target and codes >> 4 == TRIM_MAP[target], f"codes in use {codes:#04x}")
    if lock_time is not None:
        check.expect(lock_time < 6e-6, f"lock at {lock_time * 1e6:.2f} us, so the search was not skipped")
    check.finish()


@cocotb.test()
async def trim_override_on_dead_code(dut):
    """A pinned trim code that cannot divide sets divider_fail and, before any close timer ends,
    nothing else."""
    check = Check("trim override on a dead code")
    band = 8
    dead = 6
    target_hz = TYPICAL["band_mid_hz"][band]
    harness, released = await start_for_writes(dut, TYPICAL, 150.0e6)
    await harness.write(ADDR_BAND_OVR, band)
    await harness.write(ADDR_TRIM_OVR, dead)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | OPEN_LOOP | RELOCK_ON_LOSS)
    await harness.tick(300)
    flags = await status(harness)
    count = await harness.read(ADDR_COUNT)
    check.expect(harness.plant.divides(dead, target_hz) is False, "test code divides the band")
    check.expect(flags & DIVIDER_FAIL, f"divider_fail clear (status {flags:#04x})")
    check.expect(not flags & CAL_FAIL, "cal_fail set under a trim override")
    check.expect(harness.trim == dead and harness.band == band, "pinned codes moved")
    check.expect(harness.preset and not harness.cp_en, "open_loop does not hold preset with the pump off")
    check.expect(count == 0, f"count {count} with a dead divider")

    # Run the search with only the trim pinned
    harness, released = await start_for_writes(dut, TYPICAL, 150.0e6)
    await harness.write(ADDR_TRIM_OVR, dead)
    await harness.write(ADDR_CTRL, TRIM_OVERRIDE | RELOCK_ON_LOSS)
    await harness.tick(POWER_UP_CYCLES)
    trims = set()
    for _ in range(CYCLES_20US):
        await harness.tick()
        trims.add(harness.trim)
    flags = await status(harness)
    check.expect(trims == {dead}, f"trim codes {sorted(trims)} used under the override")
    check.expect(flags & DIVIDER_FAIL and not flags & CAL_FAIL, f"status {flags:#04x}")
    check.finish()


@cocotb.test()
async def open_loop_characterisation(dut):
    check = Check("open loop")
    band = 5
    fref_hz = 150.0e6
    harness, released = await start_for_writes(dut, TYPICAL, fref_hz)
    await harness.write(ADDR_BAND_OVR, band)
    await harness.write(ADDR_TRIM_OVR, TRIM_MAP[band])
    await harness.write(ADDR_CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | OPEN_LOOP)
    await harness.tick(400)
    count = await harness.read(ADDR_COUNT)
    expected = 64 * TYPICAL["band_mid_hz"][band] / (RATIO * fref_hz)
    flags = await status(harness)
    check.expect(abs(count - expected) <= 1, f"count {count}, expected {expected:.1f}")
    check.expect(harness.preset and not harness.cp_en, "pump on in open loop")
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL | LOCK) == 0, f"status {flags:#04x}")
    check.finish()


# ---------------------------------------------------------------- slow plant, trim map moved

async def slow_shifted(dut, check, offset):
    plant = condition(4.14e9, 5.21e9, 200e6, 370e-6, 362e-6, 80e-9, margin=None, trim_map=shifted(TRIM_MAP, offset))
    for fref_hz in FREFS_HZ:
        harness, released = await start(dut, plant, fref_hz)
        lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
        label = f"map {offset:+d} at {fref_hz / 1e6:.1f} MHz"
        check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S,
                     f"{label}: no lock within 20 us" if lock_time is None else
                     f"{label}: lock at {lock_time * 1e6:.2f} us")
        check.expect(not early, f"{label}: lock asserted with the phase error above 100 ps")
        if lock_time is not None:
            progress(f"{check.name}: {label} locks at {lock_time * 1e6:.2f} us on band {harness.band} "
                     f"trim {harness.trim}")


@cocotb.test()
async def slow_map_shifted_down(dut):
    check = Check("slow plant, trim map -1")
    await slow_shifted(dut, check, -1)
    check.finish()


@cocotb.test()
async def slow_map_shifted_up(dut):
    check = Check("slow plant, trim map +1")
    await slow_shifted(dut, check, +1)
    check.finish()


@cocotb.test()
async def slow_no_working_code(dut):
    check = Check("slow plant, no working code")
    plant = with_ranges(SLOW, {code: DEAD for code in range(8)})
    harness, released = await start(dut, plant, 150.0e6)
    harness.drive("addr", ADDR_STATUS)
    spent = await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_FAIL, CYCLES_20US)
    failed_s = harness.now_s() - released
    check.expect(spent is not None and failed_s <= LOCK_LIMIT_S, "cal_fail not set within 20 us")
    check.expect(harness.rdata & DIVIDER_FAIL, "divider_fail clear")
    progress(f"{check.name}: cal_fail at {failed_s * 1e6:.2f} us")
    check.finish()


# ---------------------------------------------------------------- power-down while locked

@cocotb.test()
async def pd_while_locked(dut):
    check = Check("pd high 20 us while locked")
    harness = await cold_start_case(dut, check, "typical", 150.0e6)
    await harness.write(ADDR_CTRL, RELOCK_ON_LOSS)
    harness.pd = True
    pd_cycles = int(20e-6 / harness.plant_period_s()) + 1
    await harness.tick(pd_cycles)
    harness.pd = False
    released = harness.now_s()
    lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
    flags = await status(harness)
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S, "no lock within 20 us of pd release")
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"status {flags:#04x}")
    if lock_time is not None:
        progress(f"{check.name}: relock {lock_time * 1e6:.2f} us after pd release")
    check.finish()


# ---------------------------------------------------------------- overrides outside the search

def nearer_neighbour(plant, band, target_hz):
    """The adjacent band whose mid-rail frequency lies nearer the target."""
    mids = plant["band_mid_hz"]
    neighbours = [other for other in (band - 1, band + 1) if 0 <= other < len(mids)]
    return min(neighbours, key=lambda other: abs(mids[other] / target_hz - 1))


async def closed_and_unlocked(dut, check, plant, fref_hz):
    """Cold start up to the first cycle in which the loop is closed and not locked."""
    harness, released = await start(dut, plant, fref_hz)
    spent = await wait_for(harness, lambda: harness.cp_en, CYCLES_20US)
    check.expect(spent is not None and not harness.lock, "loop not closed and unlocked after the search")
    return harness, released


async def watch(harness, cycles, stop_at_lock=True):
    """Tick and note the codes and pump state seen. Lock counts only with the phase error below
    100 ps and after the loop has been seen unlocked."""
    seen = {"bands": set(), "trims": set(), "pump_off": False, "lock_s": None, "unlocked": not harness.lock}
    started = harness.now_s()
    for _ in range(cycles):
        await harness.tick()
        seen["bands"].add(harness.band)
        seen["trims"].add(harness.trim)
        seen["pump_off"] |= not harness.cp_en
        seen["unlocked"] |= not harness.lock
        if seen["unlocked"] and harness.lock and harness.worst_error_s < LOCK_ERROR_S:
            seen["lock_s"] = harness.now_s() - harness.plant_period_s() / 2 - started
            if stop_at_lock:
                break
    return seen


@cocotb.test()
async def band_override_while_closed(dut):
    """A band override in the closed, unlocked loop moves the band and its mapped trim at the
    next edge, and the loop locks on it without a new search."""
    check = Check("band override while closed")
    fref_hz = 150.0e6
    harness, _ = await closed_and_unlocked(dut, check, TYPICAL, fref_hz)
    band = nearer_neighbour(TYPICAL, harness.band, fref_hz * RATIO)
    landed = harness.band
    await harness.write(ADDR_BAND_OVR, band)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE)
    check.expect(not harness.lock, "lock asserted before the override landed")
    await harness.tick()
    check.expect(harness.band == band and harness.trim == TRIM_MAP[band],
                 f"codes {harness.band}, {harness.trim} one edge after the write, not {band}, {TRIM_MAP[band]}")
    seen = await watch(harness, CLOSE_TIMEOUT_CYCLES)
    check.expect(seen["lock_s"] is not None, f"no lock on band {band} within the close timer")
    check.expect(seen["bands"] == {band} and seen["trims"] == {TRIM_MAP[band]} and not seen["pump_off"],
                 f"bands {sorted(seen['bands'])}, trims {sorted(seen['trims'])}, pump off {seen['pump_off']}")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"status {flags:#04x}")
    if seen["lock_s"] is not None:
        progress(f"{check.name}: band {landed} to {band}, lock {seen['lock_s'] * 1e6:.2f} us after the override")
    check.finish()


@cocotb.test()
async def trim_override_while_closed(dut):
    """A trim override in the closed, unlocked loop pins its code at the next edge. A working code
    locks, and a dead one sets divider_fail and, when the close timer ends, cal_fail with the pump
    off and no recalibration."""
    check = Check("trim override while closed")
    fref_hz = 150.0e6
    target_hz = fref_hz * RATIO

    # Pin a neighbouring code that divides
    harness, _ = await closed_and_unlocked(dut, check, TYPICAL, fref_hz)
    code = harness.trim + 1 if harness.plant.divides(harness.trim + 1, target_hz) else harness.trim - 1
    check.expect(harness.plant.divides(code, target_hz), f"test code {code} does not divide")
    band = harness.band
    await harness.write(ADDR_TRIM_OVR, code)
    await harness.write(ADDR_CTRL, TRIM_OVERRIDE)
    await harness.tick()
    check.expect(harness.trim == code, f"trim {harness.trim} one edge after the write, not {code}")
    seen = await watch(harness, CLOSE_TIMEOUT_CYCLES)
    check.expect(seen["lock_s"] is not None, f"no lock with trim code {code}")
    check.expect(seen["trims"] == {code} and seen["bands"] == {band} and not seen["pump_off"],
                 f"working code: bands {sorted(seen['bands'])}, trims {sorted(seen['trims'])}")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"working code: status {flags:#04x}")

    # Pin a dead code and time the close
    harness, _ = await closed_and_unlocked(dut, check, TYPICAL, fref_hz)
    closed_at = harness.cycles
    band = harness.band
    dead = 7 if harness.trim < 4 else 0
    check.expect(not harness.plant.divides(dead, target_hz), f"test code {dead} divides")
    await harness.write(ADDR_TRIM_OVR, dead)
    await harness.write(ADDR_CTRL, TRIM_OVERRIDE)
    harness.drive("addr", ADDR_STATUS)
    trims = set()
    bands = set()
    divider_at = cal_fail_at = opened_at = None
    seen_lock = False
    for _ in range(CLOSE_TIMEOUT_CYCLES + 300):
        await harness.tick()
        trims.add(harness.trim)
        bands.add(harness.band)
        seen_lock |= harness.lock
        flags = harness.rdata or 0
        if divider_at is None and flags & DIVIDER_FAIL:
            divider_at = harness.cycles
        if cal_fail_at is None and flags & CAL_FAIL:
            cal_fail_at = harness.cycles
        if opened_at is None and not harness.cp_en:
            opened_at = harness.cycles
    check.expect(trims == {dead} and bands == {band}, f"dead code: bands {sorted(bands)}, trims {sorted(trims)}")
    check.expect(not seen_lock, "lock with a dead code")
    check.expect(divider_at is not None and (cal_fail_at is None or divider_at < cal_fail_at),
                 "divider_fail not set before cal_fail")
    check.expect(cal_fail_at is not None, "cal_fail not set when the close timer ended")
    if opened_at is None:
        check.expect(False, "pump still on after the close timer")
    else:
        pumped = opened_at - closed_at
        check.expect(abs(pumped - CLOSE_TIMEOUT_CYCLES) <= TIMEOUT_TOLERANCE,
                     f"pump on for {pumped} cycles, not {CLOSE_TIMEOUT_CYCLES}")
        progress(f"{check.name}: dead code {dead}, pump off after {pumped} cycles, divider_fail after "
                 f"{divider_at - closed_at}")
    check.expect(not harness.cp_en and harness.preset, "pump on or preset off at the end")
    check.finish()


@cocotb.test()
async def band_override_in_lock(dut):
    """A band override in lock brings the new band's mapped trim code, and the loop relocks by itself."""
    check = Check("band override in lock")
    fref_hz = 150.0e6
    harness = await cold_start_case(dut, check, "typical", fref_hz)
    landed = (harness.band, harness.trim)
    band = nearer_neighbour(TYPICAL, harness.band, fref_hz * RATIO)
    await harness.write(ADDR_BAND_OVR, band)
    await harness.write(ADDR_CTRL, BAND_OVERRIDE)
    await harness.tick()
    check.expect(harness.band == band and harness.trim == TRIM_MAP[band],
                 f"codes {harness.band}, {harness.trim} one edge after the write, not {band}, {TRIM_MAP[band]}")
    seen = await watch(harness, CYCLES_20US)
    check.expect(seen["lock_s"] is not None, f"no relock on band {band} within 20 us")
    check.expect(seen["bands"] == {band} and seen["trims"] == {TRIM_MAP[band]} and not seen["pump_off"],
                 f"bands {sorted(seen['bands'])}, trims {sorted(seen['trims'])}, pump off {seen['pump_off']}")
    codes = await harness.read(ADDR_CODES)
    flags = await status(harness)
    check.expect(codes == TRIM_MAP[band] << 4 | band, f"BAND, TRIM reads {codes:#04x}")
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0 and flags & LOCK, f"status {flags:#04x}")
    if seen["lock_s"] is not None:
        progress(f"{check.name}: band {landed[0]} trim {landed[1]} to band {band} trim {TRIM_MAP[band]}, "
                 f"relock {seen['lock_s'] * 1e6:.2f} us after the override")
    check.finish()


@cocotb.test()
async def open_loop_count_after_cal_fail(dut):
    """open_loop refreshes COUNT in every window after cal_fail, also across a band override."""
    check = Check("COUNT under open_loop after cal_fail")
    fref_hz = 180.0e6
    mids = TYPICAL["band_mid_hz"]
    harness, _ = await start(dut, TYPICAL, fref_hz)
    harness.drive("addr", ADDR_STATUS)
    spent = await wait_for(harness, lambda: harness.rdata is not None and harness.rdata & CAL_FAIL, CYCLES_20US)
    check.expect(spent is not None, "cal_fail not set within 20 us")
    held = await harness.read(ADDR_COUNT)

    await harness.write(ADDR_CTRL, OPEN_LOOP)
    await harness.tick(3 * MONITOR_CYCLES)
    band = harness.band
    count = await harness.read(ADDR_COUNT)
    expected = MONITOR_CYCLES * mids[band] / (RATIO * fref_hz)
    check.expect(abs(count - expected) <= 1, f"band {band}: COUNT {count}, expected {expected:.1f}, "
                                             f"{held} before open_loop")

    other = 5
    await harness.write(ADDR_BAND_OVR, other)
    await harness.write(ADDR_CTRL, OPEN_LOOP | BAND_OVERRIDE)
    await harness.tick(3 * MONITOR_CYCLES)
    count_other = await harness.read(ADDR_COUNT)
    expected_other = MONITOR_CYCLES * mids[other] / (RATIO * fref_hz)
    check.expect(harness.band == other and harness.trim == TRIM_MAP[other],
                 f"codes {harness.band}, {harness.trim} under the override, not {other}, {TRIM_MAP[other]}")
    check.expect(abs(count_other - expected_other) <= 1,
                 f"band {other}: COUNT {count_other}, expected {expected_other:.1f}")
    flags = await status(harness)
    check.expect(flags & CAL_FAIL and not flags & LOCK, f"status {flags:#04x}")
    check.expect(not harness.cp_en and harness.preset, "pump on or preset off")
    progress(f"{check.name}: COUNT {held} at cal_fail, {count} on band {band}, {count_other} on band {other}")
    check.finish()


# ---------------------------------------------------------------- timeouts and a stopped reference

def flat_bands(plant, spread=0.003):
    """Every band tunes only +-spread about its mid-rail frequency."""
    curves = {str(band): {"vtune": [0.0, plant["vdd"]], "freq_hz": [mid * (1 - spread), mid * (1 + spread)]}
              for band, mid in enumerate(plant["band_mid_hz"])}
    return dict(plant, band_curves=curves)


@cocotb.test()
async def band_cannot_reach(dut):
    """A band that the search picks but that cannot reach its target once closed: one recalibration
    after the close timer, then cal_fail with the pump off."""
    check = Check("band that cannot reach")
    mids = TYPICAL["band_mid_hz"]
    target_hz = (mids[8] * mids[9]) ** 0.5
    harness, released = await start(dut, flat_bands(TYPICAL), target_hz / RATIO)
    harness.drive("addr", ADDR_STATUS)
    closes = []
    bands_between = set()
    cal_fail_at = None
    seen_lock = False
    pump_was_on = False
    for _ in range(4 * CYCLES_20US):
        await harness.tick()
        seen_lock |= harness.lock
        if harness.cp_en and not pump_was_on:
            closes.append([harness.cycles, None])
        if pump_was_on and not harness.cp_en:
            closes[-1][1] = harness.cycles
        if len(closes) == 1 and closes[0][1] is not None:
            bands_between.add(harness.band)
        pump_was_on = harness.cp_en
        if cal_fail_at is None and harness.rdata is not None and harness.rdata & CAL_FAIL:
            cal_fail_at = harness.cycles
        if cal_fail_at is not None and harness.cycles - cal_fail_at >= 300:
            break
    spans = [end - begin for begin, end in closes if end is not None]
    check.expect(len(closes) == 2, f"{len(closes)} closes, expected 2")
    check.expect(len(spans) == len(closes) and all(abs(span - CLOSE_TIMEOUT_CYCLES) <= TIMEOUT_TOLERANCE
                                                   for span in spans), f"pump on for {spans} cycles")
    check.expect(len(bands_between) >= 3, f"no band search between the closes (bands {sorted(bands_between)})")
    check.expect(not seen_lock, "lock asserted")
    check.expect(cal_fail_at is not None and len(closes) == 2 and closes[-1][1] is not None
                 and cal_fail_at >= closes[-1][1] - 1, "cal_fail not set at the end of the second close")
    flags = await status(harness)
    check.expect(flags & CAL_FAIL and flags & CAL_DONE and not flags & DIVIDER_FAIL, f"status {flags:#04x}")
    check.expect(not harness.cp_en and harness.preset, "pump on or preset off after cal_fail")
    check.expect(abs(harness.plant.vtune - 0.9) < 0.01, f"vtune {harness.plant.vtune:.3f} V, not parked")
    if cal_fail_at is not None:
        progress(f"{check.name}: closes of {spans} cycles, cal_fail at "
                 f"{(cal_fail_at * harness.plant_period_s()) * 1e6:.1f} us on band {harness.band}")
    check.finish()


async def stop_reference(harness, stop_s):
    """Hold clk_logic low for stop_s from the next rising edge on. The oscillator runs on at the
    preset, so clk_cnt keeps counting."""
    harness.drive("logic_run", 0)
    await Timer(round((harness.plant_period_s() / 2 + stop_s) * 1e15), "fs")
    harness.drive("logic_run", 1)


@cocotb.test()
async def reference_stop_mid_count(dut):
    """clk_logic stopped for 3 to 20 us in the middle of a trial's count window. Once the reference
    returns, the calibration goes on as if the stop had not been, so the lock time less the stop
    stays within 20 us and the band lands on target."""
    check = Check("reference stopped mid-count")
    mids = TYPICAL["band_mid_hz"]
    for fref_hz in (146.9e6, 153.1e6):
        worst = 0.0
        for index, stop_us in enumerate(STOPS_US):
            trial = index % 4
            harness, released = await start(dut, TYPICAL, fref_hz)
            entries = 0
            in_count = False
            for _ in range(CYCLES_20US):
                await harness.tick()
                counting = int(harness.dut.dut.state.value) == STATE_COUNT
                entries += counting and not in_count
                in_count = counting
                if entries == trial + 1:
                    break
            label = f"{fref_hz / 1e6:.1f} MHz, {stop_us} us stop in trial {trial + 1}"
            if entries != trial + 1:
                check.expect(False, f"{label}: the trial's count window never began")
                continue
            await harness.tick((COUNT_CYCLES_LSB if trial == 3 else COUNT_CYCLES) // 2)
            await stop_reference(harness, stop_us * 1e-6)
            lock_time, early = await harness.run_until_lock(released, CYCLES_20US)
            if lock_time is None:
                check.expect(False, f"{label}: no lock within 20 us of the reference's return")
                continue
            lock_time -= stop_us * 1e-6
            worst = max(worst, lock_time)
            landing = mids[harness.band] / (fref_hz * RATIO) - 1
            flags = await status(harness)
            check.expect(lock_time <= LOCK_LIMIT_S, f"{label}: lock at {lock_time * 1e6:.2f} us less the stop")
            check.expect(abs(landing) <= LANDING_LIMIT, f"{label}: lands on band {harness.band} at {landing * 100:+.2f} %")
            check.expect(not early, f"{label}: lock asserted with the phase error above 100 ps")
            check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0, f"{label}: status {flags:#04x}")
        progress(f"{check.name}: {fref_hz / 1e6:.1f} MHz, worst lock {worst * 1e6:.2f} us less the stop "
                 f"over {len(STOPS_US)} stops")
    check.finish()


# ---------------------------------------------------------------- recal during the power-up wait

async def trace_to_lock(harness, released, write_at=None):
    """Codes and pump state each cycle from the register block's release to lock."""
    codes = []
    for cycle in range(POWER_UP_CYCLES):
        if cycle == write_at:
            await harness.tick(we=1, addr=ADDR_CTRL, wdata=RECAL)
        else:
            await harness.tick(we=0)
        codes.append((harness.band, harness.trim, harness.cp_en, harness.preset))
    harness.trace = []
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    codes += [(row[1], row[2]) for row in harness.trace]
    harness.trace = None
    return codes, lock_time


@cocotb.test()
async def recal_during_power_up(dut):
    """A recal written in the power-up wait, after reset or with pd high, is served by the
    calibration that starts when the wait ends. It neither cuts the wait short nor starts a second
    calibration."""
    check = Check("recal during the power-up wait")
    fref_hz = 150.0e6
    harness, released = await start_for_writes(dut, TYPICAL, fref_hz)
    alone, lock_alone = await trace_to_lock(harness, released)
    harness, released = await start_for_writes(dut, TYPICAL, fref_hz)
    written, lock_written = await trace_to_lock(harness, released, write_at=10)
    check.expect(lock_written is not None and lock_alone is not None and abs(lock_written - lock_alone) < 1e-12,
                 f"lock at {lock_written} s with the recal, {lock_alone} s without")
    check.expect(written == alone, "codes differ from a cold start without the recal")
    wait = written[:POWER_UP_CYCLES - REGISTER_RESET_CYCLES]
    check.expect(all(row == (8, TRIM_MAP[8], False, True) for row in wait), "codes moved during the wait")

    # Write recal with pd high, then release pd
    harness, released = await start_for_writes(dut, TYPICAL, fref_hz)
    harness.pd = True
    await harness.tick(20)
    await harness.write(ADDR_CTRL, RECAL)
    await harness.tick(20)
    harness.pd = False
    released = harness.now_s()
    # The first trial is band 8 itself, so the search shows first when the band moves
    moved = await wait_for(harness, lambda: harness.band != 8, CYCLES_20US)
    moved_alone = REGISTER_RESET_CYCLES + next(index for index, row in enumerate(alone) if row[0] != 8)
    check.expect(moved is not None and abs(moved - moved_alone) <= 1,
                 f"band moved {moved} cycles after pd fell and {moved_alone} after reset release")
    lock_time, _ = await harness.run_until_lock(released, CYCLES_20US)
    check.expect(lock_time is not None and lock_time <= LOCK_LIMIT_S, "no lock within 20 us of pd release")
    flags = await status(harness)
    check.expect(flags & (CAL_FAIL | DIVIDER_FAIL) == 0 and flags & CAL_DONE, f"status {flags:#04x}")
    if lock_alone is not None and lock_time is not None:
        progress(f"{check.name}: lock at {lock_alone * 1e6:.2f} us with and without the recal, "
                 f"{lock_time * 1e6:.2f} us after pd with it")
    check.finish()
