from __future__ import annotations

import dataclasses
import functools
import itertools
import math
import os

import cocotb

from tayra import logic_bench, rtl_sim
from tayra.model import CODES, F_REF, Parameters, Plant, balance_code
from tayra.rtl_sim import HarnessDriver

DIVIDE, MANUAL, GAIN, COMMAND, STATUS, CODE, COUNT = range(7)
BAND_SEARCH, DAC_SEARCH, ACQUIRE, LOCK, LOST, FAIL, MANUAL_STATE = 2, 3, 4, 5, 6, 7, 8
WINDOW = 256
EARLY_BALANCE = (96, 160)
TIMEOUT_WINDOWS = 6
TIMEOUTS_TO_FAIL = 3
HOLD_UPDATES = 128
TIMED_OUT = 0x8
CAL_FAILED = 0x4
TRACKING = 0x800
STATUS_OUTPUTS = 0xFF07
FINAL_STEP = 4
GEAR_STEP = 2
GAIN_FLOORS = range(FINAL_STEP + 1)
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
WORSE_BAND_RUNS = ((6, 25.0), (8, 25.0), (10, -40.0))
DELAY_STEPS = 8
TIE_DELAYS_PS = (1249, 1250, 1251)
APERTURE_PS = 5
DELAY_HOLD_WINDOWS = 6
SYNCHRONISER = 2
BAND_COUNT = 64
SEGMENT = 64
# the integrator counts a reversal only after 64 updates without a slip; the counter's synchroniser takes a few of them
SLIP_QUIET = 60
FAR_CODES = 50
BEYOND_N = 10
FAR_N = 6
FAR_STARTS = 8
EARLY_SLIP = 20
# phase hit of tr2_far_start, updates after the enable and delay of every later feedback edge
HIT_UPDATE = 8
HIT = 2.9e-9
# the sampler's decision reaches the gain schedule through two flops, turns it at the third edge and, once the
# count of that update came in regular, steps it down at the fourth
DECISION_TO_STEP = 4
QUIET_UPDATES = 64
SHORT_N = 10
SHORT_BY = 0.003
FREQUENCY_STEP = 0.01
TRACK_WINDOWS = 16
# sampler offsets of the slipping loops that the slip guard must hold at 1 LSB, within its reach and beyond it
GUARD_OFFSETS_PS = (0.0, 2.5, -2.5)
WIDE_OFFSETS_PS = (25.0, -25.0)
# updates by which a decision may lead the count that shows its slip and still step nothing down
GUARD_REACH = 1
# lag of the routed counter's samples behind the clock pin at the slow corner, as a delay on the counted edges
ROUTED_COUNT_LAG_PS = 70
# windows after a phase hit in lock by which the loss must be flagged
HIT_WINDOWS = 3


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

def plant(corner: str = "tt") -> Parameters:
    variable = logic_bench.PLANT_VARIABLES[corner]
    path = os.environ.get(variable)
    if not path:
        raise RuntimeError(f"{variable} names no plant file")
    return logic_bench.load_plant(path)


def parameters(base: Parameters, n: int, tuning=None, linear: float | None = None) -> Parameters:
    # the divider's output is high for floor(N/2) of its N input cycles
    return dataclasses.replace(
        base,
        tuning=base.tuning if tuning is None else tuning,
        linear=base.linear if linear is None else linear,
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


class Shifted:
    """Reads as the tuning some codes lower while the first DAC search counts, so that the search hands over a code
    that many above the balance."""

    def __init__(self, tuning, codes: float):
        self.tuning = tuning
        self.codes = codes
        self.searching = False

    def frequency(self, band: int, code: float, temperature: float) -> float:
        if self.searching:
            code = min(max(code - self.codes, 0), CODES - 1)
        return self.tuning.frequency(band, code, temperature)


class Frozen:
    """Searches see the real tuning, and once the pump is enabled the code has no effect."""

    def __init__(self, tuning, frequency: float):
        self.tuning = tuning
        self.fixed = frequency
        self.frozen = False

    def frequency(self, band: int, code: float, temperature: float) -> float:
        return self.fixed if self.frozen else self.tuning.frequency(band, code, temperature)


class Counted:
    """Passes the plant through and keeps the number of falling feedback edges of each update."""

    def __init__(self, plant):
        self.plant = plant
        self.falls = []

    def update(self, band, code, pump, temperature=None):
        update = self.plant.update(band, code, pump, temperature)
        self.falls.append(sum(1 for _, level in update.feedback if not level))
        return update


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


def searched_band(tuning, target: float, temperature: float) -> int:
    """Band that the band search ends in, from its 64-cycle counts at mid code taken as exact: the nearer of the two
    bands around the target, the lower one on a tie, or an end band."""
    counts = [BAND_COUNT * tuning.frequency(band, logic_bench.MID_CODE, temperature) / target for band in range(logic_bench.BANDS)]
    slow = [band for band in range(logic_bench.BANDS) if counts[band] < BAND_COUNT]
    if not slow:
        return 0
    below = max(slow)
    if below == logic_bench.BANDS - 1:
        return below
    return below + 1 if counts[below + 1] - BAND_COUNT < BAND_COUNT - counts[below] else below


def boundary_target(tuning, n: int, temperature: float) -> tuple[int, int, float]:
    """A band, one of its 64-code segment boundaries and the scale of the tuning that puts N f_ref on that boundary,
    where the band search on the scaled tuning ends in that band; of all such, the scale nearest 1."""
    target = n * F_REF
    found = []
    for band in range(logic_bench.BANDS):
        for boundary in range(SEGMENT, CODES, SEGMENT):
            frequency = tuning.frequency(band, boundary, temperature)
            if not (math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"band {band} runs at {frequency} Hz at code {boundary}")
            scale = target / frequency
            if searched_band(Stepped(tuning, scale), target, temperature) == band:
                found.append((abs(math.log(scale)), band, boundary, scale))
    if not found:
        raise ValueError(f"no segment boundary of a searched band reaches {target / 1e9:g} GHz by scaling the tuning")
    _, band, boundary, scale = min(found)
    return band, boundary, scale


def slips(errors, period: float = REFERENCE) -> list[int]:
    """Positions at which the phase error jumps by more than half a period, where the PFD let a feedback edge pass
    or compared one edge twice."""
    errors = list(errors)
    if len(errors) < 2 or not all(isinstance(error, (int, float)) and math.isfinite(error) for error in errors):
        raise ValueError("slips need at least two finite phase errors")
    return [position for position in range(1, len(errors)) if abs(errors[position] - errors[position - 1]) > period / 2]


def handover(samples):
    """The first sample whose STATUS read shows acquisition right after the DAC search, or None."""
    previous = None
    for sample in samples:
        state = state_of(sample)
        if state is None:
            continue
        if previous == DAC_SEARCH and state == ACQUIRE:
            return sample
        previous = state
    return None


def step_downs(samples) -> list[int]:
    """Positions at which gain_step rose, with the pump on at both updates."""
    return [position for position in range(1, len(samples))
            if samples[position].pump and samples[position - 1].pump and samples[position].gain_step > samples[position - 1].gain_step]


def ruled_reversals(decisions, falls, first: int, quiet: int = QUIET_UPDATES, restart: int | None = None) -> dict[int, str]:
    """Every reversal of the decisions from position first on, with what the integrator's rule makes of it.

    The integrator sees the decision of update p together with the feedback count of update p - 1, and that of
    update p one update later. A reversal is "slip" where the count rose by other than one at one of the quiet
    updates before p, "after slip" where such a count came after the last reversal (or after restart, the first
    update after the last restart, first by default) or the last reversal was a "slip", "dropped" where it would
    count but the count of update p rose by other than one, so that the integrator never confirms it, and
    "counts" otherwise."""
    decisions = list(decisions)
    falls = list(falls)
    if len(falls) != len(decisions):
        raise ValueError(f"{len(decisions)} decisions against {len(falls)} feedback counts")
    ruled = {}
    armed = False
    scan = first if restart is None else restart
    for position in range(max(first, 1), len(decisions)):
        if decisions[position] == decisions[position - 1]:
            continue
        armed = armed or any(count != 1 for count in falls[scan:position - 1])
        quiet_run = position >= quiet and all(count == 1 for count in falls[position - quiet:position])
        if not quiet_run:
            ruled[position] = "slip"
        elif armed:
            ruled[position] = "after slip"
        elif falls[position] != 1:
            ruled[position] = "dropped"
        else:
            ruled[position] = "counts"
        armed = not quiet_run
        scan = position
    return ruled


def decision_leads(decisions, falls, first: int, last: int) -> list[int]:
    """For each update from first to last whose feedback count rose by other than one, the updates by which the
    nearest reversal of the decisions came before the integrator saw that count, which is with the decision of the
    next update; negative where the count came first."""
    decisions = list(decisions)
    falls = list(falls)
    if len(falls) != len(decisions):
        raise ValueError(f"{len(decisions)} decisions against {len(falls)} feedback counts")
    if not 1 <= first < last <= len(decisions):
        raise ValueError(f"updates {first} to {last} do not lie within the {len(decisions)} recorded")
    reversals = [position for position in range(first, last) if decisions[position] != decisions[position - 1]]
    irregular = [position for position in range(first, last) if falls[position] != 1]
    if irregular and not reversals:
        raise ValueError(f"irregular counts at {irregular[:3]} with no reversal to lead them")
    return [position + 1 - min(reversals, key=lambda turn: abs(turn - position - 1)) for position in irregular]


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
            if before.tracking != (before.locked and before.gain_step != FINAL_STEP):
                self.mismatches.append((before.index, "tracking pin", before.tracking))
            expected = ((before.band << 12) | (before.tracking << 11) | (before.gain_step << 8) | (before.cal_failed << 2)
                        | (before.lock_lost << 1) | before.locked)
            word = sample.read_data & STATUS_OUTPUTS
        else:
            expected, word = before.code, sample.read_data
        self.compared += 1
        if word != expected:
            self.mismatches.append((sample.index, word, expected))


def state_of(sample) -> int | None:
    return (sample.read_data >> 4) & 0xF if sample.read_address == STATUS else None


def status_bits(samples, mask: int) -> list[bool]:
    return [bool(sample.read_data & mask) for sample in samples if sample.read_address == STATUS]


# runs

async def start_plant(dut, record, base, n=8, temperature=25.0, error=START_ERRORS[1], tuning=None, linear=None, **options) -> tuple[HarnessDriver, list]:
    plant = Plant(parameters(base, n, tuning, linear), n, temperature, error)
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

async def cold_starts(dut, record, base):
    worst = 0.0
    times = {}
    for n in DIVIDES:
        for temperature in TEMPERATURES:
            for error in START_ERRORS:
                label = f"N = {n}, {temperature:g} C, start error {error * 1e12:.0f} ps"
                driver, samples = await start_plant(dut, record, base, n, temperature, error)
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
async def cold_start(dut, record):
    await cold_starts(dut, record, plant("tt"))


@case
async def cold_start_ss(dut, record):
    await cold_starts(dut, record, plant("ss"))


@case
async def cold_start_ff(dut, record):
    await cold_starts(dut, record, plant("ff"))


async def worse_bands(dut, record, base):
    ran = []
    for n, temperature in WORSE_BAND_RUNS:
        target = n * logic_bench.REFERENCE_HZ
        bracket = worse_bracket(base.tuning, target, temperature)
        if bracket is None:
            # the target lies beyond the band ends at mid code, so no worse band exists
            record.figures[f"n{n}_skipped"] = f"no two bands bracket {target / 1e9:g} GHz at mid code at {temperature:g} C"
            continue
        better, worse, tuning = bracket
        label = f"N = {n}, {temperature:g} C, bands {better} (better) and {worse}"

        def follow(sample, tuning=tuning):
            tuning.searching = state_of(sample) == BAND_SEARCH

        driver, samples = await start_plant(dut, record, base, n, temperature, tuning=tuning, hooks=[follow])
        updates = await acquire(driver, samples)
        ran.append(n)
        searched = [sample.band for sample in samples if state_of(sample) == DAC_SEARCH]
        record.check(searched and searched[-1] == worse, f"{label}: band search ended on {searched[-1] if searched else 'nothing'}, not on the worse band")
        if not record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us from the worse band"):
            continue
        dropped, lost = await hold(driver)
        record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates")
        record.figures[f"n{n}_residual_pct"] = round(100 * abs(target / base.tuning.frequency(worse, logic_bench.MID_CODE, temperature) - 1), 2)
        record.figures[f"n{n}_lock_us"] = lock_time_us(updates)
    record.check(len(ran) >= 2, f"worse-band starts ran at N = {ran} only")


@case
async def worse_band(dut, record):
    await worse_bands(dut, record, plant("tt"))


@case
async def worse_band_ss(dut, record):
    await worse_bands(dut, record, plant("ss"))


@case
async def worse_band_ff(dut, record):
    await worse_bands(dut, record, plant("ff"))


async def out_of_range(dut, record, scale: float):
    base = plant()
    driver, samples = await start_plant(dut, record, base, tuning=Stepped(base.tuning, scale))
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
    base = plant()
    tuning = Stepped(base.tuning)
    driver, samples = await start_plant(dut, record, base, error=START_ERRORS[2], tuning=tuning)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock before the jump"):
        return
    await driver.run(WINDOW)
    band = samples[-1].band

    # a 6 % jump is more than twice what the proportional path can hold, so the loop slips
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


@case
async def phase_hit_in_lock(dut, record):
    base = plant()
    n = 8
    temperature = 25.0
    tuning = Stepped(base.tuning)
    counted = Counted(Plant(parameters(base, n, tuning), n, temperature, START_ERRORS[1]))
    driver, samples = await start(dut, record, counted, temperature, n)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None and updates <= LOCK_LIMIT, "no lock within 10 us"):
        return
    dropped, lost = await hold(driver)
    if not record.check(dropped == 0 and lost == 0, f"lock not held before the hit ({dropped} updates dropped)"):
        return
    band = samples[-1].band

    # the oscillator slows for one update, so that every later feedback edge comes HIT later, more than a period
    hit = len(samples)
    tuning.scale = REFERENCE / (REFERENCE + HIT)
    await driver.run(1)
    tuning.scale = 1.0
    await driver.run(HIT_WINDOWS * WINDOW, until=lambda sample: sample.lock_lost == 1)
    lost_at = next((position for position in range(hit, len(samples)) if samples[position].lock_lost), None)
    if not record.check(lost_at is not None, f"lock_lost not set within {HIT_WINDOWS} windows of the hit"):
        record.figures["error_after_hit_ps"] = [round(sample.error * 1e12) for sample in samples[hit:hit + 8]]
        return

    # in lock up to the loss, so the edges counted from before the hit to there show the cycle slip alone
    record.check(all(sample.locked for sample in samples[hit:lost_at - 1]), "lock dropped before lock_lost")
    edges_lost = (lost_at - 1 - (hit - WINDOW)) - sum(counted.falls[hit - WINDOW:lost_at - 1])
    record.check(edges_lost == 1, f"the hit slipped {edges_lost} feedback edges, not one")
    settled = max(abs(sample.error) for sample in samples[lost_at - WINDOW // 2:lost_at - 1])
    record.check(settled <= PHASE_LIMIT, f"phase error {settled * 1e12:.1f} ps before the loss, so the loop had not settled")
    updates = await acquire(driver, samples, origin=samples[hit].index)
    record.check(updates is not None and updates <= LOCK_LIMIT, "no relock within 10 us of the hit")
    after = samples[hit:]
    states = {state_of(sample) for sample in after} - {None}
    record.check(DAC_SEARCH in states and BAND_SEARCH not in states, "relock did not start from the DAC search alone")
    record.check(all(sample.band == band for sample in after), "band changed after the hit")
    record.figures.update(
        lost_after_updates=lost_at - hit,
        edges_lost=edges_lost,
        error_after_hit_ps=[round(sample.error * 1e12) for sample in samples[hit:hit + 8]],
        error_before_loss_ps=round(settled * 1e12, 1),
        relock_us=lock_time_us(updates),
    )


async def slip(dut, record, sign: int, period: int = WINDOW):
    base = plant()
    n = 8
    target = n * logic_bench.REFERENCE_HZ
    tuning = Frozen(base.tuning, target * (1 + sign / period))

    def freeze(sample):
        tuning.frozen = sample.pump

    # the searches see the real tuning, and while the pump is on the proportional path clips at 1 fs, so nothing
    # pulls the phase and the loop slips one edge every period
    driver, samples = await start_plant(dut, record, base, n, tuning=tuning, linear=1e-15, hooks=[freeze])
    await driver.run(4 * LOCK_LIMIT)
    enabled = next((sample.index for sample in samples if sample.pump), None)
    if not record.check(enabled is not None, "calibration never enabled the pump"):
        return
    slow = [sample for sample in samples if sample.gain_step == FINAL_STEP and sample.pump]
    record.check(len(slow) >= 4 * WINDOW, f"only {len(slow)} updates at the final gain, so the lock window was hardly tried")

    # windows from the first update at the final gain of each acquisition
    shares = []
    stretches = [[]]
    for before, sample in zip(samples, samples[1:]):
        if sample.gain_step == FINAL_STEP and sample.pump:
            if stretches[-1] and stretches[-1][-1] is not before:
                stretches.append([])
            stretches[-1].append(sample)
    for stretch in stretches:
        for first in range(0, len(stretch) - WINDOW + 1, WINDOW):
            shares.append(sum(sample.early for sample in stretch[first:first + WINDOW]))
    balanced = [EARLY_BALANCE[0] <= share <= EARLY_BALANCE[1] for share in shares]

    # a sweep slower than a window leaves some windows unbalanced, so only the fastest slip must balance them all
    if period == WINDOW:
        record.check(shares and all(balanced), f"decisions not balanced in the windows (early counts {shares})")
    record.check(not any(sample.locked for sample in samples), f"lock claimed on a loop that slips {'one edge more' if sign > 0 else 'one edge less'} in {period} updates")
    starts, ends = pump_runs(samples)
    failed = next((position for position, sample in enumerate(samples) if sample.cal_failed), None)
    record.check(failed is None or (len(ends) >= TIMEOUTS_TO_FAIL and failed >= ends[TIMEOUTS_TO_FAIL - 1]), f"calibration failed after {len(ends)} time-outs, so the lock window was not tried")
    record.figures["early_counts"] = shares
    record.figures["balanced_windows"] = sum(balanced)
    record.figures["final_gain_updates"] = len(slow)
    record.figures["gear_ups"] = sum(1 for before, after in zip(samples, samples[1:]) if after.pump and after.gain_step == GEAR_STEP and before.gain_step > GEAR_STEP)
    record.figures["timeouts"] = len(ends)
    record.figures["highest_gain_steps"] = [max(sample.gain_step for sample in samples[begin:end]) for begin, end in zip(starts, ends)]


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


async def slip_guard_runs(dut, record, offsets_ps, period: int = WINDOW, counter_delay_ps: int = 0) -> list[int]:
    """The slipping loop of the slip cases, one edge more and one edge less in period updates, from each start
    error, with the sampler's offset set to each of offsets_ps. The slip guard must keep the gain at 1 LSB in
    every acquisition. Returns the updates by which the decisions led the plant's edges that showed their slips,
    which a counter delay does not enter."""
    base = plant()
    n = 8
    temperature = 25.0
    target = n * logic_bench.REFERENCE_HZ
    leads_seen = []
    for offset_ps, sign, error in itertools.product(offsets_ps, (-1, 1), START_ERRORS):
        label = f"offset {offset_ps:+g} ps, one edge {'less' if sign < 0 else 'more'} in {period} updates, start error {error * 1e12:.0f} ps"
        if counter_delay_ps:
            label += f", counter delay {counter_delay_ps} ps"
        tuning = Frozen(base.tuning, target * (1 + sign / period))

        def freeze(sample, tuning=tuning):
            tuning.frozen = sample.pump

        shifted = dataclasses.replace(base, sampler_offset=offset_ps * 1e-12)
        counted = Counted(Plant(parameters(shifted, n, tuning, 1e-15), n, temperature, error))
        driver, samples = await start(dut, record, counted, temperature, n, hooks=[freeze], counter_delay=counter_delay_ps * 1e-12)
        await driver.run(4 * LOCK_LIMIT)
        starts, ends = pump_runs(samples)
        if not record.check(len(ends) >= TIMEOUTS_TO_FAIL, f"{label}: {len(ends)} acquisitions ended, not {TIMEOUTS_TO_FAIL}"):
            continue

        # every acquisition must slip and turn its decisions while enabled, or the guard was not tried
        enables = [start + HOLD_UPDATES for start in starts]
        slipped = [len(slips(sample.error for sample in samples[enable:end])) for enable, end in zip(enables, ends)]
        turns = [sum(before.early != after.early for before, after in zip(samples[enable:end], samples[enable + 1:end]))
                 for enable, end in zip(enables, ends)]
        record.check(min(slipped) >= 2 and min(turns) >= 4, f"{label}: slips {slipped} and decision turns {turns} in the acquisitions")
        downs = step_downs(samples)
        after = [position - max((enable for enable in enables if enable <= position), default=starts[0]) for position in downs]
        record.check(not downs, f"{label}: gain stepped down {len(downs)} times, at {after[:4]} updates after the enable")
        record.check(not any(sample.locked for sample in samples), f"{label}: lock claimed on a slipping loop")

        leads = decision_leads([sample.early for sample in samples], counted.falls, enables[0], ends[0])[:4]
        leads_seen += leads
        record.figures[label] = {
            "slips": slipped,
            "decision_turns": turns,
            "step_downs_after_enable": after[:8],
            "highest_gain_steps": [max(sample.gain_step for sample in samples[begin:end]) for begin, end in zip(starts, ends)],
            "decision_lead_updates": leads,
        }
    return leads_seen


@case
async def slip_guard(dut, record):
    leads = await slip_guard_runs(dut, record, GUARD_OFFSETS_PS)
    record.check(GUARD_REACH in leads, f"no decision led its count by {GUARD_REACH} update (leads {sorted(set(leads))}), so the reach was not tried")


@case
async def slip_guard_wide(dut, record):
    leads = await slip_guard_runs(dut, record, WIDE_OFFSETS_PS)
    await slip_guard_runs(dut, record, GUARD_OFFSETS_PS[:1], counter_delay_ps=ROUTED_COUNT_LAG_PS)
    record.check(leads and max(leads) > GUARD_REACH, f"no decision led its count by more than {GUARD_REACH} update (leads {sorted(set(leads))})")


def pump_runs(samples) -> tuple[list[int], list[int]]:
    starts = [position for position in range(1, len(samples)) if samples[position].pump and not samples[position - 1].pump]
    ends = [position for position in range(1, len(samples)) if not samples[position].pump and samples[position - 1].pump]
    return starts, ends


@case
async def acquisition_timeout(dut, record):
    base = plant()
    n = 8
    target = n * logic_bench.REFERENCE_HZ
    tuning = Frozen(base.tuning, target * (1 + 1 / 200))

    def freeze(sample):
        tuning.frozen = sample.pump

    # the searches see the real tuning, and while the pump is on the loop slips one edge in 200 updates whatever
    # the code, because the proportional path clips at 1 fs, far below the search's residual
    driver, samples = await start_plant(dut, record, base, n, tuning=tuning, linear=1e-15, hooks=[freeze])
    await driver.run(4 * LOCK_LIMIT)
    record.check(not any(sample.locked or sample.lock_lost for sample in samples), "lock claimed or lock_lost set on a loop that slips")
    record.check(all(sample.band == samples[-1].band for sample in samples if sample.pump), "band changed between acquisitions")

    # each acquisition ends its windows after the hold; two time-outs lead to the DAC search, the third fails calibration
    starts, ends = pump_runs(samples)
    record.check(len(ends) == TIMEOUTS_TO_FAIL and len(starts) == TIMEOUTS_TO_FAIL, f"{len(starts)} acquisitions and {len(ends)} time-outs in {4 * LOCK_LIMIT} updates, not {TIMEOUTS_TO_FAIL}")
    delays = []
    for count, (start, end) in enumerate(zip(starts, ends), 1):
        delays.append(end - start - HOLD_UPDATES)
        record.check(samples[start].gain_step == 0, f"acquisition at update {samples[start].index} started at gain step {samples[start].gain_step}")
        states = {state_of(sample) for sample in samples[end + 1:end + 8]} - {None}
        if count < TIMEOUTS_TO_FAIL:
            record.check(DAC_SEARCH in states and BAND_SEARCH not in states and FAIL not in states, f"time-out {count} at update {samples[end].index} led to states {sorted(states)}")
            record.check(not any(sample.cal_failed for sample in samples[:end + 8]), f"cal_failed before time-out {count} had ended")
        else:
            failed = samples[end + 2:]
            record.check(states == {FAIL}, f"time-out {count} at update {samples[end].index} led to states {sorted(states)}, not {FAIL} alone")
            record.check(failed and all(sample.cal_failed and not sample.pump for sample in failed), "cal_failed not held, or the pump on, after the third time-out")
            record.check(all(state_of(sample) in (None, FAIL) for sample in failed), "STATUS left the failed state")
            record.check(status_bits(failed, CAL_FAILED) and all(status_bits(failed, CAL_FAILED)), "STATUS bit 2 does not read cal_failed after the third time-out")
    record.check(delays and all(abs(delay - TIMEOUT_WINDOWS * WINDOW) <= 2 for delay in delays),
                 f"time-outs came {delays} updates after the integrator's enable, not {TIMEOUT_WINDOWS * WINDOW}")
    first = ends[0] if ends else len(samples)
    before = status_bits(samples[:first + 1], TIMED_OUT)
    after = status_bits(samples[first + 2:], TIMED_OUT)
    record.check(before and not any(before), "STATUS time-out bit set before the first time-out")
    record.check(after and all(after), "STATUS time-out bit not sticky after the time-out")

    # write one to clear
    await driver.write(STATUS, TIMED_OUT)
    await driver.run(2)
    record.check(not samples[-1].read_data & TIMED_OUT, "STATUS time-out bit not cleared by a write of one")
    record.figures["timeouts"] = len(ends)
    record.figures["highest_gain_steps"] = [max(sample.gain_step for sample in samples[begin:end]) for begin, end in zip(starts, ends)]
    record.figures["updates_after_enable"] = delays
    record.figures["gain_steps_at_timeout"] = [samples[end - 1].gain_step for end in ends]
    record.figures["cal_failed_us"] = lock_time_us(samples[ends[-1]].index - 8) if len(ends) == TIMEOUTS_TO_FAIL else None


@case
async def small_step(dut, record):
    base = plant()
    tuning = Stepped(base.tuning)
    driver, samples = await start_plant(dut, record, base, tuning=tuning)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock before the step"):
        return
    await driver.run(WINDOW)

    # four DAC codes' worth up, then back down, each held for several windows
    band, code = samples[-1].band, samples[-1].code
    ratio = base.tuning.frequency(band, code + STEP_CODES, 25.0) / base.tuning.frequency(band, code, 25.0)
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
    record.figures["step_mhz"] = round((ratio - 1) * base.tuning.frequency(band, code, 25.0) / 1e6, 2)
    record.figures["worst_error_ps"] = round(worst * 1e12, 2)
    record.figures["code_moves"] = codes
    record.figures["early_counts"] = shares


@case
async def counter_delay(dut, record):
    base = plant()
    n = 8
    delays = sorted({*(round(step * REFERENCE_PS / DELAY_STEPS) for step in range(DELAY_STEPS)), *TIE_DELAYS_PS})
    counts = {}
    margins = {}
    sums = {}
    for delay_ps in delays:
        label = f"counter delay {delay_ps} ps"
        driver, samples = await start_plant(dut, record, base, n, counter_delay=delay_ps * 1e-12)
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
    base = plant()
    driver, samples = await start_plant(dut, record, base, error=START_ERRORS[3])
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock"):
        return
    await driver.run(HOLD)
    origin = samples[0].index
    claim = next(sample.index for sample in samples if sample.locked) - origin
    final = next((position for position, sample in enumerate(samples) if sample.gain_step == FINAL_STEP), None)
    record.check(final is not None and claim - final >= 2 * WINDOW, f"lock claimed {claim - (final or 0)} updates after the gain reached 2^-6 LSB")
    window = samples[claim - 2 * WINDOW:claim - 4]
    record.check(all(sample.gain_step == FINAL_STEP for sample in window), "gain left 2^-6 LSB in the two windows before the claim")
    for before in (2, 1):
        early = sum(sample.early for sample in samples[claim - before * WINDOW:claim - (before - 1) * WINDOW])
        record.check(EARLY_BALANCE[0] <= early <= EARLY_BALANCE[1], f"window {before} before the claim not balanced ({early} early)")
    worst = max(abs(sample.error) for sample in samples[claim:])
    record.check(worst <= PHASE_LIMIT, f"phase error reached {worst * 1e12:.1f} ps after the claim")
    record.figures["worst_error_ps"] = round(worst * 1e12, 2)
    record.figures["updates_at_final_gain_before_claim"] = claim - (final or 0)


@case
async def decision_sign(dut, record):
    base = plant()
    n = 8
    held = Held(Plant(parameters(base, n), n, 25.0, START_ERRORS[1]))
    driver, samples = await start(dut, record, held, 25.0, n)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None, "no lock"):
        return

    # at a gain floor of 1 LSB every held decision moves the accumulator by one LSB, and the
    # delta-sigma carry of the fraction can put two of them into one code step
    await driver.write(GAIN, 0)
    for early, step, name in ((False, 1, "late"), (True, -1, "early")):
        held.early = early
        first = len(samples)
        await driver.run(SYNCHRONISER + 9)
        held.early = None
        codes = [sample.code for sample in samples[first + SYNCHRONISER + 1:]]
        steps = [after - before for before, after in zip(codes, codes[1:])]
        moved = steps and all(change * step >= 0 for change in steps) and abs(sum(steps) - step * len(steps)) <= 1
        record.check(moved, f"held {name} decisions moved the code by {steps} LSB an update")
        record.figures[f"{name}_steps"] = steps
        await driver.run(8)
    await driver.write(GAIN, FINAL_STEP)


@case
async def registers(dut, record):
    base = plant()
    driver, samples = await start_plant(dut, record, base, error=START_ERRORS[0])

    # reset values, with the sequencer already in bias settling
    for address, expected in ((DIVIDE, 0x0008), (MANUAL, 0x2200), (GAIN, FINAL_STEP), (STATUS, 0x8010), (CODE, 0x0200), (COMMAND, 0), (COUNT + 1, 0)):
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
    for floor in GAIN_FLOORS:
        await driver.write(GAIN, floor)
        word = await driver.read(GAIN)
        record.check(word == floor, f"gain_floor {floor} reads back {word}")
    for refused in (5, 7, 0x0C):
        await driver.write(GAIN, refused)
        word = await driver.read(GAIN)
        record.check(word == FINAL_STEP, f"gain_floor write {refused:#x} was taken ({word})")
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
    record.check(not any(sample.locked for sample in samples[mark + 4:]), "lock claimed above the final gain")
    await driver.write(GAIN, FINAL_STEP)


@case
async def tr1_segment_middle(dut, record):
    base = plant()
    n = 8
    temperature = 25.0
    target = n * F_REF
    band, boundary, scale = boundary_target(base.tuning, n, temperature)
    tuning = Stepped(base.tuning, scale)
    balance = balance_code(tuning, band, n, temperature)
    record.figures.update(band=band, boundary=boundary, scale_pct=round(100 * (scale - 1), 3), balance_code=round(balance, 2))

    # N f_ref on a segment boundary, where the middle of either segment lies 32 codes away
    for error in (START_ERRORS[0], START_ERRORS[-1]):
        label = f"start error {error * 1e12:+.0f} ps"
        driver, samples = await start_plant(dut, record, base, n, temperature, error, tuning=tuning)
        updates = await acquire(driver, samples)
        handed = handover(samples)
        record.check(handed is not None and handed.band == band, f"{label}: search ended in band {handed.band if handed else 'none'}, not {band}")
        if not record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us"):
            continue
        dropped, lost = await hold(driver)
        record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates, lock_lost for {lost}")
        result = {"lock_us": lock_time_us(updates)}
        if handed is not None:
            result.update(code=handed.code, distance_lsb=round(handed.code - balance, 2),
                          distance_pct=round(100 * (tuning.frequency(handed.band, handed.code, temperature) / target - 1), 3))
        record.figures[label] = result


async def beyond_hold(dut, record, base, n: int, codes: int, starts: int = FAR_STARTS) -> list[str]:
    """Starts from a code that many codes off the balance at start phases across the PFD's range; returns the
    labels of the starts that slipped in the first updates after the hold."""
    temperature = 25.0
    target = n * F_REF
    band = searched_band(base.tuning, target, temperature)
    balance = balance_code(base.tuning, band, n, temperature)

    # the offset must exceed what the clipped proportional path can hold, or nothing slips
    offset = abs(base.tuning.frequency(band, balance + codes, temperature) - target)
    held = (base.kp_early if codes > 0 else base.kp_late) * base.linear
    record.figures[f"{codes:+d} codes"] = {"band": band, "balance_code": round(balance, 2), "offset_mhz": round(offset / 1e6, 1), "proportional_hold_mhz": round(held / 1e6, 1)}
    record.check(offset > held, f"{codes:+d} codes give {offset / 1e6:.1f} MHz, which the proportional path holds ({held / 1e6:.1f} MHz)")

    early_slips = []
    for phase in range(starts):
        error = ((phase + 0.5) / starts * 2 - 1) * REFERENCE
        label = f"{codes:+d} codes, start error {error * 1e12:+.0f} ps"
        tuning = Shifted(base.tuning, codes)

        def follow(sample, tuning=tuning):
            state = state_of(sample)
            if state == DAC_SEARCH:
                tuning.searching = True
            elif state is not None and tuning.searching:
                tuning.searching = False
                tuning.codes = 0

        counted = Counted(Plant(parameters(base, n, tuning), n, temperature, error))
        driver, samples = await start(dut, record, counted, temperature, n, hooks=[follow])
        updates = await acquire(driver, samples)
        record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us")
        handed = handover(samples)
        pump = next((position for position, sample in enumerate(samples) if sample.pump), None)
        if not record.check(handed is not None and pump is not None, f"{label}: no acquisition"):
            continue
        balance = balance_code(base.tuning, handed.band, n, temperature)
        enable = pump + HOLD_UPDATES
        slipped = slips(sample.error for sample in samples)
        irregular = [position for position, falls in enumerate(counted.falls) if falls != 1]
        if any(0 <= position - enable < EARLY_SLIP for position in slipped):
            early_slips.append(label)

        # each step-down: updates after the enable, new step, code - balance, updates since the last slip and
        # since the last count other than one, and the slip rule's verdict on the reversal that it follows
        ruled = ruled_reversals((sample.early for sample in samples), counted.falls, enable - 1, restart=pump)
        downs = []
        for position in step_downs(samples[:enable + LOCK_LIMIT]):
            last = max((slip for slip in slipped if slip <= position), default=None)
            quiet = None if last is None else position - last
            irregular_last = max((slip for slip in irregular if slip <= position), default=None)
            counted_quiet = None if irregular_last is None else position - irregular_last
            downs.append([position - enable, samples[position].gain_step, round(samples[position].code - balance, 1), quiet, counted_quiet,
                          ruled.get(position - DECISION_TO_STEP, "no reversal")])
            record.check(quiet is None or quiet >= SLIP_QUIET, f"{label}: gain stepped down to {samples[position].gain_step} {quiet} updates after a slip")
        record.figures[label] = {
            "lock_us": lock_time_us(updates),
            "band": handed.band,
            "handed_code": handed.code,
            "handed_distance_lsb": round(handed.code - balance, 1),
            "slips_after_enable": [position - enable for position in slipped if position >= enable][:6],
            "step_downs": downs,
            "distance_every_200": [round(samples[position].code - balance) for position in range(enable, min(len(samples), enable + TIMEOUT_WINDOWS * WINDOW), 200)],
        }
    return early_slips


@case
async def tr2_beyond_hold(dut, record):
    base = plant()
    early_slips = []
    for codes in (FAR_CODES, -FAR_CODES):
        early_slips += await beyond_hold(dut, record, base, BEYOND_N, codes)
    record.check(early_slips, f"no start slipped in the first {EARLY_SLIP} updates after the hold")
    record.figures["starts_with_an_early_slip"] = early_slips


async def far_start(dut, record, base, n: int, codes: int, starts: int = FAR_STARTS) -> list[str]:
    """Starts that many codes off the balance, inside the proportional path's hold, from start errors across the
    PFD's range, with a phase hit HIT_UPDATE updates after the integrator's enable; returns the labels of the runs
    in which a reversal was blocked by the slip rule."""
    temperature = 25.0
    target = n * F_REF
    band = searched_band(base.tuning, target, temperature)
    balance = balance_code(base.tuning, band, n, temperature)
    offset = abs(base.tuning.frequency(band, balance + codes, temperature) - target)
    held = (base.kp_early if codes > 0 else base.kp_late) * base.linear
    record.figures[f"{codes:+d} codes"] = {"band": band, "balance_code": round(balance, 2), "offset_mhz": round(offset / 1e6, 1), "proportional_hold_mhz": round(held / 1e6, 1)}
    record.check(offset < held, f"{codes:+d} codes give {offset / 1e6:.1f} MHz, beyond the proportional path's hold ({held / 1e6:.1f} MHz)")

    guarded = []
    for phase in range(starts):
        error = ((phase + 0.5) / starts * 2 - 1) * REFERENCE
        label = f"{codes:+d} codes, start error {error * 1e12:+.0f} ps"
        shifted = Shifted(base.tuning, codes)
        tuning = Stepped(shifted)
        pump = None

        def follow(sample, shifted=shifted, tuning=tuning):
            nonlocal pump
            state = state_of(sample)
            if state == DAC_SEARCH:
                shifted.searching = True
            elif state is not None and shifted.searching:
                shifted.searching = False
                shifted.codes = 0

            # the oscillator slows for one update, so that every later feedback edge comes HIT later
            if pump is None and sample.pump:
                pump = sample.index
            hit = None if pump is None else pump + HOLD_UPDATES + HIT_UPDATE
            tuning.scale = REFERENCE / (REFERENCE + HIT) if sample.index + 1 == hit else 1.0

        counted = Counted(Plant(parameters(base, n, tuning), n, temperature, error))
        driver, samples = await start(dut, record, counted, temperature, n, hooks=[follow])
        updates = await acquire(driver, samples)
        if record.check(updates is not None and updates <= LOCK_LIMIT, f"{label}: no lock within 10 us"):
            dropped, lost = await hold(driver)
            record.check(dropped == 0 and lost == 0, f"{label}: lock dropped for {dropped} updates, lock_lost for {lost}")
        handed = handover(samples)
        if not record.check(handed is not None and pump is not None, f"{label}: no acquisition"):
            continue
        origin = samples[0].index
        enable = pump - origin + HOLD_UPDATES
        hit = enable + HIT_UPDATE
        balance = balance_code(base.tuning, handed.band, n, temperature)
        irregular = [position - enable for position, falls in enumerate(counted.falls) if falls != 1 and position >= enable]
        record.check(irregular and irregular[0] < EARLY_SLIP, f"{label}: no slip in the feedback count in the first {EARLY_SLIP} updates after the enable")

        # reversals as the integrator rules them, from the first pair of decisions it compares
        ruled = ruled_reversals((sample.early for sample in samples), counted.falls, enable - 1, restart=pump - origin)
        downs = step_downs(samples)
        for position in downs:
            reversal = position - DECISION_TO_STEP
            verdict = ruled.get(reversal)
            record.check(verdict is not None, f"{label}: gain stepped down at {position - enable} updates after the enable with no reversal {DECISION_TO_STEP} updates before")
            record.check(verdict in (None, "counts"), f"{label}: gain stepped down at a reversal {position - enable - DECISION_TO_STEP} updates after the enable that the slip rule blocks ({verdict})")

        # the first step-down keeps the code where it was, a midpoint jump would take it half way back to the handover
        jump = None
        if record.check(downs, f"{label}: gain never stepped down"):
            first = downs[0]
            jump = samples[first].code - samples[first - 1].code
            record.check(abs(jump) <= 1, f"{label}: code moved {jump} LSB at the first step-down")
        blocked = {position - enable: verdict for position, verdict in ruled.items() if verdict != "counts"}
        if any(position < HIT_UPDATE + QUIET_UPDATES for position in blocked):
            guarded.append(label)
        record.figures[label] = {
            "lock_us": lock_time_us(updates),
            "band": handed.band,
            "handed_distance_lsb": round(handed.code - balance, 1),
            "error_at_enable_ps": round(samples[enable].error * 1e12),
            "error_at_hit_ps": [round(sample.error * 1e12) for sample in samples[hit - 1:hit + 4]],
            "irregular_counts": irregular[:6],
            "blocked_reversals": blocked,
            "first_step_code_move": jump,
            "first_step_jump_lsb": None if not downs else round((handed.code - samples[downs[0] - 1].code) / 2, 1),
            # updates after the enable, new gain step and code - balance at each step-down
            "step_downs": [[position - enable, samples[position].gain_step, round(samples[position].code - balance, 1)] for position in downs],
        }
    return guarded


@case
async def tr2_far_start(dut, record):
    base = plant()
    guarded = []
    for codes in (FAR_CODES, -FAR_CODES):
        runs = await far_start(dut, record, base, FAR_N, codes)
        record.check(runs, f"{codes:+d} codes: no reversal was blocked by the slip rule, so the hit tested nothing")
        guarded += runs
    record.figures["runs_with_a_blocked_reversal"] = len(guarded)


@case
async def tr5_top_band_short(dut, record):
    base = plant()
    n = SHORT_N
    temperature = 25.0
    top = logic_bench.BANDS - 1
    scale = n * F_REF * (1 - SHORT_BY) / base.tuning.frequency(top, logic_bench.TOP_CODE, temperature)
    record.figures["scale_pct"] = round(100 * (scale - 1), 2)
    driver, samples = await start_plant(dut, record, base, n, temperature, tuning=Stepped(base.tuning, scale))
    await driver.run(4 * LOCK_LIMIT, until=lambda sample: sample.cal_failed == 1)
    await driver.run(WINDOW)

    failed = next((position for position, sample in enumerate(samples) if sample.cal_failed), None)
    if not record.check(failed is not None, f"cal_failed not raised in {4 * LOCK_LIMIT} updates"):
        return
    record.check(not any(sample.locked for sample in samples), "lock claimed with the target above band 15's top")
    record.check(all(sample.cal_failed and not sample.pump for sample in samples[failed:]), "cal_failed dropped, or the pump on, after the failure")
    reads = [sample for sample in samples[failed + 2:] if sample.read_address == STATUS]
    record.check(reads and all(state_of(sample) == FAIL and sample.read_data & CAL_FAILED for sample in reads), "STATUS does not read state 7 with cal_failed")
    searched = [sample for sample in samples[:failed] if state_of(sample) == DAC_SEARCH]
    record.check(searched and searched[-1].band == top, f"search ended in band {searched[-1].band if searched else 'none'}, not {top}")
    record.figures["cal_failed_us"] = lock_time_us(samples[failed].index - 8)
    record.figures["acquisitions"] = len(pump_runs(samples[:failed])[0])
    record.figures["last_code"] = samples[failed - 1].code


@case
async def sp1_frequency_step(dut, record):
    base = plant()
    n = 8
    temperature = 25.0
    tuning = Stepped(base.tuning)
    driver, samples = await start_plant(dut, record, base, n, temperature, tuning=tuning)
    updates = await acquire(driver, samples)
    if not record.check(updates is not None and updates <= LOCK_LIMIT, "no lock within 10 us"):
        return
    dropped, lost = await hold(driver)
    record.check(dropped == 0 and lost == 0, f"lock not held before the step ({dropped} updates dropped)")

    # the step, then windows until the tracking bit has come and gone, and two windows more
    band = samples[-1].band
    before = balance_code(tuning, band, n, temperature)
    tuning.scale = 1 + FREQUENCY_STEP
    after = balance_code(tuning, band, n, temperature)
    step = len(samples)
    for _ in range(TRACK_WINDOWS):
        await driver.run(WINDOW)
        bits = status_bits(samples[step:], TRACKING)
        if any(bits) and not bits[-1]:
            break
    await driver.run(2 * WINDOW)

    followed = samples[step:]
    reads = [(position, bool(sample.read_data & TRACKING)) for position, sample in enumerate(followed) if sample.read_address == STATUS]
    set_at = next((position for position, bit in reads if bit), None)
    cleared_at = next((position for position, bit in reads if set_at is not None and position > set_at and not bit), None)
    record.check(all(sample.locked for sample in followed), f"locked dropped for {sum(not sample.locked for sample in followed)} updates")
    record.check(not any(sample.lock_lost for sample in followed), "lock_lost set")
    record.check(DAC_SEARCH not in {state_of(sample) for sample in followed}, "the DAC search ran again")
    record.check(set_at is not None, "tracking bit never set")
    record.check(cleared_at is not None and not any(bit for position, bit in reads if position >= cleared_at), "tracking bit not cleared for good")

    # the tracking pin beside locked, against its definition and against the STATUS bit read an update later
    pins = [sample.tracking for sample in followed]
    record.check(any(pins), "tracking pin never set")
    wrong = [position for position, sample in enumerate(followed) if sample.tracking != (sample.locked and sample.gain_step != FINAL_STEP)]
    record.check(not wrong, f"tracking pin differs from locked with the gain above its final step at {len(wrong)} updates, first at {wrong[:1]}")
    unread = [position for position, bit in reads if position > 0 and bit != bool(followed[position - 1].tracking)]
    record.check(not unread, f"STATUS tracking bit differs from the pin of the update before at {len(unread)} reads")
    settled = sum(sample.code for sample in followed[-WINDOW:]) / WINDOW
    record.check(abs(settled - after) <= 2, f"code settled at {settled:.1f}, the balance is {after:.1f}")

    gains = [followed[0].gain_step]
    for sample in followed:
        if sample.gain_step != gains[-1]:
            gains.append(sample.gain_step)
    record.figures.update(
        band=band,
        balance_before=round(before, 2),
        balance_after=round(after, 2),
        settled_code=round(settled, 2),
        tracking_set_updates=set_at,
        tracking_cleared_updates=cleared_at,
        tracking_cleared_us=lock_time_us(cleared_at),
        peak_error_ps=round(max(abs(sample.error) for sample in followed) * 1e12, 1),
        tracking_pin_updates=sum(pins),
        tracking_pin_first=next((position for position, pin in enumerate(pins) if pin), None),
        peak_error_tracking_ps=round(max((abs(sample.error) for sample in followed if sample.tracking), default=0.0) * 1e12, 1),
        peak_error_locked_not_tracking_ps=round(max((abs(sample.error) for sample in followed if sample.locked and not sample.tracking), default=0.0) * 1e12, 1),
        gain_steps=gains,
    )
