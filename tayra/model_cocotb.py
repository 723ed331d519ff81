import dataclasses
import json
import os

import cocotb

from tayra import model, rtl_sim
from tayra.logic_cases import BAND_SEARCH, DAC_SEARCH, STATUS, state_of, worse_bracket

PARAMETERS_VARIABLE = "TAYRA_PARAMETERS"
CASES_VARIABLE = "TAYRA_MODEL_CASES"
DIVIDE_ADDRESS = 0
RESET_PERIODS = 8


class WatchedPlant(model.Plant):
    """Plant that keeps, while watching, each update's phase error and its count of feedback rises.

    A rise counts for the reference edge that it lies nearest, because in lock the error crosses zero and a
    period that starts at the edge would then hold two rises and the next none."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.watching = False
        self.errors = []
        self.rises = []
        self.carried = 0

    def update(self, band, code, pump, temperature=None):
        update = super().update(band, code, pump, temperature)
        # the first update also carries the feedback's level at the start, which is no edge
        rises = [time for time, level in update.feedback if level == 1 and (time > 0 or self.index > 1)]
        near = sum(1 for time in rises if time < model.T_REF / 2)
        count, self.carried = self.carried + near, len(rises) - near
        if self.watching:
            self.errors.append(update.error)
            self.rises.append(count)
        return update


class Runs:
    """Longest run of one-sided decisions at the final gain step, and the gear-ups seen in lock."""

    def __init__(self):
        self.longest = 0
        self.length = 0
        self.last = None
        self.gear_ups = 0
        self.step = None

    def __call__(self, sample):
        final = sample.gain_step == model.FINAL_STEP
        if final and sample.early == self.last:
            self.length += 1
        else:
            self.length = 1 if final else 0
        self.last = sample.early if final else None
        self.longest = max(self.longest, self.length)
        if sample.locked and self.step is not None and self.step > model.GEAR_STEP and sample.gain_step == model.GEAR_STEP:
            self.gear_ups += 1
        self.step = sample.gain_step


def settings():
    parameters = model.Parameters.from_json(open(os.environ[PARAMETERS_VARIABLE]).read())
    cases = json.loads(os.environ[CASES_VARIABLE])
    return parameters, cases


async def cold_start(dut, parameters, n, temperature, error, updates, hooks=(), driver_temperature=None, hold=0):
    """Reset, set N during the bias wait, and run until lock or for the given updates, then hold updates more
    after a claim of lock, with the plant's errors and rises of those updates in the result."""
    # the divider's output is high for floor(N/2) of its N input cycles
    plant = WatchedPlant(dataclasses.replace(parameters, high_fraction=(n // 2) / n), n, temperature, error)
    runs = Runs()
    driver = rtl_sim.HarnessDriver(dut, plant, temperature=temperature if driver_temperature is None else driver_temperature,
                                   hooks=[*hooks, runs])
    driver.runs = runs
    await driver.reset(RESET_PERIODS)
    released = driver.updates
    await driver.write(DIVIDE_ADDRESS, n)
    driver.select(STATUS)
    last = await driver.run(updates, until=lambda sample: sample.locked == 1)
    locked = bool(last.locked)
    result = {
        "locked": int(locked),
        "updates": last.index - released + 1,
        "lock_us": (last.index - released + 1) * model.T_REF * 1e6,
        "band": last.band,
        "code": last.code,
        "cal_failed": last.cal_failed,
    }
    if locked and hold:
        plant.watching = True
        await driver.run(hold)
        plant.watching = False
    result |= {"longest_run": runs.longest, "hold_errors_ps": [value * 1e12 for value in plant.errors], "hold_rises": plant.rises}
    return driver, result


@cocotb.test()
async def cold_starts(dut):
    parameters, cases = settings()
    figures = {}
    for case in cases["cold_start"]:
        driver, result = await cold_start(dut, parameters, cases["n"], case["temperature"], case["error"], cases["cold_start_updates"],
                                          hold=cases["hold_updates"])
        result["updates_per_s"] = driver.rate()
        figures[case["name"]] = result
    rtl_sim.write_figures("cold_starts", figures)


@cocotb.test()
async def worse_band_starts(dut):
    """Cold starts whose band search is led onto the worse of the two bands that bracket N f_ref.

    While the search counts, the better band reads two band steps away from the target."""
    parameters, cases = settings()
    n = cases["n"]
    target = n * model.F_REF
    figures = {}
    for case in cases["worse_band"]:
        temperature = case["temperature"]
        tuning = parameters.tuning
        searched = []
        bracket = worse_bracket(tuning, target, temperature)
        if bracket is not None:
            better, worse, misleading = bracket
            plant_parameters = dataclasses.replace(parameters, tuning=misleading)
            residual = 100 * abs(target / tuning.frequency(worse, model.CODES // 2, temperature) - 1)
        else:
            # no two bands bracket the target at mid code, so there is no worse band to lead the search onto
            misleading, plant_parameters, better, worse, residual = None, parameters, -1, -1, float("nan")

        def follow(sample, misleading=misleading, searched=searched):
            state = state_of(sample)
            if misleading is not None:
                misleading.searching = state == BAND_SEARCH
            if state == DAC_SEARCH:
                searched.append(sample.band)

        driver, result = await cold_start(dut, plant_parameters, n, temperature, case["error"], cases["cold_start_updates"], hooks=[follow],
                                          hold=cases["hold_updates"])
        result |= {"better": better, "worse": worse, "searched_band": searched[-1] if searched else -1, "residual_pct": residual}
        figures[case["name"]] = result
    rtl_sim.write_figures("worse_band_starts", figures)


@cocotb.test()
async def temperature_ramps(dut):
    parameters, cases = settings()
    low, high = cases["ramp_temperatures"]
    ramp = cases["ramp_updates"] * model.T_REF
    n = cases["n"]
    figures = {}
    if cases["ramp"]:
        schedule = {"start": None}

        def temperature(now):
            if schedule["start"] is None:
                return low
            elapsed = now - schedule["start"]
            share = min(max(elapsed / ramp, 0.0), 2.0)
            return low + (high - low) * (share if share <= 1 else 2 - share)

        watch = {"band": None, "changes": 0, "worst": 0.0, "lost": 0, "was_lost": 0}

        def track(sample):
            if schedule["start"] is None:
                return
            if watch["band"] is not None and sample.band != watch["band"]:
                watch["changes"] += 1
            watch["band"] = sample.band
            watch["worst"] = max(watch["worst"], abs(sample.error))
            if sample.lock_lost and not watch["was_lost"]:
                watch["lost"] += 1
            watch["was_lost"] = sample.lock_lost

        driver, start = await cold_start(dut, parameters, n, low, cases["ramp_error"], cases["cold_start_updates"],
                                         hooks=[track], driver_temperature=temperature)
        # a start that never locked has no lock to hold, so its ramp is not run and reads as lost
        if start["locked"]:
            await driver.run(cases["settle_updates"])
            schedule["start"] = driver.seconds
            await driver.run(2 * cases["ramp_updates"])
        figures[f"n{n}"] = {
            "locked_before": start["locked"],
            "lock_us": start["lock_us"],
            "ramped": int(bool(start["locked"])),
            "worst_error_ps": watch["worst"] * 1e12,
            "band_changes": watch["changes"],
            "lock_lost": watch["lost"],
            "locked_after": int(driver.last.locked),
            "longest_run": driver.runs.longest,
            "gear_ups": driver.runs.gear_ups,
            "updates_per_s": driver.rate(),
        }
    rtl_sim.write_figures("temperature_ramps", figures)
