"""Self-checking bench of the control logic around the loop model."""

import copy
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from alnyx.model import calibrate, efficiency_for
from measures import false_locks, lock_width_packets, unwrapped_phase
from harness import (ASYM, BAND, CENTRING, CTRL, CTRL_CENTRING, CTRL_ENABLE, CTRL_ICP1, CTRL_MANUAL,
                     DEFAULT_LIMIT, EDGES_H, EDGES_L, LIMIT_H, LIMIT_L, LOCK, PICODE, SEQUENCER, STATUS,
                     TARGET_H, TARGET_L, TRIM, REFCLK_NS, Checks, Harness, load_parameters, target_for)

LOCK_TIME_S = 2e-6
CALIBRATION_TIMEOUT_S = 800e-6
LONG_LOSS_S = 10e-6


def selected(name):
    """Run a case unless ALNYX_LOGIC_CASES names others (a comma-separated list of prefixes)."""
    chosen = os.environ.get("ALNYX_LOGIC_CASES", "")
    return not chosen or any(name.startswith(prefix) for prefix in chosen.split(","))


def finish(checks_list):
    for checks in checks_list:
        checks.write()
    failed = [item for checks in checks_list for item in checks.failed()]
    assert not failed, "; ".join(f"{item['case']}: {item['check']}" for item in failed)


async def calibrate_and_lock(harness, checks, target=None, limit=DEFAULT_LIMIT, settle_cycles=1500):
    """Run the calibration, check the lock time from the end of the closing count, and track."""
    plant = harness.plant
    target = target_for(plant.fin_hz / 4) if target is None else target
    closing = {}

    def watch_close(cycle):
        if cycle.sequencer == SEQUENCER["CLOSE"]:
            closing["seen"] = True
        elif closing.get("seen") and "end" not in closing:
            closing["end"] = cycle.time_s

    harness.watchers.append(watch_close)
    await harness.start_calibration(target, limit)
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail,
                                  CALIBRATION_TIMEOUT_S)
    harness.watchers.remove(watch_close)
    result = {"target": target, "ok": False}
    if not checks.check("calibration ends", done is not None, f"within {CALIBRATION_TIMEOUT_S * 1e6:.0f} us"):
        return result
    if not checks.check("no CAL_FAIL", not done.cal_fail):
        before = [c for c in harness.history if c.sequencer != SEQUENCER["FAILED"]]
        if before:
            cocotb.log.info("failed after sequencer state %d, centring state %d", before[-1].sequencer,
                            before[-1].centring)
        return result
    result["close_end"] = closing.get("end")
    checks.check("closing count precedes hand-over", "end" in closing)
    verdict, detail = closing_fails(harness.dut)
    checks.check("closing verdict agrees with the logic's figures", not verdict, detail)

    # LOCKED within 2 us of the end of the closing count
    locked = await harness.wait_for(lambda c: c.locked, 20e-6)
    if not checks.check("LOCKED asserts", locked is not None):
        return result
    lock_time = locked.time_s - closing.get("end", locked.time_s)
    result["lock_time"] = lock_time
    checks.check("LOCKED within 2 us of the closing count", lock_time <= LOCK_TIME_S, f"{lock_time * 1e6:.3f} us")
    checks.check("ring locked when LOCKED asserts", locked.plant_locked)

    # Tracking settles near the lock centre with the trim found
    start = harness.now_s()
    await harness.wait_cycles(settle_cycles)
    tail = harness.since(start)[-1000:]
    half = plant.params.half_lock_hz(plant.fin_hz, plant.vin_pp)
    offset = sum((plant.fin_hz / 4 - c.free_hz) / half for c in tail) / len(tail)
    result["offset"] = offset
    checks.check("tracking within a quarter of the half width of the centre", abs(offset) < 0.25,
                 f"{offset:+.3f} of the half width")
    checks.check("LOCKED holds while tracking", all(c.locked for c in tail))
    checks.check("no slip while tracking", all(c.slipped == 0 for c in tail))
    result["ok"] = True
    return result


def closing_fails(dut):
    """The closing count's verdict from the logic's own figures: |ASYM| times packets against EDGES times counts."""
    band_search = dut.u_band_search
    asym = int(band_search.asymmetry.value)
    asym = asym - 256 if asym & 0x80 else asym
    packets, counts = int(band_search.fine_packets.value), int(band_search.fine_counts.value)
    if packets == 0 or counts == 0:
        packets, counts = 16, 1
    edges = int(dut.u_centring.edges.value)
    return abs(asym) * packets > edges * counts, f"|{asym}| x {packets} against {edges} x {counts}"


def window_count(band_search):
    """The divided-ring count of the window just closed, from the logic's signed distance to the target."""
    error = int(band_search.error.value)
    error = error - (1 << 14) if error & (1 << 13) else error
    scale = 1 if int(band_search.window_long.value) else 4
    return (error + int(band_search.target.value)) // scale


async def start_locked(dut, case, params, fin_hz, calibration):
    """A harness calibrated and locked at fin_hz, and the case's checks opening with that lock."""
    checks = Checks(case)
    harness = Harness(dut, params, fin_hz=fin_hz)
    await harness.start()
    result = await calibrate_and_lock(harness, Checks(calibration), settle_cycles=300)
    checks.check("calibrated and locked first", result["ok"])
    return harness, checks


async def reference_calibration(params, fin_hz):
    """The model's own calibration sequence, for the band and the width of the lock range."""
    return calibrate(params, fin_hz)


# Registers

@cocotb.test(skip=not selected("registers"))
async def registers(dut):
    checks = Checks("registers")
    harness = Harness(dut, load_parameters("tt"))
    harness.plant.clock_present = False
    await harness.start()

    # Reset values
    expected = {CTRL: CTRL_ENABLE | CTRL_CENTRING | CTRL_ICP1, TARGET_L: 0x00, TARGET_H: 0x02, PICODE: 0,
                TRIM: 0x80, LIMIT_L: 0x00, LIMIT_H: 0x10, LOCK: 8, EDGES_L: 0, EDGES_H: 0, ASYM: 0}
    for address, value in expected.items():
        read = await harness.read(address)
        checks.check(f"reset value of register {address}", read == value, f"read {read:#04x}, expected {value:#04x}")

    # Every writable field
    for address, value, mask in [(TARGET_L, 0xA5, 0xFF), (TARGET_H, 0x5A, 0xFF), (PICODE, 0x6B, 0x7F),
                                 (LIMIT_L, 0x3C, 0xFF), (LIMIT_H, 0xC3, 0xFF), (LOCK, 0x15, 0x7F),
                                 (BAND, 0x05, 0x07)]:
        for pattern in (value, ~value & 0xFF):
            await harness.write(address, pattern)
            read = await harness.read(address)
            field = read & mask
            checks.check(f"write and read register {address} with {pattern:#04x}", field == pattern & mask,
                         f"read {read:#04x}")
    await harness.write(PICODE, 0x5D)
    await RisingEdge(dut.REFCLK)
    checks.check("PICODE drives the port", int(dut.PICODE.value) == 0x5D)

    # CTRL fields, with start reading back as zero
    await harness.write(CTRL, 0x75 & ~0x02)
    read = await harness.read(CTRL)
    checks.check("CTRL fields read back", read == 0x75, f"read {read:#04x}")
    checks.check("ICP drives the port", int(dut.ICP.value) == 0x3)
    await harness.write(CTRL, 0x00)
    await RisingEdge(dut.REFCLK)
    await RisingEdge(dut.REFCLK)
    checks.check("BIAS_EN follows the enable bit", int(dut.BIAS_EN.value) == 0)
    await harness.write(CTRL, CTRL_ENABLE)
    await RisingEdge(dut.REFCLK)
    await RisingEdge(dut.REFCLK)
    checks.check("BIAS_EN set again", int(dut.BIAS_EN.value) == 1)

    # Read-only fields ignore writes
    before = {address: await harness.read(address) for address in (STATUS, EDGES_L, EDGES_H, ASYM)}
    for address in before:
        await harness.write(address, 0xFF)
        after = await harness.read(address)
        checks.check(f"read-only register {address} ignores a write", after == before[address],
                     f"{before[address]:#04x} then {after:#04x}")
    await harness.write(BAND, 0x77)
    read = await harness.read(BAND)
    checks.check("current band field is read-only", (read >> 4) & 0x7 == int(dut.BAND.value), f"read {read:#04x}")

    # TRIM is writable only with centring off
    await harness.write(CTRL, CTRL_ENABLE)
    await harness.write(TRIM, 0x3C)
    read = await harness.read(TRIM)
    checks.check("TRIM writable with centring off", read == 0x3C and int(dut.TRIM.value) == 0x3C, f"read {read:#04x}")
    await harness.write(CTRL, CTRL_ENABLE | CTRL_CENTRING)
    await harness.write(TRIM, 0xC3)
    await harness.write(CTRL, CTRL_ENABLE)
    read = await harness.read(TRIM)
    checks.check("TRIM ignores writes with centring on", read == 0x3C, f"read {read:#04x}")

    # Unused addresses read zero
    for address in (13, 14, 15):
        await harness.write(address, 0xFF)
        read = await harness.read(address)
        checks.check(f"unused address {address} reads zero", read == 0, f"read {read:#04x}")
    checks.check("PREADY high", int(dut.PREADY.value) == 1)
    finish([checks])


# Calibration at every corner and both input ends

async def corner_case(dut, corner, fin_hz):
    checks = Checks(f"centring_{corner}_{fin_hz / 1e9:.1f}GHz")
    params = load_parameters(corner)
    reference = await reference_calibration(params, fin_hz)
    harness = Harness(dut, params, fin_hz=fin_hz)
    await harness.start()
    result = await calibrate_and_lock(harness, checks)
    band = int(dut.BAND.value)
    checks.check("band matches the model's calibration", band == reference.band,
                 f"logic {band}, model {reference.band}")
    edges = await harness.read16(EDGES_L)
    closing = [c for c in harness.history if c.sequencer == SEQUENCER["CLOSE"]]
    if checks.check("closing count recorded", bool(closing)):
        width = lock_width_packets(harness.plant, band, closing[-1].vctrl)
        checks.check("EDGES within 15% of the lock width", abs(edges / width - 1) < 0.15,
                     f"{edges} against {width:.0f} packets (model's walk {reference.edges_packets})")
        count = harness.plant.off_hz(band, closing[-1].vctrl) / 8 * 10.24e-6 - result["target"]
        asym = await harness.read(ASYM)
        asym = asym - 256 if asym & 0x80 else asym
        checks.check("ASYM within 2 of the free-running count at the centre", abs(asym - count) <= 2,
                     f"logic {asym:+d}, ring {count:+.1f}, model {reference.asym_counts:+d}")
    status = await harness.read(STATUS)
    checks.check("STATUS shows LOCKED and the confirmed count", status & 0x03 == 0x03, f"STATUS {status:#04x}")
    checks.check("BIAS_EN high", int(dut.BIAS_EN.value) == 1)
    finish([checks])


for _corner in ("tt", "ss", "ff"):
    for _fin in (1.2e9, 1.6e9):
        _name = f"centring_{_corner}_{_fin / 1e9:.1f}GHz".replace(".", "g")

        async def _case(dut, corner=_corner, fin=_fin):
            await corner_case(dut, corner, fin)

        _case.__name__ = _name
        _case.__qualname__ = _name
        globals()[_name] = cocotb.test(skip=not selected(_name))(_case)


# Divided ring above 50 MHz

@cocotb.test(skip=not selected("fast_divided_ring"))
async def fast_divided_ring(dut):
    checks = Checks("fast_divided_ring")
    params = load_parameters("ff")
    harness = Harness(dut, params, fin_hz=1.6e9)
    harness.plant.clock_present = False
    await harness.start()
    counts = []

    async def monitor():
        band_search = dut.u_band_search
        while True:
            await RisingEdge(band_search.count_valid)
            await ReadOnly()
            counts.append((int(band_search.band.value), int(band_search.window_long.value),
                           window_count(band_search), harness.now_s()))

    task = cocotb.start_soon(monitor())
    await harness.start_calibration(target_for(400e6))
    reached = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["CENTRE_WAIT"] or c.cal_fail, 400e-6)
    task.cancel()
    checks.check("band search and fine step end", reached is not None and not reached.cal_fail)

    # Each band-search count against the ring's own frequency at the preset
    short = [entry for entry in counts if entry[1] == 0]
    fastest = 0.0
    for band, _, count, _ in short:
        ring_hz = harness.plant.off_hz(band, params.vctrl_preset)
        expected = ring_hz / 8 * 256 * 10e-9
        fastest = max(fastest, ring_hz / 8)
        checks.check(f"band {band} count within 2 of the ring", abs(count - expected) <= 2,
                     f"{count} against {expected:.1f} at {ring_hz / 8e6:.1f} MHz divided")
    checks.check("a count ran above 50 MHz divided", fastest > 50e6, f"fastest {fastest / 1e6:.1f} MHz")
    checks.check("five band-search counts", len(short) == 5, f"{len(short)} counts")
    harness.stop()
    await Timer(1, unit="us")

    # Band 0 at the preset runs the divided ring faster than REFCLK
    harness = Harness(dut, params, fin_hz=1.6e9)
    harness.plant.clock_present = False
    await harness.start(clock=False)
    counts.clear()
    task = cocotb.start_soon(monitor())
    await harness.write(BAND, 0)
    await harness.start_calibration(target_for(400e6), ctrl=CTRL_ENABLE | CTRL_CENTRING | CTRL_MANUAL | CTRL_ICP1)
    await harness.wait_for(lambda c: c.force and not c.hold, 40e-6)
    task.cancel()
    ring_hz = harness.plant.off_hz(0, params.vctrl_preset)
    expected = ring_hz / 8 * 1024 * 10e-9
    first = [entry for entry in counts if entry[1] == 1][:1]
    checks.check("full-window count within 2 of the ring above REFCLK", bool(first) and abs(first[0][2] - expected) <= 2,
                 f"{first[0][2] if first else None} against {expected:.1f} at {ring_hz / 8e6:.1f} MHz divided")
    finish([checks])


# Targets at the band edges, between bands and outside every band

@cocotb.test(skip=not selected("band_targets"))
async def band_targets(dut):
    params = load_parameters("tt")
    probe = Harness(dut, params).plant
    preset_hz = [probe.off_hz(band, params.vctrl_preset) for band in range(8)]
    cases = [(f"band_edge_{band}", preset_hz[band], True) for band in range(8)]
    cases += [(f"between_bands_{band}_{band + 1}", math.sqrt(preset_hz[band] * preset_hz[band + 1]), True)
              for band in range(7)]
    top_hz = max(probe.off_hz(0, params.band_vctrl[0]), preset_hz[0])
    bottom_hz = min(f for f in params.band_hz[7] if f is not None)
    cases += [("outside_above", 1.3 * top_hz, False), ("outside_below", 0.7 * bottom_hz, False)]

    all_checks = []
    for name, ring_hz, reachable in cases:
        checks = Checks(f"band_target_{name}")
        all_checks.append(checks)
        harness = Harness(dut, params, fin_hz=4 * ring_hz)
        harness.plant.clock_present = False
        await harness.start(clock=not all_checks[:-1])
        target = target_for(ring_hz)
        await harness.start_calibration(target)
        reached = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["CENTRE_WAIT"] or c.cal_fail, 800e-6)
        harness.stop()
        last = harness.history[-1]
        if not checks.check("band search and fine step end", reached is not None,
                            f"last at band {last.band}, VCTRL {last.vctrl:.3f} V, {last.free_hz / 1e6:.1f} MHz, "
                            f"fine step iteration {int(dut.u_band_search.iteration.value)}"):
            continue

        # Closest band at the preset, with a tie within two counts of the short window
        band = int(dut.BAND.value)
        distance = [abs(f / 8 * 2.56e-6 - target / 4) for f in preset_hz]
        best = min(distance)
        checks.check("closest band kept", distance[band] <= best + 2,
                     f"band {band}, {distance[band]:.1f} counts off against {best:.1f}")
        if reachable:
            count = harness.plant.off_hz(band) / 8 * 10.24e-6
            checks.check("no CAL_FAIL", not reached.cal_fail)
            checks.check("fine step within one of TARGET", abs(count - target) <= 1.5,
                         f"free-running count {count:.1f} against {target}")
        else:
            checks.check("CAL_FAIL for a target outside every band", reached.cal_fail)
        await Timer(1, unit="us")
    finish(all_checks)


# Clock absent at start and at hand-over

@cocotb.test(skip=not selected("clock_absent_at_start"))
async def clock_absent_at_start(dut):
    checks = Checks("clock_absent_at_start")
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    harness.plant.clock_present = False
    await harness.start()
    await harness.start_calibration(target_for(400e6))
    waiting = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["CENTRE_WAIT"], 300e-6)
    checks.check("band search and fine step run without the clock", waiting is not None and not waiting.cal_fail)
    start = harness.now_s()
    await harness.wait_time(30e-6)
    held = harness.since(start)
    checks.check("injection stays off while the clock is absent", not any(c.inj_en for c in held))
    checks.check("LOST not armed before injection", not any(c.lost for c in held))
    checks.check("pump held while waiting", all(c.hold for c in held))

    harness.plant.clock_present = True
    result = await calibrate_and_lock_after_start(harness, checks)
    checks.check("calibration completes once the clock arrives", result)
    finish([checks])


async def calibrate_and_lock_after_start(harness, checks):
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    if done is None or done.cal_fail:
        return False
    locked = await harness.wait_for(lambda c: c.locked, 20e-6)
    return locked is not None and locked.plant_locked


@cocotb.test(skip=not selected("clock_absent_at_handover_short"))
async def clock_absent_at_handover_short(dut):
    await clock_absent_at_handover(dut, "clock_absent_at_handover_short", 6e-6)


@cocotb.test(skip=not selected("clock_absent_at_handover_long"))
async def clock_absent_at_handover_long(dut):
    await clock_absent_at_handover(dut, "clock_absent_at_handover_long", 15e-6)


async def clock_absent_at_handover(dut, name, duration_s):
    checks = Checks(name)
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    await harness.start_calibration(target_for(400e6))
    closing = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["CLOSE"], CALIBRATION_TIMEOUT_S)
    if not checks.check("closing count reached", closing is not None):
        finish([checks])
        return
    trim = int(dut.TRIM.value)

    # Remove the clock 2 us before the closing count ends
    await harness.wait_time(8e-6)
    harness.plant.clock_present = False
    removed = harness.now_s()
    handover = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["HANDOVER"], 10e-6)
    checks.check("hand-over waits", handover is not None)
    await harness.wait_time(removed + duration_s - harness.now_s())
    absent = harness.since(removed)
    checks.check("LOST asserts while the clock is absent", any(c.lost for c in absent))
    checks.check("no injection or tracking before the clock returns",
                 not any(c.inj_en or not c.hold for c in absent if c.sequencer == SEQUENCER["HANDOVER"]))
    harness.plant.clock_present = True
    returned = harness.now_s()
    track = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"], 300e-6)
    checks.check("tracking starts when the clock returns", track is not None)
    back = harness.since(returned)
    if duration_s > LONG_LOSS_S:
        checks.check("VCTRL preset during the long absence", any(c.preset for c in absent))
        checks.check("fine step reruns with injection off before tracking", track is not None and any(
            c.force and not c.hold and not c.inj_en and c.time_s < track.time_s for c in back))
        centring = [c for c in back if c.centring == CENTRING["UP"]]
        checks.check("centring reruns after the fine step and before tracking", track is not None and bool(centring)
                     and centring[0].time_s < track.time_s)
    else:
        checks.check("short absence reruns no fine step", not any(c.preset or c.force for c in back))
        checks.check("trim kept", int(dut.TRIM.value) == trim)
    locked = await harness.wait_for(lambda c: c.locked, 10e-6)
    checks.check("LOCKED within 2 us of hand-over", locked is not None and track is not None
                 and locked.time_s - track.time_s <= LOCK_TIME_S,
                 f"{(locked.time_s - track.time_s) * 1e6:.2f} us" if locked and track else "")
    checks.check("ring locked when LOCKED asserts", locked is not None and locked.plant_locked)
    finish([checks])


# Losses while locked, with short, long and 50 ms returns

@cocotb.test(skip=not selected("losses_while_locked"))
async def losses_while_locked(dut):
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    base = Checks("losses_calibration")
    result = await calibrate_and_lock(harness, base, settle_cycles=400)
    all_checks = [base]
    if not result["ok"]:
        finish(all_checks)
        return
    band = int(dut.BAND.value)

    async def loss(name, duration_s, leak_a=0.0, skip=False):
        checks = Checks(name)
        all_checks.append(checks)
        trim = int(dut.TRIM.value)
        harness.plant.clock_present = False
        harness.plant.leak_a = leak_a
        removed = harness.now_s()
        await First(FallingEdge(dut.u_presence.present), Timer(2, unit="us"))
        dropped = harness.now_s()
        dropped_cycle = harness.cycles
        checks.check("clock-present drops within 160 ns", dropped - removed <= 160e-9,
                     f"{(dropped - removed) * 1e9:.0f} ns")
        lost = await harness.wait_for(lambda c: c.lost, 2e-6)
        if not checks.check("LOST asserts", lost is not None):
            return
        cycles = harness.cycles - dropped_cycle
        checks.check("LOST within 8 divided cycles of the drop, the synchroniser and the capture", cycles <= 12,
                     f"{cycles} cycles")
        if skip:
            await harness.wait_time(20e-6)
            harness.skip_s = duration_s - 40e-6
            await harness.wait_time(20e-6)
        else:
            await harness.wait_time(duration_s - (harness.now_s() - removed))
        held = [c for c in harness.since(lost.time_s + 30e-9)]
        checks.check("pump closed while LOST", all(c.hold and not c.force for c in held))
        checks.check("codes held while LOST", all(c.band == band and c.trim == trim for c in held))
        checks.check("LOCKED low while LOST", not any(c.locked for c in held))
        long_loss = duration_s > LONG_LOSS_S
        harness.plant.clock_present = True
        harness.plant.leak_a = 0.0
        returned = harness.now_s()
        relocked = await harness.wait_for(lambda c: c.locked, 400e-6)
        back = harness.since(returned)
        if long_loss:
            checks.check("VCTRL preset after a long loss", any(c.preset for c in harness.since(removed)))
            late = [c for c in held if c.time_s > removed + 12e-6]
            drift = max((abs(c.vctrl - params.vctrl_preset) for c in late), default=math.inf)
            checks.check("VCTRL at its preset for the rest of the loss", drift < 1e-3,
                         f"{drift * 1e3:.3f} mV from the preset over {len(late)} cycles")
            fine = [c for c in back if c.force and not c.hold and not c.inj_en]
            walk = [c for c in back if c.centring == CENTRING["UP"]]
            checks.check("fine step reruns with injection off", bool(fine))
            checks.check("centring reruns after the fine step", bool(fine) and bool(walk)
                         and fine[0].time_s < walk[0].time_s)
            checks.check("band kept", int(dut.BAND.value) == band)
        else:
            checks.check("no preset or fine step after a short loss", not any(c.preset or c.force for c in back))
            checks.check("trim kept", int(dut.TRIM.value) == trim and int(dut.BAND.value) == band)
        checks.check("LOCKED again after the return", relocked is not None and relocked.plant_locked)
        if relocked is not None and not long_loss:
            checks.check("LOCKED within 2 us of the return", relocked.time_s - returned <= LOCK_TIME_S,
                         f"{(relocked.time_s - returned) * 1e6:.2f} us")
        if skip:
            checks.check("plant skipped the held stretch", harness.skipped_s > 0.9 * (duration_s - 40e-6),
                         f"{harness.skipped_s * 1e3:.2f} ms skipped")
            harness.skipped_s = 0.0
        await harness.wait_cycles(300)

    await loss("loss_while_locked_short_return", 5e-6)
    await loss("loss_while_locked_long_return", 20e-6)
    await loss("loss_50ms_leak_up", 50e-3, leak_a=1e-9, skip=True)
    await loss("loss_50ms_leak_down", 50e-3, leak_a=-1e-9, skip=True)
    finish(all_checks)


# A slipping ring must not show LOCKED

def full_turns(run):
    phases = unwrapped_phase(run)
    return int((max(phases) - min(phases)) // 360)


@cocotb.test(skip=not selected("slipping_ring"))
async def slipping_ring(dut):
    params = copy.deepcopy(load_parameters("tt"))
    # Narrow the lock range to the specification's 2% full width, so a 1.5% step lies outside it
    params.eta = [efficiency_for(0.02)] * len(params.eta)
    harness, checks = await start_locked(dut, "slipping_ring", params, 1.6e9, "slipping_ring_calibration")

    # Step the input 1.5% with a sampler so noisy that tracking cannot pull the ring back
    centre_hz = harness.plant.fin_hz
    harness.plant.sampler_noise_ps = 1000.0
    harness.plant.fin_hz = centre_hz * 1.015
    start = harness.now_s()
    await harness.wait_cycles(3000)
    run = harness.since(start)
    turns = full_turns(run)
    toggles = sum(1 for a, b in zip(run, run[1:]) if a.sample != b.sample)
    checks.check("the ring keeps slipping", turns >= 100, f"{turns} turns")
    checks.check("the sampler toggles", toggles >= 500, f"{toggles} toggles")
    found = false_locks(run)
    checks.check("LOCKED low within 64 cycles of a full turn", not found,
                 f"{len(found)} cycles (cycle, span in degrees) {found[:6]}")

    # With the normal sampler, LOCKED stays low while the ring slips and returns once tracking pulls it in
    harness.plant.sampler_noise_ps = params.aperture_ps
    harness.plant.fin_hz = centre_hz * (1.015 * 1.015)
    start = harness.now_s()
    await harness.wait_cycles(3000)
    run = harness.since(start)
    turns = full_turns(run)
    checks.check("the ring slips after the second step", turns >= 4, f"{turns} turns")
    found = false_locks(run)
    checks.check("LOCKED low within 64 cycles of a full turn after the second step", not found,
                 f"{len(found)} cycles (cycle, span in degrees) {found[:6]}")
    checks.check("LOCKED again once tracking pulls the ring in", run[-1].locked == run[-1].plant_locked)
    finish([checks])


# A Gray boundary of one tap inside the lock range

@cocotb.test(skip=not selected("presence_crossing"))
async def presence_crossing(dut):
    checks = Checks("presence_crossing")
    params = load_parameters("tt")
    reference = calibrate(params, 1.6e9)
    harness = Harness(dut, params, fin_hz=1.6e9)
    # Tap A's boundary lies half way from the centre to the fast edge, where sin(psi) = 0.5
    harness.gray_phase_deg = 30.0
    await harness.start()
    slips = []

    async def monitor():
        while True:
            await RisingEdge(dut.u_slip.slip)
            slips.append(harness.now_s())

    task = cocotb.start_soon(monitor())
    result = await calibrate_and_lock(harness, checks, settle_cycles=300)
    edges = await harness.read16(EDGES_L)
    checks.check("EDGES within 15% of the model's walk", reference.edges_packets > 0
                 and abs(edges / reference.edges_packets - 1) < 0.15, f"{edges} against {reference.edges_packets}")
    checks.check("centring keeps tap B, whose state holds across the walk", int(dut.u_centring.tap.value) == 1)

    # Move the tracking point near the boundary with a sampler offset, then put tap A's boundary on it
    if result["ok"]:
        half = params.half_lock_hz(1.6e9)
        shift = params.at("ring_slope_ps_per_pct", 1.6e9) * 100 * half / 400e6 * 0.5
        harness.plant.params.flop_offset_ps -= shift
        await harness.wait_cycles(500)
        start = harness.now_s()
        await harness.wait_cycles(1000)
        run = harness.since(start)
        position = sum(math.sin(math.radians(c.phase_deg)) for c in run) / len(run)
        cocotb.log.info("tracking at sin(psi) %+.3f after the offset", position)
        harness.gray_phase_deg = math.degrees(math.asin(position))
        start = harness.now_s()
        await harness.wait_cycles(3000)
        run = harness.since(start)
        checks.check("ring sits at half the half width", 0.35 < abs(position) < 0.65, f"sin(psi) {position:+.2f}")
        crossings = sum(1 for a, b in zip(run, run[1:]) if a.gray[0] != b.gray[0])
        checks.check("tap A crosses its boundary", crossings >= 10, f"{crossings} crossings")
        checks.check("no slip flagged", not [t for t in slips if t >= start])
        checks.check("LOCKED holds", all(c.locked for c in run))
        checks.check("ring stays locked", all(c.plant_locked for c in run))
    task.cancel()
    finish([checks])


# Losses during centring

@cocotb.test(skip=not selected("loss_during_walk"))
async def loss_during_walk(dut):
    await loss_during_centring(dut, "loss_during_walk", "UP", 300, 2e-6)


@cocotb.test(skip=not selected("loss_during_trim"))
async def loss_during_trim(dut):
    await loss_during_centring(dut, "loss_during_trim", "TRIM_MID", 100, 15e-6)


async def loss_during_centring(dut, name, phase, delay_cycles, duration_s):
    checks = Checks(name)
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    target = target_for(400e6)
    await harness.start_calibration(target)
    reached = await harness.wait_for(lambda c: c.centring == CENTRING[phase], CALIBRATION_TIMEOUT_S)
    if not checks.check(f"centring reaches {phase}", reached is not None):
        finish([checks])
        return
    await harness.wait_cycles(delay_cycles)
    harness.plant.clock_present = False
    removed = harness.now_s()
    await harness.wait_time(duration_s)
    harness.plant.clock_present = True
    returned = harness.now_s()

    during = harness.since(removed)
    checks.check("LOST asserts during centring", any(c.lost for c in during))
    checks.check("no hand-over during the loss", not any(c.sequencer == SEQUENCER["TRACK"] for c in during))
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    after = harness.since(returned)
    restart = [c for c in after if c.centring == CENTRING["UP"]]
    checks.check("centring restarts from its walk", bool(restart))
    if duration_s > LONG_LOSS_S:
        refine = [c for c in after if c.force and not c.inj_en and not c.hold]
        checks.check("fine step reruns before centring", bool(refine) and bool(restart)
                     and refine[0].time_s < restart[0].time_s)
        checks.check("VCTRL preset after the long loss", any(c.preset for c in harness.since(removed)))
    else:
        checks.check("no fine step after a short loss",
                     not any(c.force and not c.inj_en for c in after if not restart or c.time_s < restart[0].time_s))
    full = [c for c in after if c.centring == CENTRING["FINISHED"]]
    handover = [c for c in after if c.sequencer == SEQUENCER["TRACK"]]
    checks.check("hand-over only after a completed centring", bool(full) and bool(handover)
                 and full[0].time_s < handover[0].time_s and bool(restart) and restart[0].time_s < full[0].time_s)
    checks.check("calibration completes without CAL_FAIL", done is not None and not done.cal_fail)
    if done is not None and not done.cal_fail:
        locked = await harness.wait_for(lambda c: c.locked, 20e-6)
        checks.check("LOCKED after the restarted centring", locked is not None and locked.plant_locked)
        start = harness.now_s()
        await harness.wait_cycles(1500)
        tail = harness.since(start)[-1000:]
        plant = harness.plant
        half = params.half_lock_hz(plant.fin_hz)
        offset = sum((plant.fin_hz / 4 - c.free_hz) / half for c in tail) / len(tail)
        checks.check("tracking within a quarter of the half width of the centre", abs(offset) < 0.25,
                     f"{offset:+.3f}")
    finish([checks])


# Calibrations that cannot succeed

@cocotb.test(skip=not selected("cal_fail_no_trim_flip"))
async def cal_fail_no_trim_flip(dut):
    params = copy.deepcopy(load_parameters("tt"))
    # A trim too weak to move the sampler across its decision
    params.trim_step_ps = 0.001
    await cal_fail_case(dut, "cal_fail_no_trim_flip", params, DEFAULT_LIMIT)


@cocotb.test(skip=not selected("cal_fail_pump_limit"))
async def cal_fail_pump_limit(dut):
    await cal_fail_case(dut, "cal_fail_pump_limit", load_parameters("tt"), 64)


@cocotb.test(skip=not selected("cal_fail_asymmetry"))
async def cal_fail_asymmetry(dut):
    params = copy.deepcopy(load_parameters("tt"))
    # A 2% lock range and a 2.6% rise of the ring with injection put the free-running centre beyond the width
    params.eta = [efficiency_for(0.02)] * len(params.eta)
    params.inj_shift_pct = [2.6] * len(params.fin_hz)
    await cal_fail_case(dut, "cal_fail_asymmetry", params, DEFAULT_LIMIT)


@cocotb.test(skip=not selected("cal_fail_far_asymmetry"))
async def cal_fail_far_asymmetry(dut):
    params = copy.deepcopy(load_parameters("tt"))
    # Injection raises the ring 6%, past the whole 4.75% range, so centring starts in a fast slip
    params.inj_shift_pct = [6.0] * len(params.fin_hz)
    await cal_fail_case(dut, "cal_fail_far_asymmetry", params, DEFAULT_LIMIT)


async def cal_fail_case(dut, name, params, limit):
    checks = Checks(name)
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    await harness.start_calibration(target_for(400e6), limit)
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    band_search = dut.u_band_search
    gain = f"{int(band_search.fine_packets.value)} packets for {int(band_search.fine_counts.value)} counts"
    asym = await harness.read(ASYM)
    checks.check("calibration ends in CAL_FAIL", done is not None and done.cal_fail,
                 f"EDGES {await harness.read16(EDGES_L)}, ASYM {asym - 256 if asym & 0x80 else asym}, fine step {gain}")
    if name == "cal_fail_asymmetry":
        closed = any(c.sequencer == SEQUENCER["CLOSE"] for c in harness.history)
        verdict, detail = closing_fails(dut)
        checks.check("the closing count fails it, as the logic's figures say", closed and verdict, detail)
    checks.check("no hand-over", not any(c.sequencer == SEQUENCER["TRACK"] for c in harness.history))
    if done is not None:
        await harness.wait_cycles(200)
        tail = harness.history[-150:]
        checks.check("pump held and injection off after CAL_FAIL", all(c.hold and not c.inj_en for c in tail))
        status = await harness.read(STATUS)
        checks.check("STATUS shows CAL_FAIL", status & 0x08, f"STATUS {status:#04x}")
    finish([checks])


# Toggle count of the lock detector

@cocotb.test(skip=not selected("lock_threshold"))
async def lock_threshold(dut):
    checks = Checks("lock_threshold")
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    await harness.write(LOCK, 127)
    await harness.start_calibration(target_for(400e6))
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    checks.check("calibration completes", done is not None and not done.cal_fail)
    start = harness.now_s()
    await harness.wait_cycles(600)
    run = harness.since(start)
    checks.check("ring locked", all(c.plant_locked for c in run[100:]))
    checks.check("LOCKED low with 127 toggles required", not any(c.locked for c in run))
    await harness.write(LOCK, 8)
    locked = await harness.wait_for(lambda c: c.locked, 4e-6)
    checks.check("LOCKED with 8 toggles required", locked is not None)
    finish([checks])


# A ring that does not run at the preset

@cocotb.test(skip=not selected("ring_stopped"))
async def ring_stopped(dut):
    checks = Checks("ring_stopped")
    params = copy.deepcopy(load_parameters("tt"))
    # A preset above the ring's stopping point leaves DIVCLK without edges
    params.vctrl_preset = 1.02
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    counts = []

    async def monitor():
        while True:
            await RisingEdge(dut.u_band_search.count_valid)
            await ReadOnly()
            counts.append(window_count(dut.u_band_search))

    task = cocotb.start_soon(monitor())
    await harness.start_calibration(target_for(400e6))
    done = await harness.wait_for(lambda c: c.cal_fail, 200e-6)
    task.cancel()
    checks.check("calibration ends in CAL_FAIL", done is not None)
    checks.check("every count times out to zero", len(counts) >= 5 and not any(counts), f"counts {counts}")
    checks.check("no injection", not any(c.inj_en for c in harness.history))
    finish([checks])


# Manual band and a calibration without centring

@cocotb.test(skip=not selected("manual_band"))
async def manual_band(dut):
    checks = Checks("manual_band")
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    harness.plant.clock_present = False
    await harness.start()
    await harness.write(BAND, 5)
    await harness.start_calibration(target_for(400e6), ctrl=CTRL_ENABLE | CTRL_CENTRING | CTRL_MANUAL | CTRL_ICP1)
    reached = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["CENTRE_WAIT"] or c.cal_fail, 400e-6)
    checks.check("fine step ends", reached is not None and not reached.cal_fail)
    running = [c for c in harness.history if c.sequencer != 0][3:]
    checks.check("manual band kept throughout", bool(running) and all(c.band == 5 for c in running))
    count = harness.plant.off_hz(5) / 8 * 10.24e-6
    checks.check("fine step within one of TARGET in the manual band", abs(count - target_for(400e6)) <= 1.5,
                 f"{count:.1f}")
    read = await harness.read(BAND)
    checks.check("BAND reads the current band", read >> 4 == 5, f"read {read:#04x}")
    finish([checks])


@cocotb.test(skip=not selected("centring_off"))
async def centring_off(dut):
    checks = Checks("centring_off")
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    await harness.write(CTRL, CTRL_ENABLE | CTRL_ICP1)
    await harness.write(TRIM, 0x86)
    await harness.start_calibration(target_for(400e6), ctrl=CTRL_ENABLE | CTRL_ICP1)
    done = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    checks.check("hand-over without centring", done is not None and not done.cal_fail)
    checks.check("no centring walk", not any(c.force and c.inj_en for c in harness.history))
    checks.check("written trim drives the sampler", all(c.trim == 0x86 for c in harness.history if c.sequencer != 0))
    locked = await harness.wait_for(lambda c: c.locked, 20e-6)
    checks.check("LOCKED with the written trim", locked is not None and locked.plant_locked)
    finish([checks])


# Presence at both input ends with REFCLK 100 ppm fast and slow

@cocotb.test(skip=not selected("presence_refclk"))
async def presence_refclk(dut):
    all_checks = []
    for fin_hz in (1.2e9, 1.6e9):
        for ppm in (100, -100):
            checks = Checks(f"presence_{fin_hz / 1e9:.1f}GHz_refclk_{ppm:+d}ppm")
            all_checks.append(checks)
            # A fast REFCLK has the shorter period
            refclk_ps = round(REFCLK_NS * 1000 * (1 - ppm * 1e-6))
            harness = Harness(dut, load_parameters("tt"), fin_hz=fin_hz, refclk_ps=refclk_ps)
            clock = cocotb.start_soon(Clock(dut.REFCLK, refclk_ps, unit="ps", period_high=refclk_ps // 2).start())
            await harness.start(clock=False)
            samples = []

            async def watch(span_s):
                for _ in range(int(span_s * 1e12 / refclk_ps)):
                    await RisingEdge(dut.REFCLK)
                    await ReadOnly()
                    samples.append((harness.now_s(), int(dut.u_presence.present.value)))

            await harness.wait_time(400e-9)
            samples.clear()
            await watch(20e-6)
            checks.check("clock present at every REFCLK cycle over 20 us", all(level for _, level in samples),
                         f"{sum(1 for _, level in samples if not level)} cycles absent, REFCLK {refclk_ps} ps")

            # Remove the clock, then bring it back
            harness.plant.clock_present = False
            removed = harness.now_s()
            samples.clear()
            await watch(1e-6)
            drop = next((time for time, level in samples if not level), None)
            checks.check("absent within 160 ns of the loss", drop is not None and drop - removed <= 160e-9,
                         f"{(drop - removed) * 1e9:.0f} ns" if drop is not None else "never")
            checks.check("stays absent", samples[-1][1] == 0)
            harness.plant.clock_present = True
            returned = harness.now_s()
            samples.clear()
            await watch(1e-6)
            rise = next((time for time, level in samples if level), None)
            checks.check("present within 160 ns of the return", rise is not None and rise - returned <= 160e-9,
                         f"{(rise - returned) * 1e9:.0f} ns" if rise is not None else "never")
            harness.stop()
            clock.cancel()
            await Timer(100, unit="ns")

    # A clock too slow for three edges in a window reads as absent
    checks = Checks("presence_slow_clock")
    all_checks.append(checks)
    clock = cocotb.start_soon(Clock(dut.REFCLK, round(REFCLK_NS * 1000), unit="ps").start())
    harness = Harness(dut, load_parameters("tt"), fin_hz=0.35e9)
    await harness.start(clock=False)
    await harness.wait_time(2e-6)
    checks.check("a 0.35 GHz input reads as absent", int(dut.u_presence.present.value) == 0)
    harness.stop()
    harness = Harness(dut, load_parameters("tt"), fin_hz=0.8e9)
    await harness.start(clock=False)
    await harness.wait_time(2e-6)
    checks.check("a 0.8 GHz input reads as present", int(dut.u_presence.present.value) == 1)
    harness.stop()
    clock.cancel()
    finish(all_checks)


# One slip while tracking

@cocotb.test(skip=not selected("single_slip"))
async def single_slip(dut):
    params = load_parameters("tt")
    harness, checks = await start_locked(dut, "single_slip", params, 1.6e9, "single_slip_calibration")

    # Detune the input past the lock edge until the ring has turned once, then restore it
    centre_hz = harness.plant.fin_hz
    half = params.half_lock_hz(centre_hz)
    turns = harness.turns
    start = harness.now_s()
    harness.plant.fin_hz = centre_hz + 4 * 1.3 * half
    turned = await harness.wait_for(lambda c: c.turns != turns, 5e-6)
    harness.plant.fin_hz = centre_hz
    checks.check("the ring turns", turned is not None)
    await harness.wait_cycles(400)
    run = harness.since(start)
    net = harness.turns - turns
    flags = [c for c in run if c.slip_flag]
    checks.check("the ring slipped exactly one turn", abs(net) == 1, f"{net:+d} turns")
    checks.check("one slip flagged", len(flags) == 1, f"{len(flags)} flags")
    if flags:
        later = [c for c in run if c.time_s > flags[0].time_s]
        checks.check("slip flagged within 8 divided cycles of the turn", turned is not None
                     and run.index(flags[0]) - run.index(turned) <= 8,
                     f"{run.index(flags[0]) - run.index(turned)} cycles" if turned is not None else "")
        checks.check("LOCKED low after the slip", bool(later) and not later[0].locked)
        relocked = next((c for c in later if c.locked), None)
        checks.check("LOCKED again within 3 us of the slip", relocked is not None
                     and relocked.time_s - flags[0].time_s <= 3e-6,
                     f"{(relocked.time_s - flags[0].time_s) * 1e6:.2f} us" if relocked else "never")
        checks.check("ring locked again", run[-1].plant_locked)
    finish([checks])


# Short losses with the ring relocking at each of its four positions

@cocotb.test(skip=not selected("relock_positions"))
async def relock_positions(dut):
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)
    await harness.start()
    base = Checks("relock_calibration")
    result = await calibrate_and_lock(harness, base, settle_cycles=300)
    all_checks = [base]
    for position in range(4):
        checks = Checks(f"relock_position_{position}")
        all_checks.append(checks)
        if not result["ok"]:
            break
        before = harness.history[-1].gray
        harness.relock_position = position
        harness.plant.clock_present = False
        lost = await harness.wait_for(lambda c: c.lost, 2e-6)
        checks.check("LOST asserts", lost is not None)
        await harness.wait_time(3e-6)
        harness.plant.clock_present = True
        returned = harness.now_s()
        relocked = await harness.wait_for(lambda c: c.locked, 10e-6)
        await harness.wait_cycles(1000)
        back = harness.since(returned)
        moved = (back[-1].gray[0] - before[0]) % 4
        checks.check("Gray count moved by the relock position", moved == position, f"moved {moved}")
        checks.check("LOCKED within 2 us of the return", relocked is not None
                     and relocked.time_s - returned <= LOCK_TIME_S,
                     f"{(relocked.time_s - returned) * 1e6:.2f} us" if relocked else "never")
        checks.check("no slip flagged after the return", not any(c.slip_flag for c in back))
        checks.check("LOCKED holds", relocked is not None
                     and all(c.locked for c in back if c.time_s > relocked.time_s))
        checks.check("ring stays locked", all(c.plant_locked for c in back[-500:]))
    finish(all_checks)


# Drift of the sampling point by 150 input degrees either way after hand-over

@cocotb.test(skip=not selected("gray_drift"))
async def gray_drift(dut):
    params = load_parameters("tt")
    harness, checks = await start_locked(dut, "gray_drift", params, 1.6e9, "gray_drift_calibration")
    tap = int(dut.u_centring.tap.value)
    start = harness.now_s()
    for goal in (150.0, 0.0, -150.0):
        steps = 1500
        begin = harness.gray_drift_deg
        for number in range(steps):
            harness.gray_drift_deg = begin + (goal - begin) * (number + 1) / steps
            await harness.wait_cycles(1)
    await harness.wait_cycles(200)
    run = harness.since(start)
    states = {c.gray[tap] for c in run}
    other = {c.gray[1 - tap] for c in run}
    checks.check("the other tap crosses a boundary", len(other) >= 2, f"states {sorted(other)}")
    checks.check("the kept tap holds its state", len(states) == 1, f"tap {tap}, states {sorted(states)}")
    checks.check("no slip flagged", not any(c.slip_flag for c in run))
    checks.check("LOCKED holds", all(c.locked for c in run))
    checks.check("ring stays locked", all(c.plant_locked for c in run))
    finish([checks])


# A long loss reruns the fine step and the centring

@cocotb.test(skip=not selected("long_loss_recentring"))
async def long_loss_recentring(dut):
    params = load_parameters("tt")
    harness, checks = await start_locked(dut, "long_loss_recentring", params, 1.2e9, "long_loss_calibration")
    band = int(dut.BAND.value)
    totals = []

    async def monitor():
        while True:
            await RisingEdge(dut.u_band_search.window_start)
            await ReadOnly()
            totals.append((harness.now_s(), int(dut.u_band_search.total.value)))

    harness.plant.clock_present = False
    removed = harness.now_s()
    await harness.wait_time(15e-6)
    task = cocotb.start_soon(monitor())
    harness.plant.clock_present = True
    returned = harness.now_s()
    track = await harness.wait_for(lambda c: c.sequencer == SEQUENCER["TRACK"] or c.cal_fail, CALIBRATION_TIMEOUT_S)
    task.cancel()
    during = [c for c in harness.since(removed) if c.time_s < returned]
    back = harness.since(returned)
    preset = [c for c in during if c.preset]
    checks.check("VCTRL preset from the tenth microsecond", bool(preset) and preset[0].time_s - removed >= 10e-6
                 and preset[0].time_s - removed <= 11e-6,
                 f"{(preset[0].time_s - removed) * 1e6:.2f} us" if preset else "never")
    checks.check("pump total cleared for the fine step", bool(totals) and totals[0][1] == 0,
                 f"{totals[0][1] if totals else None}")
    fine = [c for c in back if c.force and not c.hold and not c.inj_en]
    walk = [c for c in back if c.centring == CENTRING["UP"]]
    checks.check("fine step reruns", bool(fine))
    checks.check("centring reruns after the fine step", bool(fine) and bool(walk) and fine[0].time_s < walk[0].time_s)
    checks.check("tracking only after the centring", track is not None and not track.cal_fail and bool(walk)
                 and walk[-1].time_s < track.time_s)
    checks.check("band kept", int(dut.BAND.value) == band)
    locked = await harness.wait_for(lambda c: c.locked, 20e-6)
    checks.check("LOCKED within 2 us of hand-over", locked is not None and track is not None
                 and locked.time_s - track.time_s <= LOCK_TIME_S)
    start = harness.now_s()
    await harness.wait_cycles(1500)
    tail = harness.since(start)[-1000:]
    plant = harness.plant
    offset = sum((plant.fin_hz / 4 - c.free_hz) / params.half_lock_hz(plant.fin_hz) for c in tail) / len(tail)
    checks.check("tracking within a quarter of the half width of the centre", abs(offset) < 0.25, f"{offset:+.3f}")
    finish([checks])


# Trim bias settling after each code step

@cocotb.test(skip=not selected("trim_settling"))
async def trim_settling(dut):
    checks = Checks("trim_settling")
    params = load_parameters("tt")
    harness = Harness(dut, params, fin_hz=1.6e9)

    # The sampler reads high for 900 ns after each code step while its trim bias recovers
    def unsettled(h, step):
        return 1 if h.edge_time_ps * 1e-12 - h.trim_step_s < 900e-9 else step.sample

    harness.sample_forced = unsettled
    await harness.start()
    result = await calibrate_and_lock(harness, checks, settle_cycles=1500)
    trims = (CENTRING["TRIM_LOW"], CENTRING["TRIM_HIGH"], CENTRING["TRIM_MID"])
    codes, forced, changed_s, trim = 0, 0, 0.0, None
    for cycle in harness.history:
        if cycle.trim != trim:
            trim, changed_s = cycle.trim, cycle.time_s
            codes += cycle.centring in trims
        forced += cycle.centring in trims and cycle.time_s - changed_s < 900e-9
    checks.check("calibration with an unsettled trim succeeds", result["ok"])
    checks.check("the sampler read high after every code step", codes >= 8 and forced >= 40 * codes,
                 f"{forced} cycles after {codes} code steps")
    finish([checks])
