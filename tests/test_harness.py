import dataclasses
import json
import multiprocessing
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import cocotb
import pytest

from tayra import logic_bench, rtl_sim
from tayra.model import T_REF, Plant, Update
from tayra.rtl_sim import Layout

MODULE = Path(__file__).stem
HALF_VARIABLE = "TAYRA_TEST_HALF_PS"
DELAY_VARIABLE = "TAYRA_TEST_DELAY_PS"
COUNT = 6
WIDTHS = {
    "bus_address": 4, "bus_write_data": 16, "bus_read_data": 16, "bias_enable": 1, "pump_enable": 1, "band": 4,
    "code": 10, "divide": 4, "locked": 1, "tracking": 1, "lock_lost": 1, "cal_failed": 1, "gain_step": 3,
}


# plants and probes in the simulator

class FixedPlant:
    """Feedback at a fixed period whatever the band and code, in whole picoseconds of the plant's own time."""

    def __init__(self, half_ps: int, phase_ps: int = 100):
        self.half_ps = half_ps
        self.next_ps = phase_ps
        self.level = 1
        self.index = 0

    def update(self, band, code, pump, temperature=None):
        start_ps = self.index * rtl_sim.REFERENCE_PS
        feedback = []
        while self.next_ps < start_ps + rtl_sim.REFERENCE_PS:
            feedback.append(((self.next_ps - start_ps) * 1e-12, self.level))
            self.level ^= 1
            self.next_ps += self.half_ps
        self.index += 1
        return Update(0.0, False, 0.5e12 / self.half_ps, feedback)


class CrowdedPlant:
    """Two pulses a period, each of two transitions that round to the same picosecond."""

    def __init__(self):
        self.index = 0

    def update(self, band, code, pump, temperature=None):
        self.index += 1
        return Update(0.0, self.index % 3 == 0, 800e6, [(0.1e-12, 1), (0.4e-12, 0), (1000.2e-12, 1), (1000.4e-12, 0)])


class Stepped:
    def __init__(self, tuning):
        self.tuning = tuning
        self.scale = 1.0

    def frequency(self, band, code, temperature):
        return self.scale * self.tuning.frequency(band, code, temperature)


def port_values(dut) -> dict:
    return {name: int(getattr(dut.core, name).value) for name in rtl_sim.OUTPUTS}


class Comparison:
    """Checks every sample against the logic's own ports and keeps the values each output took."""

    def __init__(self, dut, driver):
        self.dut = dut
        self.driver = driver
        self.mismatches = []
        self.seen = {name: set() for name in rtl_sim.OUTPUTS}

    def __call__(self, sample):
        ports = port_values(self.dut)
        vector = self.driver.layout.unpack_outputs(self.driver.outputs.value.to_unsigned())
        taken = {"band": sample.band, "code": sample.code, "pump_enable": int(sample.pump), "divide": sample.divide,
                 "locked": sample.locked, "tracking": sample.tracking, "lock_lost": sample.lock_lost, "cal_failed": sample.cal_failed,
                 "gain_step": sample.gain_step, "bus_read_data": sample.read_data}
        for name, value in ports.items():
            self.seen[name].add(value)
            if vector[name] != value or taken.get(name, value) != value:
                self.mismatches.append((sample.index, name, vector[name], value))

    def figures(self):
        return {"mismatches": self.mismatches[:5], "seen": {name: sorted(values)[:8] for name, values in self.seen.items()}}


async def until_ps(moment: int) -> None:
    from cocotb.simtime import get_sim_time
    from cocotb.triggers import Timer

    now = round(get_sim_time("ps"))
    assert moment > now, f"probe at {moment} ps, simulated time already {now} ps"
    await Timer(moment - now, unit="ps")


def levels(dut) -> dict:
    return {name: int(getattr(dut, name).value) for name in ("clk", "fb", "early", *rtl_sim.HELD)}


@cocotb.test()
async def harness_timing(dut):
    layout = rtl_sim.layout_from_environment()
    seen = {}

    async def probe(moment: int) -> None:
        # a timer wakes at the start of its step, so a probe sees what the step before left
        await until_ps(moment)
        seen[moment] = levels(dut)

    idle = {name: 0 for name in rtl_sim.HELD}
    dut.inputs.value = layout.pack(idle, 0, 20, 0, 1, ())
    await until_ps(1251)
    seen["reset_vector"] = layout.unpack_outputs(dut.outputs.value.to_unsigned())
    seen["reset_ports"] = port_values(dut)

    first = {"rst_n": 1, "bus_write": 1, "bus_address": 0b1011, "bus_write_data": 0xA5C3}
    dut.inputs.value = layout.pack(first, 1, 20, 1, 1, [(3, 1), (1250, 0), (2600, 1), (2601, 0)])
    for moment in (1253, 1254, 1270, 1271, 2500, 2501):
        await probe(moment)
    await until_ps(3751)
    second = {"rst_n": 1, "bus_write": 0, "bus_address": 0b0110, "bus_write_data": 0x0F0F}
    dut.inputs.value = layout.pack(second, 0, 20, 0, 1, [(301, 1), (1400, 0), (2700, 1)])
    for moment in (3770, 3771, 3850, 3851, 3852, 4051, 4052, 5000, 5001, 5150, 5151):
        await probe(moment)

    # a second driver drops the first one's transition at 6450 ps
    await until_ps(6251)
    dut.inputs.value = layout.pack(idle, 0, 20, 0, 2, ())
    for moment in (6252, 6451, 7501):
        await probe(moment)
    rtl_sim.write_figures("harness_timing", {str(moment): values for moment, values in seen.items()})


@cocotb.test()
async def harness_refuses_disorder(dut):
    layout = rtl_sim.layout_from_environment()
    idle = {name: 0 for name in rtl_sim.HELD}
    dut.inputs.value = layout.pack(idle, 0, 20, 0, 1, ())
    await until_ps(1251)
    dut.inputs.value = layout.pack(idle, 0, 20, 1, 1, [(100, 1), (50, 0)])
    await until_ps(3751)


@cocotb.test()
async def fixed_feedback(dut):
    from tayra.logic_cases import Record

    record = Record("fixed_feedback")
    driver = rtl_sim.HarnessDriver(dut, FixedPlant(int(os.environ[HALF_VARIABLE])), counter_delay=int(os.environ[DELAY_VARIABLE]) * 1e-12)
    record.drivers.append(driver)
    comparison = Comparison(dut, driver)
    samples = []
    driver.hooks += [samples.append, comparison]
    await driver.reset()
    driver.select(COUNT)
    await driver.run(4000)
    record.figures["counts"] = sorted({sample.read_data for sample in samples if sample.read_address == COUNT})
    record.figures["first"] = [samples[0].band, samples[0].code, samples[0].divide, samples[0].locked, samples[0].read_data]
    record.figures["rate"] = driver.rate()
    record.figures["wall"] = driver.wall
    record.figures.update(comparison.figures())
    record.save()


@cocotb.test()
async def crowded_feedback(dut):
    driver = rtl_sim.HarnessDriver(dut, CrowdedPlant(), temperature=lambda now: 25.0 + now * 1e6, clock_to_q=300e-12)
    samples = []
    driver.hooks.append(samples.append)
    await driver.reset()
    driver.select(COUNT)
    await driver.run(700)
    written = driver.layout.unpack_inputs(driver.inputs.value.to_unsigned())
    rtl_sim.write_figures("crowded_feedback", {
        "counts": sorted({sample.read_data for sample in samples if sample.read_address == COUNT}),
        "temperatures": [samples[0].temperature, samples[-1].temperature, samples[-1].time],
        "written": {name: written[name] for name in ("early", "early_offset", "generation", "count", "transitions")},
    })


@cocotb.test()
async def lock_and_jump(dut):
    measured = logic_bench.load_plant()
    tuning = Stepped(measured.tuning)
    parameters = dataclasses.replace(measured, tuning=tuning, high_fraction=0.5)
    driver = rtl_sim.HarnessDriver(dut, Plant(parameters, 8, 25.0, 0.1 * T_REF))
    comparison = Comparison(dut, driver)
    driver.hooks.append(comparison)
    await driver.reset()
    driver.select(5)
    locked = await driver.run(6000, until=lambda sample: sample.locked == 1)
    await driver.run(300)
    tuning.scale = 1.06
    lost = await driver.run(2000, until=lambda sample: sample.lock_lost == 1)
    rtl_sim.write_figures("lock_and_jump", {"locked_at": locked.index if locked.locked else None, "lost_at": lost.index if lost.lock_lost else None,
                                            **comparison.figures()})


# known answers outside the simulator

def test_ports_of_the_logic():
    found = rtl_sim.ports()
    assert [port.name for port in found][:3] == ["clk", "rst_n", "fb"]
    assert {port.name: port.width for port in found if port.direction == "output"} | {"bus_address": 4, "bus_write_data": 16} == WIDTHS
    layout = Layout.of(found)
    assert layout.input_bits == 1 + 1 + 4 + 16 + 1 + 16 + 1 + 8 + 5 + 16 + 16 * 16
    assert layout.output_bits == 16 + 1 + 1 + 4 + 10 + 4 + 1 + 1 + 1 + 1 + 3
    assert layout.parameters()["CODE_BITS"] == 10 and layout.parameters()["GAIN_STEP_BITS"] == 3


def write_logic(folder: Path, ports_text: str) -> Path:
    folder.mkdir(exist_ok=True)
    (folder / "tayra_logic.sv").write_text(f"module tayra_logic (\n{ports_text}\n);\nendmodule\n")
    return folder


def test_ports_that_grow_or_do_not_fit(tmp_path):
    declarations = [f"    {'output' if name not in ('bus_address', 'bus_write_data') else 'input'} logic [{width - 1}:0] {name}" if width > 1
                    else f"    output logic {name}" for name, width in WIDTHS.items()]
    inputs = ["    input  logic clk", "    // reset and bus\n    input  logic rst_n", "    input  logic fb", "    input  logic early", "    input  logic bus_write"]
    wider = [line.replace("[2:0] gain_step", "[3:0] gain_step") for line in declarations]
    layout = Layout.of(rtl_sim.ports(write_logic(tmp_path / "wider", ",\n".join(inputs + wider))))
    assert layout.widths["gain_step"] == 4 and layout.parameters()["GAIN_STEP_BITS"] == 4
    assert layout.output_bits == 44

    status = ",\n".join(inputs + declarations + ["    output logic status"])
    with pytest.raises(RuntimeError, match="status"):
        Layout.of(rtl_sim.ports(write_logic(tmp_path / "status", status)))
    with pytest.raises(RuntimeError, match="locked is 2 bits"):
        Layout.of(rtl_sim.ports(write_logic(tmp_path / "locked", ",\n".join(inputs + [line.replace("logic locked", "logic [1:0] locked") for line in declarations]))))
    with pytest.raises(RuntimeError, match="not understood"):
        rtl_sim.ports(write_logic(tmp_path / "parameter", ",\n".join(inputs + [line.replace("[9:0]", "[WIDTH-1:0]") for line in declarations])))
    with pytest.raises(RuntimeError, match="no tayra_logic.sv"):
        rtl_sim.ports(tmp_path / "empty")


def test_input_vector_places_every_field():
    layout = Layout.of(rtl_sim.ports())
    held = {"rst_n": 1, "bus_write": 0, "bus_address": 0b1011, "bus_write_data": 0xA5C3}
    transitions = [(3, 1), (1253, 0), (2600, 1)]
    word = layout.pack(held, 1, 20, 1, 0x5A, transitions)

    # rst_n, bus_write, bus_address, bus_write_data, early, early_offset, parity, generation, count, levels, offsets
    expected = (1 | 0 << 1 | 0b1011 << 2 | 0xA5C3 << 6 | 1 << 22 | 20 << 23 | 1 << 39 | 0x5A << 40 | 3 << 48
                | 0b101 << 53 | 3 << 69 | 1253 << 85 | 2600 << 101)
    assert word == expected
    fields = layout.unpack_inputs(word)
    assert fields["transitions"] == transitions
    assert {name: fields[name] for name in held} == held
    assert (fields["early"], fields["early_offset"], fields["parity"], fields["generation"], fields["count"]) == (1, 20, 1, 0x5A, 3)
    assert layout.pack({**held, "rst_n": 0, "bus_write": 1}, 1, 20, 1, 0x5A, transitions) == expected - 1 + 2

    for bad in ({**held, "bus_address": 16}, {**held, "bus_write_data": -1}):
        with pytest.raises(ValueError, match="does not fit"):
            layout.pack(bad, 0, 20, 0, 1, ())
    for offsets in ([(0, 1)], [(1 << 16, 1)]):
        with pytest.raises(ValueError, match="outside"):
            layout.pack(held, 0, 20, 0, 1, offsets)
    with pytest.raises(ValueError, match="17 feedback transitions"):
        layout.pack(held, 0, 20, 0, 1, [(index + 1, index & 1) for index in range(17)])
    with pytest.raises(ValueError, match="early offset"):
        layout.pack(held, 0, 0, 0, 1, ())


def test_output_vector_places_every_field():
    layout = Layout.of(rtl_sim.ports())
    values = {"bus_read_data": 0x8421, "bias_enable": 1, "pump_enable": 0, "band": 11, "code": 613, "divide": 9,
              "locked": 0, "tracking": 1, "lock_lost": 1, "cal_failed": 0, "gain_step": 4}
    word = 0x8421 | 1 << 16 | 0 << 17 | 11 << 18 | 613 << 22 | 9 << 32 | 0 << 36 | 1 << 37 | 1 << 38 | 0 << 39 | 4 << 40
    assert layout.unpack_outputs(word) == values


# the harness in the simulator

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the harness cannot be built")
    folder = tmp_path_factory.mktemp("harness")
    return rtl_sim.build(folder)


def feedback_run(folder, build, half_ps, delay_ps=0):
    return rtl_sim.run(folder, MODULE, ["fixed_feedback"], {HALF_VARIABLE: str(half_ps), DELAY_VARIABLE: str(delay_ps)}, build=build)


def test_harness_timing(built, tmp_path):
    results = rtl_sim.run(tmp_path, MODULE, ["harness_timing"], build=built)
    assert results["harness_timing"].passed, results["harness_timing"].message
    seen = results["harness_timing"].figures

    # reset state read through the output vector
    assert seen["reset_vector"] == seen["reset_ports"]
    assert (seen["reset_vector"]["band"], seen["reset_vector"]["code"], seen["reset_vector"]["divide"]) == (8, 512, 8)

    # feedback at the offsets from each rising edge, also past the period's end, and early a clock-to-q after it
    fb = {int(moment): values["fb"] for moment, values in seen.items() if moment.isdigit()}
    assert fb == {1253: 0, 1254: 1, 1270: 1, 1271: 1, 2500: 1, 2501: 0, 3770: 0, 3771: 0, 3850: 0, 3851: 1, 3852: 0,
                  4051: 0, 4052: 1, 5000: 1, 5001: 1, 5150: 1, 5151: 0, 6252: 0, 6451: 0, 7501: 0}
    assert [seen[str(moment)]["early"] for moment in (1270, 1271, 3770, 3771)] == [0, 1, 1, 0]

    # the bus changes at the falling edge, a new driver at once
    assert {name: seen["2500"][name] for name in rtl_sim.HELD} == {"rst_n": 0, "bus_write": 0, "bus_address": 0, "bus_write_data": 0}
    assert {name: seen["2501"][name] for name in rtl_sim.HELD} == {"rst_n": 1, "bus_write": 1, "bus_address": 0b1011, "bus_write_data": 0xA5C3}
    assert {name: seen["5001"][name] for name in rtl_sim.HELD} == {"rst_n": 1, "bus_write": 0, "bus_address": 0b0110, "bus_write_data": 0x0F0F}
    assert seen["5000"]["bus_address"] == 0b1011
    assert seen["6252"]["rst_n"] == 0
    assert (seen["2500"]["clk"], seen["2501"]["clk"], seen["3771"]["clk"]) == (1, 0, 1)


def test_harness_refuses_transitions_out_of_order(built, tmp_path):
    try:
        results = rtl_sim.run(tmp_path, MODULE, ["harness_refuses_disorder"], build=built)
    except RuntimeError as error:
        assert "left no results" in str(error)
    else:
        assert not results["harness_refuses_disorder"].passed
    assert "feedback transition at 1300 ps after 1350 ps" in (tmp_path / rtl_sim.TEST_LOG).read_text()


def test_fixed_feedback_counts_and_rate(built, tmp_path):
    # 64 and 256 reference periods of 2500 ps hold 80 and 320 feedback periods of 2000 ps, also with
    # the transitions delayed past the period's end
    for delay_ps in (0, 2400):
        results = feedback_run(tmp_path / str(delay_ps), built, 1000, delay_ps)
        result = results["fixed_feedback"]
        assert result.passed, result.message
        figures = result.figures
        assert set(figures["counts"]) - {0} <= {80, 320} and set(figures["counts"]) - {0}, figures["counts"]
        assert figures["first"] == [8, 512, 8, 0, 0]
        assert figures["mismatches"] == []
        assert figures["seen"]["cal_failed"] == [0, 1] and figures["seen"]["locked"] == [0]

        # the rate a bench prints is the updates over the driver's seconds
        assert figures["updates"] == 8 + 4000
        assert figures["driver_seconds"] == pytest.approx(figures["wall"]) and figures["wall"] > 0
        assert figures["rate"] == pytest.approx(figures["updates"] / figures["wall"])


def test_transitions_on_one_picosecond_neither_merge_nor_reorder(built, tmp_path):
    results = rtl_sim.run(tmp_path, MODULE, ["crowded_feedback"], build=built)
    result = results["crowded_feedback"]
    assert result.passed, result.message
    figures = result.figures

    # two falling edges a period, 128 and 512 in the windows of 64 and 256 periods
    assert set(figures["counts"]) - {0} <= {128, 512} and set(figures["counts"]) - {0}, figures["counts"]
    assert figures["written"]["transitions"] == [[1, 1], [2, 0], [1000, 1], [1001, 0]]
    assert (figures["written"]["early_offset"], figures["written"]["count"], figures["written"]["generation"]) == (300, 4, 1)
    first, last, moment = figures["temperatures"]
    assert first == pytest.approx(25.0 + 1.25e-9 * 1e6) and last == pytest.approx(25.0 + moment * 1e6)


def test_outputs_follow_the_logic_through_lock_and_loss(built, tmp_path):
    results = rtl_sim.run(tmp_path, MODULE, ["lock_and_jump"], {logic_bench.PLANT_VARIABLE: str(logic_bench.PLANT_FILE)}, build=built)
    result = results["lock_and_jump"]
    assert result.passed, result.message
    figures = result.figures
    assert figures["locked_at"] is not None and figures["lost_at"] is not None
    assert figures["mismatches"] == []
    seen = figures["seen"]
    assert all(len(seen[name]) >= 2 for name in ("band", "code", "pump_enable", "locked", "lock_lost", "gain_step", "bus_read_data", "bias_enable"))
    assert seen["cal_failed"] == [0] and seen["divide"] == [8]


def test_runs_side_by_side_on_one_build(built, tmp_path):
    # 2000 and 1600 ps feedback periods, one process each
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(2, mp_context=context) as pool:
        runs = [pool.submit(feedback_run, tmp_path / str(half_ps), built, half_ps) for half_ps in (1000, 800)]
        slow, fast = (run.result()["fixed_feedback"] for run in runs)
    assert slow.passed and fast.passed, (slow.message, fast.message)
    assert set(slow.figures["counts"]) - {0} <= {80, 320}
    assert set(fast.figures["counts"]) - {0} <= {100, 400}
    assert set(fast.figures["counts"]) - {0}


def test_missing_or_garbled_build_raises(built, tmp_path):
    with pytest.raises(RuntimeError, match="no build"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], build=tmp_path / "nothing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(RuntimeError, match="no build"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], build=tmp_path / "empty")

    copy = tmp_path / "copy"
    copy.mkdir()
    record = json.loads((built / rtl_sim.RECORD_NAME).read_text())
    shutil.copy2(built / rtl_sim.HARNESS_TOP, copy / rtl_sim.HARNESS_TOP)
    (copy / rtl_sim.RECORD_NAME).write_text("{\"top\": \"tayra_logic\", ")
    with pytest.raises(RuntimeError, match="not readable"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], build=copy)

    name = next(iter(record["sources"]))
    (copy / rtl_sim.RECORD_NAME).write_text(json.dumps({**record, "sources": {**record["sources"], name: "0" * 64}}))
    with pytest.raises(RuntimeError, match="older than"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], build=copy)

    (copy / rtl_sim.RECORD_NAME).write_text(json.dumps(record))
    (copy / rtl_sim.HARNESS_TOP).write_bytes(b"\x7fELF garbled")
    with pytest.raises(RuntimeError, match="left no results"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], {HALF_VARIABLE: "1000", DELAY_VARIABLE: "0"}, build=copy)
    (copy / rtl_sim.HARNESS_TOP).unlink()
    with pytest.raises(RuntimeError, match=f"no {rtl_sim.HARNESS_TOP}"):
        rtl_sim.run(tmp_path / "run", MODULE, ["fixed_feedback"], build=copy)


def test_the_build_finds_this_python_first(monkeypatch):
    monkeypatch.setenv("PATH", "/usr/bin:/bin")
    with rtl_sim._interpreter_first():
        assert Path(shutil.which("python3")).parent == Path(sys.executable).parent
    assert os.environ["PATH"] == "/usr/bin:/bin"


def test_a_broken_logic_fails_the_build(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(rtl_sim.RTL, rtl)
    path = rtl / "tayra_regs.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RuntimeError, match="could not build"):
        rtl_sim.build(tmp_path / "broken", rtl)
    with pytest.raises(RuntimeError, match="no harness"):
        rtl_sim.build(tmp_path / "broken", harness=tmp_path / "missing_harness.sv")
