from __future__ import annotations

import dataclasses
import functools
import os

import cocotb

from tayra import logic_bench, rtl_sim
from tayra.model import Parameters, Plant
from tayra.rtl_sim import HarnessDriver

DIVIDE, MANUAL, GAIN, COMMAND, STATUS, CODE, COUNT = range(7)
BAND_SEARCH, DAC_SEARCH, ACQUIRE, LOCK, LOST, FAIL, MANUAL_STATE = 2, 3, 4, 5, 6, 7, 8
WINDOW = 256
EARLY_BALANCE = (96, 160)
TIMEOUT_WINDOWS = 6
TIMED_OUT = 0x8
STEP_CODES = 4
STEP_WINDOWS = 8
LOCK_LIMIT = 4000
HOLD = 2 * WINDOW
PHASE_LIMIT = 31e-12
REFERENCE = 2.5e-9
REFERENCE_PS = 2500
TEMPERATURES = (-40.0, 125.0)
DIVIDES = (6, 8, 10)
START_ERRORS = tuple((phase / 4 + 1 / 8 - 1 / 2) * REFERENCE for phase in range(4))
DELAY_STEPS = 8
TIE_DELAYS_PS = (1249, 1250, 1251)
APERTURE_PS = 5
DELAY_HOLD_WINDOWS = 6
SYNCHRONISER = 2


class Record:
    def __init__(self, name: str):
        self.name = name
        self.checks = 0
        self.misses: list[str] = []
        self.figures: dict = {}
        self.drivers: list[HarnessDriver] = []

    def check(self, condition, message: str) -> bool:
        self.checks += 1
        if not condition:
            self.misses.append(message)
        return bool(condition)

    def save(self, crashed: str | None = None) -> None:
        figures = dict(self.figures)
        figures["checks"] = self.checks
        figures["misses"] = self.misses
        figures["updates"] = sum(driver.updates for driver in self.drivers)
        figures["driver_seconds"] = sum(driver.wall for driver in self.drivers)
        if crashed:
            figures["crashed"] = crashed
        rtl_sim.write_figures(self.name, figures)


def case(body):
    @functools.wraps(body)
    async def run(dut):
        record = Record(body.__name__)
        try:
            await body(dut, record)
        except Exception as error:
            record.misses.append(f"could not run: {type(error).__name__}: {error}")
            record.save(crashed=f"{type(error).__name__}: {error}")
            raise
        record.save()
        assert not record.misses, "; ".join(record.misses)

    return cocotb.test()(run)


# plants

def plant_values() -> dict:
    path = os.environ.get(logic_bench.PLANT_VARIABLE)
    if not path:
        raise RuntimeError(f"{logic_bench.PLANT_VARIABLE} names no plant file")
    return logic_bench.load_plant(path)


def parameters(values: dict, n: int, tuning=None, linear: float | None = None) -> Parameters:
    gain = logic_bench.proportional_gain(values)
    return Parameters(
        tuning=tuning if tuning is not None else logic_bench.tuning(values),
        kp_early=gain,
        kp_late=gain,
        linear=values["linear_s"] if linear is None else linear,
        e_pfd=values["e_pfd_s"],
        d=values["d"],
        sampler_offset=values["sampler_offset_s"],
        high_fraction=(n // 2) / n,
    )


class Stepped:
    """A tuning whose frequency can be scaled while the loop runs."""

    def __init__(self, tuning, scale: float = 1.0):
        self.tuning = tuning
        self.scale = scale

    def frequency(self, band: int, code: float, temperature: float) -> float:
        return self.scale * self.tuning.frequency(band, code, temperature)


class Misleading:
    """Moves the better bracketing band a band step away from the target while the band search counts."""

    def __init__(self, tuning, band: int, factor: float):
        self.tuning = tuning
        self.band = band
        self.factor = factor
        self.searching = False

    def frequency(self, band: int, code: float, temperature: float) -> float:
        frequency = self.tuning.frequency(band, code, temperature)
        return frequency * self.factor if self.searching and band == self.band else frequency


class Frozen:
    """Searches see the real tuning, and once the pump is enabled the code has no effect."""

    def __init__(self, tuning, frequency: float):
        self.tuning = tuning
        self.fixed = frequency
        self.frozen = False

    def frequency(self, band: int, code: float, temperature: float) -> float:
        return self.fixed if self.frozen else self.tuning.frequency(band, code, temperature)


class Held:
    """Passes the plant through, or holds the sampler's decision at one level."""

    def __init__(self, plant):
        self.plant = plant
        self.early = None

    def update(self, band, code, pump, temperature=None):
        update = self.plant.update(band, code, pump, temperature)
        return update if self.early is None else dataclasses.replace(update, early=self.early)


def bracketing(tuning, target: float, temperature: float) -> tuple[int, int]:
    below = max(band for band in range(logic_bench.BANDS) if tuning.frequency(band, logic_bench.MID_CODE, temperature) <= target)
    return below, below + 1


def worse_bracket(tuning, target: float, temperature: float):
    """The better and the worse of the two bands that bracket target at mid code, with a Misleading tuning that
    moves the better one two band steps away, so that the 64-cycle counts of the two bands can't tie.

    None where no two bands bracket the target."""
    middle = [tuning.frequency(band, logic_bench.MID_CODE, temperature) for band in range(logic_bench.BANDS)]
    if not min(middle) <= target < max(middle):
        return None
    low, high = bracketing(tuning, target, temperature)
    better, worse = (low, high) if target / middle[low] - 1 < 1 - target / middle[high] else (high, low)
    step = middle[high] / middle[low]
    return better, worse, Misleading(tuning, better, step**2 if better == high else step**-2)


class ReadBack:
    """Compares the status or code register, read one update late, with the outputs of the update before."""

    def __init__(self, address: int):
        self.address = address
        self.previous = None
        self.compared = 0
        self.mismatches = []

    def __call__(self, sample) -> None:
        before, self.previous = self.previous, sample
        if before is None or sample.read_address != self.address:
            return
        if self.address == STATUS:
            expected = (before.band << 12) | (before.gain_step << 8) | (before.cal_failed << 2) | (before.lock_lost << 1) | before.locked
            word = sample.read_data & 0xF307
        else:
            expected, word = before.code, sample.read_data
        self.compared += 1
        if word != expected:
            self.mismatches.append((sample.index, word, expected))


def state_of(sample) -> int | None:
    return (sample.read_data >> 4) & 0xF if sample.read_address == STATUS else None


# runs

async def start_plant(dut, record, values, n=8, temperature=25.0, error=START_ERRORS[1], tuning=None, linear=None, **options) -> tuple[HarnessDriver, list]:
    plant = Plant(parameters(values, n, tuning, linear), n, temperature, error)
    return await start(dut, record, plant, temperature, n, **options)


async def start(dut, record, plant, temperature, n, **options) -> tuple[HarnessDriver, list]:
    samples = []
    driver = HarnessDriver(dut, plant, temperature=temperature, hooks=[samples.append, *options.pop("hooks", [])], **options)
    record.drivers.append(driver)
    await driver.reset()
    if n != 8:
        await driver.write(DIVIDE, n)
    driver.select(STATUS)
    return driver, samples


async def acquire(driver, samples, origin: int | None = None):
    """Runs until lock, at most the specification's 10 us from the origin (reset release by default) and a window more."""
    origin = 8 if origin is None else origin
    last = await driver.run(LOCK_LIMIT + WINDOW, until=lambda sample: sample.locked == 1)
    if last is None or not last.locked:
        return None
    return last.index - origin


async def hold(driver, updates: int = HOLD) -> tuple[int, int]:
    dropped = 0
    lost = 0

    def watch(sample):
        nonlocal dropped, lost
        dropped += sample.locked != 1
        lost += sample.lock_lost != 0

    driver.hooks.append(watch)
    await driver.run(updates)
    driver.hooks.remove(watch)
    return dropped, lost


def lock_time_us(updates: int | None) -> float | None:
    return None if updates is None else updates * REFERENCE * 1e6


# cases

@case
async def cold_start(dut, record):
    values = plant_values()
    worst = 0.0
    times = {}
    for n in DIVIDES:
        for temperature in TEMPERATURES:
            for error in START_ERRORS:
                label = f"N = {n}, {temperature:g} C, start error {error * 1e12:.0f} ps"
                driver, samples = await start_plant(dut, record, values, n, temperature, error)
                updates = await acquire(driver, samples)
                if not record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us"):
                    continue
                worst = max(worst, lock_time_us(updates))
                times[label] = lock_time_us(updates)
                dropped, lost = await hold(driver)
                record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates, lock_lost for {lost}")
                record.check(all(sample.divide == n for sample in samples[-HOLD:]), f"{label}: divide output is not {n}")
                error = max(abs(sample.error) for sample in samples[-HOLD:])
                record.check(error <= PHASE_LIMIT, f"{label}: phase error {error * 1e12:.1f} ps in lock")
    record.figures["worst_lock_us"] = worst
    record.figures["lock_us"] = times


@case
async def worse_band(dut, record):
    values = plant_values()
    base = logic_bench.tuning(values)
    for n, temperature in ((6, 25.0), (8, 25.0), (10, -40.0)):
        target = n * logic_bench.REFERENCE_HZ
        better, worse, tuning = worse_bracket(base, target, temperature)
        label = f"N = {n}, {temperature:g} C, bands {better} (better) and {worse}"

        def follow(sample, tuning=tuning):
            tuning.searching = state_of(sample) == BAND_SEARCH

        driver, samples = await start_plant(dut, record, values, n, temperature, tuning=tuning, hooks=[follow])
        updates = await acquire(driver, samples)
        searched = [sample.band for sample in samples if state_of(sample) == DAC_SEARCH]
        record.check(searched and searched[-1] == worse, f"{label}: band search ended on {searched[-1] if searched else 'nothing'}, not on the worse band")
        if not record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us from the worse band"):
            continue
        dropped, lost = await hold(driver)
        record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates")
        record.figures[f"n{n}_residual_pct"] = round(100 * abs(target / base.frequency(worse, logic_bench.MID_CODE, temperature) - 1), 2)
        record.figures[f"n{n}_lock_us"] = lock_time_us(updates)


async def out_of_range(dut, record, scale: float):
    values = plant_values()
    driver, samples = await start_plant(dut, record, values, tuning=Stepped(logic_bench.tuning(values), scale))
    await driver.run(3 * LOCK_LIMIT)
    failed_at = next((sample.index for sample in samples if sample.cal_failed), None)
    record.check(failed_at is not None and failed_at - 8 <= LOCK_LIMIT, f"cal_failed not asserted within 10 us (tuning scaled by {scale})")
    record.check(not any(sample.locked for sample in samples), "lock claimed on a plant out of range")
    record.check(all(sample.cal_failed for sample in samples[-WINDOW:]), "cal_failed did not stay asserted")
    record.check(all(state_of(sample) == FAIL for sample in samples[-WINDOW:]), "status does not read the failed state")
    record.check(not any(sample.pump for sample in samples), "pump enabled although calibration failed")
    record.figures["cal_failed_us"] = lock_time_us(None if failed_at is None else failed_at - 8)
    record.figures["end_band"] = samples[-1].band

    # a calibrate command clears cal_failed and searches again
    mark = len(samples)
    await driver.write(COMMAND, 0b01)
    await driver.run(LOCK_LIMIT)
    record.check(not samples[mark + 2].cal_failed and samples[-1].cal_failed, "calibrate command did not clear cal_failed and fail again")


@case
async def range_too_slow(dut, record):
    await out_of_range(dut, record, 0.55)


@case
async def range_too_fast(dut, record):
    await out_of_range(dut, record, 2.0)


@case
async def frequency_jump(dut, record):
    values = plant_values()
    tuning = Stepped(logic_bench.tuning(values))
    driver, samples = await start_plant(dut, record, values, error=START_ERRORS[2], tuning=tuning)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock before the jump"):
        return
    await driver.run(WINDOW)
    band = samples[-1].band

    # a 6 % jump is twice what the proportional path can hold, so the loop slips
    tuning.scale = 1.06
    jump = samples[-1].index
    await driver.run(4 * WINDOW, until=lambda sample: sample.lock_lost == 1)
    lost_after = samples[-1].index - jump
    record.check(samples[-1].lock_lost == 1 and samples[-1].locked == 0, f"lock_lost not asserted within {4 * WINDOW} updates of the jump")
    record.figures["lock_lost_updates"] = lost_after
    updates = await acquire(driver, samples, origin=jump)
    record.check(updates is not None and updates <= LOCK_LIMIT, "no relock within 10 us of the jump")
    after = samples[jump - samples[0].index:]
    states = [state_of(sample) for sample in after]
    record.check(DAC_SEARCH in states and BAND_SEARCH not in states, "relock did not start from the DAC search alone")
    record.check(all(sample.band == band for sample in after), "band changed after lock")
    record.check(all(sample.lock_lost for sample in after[lost_after + 2:]), "lock_lost did not stay set until cleared")
    record.figures["relock_us"] = lock_time_us(updates)

    await driver.write(STATUS, 0b10)
    await driver.run(2)
    record.check(samples[-1].lock_lost == 0 and samples[-1].locked == 1, "lock_lost not cleared by a status write")


async def slip(dut, record, sign: int, period: int = WINDOW):
    values = plant_values()
    n = 8
    target = n * logic_bench.REFERENCE_HZ
    tuning = Frozen(logic_bench.tuning(values), target * (1 + sign / period))

    def freeze(sample):
        if sample.pump:
            tuning.frozen = True

    # the proportional path clips at 1 fs, so nothing pulls the phase and the loop slips one edge every period
    driver, samples = await start_plant(dut, record, values, n, tuning=tuning, linear=1e-15, hooks=[freeze])
    await driver.run(4 * LOCK_LIMIT)
    enabled = next((sample.index for sample in samples if sample.pump), None)
    if not record.check(enabled is not None, "calibration never enabled the pump"):
        return
    slow = [sample for sample in samples if sample.gain_step == 3 and sample.pump]
    record.check(len(slow) >= 4 * WINDOW, f"only {len(slow)} updates at the slow gain, so the lock window was hardly tried")
    shares = []
    for first in range(0, len(slow) - WINDOW + 1, WINDOW):
        shares.append(sum(sample.early for sample in slow[first:first + WINDOW]))
    balanced = [EARLY_BALANCE[0] <= share <= EARLY_BALANCE[1] for share in shares]

    # a sweep slower than a window leaves some windows unbalanced, so only the fastest slip must balance them all
    if period == WINDOW:
        record.check(shares and all(balanced), f"decisions not balanced in the windows (early counts {shares})")
    record.check(not any(sample.locked for sample in samples), f"lock claimed on a loop that slips {'one edge more' if sign > 0 else 'one edge less'} in {period} updates")
    record.check(not any(sample.cal_failed for sample in samples), "calibration failed, so the lock window was not tried")
    record.figures["early_counts"] = shares
    record.figures["balanced_windows"] = sum(balanced)
    record.figures["slow_gain_updates"] = len(slow)


@case
async def slip_255(dut, record):
    await slip(dut, record, -1)


@case
async def slip_257(dut, record):
    await slip(dut, record, +1)


@case
async def slip_512(dut, record):
    await slip(dut, record, +1, 2 * WINDOW)


@case
async def slip_1024(dut, record):
    await slip(dut, record, +1, 4 * WINDOW)


@case
async def acquisition_timeout(dut, record):
    values = plant_values()
    n = 8
    target = n * logic_bench.REFERENCE_HZ
    tuning = Frozen(logic_bench.tuning(values), target * (1 + 1 / 200))

    def freeze(sample):
        tuning.frozen = sample.pump

    # the searches see the real tuning, and while the pump is on the loop slips one edge in 200 updates whatever
    # the code, because the proportional path clips at 1 fs, far below the search's residual
    driver, samples = await start_plant(dut, record, values, n, tuning=tuning, linear=1e-15, hooks=[freeze])
    await driver.run(4 * LOCK_LIMIT)
    record.check(not any(sample.locked for sample in samples), "lock claimed on a loop that slips")
    record.check(not any(sample.cal_failed or sample.lock_lost for sample in samples), "calibration failed or lock_lost set")
    record.check(all(sample.band == samples[-1].band for sample in samples if sample.pump), "band changed between acquisitions")

    # each acquisition: the gain reaches 2^-5 LSB, then the time-out ends it after its windows
    starts = [position for position, sample in enumerate(samples[1:], 1) if sample.pump and not samples[position - 1].pump]
    ends = [position for position, sample in enumerate(samples[1:], 1) if not sample.pump and samples[position - 1].pump]
    delays = []
    for start, end in zip(starts, ends):
        slow = next((position for position in range(start, end) if samples[position].gain_step == 3), None)
        delays.append(None if slow is None else end - slow)
        record.check(samples[start].gain_step == 0, f"acquisition at update {samples[start].index} started at gain step {samples[start].gain_step}")
        states = {state_of(sample) for sample in samples[end:end + 8]}
        record.check(DAC_SEARCH in states and BAND_SEARCH not in states, f"time-out at update {samples[end].index} led to states {sorted(states - {None})}")
    record.check(len(ends) >= 2, f"{len(ends)} time-outs in {4 * LOCK_LIMIT} updates")
    record.check(delays and all(delay is not None and abs(delay - TIMEOUT_WINDOWS * WINDOW) <= 4 for delay in delays),
                 f"time-outs came {delays} updates after the gain reached 2^-5 LSB, not {TIMEOUT_WINDOWS * WINDOW}")
    first = ends[0] if ends else len(samples)
    before = [sample.read_data & TIMED_OUT for sample in samples[:first + 1] if sample.read_address == STATUS]
    after = [sample.read_data & TIMED_OUT for sample in samples[first + 2:] if sample.read_address == STATUS]
    record.check(before and not any(before), "STATUS time-out bit set before the first time-out")
    record.check(after and all(after), "STATUS time-out bit not sticky after the time-out")

    # write one to clear
    await driver.write(STATUS, TIMED_OUT)
    await driver.run(2)
    record.check(not samples[-1].read_data & TIMED_OUT, "STATUS time-out bit not cleared by a write of one")
    record.figures["timeouts"] = len(ends)
    record.figures["updates_at_slow_gain"] = delays


@case
async def small_step(dut, record):
    values = plant_values()
    base = logic_bench.tuning(values)
    tuning = Stepped(base)
    driver, samples = await start_plant(dut, record, values, tuning=tuning)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock before the step"):
        return
    await driver.run(WINDOW)

    # four DAC codes' worth up, then back down, each held for several windows
    band, code = samples[-1].band, samples[-1].code
    ratio = base.frequency(band, code + STEP_CODES, 25.0) / base.frequency(band, code, 25.0)
    worst = 0.0
    codes = []
    shares = []
    for scale in (ratio, 1.0):
        tuning.scale = scale
        first = len(samples)
        dropped, lost = await hold(driver, STEP_WINDOWS * WINDOW)
        error = max(abs(sample.error) for sample in samples[first:])
        worst = max(worst, error)
        codes.append(samples[-1].code - samples[first].code)
        shares.append([sum(sample.early for sample in samples[start:start + WINDOW]) for start in range(first, len(samples) - WINDOW + 1, WINDOW)])
        label = f"step of {STEP_CODES} codes ({(scale - 1) * 1e2:+.3f} %)" if scale != 1.0 else "step back"
        record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates, lock_lost for {lost}")
        record.check(error <= PHASE_LIMIT, f"{label}: phase error {error * 1e12:.1f} ps")
    record.figures["step_mhz"] = round((ratio - 1) * base.frequency(band, code, 25.0) / 1e6, 2)
    record.figures["worst_error_ps"] = round(worst * 1e12, 2)
    record.figures["code_moves"] = codes
    record.figures["early_counts"] = shares


@case
async def counter_delay(dut, record):
    values = plant_values()
    n = 8
    delays = sorted({*(round(step * REFERENCE_PS / DELAY_STEPS) for step in range(DELAY_STEPS)), *TIE_DELAYS_PS})
    counts = {}
    margins = {}
    sums = {}
    for delay_ps in delays:
        label = f"counter delay {delay_ps} ps"
        driver, samples = await start_plant(dut, record, values, n, counter_delay=delay_ps * 1e-12)
        updates = await acquire(driver, samples)
        if not record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us"):
            continue
        claim = len(samples) - 1
        driver.select(COUNT)
        await driver.run(2)
        first = len(samples)
        dropped, lost = await hold(driver, DELAY_HOLD_WINDOWS * WINDOW)
        record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates, lock_lost for {lost}")
        seen = sorted({sample.read_data for sample in samples[first:]})
        counts[str(delay_ps)] = seen

        # counted falling edge against the nearest reference edge, placed as the driver places it
        margin = REFERENCE_PS
        for before, sample in zip(samples[first - 1:], samples[first:]):
            fall = max(1, round((sample.error + (n // 2) / before.frequency) * 1e12)) + delay_ps
            margin = min(margin, fall % REFERENCE_PS, REFERENCE_PS - fall % REFERENCE_PS)
        margins[str(delay_ps)] = margin
        if delay_ps in TIE_DELAYS_PS:
            record.check(margin <= APERTURE_PS, f"{label}: counted edge {margin} ps from the sampling edge, so the tie was not tried")
        if margin > APERTURE_PS:
            record.check(seen == [WINDOW], f"{label}: windows read {seen}")
            continue

        # a sample on the moving edge shifts one edge between neighbouring windows and loses none
        middles = range(claim + WINDOW + WINDOW // 2, len(samples), WINDOW)
        windows = [samples[position].read_data for position in middles if samples[position].read_address == COUNT]
        running = [sum(count - WINDOW for count in windows[:end]) for end in range(1, len(windows) + 1)]
        sums[str(delay_ps)] = running
        record.check(len(windows) == DELAY_HOLD_WINDOWS - 1, f"{label}: {len(windows)} windows read in lock")
        record.check(set(seen) <= {WINDOW - 1, WINDOW, WINDOW + 1}, f"{label}: windows read {seen} with the edge on the sampling edge")
        record.check(all(abs(total) <= 1 for total in running), f"{label}: running sum of count - 256 reached {running}")
    record.figures["window_counts"] = counts
    record.figures["edge_margin_ps"] = margins
    record.figures["tie_count_sums"] = sums


@case
async def lock_after_gain_change(dut, record):
    values = plant_values()
    driver, samples = await start_plant(dut, record, values, error=START_ERRORS[3])
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock"):
        return
    await driver.run(HOLD)
    origin = samples[0].index
    claim = next(sample.index for sample in samples if sample.locked) - origin
    slow = next((position for position, sample in enumerate(samples) if sample.gain_step == 3), None)
    record.check(slow is not None and claim - slow >= 2 * WINDOW, f"lock claimed {claim - (slow or 0)} updates after the gain reached 2^-5 LSB")
    window = samples[claim - 2 * WINDOW:claim - 4]
    record.check(all(sample.gain_step == 3 for sample in window), "gain left 2^-5 LSB in the two windows before the claim")
    for before in (2, 1):
        early = sum(sample.early for sample in samples[claim - before * WINDOW:claim - (before - 1) * WINDOW])
        record.check(EARLY_BALANCE[0] <= early <= EARLY_BALANCE[1], f"window {before} before the claim not balanced ({early} early)")
    worst = max(abs(sample.error) for sample in samples[claim:])
    record.check(worst <= PHASE_LIMIT, f"phase error reached {worst * 1e12:.1f} ps after the claim")
    record.figures["worst_error_ps"] = round(worst * 1e12, 2)
    record.figures["updates_at_slow_gain_before_claim"] = claim - (slow or 0)


@case
async def decision_sign(dut, record):
    values = plant_values()
    n = 8
    plant = Held(Plant(parameters(values, n), n, 25.0, START_ERRORS[1]))
    driver, samples = await start(dut, record, plant, 25.0, n)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock"):
        return

    # at a gain floor of 1 LSB every held decision moves the accumulator by one LSB, and the
    # delta-sigma carry of the fraction can put two of them into one code step
    await driver.write(GAIN, 0)
    for early, step, name in ((False, 1, "late"), (True, -1, "early")):
        plant.early = early
        first = len(samples)
        await driver.run(SYNCHRONISER + 9)
        plant.early = None
        codes = [sample.code for sample in samples[first + SYNCHRONISER + 1:]]
        steps = [after - before for before, after in zip(codes, codes[1:])]
        moved = steps and all(change * step >= 0 for change in steps) and abs(sum(steps) - step * len(steps)) <= 1
        record.check(moved, f"held {name} decisions moved the code by {steps} LSB an update")
        record.figures[f"{name}_steps"] = steps
        await driver.run(8)
    await driver.write(GAIN, 3)


@case
async def registers(dut, record):
    values = plant_values()
    driver, samples = await start_plant(dut, record, values, error=START_ERRORS[0])

    # reset values, with the sequencer already in bias settling
    for address, expected in ((DIVIDE, 0x0008), (MANUAL, 0x2200), (GAIN, 0x0003), (STATUS, 0x8010), (CODE, 0x0200), (COMMAND, 0), (COUNT + 1, 0)):
        word = await driver.read(address)
        record.check(word == expected, f"register {address} reads {word:#06x} after reset, not {expected:#06x}")

    # writable fields
    for divide in (6, 7, 9, 10, 8):
        await driver.write(DIVIDE, divide)
        word = await driver.read(DIVIDE)
        record.check(word == divide and samples[-1].divide == divide, f"divide {divide} reads back {word}, output {samples[-1].divide}")
    for refused in (5, 11, 0x18):
        await driver.write(DIVIDE, refused)
        word = await driver.read(DIVIDE)
        record.check(word == 8, f"divide write {refused:#x} was taken ({word})")
    for floor in (0, 1, 2, 3):
        await driver.write(GAIN, floor)
        word = await driver.read(GAIN)
        record.check(word == floor, f"gain_floor {floor} reads back {word}")
    # the sequencer takes commands only after the bias has settled
    await driver.run(LOCK_LIMIT, until=lambda sample: state_of(sample) == BAND_SEARCH)
    for manual in (0x8000 | (5 << 10) | 300, (15 << 10) | 1023, 0x8000 | (0 << 10) | 0, 0):
        await driver.write(MANUAL, manual)
        word = await driver.read(MANUAL)
        record.check(word == manual, f"manual {manual:#06x} reads back {word:#06x}")
        if manual & 0x8000:
            await driver.run(4)
            record.check(samples[-1].band == (manual >> 10) & 0xF and samples[-1].code == manual & 0x3FF, f"manual {manual:#06x} drives band {samples[-1].band}, code {samples[-1].code}")
            record.check(not samples[-1].pump and not samples[-1].locked, f"manual {manual:#06x} leaves the pump or lock on")
            word = await driver.read(STATUS)
            record.check((word >> 4) & 0xF == MANUAL_STATE, f"status state {(word >> 4) & 0xF} in manual mode")
    word = await driver.read(COMMAND)
    record.check(word == 0, f"command register reads {word:#06x}")

    # status and code follow the outputs update by update
    follower = ReadBack(STATUS)
    driver.select(STATUS)
    await driver.run(2)
    driver.hooks.append(follower)
    await driver.write(COMMAND, 0b01)
    updates = await acquire(driver, samples, origin=samples[-1].index)
    record.check(updates is not None, "no lock after a calibrate command")
    await driver.run(WINDOW)
    follower.address = CODE
    driver.select(CODE)
    await driver.run(WINDOW)
    driver.hooks.remove(follower)
    record.check(follower.compared > 2 * WINDOW, f"only {follower.compared} reads compared with the outputs")
    record.check(not follower.mismatches, f"{len(follower.mismatches)} reads differ from the outputs, first {follower.mismatches[:1]}")

    # commands
    driver.select(STATUS)
    mark = len(samples)
    await driver.write(COMMAND, 0b10)
    updates = await acquire(driver, samples, origin=samples[-1].index)
    states = {state_of(sample) for sample in samples[mark:]} - {None}
    record.check(updates is not None and DAC_SEARCH in states and BAND_SEARCH not in states, f"relock command went through states {sorted(states)}")

    # a gain floor of 1/4 LSB keeps the detector from claiming lock
    await driver.write(GAIN, 1)
    mark = len(samples)
    await driver.write(COMMAND, 0b01)
    await driver.run(LOCK_LIMIT)
    record.check(max(sample.gain_step for sample in samples[mark:]) == 1, "gain_step passed the gain floor")
    record.check(not any(sample.locked for sample in samples[mark + 4:]), "lock claimed above the slow gain")
    await driver.write(GAIN, 3)
