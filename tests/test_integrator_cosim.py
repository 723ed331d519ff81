import re
import shutil
import subprocess

import pytest

from tayra import integrator

VDD = 0.7
PERIOD = 2.5e-9
FIRST_EDGE = 1e-9
PRESET = 300
LOAD_EDGES = 3


def edge(index: int) -> float:
    return FIRST_EDGE + index * PERIOD


def early_source(toggles: list[int]) -> str:
    if not toggles:
        return "0"
    points = ["0 0"]
    level = 0.0
    for index in toggles:
        points.append(f"{edge(index) + 0.3e-9:.6g} {level:.6g}")
        level = VDD - level
        points.append(f"{edge(index) + 0.32e-9:.6g} {level:.6g}")
    return f"pwl({' '.join(points)})"


def deck(lines: list[str], updates: int, toggles: list[int]) -> str:
    stop = edge(updates) + 1e-9
    load_end = edge(LOAD_EDGES - 1) + 0.3e-9
    text = [
        "integrator co-simulation through d_cosim",
        f"vclock ref 0 pulse(0 {VDD} {FIRST_EDGE:.6g} 20p 20p 1.23n {PERIOD:.6g})",
        f"vearly early 0 {early_source(toggles)}",
        f"vload load 0 pwl(0 {VDD} {load_end:.6g} {VDD} {load_end + 20e-12:.6g} 0)",
        *lines,
        f".tran 1p {stop:.6g}",
    ]

    # code and gain bits before the first edge and between edges
    nodes = [f"code{bit}" for bit in range(integrator.CODE_BITS)] + [f"gain{bit}" for bit in range(integrator.GAIN_BITS)]
    for node in nodes:
        text.append(f".meas tran start_{node} find v({node}) at={FIRST_EDGE - 0.1e-9:.6g}")
        for index in range(updates):
            text.append(f".meas tran {node}_{index} find v({node}) at={edge(index) + PERIOD / 2:.6g}")

    # the first rise of code0 follows the fourth clock edge
    text.append(f".meas tran update_delay trig v(ref) val={VDD / 2} rise={LOAD_EDGES + 1} targ v(code0) val={VDD / 2} rise=1")
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(folder, updates: int, toggles: list[int], enable: bool = True) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH; the integrator co-simulation test needs it")
    compiled = integrator.compile_for_cosim(folder)
    gains = tuple(f"gain{bit}" for bit in range(integrator.GAIN_BITS))
    lines = integrator.cosim_lines(compiled.name, vdd=VDD, preset=PRESET, enable=enable, gains=gains)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "integrator.cir").write_text(deck(lines, updates, toggles))
    run = subprocess.run(["ngspice", "-b", "integrator.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed:\n{log[-3000:]}"
    integrator.check_cosim_log(log)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)}


def levels(measures: dict[str, float], names: list[str]) -> list[float]:
    missing = [name for name in names if name not in measures]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return [measures[name] for name in names]


def word(measures: dict[str, float], label: str, bits: int, node: str) -> int:
    names = [f"start_{node}{bit}" if label == "start" else f"{node}{bit}_{label}" for bit in range(bits)]
    value = 0
    for bit, level in enumerate(levels(measures, names)):
        assert abs(level) < 0.1 * VDD or abs(level - VDD) < 0.1 * VDD, f"{names[bit]} at {level:.3g} V"
        value |= (level > VDD / 2) << bit
    return value


def traces(measures: dict[str, float], updates: int) -> tuple[list[int], list[int]]:
    codes = []
    for index in range(updates):
        names = [f"code{bit}_{index}" for bit in range(integrator.CODE_BITS)]
        codes.append(integrator.code_from_levels(levels(measures, names), VDD))
    gains = [word(measures, str(index), integrator.GAIN_BITS, "gain") for index in range(updates)]
    return codes, gains


def expected(updates: int, toggles: list[int], enable: bool = True) -> tuple[list[int], list[int]]:
    """Codes and gain steps after each edge: 6 fraction bits, L = 2, a step down in the update after each reversal
    (regular is tied high), by the new gain at the first after the load and to the last two turning points'
    midpoint after it, except into the final step."""
    gain_of = (64, 16, 4, 2, 1)
    final_step = len(gain_of) - 1
    accumulator, residue, step = PRESET * 64, 0, 0
    turn, turn_new, turn_valid, pending = PRESET * 64, PRESET * 64, False, False
    codes, steps = [], []
    for index in range(updates):
        late = sum(1 for toggle in toggles if toggle <= index - 3) % 2 == 0
        reversal = index > LOAD_EDGES and (late != (sum(1 for toggle in toggles if toggle <= index - 4) % 2 == 0))
        if index < LOAD_EDGES:
            accumulator, residue, turn, turn_valid = PRESET * 64, 0, PRESET * 64, False
        elif enable:
            confirmed, pending = pending, reversal
            jump = False
            if confirmed and step < integrator.GAIN_FLOOR:
                step += 1
                jump = turn_valid and step != final_step
            midpoint = (turn + turn_new) // 2
            if confirmed:
                turn, turn_valid = turn_new, True
            if reversal:
                turn_new = accumulator
            accumulator = midpoint if jump else accumulator + (gain_of[step] if late else -gain_of[step])
        total = residue + accumulator % 64
        residue = total % 64
        codes.append(accumulator // 64 + total // 64)
        steps.append(step)
    return codes, steps


def test_expected_by_hand():
    # six updates rising 1 LSB to 306, the reversal down 1 LSB to 305, then 1/4 LSB an update down once the gain
    # has stepped: accumulator 304 3/4 and 304 1/2 with the modulator's residues 48 and 16 (carry)
    codes, steps = expected(12, [6])
    assert codes == [300, 300, 300, 301, 302, 303, 304, 305, 306, 305, 304, 305]
    assert steps == [0] * 10 + [1] * 2

    # down to 304 1/4, the second reversal up 1/4 LSB to 304 1/2, then the step-down lands on 305 1/8, the midpoint
    # of the turning points 306 and 304 1/4, and moves 1/16 LSB an update up
    codes, steps = expected(16, [6, 10])
    assert steps == [0] * 10 + [1] * 4 + [2] * 2
    assert codes[12:] == [304, 305, 305, 305]


def test_late_raises_then_steps_down(tmp_path):
    updates = 20
    toggles = [8, 13]
    measures = simulate(tmp_path, updates, toggles)
    codes, gains = traces(measures, updates)
    print("codes", codes, "gain steps", gains, "update delay", measures.get("update_delay"))

    assert word(measures, "start", integrator.CODE_BITS, "code") == 512, "reset code is not 512"
    assert word(measures, "start", integrator.GAIN_BITS, "gain") == 0, "reset gain step is not 0"
    assert (codes, gains) == expected(updates, toggles)

    # the code settles at the bridges within a few tens of ps of the clock edge
    assert "update_delay" in measures, "ngspice printed no update_delay"
    assert 2e-12 < measures["update_delay"] < 40e-12, f"code moved {measures['update_delay']:.3g} s after the edge"


def test_enable_low_holds(tmp_path):
    updates = 10
    toggles = [5]
    measures = simulate(tmp_path, updates, toggles, enable=False)
    codes, gains = traces(measures, updates)
    print("codes", codes, "gain steps", gains)
    assert codes == [PRESET] * updates and gains == [0] * updates
    assert (codes, gains) == expected(updates, toggles, enable=False)


def test_lines_order_and_levels():
    lines = integrator.cosim_lines("run.vvp", preset=1, reset="rst_n", vdd="vdd")
    instance = next(line for line in lines if line.startswith("aintegrator "))
    inputs = instance.split("]")[0].split("[")[1].split()
    outputs = instance.split("]")[1].split("[")[1].split()
    high, low = "integrator_digital_high", "integrator_digital_low"
    # clk, rst_n, enable, restart, early, regular, load, preset[9:0] and gain_floor[2:0] = 4
    assert inputs[:7] == ["integrator_digital_clk", "integrator_digital_rst_n", high, low, "integrator_digital_early", high,
                          "integrator_digital_load"]
    assert inputs[7:] == [low] * 9 + [high] + [high, low, low]
    assert outputs == [f"integrator_digital_code{bit}" for bit in reversed(range(10))] + [
        "integrator_digital_gain2", "integrator_digital_gain1", "integrator_digital_gain0"]
    assert not any(line.startswith("aintegrator_gain ") for line in lines)
    assert not any(line.startswith("v") for line in lines), "a reset source was added beside the reset node"
    assert any("in_low={(vdd)/2}" in line and "in_high={(vdd)/2}" in line for line in lines)
    assert any("out_high={vdd}" in line and "t_rise=15p" in line for line in lines)


@pytest.mark.parametrize("name", ["Run.vvp", "/tmp/Folder/run.vvp", "run folder.vvp"])
def test_lines_refuse_path(name):
    with pytest.raises(ValueError):
        integrator.cosim_lines(name)


def test_lines_enable_and_gains():
    lines = integrator.cosim_lines("run.vvp", enable=False, gains=("g0", "g1", "g2"))
    instance = next(line for line in lines if line.startswith("aintegrator "))
    assert instance.split("]")[0].split("[")[1].split()[2] == "integrator_digital_low"
    assert ("aintegrator_gain [integrator_digital_gain0 integrator_digital_gain1 integrator_digital_gain2] [g0 g1 g2] "
            "integrator_output") in lines


def test_lines_refuse_preset_and_gains():
    with pytest.raises(ValueError):
        integrator.cosim_lines("run.vvp", preset=1024)
    with pytest.raises(ValueError):
        integrator.cosim_lines("run.vvp", gains=("g0",))
    with pytest.raises(ValueError):
        integrator.cosim_lines("run.vvp", gains=("g0", "g1"))


def test_code_from_levels():
    assert integrator.code_from_levels([0.7, 0, 0, 0, 0, 0, 0, 0, 0, 0.68], 0.7) == 513
    assert integrator.code_from_levels([0, 0.7, 0.7, 0, 0, 0, 0, 0, 0, 0], 0.7) == 6
    assert integrator.code_from_levels([0, 0, 0, 0, 0, 0, 0, 0, 0.7, 0.7], 0.7) == 768
    with pytest.raises(ValueError):
        integrator.code_from_levels([0.35] + [0.0] * 9, 0.7)
    with pytest.raises(ValueError):
        integrator.code_from_levels([0.0] * 9, 0.7)


def test_cosim_log_faults():
    integrator.check_cosim_log("Initial Transient Solution\ncode_0_0 = 0\n")
    for text in (
        "run.vvp: Unable to open input file.\n",
        "Instance: aintegrator   Message: Warning: mismatched XSPICE/co-simulator input counts: 15/0.\n",
        "Error: VVP input file 12.0 can not be run with run time version 13.0 (stable)\n",
    ):
        with pytest.raises(RuntimeError):
            integrator.check_cosim_log(text)


def test_cosim_log_desync():
    integrator.check_cosim_log("Initial Transient Solution\nInstance: aintegrator   Message: code 512\ncode_0_0 = 0\n")
    line = "Instance: aintegrator   Message: XSPICE time is behind vtime:"
    text = f"Initial Transient Solution\n{line}\nXSPICE 9.226e-08\nCosim  9.227e-08\ncode_0_0 = 0\n"
    with pytest.raises(RuntimeError, match=re.escape(line)):
        integrator.check_cosim_log(text)
