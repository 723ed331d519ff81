import json
import shutil

import pytest

from tayra import logic_bench, rtl_sim
from tayra.rtl_sim import CaseResult

RESULTS = """<testsuites>
  <testsuite name="all" tests="3" failures="1">
    <testcase name="cold_start" classname="tayra.logic_cases" time="1.0"/>
    <testcase name="slip_255" classname="tayra.logic_cases" time="1.0">
      <failure message="lock claimed on a loop that slips"/>
    </testcase>
    <testcase name="registers" classname="tayra.logic_cases" time="1.0">
      <skipped message="skipped"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def write_run(folder, results=RESULTS, figures=None):
    (folder / "results.xml").write_text(results)
    if figures is not None:
        (folder / "figures.json").write_text(figures if isinstance(figures, str) else json.dumps(figures))
    return folder / "results.xml", folder / "figures.json"


def record(checks, misses, **figures):
    return {"checks": checks, "misses": misses, **figures}


def test_results_known_answer(tmp_path):
    figures = {"cold_start": record(72, [], worst_lock_us=5.1), "slip_255": record(5, ["lock claimed"])}
    results = rtl_sim.read_results(*write_run(tmp_path, figures=figures), cases=["cold_start", "slip_255", "registers", "worse_band"])
    assert results["cold_start"].passed and results["cold_start"].figures["worst_lock_us"] == 5.1
    assert not results["slip_255"].passed and "lock claimed on a loop" in results["slip_255"].message
    assert not results["registers"].passed
    assert not results["worse_band"].passed and results["worse_band"].message == "did not run"


def test_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RuntimeError, match="no results file"):
        rtl_sim.read_results(tmp_path / "results.xml", tmp_path / "figures.json")
    with pytest.raises(RuntimeError, match="not readable"):
        rtl_sim.read_results(*write_run(tmp_path, results="<testsuites><testcase name='a'"))
    with pytest.raises(RuntimeError, match="not readable"):
        rtl_sim.read_results(*write_run(tmp_path, figures="{'checks': 3"))
    with pytest.raises(RuntimeError, match="lists no test case"):
        rtl_sim.read_results(*write_run(tmp_path, results="<testsuites/>", figures={}))


def test_tally_counts_misses_and_broken_cases():
    results = {
        "cold_start": CaseResult("cold_start", True, "", record(72, [])),
        "slip_255": CaseResult("slip_255", False, "x", record(5, ["lock claimed", "calibration failed"])),
        "registers": CaseResult("registers", False, "boom", record(3, ["could not run: ValueError"], crashed="ValueError")),
        "worse_band": CaseResult("worse_band", False, "assert", {}),
        "frequency_jump": CaseResult("frequency_jump", False, "assertion outside a check", record(7, [])),
    }
    expected = ["cold_start", "slip_255", "registers", "worse_band", "frequency_jump", "counter_delay"]
    counted = logic_bench.tally(results, expected)
    assert (counted.failures, counted.cases, counted.broken) == (0 + 2 + 1 + 1 + 1 + 1, 6, 3)
    assert counted.lines[0] == "case cold_start: pass, 72 checks"
    assert counted.lines[1] == "case slip_255: FAIL, 2 of 5 checks: lock claimed; calibration failed"
    assert counted.lines[-1] == "case counter_delay: FAIL, did not run"

    # a case that ran but is not on the list is counted, never dropped
    stray = logic_bench.tally({"extra": CaseResult("extra", True, "", record(1, []))}, [])
    assert (stray.failures, stray.cases) == (1, 0)


def test_plant_file_known_answer():
    values = logic_bench.load_plant()
    tuning = logic_bench.tuning(values)
    assert tuning.frequency(8, 512, 25.0) == pytest.approx(3.248e9, rel=1e-9)
    assert tuning.frequency(0, 0, 25.0) == pytest.approx(1.68e9, rel=1e-3)
    assert tuning.frequency(15, 1023, 25.0) == pytest.approx(5.61e9, rel=1e-3)

    # higher band and higher code are faster, and the DAC spans about +-15 %
    assert all(tuning.frequency(band + 1, 512, 25.0) > tuning.frequency(band, 512, 25.0) for band in range(15))
    assert tuning.frequency(8, 1023, 25.0) / tuning.frequency(8, 0, 25.0) == pytest.approx(((1 + 0.305 * 511 / 1023) / (1 - 0.305 * 512 / 1023)) ** 0.92, rel=1e-6)
    assert tuning.frequency(8, 512, 125.0) < tuning.frequency(8, 512, -40.0)
    assert tuning.frequency(8, 512, -40.0) / tuning.frequency(8, 512, 125.0) == pytest.approx(1.006, abs=1e-4)
    assert logic_bench.tuning(values, 2.0).frequency(3, 300, 25.0) == pytest.approx(2 * tuning.frequency(3, 300, 25.0))

    # 38 nA/ps into 4.95e12 Hz/A, so a = 0.147 at 3.2 GHz
    assert logic_bench.proportional_gain(values) == pytest.approx(1.881e17, rel=1e-6)
    assert 2.5e-9 * logic_bench.proportional_gain(values) / 3.2e9 == pytest.approx(0.147, abs=1e-3)


def test_plant_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        logic_bench.load_plant(tmp_path / "plant.json")
    good = json.loads(logic_bench.PLANT_FILE.read_text())
    cases = {
        "not JSON": "{\"band_8_mid_hz\": 3.2e9,",
        "missing": json.dumps({key: value for key, value in good.items() if key != "d"}),
        "unknown": json.dumps({**good, "kp": 1.0}),
        "not a number": json.dumps({**good, "linear_s": "572p"}),
        "positive": json.dumps({**good, "dac_span": -0.3}),
        "out of order": json.dumps({**good, "band_0_low_end_hz": 4e9}),
        "no table": "[1, 2]",
    }
    for message, text in cases.items():
        path = tmp_path / "plant.json"
        path.write_text(text)
        with pytest.raises(RuntimeError, match=message):
            logic_bench.load_plant(path)


def test_sources_need_the_top(tmp_path):
    (tmp_path / "tayra_regs.sv").write_text("module tayra_regs; endmodule\n")
    with pytest.raises(RuntimeError, match="no tayra_logic.sv"):
        rtl_sim.sources(tmp_path)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the logic bench cannot run")
    folder = tmp_path_factory.mktemp("logic")
    rtl_sim.build(folder)
    return folder


def test_one_case_through_cocotb(built):
    name = "lock_after_gain_change"
    results = rtl_sim.run(built, logic_bench.MODULE, [name], {logic_bench.PLANT_VARIABLE: str(logic_bench.PLANT_FILE)})
    counted = logic_bench.tally(results, [name])
    assert (counted.failures, counted.broken) == (0, 0), counted.lines
    figures = results[name].figures
    assert figures["checks"] == 6
    assert 0 < figures["worst_error_ps"] <= 31
    assert figures["updates_at_slow_gain_before_claim"] >= 512
    assert figures["updates"] > 1000 and figures["driver_seconds"] > 0


def test_case_on_a_plant_that_cannot_lock_fails(built, tmp_path):
    name = "lock_after_gain_change"
    values = json.loads(logic_bench.PLANT_FILE.read_text())
    plant = tmp_path / "plant.json"
    faster = {key: 2 * values[key] for key in ("band_0_low_end_hz", "band_8_mid_hz", "band_15_high_end_hz")}
    plant.write_text(json.dumps({**values, **faster}))
    results = rtl_sim.run(built, logic_bench.MODULE, [name], {logic_bench.PLANT_VARIABLE: str(plant)})
    counted = logic_bench.tally(results, [name])
    assert counted.failures == 1 and counted.broken == 0
    assert results[name].figures["misses"] == ["no lock"]


class Ladder:
    """Sixteen bands 5 % apart from 2.0 GHz, flat in code and temperature."""

    def frequency(self, band, code, temperature):
        return 2.0e9 * 1.05**band


def test_worse_bracket_picks_the_band_with_the_larger_residual():
    from tayra import logic_cases

    tuning = Ladder()
    # 3.2 GHz lies between band 9 (3.103 GHz, 3.1 % low) and band 10 (3.258 GHz, 1.8 % high)
    better, worse, misleading = logic_cases.worse_bracket(tuning, 3.2e9, 25.0)
    assert (better, worse) == (10, 9)
    misleading.searching = True
    assert misleading.frequency(10, 512, 25.0) == pytest.approx(tuning.frequency(10, 512, 25.0) * 1.05**2)
    assert misleading.frequency(9, 512, 25.0) == tuning.frequency(9, 512, 25.0)

    # just above band 9 the lower band is the better one, and it is moved down
    better, worse, misleading = logic_cases.worse_bracket(tuning, 3.11e9, 25.0)
    assert (better, worse) == (9, 10)
    misleading.searching = True
    assert misleading.frequency(9, 512, 25.0) == pytest.approx(tuning.frequency(9, 512, 25.0) / 1.05**2)


def test_worse_bracket_is_none_beyond_the_bands():
    from tayra import logic_cases

    assert logic_cases.worse_bracket(Ladder(), 1.9e9, 25.0) is None
    assert logic_cases.worse_bracket(Ladder(), 4.5e9, 25.0) is None
