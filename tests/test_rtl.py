import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tayra import reset_test
from test_integrator import bench_verdict

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
NO_LATCHES = "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR* t:$sr"
SLIP_LINE = re.compile(r"slip (.+): lock_lost at window (\d+)")
SLIP_CASES = {"255 after the claim": 2, "257 after the claim": 2, "255 after a 257": 3, "257 after a 255": 3}


def run_bench(folder, top: str, modules: list[str], helpers: tuple[str, ...] = ()) -> str:
    sources = [RTL / f"{module}.sv" for module in modules]
    sources += [CASES / f"{helper}.sv" for helper in ("tb_checks", *helpers)] + [CASES / f"{top}.sv"]
    output = reset_test.simulate(sources, folder, top)
    passed, line = bench_verdict(output)
    assert passed, f"{line}\n{output}"
    return output


def test_freq_count_bench(tmp_path):
    output = run_bench(tmp_path, "tb_freq_count", ["tayra_freq_count"], ("tb_feedback_clock",))
    print(output)


def test_search_bench(tmp_path):
    output = run_bench(tmp_path, "tb_search", ["tayra_search"])
    print(output)


def slip_windows(output: str) -> dict[str, int]:
    """Windows of each slip case up to lock_lost; raise on a case missing, repeated or unreadable."""
    windows = {}
    for line in output.splitlines():
        if not line.startswith("slip"):
            continue
        match = SLIP_LINE.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"unreadable slip line {line!r}")
        if match[1] in windows:
            raise ValueError(f"slip case {match[1]!r} reported twice")
        windows[match[1]] = int(match[2])
    missing = sorted(set(SLIP_CASES) - set(windows))
    if missing:
        raise ValueError(f"slip cases not reported: {missing}")
    return windows


def test_slip_windows_read():
    lines = "".join(f"slip {case}: lock_lost at window {windows}\n" for case, windows in SLIP_CASES.items())
    assert slip_windows("VERDICT PASS 3 checks\n" + lines) == SLIP_CASES


@pytest.mark.parametrize("output", [
    "",
    "slip 255 after the claim: lock_lost at window 3\n",
    "".join(f"slip {case}: lock_lost at window 3\n" for case in SLIP_CASES) + "slip 255 after the claim: lock_lost at window 3\n",
    "".join(f"slip {case}: lock_lost at window x\n" for case in SLIP_CASES),
])
def test_slip_windows_refuse(output):
    with pytest.raises(ValueError):
        slip_windows(output)


def test_lock_detect_bench(tmp_path):
    output = run_bench(tmp_path, "tb_lock_detect", ["tayra_freq_count", "tayra_lock_detect"], ("tb_feedback_clock",))
    print(output)
    assert slip_windows(output) == SLIP_CASES


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="two windows of 256 with balanced decisions claim lock; a real sweep this slow leaves "
                   "one window in two unbalanced (tb_lock_detect sweeps), and in lock the count sum, which must be 0 at the final "
                   "step, loses it at the second window from the 257 on")
def test_lock_detect_balanced_slow_slip(tmp_path):
    run_bench(tmp_path, "tb_lock_detect_slow_slip", ["tayra_lock_detect"])


def test_sequencer_bench(tmp_path):
    output = run_bench(tmp_path, "tb_sequencer", ["tayra_sequencer"])
    print(output)


def test_logic_bench(tmp_path):
    modules = [path.stem for path in sorted(RTL.glob("*.sv"))]
    output = run_bench(tmp_path, "tb_logic", modules)
    print(output)


def yosys(script: str, folder: Path) -> subprocess.CompletedProcess:
    executable = shutil.which("yosys")
    if executable is None:
        pytest.fail("yosys not found on PATH; the synthesis check needs it")
    return subprocess.run([executable, "-q", "-p", script], cwd=folder, capture_output=True, text=True, timeout=300)


def synthesis_script(sources: str, top: str, netlist: str | None = None) -> str:
    script = f"read_slang {sources} --top {top}; synth -top {top}; check -assert; {NO_LATCHES}"
    return script + (f"; write_verilog -noattr {netlist}" if netlist else "")


def test_synthesis_clean_and_reset_known(tmp_path):
    netlist = tmp_path / "tayra_logic_netlist.v"
    run = yosys(synthesis_script(str(RTL / "*.sv"), "tayra_logic", str(netlist)), tmp_path)
    assert run.returncode == 0, f"yosys failed:\n{run.stdout}{run.stderr}"
    assert netlist.is_file(), "yosys wrote no netlist"
    assert reset_test.run(tmp_path / "reset", sources=[netlist]) == 0


def test_synthesis_check_refuses_latch(tmp_path):
    source = tmp_path / "latched.sv"
    source.write_text("module latched(input logic a, input logic d, output logic q);\n"
                      "  always_latch if (a) q = d;\nendmodule\n")
    run = yosys(synthesis_script(str(source), "latched"), tmp_path)
    assert run.returncode != 0, "the latch check passed a latch"
