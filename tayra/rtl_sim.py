from __future__ import annotations

import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tayra_logic"
REFERENCE_PS = 2500
HALF_PS = REFERENCE_PS // 2
CLOCK_TO_Q_PS = 20
FIGURES_VARIABLE = "TAYRA_FIGURES"
FIGURES_NAME = "figures.json"
RESULTS_NAME = "results.xml"
BUILD_LOG = "build.log"
TEST_LOG = "cocotb.log"


@dataclass
class CaseResult:
    name: str
    passed: bool
    message: str = ""
    figures: dict = field(default_factory=dict)


def sources(rtl: str | Path = RTL, top: str = TOP) -> list[Path]:
    found = sorted(Path(rtl).glob("*.sv"))
    if not any(path.stem == top for path in found):
        raise RuntimeError(f"no {top}.sv in {rtl}")
    return found


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError(f"cocotb is not installed in {sys.executable}: {error}") from error
    return get_runner("icarus")


def build(folder: str | Path, rtl: str | Path = RTL, top: str = TOP) -> Path:
    build_folder = Path(folder).resolve() / "build"
    runner = _runner()
    try:
        runner.build(
            sources=sources(rtl, top),
            hdl_toplevel=top,
            build_dir=build_folder,
            build_args=["-g2012"],
            timescale=("1ps", "1ps"),
            always=True,
            log_file=Path(folder).resolve() / BUILD_LOG,
        )
    except (RuntimeError, subprocess.CalledProcessError, FileNotFoundError) as error:
        raise RuntimeError(f"Icarus could not build {top} from {rtl}: {error}\n{_tail(Path(folder).resolve() / BUILD_LOG)}") from error
    return build_folder


def _tail(path: Path, lines: int = 20) -> str:
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:]) if path.is_file() else f"no log at {path}"


def run(
    folder: str | Path,
    module: str,
    cases: list[str] | None = None,
    environment: dict | None = None,
    top: str = TOP,
) -> dict[str, CaseResult]:
    folder = Path(folder).resolve()
    build_folder = folder / "build"
    if not (build_folder / "sim.vvp").is_file():
        raise RuntimeError(f"{build_folder} holds no build of {top}; call build() first")
    figures_file = folder / FIGURES_NAME
    results_file = folder / RESULTS_NAME
    for stale in (figures_file, results_file):
        stale.unlink(missing_ok=True)

    # the simulator's Python starts in the run folder, so the project must be on its path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    variables = {FIGURES_VARIABLE: str(figures_file), **(environment or {})}
    runner = _runner()
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=top,
            hdl_toplevel_lang="verilog",
            testcase=cases,
            build_dir=build_folder,
            test_dir=folder,
            results_xml=str(results_file),
            extra_env=variables,
            timescale=("1ps", "1ps"),
            log_file=folder / TEST_LOG,
        )
    except (SystemExit, RuntimeError, subprocess.CalledProcessError):
        # the runner raises or exits on a simulator error and, under pytest, on a failed test, so the results file decides
        if not results_file.is_file():
            raise RuntimeError(f"the cocotb run of {module} left no results:\n{_tail(folder / TEST_LOG)}") from None
    return read_results(results_file, figures_file, cases)


def read_results(results_file: str | Path, figures_file: str | Path, cases: list[str] | None = None) -> dict[str, CaseResult]:
    results_file = Path(results_file)
    if not results_file.is_file():
        raise RuntimeError(f"the cocotb run left no results file {results_file}")
    try:
        root = ElementTree.parse(results_file).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {results_file} is not readable: {error}") from error

    figures = {}
    if Path(figures_file).is_file():
        try:
            figures = json.loads(Path(figures_file).read_text())
        except json.JSONDecodeError as error:
            raise RuntimeError(f"figures file {figures_file} is not readable: {error}") from error

    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"a test case in {results_file} has no name")
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        message = "; ".join(f"{child.tag}: {child.get('message') or (child.text or '').strip()}" for child in problems)
        results[name] = CaseResult(name, not problems, message, figures.get(name, {}))

    for name in cases or []:
        if name not in results:
            results[name] = CaseResult(name, False, "did not run", figures.get(name, {}))
    if not results:
        raise RuntimeError(f"results file {results_file} lists no test case")
    return results


def write_figures(name: str, figures: dict) -> None:
    path = os.environ.get(FIGURES_VARIABLE)
    if not path:
        raise RuntimeError(f"{FIGURES_VARIABLE} is not set, so the figures of {name} have nowhere to go")
    path = Path(path)
    stored = json.loads(path.read_text()) if path.is_file() else {}
    stored[name] = figures
    path.write_text(json.dumps(stored, indent=1, sort_keys=True))


@dataclass(slots=True)
class Sample:
    index: int
    time: float
    band: int
    code: int
    pump: bool
    divide: int
    locked: int
    lock_lost: int
    cal_failed: int
    gain_step: int
    temperature: float
    read_address: int
    read_data: int
    error: float
    early: bool
    frequency: float


class PlantDriver:
    """Reference clock, register bus and plant around tayra_logic, one reference period at a time."""

    def __init__(self, dut, plant, *, temperature=25.0, counter_delay: float = 0.0, clock_to_q: float = CLOCK_TO_Q_PS * 1e-12, hooks=()):
        self.dut = dut
        self.plant = plant
        self.temperature = temperature
        self.counter_delay = counter_delay
        self.clock_to_q_ps = max(1, round(clock_to_q * 1e12))
        self.hooks = list(hooks)
        self.index = 0
        self.now = 0
        self.last: Sample | None = None
        self.read_word = 0
        self.early_driven = 0
        self.driven = {}
        self.wall = 0.0
        self.pending = deque()
        self.bus = {"rst_n": 0, "bus_write": 0, "bus_address": 0, "bus_write_data": 0}
        self.started = False

        self.inputs = {name: getattr(dut, name) for name in ("clk", "rst_n", "fb", "early", "bus_write", "bus_address", "bus_write_data")}
        self.outputs = [getattr(dut, name) for name in ("band", "code", "pump_enable", "divide", "locked", "lock_lost", "cal_failed", "gain_step")]
        self.read_data = dut.bus_read_data

    @property
    def updates(self) -> int:
        return self.index

    @property
    def seconds(self) -> float:
        return self.now * 1e-12

    def rate(self) -> float:
        return self.index / self.wall if self.wall > 0 else 0.0

    async def start(self) -> None:
        from cocotb.triggers import Timer

        if self.started:
            return
        self.started = True
        for name, handle in self.inputs.items():
            handle.value = self.bus.get(name, 0)
        self.driven = dict(self.bus)
        await Timer(HALF_PS, unit="ps")
        self.now = HALF_PS

    async def reset(self, periods: int = 8) -> None:
        await self.start()
        self.bus["rst_n"] = 0
        await self.run(periods)
        self.bus["rst_n"] = 1

    async def write(self, address: int, data: int) -> None:
        selected = self.bus["bus_address"]
        self.bus.update(bus_write=1, bus_address=address, bus_write_data=data)
        await self.run(1)
        self.bus.update(bus_write=0, bus_address=selected, bus_write_data=0)
        await self.run(1)

    def select(self, address: int) -> None:
        self.bus["bus_address"] = address

    async def read(self, address: int) -> int:
        # address set at a falling edge and the word taken after the next rising edge serves a combinational or a registered read port
        selected = self.bus["bus_address"]
        self.bus.update(bus_write=0, bus_address=address)
        await self.run(2)
        self.bus["bus_address"] = selected
        return self.read_word

    async def run(self, updates: int, until=None) -> Sample | None:
        from cocotb.triggers import ReadOnly, Timer

        await self.start()
        clock, feedback, early = (self.inputs[name] for name in ("clk", "fb", "early"))
        bus = [(self.inputs[name], name) for name in ("rst_n", "bus_write", "bus_address", "bus_write_data")]
        driven = self.driven
        pending = self.pending
        delay_ps = round(self.counter_delay * 1e12)
        begun = time.perf_counter()
        try:
            for _ in range(updates):
                now = self.now
                clock.value = 1
                while pending and pending[0][0] <= now:
                    feedback.value = pending.popleft()[1]
                await ReadOnly()

                levels = [int(handle.value) for handle in self.outputs]
                self.read_word = int(self.read_data.value)
                temperature = self.temperature(now * 1e-12) if callable(self.temperature) else self.temperature
                update = self.plant.update(levels[0], float(levels[1]), bool(levels[2]), temperature)
                # rounding to the picosecond must not reorder or merge transitions, or the counter would miss edges
                for offset, level in update.feedback:
                    at = now + max(1, round(offset * 1e12)) + delay_ps
                    if pending and at <= pending[-1][0]:
                        at = pending[-1][0] + 1
                    pending.append((at, 1 if level else 0))
                sample = Sample(self.index, now * 1e-12, levels[0], levels[1], bool(levels[2]), levels[3], levels[4], levels[5], levels[6], levels[7], temperature, driven["bus_address"], self.read_word, update.error, bool(update.early), update.frequency)
                self.last = sample
                self.index += 1
                for hook in self.hooks:
                    hook(sample)

                # events of this period in time order
                end = now + REFERENCE_PS
                events = [(now + HALF_PS, 0, 0, 0)]
                for order, (at, level) in enumerate(pending):
                    if at >= end:
                        break
                    events.append((at, 1, order, level))
                events.sort()

                # the sampler's q goes out with the first event at least a clock-to-q after the edge, because
                # the logic samples it on the next rising edge only and a trigger of its own would cost a fifth of the run time
                early_due = now + self.clock_to_q_ps
                early_level = int(update.early)
                early_driven = self.early_driven
                cursor = now
                for at, kind, _, level in events:
                    if at > cursor:
                        await Timer(at - cursor, unit="ps")
                        cursor = at
                    if early_due is not None and at >= early_due:
                        if early_level != early_driven:
                            early.value = early_driven = early_level
                        early_due = None
                    if kind == 0:
                        clock.value = 0
                        for handle, name in bus:
                            if driven[name] != self.bus[name]:
                                handle.value = driven[name] = self.bus[name]
                    else:
                        feedback.value = level
                        pending.popleft()
                await Timer(end - cursor, unit="ps")
                self.now = end
                self.early_driven = early_driven
                if until is not None and until(sample):
                    break
        finally:
            self.wall += time.perf_counter() - begun
        return self.last
