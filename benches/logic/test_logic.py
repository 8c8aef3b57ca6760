import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, Timer

from diglane import analog, measure_model

PERIOD_PS = 3200
FIRST_REFERENCE = 1.6e-9
RESET_CYCLES = 8
LOCK_LIMIT_US = 20.0
FREQUENCY_LIMIT_PPM = 50.0
CORNERS = ("tt", "ss", "ff")
RATIOS = tuple(range(8, 17))
SLOTS = 8

CTRL, RATIO, BAND, ICP, STATUS, KCOUNT = range(6)
STATE_SEARCH, STATE_TRIM_LOW, STATE_CLOSE, STATE_LOCK_WAIT, STATE_LOCKED, STATE_FAIL = 2, 4, 6, 7, 8, 9

# The model bench runs the model_ tests on its own corner file, named by these, and the logic bench skips them
MODEL_CASES = os.environ.get("MODEL_CASES")
MODEL_CORNER = os.environ.get("MODEL_CORNER", "")
ICP_SCALES = tuple(round(scale, 4) for scale in measure_model.scales())

# Every case the bench runs, so that the runner can count one that never reported as a failure
SPECIAL_CASES = ("no_band", "trim_range", "pump_dead", "ratio_refused", "reset_in_search", "railed", "drift",
                 "fast_end", "glitch", "glitch_four")
CASES = tuple(f"ratio_{corner}_{ratio}" for corner in CORNERS for ratio in RATIOS) + SPECIAL_CASES

# The drift case heats a lock made at ff by 10% of ring frequency, at a rate that the loop should track with an
# estimated 15 ps of phase error, so that the bench stays within its CPU share.
DRIFT_CORNER, DRIFT_RATIO = "ff", 13
DRIFT_PPM_PER_US = -4000.0
DRIFT_TOTAL_PPM = -100000.0
RAIL_PPM = -2000.0


def decode(word):
    return analog.Controls(en=word >> 17 & 1, band=word & 31, icp=word >> 5 & 31, ratio=word >> 10 & 31,
                           cp_en=word >> 18 & 1, force=word >> 19 & 1, fsel=word >> 15 & 3, trim=word >> 20 & 1)


def plan(rises, now, toggle):
    """The wrapper's plan word for the divider edges of the coming cycle."""
    if len(rises) > SLOTS:
        raise analog.ModelError(f"{len(rises)} divider edges in one reference cycle")
    word = toggle << 120 | len(rises) << 116
    for slot, (time, high) in enumerate(rises):
        offset = min(max(round((time - now) * 1e12), 0), 8191)
        word |= min(max(round(high * 1e12), 1), 4095) << 104
        word |= offset << (13 * slot)
    return word


class Bench:
    def __init__(self, dut, corner, hooks=None):
        self.dut = dut
        self.corner = corner if isinstance(corner, analog.Corner) else analog.Corner.load(corner)
        self.hooks = hooks or analog.Hooks()
        self.analog = None
        self.release = None
        self.lock = 0
        self.locks, self.losses = [], []    # (time, figures) at each lock rise, time at each fall
        self.loss_vctrl = []                # C1's node at each fall
        self.lock_event = Event()
        self.loss_event = Event()
        self.toggle = 0
        self.last = None
        self.error = None
        self.closed_cycles = self.closed_ok = 0

    # ANALOG SIDE
    async def drive(self):
        """The analog side, run on every falling edge of ref. An error stops it and is kept for the case."""
        try:
            await self._drive()
        except Exception as error:  # noqa: BLE001
            self.error = error

    async def _drive(self):
        dut = self.dut
        falling = FallingEdge(dut.ref_clock)
        controls_handle = dut.controls._handle
        while True:
            await falling
            now = get_sim_time("ps") * 1e-12
            if self.analog is None:
                self.analog = analog.Analog(self.corner, self.hooks, FIRST_REFERENCE, now)
            loop = self.analog
            flag = loop.phase_ok(loop.index - 1)
            dut.phase_ok.value = int(flag)
            if self.last is not None and self.last.cp_en:
                self.closed_cycles += 1
                self.closed_ok += flag
            # The simulator's own bit string is read in place of a LogicArray, which cost a fifth of the bench's
            # CPU for this one read a cycle.
            bits = controls_handle.get_signal_val_binstr()
            if bits.strip("01"):
                raise analog.ModelError(f"unknown analog controls {bits} at {now * 1e9:.1f} ns")
            word = int(bits, 2)
            controls = decode(word)
            self.last = controls
            held = loop.v1
            loop.apply(controls)
            rises = loop.advance(now + PERIOD_PS * 1e-12)
            self.toggle ^= 1
            dut.plan.value = plan(rises, now, self.toggle)

            lock = word >> 21 & 1
            if lock and not self.lock:
                try:
                    figures = loop.lock_figures()
                except analog.ModelError:
                    figures = (float("nan"), float("nan"))
                self.locks.append((now, figures))
                self.lock_event.set()
            if self.lock and not lock:
                self.losses.append(now)
                self.loss_vctrl.append(held)
                self.loss_event.set()
            self.lock = lock

    async def start(self):
        dut = self.dut
        await FallingEdge(dut.ref_clock)
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        cocotb.start_soon(self.drive())
        await self.cycles(RESET_CYCLES)
        dut.rst_n.value = 1
        self.release = get_sim_time("ps") * 1e-12

    async def cycles(self, count):
        await Timer(count * PERIOD_PS, "ps")

    def now(self):
        return get_sim_time("ps") * 1e-12

    # REGISTER PORT
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clock)
        dut.reg_addr.value, dut.reg_wdata.value, dut.reg_write.value = address, data, 1
        await FallingEdge(dut.ref_clock)
        dut.reg_write.value = 0

    async def read(self, address):
        """Good for a read port that is combinational or one cycle late."""
        dut = self.dut
        await FallingEdge(dut.ref_clock)
        dut.reg_addr.value = address
        await FallingEdge(dut.ref_clock)
        await FallingEdge(dut.ref_clock)
        return dut.reg_rdata.value.to_unsigned()

    async def status(self):
        word = await self.read(STATUS)
        return {"lock": word & 1, "lol": word >> 1 & 1, "cal_done": word >> 2 & 1, "cal_fail": word >> 3 & 1,
                "err": word >> 4 & 1, "state": word >> 8 & 15}

    # WAITS
    async def wait_lock(self, limit_us):
        """Seconds from the reset release to the next lock rise, or None within limit_us of now."""
        self.lock_event.clear()
        await First(self.lock_event.wait(), Timer(round(limit_us * 1e6), "ps"))
        return None if not self.lock_event.is_set() else self.locks[-1][0] - self.release

    async def wait_state(self, state, cycles):
        return await self.wait_states((state,), cycles) is not None

    async def wait_states(self, states, cycles):
        """STATUS once the state is one of states, or None after about cycles."""
        for _ in range(cycles // 64 + 1):
            status = await self.status()
            if status["state"] in states:
                return status
            await self.cycles(61)
        return None


# RESULTS
def record(name, misses, bench=None, **figures):
    if bench is not None and bench.error is not None:
        misses.append(f"analog side stopped: {bench.error}")
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps({"case": name, "passed": not misses, "misses": misses} | figures) + "\n")
    cocotb.log.info(f"{name}: {'pass' if not misses else 'FAIL ' + '; '.join(misses)} {figures}")
    assert not misses, "; ".join(misses)


def check(misses, condition, text):
    if not condition:
        misses.append(text)


async def start_at(bench, ratio):
    """Resets and sets the ratio during the bias wait."""
    await bench.start()
    if ratio != 16:
        await bench.cycles(4)
        await bench.write(RATIO, ratio)


async def lock_from_reset(bench, ratio, misses, judge=True):
    """Resets, sets the ratio during the bias wait and waits for lock; (lock time in us, ppm) or None."""
    await start_at(bench, ratio)
    elapsed = await bench.wait_lock(LOCK_LIMIT_US + 5)
    if elapsed is None:
        misses.append(f"no lock within {LOCK_LIMIT_US + 5:g} us")
        return None
    _, (_, ppm) = bench.locks[-1]
    if judge:
        check(misses, elapsed * 1e6 <= LOCK_LIMIT_US, f"lock after {elapsed * 1e6:.2f} us")
        check(misses, ppm <= FREQUENCY_LIMIT_PPM, f"frequency error {ppm:.1f} ppm at lock")
    return elapsed * 1e6, ppm


def codes_in_use(bench):
    return bench.last.band, bench.last.icp


# NORMAL OPERATION
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=RATIOS)
async def ratio_lock(dut, corner, ratio):
    """Lock from reset at every ratio and corner, in the band and at the code that the model expects."""
    name, misses, figures = f"ratio_{corner}_{ratio}", [], {}
    bench = None
    try:
        bench = Bench(dut, corner)
        result = await lock_from_reset(bench, ratio, misses)
        if result:
            band, icp = codes_in_use(bench)
            figures = {"lock_time_us": result[0], "freq_error_ppm": result[1], "band": band, "icp": icp}
            kept = bench.corner.expected_bands(ratio)
            check(misses, band in kept, f"band {band}, model keeps {kept}")
            if band in bench.corner.deltas:
                codes = bench.corner.expected_codes(ratio, band)
                check(misses, icp in codes, f"icp {icp}, model sets {codes}")
                figures["kcount"] = await bench.read(KCOUNT)
                figures["kcount_model"] = round(bench.corner.kcount(band, ratio), 2)
            check(misses, await bench.read(BAND) == band and await bench.read(ICP) == icp,
                  "BAND or ICP reads other than the codes in use")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record(name, misses, bench, **figures)


# SPECIAL CASES
async def expect_fail(bench, misses, cycles=3200):
    ok = await bench.wait_state(STATE_FAIL, cycles)
    check(misses, ok, "no cal_fail")
    status = await bench.status()
    check(misses, status["cal_fail"] == 1 and status["lock"] == 0, f"STATUS {status}")
    controls = bench.last
    check(misses, not controls.force and not controls.cp_en, "force or cp_en high in cal_fail")
    check(misses, not bench.locks, "lock was flagged")
    check(misses, await bench.read(RATIO) == 16 and (await bench.read(CTRL)) & 0b101 == 1,
          "RATIO or CTRL changed")
    return status


@cocotb.test()
async def no_band(dut):
    """A target beyond the fastest band: the ring slowed until band 0 counts 64 short of 256 at N = 16."""
    misses = []
    bench = None
    try:
        corner = analog.Corner.load("tt")
        offset = (0.75 * 16 * analog.REFERENCE_HZ / corner.mid_frequency(0) - 1) * 1e6
        bench = Bench(dut, "tt", analog.Hooks(offset_ppm=offset))
        await bench.start()
        await expect_fail(bench, misses)
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("no_band", misses, bench)


@cocotb.test()
async def trim_range(dut):
    """A trim whose count difference is out of range: the pump's rise through R a tenth of its own."""
    misses, figures = [], {}
    bench = None
    try:
        bench = Bench(dut, "tt", analog.Hooks(trim_gain=0.1))
        await bench.start()
        await expect_fail(bench, misses, cycles=6000)
        figures["kcount"] = await bench.read(KCOUNT)
        check(misses, figures["kcount"] < 15, f"KCOUNT {figures['kcount']} is in range")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("trim_range", misses, bench, **figures)


@cocotb.test()
async def pump_dead(dut):
    """A pump whose sources give no current: the trim's two counts agree, and the sequence ends in cal_fail."""
    misses, figures = [], {}
    bench = None
    try:
        bench = Bench(dut, "tt", analog.Hooks(pump_dead=True))
        await bench.start()
        check(misses, await bench.wait_state(STATE_TRIM_LOW, 3000), "no trim")
        await expect_fail(bench, misses, cycles=6000)
        kcount = await bench.read(KCOUNT)
        figures["kcount"] = kcount - (1 << 16) if kcount >> 15 else kcount
        check(misses, abs(figures["kcount"]) <= 1, f"KCOUNT {figures['kcount']} from a dead pump")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("pump_dead", misses, bench, **figures)


@cocotb.test()
async def ratio_refused(dut):
    """RATIO writes outside 8 to 16 while locked, 40 among them for its low five bits of 8: refused, STATUS.err
    set, nothing else changed."""
    misses = []
    bench = None
    try:
        bench = Bench(dut, "tt")
        if await lock_from_reset(bench, 12, misses):
            before = codes_in_use(bench)
            for value in (7, 17, 0, 40):
                await bench.write(RATIO, value)
                await bench.cycles(4)
                status = await bench.status()
                check(misses, status["err"] == 1, f"RATIO {value}: err not set")
                check(misses, status["lock"] == 1 and status["state"] == STATE_LOCKED and status["lol"] == 0,
                      f"RATIO {value}: STATUS {status}")
                check(misses, await bench.read(RATIO) == 12, f"RATIO {value}: RATIO changed")
                check(misses, codes_in_use(bench) == before and bench.last.ratio == 12,
                      f"RATIO {value}: band, icp or ratio changed")
                await bench.write(STATUS, 1 << 4)
                check(misses, (await bench.status())["err"] == 0, "err not cleared by a write of 1")
            check(misses, not bench.losses, "lock dropped")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("ratio_refused", misses, bench)


@cocotb.test()
async def reset_in_search(dut):
    """Reset during the band search, then a clean lock from the second release."""
    misses, figures = [], {}
    bench = None
    try:
        bench = Bench(dut, "tt")
        await bench.start()
        check(misses, await bench.wait_state(STATE_SEARCH, 1000), "no band search")
        await bench.cycles(300)
        await FallingEdge(dut.ref_clock)
        dut.rst_n.value = 0
        await bench.cycles(RESET_CYCLES)
        await FallingEdge(dut.ref_clock)
        controls = bench.last
        check(misses, not controls.force and not controls.cp_en and not bench.lock,
              "force, cp_en or lock high in reset")
        dut.rst_n.value = 1
        bench.release = bench.now()
        check(misses, (await bench.status())["state"] == 0, "the sequence did not start again at the bias wait")
        elapsed = await bench.wait_lock(LOCK_LIMIT_US + 5)
        if elapsed is None:
            misses.append("no lock after the second release")
        else:
            band, icp = codes_in_use(bench)
            figures = {"lock_time_us": elapsed * 1e6, "band": band, "icp": icp}
            check(misses, elapsed * 1e6 <= LOCK_LIMIT_US, f"lock after {elapsed * 1e6:.2f} us")
            check(misses, band in bench.corner.expected_bands(16), f"band {band}")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("reset_in_search", misses, bench, **figures)


@cocotb.test()
async def railed(dut):
    """A loop railed at the top of its range, the ring 2000 ppm short: every window counts 255 or 256, and
    lock must stay low."""
    misses, figures = [], {}
    bench = None
    try:
        bench = Bench(dut, "tt", analog.Hooks(rail_ppm=RAIL_PPM))
        await bench.start()
        check(misses, await bench.wait_state(STATE_LOCK_WAIT, 7000), "no loop closure")
        await bench.cycles(3000)
        status = await bench.status()
        check(misses, not bench.locks and status["lock"] == 0, f"lock flagged on a railed loop, STATUS {status}")
        figures["phase_ok_share"] = round(bench.closed_ok / max(bench.closed_cycles, 1), 4)
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("railed", misses, bench, **figures)


@cocotb.test()
async def drift(dut):
    """Heating after a cold lock: the ring slows by 10%, the loop rails, lock drops, lol is set and the
    calibration runs again to a new lock."""
    misses, figures = [], {}
    bench = None
    try:
        hooks = analog.Hooks()
        bench = Bench(dut, DRIFT_CORNER, hooks)
        if await lock_from_reset(bench, DRIFT_RATIO, misses):
            first_band = bench.last.band
            hooks.drift_start, hooks.drift_ppm_per_us, hooks.drift_total_ppm = (
                bench.now(), DRIFT_PPM_PER_US, DRIFT_TOTAL_PPM)
            bench.loss_event.clear()
            await First(bench.loss_event.wait(), Timer(40, "us"))
            if not bench.losses:
                misses.append("lock held through the drift")
            else:
                lost = bench.losses[-1]
                check(misses, (await bench.status())["lol"] == 1, "lol not set")
                check(misses, bench.loss_vctrl[-1] > analog.VCTRL_RANGE[1] - 1e-3,
                      f"lock lost at {bench.loss_vctrl[-1]:.3f} V, before the loop railed")
                bench.release = lost
                elapsed = await bench.wait_lock(LOCK_LIMIT_US + 5)
                if elapsed is None:
                    misses.append("no lock after the loss")
                else:
                    _, (_, ppm) = bench.locks[-1]
                    figures = {"relock_us": elapsed * 1e6, "freq_error_ppm": ppm, "first_band": first_band,
                               "band": bench.last.band,
                               "drift_ppm": round(hooks.ring_scale(bench.now()) * 1e6 - 1e6, 1),
                               "vctrl_at_loss": round(bench.loss_vctrl[-1], 4)}
                    check(misses, elapsed * 1e6 <= LOCK_LIMIT_US, f"relock after {elapsed * 1e6:.2f} us")
                    check(misses, ppm <= FREQUENCY_LIMIT_PPM, f"frequency error {ppm:.1f} ppm at relock")
                    check(misses, bench.last.band < first_band, f"band {bench.last.band} after the drift")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("drift", misses, bench, **figures)


@cocotb.test()
async def fast_end(dut):
    """5.0 GHz just past band 3's mid at tt: the binary steps end on band 2, 7% fast, and the neighbour count
    must keep band 3, 1% slow at mid."""
    misses, figures = [], {}
    bench = None
    try:
        corner = analog.Corner.load("tt")
        offset = (0.99 * 16 * analog.REFERENCE_HZ / corner.mid_frequency(3) - 1) * 1e6
        bench = Bench(dut, "tt", analog.Hooks(offset_ppm=offset))
        result = await lock_from_reset(bench, 16, misses)
        if result:
            figures = {"lock_time_us": result[0], "freq_error_ppm": result[1], "band": bench.last.band}
            check(misses, bench.last.band == 3, f"band {bench.last.band}, not 3")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record("fast_end", misses, bench, **figures)


@cocotb.test()
@cocotb.parametrize(length=(3, 4))
async def glitch(dut, length):
    """phase_ok low in lock: three cycles leave lock and lol alone, four drop lock and set lol."""
    name = "glitch" if length == 3 else "glitch_four"
    misses = []
    bench = None
    try:
        hooks = analog.Hooks()
        bench = Bench(dut, "tt", hooks)
        if await lock_from_reset(bench, 16, misses):
            await bench.cycles(50)
            first = bench.analog.index + 2
            hooks.glitches.append((first, first + length - 1))
            await bench.cycles(40)
            status = await bench.status()
            if length == 3:
                check(misses, not bench.losses and status["lock"] == 1 and status["lol"] == 0,
                      f"lock lost on a three-cycle glitch, STATUS {status}")
            else:
                check(misses, len(bench.losses) == 1 and status["lock"] == 0 and status["lol"] == 1,
                      f"lock held through a four-cycle glitch, STATUS {status}")
                check(misses, status["state"] not in (STATE_LOCKED, STATE_LOCK_WAIT), "no recalibration")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record(name, misses, bench)


# MODEL BENCH RUNS
@cocotb.test(skip=MODEL_CASES is None)
@cocotb.parametrize(ratio=RATIOS)
async def model_search(dut, ratio):
    """The band that the band search and the neighbour count keep, from a file of mid counts alone."""
    misses, figures = [], {"ratio": ratio}
    bench = None
    try:
        bench = Bench(dut, analog.Corner.load(MODEL_CORNER, MODEL_CASES, partial=True))
        await start_at(bench, ratio)
        status = await bench.wait_states((STATE_TRIM_LOW, STATE_FAIL), 3000)
        if status is None:
            misses.append("the band search did not end")
        elif status["state"] == STATE_FAIL:
            misses.append("cal_fail at the end of the band search")
        else:
            figures["band"] = bench.last.band
            check(misses, bench.last.ratio == ratio, f"ratio {bench.last.ratio} in use")
            check(misses, await bench.read(BAND) == figures["band"], "BAND reads other than the band in use")
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record(f"search_{ratio}", misses, bench, **figures)


@cocotb.test(skip=MODEL_CASES is None)
@cocotb.parametrize(ratio=RATIOS, scale=ICP_SCALES)
async def model_trim(dut, ratio, scale):
    """The gain trim's KCOUNT and code with every pump current scaled, from a file with no Icp sweep."""
    misses, figures = [], {"ratio": ratio, "scale": scale}
    bench = None
    try:
        corner = analog.Corner.load(MODEL_CORNER, MODEL_CASES, partial=True)
        bench = Bench(dut, corner, analog.Hooks(icp_scale=scale))
        await start_at(bench, ratio)
        status = await bench.wait_states((STATE_CLOSE, STATE_LOCK_WAIT, STATE_FAIL), 6000)
        if status is None:
            misses.append("the trim did not end")
        elif status["state"] == STATE_FAIL:
            misses.append("cal_fail in the trim")
        else:
            kcount = await bench.read(KCOUNT)
            figures |= {"band": await bench.read(BAND), "icp": await bench.read(ICP),
                        "kcount": kcount - (1 << 16) if kcount >> 15 else kcount}
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record(f"trim_{ratio}_{scale}", misses, bench, **figures)


@cocotb.test(skip=MODEL_CASES is None)
@cocotb.parametrize(ratio=RATIOS)
async def model_lock(dut, ratio):
    """Reset release to the lock flag, and the frequency error when lock is flagged."""
    misses, figures = [], {"ratio": ratio}
    bench = None
    try:
        bench = Bench(dut, analog.Corner.load(MODEL_CORNER, MODEL_CASES))
        result = await lock_from_reset(bench, ratio, misses, judge=False)
        if result:
            band, icp = codes_in_use(bench)
            figures |= {"lock_time_us": result[0], "freq_error_ppm": result[1], "band": band, "icp": icp}
    except Exception as error:
        misses.append(f"bench error: {error!r}")
    record(f"lock_{ratio}", misses, bench, **figures)
