import json
import math
import shutil

import pytest

from tayra import logic_bench, logic_cases, plants, rtl_sim
from tayra.model import Parameters, Tuning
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


def test_plant_file_known_answer(tmp_path):
    # a line of 1 MHz a code through 3.2 GHz at code 512, every band alike
    tuning = Tuning.local(3.2e9, 512, 1e6)
    measured = Parameters(tuning, 2.0e17, 2.1e17, 400e-12, 1.6e-12, 0.13, 2.5e-12)
    run = tmp_path / "tt_0p70v_25c"
    run.mkdir()
    (run / plants.PARAMETERS_NAME).write_text(measured.to_json())
    plants.main([str(run), "--out", str(tmp_path)])
    path = tmp_path / "plant_tt.json"
    data = json.loads(path.read_text())
    assert (data["corner"], data["run"]) == ("tt_0p70v_25c", str(run.resolve()))
    assert "generated" in data["generated"] and data["command"].startswith("python -m tayra.plants ")

    loaded = logic_bench.load_plant(path)
    assert loaded == measured
    assert loaded.tuning.frequency(3, 612, 25.0) == pytest.approx(3.3e9, rel=1e-12)
    at_ten = logic_cases.parameters(loaded, 10)
    assert at_ten.high_fraction == 0.5 and logic_cases.parameters(loaded, 7).high_fraction == pytest.approx(3 / 7)
    assert (at_ten.kp_early, at_ten.linear, at_ten.d) == (2.0e17, 400e-12, 0.13)
    assert logic_cases.parameters(loaded, 8, logic_cases.Stepped(loaded.tuning, 1.01)).tuning.frequency(3, 612, 25.0) == pytest.approx(1.01 * 3.3e9)


def test_committed_plants_are_the_model_benchs_parameters():
    for corner, path in logic_bench.PLANT_FILES.items():
        data = json.loads(path.read_text())
        assert data["corner"].startswith(f"{corner}_") and data["run"].endswith(data["corner"])
        parameters = logic_bench.load_plant(path)
        tuning = parameters.tuning
        raw = data["parameters"]["tuning"]

        # the DAC band at code 0 runs at f_zero, and at the top code at f_zero times the last share
        band = raw["dac_band"]
        temperature = 25.0 if 25.0 in raw["temperatures"] else raw["temperatures"][0]
        factor = raw["temperature_factors"][raw["temperatures"].index(temperature)]
        assert tuning.frequency(band, 0, temperature) == pytest.approx(raw["f_zero"] * factor, rel=1e-12)
        assert tuning.frequency(band, 1023, temperature) == pytest.approx(raw["f_zero"] * raw["dac_shares"][-1] * factor, rel=1e-12)
        assert tuning.frequency(0, 0, temperature) == pytest.approx(raw["f_zero"] * raw["band_ratios"][0] / raw["band_ratios"][band] * factor, rel=1e-12)

        # 3.2 GHz lies inside the bands, and the proportional path holds tens of MHz
        assert tuning.frequency(0, 0, 25.0) < 3.2e9 < tuning.frequency(15, 1023, 25.0)
        assert 20e6 < parameters.kp_early * parameters.linear < 200e6


def test_plant_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        logic_bench.load_plant(tmp_path / "plant.json")
    good = json.loads(logic_bench.PLANT_FILE.read_text())
    parameters = good["parameters"]
    cases = {
        "not JSON": json.dumps(good)[:-40],
        "no JSON object": "[1, 2]",
        "missing \\['corner'\\]": json.dumps({key: value for key, value in good.items() if key != "corner"}),
        "missing \\['parameters'\\]": json.dumps({key: value for key, value in good.items() if key != "parameters"}),
        "unknown \\['plant'\\]": json.dumps({**good, "plant": "typed"}),
        "does not name": json.dumps({**good, "run": ""}),
        "missing \\['kp_early'\\]": json.dumps({**good, "parameters": {key: value for key, value in parameters.items() if key != "kp_early"}}),
        "linear must be a finite number": json.dumps({**good, "parameters": {**parameters, "linear": "398p"}}),
        "bit_steps needs 10 values": json.dumps({**good, "parameters": {**parameters, "tuning": {**parameters["tuning"], "bit_steps": [0.001]}}}),
        "must be a JSON object": json.dumps({**good, "parameters": [1, 2]}),
    }
    for message, text in cases.items():
        path = tmp_path / "plant.json"
        path.write_text(text)
        with pytest.raises(RuntimeError, match=message):
            logic_bench.load_plant(path)


def test_generator_refuses_a_run_without_parameters(tmp_path):
    with pytest.raises(RuntimeError, match="holds no model_parameters.json"):
        plants.main([str(tmp_path), "--out", str(tmp_path)])
    (tmp_path / plants.PARAMETERS_NAME).write_text('{"tuning": {}}')
    with pytest.raises(RuntimeError, match="Parameters: missing"):
        plants.main([str(tmp_path), "--out", str(tmp_path)])
    assert not list(tmp_path.glob("plant_*.json"))
    assert plants.plant_path("ss_0p665v_125c", tmp_path) == tmp_path / "plant_ss.json"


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
    assert figures["updates_at_final_gain_before_claim"] >= 512
    assert figures["updates"] > 1000 and figures["driver_seconds"] > 0


def test_case_on_a_plant_that_cannot_lock_fails(built, tmp_path):
    name = "lock_after_gain_change"
    data = json.loads(logic_bench.PLANT_FILE.read_text())
    plant = tmp_path / "plant.json"
    data["parameters"]["tuning"]["f_zero"] *= 2
    plant.write_text(json.dumps(data))
    results = rtl_sim.run(built, logic_bench.MODULE, [name], {logic_bench.PLANT_VARIABLE: str(plant)})
    counted = logic_bench.tally(results, [name])
    assert counted.failures == 1 and counted.broken == 0
    assert results[name].figures["misses"] == ["no lock"]


class Ladder:
    """Sixteen bands 5 % apart from 2.0 GHz, flat in code and temperature."""

    def frequency(self, band, code, temperature):
        return 2.0e9 * 1.05**band


def test_worse_bracket_picks_the_band_with_the_larger_residual():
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
    assert logic_cases.worse_bracket(Ladder(), 1.9e9, 25.0) is None
    assert logic_cases.worse_bracket(Ladder(), 4.5e9, 25.0) is None


class Sloped(Ladder):
    """The ladder with a DAC of +-10 % over the codes."""

    def frequency(self, band, code, temperature):
        return super().frequency(band, code, temperature) * (1 + 0.2 * (code - 512) / 1023)


def test_searched_band_takes_the_nearer_count():
    # counts of 62.06 (band 9) and 65.16 (band 10) around 64, then 63.83 and 67.02 just above band 9
    assert logic_cases.searched_band(Ladder(), 3.2e9, 25.0) == 10
    assert logic_cases.searched_band(Ladder(), 3.11e9, 25.0) == 9
    assert logic_cases.searched_band(Ladder(), 1.5e9, 25.0) == 0
    assert logic_cases.searched_band(Ladder(), 5.0e9, 25.0) == 15


def test_boundary_target_takes_the_nearest_boundary_either_side():
    tuning = Sloped()
    # band 10 balances 3.2 GHz at code 421.3, 26.7 codes above the boundary at 448 and 37.3 below 384
    band, boundary, scale = logic_cases.boundary_target(tuning, 8, 25.0)
    assert (band, boundary) == (10, 448)
    assert scale == pytest.approx(3.2e9 / (2.0e9 * 1.05**10 * (1 - 0.2 * 64 / 1023)), rel=1e-12)
    assert logic_cases.Stepped(tuning, scale).frequency(10, 448, 25.0) == pytest.approx(3.2e9)

    # a tuning 3.2/3.25 as fast balances at code 499.8 of band 10, so the boundary above is the nearer
    band, boundary, scale = logic_cases.boundary_target(logic_cases.Stepped(tuning, 3.2 / 3.25), 8, 25.0)
    assert (band, boundary) == (10, 512)
    assert scale == pytest.approx(3.25e9 / (2.0e9 * 1.05**10), rel=1e-12)


def test_boundary_target_refuses_a_tuning_it_cannot_use():
    class Falling:
        def frequency(self, band, code, temperature):
            return 4.0e9 * 0.95**band

    class Broken:
        def frequency(self, band, code, temperature):
            return math.nan if band == 3 else 3.0e9

    # bands that fall with their number are never the band that the binary search ends in
    with pytest.raises(ValueError, match="no segment boundary"):
        logic_cases.boundary_target(Falling(), 8, 25.0)
    with pytest.raises(ValueError, match="band 3"):
        logic_cases.boundary_target(Broken(), 8, 25.0)


def test_slips_known_answer():
    # a drift to -2400 ps, a slip to -50 ps, a step of 1200 ps that is no slip, then slips either way
    errors = [0.0, -100e-12, -900e-12, -1700e-12, -2400e-12, -50e-12, -1250e-12, -1100e-12, 2400e-12, 2300e-12, -100e-12]
    assert logic_cases.slips(errors) == [5, 8, 10]
    assert logic_cases.slips(errors[::-1]) == [1, 3, 6]
    assert logic_cases.slips([0.0, 1.2e-9, 0.0]) == []
    assert logic_cases.slips([0.0, 1.3e-9, 0.0]) == [1, 2]
    assert logic_cases.slips(iter([0.0, -2.4e-9])) == [1]


def test_slips_refuse_garbled_errors():
    for errors in ([], [0.0], [0.0, math.nan], [0.0, "1p"], [0.0, None]):
        with pytest.raises(ValueError, match="finite"):
            logic_cases.slips(errors)


def sample(index, state=None, code=512, gain_step=0, pump=False):
    # a state is read in STATUS, otherwise CODE is on the bus
    read_address, read_data = (logic_cases.STATUS, (8 << 12) | (state << 4)) if state is not None else (logic_cases.CODE, code)
    return rtl_sim.Sample(index, index * 2.5e-9, 8, code, pump, 8, 0, 0, 0, 0, gain_step, 25.0, read_address, read_data, 0.0, False, 3.2e9)


def test_handover_is_the_first_acquisition_read_after_the_dac_search():
    samples = [sample(0, 1), sample(1, 2, 300), sample(2, 3, 512), sample(3, None, 448), sample(4, 3, 480), sample(5, 4, 470), sample(6, 4, 471)]
    handed = logic_cases.handover(samples)
    assert (handed.index, handed.code) == (5, 470)

    # acquisition before any DAC search, or a DAC search that never ends, hands nothing over
    assert logic_cases.handover([sample(0, 4), sample(1, 3), sample(2, 3)]) is None
    assert logic_cases.handover([sample(0, 3), sample(1, None), sample(2, 7)]) is None
    assert logic_cases.handover([]) is None


def test_step_downs_only_with_the_pump_on():
    steps = [0, 0, 1, 1, 2, 0, 1, 3, 2, 4]
    pumps = [True, True, True, True, True, False, False, True, True, True]
    samples = [sample(index, gain_step=step, pump=pump) for index, (step, pump) in enumerate(zip(steps, pumps))]
    # 1 to 3 rises as the pump comes on, and 3 to 2 is a gear-up
    assert logic_cases.step_downs(samples) == [2, 4, 9]
    assert logic_cases.step_downs(samples[::-1]) == [2]
    assert logic_cases.step_downs(samples[:1]) == []


def test_tally_names_listed_misses():
    results = {
        "slip_512": CaseResult("slip_512", False, "x", record(4, ["only 0 updates at the final gain"])),
        "small_step": CaseResult("small_step", True, "", record(5, [])),
    }
    listed = {"slip_512": "never at the final gain", "small_step": "31 ps"}
    counted = logic_bench.tally(results, ["slip_512", "small_step"], listed)
    # the listed miss is counted apart, and the listed case that passes fails the bench
    assert (counted.failures, counted.listed) == (1, 1)
    assert counted.lines[0] == "case slip_512: listed miss (never at the final gain), 1 of 4 checks: only 0 updates at the final gain"
    assert counted.lines[1] == "case small_step: FAIL, listed as a miss but passes 5 checks, so the list is out of date"
    assert set(logic_bench.LISTED_MISSES) <= set(logic_bench.CASES)

    # a listed case that crashed, or an unlisted one that missed, is a failure
    results = {
        "slip_512": CaseResult("slip_512", False, "boom", record(2, ["could not run: ValueError"], crashed="ValueError")),
        "cold_start": CaseResult("cold_start", False, "x", record(9, ["no lock", "phase error"])),
    }
    counted = logic_bench.tally(results, ["slip_512", "cold_start"], listed)
    assert (counted.failures, counted.listed, counted.broken) == (3, 0, 1)


def decisions_turning(turns, length):
    level = False
    decisions = []
    for position in range(length):
        level ^= position in turns
        decisions.append(level)
    return decisions


def test_ruled_reversals_known_answer():
    # one update without a falling edge at 8, seen with the decision of update 9, and a quiet run of 4 updates
    falls = [1] * 20
    falls[8] = 0
    decisions = decisions_turning({9, 12, 13, 16}, 20)
    assert logic_cases.ruled_reversals(decisions, falls, 1, quiet=4) == {9: "slip", 12: "slip", 13: "after slip", 16: "counts"}

    # a reversal in the update that held the irregular count is dropped, and the count also blocks the next
    # reversal, which a count of two does as a count of none
    decisions = decisions_turning({8, 14, 19}, 20)
    assert logic_cases.ruled_reversals(decisions, falls, 1, quiet=4) == {8: "dropped", 14: "after slip", 19: "counts"}
    falls[8] = 2
    assert logic_cases.ruled_reversals(decisions, falls, 1, quiet=4) == {8: "dropped", 14: "after slip", 19: "counts"}

    # nothing before the first position is ruled, and an irregular count before it arms only from a restart before it
    assert logic_cases.ruled_reversals(decisions, falls, 10, quiet=4) == {14: "counts", 19: "counts"}
    assert logic_cases.ruled_reversals(decisions, falls, 10, quiet=4, restart=1) == {14: "after slip", 19: "counts"}

    # the integrator's own quiet run, and a reversal long after an irregular count that is skipped
    falls = [1] * 200
    falls[100] = 0
    decisions = decisions_turning({70, 164, 170}, 200)
    assert logic_cases.ruled_reversals(decisions, falls, 1) == {70: "counts", 164: "slip", 170: "after slip"}
    decisions = decisions_turning({70, 165, 170}, 200)
    assert logic_cases.ruled_reversals(decisions, falls, 1) == {70: "counts", 165: "after slip", 170: "counts"}

    # counts before the last restart arm nothing, and the restart is the first position unless given
    decisions = decisions_turning({170, 175}, 200)
    assert logic_cases.ruled_reversals(decisions, falls, 150) == {170: "counts", 175: "counts"}
    assert logic_cases.ruled_reversals(decisions, falls, 150, restart=120) == {170: "counts", 175: "counts"}
    assert logic_cases.ruled_reversals(decisions, falls, 150, restart=90) == {170: "after slip", 175: "counts"}


def test_decision_leads_known_answer():
    # counts of none at 20 and of two at 60, seen with the decisions of 21 and 61; reversals at 19, 40 and 64
    falls = [1] * 80
    falls[20], falls[60] = 0, 2
    decisions = decisions_turning({19, 40, 64}, 80)
    assert logic_cases.decision_leads(decisions, falls, 1, 80) == [2, -3]
    assert logic_cases.decision_leads(decisions, falls, 30, 80) == [-3]
    assert logic_cases.decision_leads(decisions, falls, 1, 20) == []
    # the count seen with the reversal's own decision is no lead
    decisions = decisions_turning({21}, 80)
    assert logic_cases.decision_leads(decisions, falls, 1, 40) == [0]


@pytest.mark.parametrize("decisions, falls, first, last", [
    ([False] * 5, [1] * 4, 1, 4),
    ([False] * 5, [1] * 5, 0, 5),
    ([False] * 5, [1] * 5, 3, 3),
    ([False] * 5, [1] * 5, 1, 6),
    ([False] * 5, [1, 1, 0, 1, 1], 1, 5),
])
def test_decision_leads_refuse_garbled_records(decisions, falls, first, last):
    with pytest.raises(ValueError):
        logic_cases.decision_leads(decisions, falls, first, last)


def test_ruled_reversals_refuse_unequal_records():
    with pytest.raises(ValueError, match="5 decisions against 4"):
        logic_cases.ruled_reversals([False] * 5, [1] * 4, 1)
