import argparse
import concurrent.futures
import functools
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, parameters
from .kit import tie_nodesets
from .decks import DIVIDER_CLEARED, SOURCE_OHMS, Corner
from .follow import Progress
from .measure import MeasureError
from .parameters import BANDS, EDGE, MID_CODE, START, Runs

TABLE_NAME = "range_table.json"
CODES = (0, MID_CODE, 1023)
TOP_CODE = CODES[-1]
TOP_BAND = BANDS - 1
DRIFT_TEMPERATURES = (-40.0, 125.0)
DIVIDES = tuple(range(6, 11))

# extra current pulled out of ctl past the dac's top, a bench stimulus and not part of the ip;
# 0.5 mA is several times what the transconductor can add at its limit
CLAMP_EXTRA = (0.25e-3, 0.5e-3)

# the mid-code run reads down to this floor, so that a band plan with a capacitor several times too
# large still reads; the floor rises by less than the least band step of a sound plan
MID_FLOOR = 0.9e9
MID_FLOOR_STEP = 1.02
# a read window holds this many periods at the lowest frequency its step may have, and code 0
# may sit this far below mid code
WINDOW_PERIODS = 2.1
LOW_SHARE = 0.7
# bands in gray-code order, so that each step switches one capacitor bit and settles within 0.25 ns;
# a step of the extra current takes about 0.3 ns more
GRAY_ORDER = [band ^ band >> 1 for band in range(BANDS)]
READ_SETTLE = 0.25e-9
CLAMP_SETTLE = 0.3e-9
STOP_MARGIN = 0.02e-9

# the rows are read in runs of four bands adjacent in gray-code order, each from its own start,
# and eight runs at once keep a corner near its longest chain of runs
BAND_GROUPS = 4
WORKERS = 8
WORKERS_VARIABLE = "TAYRA_RANGE_WORKERS"

# the divider is clocked this far above the clamped ring, for a settling period and two counted
# periods at each ratio
DIVIDER_MARGIN = 1.1
DIVIDER_SEGMENT = 4
DIVIDER_SETTLE = 1
DIVIDER_PERIODS = 2
PULSE_EDGE = 10e-12
# the oscillator's devices between ring3 and out, as drain, gate and rail in the divider's deck
TAP_DEVICES = {"Nptap": ("tap", "osc", "vdd"), "Nntap": ("tap", "osc", "0"),
               "Npout": ("clk", "tap", "vdd"), "Nnout": ("clk", "tap", "0")}


# figures

def _band_row(table, code):
    row = table.get("frequencies_hz", {}).get(str(code))
    if row is None:
        raise MeasureError(f"the table has no band row at code {code}")
    try:
        row = np.asarray(row, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the band row at code {code} is not numeric") from None
    if row.shape != (BANDS,):
        raise MeasureError(f"the band row at code {code} holds {row.size} values, not {BANDS}")
    if not np.all(np.isfinite(row)) or np.any(row <= 0):
        raise MeasureError(f"the band row at code {code} holds a frequency that is not positive")
    return row


def drift_points(table):
    points = table.get("drift", {}).get("points")
    if not points:
        raise MeasureError("the table has no drift points")
    try:
        pairs = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        pairs = None
    if pairs is None or pairs.ndim != 2 or pairs.shape[1] != 2:
        raise MeasureError(f"the drift points are not pairs of numbers: {points!r}")
    temperatures, frequencies = pairs.T
    missing = [temperature for temperature in DRIFT_TEMPERATURES if temperature not in temperatures]
    if missing:
        raise MeasureError(f"the drift points lack {', '.join(f'{value:g} C' for value in missing)}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"a drift frequency is not positive: {points!r}")
    return temperatures, frequencies


def figures(table):
    """The range figures of one corner from its band table and drift points."""
    low, mid, high = (_band_row(table, code) for code in CODES)
    rows = np.vstack([low, mid, high])
    _, drift = drift_points(table)

    overlap = high[:-1] - low[1:]
    reversed_bands = np.any(rows[:, 1:] <= rows[:, :-1], axis=0)
    span = np.minimum(high / mid - 1, 1 - low / mid)
    return {
        "f_low_ghz": low[0] / 1e9,
        "f_high_ghz": high[-1] / 1e9,
        "overlap_min_mhz": float(np.min(overlap)) / 1e6,
        "overlap_min_band": int(np.argmin(overlap)),
        "band_step_max_pct": 100 * float(np.max(mid[1:] / mid[:-1] - 1)),
        "band_reversals": int(np.count_nonzero(reversed_bands)),
        "dac_span_min_pct": 100 * float(np.min(span)),
        "drift_pct": 100 * float((drift.max() - drift.min()) / drift.min()),
    }


def clamp_frequency(top, stepped):
    """The ring's highest frequency in band 15, at the top code alone or with extra current out of ctl."""
    values = np.array([top, *stepped], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"the clamp run gives no usable frequencies: {values.tolist()}")
    return float(values.max())


def divider_counts(clock, output, settle, periods):
    """Clock cycles in each of the first `periods` output periods that start after `settle`.

    An output that stops gives fewer counts, and a clock that does not run through the
    periods read fails."""
    clock_rises = np.asarray(clock, dtype=float)
    output_rises = np.asarray(output, dtype=float)
    bounds = output_rises[output_rises >= settle][:periods + 1]
    last = bounds[-1] if bounds.size else settle
    if clock_rises.size < 2 or clock_rises[0] > settle or clock_rises[-1] < last:
        raise MeasureError("the clock edges do not span the divider's output periods")
    if bounds.size < 2:
        return []
    return [int(count) for count in measure.cycle_counts(clock_rises, bounds)]


def divider_ok(counts):
    """1 when the divider counted exactly N clock cycles in every period read at every N, from {N: [counts]}."""
    missing = [n for n in DIVIDES if n not in counts]
    if missing:
        raise MeasureError(f"no divider counts for N = {', '.join(map(str, missing))}")
    return int(all(len(counts[n]) == DIVIDER_PERIODS and all(count == n for count in counts[n]) for n in DIVIDES))


# table files

def table_path(folder):
    """The range table in a bench folder, or the one table anywhere under a signoff output folder."""
    folder = Path(folder)
    if (folder / TABLE_NAME).is_file():
        return folder / TABLE_NAME
    found = sorted(folder.glob(f"**/{TABLE_NAME}"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} range tables under {folder}, need exactly one")
    return found[0]


def read_table(folder):
    path = table_path(folder)
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or not table.get("corner"):
        raise MeasureError(f"{path} names no corner")
    for code in CODES:
        _band_row(table, code)
    drift_points(table)
    return table


def plot(folders, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = [read_table(folder) for folder in folders]
    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.6), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, BANDS))
    for axis, table in zip(axes[0], tables):
        rows = np.vstack([_band_row(table, code) for code in CODES]) / 1e9
        for band in range(BANDS):
            axis.plot(CODES, rows[:, band], color=colours[band], marker=".", linewidth=1)
        for band in (0, TOP_BAND):
            axis.annotate(f"band {band}", (CODES[-1], rows[-1, band]), fontsize=7, ha="right", va="bottom",
                          xytext=(-2, 2), textcoords="offset points")
        for edge in (2.4, 4.0):
            axis.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(table["corner"], fontsize=9)
        axis.set_xlabel("DAC code")
        axis.set_xticks(CODES)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


# runs

def bit_lines(runs, prefix, values, edges, width):
    """Kit buffers driving prefix0.. from sources through the source resistance, holding values[k] from edges[k]."""
    vdd = runs.corner.vdd
    lines = []
    for bit in range(width):
        points = [(0.0, vdd if values[0] >> bit & 1 else 0.0)]
        for edge, value in zip(edges[1:], values[1:]):
            level = vdd if value >> bit & 1 else 0.0
            if level != points[-1][1]:
                points += [(edge - EDGE / 2, points[-1][1]), (edge + EDGE / 2, level)]
        text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
        lines += [f"v{prefix}{bit}_src {prefix}{bit}_src 0 pwl({text})",
                  f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit}_in {SOURCE_OHMS}",
                  f"x{prefix}{bit}_buf 0 vdd {prefix}{bit}_in {prefix}{bit} BUFx2_ASAP7_75t_R",
                  f"cw_{prefix}{bit} {prefix}{bit} 0 {{wire_cap}}"]
    return lines


def band_groups(groups=BAND_GROUPS):
    """The bands in gray-code order, cut into `groups` runs of adjacent bands."""
    if not isinstance(groups, int) or groups < 1 or BANDS % groups:
        raise MeasureError(f"{BANDS} bands do not cut into {groups!r} equal groups")
    size = BANDS // groups
    return [GRAY_ORDER[start:start + size] for start in range(0, BANDS, size)]


def mid_plan(bands=GRAY_ORDER):
    """Steps of a run at mid code through the given bands, with windows for a floor that rises from band 0 by a fixed ratio a band."""
    return [(band, MID_CODE, 0.0, READ_SETTLE, WINDOW_PERIODS / (MID_FLOOR * MID_FLOOR_STEP ** band)) for band in bands]


def read_plan(mid, code, bands=GRAY_ORDER):
    """Steps of a run at a dac end through the given bands, as (band, code, extra current, settle, window), from the mid-code row.

    Each window holds two rising edges at the lowest frequency the step may have: a share
    of the mid-code frequency at code 0, the mid-code frequency itself at the top code."""
    shares = {0: LOW_SHARE, TOP_CODE: 1.0}
    if code not in shares:
        raise MeasureError(f"code {code!r} is not a dac end")
    plan = []
    for band in bands:
        try:
            frequency = float(mid[band])
        except (KeyError, IndexError, TypeError, ValueError):
            raise MeasureError(f"no mid-code frequency for band {band}") from None
        if not np.isfinite(frequency) or frequency <= 0:
            raise MeasureError(f"the mid-code frequency of band {band} is not positive: {frequency}")
        plan.append((band, code, 0.0, READ_SETTLE, WINDOW_PERIODS / (shares[code] * frequency)))
    return plan


def clamp_plan():
    """Steps of the clamp run, band 15 at the top code alone and then with each extra current out of ctl.

    The run starts before the mid row is known, so every window holds two rising edges at
    the floor of the mid run in band 15."""
    window = WINDOW_PERIODS / (MID_FLOOR * MID_FLOOR_STEP ** TOP_BAND)
    return [(TOP_BAND, TOP_CODE, 0.0, READ_SETTLE, window),
            *((TOP_BAND, TOP_CODE, extra, READ_SETTLE + CLAMP_SETTLE, window) for extra in CLAMP_EXTRA)]


def gather_row(parts):
    """One frequency for each band from the reads of several runs, each given as {band: Hz}."""
    row = np.full(BANDS, np.nan)
    for part in parts:
        for band, frequency in part.items():
            if band not in range(BANDS):
                raise MeasureError(f"a run reads band {band!r}, which is no band")
            if not np.isnan(row[band]):
                raise MeasureError(f"band {band} is read twice")
            if not np.isfinite(frequency) or frequency <= 0:
                raise MeasureError(f"band {band} reads {frequency}, not a positive frequency")
            row[band] = frequency
    missing = np.flatnonzero(np.isnan(row))
    if missing.size:
        raise MeasureError(f"no run reads band {', '.join(map(str, missing))}")
    return row


def stepped_run(runs, name, steps):
    """One run at a fixed code through the given steps, and the frequency read in each."""
    codes = {step[1] for step in steps}
    if len(codes) != 1:
        raise MeasureError(f"the steps of run {name} hold codes {sorted(codes)}, not one")
    code = codes.pop()
    lengths = np.array([settle + window for *_, settle, window in steps])
    edges = START + np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    # the deck prints the stop to six digits, so it is carried a little past the last read
    stop = edges[-1] + lengths[-1] + STOP_MARGIN

    extra = [(0.0, steps[0][2])]
    for edge, step in zip(edges[1:], steps[1:]):
        if step[2] != extra[-1][1]:
            extra += [(edge - EDGE / 2, extra[-1][1]), (edge + EDGE / 2, step[2])]
    text = " ".join(f"{t:.6g} {value:.6g}" for t, value in extra)
    lines = [*runs.prelude(f"tayra tuning at code {code}, band steps {' '.join(str(step[0]) for step in steps)}"),
             *runs.oscillator(bit_lines(runs, "band", [step[0] for step in steps], edges, 4),
                              runs.levels("code", code, parameters.CODE_BITS)),
             f"iextra ctl 0 pwl({text})"]
    lines += [*tie_nodesets(lines, runs.corner.vdd), *runs.tran(stop)]
    data = runs.run(name, lines, ["v(vco_out)"])

    half = runs.corner.vdd / 2
    return [parameters.step_frequencies(data["time"], data["v(vco_out)"], [edge], length, step[3], half)[0]
            for edge, length, step in zip(edges, lengths, steps)]


def tap_lines(netlist):
    """The oscillator's tap and output inverters, with the sizes of its netlist, from osc through tap to clk."""
    lines = netlist.splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "vco"]]
    if len(heads) != 1:
        raise MeasureError(f"{len(heads)} vco subcircuits in the netlist")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.split()[:1] == [".ends"]:
            break
        body.append(line.split())
    copies = []
    for name, (drain, gate, rail) in TAP_DEVICES.items():
        found = [fields for fields in body if fields and fields[0] == name]
        if len(found) != 1 or len(found[0]) < 6:
            raise MeasureError(f"the vco subcircuit holds {len(found)} readable {name} devices, need one")
        copies.append(" ".join([name, drain, gate, rail, rail, *found[0][5:]]))
    return copies


def divider_run(runs, frequency):
    """The divider clocked at `frequency` through inverters like the oscillator's output tap, N stepped from 6 to 10."""
    period = 1 / frequency
    lengths = np.array([DIVIDER_SEGMENT * n * period for n in DIVIDES])
    edges = np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    stop = edges[-1] + lengths[-1] + STOP_MARGIN
    source = f"pulse(0 {{vdd}} 0 {PULSE_EDGE:.3g} {PULSE_EDGE:.3g} {period / 2 - PULSE_EDGE:.6g} {period:.6g})"
    lines = [*runs.prelude(f"tayra divider at {frequency / 1e9:.3f} GHz, N stepped from 6 to 10"),
             f"vosc osc_src 0 {source}",
             f"rosc osc_src osc {SOURCE_OHMS}",
             *tap_lines(Path(runs.corner.netlist).read_text()),
             "cw_tap tap 0 {wire_cap}",
             "cw_clk clk 0 {wire_cap}",
             *bit_lines(runs, "n", list(DIVIDES), edges, 4),
             "xdivider vdd 0 clk n0 n1 n2 n3 fb divider",
             "cw_fb fb 0 {wire_cap}",
             "xtie_ref 0 vdd ref TIELOx1_ASAP7_75t_R",
             "xsampler vdd 0 ref fb early sampler",
             "cw_early early 0 {wire_cap}",
             "xoutbuf vdd 0 clk clk_out outbuf",
             "cload clk_out 0 {30f*cscale}",
             ".ic " + " ".join(f"v(xdivider.{node})=0" for node in DIVIDER_CLEARED)]
    lines += [*tie_nodesets(lines, runs.corner.vdd), *runs.tran(stop)]
    data = runs.run("divider", lines, ["v(clk)", "v(fb)"])

    half = runs.corner.vdd / 2
    clock = measure.crossings(data["time"], data["v(clk)"], half, "rise")
    output = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    counts = {}
    for n, edge, length in zip(DIVIDES, edges, lengths):
        inside = output[output < edge + length]
        counts[n] = divider_counts(clock, inside, edge + DIVIDER_SETTLE * n * period, DIVIDER_PERIODS)
    return counts


# runs side by side

def run_graph(tasks, workers, ended=None):
    """Results and seconds of tasks given as {name: (needs, call)}, each called with {need: result} once its needs have ended.

    Up to `workers` run at once, and a ready task goes before the ready ones given after it.
    After a failure no task starts, and the first error is raised once the running ones end.
    ended(name, results, error) is called as each task ends."""
    unknown = sorted({need for needs, _ in tasks.values() for need in needs} - tasks.keys())
    if unknown:
        raise MeasureError(f"the runs need {', '.join(unknown)}, which are not given")
    if not isinstance(workers, int) or workers < 1:
        raise MeasureError(f"{workers!r} workers cannot run anything")
    order = {name: index for index, name in enumerate(tasks)}
    waiting = dict(tasks)
    results, seconds, running, failures = {}, {}, {}, []

    def timed(call, found):
        started = time.monotonic()
        result = call(found)
        return result, time.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while True:
            ready = [name for name, (needs, _) in waiting.items() if all(need in results for need in needs)]
            for name in ready[:workers - len(running)] if not failures else []:
                needs, call = waiting.pop(name)
                running[pool.submit(timed, call, {need: results[need] for need in needs})] = name
            if not running:
                break
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in sorted(done, key=lambda future: order[running[future]]):
                name = running.pop(future)
                try:
                    results[name], seconds[name] = future.result()
                except Exception as error:
                    failures.append(error)
                    if ended:
                        ended(name, results, error)
                    continue
                if ended:
                    ended(name, results, None)
    if failures:
        raise failures[0]
    if waiting:
        raise MeasureError(f"the runs {', '.join(waiting)} wait on each other")
    return results, seconds


def band_run(corner, name, plan):
    """The frequency of each band of a plan, from one run in a folder of its own."""
    frequencies = stepped_run(Runs(corner.within(name)), name, plan)
    return {band: float(frequency) for (band, *_), frequency in zip(plan, frequencies)}


def mid_task(corner, name, bands, found):
    return band_run(corner, name, mid_plan(bands))


def ends_task(corner, name, code, bands, found):
    mid = {band: frequency for part in found.values() for band, frequency in part.items()}
    return band_run(corner, name, read_plan(mid, code, bands))


def clamp_task(corner, found):
    frequencies = stepped_run(Runs(corner.within("clamp")), "clamp", clamp_plan())
    return float(frequencies[0]), [float(value) for value in frequencies[1:]]


def divider_task(corner, found):
    clock = DIVIDER_MARGIN * clamp_frequency(*found["clamp"])
    return clock, divider_run(Runs(corner.within("divider")), clock)


def drift_task(corner, name, temperature, found):
    band = parameters.nearest_band(gather_row(found.values()))
    return band, Runs(corner.within(name)).at_temperature(band, MID_CODE, temperature)


def measure_corner(corner, workers=WORKERS, log=None):
    log = log or Progress(corner.folder)
    groups = band_groups()
    temperatures = sorted({*DRIFT_TEMPERATURES, corner.temperature})

    # mid row and clamp at once, the divider after the clamp, the drift after the whole mid row,
    # and each group's ends after its own mid run
    mids = [f"mid{index}" for index in range(len(groups))]
    ends = {code: [f"ends_{code}_{index}" for index in range(len(groups))] for code in (0, TOP_CODE)}
    drifts = [f"drift_{'m' if temperature < 0 else ''}{abs(temperature):g}" for temperature in temperatures]
    tasks = {name: ((), functools.partial(mid_task, corner, name, bands)) for name, bands in zip(mids, groups)}
    tasks["clamp"] = ((), functools.partial(clamp_task, corner))
    tasks["divider"] = (("clamp",), functools.partial(divider_task, corner))
    for name, temperature in zip(drifts, temperatures):
        tasks[name] = (tuple(mids), functools.partial(drift_task, corner, name, temperature))
    for index, bands in enumerate(groups):
        for code in (0, TOP_CODE):
            name = ends[code][index]
            tasks[name] = ((mids[index],), functools.partial(ends_task, corner, name, code, bands))

    # stage lines
    def mid_line(results):
        row = gather_row(results[name] for name in mids)
        band = parameters.nearest_band(row)
        return f"mid row read, band {band} nearest {parameters.TARGET / 1e9:g} GHz at {row[band] / 1e9:.4f} GHz"

    def divider_line(results):
        clock, counts = results["divider"]
        return f"divider clocked at {clock / 1e9:.3f} GHz, divider_ok = {divider_ok(counts)}"

    stages = [
        (mids, mid_line),
        (["clamp"], lambda results: f"clamp at {clamp_frequency(*results['clamp']) / 1e9:.4f} GHz"),
        (["divider"], divider_line),
        (drifts, lambda results: f"drift read at {', '.join(f'{temperature:g}' for temperature in temperatures)} C"),
        ([*ends[0], *ends[TOP_CODE]], lambda results: f"rows read at codes 0 and {TOP_CODE}"),
    ]

    def ended(name, results, error):
        if error is not None:
            log(f"run {name} failed: {error}")
            return
        for members, line in stages:
            if name in members and all(member in results for member in members):
                log(f"{line(results)} ({len(members)} run{'s' if len(members) > 1 else ''})")

    log(f"range bench at {corner.name}: {len(tasks)} runs, up to {workers} at once")
    results, times = run_graph(tasks, workers, ended)

    # table
    rows = {MID_CODE: gather_row(results[name] for name in mids),
            **{code: gather_row(results[name] for name in names) for code, names in ends.items()}}
    band = parameters.nearest_band(rows[MID_CODE])
    table = {"corner": corner.name, "vdd": corner.vdd, "temperature": corner.temperature,
             "codes": list(CODES), "frequencies_hz": {str(code): rows[code].tolist() for code in CODES}}
    table["drift"] = {"band": band, "code": MID_CODE,
                      "points": [[temperature, results[name][1]] for name, temperature in zip(drifts, temperatures)]}
    top, clamped = results["clamp"]
    table["clamp"] = {"band": TOP_BAND, "code": TOP_CODE, "extra_a": list(CLAMP_EXTRA), "top_hz": top,
                      "frequencies_hz": clamped, "clamp_hz": clamp_frequency(top, clamped)}
    clock, counts = results["divider"]
    table["divider"] = {"clock_hz": clock, "counts": {str(n): counts[n] for n in DIVIDES}}

    (corner.folder / TABLE_NAME).write_text(json.dumps(table, indent=1) + "\n")
    log(f"table written to {TABLE_NAME}")
    return table, counts, {name: times[name] for name in tasks}


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of runs")
    return count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "plot":
        parser = argparse.ArgumentParser(prog="python -m tayra.range_bench plot")
        parser.add_argument("folders", nargs="+", help="run folders that hold a range table")
        parser.add_argument("--out", required=True)
        args = parser.parse_args(argv[1:])
        plot(args.folders, args.out)
        return 0
    parser = argparse.ArgumentParser(prog="python -m tayra.bench range")
    # the environment form reaches the bench through signoff sim
    parser.add_argument("--workers", type=worker_count, default=os.environ.get(WORKERS_VARIABLE, str(WORKERS)),
                        help=f"ngspice runs at once (default ${WORKERS_VARIABLE} or {WORKERS})")
    args = parser.parse_args(argv)

    started = time.monotonic()
    corner = Corner.from_environment()
    table, counts, times = measure_corner(corner, args.workers)

    for code in CODES:
        row = ", ".join(f"{value / 1e9:.4f}" for value in table["frequencies_hz"][str(code)])
        print(f"bands at code {code} (GHz): {row}")
    drift = table["drift"]
    row = ", ".join(f"{frequency / 1e9:.4f} GHz at {temperature:g} C" for temperature, frequency in drift["points"])
    print(f"drift in band {drift['band']} at code {drift['code']}: {row}")
    clamp = table["clamp"]
    row = ", ".join(f"{frequency / 1e9:.4f}" for frequency in [clamp["top_hz"], *clamp["frequencies_hz"]])
    print(f"band {TOP_BAND} at code {TOP_CODE} alone and with {', '.join(f'{value * 1e3:g}' for value in CLAMP_EXTRA)} mA more out of ctl (GHz): {row}")
    for n in DIVIDES:
        print(f"divider at {table['divider']['clock_hz'] / 1e9:.3f} GHz dividing by {n}: {counts[n]} clock cycles a period")

    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")
    print(f"drift_band = {drift['band']}")
    print(f"clamp_ghz = {table['clamp']['clamp_hz'] / 1e9:.6g}")
    print(f"divider_clock_ghz = {table['divider']['clock_hz'] / 1e9:.6g}")
    print(f"divider_ok = {divider_ok(counts)}")
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.1f}")
    print(f"bench_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
