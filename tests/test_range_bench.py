import argparse
import json
import threading

import numpy as np
import pytest

from tayra import range_bench
from tayra.decks import Corner
from tayra.measure import MeasureError

BANDS = 16


def table(mid=None, low_share=0.85, high_share=1.2, drift=((-40, 3.0e9), (25, 3.1e9), (125, 3.2e9))):
    """Bands 5 % apart from 2 GHz at mid code, the dac ends at fixed shares of mid."""
    mid = 2.0e9 * 1.05 ** np.arange(BANDS) if mid is None else np.asarray(mid, dtype=float)
    return {
        "corner": "tt_0p70v_25c",
        "frequencies_hz": {"0": list(low_share * mid), "512": list(mid), "1023": list(high_share * mid)},
        "drift": {"band": 9, "code": 512, "points": [list(point) for point in drift]},
    }


def test_known_table():
    found = range_bench.figures(table())
    assert found["f_low_ghz"] == pytest.approx(1.7)
    assert found["f_high_ghz"] == pytest.approx(2.4 * 1.05 ** 15)
    # band 0 at 2.4 GHz against band 1 at 0.85 x 2.1 GHz
    assert found["overlap_min_mhz"] == pytest.approx(615.0)
    assert found["overlap_min_band"] == 0
    assert found["band_step_max_pct"] == pytest.approx(5.0)
    assert found["band_reversals"] == 0
    assert found["dac_span_min_pct"] == pytest.approx(15.0)
    assert found["drift_pct"] == pytest.approx(100 * 0.2 / 3.0)


def test_low_and_high_come_from_their_own_ends():
    low_above = range_bench.figures(table(low_share=0.9, high_share=1.3))
    assert low_above["f_low_ghz"] == pytest.approx(1.8)
    assert low_above["f_high_ghz"] == pytest.approx(2.6 * 1.05 ** 15)


def with_gaps(gaps):
    data = table()
    low = data["frequencies_hz"]["0"]
    high = data["frequencies_hz"]["1023"]
    for band, gap in gaps.items():
        low[band + 1] = high[band] + gap
    return data


def test_gap_reads_negative():
    found = range_bench.figures(with_gaps({8: 40e6}))
    assert found["overlap_min_mhz"] == pytest.approx(-40.0)
    assert found["overlap_min_band"] == 8


@pytest.mark.parametrize("gaps, band", [({3: 10e6, 11: 30e6}, 11), ({3: 30e6, 11: 10e6}, 3)])
def test_worst_gap_in_either_order(gaps, band):
    found = range_bench.figures(with_gaps(gaps))
    assert found["overlap_min_mhz"] == pytest.approx(-30.0)
    assert found["overlap_min_band"] == band


def test_small_overlap_stays_positive():
    data = with_gaps({5: -12e6})
    assert range_bench.figures(data)["overlap_min_mhz"] == pytest.approx(12.0)


def with_steps(steps):
    ratios = np.full(BANDS - 1, 1.05)
    for band, ratio in steps.items():
        ratios[band] = ratio
    return table(mid=2.0e9 * np.concatenate(([1.0], np.cumprod(ratios))))


@pytest.mark.parametrize("steps", [{4: 1.07, 10: 1.09}, {4: 1.09, 10: 1.07}])
def test_largest_step_in_either_order(steps):
    assert range_bench.figures(with_steps(steps))["band_step_max_pct"] == pytest.approx(9.0)


def test_reversals_count_bands_once():
    data = table()
    rows = data["frequencies_hz"]
    # band 6 equal to band 7 at mid code and below it at code 0, band 12 above band 13 at the top
    rows["512"][7] = rows["512"][6]
    rows["0"][7] = rows["0"][6] * 0.99
    rows["1023"][12] = rows["1023"][13] * 1.01
    assert range_bench.figures(data)["band_reversals"] == 2


def test_step_counts_no_reversal_as_a_step():
    mid = 2.0e9 * 1.05 ** np.arange(BANDS)
    mid[9] = mid[8] * 0.97
    found = range_bench.figures(table(mid=mid))
    assert found["band_reversals"] == 1
    assert found["band_step_max_pct"] == pytest.approx(100 * (1.05 ** 2 / 0.97 - 1))


@pytest.mark.parametrize("band, end, share, expected", [(10, "1023", 1.1, 10.0), (3, "0", 0.93, 7.0)])
def test_dac_span_takes_the_short_side(band, end, share, expected):
    data = table()
    rows = data["frequencies_hz"]
    rows[end][band] = share * rows["512"][band]
    assert range_bench.figures(data)["dac_span_min_pct"] == pytest.approx(expected)


def test_dac_span_worst_band_in_either_order():
    for first, second in ((2, 13), (13, 2)):
        data = table()
        rows = data["frequencies_hz"]
        rows["1023"][first] = 1.12 * rows["512"][first]
        rows["0"][second] = 0.9 * rows["512"][second]
        assert range_bench.figures(data)["dac_span_min_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("points", [
    ((-40, 3.3e9), (25, 3.1e9), (125, 3.2e9)),
    ((-40, 3.2e9), (25, 3.1e9), (125, 3.3e9)),
    ((125, 3.3e9), (-40, 3.1e9)),
])
def test_drift_worst_point_first_or_last(points):
    assert range_bench.figures(table(drift=points))["drift_pct"] == pytest.approx(100 * 0.2 / 3.1)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["frequencies_hz"].pop("1023"), "no band row at code 1023"),
    (lambda data: data["frequencies_hz"]["0"].pop(), "holds 15 values"),
    (lambda data: data["frequencies_hz"]["512"].__setitem__(4, float("nan")), "not positive"),
    (lambda data: data["frequencies_hz"]["512"].__setitem__(4, 0.0), "not positive"),
    (lambda data: data["frequencies_hz"]["0"].__setitem__(2, "fast"), "not numeric"),
    (lambda data: data.pop("drift"), "no drift points"),
    (lambda data: data["drift"]["points"].pop(0), "lack -40 C"),
    (lambda data: data["drift"]["points"].__setitem__(2, [125]), "not pairs"),
    (lambda data: data["drift"]["points"][1].__setitem__(1, -3e9), "not positive"),
])
def test_damaged_table_fails(damage, message):
    data = table()
    damage(data)
    with pytest.raises(MeasureError, match=message):
        range_bench.figures(data)


def write(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / range_bench.TABLE_NAME).write_text(json.dumps(data))
    return folder


def test_read_table_round_trip(tmp_path):
    folder = write(tmp_path / "spec" / "range" / "tt_0p70v_25c", table())
    assert range_bench.read_table(folder)["corner"] == "tt_0p70v_25c"
    assert range_bench.read_table(tmp_path)["corner"] == "tt_0p70v_25c"


def test_read_table_refuses_missing_garbled_and_ambiguous(tmp_path):
    with pytest.raises(MeasureError, match="0 range tables"):
        range_bench.read_table(tmp_path / "nothing")
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / range_bench.TABLE_NAME).write_text('{"corner": "tt_0p70v_25c", "frequ')
    with pytest.raises(MeasureError, match="not JSON"):
        range_bench.read_table(garbled)
    unnamed = table()
    unnamed.pop("corner")
    with pytest.raises(MeasureError, match="names no corner"):
        range_bench.read_table(write(tmp_path / "unnamed", unnamed))
    short = table()
    short["frequencies_hz"].pop("0")
    with pytest.raises(MeasureError, match="code 0"):
        range_bench.read_table(write(tmp_path / "short", short))
    write(tmp_path / "two" / "a", table())
    write(tmp_path / "two" / "b", table())
    with pytest.raises(MeasureError, match="2 range tables"):
        range_bench.read_table(tmp_path / "two")


def test_plot_writes_a_png(tmp_path):
    folders = []
    for name, scale in (("tt_0p70v_25c", 1.0), ("ss_0p665v_125c", 0.8), ("ff_0p735v_m40c", 1.2)):
        data = table(mid=scale * 2.0e9 * 1.05 ** np.arange(BANDS))
        data["corner"] = name
        folders.append(str(write(tmp_path / name, data)))
    out = tmp_path / "curves.png"
    assert range_bench.main(["plot", *folders, "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        range_bench.main(["plot", str(tmp_path), "--out", str(tmp_path / "curves.png")])


def test_clamp_is_the_highest_point():
    assert range_bench.clamp_frequency(5.9e9, [6.2e9, 6.1e9, 6.0e9]) == pytest.approx(6.2e9)
    assert range_bench.clamp_frequency(5.9e9, [6.0e9, 6.1e9, 6.2e9]) == pytest.approx(6.2e9)
    assert range_bench.clamp_frequency(6.3e9, [6.0e9, 6.1e9]) == pytest.approx(6.3e9)
    with pytest.raises(MeasureError):
        range_bench.clamp_frequency(5.9e9, [])
    with pytest.raises(MeasureError):
        range_bench.clamp_frequency(5.9e9, [6.0e9, float("nan")])


def divided(n, periods=5, clock_period=150e-12, delay=30e-12, every=None):
    """Clock rises and the rises of an output that rises on every n-th clock edge, `delay` later."""
    clock = np.arange(n * (periods + 2) + 3) * clock_period + 0.1e-9
    step = n if every is None else every
    output = clock[2::step] + delay
    return clock, output


def test_divider_counts_exact():
    clock, output = divided(8)
    assert range_bench.divider_counts(clock, output, clock[0], 2) == [8, 8]


def test_divider_counts_see_a_wrong_ratio():
    clock, output = divided(8, every=7)
    assert range_bench.divider_counts(clock, output, clock[0], 2) == [7, 7]


def test_divider_counts_skip_the_start():
    clock, output = divided(9)
    # a stray early edge before the settle time is left out
    output = np.concatenate(([clock[0] + 20e-12], output))
    assert range_bench.divider_counts(clock, output, clock[1], 2) == [9, 9]


def test_divider_counts_of_a_stalled_output():
    clock, output = divided(10)
    assert range_bench.divider_counts(clock, output[:2], clock[0], 2) == [10]
    assert range_bench.divider_counts(clock, output[:1], clock[0], 2) == []


def test_divider_counts_refuse_a_short_clock():
    clock, output = divided(6)
    with pytest.raises(MeasureError, match="do not span"):
        range_bench.divider_counts(clock[:10], output, clock[0], 2)
    with pytest.raises(MeasureError, match="do not span"):
        range_bench.divider_counts(clock[5:], output, 0.0, 2)


def test_divider_ok():
    counts = {n: [n, n] for n in range(6, 11)}
    assert range_bench.divider_ok(counts) == 1
    counts[9] = [9, 8]
    assert range_bench.divider_ok(counts) == 0
    counts = {n: [n, n] for n in range(6, 11)}
    counts[6] = [7, 7]
    assert range_bench.divider_ok(counts) == 0
    counts = {n: [n, n] for n in range(6, 11)}
    counts[10] = [10]
    assert range_bench.divider_ok(counts) == 0
    counts[10] = []
    assert range_bench.divider_ok(counts) == 0


def test_divider_ok_refuses_missing_ratios():
    counts = {n: [n, n] for n in range(6, 10)}
    with pytest.raises(MeasureError, match="N = 10"):
        range_bench.divider_ok(counts)


MID = 2.0e9 * 1.05 ** np.arange(BANDS)


def test_read_plan_windows():
    low = {band: window for band, code, extra, settle, window in range_bench.read_plan(MID, 0)}
    high = {band: window for band, code, extra, settle, window in range_bench.read_plan(MID, 1023)}
    assert sorted(low) == sorted(high) == list(range(BANDS))
    # two periods and a little more at 0.7 of mid code, and at mid code itself at the top
    assert low[0] == pytest.approx(2.1 / (0.7 * 2.0e9))
    assert high[15] == pytest.approx(2.1 / MID[15])
    assert low[0] > low[15] and high[0] > high[15]


def test_read_plan_takes_a_group_from_its_own_mid_reads():
    mid = {6: 3.0e9, 7: 3.1e9, 5: 2.9e9, 4: 2.8e9}
    plan = range_bench.read_plan(mid, 0, [6, 7, 5, 4])
    assert [band for band, *_ in plan] == [6, 7, 5, 4]
    assert {(code, extra, settle) for _, code, extra, settle, _ in plan} == {(0, 0.0, range_bench.READ_SETTLE)}
    assert [window for *_, window in plan] == pytest.approx([2.1 / (0.7 * mid[band]) for band in (6, 7, 5, 4)])


@pytest.mark.parametrize("mid, code, message", [
    ({6: 3.0e9, 7: 3.1e9, 5: 2.9e9}, 0, "no mid-code frequency for band 4"),
    ({6: 3.0e9, 7: float("nan"), 5: 2.9e9, 4: 2.8e9}, 1023, "band 7 is not positive"),
    ({6: 3.0e9, 7: 3.1e9, 5: -2.9e9, 4: 2.8e9}, 0, "band 5 is not positive"),
    ({6: 3.0e9, 7: 3.1e9, 5: 2.9e9, 4: 2.8e9}, 512, "not a dac end"),
])
def test_read_plan_refuses_a_missing_or_garbled_mid_read(mid, code, message):
    with pytest.raises(MeasureError, match=message):
        range_bench.read_plan(mid, code, [6, 7, 5, 4])


def test_read_plan_switches_one_band_bit_a_step():
    for code in (0, 1023):
        bands = [band for band, *_ in range_bench.read_plan(MID, code)]
        assert all(bin(first ^ second).count("1") == 1 for first, second in zip(bands, bands[1:]))


def test_clamp_plan_steps_the_current_in_band_15():
    plan = range_bench.clamp_plan()
    assert [(band, code, extra) for band, code, extra, *_ in plan] == [(15, 1023, 0.0), (15, 1023, 0.25e-3), (15, 1023, 0.5e-3)]
    assert [settle for *_, settle, _ in plan] == pytest.approx([0.25e-9, 0.55e-9, 0.55e-9])
    # the mid run's window in band 15, about 1.73 ns
    floor = dict((band, window) for band, *_, window in range_bench.mid_plan())[15]
    assert [window for *_, window in plan] == pytest.approx([2.1 / (0.9e9 * 1.02 ** 15)] * 3)
    assert plan[0][-1] == pytest.approx(floor)
    assert plan[0][-1] == pytest.approx(1.7337e-9, rel=1e-4)


def test_band_groups_cut_the_gray_order():
    assert range_bench.band_groups(4) == [[0, 1, 3, 2], [6, 7, 5, 4], [12, 13, 15, 14], [10, 11, 9, 8]]
    assert range_bench.band_groups(2) == [[0, 1, 3, 2, 6, 7, 5, 4], [12, 13, 15, 14, 10, 11, 9, 8]]
    for groups in range_bench.band_groups(), range_bench.band_groups(8):
        assert sorted(band for group in groups for band in group) == list(range(BANDS))
        for group in groups:
            assert all(bin(first ^ second).count("1") == 1 for first, second in zip(group, group[1:]))


@pytest.mark.parametrize("groups", [3, 0, 32, "4"])
def test_band_groups_refuse_an_uneven_cut(groups):
    with pytest.raises(MeasureError, match="equal groups"):
        range_bench.band_groups(groups)


def test_gather_row_puts_each_read_in_its_band():
    parts = [{band: 1e9 * (1 + band) for band in group} for group in reversed(range_bench.band_groups())]
    assert range_bench.gather_row(parts) == pytest.approx([1e9 * (1 + band) for band in range(BANDS)])


@pytest.mark.parametrize("damage, message", [
    (lambda parts: parts[1].pop(5), "no run reads band 5"),
    (lambda parts: parts[2].__setitem__(7, 3e9), "band 7 is read twice"),
    (lambda parts: parts[0].__setitem__(16, 3e9), "band 16"),
    (lambda parts: parts[3].__setitem__(9, float("nan")), "band 9 reads nan"),
    (lambda parts: parts[3].__setitem__(9, -3e9), "not a positive frequency"),
])
def test_gather_row_refuses_holes_doubles_and_garbled_reads(damage, message):
    parts = [{band: 1e9 * (1 + band) for band in group} for group in range_bench.band_groups()]
    damage(parts)
    with pytest.raises(MeasureError, match=message):
        range_bench.gather_row(parts)


# runs side by side

def test_run_graph_hands_each_task_its_needs():
    seen = {}

    def task(name, value):
        def call(found):
            seen[name] = found
            return value(found)
        return call

    tasks = {"a": ((), task("a", lambda found: 2)),
             "b": (("a",), task("b", lambda found: 3 * found["a"])),
             "c": (("a", "b"), task("c", lambda found: found["a"] + found["b"]))}
    results, seconds = range_bench.run_graph(tasks, 2)
    assert results == {"a": 2, "b": 6, "c": 8}
    assert seen == {"a": {}, "b": {"a": 2}, "c": {"a": 2, "b": 6}}
    assert sorted(seconds) == ["a", "b", "c"] and all(value >= 0 for value in seconds.values())


def test_run_graph_starts_ready_tasks_in_the_order_given():
    calls, ends = [], []
    tasks = {name: (needs, lambda found, name=name: calls.append(name)) for name, needs in
             (("x", ()), ("y", ("x",)), ("z", ()), ("w", ("z",)))}
    range_bench.run_graph(tasks, 1, lambda name, results, error: ends.append((name, error)))
    # y waits for x, and then goes before z, which was ready sooner
    assert calls == ["x", "y", "z", "w"]
    assert ends == [(name, None) for name in calls]


def test_run_graph_starts_nothing_after_a_failure():
    calls, ends = [], []
    failed = threading.Event()

    def broken(found):
        raise MeasureError("the run broke")

    def ended(name, results, error):
        ends.append((name, str(error) if error else None))
        if error:
            failed.set()

    # b ends only once the failure of a is seen, so that c is ready while a failure stands
    tasks = {"a": ((), broken),
             "b": ((), lambda found: calls.append("b") or failed.wait()),
             "c": (("b",), lambda found: calls.append("c"))}
    with pytest.raises(MeasureError, match="the run broke"):
        range_bench.run_graph(tasks, 2, ended)
    assert calls == ["b"]
    assert ends == [("a", "the run broke"), ("b", None)]


@pytest.mark.parametrize("tasks, workers, message", [
    ({"a": (("nothing",), lambda found: 1)}, 1, "nothing, which are not given"),
    ({"a": (("b",), lambda found: 1), "b": (("a",), lambda found: 1), "c": ((), lambda found: 1)}, 2, "a, b wait on each other"),
    ({"a": ((), lambda found: 1)}, 0, "cannot run"),
])
def test_run_graph_refuses_unknown_needs_loops_and_no_workers(tasks, workers, message):
    with pytest.raises(MeasureError, match=message):
        range_bench.run_graph(tasks, workers)


def test_worker_count():
    assert range_bench.worker_count("3") == 3
    for text in ("0", "-1", "two", "2.5", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            range_bench.worker_count(text)


SHARES = {0: 0.8, 512: 1.0, 1023: 1.25}


def ring(band, code, extra):
    """A made-up oscillator, 5 % a band from 2 GHz, with 1 GHz more for each 0.25 mA out of ctl."""
    return 2.0e9 * 1.05 ** band * SHARES[code] + extra * 4e12


class FakeRuns:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder

    def at_temperature(self, band, code, temperature):
        return ring(band, code, 0.0) * (1 + 1e-4 * temperature)


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    record = {"plans": {}, "clocks": [], "broken": None}

    def stepped_run(runs, name, steps):
        assert runs.folder.name == name and name not in record["plans"]
        if name == record["broken"]:
            raise MeasureError(f"fewer than two rising edges in run {name}")
        record["plans"][name] = steps
        return [ring(band, code, extra) for band, code, extra, *_ in steps]

    def divider_run(runs, clock):
        assert runs.folder.name == "divider"
        record["clocks"].append(clock)
        return {n: [n, n] for n in range_bench.DIVIDES}

    monkeypatch.setattr(range_bench, "Runs", FakeRuns)
    monkeypatch.setattr(range_bench, "stepped_run", stepped_run)
    monkeypatch.setattr(range_bench, "divider_run", divider_run)
    corner = Corner("tt_0p70v_25c", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "range")
    return corner, record


def test_measure_corner_gathers_the_runs(fake_runs):
    corner, record = fake_runs
    table, counts, times = range_bench.measure_corner(corner, workers=3)

    for code in (0, 512, 1023):
        assert table["frequencies_hz"][str(code)] == pytest.approx([ring(band, code, 0.0) for band in range(BANDS)])
    # each end run reads its group with windows from its own mid run
    for name, steps in record["plans"].items():
        if name.startswith("ends_"):
            code = int(name.split("_")[1])
            share = 0.7 if code == 0 else 1.0
            assert [window for *_, window in steps] == pytest.approx([2.1 / (share * ring(band, 512, 0.0)) for band, *_ in steps])

    # band 10 at 3.26 GHz is the nearest to 3.2 GHz
    assert table["drift"]["band"] == 10
    assert [temperature for temperature, _ in table["drift"]["points"]] == [-40.0, 25.0, 125.0]
    assert table["drift"]["points"][0][1] == pytest.approx(ring(10, 512, 0.0) * 0.996)

    top = ring(15, 1023, 0.0)
    assert table["clamp"]["top_hz"] == pytest.approx(top)
    assert table["clamp"]["frequencies_hz"] == pytest.approx([top + 1e9, top + 2e9])
    assert table["clamp"]["clamp_hz"] == pytest.approx(top + 2e9)
    assert record["clocks"] == [pytest.approx(1.1 * (top + 2e9))]
    assert table["divider"]["clock_hz"] == pytest.approx(1.1 * (top + 2e9))
    assert range_bench.divider_ok(counts) == 1

    names = [f"mid{index}" for index in range(4)] + ["clamp", "divider", "drift_m40", "drift_25", "drift_125"] + \
        [f"ends_{code}_{index}" for index in range(4) for code in (0, 1023)]
    assert list(times) == names
    assert range_bench.read_table(corner.folder)["corner"] == "tt_0p70v_25c"
    progress = (corner.folder / "progress.log").read_text()
    assert "mid row read, band 10 nearest 3.2 GHz" in progress and "table written" in progress


def test_measure_corner_fails_with_a_failed_run(fake_runs):
    corner, record = fake_runs
    record["broken"] = "ends_1023_2"
    with pytest.raises(MeasureError, match="ends_1023_2"):
        range_bench.measure_corner(corner, workers=2)
    assert not (corner.folder / range_bench.TABLE_NAME).exists()
    assert "run ends_1023_2 failed" in (corner.folder / "progress.log").read_text()


VCO = """.subckt other vdd vss a
Nptap x a vdd vdd pmos_lvt l=20n nfin=99
.ends other
.subckt vco vdd vss ctl i_base band0 band1 band2 band3 out
Nptap tap ring3 vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14
Nntap tap ring3 vss vss nmos_lvt l=20n nfin=18
Npout out tap vdd vdd pmos_lvt l=20n nfin=24
Nnout out tap vss vss nmos_lvt l=20n nfin=16
.ends vco
"""


def test_tap_lines_copy_the_vco_sizes():
    lines = range_bench.tap_lines(VCO)
    assert lines == [
        "Nptap tap osc vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14",
        "Nntap tap osc 0 0 nmos_lvt l=20n nfin=18",
        "Npout clk tap vdd vdd pmos_lvt l=20n nfin=24",
        "Nnout clk tap 0 0 nmos_lvt l=20n nfin=16",
    ]


def test_tap_lines_refuse_a_missing_device_or_cell():
    with pytest.raises(MeasureError, match="Nnout"):
        range_bench.tap_lines(VCO.replace("Nnout out tap vss vss nmos_lvt l=20n nfin=16\n", ""))
    with pytest.raises(MeasureError, match="0 vco"):
        range_bench.tap_lines(VCO.replace(".subckt vco", ".subckt ring"))


def test_mid_plan_reads_down_to_the_floor():
    plan = range_bench.mid_plan()
    assert sorted(band for band, *_ in plan) == list(range(BANDS))
    windows = {band: window for band, code, extra, settle, window in plan}
    assert {code for _, code, *_ in plan} == {512}
    assert windows[0] == pytest.approx(2.1 / 0.9e9)
    assert windows[15] == pytest.approx(2.1 / (0.9e9 * 1.02 ** 15))


class _Captured(Exception):
    pass


class _DeckRunner:
    """Runs that build the real range decks from parameters.Runs but stop at the run, keeping the deck."""

    def __init__(self, tmp_path):
        from tayra.parameters import Runs
        self.runs = Runs(Corner("tt_0p70v_25c", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "tt"))
        self.runs.run = self.capture
        self.lines = None

    def capture(self, name, lines, vectors):
        self.lines = list(lines)
        raise _Captured


def test_range_decks_start_every_tie_cell_on_its_side(tmp_path):
    runner = _DeckRunner(tmp_path)
    with pytest.raises(_Captured):
        range_bench.stepped_run(runner.runs, "ends_0_1", [(1, 0, 0.0, 2, 1e-9, 1e-9)])
    nodesets = [line for line in runner.lines if line.startswith(".nodeset")]
    ties = [line for line in runner.lines if line.startswith("xtie_")]
    assert len(nodesets) == 1 and len(ties) >= 10
    for tie in ties:
        name, cell = tie.split()[0], tie.split()[-1]
        level = "0" if cell.startswith("TIEHI") else "0.7"
        assert f"v({name}.{'net7' if cell.startswith('TIEHI') else 'net9'})={level}" in nodesets[0].split()
    assert runner.lines.index(nodesets[0]) < next(i for i, line in enumerate(runner.lines) if line.startswith(".tran"))
    (tmp_path / "cells.spice").write_text(".subckt vco vdd vss\n" + "".join(
        f"{name} a b c d pmos_lvt l=20n nfin=2\n" for name in range_bench.TAP_DEVICES) + ".ends vco\n")
    with pytest.raises(_Captured):
        range_bench.divider_run(runner.runs, 7e9)
    assert ".nodeset v(xtie_ref.net9)=0.7" in runner.lines
