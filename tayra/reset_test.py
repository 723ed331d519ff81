from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "cases" / "tb_reset.sv"
TOP = "tb_reset"
PHASES = ("reset", "running")

# every output of tayra_logic and its width
OUTPUTS = {
    "bus_read_data": 16,
    "bias_enable": 1,
    "pump_enable": 1,
    "band": 4,
    "code": 10,
    "divide": 4,
    "locked": 1,
    "lock_lost": 1,
    "cal_failed": 1,
    "gain_step": 2,
}

REPORT = re.compile(r"unknown (\w+) (\w+) (\d+) (\d+)")
TOTAL = re.compile(r"unknown_bits (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH, so the reset test cannot run")
    return path


def simulate(sources: list[Path], folder: str | Path, top: str, timeout: float | None = None) -> str:
    """Compile the sources with Icarus and return what vvp printed; raise on a failed build or run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{top}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(compiled), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    if build.returncode != 0 or not compiled.is_file():
        raise RuntimeError(f"iverilog failed on {top}:\n{build.stdout}{build.stderr}")
    try:
        run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"vvp ran {top} for more than {timeout} s") from error
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on {top} with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def parse(text: str) -> int:
    """Unknown output bits in the bench's report; raise on anything missing, repeated or unreadable."""
    seen: dict[tuple[str, str], int] = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        report = REPORT.fullmatch(line)
        final = TOTAL.fullmatch(line)
        if report:
            phase, name, width, unknown = report.group(1), report.group(2), int(report.group(3)), int(report.group(4))
            if phase not in PHASES or name not in OUTPUTS:
                raise ValueError(f"reset test reported an unexpected output: {line}")
            if width != OUTPUTS[name] or unknown > width:
                raise ValueError(f"reset test line does not fit {name}[{OUTPUTS[name]}]: {line}")
            if (phase, name) in seen:
                raise ValueError(f"reset test reported {name} twice in phase {phase}")
            seen[(phase, name)] = unknown
        elif final and total is None:
            total = int(final.group(1))
        else:
            raise ValueError(f"reset test printed a line that cannot be read: {line}")
    missing = [f"{phase} {name}" for phase in PHASES for name in OUTPUTS if (phase, name) not in seen]
    if missing:
        raise ValueError(f"reset test did not report {', '.join(missing)}")
    if total is None:
        raise ValueError("reset test printed no unknown_bits line")
    if total != sum(seen.values()):
        raise ValueError(f"reset test total {total} differs from the sum of its lines, {sum(seen.values())}")
    return total


def run(folder: str | Path, sources: list[Path] | None = None, bench: Path = BENCH) -> int:
    """Unknown output bits of tayra_logic during reset and a few cycles after it."""
    if sources is None:
        sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {RTL}")
    return parse(simulate([*sources, bench], folder, TOP))


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "reset_test"
    unknown = run(folder)
    print(f"unknown_outputs = {unknown}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
