from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import plants, rtl_sim
from .model import Parameters

ROOT = Path(__file__).resolve().parent.parent
MODULE = "tayra.logic_cases"
# every case runs on the tt plant, and the cases named with a corner's suffix on that corner's plant
PLANT_CORNERS = ("tt", "ss", "ff")
PLANT_FILES = {corner: ROOT / "tests" / "cases" / f"plant_{corner}.json" for corner in PLANT_CORNERS}
PLANT_VARIABLES = {"tt": "TAYRA_PLANT", "ss": "TAYRA_PLANT_SS", "ff": "TAYRA_PLANT_FF"}
PLANT_FILE = PLANT_FILES["tt"]
PLANT_VARIABLE = PLANT_VARIABLES["tt"]
CASES = [
    "cold_start",
    "cold_start_ss",
    "cold_start_ff",
    "worse_band",
    "worse_band_ss",
    "worse_band_ff",
    "range_too_slow",
    "range_too_fast",
    "frequency_jump",
    "phase_hit_in_lock",
    "slip_255",
    "slip_257",
    "slip_512",
    "slip_1024",
    "slip_guard",
    "slip_guard_wide",
    "acquisition_timeout",
    "small_step",
    "counter_delay",
    "lock_after_gain_change",
    "decision_sign",
    "registers",
    "tr1_segment_middle",
    "tr2_far_start",
    "tr2_beyond_hold",
    "tr5_top_band_short",
    "sp1_frequency_step",
]
# cases that fail on the present design, with the reason; they run and print their misses, which are
# counted apart from the failures, and a listed case that passes is a failure until it leaves the list
SLIP_RULE = "the slip guard blocks the decision's turns at the count and at the pfd's wrap of each slip, so the gain "
FIRST_TURN = ("the slip guard blocks the decision's turns at the count and at the pfd's wrap of each slip, and only the "
              "first turn of an acquisition, whose slip the count has not shown since the restart, steps the gain down, "
              "so the gain reaches 1/4 LSB at most and the lock window is never tried")
LISTED_MISSES = {
    "slip_255": SLIP_RULE + "stays at 1 LSB and the lock window is never tried",
    "slip_257": SLIP_RULE + "stays at 1 LSB and the lock window is never tried",
    "slip_512": FIRST_TURN,
    "slip_1024": FIRST_TURN,
    "counter_delay": "with the counted edge on the sampling edge the count rises by 0 and 2 in turn, so no reversal "
                     "counts, the gain stays at 1 LSB and lock is never claimed",
    "slip_guard_wide": "at a sampler offset of +-25 ps, and at 0 ps with the counted edges 70 ps late as in the routed "
                       "counter at the slow corner, the decision turns two or more updates before the count shows its slip "
                       "(9.8 ps an update at one edge in 256), beyond the slip guard's reach of one update, so every slip "
                       "in that direction steps the gain down once and each acquisition reaches the final step",
    "tr2_beyond_hold": "at N = 10, 50 codes are 104.8 MHz above and 96.2 MHz below the balance, beyond the proportional "
                       "path's hold of 81.8 and 84.3 MHz, so most starts slip on without lock, and a reversal at the pfd's "
                       "wrap still steps the gain down where the count showed its slip during the DAC search, whose "
                       "restart clears the slip guard's skip",
}
REFERENCE_HZ = 400e6
MID_CODE = 512
TOP_CODE = 1023
BANDS = 16


def load_plant(path: str | Path = PLANT_FILE) -> Parameters:
    return plants.load(path)


@dataclass
class Tally:
    failures: int
    cases: int
    broken: int
    lines: list
    listed: int = 0


def tally(results: dict[str, rtl_sim.CaseResult], expected: list[str], listed: dict[str, str] | None = None) -> Tally:
    listed = listed or {}
    failures = 0
    broken = 0
    missed = 0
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
        detail = "; ".join(misses) if misses else result.message
        if name in listed and failed and "crashed" not in result.figures:
            missed += 1
            lines.append(f"case {name}: listed miss ({listed[name]}), {failed} of {checks} checks: {detail}")
        elif name in listed and not failed:
            failures += 1
            lines.append(f"case {name}: FAIL, listed as a miss but passes {checks} checks, so the list is out of date")
        elif failed == 0:
            lines.append(f"case {name}: pass, {checks} checks")
        else:
            failures += failed
            lines.append(f"case {name}: FAIL, {failed} of {checks} checks: {detail}")
    for name in sorted(set(results) - set(expected)):
        failures += 1
        lines.append(f"case {name}: FAIL, not a case of this bench")
    return Tally(failures, len(expected), broken, lines, missed)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayra.logic_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench"))
    parser.add_argument("--plant", default=str(PLANT_FILES["tt"]), help="plant file of the tt corner, which every case uses")
    parser.add_argument("--plant-ss", default=str(PLANT_FILES["ss"]), help="plant file of the cases named _ss")
    parser.add_argument("--plant-ff", default=str(PLANT_FILES["ff"]), help="plant file of the cases named _ff")
    parser.add_argument("--case", action="append", dest="cases", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)

    begun = time.perf_counter()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = arguments.cases or CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        parser.error(f"no such case: {', '.join(unknown)}")
    files = {"tt": arguments.plant, "ss": arguments.plant_ss, "ff": arguments.plant_ff}
    for path in files.values():
        load_plant(path)

    status = 0
    rtl_sim.build(folder / "cases")
    results = rtl_sim.run(folder / "cases", MODULE, cases, {PLANT_VARIABLES[corner]: str(Path(path).resolve()) for corner, path in files.items()})
    counted = tally(results, cases, LISTED_MISSES)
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
    print(f"listed_misses = {counted.listed}")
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
