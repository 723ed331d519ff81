"""The loop bench's +50 ps plan swept over balance points and step signs in the sign-off model.

The loop bench starts its +50 ps run at the final gain step on the model's balance rounded to a code, and ends it by the
wrapper's rule (loop.settled_update with loop.reversal_skip). One bench run sees one balance fraction and one sign at a
corner. This sweep moves the balance across a whole code, by shifting the model's tuning by a fraction of its local
step, and takes both step signs, from the model bench's parameters at a corner, and for each run gives the update at
which the model settles, the cap that the bench would set, and whether the settled window is a lock by the bench's
error rules: the error stays within 31 ps with a drift within 5 ps, and the decisions hold both signs. The model's
feedback count is not judged here.

    python -m tayra.plan_sweep MODEL_PARAMETERS.json --band 9 --temperature 25 [--n 8] [--points 100]

The model has no decision band, so the sweep shows the rule and the plan, not the transistors' walk across the flop's band.
"""

import argparse
import json
import sys

import numpy as np

from . import loop, measure, model
from .measure import MeasureError

RUN_UPDATES = 400


class Shifted:
    """A tuning moved by a fixed frequency at every code."""

    def __init__(self, tuning, shift_hz):
        self.tuning = tuning
        self.shift_hz = shift_hz

    def frequency(self, band, code, temperature):
        return self.tuning.frequency(band, code, temperature) + self.shift_hz


def with_balance(parameters, n, band, temperature, balance):
    """The parameters with the tuning moved so that band balances at the given code, and that balance as found."""
    own = model.balance_code(parameters.tuning, band, n, temperature)
    low = int(own)
    step = parameters.tuning.frequency(band, low + 1, temperature) - parameters.tuning.frequency(band, low, temperature)
    if not step > 0:
        raise MeasureError(f"band {band} does not rise at code {low}")
    moved = model.Parameters(Shifted(parameters.tuning, (own - balance) * step), parameters.kp_early, parameters.kp_late,
                             parameters.linear, parameters.e_pfd, parameters.d, parameters.sampler_offset,
                             parameters.high_fraction)
    return moved, model.balance_code(moved.tuning, band, n, temperature)


def plan(parameters, n, band, temperature, balance, sign):
    """One +-50 ps plan from the final step on the balance rounded: settled update, cap, and the window's lock report."""
    moved, found = with_balance(parameters, n, band, temperature, balance)
    code = int(round(found))
    run = model.Loop(moved, n, band, code, sign * loop.START_ERROR, temperature, gain_step=loop.MAIN_GAIN_STEP,
                     from_reset=True).run(RUN_UPDATES)
    a = loop.loop_gain((parameters.kp_early + parameters.kp_late) / 2, n * model.F_REF)
    skip = loop.reversal_skip(a)
    settled = loop.settled_update(run["gain_step"], run["early"], skip=skip)
    result = {"balance": found, "code": code, "sign": sign, "skip": skip, "settled": settled}
    if settled is None:
        return result | {"cap": None, "locked": False, "both_signs": False}
    start = settled + 1 - loop.WINDOW
    window = slice(start, settled + 1)
    # the error rules of measure.lock_report alone: the model's count is not judged, so every update is given N
    counts = np.full(loop.WINDOW, n)
    report = measure.lock_report(counts, run["error"][window], n, loop.WINDOW)
    early = run["early"][window]
    both = bool(early.any() and not early.all())
    return result | {"cap": settled + 1 + loop.CAP_MARGIN, "locked": bool(report.locked and both), "both_signs": both,
                     "window_worst_ps": float(np.max(np.abs(run["error"][window])) * 1e12),
                     "window_drift_ps": float(report.drift * 1e12)}


def sweep(parameters, n, band, temperature, points=100):
    """Plans at `points` balance fractions across one code, for both step signs."""
    own = model.balance_code(parameters.tuning, band, n, temperature)
    balances = int(round(own)) - 0.5 + np.arange(points) / points
    return [plan(parameters, n, band, temperature, float(balance), sign) for balance in balances for sign in (1, -1)]


def summary(results):
    """Counts and extremes of a sweep, by step sign."""
    lines = []
    for sign in (1, -1):
        mine = [result for result in results if result["sign"] == sign]
        if not mine:
            raise MeasureError(f"no plan of sign {sign:+d} in the sweep")
        settled = [result["settled"] for result in mine if result["settled"] is not None]
        locked = sum(result["locked"] for result in mine)
        line = f"{sign * 50:+d} ps: {len(mine)} plans, {len(mine) - len(settled)} never settle in {RUN_UPDATES} updates, {locked} locked"
        if settled:
            caps = [result["cap"] for result in mine if result["cap"] is not None]
            line += (f", settled at updates {min(settled)} to {max(settled)} (median {int(np.median(settled))}),"
                     f" caps {min(caps)} to {max(caps)}")
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="model_parameters.json of the model bench at one corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--temperature", type=float, required=True)
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--points", type=int, default=100)
    parser.add_argument("--json", help="write every plan here")
    options = parser.parse_args(argv)
    with open(options.parameters) as file:
        parameters = model.Parameters.from_dict(json.load(file))
    results = sweep(parameters, options.n, options.band, options.temperature, options.points)
    for line in summary(results):
        print(line)
    if options.json:
        with open(options.json, "w") as file:
            json.dump(results, file, indent=1)
    return 0 if all(result["locked"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
