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


def deck(lines: list[str], updates: int, early_after: int | None) -> str:
    stop = edge(updates) + 1e-9
    early = "0" if early_after is None else f"pwl(0 0 {edge(early_after) + 0.3e-9:.6g} 0 {edge(early_after) + 0.32e-9:.6g} {VDD})"
    load_end = edge(LOAD_EDGES - 1) + 0.3e-9
    text = [
        "integrator co-simulation through d_cosim",
        f"vclock ref 0 pulse(0 {VDD} {FIRST_EDGE:.6g} 20p 20p 1.23n {PERIOD:.6g})",
        f"vearly early 0 {early}",
        f"vload load 0 pwl(0 {VDD} {load_end:.6g} {VDD} {load_end + 20e-12:.6g} 0)",
        *lines,
        f".tran 1p {stop:.6g}",
    ]

    # code bits before the first edge and between edges
    for bit in range(integrator.CODE_BITS):
        text.append(f".meas tran start_{bit} find v(code{bit}) at={FIRST_EDGE - 0.1e-9:.6g}")
        for index in range(updates):
            text.append(f".meas tran code_{index}_{bit} find v(code{bit}) at={edge(index) + PERIOD / 2:.6g}")

    # the first rise of code0 follows the fourth clock edge
    text.append(f".meas tran update_delay trig v(ref) val={VDD / 2} rise={LOAD_EDGES + 1} targ v(code0) val={VDD / 2} rise=1")
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(folder, updates: int, early_after: int | None, locked: bool) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH; the integrator co-simulation test needs it")
    compiled = integrator.compile_for_cosim(folder)
    lines = integrator.cosim_lines(compiled.name, vdd=VDD, preset=PRESET, locked=locked)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "integrator.cir").write_text(deck(lines, updates, early_after))
    run = subprocess.run(["ngspice", "-b", "integrator.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed:\n{log[-3000:]}"
    integrator.check_cosim_log(log)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)}


def codes(measures: dict[str, float], updates: int) -> tuple[int, list[int]]:
    def read(prefix: str) -> int:
        names = [f"{prefix}_{bit}" for bit in range(integrator.CODE_BITS)]
        missing = [name for name in names if name not in measures]
        assert not missing, f"ngspice printed no {', '.join(missing)}"
        return integrator.code_from_levels([measures[name] for name in names], VDD)

    return read("start"), [read(f"code_{index}") for index in range(updates)]


def test_late_raises_and_early_lowers(tmp_path):
    updates = 17
    measures = simulate(tmp_path, updates, early_after=8, locked=False)
    start, trace = codes(measures, updates)
    print("reset", start, "codes", trace, "update delay", measures.get("update_delay"))

    # preset on the load edges, then +1 an update, then -1 three updates after the early decision
    expected = [PRESET if index < LOAD_EDGES else PRESET + index - LOAD_EDGES + 1 for index in range(11)]
    expected += [expected[-1] - step for step in range(1, updates - 10)]
    assert start == 512, f"reset code {start}, expected 512"
    assert trace == expected, f"codes {trace}, expected {expected}"

    # the code settles at the bridges within a few tens of ps of the clock edge
    assert "update_delay" in measures, "ngspice printed no update_delay"
    assert 2e-12 < measures["update_delay"] < 40e-12, f"code moved {measures['update_delay']:.3g} s after the edge"


def test_locked_gain(tmp_path):
    updates = 42
    measures = simulate(tmp_path, updates, early_after=None, locked=True)
    _, trace = codes(measures, updates)
    print("codes", trace)

    # 2 fraction units an update after the load, within 1/16 LSB over 16 updates
    assert trace[:LOAD_EDGES] == [PRESET] * LOAD_EDGES, f"load gave {trace[:LOAD_EDGES]}"
    steps = [after - before for before, after in zip(trace, trace[1:])]
    assert all(step in (-1, 0, 1) for step in steps), f"locked code stepped by more than 1 LSB: {trace}"
    assert trace[-1] in (PRESET + 1, PRESET + 2), f"locked code ended at {trace[-1]}, expected {PRESET + 1} or {PRESET + 2}"
    mean_last = sum(trace[-16:]) / 16
    expected = PRESET + sum(index - LOAD_EDGES + 1 for index in range(updates - 16, updates)) * 2 / 64 / 16
    assert abs(mean_last - expected) < 0.1, f"mean of the last 16 codes {mean_last:.3f}, expected {expected:.3f}"


def test_lines_order_and_levels():
    lines = integrator.cosim_lines("run.vvp", preset=1, locked=True, reset="rst_n", vdd="vdd")
    instance = next(line for line in lines if line.startswith("aintegrator "))
    inputs = instance.split("]")[0].split("[")[1].split()
    assert inputs[3] == "integrator_digital_high" and inputs[-1] == "integrator_digital_high"
    assert inputs[5:-1] == ["integrator_digital_low"] * 9
    assert not any(line.startswith("v") for line in lines), "a reset source was added beside the reset node"
    assert any("in_low={(vdd)/2}" in line and "in_high={(vdd)/2}" in line for line in lines)
    assert any("out_high={vdd}" in line and "t_rise=15p" in line for line in lines)


@pytest.mark.parametrize("name", ["Run.vvp", "/tmp/Folder/run.vvp", "run folder.vvp"])
def test_lines_refuse_path(name):
    with pytest.raises(ValueError):
        integrator.cosim_lines(name)


def test_lines_refuse_preset():
    with pytest.raises(ValueError):
        integrator.cosim_lines("run.vvp", preset=1024)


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
