import argparse
import os
import sys
import time

import numpy as np

from . import measure
from .decks import DIVIDER_CLEARED, RING_NODE, Corner
from .kit import tie_nodesets
from .measure import MeasureError
from .mismatch import SIGMA_TEXT, devices, with_mismatch
from .parameters import BANDS, CODE_BITS, CONTROL_CURRENT, MID_CODE, Runs, nearest_band, step_frequencies
from .spice import SimulationError

TARGETS = (2.4e9, 3.2e9, 4.0e9)
DIVIDES = {2.4e9: 6, 3.2e9: 8, 4.0e9: 10}
SEEDS = tuple(range(1, 11))
MISMATCHED = ("vco", "outbuf")

# the bias current into the base diode, and the base mirror's share of the control current
BASE_CURRENT = "@n.xvco.nnbase[ids]"
MIRROR_CURRENT = "@n.xvco.nnbm[ids]"
# control current at the dac's ends and mid code, each from its own operating point, since a code
# step leaves ctl settling for well over a nanosecond
CODES = (0, MID_CODE, 1023)
CONTROL_STOP = 0.6e-9
CONTROL_FROM = 0.3e-9

# band sweep: one oscillator a band, read after it has left its start state
BAND_STOP = 2.6e-9
BAND_SETTLE = 1.0e-9

SETTLE_CYCLES = 5
CYCLES = 6
# a seeded oscillator's mirrors can slow it by several percent, and the run must still hold every cycle
SLOWEST = 0.85
# a cycle that lost an edge stands out by far more than this
PERIOD_SPREAD = 0.2
# 4 ps gave duty cycles within 0.02 % of a 1 ps run at tt and 3.2 GHz
MAX_STEP = 4e-12


# measurement

def _cycles(time_points, level, threshold, settle_cycles, cycles):
    if settle_cycles < 0 or cycles < 1:
        raise MeasureError(f"need a settling count of at least 0 and at least one cycle, got {settle_cycles} and {cycles}")
    rises = measure.crossings(time_points, level, threshold, "rise")
    falls = measure.crossings(time_points, level, threshold, "fall")
    if rises.size < settle_cycles + cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, fewer than the {settle_cycles + cycles + 1} that "
                           f"{cycles} cycles after {settle_cycles} need")
    starts = rises[settle_cycles:settle_cycles + cycles]
    ends = rises[settle_cycles + 1:settle_cycles + cycles + 1]
    periods = ends - starts
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise MeasureError(f"the periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps are not those of one clock")

    # a continuous clock falls once between two rises
    return starts, falls[np.searchsorted(falls, starts)], ends


def duty_cycle(time_points, level, threshold, settle_cycles=SETTLE_CYCLES, cycles=CYCLES):
    """High time over period of a clock, summed over cycles whole cycles after the first settle_cycles."""
    starts, falls, ends = _cycles(time_points, level, threshold, settle_cycles, cycles)
    return float(np.sum(falls - starts) / np.sum(ends - starts))


def cycle_frequency(time_points, level, threshold, settle_cycles=SETTLE_CYCLES, cycles=CYCLES):
    starts, _, ends = _cycles(time_points, level, threshold, settle_cycles, cycles)
    return float(cycles / (ends[-1] - starts[0]))


def extremes(duties):
    """Least and greatest of a set of duty cycles, which must all be shares between 0 and 1."""
    values = np.asarray(list(duties), dtype=float)
    if values.size == 0:
        raise MeasureError("no duty cycles")
    if not np.all(np.isfinite(values)) or np.any((values <= 0) | (values >= 1)):
        raise MeasureError(f"a duty cycle is not a share between 0 and 1: {values.tolist()}")
    return float(values.min()), float(values.max())


def three_sigma(nominal, seeded):
    """The seed-free duty less and plus three times the sample sigma of the seeded duties."""
    seeded = np.asarray(seeded, dtype=float)
    if seeded.size < 2 or not np.all(np.isfinite(seeded)) or not np.isfinite(nominal):
        raise MeasureError(f"need a finite seed-free duty and at least two finite seeded duties, got {nominal} and {seeded.tolist()}")
    sigma = np.std(seeded, ddof=1)
    return float(nominal - 3 * sigma), float(nominal + 3 * sigma)


def operating_point(target, band_frequencies, reach):
    """The band nearest target at mid code, the control current over its mid-code value that reaches
    target, and the dac code that gives it.

    The frequency is close to proportional to the control current within a band. reach holds the
    control current at codes 0 and 1023 over its mid-code value, and the code is read off the
    straight lines from mid code to either end."""
    band = nearest_band(band_frequencies, target)
    ratio = target / band_frequencies[band]
    low, high = reach
    if not low < 1 < high:
        raise MeasureError(f"the control current does not rise through mid code: {low:.4f}, 1, {high:.4f}")
    if not low <= ratio <= high:
        raise MeasureError(f"{target / 1e9:.2f} GHz needs {ratio:.4f} of the mid-code current in band {band}, "
                           f"beyond the dac's {low:.4f} to {high:.4f}")
    code = float(np.interp(ratio, [low, 1.0, high], CODES))
    return band, float(ratio), code


# decks

def levels(value, width):
    return " ".join("high" if value >> bit & 1 else "low" for bit in range(width))


TIES = ["xtie_high 0 vdd high TIEHIx1_ASAP7_75t_R", "xtie_low 0 vdd low TIELOx1_ASAP7_75t_R"]

def oscillator(name, suffix, band, base, sink):
    """An oscillator on stimulus currents at one band, into its own output buffer and the phy clock load."""
    return [f"ibase_{name} vdd base_{name} {base:.6g}",
            f"isink_{name} ctl_{name} 0 {sink:.6g}",
            f"xvco_{name} vdd 0 ctl_{name} base_{name} {levels(band, 4)} out_{name} vco{suffix}",
            f"xoutbuf_{name} vdd 0 out_{name} clk_{name} outbuf{suffix}",
            f"cload_{name} clk_{name} 0 {{30f*cscale}}",
            f"cw_out_{name} out_{name} 0 {{wire_cap}}",
            f"cw_base_{name} base_{name} 0 {{wire_cap}}",
            f".ic v(xvco_{name}.{RING_NODE})=0"]


def control_run(runs, code):
    """Control, base and base mirror currents of the oscillator on its own bias and dac at one code."""
    vectors = [CONTROL_CURRENT, BASE_CURRENT, MIRROR_CURRENT]
    lines = [*runs.prelude(f"tayra duty, control current at code {code}"),
             *runs.oscillator(runs.levels("band", 0, 4), runs.levels("code", code, CODE_BITS))]

    # the ring's start state stopped the operating point at ss and -40 C, and the control current
    # does not depend on whether the ring runs, so the ring is left free here
    lines = [line.replace(f"v(xvco.{RING_NODE})=0 ", "") if line.startswith(".ic") else line for line in lines]
    lines += [*tie_nodesets(lines, runs.corner.vdd), *runs.tran(CONTROL_STOP)]
    data = runs.run(f"control_{code}", lines, vectors)
    kept = data["time"] >= CONTROL_FROM
    if not np.any(kept):
        raise MeasureError(f"the control run holds no sample after {CONTROL_FROM * 1e9:g} ns")

    # a pmos drain current reads negative
    control, base, mirror = (float(np.mean(data[vector][kept])) for vector in vectors)
    return -control, base, mirror


def band_run(runs, base, sink):
    """Frequency of every band at the mid-code currents, one oscillator a band."""
    lines = [*runs.prelude(f"tayra duty, bands at code {MID_CODE}"), *TIES]
    for band in range(BANDS):
        lines += oscillator(f"band{band}", "", band, base, sink)
    lines += [*tie_nodesets(lines, runs.corner.vdd), *runs.tran(BAND_STOP)]
    vectors = [f"v(clk_band{band})" for band in range(BANDS)]
    data = runs.run("bands", lines, vectors)
    return np.array([step_frequencies(data["time"], data[vector], [0.0], BAND_STOP, BAND_SETTLE, runs.corner.vdd / 2)[0]
                     for vector in vectors])


def copies():
    """Name, cell suffix and divider load of each oscillator in a duty deck.

    Only the copy named loaded drives a divider. The copy named nominal is its twin without it,
    and their difference is the divider's share of the duty."""
    return [("loaded", "", True), ("nominal", "", False)] + [(f"seed{seed}", f"_seed{seed}", False) for seed in SEEDS]


def device_groups(netlist_text):
    """The oscillator's devices by role, and the output buffer's, as {group: (cell, names)}."""
    roles = {"tap": [], "ring": [], "starve": [], "band": [], "bias": []}
    for name in devices(netlist_text, "vco"):
        lower = name.lower()
        if "tap" in lower or lower.endswith("out"):
            roles["tap"].append(name)
        elif "ring" in lower:
            roles["ring"].append(name)
        elif "starve" in lower:
            roles["starve"].append(name)
        elif "band" in lower:
            roles["band"].append(name)
        else:
            roles["bias"].append(name)
    groups = {role: ("vco", names) for role, names in roles.items()}
    groups["buffer"] = ("outbuf", devices(netlist_text, "outbuf"))
    return groups


def seeded_cells(netlist_text, group=None):
    """Seeded copies of the oscillator and buffer, with every device's offset, or only those of group (cell, names)."""
    def chosen(cell):
        if group is None:
            return None
        return group[1] if group[0] == cell else ()
    return "".join(with_mismatch(netlist_text, cell, seed, f"seed{seed}", chosen(cell)) for seed in SEEDS for cell in MISMATCHED)


def duty_run(runs, cells_file, target, band, base, sink, run_name):
    stop = (SETTLE_CYCLES + CYCLES + 1) / (SLOWEST * target)
    lines = [*runs.prelude(f"tayra output duty near {target / 1e9:g} GHz"), f".include {cells_file}", *TIES]
    for name, suffix, loaded in copies():
        lines += oscillator(name, suffix, band, base, sink)
        if loaded:
            lines += [f"xdivider_{name} vdd 0 out_{name} {levels(DIVIDES[target], 4)} fb_{name} divider",
                      f"cw_fb_{name} fb_{name} 0 {{wire_cap}}",
                      ".ic " + " ".join(f"v(xdivider_{name}.{node})=0" for node in DIVIDER_CLEARED)]
    lines += [*tie_nodesets(lines, runs.corner.vdd), *runs.tran(stop)]
    names = [name for name, _, _ in copies()]
    vectors = [f"v(clk_{name})" for name in names] + [f"v(out_{name})" for name in names]
    return runs.run(run_name, lines, vectors)


# bench

def measure_point(data, threshold):
    """Duty at the buffer output and at the oscillator output, and frequency, of every copy."""
    return {name: (duty_cycle(data["time"], data[f"v(clk_{name})"], threshold),
                   duty_cycle(data["time"], data[f"v(out_{name})"], threshold),
                   cycle_frequency(data["time"], data[f"v(clk_{name})"], threshold))
            for name, _, _ in copies()}


def tag(target):
    return f"{target / 1e9:g}".replace(".", "p")


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.runs = Runs(corner, MAX_STEP)
        self.netlist = corner.netlist.read_text()
        self.control, self.base, self.mirror = control_run(self.runs, MID_CODE)
        self.reach = (control_run(self.runs, CODES[0])[0] / self.control, control_run(self.runs, CODES[-1])[0] / self.control)
        print(f"control_ma = {self.control * 1e3:.4f}")
        print(f"dac_low_pct = {100 * (self.reach[0] - 1):.2f}")
        print(f"dac_high_pct = {100 * (self.reach[1] - 1):.2f}")
        print(f"base_ua = {self.base * 1e6:.3f}")
        self.frequencies = band_run(self.runs, self.base, self.control - self.mirror)
        print("bands at mid code: " + " ".join(f"{frequency / 1e9:.3f}" for frequency in self.frequencies) + " GHz")

    def point(self, target, group_name="all", group=None):
        """Duty of the divider-loaded copy, and of every seed with the divider's share added."""
        cells_file = self.corner.folder / f"seeded_{group_name}.spice"
        cells_file.write_text(seeded_cells(self.netlist, group))
        band, ratio, code = operating_point(target, self.frequencies, self.reach)
        name = f"duty_{tag(target)}ghz" + ("" if group is None else f"_{group_name}")
        data = duty_run(self.runs, cells_file, target, band, self.base, self.control * ratio - self.mirror, name)
        points = measure_point(data, self.corner.vdd / 2)

        share = points["loaded"][0] - points["nominal"][0]
        seeds = [f"seed{seed}" for seed in SEEDS]
        return {"band": band, "ratio": ratio, "code": code, "loaded": points["loaded"], "share": share,
                "duty": np.array([points[seed][0] for seed in seeds]) + share,
                "tap": np.array([points[seed][1] for seed in seeds]),
                "frequency": np.array([points[seed][2] for seed in seeds])}


def targets(bench):
    every = []
    spreads = []
    bounds = []
    for target in TARGETS:
        point = bench.point(target)
        loaded = point["loaded"][0]
        every += [loaded, *point["duty"]]
        spreads.append(np.std(point["duty"], ddof=1))
        bounds += three_sigma(loaded, point["duty"])

        print(f"point {target / 1e9:g} GHz: band {point['band']}, control current {point['ratio']:.4f} of its mid-code value "
              f"(dac code near {point['code']:.0f}), "
              f"seeded oscillators from {point['frequency'].min() / 1e9:.3f} to {point['frequency'].max() / 1e9:.3f} GHz")
        name = tag(target)
        print(f"f_{name}_ghz = {point['loaded'][2] / 1e9:.4f}")
        print(f"band_{name} = {point['band']}")
        print(f"code_{name} = {point['code']:.0f}")
        print(f"duty_{name}_pct = {100 * loaded:.3f}")
        print(f"tap_duty_{name}_pct = {100 * point['loaded'][1]:.3f}")
        print(f"divider_share_{name}_pct = {100 * point['share']:.3f}")
        print(f"duty_min_{name}_pct = {100 * point['duty'].min():.3f}")
        print(f"duty_max_{name}_pct = {100 * point['duty'].max():.3f}")
        print(f"tap_duty_min_{name}_pct = {100 * point['tap'].min():.3f}")
        print(f"tap_duty_max_{name}_pct = {100 * point['tap'].max():.3f}")

    low, high = extremes(every)
    print(f"duty_sigma_pct = {100 * max(spreads):.3f}")
    print(f"duty_3sigma_min_pct = {100 * min(bounds):.3f}")
    print(f"duty_3sigma_max_pct = {100 * max(bounds):.3f}")
    print(f"duty_min_pct = {100 * low:.3f}")
    print(f"duty_max_pct = {100 * high:.3f}")


def groups(bench, target=3.2e9):
    for group_name, group in device_groups(bench.netlist).items():
        point = bench.point(target, group_name, group)
        print(f"group {group_name}: {' '.join(group[1])}")
        print(f"sigma_{group_name}_pct = {100 * np.std(point['duty'], ddof=1):.3f}")
        print(f"spread_{group_name}_pct = {100 * np.ptp(point['duty']):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.bench duty")
    # the environment form lets a make target reach it through signoff sim
    parser.add_argument("--groups", action="store_true", default=bool(os.environ.get("TAYRA_DUTY_GROUPS")),
                        help="at 3.2 GHz only, the seeds' offsets on one group of devices at a time (or TAYRA_DUTY_GROUPS=1)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    corner = Corner.from_environment()
    carried = "one group of devices at a time" if args.groups else "every device of the vco and outbuf cells (ring, bias mirrors and output tap included)"
    print(f"mismatch: {SIGMA_TEXT}, on {carried}, seeds {SEEDS[0]} to {SEEDS[-1]}")

    try:
        bench = Bench(corner)
        if args.groups:
            groups(bench)
        else:
            targets(bench)
    except (MeasureError, SimulationError) as failure:
        raise SystemExit(f"duty: {failure}") from None
    print(f"seeds = {len(SEEDS)}")
    print(f"bench_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
