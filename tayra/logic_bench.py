from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import rtl_sim

ROOT = Path(__file__).resolve().parent.parent
PLANT_FILE = ROOT / "tests" / "cases" / "plant_tt.json"
PLANT_VARIABLE = "TAYRA_PLANT"
MODULE = "tayra.logic_cases"
CASES = [
    "cold_start",
    "worse_band",
    "range_too_slow",
    "range_too_fast",
    "frequency_jump",
    "slip_255",
    "slip_257",
    "slip_512",
    "slip_1024",
    "acquisition_timeout",
    "small_step",
    "counter_delay",
    "lock_after_gain_change",
    "decision_sign",
    "registers",
]
PLANT_KEYS = (
    "band_8_mid_hz",
    "band_0_low_end_hz",
    "band_15_high_end_hz",
    "dac_span",
    "current_exponent",
    "drift_per_kelvin",
    "proportional_na_per_ps",
    "oscillator_hz_per_a",
    "linear_s",
    "e_pfd_s",
    "d",
    "sampler_offset_s",
)
REFERENCE_HZ = 400e6
MID_CODE = 512
TOP_CODE = 1023
BANDS = 16


@dataclass
class BandTuning:
    """Sixteen bands, geometric on each side of band 8, and a DAC that scales the control current."""

    band_8_mid_hz: float
    band_0_low_end_hz: float
    band_15_high_end_hz: float
    dac_span: float
    current_exponent: float
    drift_per_kelvin: float
    scale: float = 1.0

    def __post_init__(self):
        low = self.band_0_low_end_hz / (1 - self.dac_span / 2) ** self.current_exponent
        high = self.band_15_high_end_hz / (1 + self.dac_span / 2) ** self.current_exponent
        below = (self.band_8_mid_hz / low) ** (1 / 8)
        above = (high / self.band_8_mid_hz) ** (1 / 7)
        self.mid = [self.band_8_mid_hz * (below if band < 8 else above) ** (band - 8) for band in range(BANDS)]

    def frequency(self, band: int, code: float, temperature: float) -> float:
        current = 1 + self.dac_span * (code - MID_CODE) / TOP_CODE
        return self.scale * self.mid[band] * current**self.current_exponent * (1 + self.drift_per_kelvin * (temperature - 25.0))


def load_plant(path: str | Path = PLANT_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"plant file {path} is missing")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuntimeError(f"plant file {path} is not JSON: {error}") from error
    if not isinstance(values, dict):
        raise RuntimeError(f"plant file {path} holds no table of values")
    missing = [key for key in PLANT_KEYS if key not in values]
    unknown = [key for key in values if key not in PLANT_KEYS]
    if missing or unknown:
        raise RuntimeError(f"plant file {path}: missing {missing}, unknown {unknown}")
    for key in PLANT_KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuntimeError(f"plant file {path}: {key} is not a number ({value!r})")
    for key in ("band_8_mid_hz", "band_0_low_end_hz", "band_15_high_end_hz", "dac_span", "current_exponent", "proportional_na_per_ps", "oscillator_hz_per_a", "linear_s"):
        if values[key] <= 0:
            raise RuntimeError(f"plant file {path}: {key} must be positive")
    if not values["band_0_low_end_hz"] < values["band_8_mid_hz"] < values["band_15_high_end_hz"]:
        raise RuntimeError(f"plant file {path}: band frequencies out of order")
    return values


def tuning(values: dict, scale: float = 1.0) -> BandTuning:
    return BandTuning(
        values["band_8_mid_hz"],
        values["band_0_low_end_hz"],
        values["band_15_high_end_hz"],
        values["dac_span"],
        values["current_exponent"],
        values["drift_per_kelvin"],
        scale,
    )


def proportional_gain(values: dict) -> float:
    # nA/ps is A/s of phase error, times the oscillator's Hz/A
    return values["proportional_na_per_ps"] * 1e-9 / 1e-12 * values["oscillator_hz_per_a"]


@dataclass
class Tally:
    failures: int
    cases: int
    broken: int
    lines: list


def tally(results: dict[str, rtl_sim.CaseResult], expected: list[str]) -> Tally:
    failures = 0
    broken = 0
    lines = []
    for name in expected:
        result = results.get(name)
        if result is None:
            failures += 1
            broken += 1
            lines.append(f"case {name}: FAIL, did not run")
            continue
        checks = result.figures.get("checks")
        misses = result.figures.get("misses")
        if not isinstance(checks, int) or not isinstance(misses, list) or checks < len(misses):
            failures += 1
            broken += 1
            lines.append(f"case {name}: FAIL, no check record ({result.message or 'no figures written'})")
            continue
        if "crashed" in result.figures:
            broken += 1
        failed = len(misses) if misses else (0 if result.passed else 1)
        failures += failed
        if failed == 0:
            lines.append(f"case {name}: pass, {checks} checks")
        else:
            detail = "; ".join(misses) if misses else result.message
            lines.append(f"case {name}: FAIL, {failed} of {checks} checks: {detail}")
    for name in sorted(set(results) - set(expected)):
        failures += 1
        lines.append(f"case {name}: FAIL, not a case of this bench")
    return Tally(failures, len(expected), broken, lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayra.logic_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench"))
    parser.add_argument("--plant", default=str(PLANT_FILE))
    parser.add_argument("--case", action="append", dest="cases", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)

    begun = time.perf_counter()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = arguments.cases or CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        parser.error(f"no such case: {', '.join(unknown)}")
    load_plant(arguments.plant)

    status = 0
    rtl_sim.build(folder / "cases")
    results = rtl_sim.run(folder / "cases", MODULE, cases, {PLANT_VARIABLE: str(Path(arguments.plant).resolve())})
    counted = tally(results, cases)
    for line in counted.lines:
        print(line)
    if counted.broken:
        print(f"{counted.broken} cases could not run", file=sys.stderr)
        status = 1
    updates = sum(result.figures.get("updates", 0) for result in results.values())
    seconds = sum(result.figures.get("driver_seconds", 0.0) for result in results.values())
    if seconds > 0:
        print(f"plant driver: {updates} updates in {seconds:.1f} s, {updates / seconds:.0f} updates a second")

    print(f"failures = {counted.failures}")
    print(f"cases = {counted.cases}")

    try:
        from . import reset_test

        unknown_outputs = reset_test.run(folder / "reset")
    except Exception as error:
        print(f"reset test could not run: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1
    else:
        print(f"unknown_outputs = {unknown_outputs}")
    print(f"wall time: {time.perf_counter() - begun:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
