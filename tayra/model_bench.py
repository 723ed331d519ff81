import argparse
import concurrent.futures
import dataclasses
import json
import math
import sys
import time

import numpy as np

from . import model, parameters, rtl_sim
from .follow import Progress
from .measure import MeasureError

DIVIDES = (6, 7, 8, 9, 10)
COLD_TEMPERATURES = (-40.0, 125.0)
START_ERRORS = tuple(share * model.T_REF for share in (-0.375, -0.125, 0.125, 0.375))
# 20 us, twice the cold-start limit, so that a start that never locks reads as 20 us
COLD_START_UPDATES = 8000
# the lock detector can claim lock on a slow slip, so a claim counts only where the plant then holds this
# many updates within the ramp row's 31 ps with one feedback rise at every reference edge
HOLD_UPDATES = 100
HOLD_ERROR_PS = 31.0
RAMP_START_ERROR = 0.125 * model.T_REF
RAMP_UPDATES = 400_000
SETTLE_UPDATES = 1024
LIMIT_CYCLE_UPDATES = 8192
# the limit cycle is read this far inside the DAC's rails, where the accumulator's clamp cannot stop it
RAIL_MARGIN = 16
CASE_NAMES = ("cold_starts", "worse_band_starts", "temperature_ramps")
# every peaking frequency is a multiple of f_ref / model.TRANSFER_UPDATES, so that it fills whole periods
# of a run's window, and the integral path's zero lies near 3 to 4 MHz
PEAKING_AMPLITUDES = (1e-12, 2e-12, 5e-12, 10e-12, 20e-12)
PEAKING_FREQUENCIES = tuple(mhz * 1e6 for mhz in (0.2, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 6, 7, 8, 9, 10, 12, 15, 20, 30, 50))


# figures

def lock_time(result, cap_us, updates=HOLD_UPDATES, limit_ps=HOLD_ERROR_PS):
    """Time to lock of one start and whether its claim held: the claim's time where the plant held, else cap_us."""
    if result["locked"] not in (0, 1) or not np.isfinite(result["lock_us"]):
        raise MeasureError(f"the start has no usable claim: {result}")
    if not result["locked"]:
        return max(cap_us, result["lock_us"]), False
    errors, rises = result.get("hold_errors_ps"), result.get("hold_rises")
    if not isinstance(errors, list) or not isinstance(rises, list) or len(errors) != updates or len(rises) != updates:
        raise MeasureError(f"the start's record after its claim does not hold {updates} errors and {updates} rise counts")
    if not all(isinstance(error, (int, float)) and not isinstance(error, bool) and math.isfinite(error) for error in errors):
        raise MeasureError("an error after the claim is not a finite number")
    if not all(isinstance(rise, int) and not isinstance(rise, bool) and rise >= 0 for rise in rises):
        raise MeasureError("a rise count after the claim is not a whole number")
    held = all(abs(error) <= limit_ps for error in errors) and all(rise == 1 for rise in rises)
    return (result["lock_us"] if held else max(cap_us, result["lock_us"])), held


def worst_lock(results, cap_us):
    """Worst time to lock over cold starts, the start, the starts that never claimed lock and the claims that did not hold."""
    if not results:
        raise MeasureError("no cold start ran")
    times = {}
    unheld = 0
    for name, result in results.items():
        try:
            times[name], held = lock_time(result, cap_us)
        except MeasureError as error:
            raise MeasureError(f"cold start {name}: {error}") from None
        unheld += int(bool(result["locked"]) and not held)
    worst = max(times, key=times.get)
    never = sum(1 for result in results.values() if not result["locked"])
    return times[worst], worst, never, unheld


def hold_summary(result, limit_ps=HOLD_ERROR_PS):
    """The largest error and the rise counts after a claim, and the first update that broke the hold."""
    errors, rises = result["hold_errors_ps"], result["hold_rises"]
    broken = [index for index, (error, rise) in enumerate(zip(errors, rises)) if abs(error) > limit_ps or rise != 1]
    first = f"first broken at update {broken[0] + 1} after the claim" if broken else "held"
    return f"largest error {max(abs(error) for error in errors):.1f} ps, rise counts {sorted(set(rises))}, {first}"


def worst_ramp(results, period=model.T_REF):
    """Largest phase error in ps and band changes over the ramps; a ramp that did not start locked reads one reference period."""
    if not results:
        raise MeasureError("no temperature ramp ran")
    errors = {}
    for name, result in results.items():
        if not np.isfinite(result["worst_error_ps"]):
            raise MeasureError(f"ramp {name} has no usable error: {result}")
        errors[name] = result["worst_error_ps"] if result["locked_before"] else max(result["worst_error_ps"], period * 1e12)
    worst = max(errors, key=errors.get)
    return errors[worst], worst, sum(result["band_changes"] for result in results.values())


def balance_points(tuning, temperature, divides=DIVIDES):
    """(n, band, code) of every band that reaches N f_ref at least RAIL_MARGIN codes inside the DAC's rails, for each N."""
    points = []
    for n in divides:
        target = n * model.F_REF
        for band in range(model.BANDS):
            curve = np.array([tuning.frequency(band, code, temperature) for code in range(model.CODES)])
            code = int(np.argmin(np.abs(curve - target)))
            if RAIL_MARGIN <= code < model.CODES - RAIL_MARGIN and abs(curve[code] / target - 1) < 0.002:
                points.append((n, band, code))
    if not points:
        raise MeasureError("no band reaches any of the N f_ref targets inside the DAC's rails")
    return points


def limit_cycles(parameters_, temperature):
    """Limit cycle at the lowest and highest balance code over N = 6 to 10 and every band."""
    points = balance_points(parameters_.tuning, temperature)
    chosen = {min(points, key=lambda point: point[2]), max(points, key=lambda point: point[2])}
    results = {}
    for n, band, code in sorted(chosen):
        cycle = model.limit_cycle(dataclasses.replace(parameters_, high_fraction=(n // 2) / n), n, band, temperature, code=code, updates=LIMIT_CYCLE_UPDATES)
        results[f"n{n}_band{band}_code{code}"] = cycle
    return results


def peaking(parameters_, n, temperature, amplitudes=PEAKING_AMPLITUDES, frequencies=PEAKING_FREQUENCIES):
    """Measured jitter transfer at N on the balance point nearest mid code, {amplitude: figures}, and that point."""
    points = balance_points(parameters_.tuning, temperature, (n,))
    _, band, code = min(points, key=lambda point: abs(point[2] - model.CODES // 2))
    run = dataclasses.replace(parameters_, high_fraction=(n // 2) / n)
    results = {}
    for amplitude in amplitudes:
        measured = model.jitter_transfer(run, n, band, temperature, frequencies, amplitude, code=code)
        peak_db, peak_hz = model.transfer_peak(frequencies, measured["transfer"])
        results[amplitude] = {"peak_db": peak_db, "peak_hz": peak_hz, "gear_ups": measured["gear_ups"],
                              "transfer_db": (20 * np.log10(np.abs(measured["transfer"]))).tolist()}
    return results, (band, code)


def worst_peaking(results):
    """Largest peaking over the amplitudes, as (dB, amplitude, frequency)."""
    if not results:
        raise MeasureError("no peaking run")
    for amplitude, result in results.items():
        if not all(math.isfinite(value) for value in (amplitude, result["peak_db"], result["peak_hz"])):
            raise MeasureError(f"the peaking run at {amplitude} s has no usable figure: {result}")
    amplitude = max(results, key=lambda key: results[key]["peak_db"])
    return results[amplitude]["peak_db"], amplitude, results[amplitude]["peak_hz"]


def worse_band_misses(results):
    """Starts that had a worse bracketing band and whose band search did not end on it, so the forcing failed."""
    if not results:
        raise MeasureError("no worse-band start ran")
    return sorted(name for name, result in results.items() if result["worse"] >= 0 and result["searched_band"] != result["worse"])


def unbracketed(results):
    """Starts whose N f_ref no two bands bracket at mid code, which ran unforced on the one band that reaches it."""
    return sorted(name for name, result in results.items() if result["worse"] < 0)


def longest_runs(starts, ramps, cycles):
    """Longest one-sided run at the final gain step for each N, over its cold starts, its ramp and the limit cycles at that N."""
    longest = {}
    for name, result in [*starts.items(), *ramps.items()]:
        n = name.split("_")[0]
        longest[n] = max(longest.get(n, 0), int(result["longest_run"]))
    for name, cycle in cycles.items():
        n = name.split("_")[0]
        longest[n] = max(longest.get(n, 0), int(cycle["longest_run"]))
    if not longest:
        raise MeasureError("no run gave a one-sided run length")
    return dict(sorted(longest.items(), key=lambda item: int(item[0][1:])))


# cocotb runs, one for each N side by side on one build

def divide_cases(n):
    return {
        "n": n,
        "cold_start": [{"name": f"n{n}_{temperature:g}c_{index}", "temperature": temperature, "error": error}
                       for temperature in COLD_TEMPERATURES for index, error in enumerate(START_ERRORS)],
        "worse_band": [{"name": f"n{n}_{temperature:g}c_worse", "temperature": temperature, "error": START_ERRORS[1]}
                       for temperature in COLD_TEMPERATURES],
        "cold_start_updates": COLD_START_UPDATES,
        "hold_updates": HOLD_UPDATES,
        "ramp": True,
        "ramp_temperatures": [-40.0, 125.0],
        "ramp_updates": RAMP_UPDATES,
        "ramp_error": RAMP_START_ERROR,
        "settle_updates": SETTLE_UPDATES,
    }


def logic_runs(folder, parameters_file, progress):
    build = rtl_sim.build(folder)
    progress(f"logic: cold starts, worse-band starts and ramps at N = {DIVIDES[0]} to {DIVIDES[-1]}, one run each N side by side")
    merged = {name: {} for name in CASE_NAMES}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(DIVIDES)) as pool:
        futures = {pool.submit(rtl_sim.run, folder / f"n{n}", "tayra.model_cocotb", list(CASE_NAMES),
                               {"TAYRA_PARAMETERS": str(parameters_file), "TAYRA_MODEL_CASES": json.dumps(divide_cases(n))}, build=build): n
                   for n in DIVIDES}
        failed = []
        for future in concurrent.futures.as_completed(futures):
            n = futures[future]
            results = future.result()
            failed += [f"N = {n}, {name}: {result.message}" for name, result in results.items() if not result.passed]
            for name in CASE_NAMES:
                merged[name] |= results[name].figures
            progress(f"logic at N = {n} done")
    if failed:
        raise SystemExit("model: the logic runs failed: " + "; ".join(failed))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.bench model")
    parser.parse_args(argv)
    corner = parameters.Corner.from_environment()
    n = parameters.divide_ratio()
    progress = Progress(corner.folder)
    print(f"divide = {n}")

    # block runs
    progress("block runs: bands, pump reference and sampler, then the dac, temperatures and proportional path side by side")
    measured, figures, times = parameters.measure_corner(corner, n, log=progress)
    parameters_file = corner.folder / "model_parameters.json"
    parameters_file.write_text(measured.to_json())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.1f}")

    # loop gain, peaking and limit cycle
    f0 = n * model.F_REF
    print(f"f0_ghz = {f0 / 1e9:g}")
    print(f"a = {model.loop_gain(measured, f0):.4f}")
    print(f"a_early = {model.T_REF * measured.kp_early / f0:.4f}")
    print(f"a_late = {model.T_REF * measured.kp_late / f0:.4f}")
    peaking_started = time.monotonic()
    transfers, (band, code) = peaking(measured, n, corner.temperature)
    print(f"jitter transfer with N {n}, band {band}, code {code}, final gain step, over "
          + ", ".join(f"{frequency / 1e6:g}" for frequency in PEAKING_FREQUENCIES) + " MHz")
    for amplitude, result in transfers.items():
        print(f"transfer at {amplitude * 1e12:g} ps (dB): " + ", ".join(f"{value:.2f}" for value in result["transfer_db"])
              + f"; peak {result['peak_db']:.3f} dB at {result['peak_hz'] / 1e6:g} MHz, {result['gear_ups']} gear-ups")
    peak_db, peak_amplitude, peak_hz = worst_peaking(transfers)
    print(f"peaking_db = {peak_db:.4f}")
    print(f"peaking_amplitude_ps = {peak_amplitude * 1e12:g}")
    print(f"peaking_mhz = {peak_hz / 1e6:g}")
    print(f"peaking_run_s = {time.monotonic() - peaking_started:.1f}")
    cycles = limit_cycles(measured, corner.temperature)
    for name, cycle in cycles.items():
        print(f"limit cycle at {name}: {cycle['rms_ps']:.3f} ps rms, {cycle['tone_dbc']:.1f} dBc at {cycle['tone_hz'] / 1e6:.2f} MHz, "
              f"longest one-sided run {cycle['longest_run']}, {cycle['gear_ups']} gear-ups")
    print(f"lc_rms_ps = {max(cycle['rms_ps'] for cycle in cycles.values()):.4f}")
    print(f"lc_tone_dbc = {max(cycle['tone_dbc'] for cycle in cycles.values()):.2f}")
    progress("limit cycles done")

    # cold starts, worse-band starts and ramps with the logic
    logic_started = time.monotonic()
    results = logic_runs(corner.folder / "logic", parameters_file, progress)
    starts, forced, ramps = (results[name] for name in CASE_NAMES)
    cap_us = COLD_START_UPDATES * model.T_REF * 1e6
    lock_us, worst, never, unheld = worst_lock(starts | forced, cap_us)
    for name, result in sorted(starts.items()):
        print(f"cold start {name}: locked {result['locked']} after {result['lock_us']:.2f} us, band {result['band']}, code {result['code']}"
              + (f"; after the claim {hold_summary(result)}" if result["locked"] else ""))
    for name, result in sorted(forced.items()):
        print(f"worse-band start {name}: searched band {result['searched_band']} of {result['better']} (better) and {result['worse']} "
              f"(worse, {result['residual_pct']:.2f} % off), locked {result['locked']} after {result['lock_us']:.2f} us, "
              f"band {result['band']}, code {result['code']}" + (f"; after the claim {hold_summary(result)}" if result["locked"] else ""))
    print(f"lock_us = {lock_us:.3f}")
    print(f"unheld_claims = {unheld}")
    for name, result in sorted((starts | forced).items()):
        if result["locked"] and not lock_time(result, cap_us)[1]:
            print(f"start {name} claimed lock after {result['lock_us']:.2f} us but the plant did not hold, so it reads {cap_us:g} us: "
                  f"errors {[round(error, 1) for error in result['hold_errors_ps']]} ps, rises {result['hold_rises']}")
    print(f"worst_start = {worst}")
    print(f"never_locked = {never}")
    print(f"cold_starts = {len(starts)}")
    print(f"worse_band_starts = {len(forced)}")
    print(f"worse_band_lock_us = {worst_lock(forced, cap_us)[0]:.3f}")
    misses = worse_band_misses(forced)
    print(f"worse_band_misses = {len(misses)}")
    for name in misses:
        print(f"worse-band start {name} did not search onto the worse band, so it shows nothing of it")
    alone = unbracketed(forced)
    print(f"worse_band_unbracketed = {len(alone)}")
    for name in alone:
        print(f"worse-band start {name}: no two bands bracket N f_ref at mid code, so it ran unforced")
    for name, result in sorted(ramps.items()):
        print(f"ramp {name}: {json.dumps(result)}")
    longest = longest_runs(starts, ramps, cycles)
    for name, run in longest.items():
        print(f"longest_run_{name} = {run}")
    print(f"longest_run = {max(longest.values())}")
    print(f"gear_run = {model.GEAR_RUN}")
    print(f"gear_ups_in_lock = {sum(result['gear_ups'] for result in ramps.values()) + sum(cycle['gear_ups'] for cycle in cycles.values())}")
    ramp_error, _, changes = worst_ramp(ramps)
    print(f"ramp_error_ps = {ramp_error:.3f}")
    print(f"band_changes = {changes}")
    print(f"ramp_divides = {len(ramps)}")
    # the ramps hold nearly every update, so their slowest rate is the driver's
    print(f"updates_per_s = {min(result['updates_per_s'] for result in ramps.values()):.0f}")
    print(f"logic_runs_s = {time.monotonic() - logic_started:.1f}")
    print(f"bench_minutes = {progress.minutes():.2f}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
