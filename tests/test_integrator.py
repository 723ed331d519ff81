import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tayra_integrator.sv"
BENCH = ROOT / "tests" / "cases" / "tb_integrator.sv"
CHECKS = ROOT / "tests" / "cases" / "tb_checks.sv"


def bench_verdict(output: str) -> tuple[bool, str]:
    """Pass or fail and the line from the one VERDICT line of a bench (tests/cases/tb_checks.sv).

    Raise on no VERDICT line, more than one, a line that reads neither "VERDICT PASS <n> checks" nor
    "VERDICT FAIL ...", and on a pass of zero checks, since a bench that checked nothing has not passed.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("VERDICT")]
    if len(lines) != 1:
        raise ValueError(f"expected one VERDICT line from the bench, found {len(lines)}: {lines}")
    line = lines[0]
    if re.fullmatch(r"VERDICT FAIL\b.*", line):
        return False, line
    passed = re.fullmatch(r"VERDICT PASS (\d+) checks", line)
    if passed is None:
        raise ValueError(f"unreadable VERDICT line {line!r}")
    if int(passed[1]) == 0:
        raise ValueError(f"{line!r}: the bench ran no check, so it has not passed")
    return True, line


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH; the integrator RTL test needs Icarus Verilog")
    return path


def test_verdict_pass_and_fail():
    assert bench_verdict("locked\nVERDICT PASS 12 checks\n") == (True, "VERDICT PASS 12 checks")
    assert bench_verdict("FAIL at 3 ns: x\nVERDICT FAIL 1 of 12 checks\n")[0] is False


@pytest.mark.parametrize("output", ["", "PASS\n", "verdict pass\n", "VERDICT PASS\nVERDICT PASS\n", "VERDICTPASS\n"])
def test_verdict_missing_or_garbled(output):
    with pytest.raises(ValueError):
        bench_verdict(output)


def test_verdict_read():
    assert bench_verdict("VERDICT PASS 1 checks\n") == (True, "VERDICT PASS 1 checks")
    assert bench_verdict("setup\nVERDICT PASS 310 checks\ndone\n") == (True, "VERDICT PASS 310 checks")
    assert bench_verdict("VERDICT FAIL timeout\n") == (False, "VERDICT FAIL timeout")
    assert bench_verdict("FAIL at 5 ps: lock\nVERDICT FAIL 2 of 7 checks\n") == (False, "VERDICT FAIL 2 of 7 checks")


@pytest.mark.parametrize("output", ["VERDICT PASS 0 checks\n", "started\nVERDICT PASS 00 checks\n"])
def test_verdict_refuses_zero_checks(output):
    with pytest.raises(ValueError, match="ran no check"):
        bench_verdict(output)


@pytest.mark.parametrize("output", [
    "no verdict here\n",
    "VERDICT PASS 3 checks\nVERDICT PASS 3 checks\n",
    "VERDICT PASS 3 checks\nVERDICT FAIL timeout\n",
    "VERDICT PASS checks\n",
    "VERDICT PASS x checks\n",
    "VERDICT PASS -3 checks\n",
    "VERDICT PASS 3\n",
    "VERDICT PASS 3 checks and more\n",
    "VERDICT MAYBE 3 checks\n",
])
def test_verdict_refuses_missing_repeated_or_unreadable(output):
    with pytest.raises(ValueError):
        bench_verdict(output)


def test_integrator_bench(tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    compiled = tmp_path / "tb_integrator.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "tb_integrator", "-o", str(compiled), str(RTL), str(CHECKS), str(BENCH)],
        capture_output=True,
        text=True,
    )
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    run = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    passed, line = bench_verdict(run.stdout)
    assert passed, f"{line}\n{run.stdout}"
