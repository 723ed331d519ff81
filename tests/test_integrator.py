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
    verdicts = re.findall(r"^VERDICT (PASS|FAIL)\b.*$", output, re.MULTILINE)
    if len(verdicts) != 1:
        raise ValueError(f"expected one VERDICT line from the bench, found {len(verdicts)}")
    line = next(line for line in output.splitlines() if line.startswith("VERDICT"))
    return verdicts[0] == "PASS", line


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
