from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "cases" / "tb_reset.sv"
TOP = "tb_reset"
MINIMUM_CYCLES = 1000

# sequencer states in the order of their codes in STATUS[7:4]
STATES = ("reset", "bias", "band_search", "dac_search", "acquisition", "lock", "lost", "cal_failed", "manual")
REGISTERS = ("DIVIDE", "MANUAL", "GAIN", "COMMAND", "STATUS", "CODE", "COUNT")

PORT = re.compile(r"\boutput\s+logic\s+(?:\[\s*(\d+)\s*:\s*0\s*\]\s*)?(\w+)")
HEADER = re.compile(r"\bmodule\s+tayra_logic\b(.*?)\);", re.DOTALL)

CYCLES = re.compile(r"cycles (\d+)")
RESET_CYCLES = re.compile(r"reset_cycles (\d+)")
STATE = re.compile(r"state (\w+) (\d+|never)")
READ = re.compile(r"read (\w+) (\d+)")
UNKNOWN = re.compile(r"unknown (\w+) (\d+) (\d+) (\d+) (\d+|none)")
TOTAL = re.compile(r"unknown_bits (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def output_widths(text: str) -> dict[str, int]:
    """Output ports of tayra_logic and their widths, from the module header."""
    header = HEADER.search(text)
    if header is None:
        raise ValueError("no tayra_logic module header")
    widths = {name: int(top) + 1 if top else 1 for top, name in PORT.findall(header.group(1))}
    if not widths:
        raise ValueError("tayra_logic has no output ports")
    return widths


OUTPUTS = output_widths((RTL / "tayra_logic.sv").read_text())


@dataclass
class Unknown:
    width: int
    bits: int
    samples: int
    first: int | None


@dataclass
class Report:
    """Reset test result: states by the reference cycle first spent in them, reads and unknown bits by output."""

    cycles: int
    reset_cycles: int
    states: dict[str, int | None]
    reads: dict[str, int]
    unknown: dict[str, Unknown]

    @property
    def unknown_bits(self) -> int:
        return sum(output.bits for output in self.unknown.values())

    @property
    def missing(self) -> list[str]:
        states = [f"state {name}" for name, first in self.states.items() if first is None]
        return states + [f"register {name}" for name, count in self.reads.items() if count == 0]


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


def once(table: dict, key: str, value, line: str) -> None:
    if key in table:
        raise ValueError(f"reset test reported {key} twice: {line}")
    table[key] = value


def parse(text: str, complete: bool = True) -> Report:
    """The bench's report; raise on a line that cannot be read, anything missing, repeated or inconsistent,
    and, when complete, on a state never reached or a register never read."""
    single: dict[str, int] = {}
    states: dict[str, int | None] = {}
    reads: dict[str, int] = {}
    unknown: dict[str, Unknown] = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if match := CYCLES.fullmatch(line):
            once(single, "cycles", int(match[1]), line)
        elif match := RESET_CYCLES.fullmatch(line):
            once(single, "reset_cycles", int(match[1]), line)
        elif match := TOTAL.fullmatch(line):
            once(single, "unknown_bits", int(match[1]), line)
        elif (match := STATE.fullmatch(line)) and match[1] in STATES:
            once(states, match[1], None if match[2] == "never" else int(match[2]), line)
        elif (match := READ.fullmatch(line)) and match[1] in REGISTERS:
            once(reads, match[1], int(match[2]), line)
        elif (match := UNKNOWN.fullmatch(line)) and match[1] in OUTPUTS:
            first = None if match[5] == "none" else int(match[5])
            once(unknown, match[1], Unknown(int(match[2]), int(match[3]), int(match[4]), first), line)
        else:
            raise ValueError(f"reset test printed a line that cannot be read: {line}")

    # every line present
    missing = [key for key in ("cycles", "reset_cycles", "unknown_bits") if key not in single]
    missing += [f"state {name}" for name in STATES if name not in states]
    missing += [f"read {name}" for name in REGISTERS if name not in reads]
    missing += [f"output {name}" for name in OUTPUTS if name not in unknown]
    if missing:
        raise ValueError(f"reset test did not report {', '.join(missing)}")
    cycles = single["cycles"]
    reset_cycles = single["reset_cycles"]

    # consistency
    if cycles < MINIMUM_CYCLES:
        raise ValueError(f"reset test ran {cycles} reference cycles after reset, fewer than {MINIMUM_CYCLES}")
    if reset_cycles < 1:
        raise ValueError("reset test took no sample during reset")
    late = [name for name, first in states.items() if first is not None and first >= cycles]
    if late:
        raise ValueError(f"reset test reported states {late} after its last cycle")
    if sum(reads.values()) != cycles:
        raise ValueError(f"reset test reads add up to {sum(reads.values())}, not {cycles} cycles")
    for name, output in unknown.items():
        if output.width != OUTPUTS[name]:
            raise ValueError(f"reset test reported {name} with {output.width} bits, tayra_logic has {OUTPUTS[name]}")
        seen = output.bits > 0, output.samples > 0, output.first is not None
        if output.bits > output.width or output.samples > cycles + reset_cycles or len(set(seen)) > 1:
            raise ValueError(f"reset test line for {name} does not add up: {output}")
        if output.first is not None and output.first > cycles:
            raise ValueError(f"reset test reported {name} unknown after its last cycle")
    report = Report(cycles, reset_cycles, states, reads, unknown)
    if single["unknown_bits"] != report.unknown_bits:
        raise ValueError(f"reset test total {single['unknown_bits']} differs from the sum of its lines, {report.unknown_bits}")

    if complete and report.missing:
        raise ValueError(f"reset test ran {cycles} reference cycles with no {', '.join(report.missing)} "
                         f"({report.unknown_bits} unknown output bits)")
    return report


def measure(folder: str | Path, sources: list[Path] | None = None, bench: Path = BENCH, complete: bool = True) -> Report:
    """Run the reset test on the RTL (or the given sources) and read its report."""
    if sources is None:
        sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {RTL}")
    return parse(simulate([*sources, bench], folder, TOP), complete)


def run(folder: str | Path, sources: list[Path] | None = None, bench: Path = BENCH) -> int:
    """Unknown output bits of tayra_logic from reset through every state; raise if a state was not reached."""
    return measure(folder, sources, bench).unknown_bits


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "reset_test"
    begun = time.perf_counter()
    report = measure(folder, complete=False)
    print(f"reference cycles = {report.cycles} after {report.reset_cycles} in reset")
    for name, first in report.states.items():
        print(f"state {name}: " + ("not reached" if first is None else f"cycle {first}"))
    for name, output in report.unknown.items():
        if output.bits:
            print(f"output {name}: {output.bits} of {output.width} bits unknown in {output.samples} samples "
                  f"from cycle {output.first}")
    print(f"unknown_outputs = {report.unknown_bits}")
    print(f"missing = {len(report.missing)}" + (f" ({', '.join(report.missing)})" if report.missing else ""))
    print(f"wall time: {time.perf_counter() - begun:.1f} s")
    return 1 if report.unknown_bits or report.missing else 0


if __name__ == "__main__":
    sys.exit(main())
