import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, parameters
from .decks import DIVIDER_CLEARED, SOURCE_OHMS, Corner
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


def mid_plan():
    """Steps of the run at mid code, with windows for a floor that rises from band 0 by a fixed ratio a band."""
    return [(band, MID_CODE, 0.0, READ_SETTLE, WINDOW_PERIODS / (MID_FLOOR * MID_FLOOR_STEP ** band))
            for band in GRAY_ORDER]


def mid_run(runs):
    """Every band at mid code."""
    plan = mid_plan()
    row = np.zeros(BANDS)
    for (band, *_), frequency in zip(plan, stepped_run(runs, "mid", MID_CODE, plan)):
        row[band] = frequency
    return row


def read_plan(mid):
    """Steps of the runs at the dac ends, as (band, code, extra current, settle, window), from the mid-code row.

    Each window holds two rising edges at the lowest frequency the step may have: a share
    of the mid-code frequency at code 0, the mid-code frequency itself at the top code."""
    plan = []
    for code, share in ((0, LOW_SHARE), (TOP_CODE, 1.0)):
        plan += [(band, code, 0.0, READ_SETTLE, WINDOW_PERIODS / (share * mid[band])) for band in GRAY_ORDER]
    for extra in CLAMP_EXTRA:
        plan.append((TOP_BAND, TOP_CODE, extra, READ_SETTLE + CLAMP_SETTLE, WINDOW_PERIODS / mid[TOP_BAND]))
    return plan


def stepped_run(runs, name, code, steps):
    """One run at a fixed code through the given steps, and the frequency read in each."""
    lengths = np.array([settle + window for *_, settle, window in steps])
    edges = START + np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    # the deck prints the stop to six digits, so it is carried a little past the last read
    stop = edges[-1] + lengths[-1] + STOP_MARGIN

    extra = [(0.0, steps[0][2])]
    for edge, step in zip(edges[1:], steps[1:]):
        if step[2] != extra[-1][1]:
            extra += [(edge - EDGE / 2, extra[-1][1]), (edge + EDGE / 2, step[2])]
    text = " ".join(f"{t:.6g} {value:.6g}" for t, value in extra)
    lines = [*runs.prelude(f"tayra tuning, every band at code {code}"),
             *runs.oscillator(bit_lines(runs, "band", [step[0] for step in steps], edges, 4),
                              runs.levels("code", code, parameters.CODE_BITS)),
             f"iextra ctl 0 pwl({text})",
             *runs.tran(stop)]
    data = runs.run(name, lines, ["v(vco_out)"])

    half = runs.corner.vdd / 2
    return [parameters.step_frequencies(data["time"], data["v(vco_out)"], [edge], length, step[3], half)[0]
            for edge, length, step in zip(edges, lengths, steps)]


def ends_runs(runs, mid):
    """Every band at code 0, and at the top code followed by band 15 with extra current out of ctl."""
    plan = read_plan(mid)
    frequencies = []
    for code in (0, TOP_CODE):
        frequencies += stepped_run(runs, f"ends_{code}", code, [step for step in plan if step[1] == code])
    return split_reads(plan, frequencies)


def split_reads(plan, frequencies):
    """The band rows at code 0 and the top code, and the clamp steps, from the reads in plan order."""
    if len(frequencies) != len(plan):
        raise MeasureError(f"{len(frequencies)} reads for a plan of {len(plan)} steps")
    rows = {code: np.full(BANDS, np.nan) for code in (0, TOP_CODE)}
    clamped = []
    for (band, code, current, *_), frequency in zip(plan, frequencies):
        if current:
            clamped.append(frequency)
        else:
            rows[code][band] = frequency
    if any(np.isnan(row).any() for row in rows.values()):
        raise MeasureError("the plan leaves a band unread at a dac end")
    return rows, np.array(clamped)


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
             ".ic " + " ".join(f"v(xdivider.{node})=0" for node in DIVIDER_CLEARED),
             *runs.tran(stop)]
    data = runs.run("divider", lines, ["v(clk)", "v(fb)"])

    half = runs.corner.vdd / 2
    clock = measure.crossings(data["time"], data["v(clk)"], half, "rise")
    output = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    counts = {}
    for n, edge, length in zip(DIVIDES, edges, lengths):
        inside = output[output < edge + length]
        counts[n] = divider_counts(clock, inside, edge + DIVIDER_SETTLE * n * period, DIVIDER_PERIODS)
    return counts


def measure_corner(corner):
    runs = Runs(corner)
    times = {}

    def timed(name, call, *args):
        started = time.monotonic()
        result = call(*args)
        times[name] = time.monotonic() - started
        return result

    # every band at mid code, then at the dac ends with read windows from the mid-code row
    mid = timed("mid", mid_run, runs)
    ends, clamped = timed("ends", ends_runs, runs, mid)
    rows = {0: ends[0], MID_CODE: mid, TOP_CODE: ends[TOP_CODE]}
    table = {"corner": corner.name, "vdd": corner.vdd, "temperature": corner.temperature,
             "codes": list(CODES), "frequencies_hz": {str(code): rows[code].tolist() for code in CODES}}

    # fixed-code drift at mid code in the band nearest the target
    band = parameters.nearest_band(rows[MID_CODE])
    temperatures = sorted({*DRIFT_TEMPERATURES, corner.temperature})
    points = [[temperature, timed(f"drift_{'m' if temperature < 0 else ''}{abs(temperature):g}", runs.at_temperature, band, MID_CODE, temperature)]
              for temperature in temperatures]
    table["drift"] = {"band": band, "code": MID_CODE, "points": points}

    # clamp, then the divider above it
    clamp = clamp_frequency(rows[TOP_CODE][TOP_BAND], clamped)
    table["clamp"] = {"band": TOP_BAND, "code": TOP_CODE, "extra_a": list(CLAMP_EXTRA),
                      "frequencies_hz": clamped.tolist(), "clamp_hz": clamp}
    clock = DIVIDER_MARGIN * clamp
    counts = timed("divider", divider_run, runs, clock)
    table["divider"] = {"clock_hz": clock, "counts": {str(n): counts[n] for n in DIVIDES}}

    (corner.folder / TABLE_NAME).write_text(json.dumps(table, indent=1) + "\n")
    return table, counts, times


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "plot":
        parser = argparse.ArgumentParser(prog="python -m tayra.range_bench plot")
        parser.add_argument("folders", nargs="+", help="run folders that hold a range table")
        parser.add_argument("--out", required=True)
        args = parser.parse_args(argv[1:])
        plot(args.folders, args.out)
        return 0
    argparse.ArgumentParser(prog="python -m tayra.bench range").parse_args(argv)

    started = time.monotonic()
    corner = Corner.from_environment()
    table, counts, times = measure_corner(corner)

    for code in CODES:
        row = ", ".join(f"{value / 1e9:.4f}" for value in table["frequencies_hz"][str(code)])
        print(f"bands at code {code} (GHz): {row}")
    drift = table["drift"]
    row = ", ".join(f"{frequency / 1e9:.4f} GHz at {temperature:g} C" for temperature, frequency in drift["points"])
    print(f"drift in band {drift['band']} at code {drift['code']}: {row}")
    row = ", ".join(f"{frequency / 1e9:.4f}" for frequency in table["clamp"]["frequencies_hz"])
    print(f"band {TOP_BAND} at code {TOP_CODE} with {', '.join(f'{value * 1e3:g}' for value in CLAMP_EXTRA)} mA more out of ctl (GHz): {row}")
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
