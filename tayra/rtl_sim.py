from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tayra_logic"
HARNESS = ROOT / "benches" / "tayra_harness.sv"
HARNESS_TOP = "tayra_harness"
REFERENCE_PS = 2500
HALF_PS = REFERENCE_PS // 2
CLOCK_TO_Q_PS = 20
# the driver wakes this long after each rising edge, which is also the earliest a feedback transition may come
READ_PS = 1
TRANSITIONS = 16
OFFSET_BITS = 16
GENERATION_BITS = 8
BUILD_JOBS = 2
FIGURES_VARIABLE = "TAYRA_FIGURES"
LAYOUT_VARIABLE = "TAYRA_HARNESS_LAYOUT"
FIGURES_NAME = "figures.json"
RESULTS_NAME = "results.xml"
BUILD_LOG = "build.log"
TEST_LOG = "cocotb.log"
RECORD_NAME = "harness.json"
LOCK_NAME = "harness.lock"

# ports of tayra_logic: made or scheduled by the harness, held in the input vector, and read in the output vector
DRIVEN = ("clk", "fb", "early")
HELD = ("rst_n", "bus_write", "bus_address", "bus_write_data")
OUTPUTS = ("bus_read_data", "bias_enable", "pump_enable", "band", "code", "divide", "locked", "tracking", "lock_lost", "cal_failed", "gain_step")
# ports whose width the harness takes as a parameter, every other port is one bit
SIZED = ("bus_address", "bus_write_data", "bus_read_data", "band", "code", "divide", "gain_step")

PORT = re.compile(r"(input|output)\s+(?:logic\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)")


@dataclass
class CaseResult:
    name: str
    passed: bool
    message: str = ""
    figures: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Port:
    direction: str
    name: str
    width: int


def sources(rtl: str | Path = RTL, top: str = TOP) -> list[Path]:
    found = sorted(Path(rtl).resolve().glob("*.sv"))
    if not any(path.stem == top for path in found):
        raise RuntimeError(f"no {top}.sv in {rtl}")
    return found


def ports(rtl: str | Path = RTL, top: str = TOP) -> list[Port]:
    path = Path(rtl) / f"{top}.sv"
    if not path.is_file():
        raise RuntimeError(f"no {top}.sv in {rtl}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    header = re.search(rf"\bmodule\s+{top}\s*\((.*?)\)\s*;", text, re.S)
    if header is None:
        raise RuntimeError(f"{path} has no port list of {top} without parameters")
    found = []
    for declaration in header.group(1).split(","):
        declaration = " ".join(declaration.split())
        match = PORT.fullmatch(declaration)
        if match is None:
            raise RuntimeError(f"port declaration of {top} not understood: {declaration!r}")
        direction, high, low, name = match.groups()
        found.append(Port(direction, name, abs(int(high) - int(low)) + 1 if high is not None else 1))
    return found


class Layout:
    """Bit fields of the harness's input and output vectors, the first field in the lowest bits."""

    def __init__(self, widths: dict[str, int], transitions: int = TRANSITIONS, offset_bits: int = OFFSET_BITS, generation_bits: int = GENERATION_BITS):
        missing = [name for name in HELD + OUTPUTS if name not in widths]
        if missing:
            raise RuntimeError(f"no widths for {', '.join(missing)}")
        self.widths = {name: int(widths[name]) for name in HELD + OUTPUTS}
        self.transitions = transitions
        self.offset_bits = offset_bits
        self.generation_bits = generation_bits

        # the count field of the harness is $clog2(TRANSITIONS + 1) wide
        fields = [(name, self.widths[name]) for name in HELD]
        fields += [("early", 1), ("early_offset", offset_bits), ("parity", 1), ("generation", generation_bits),
                   ("count", transitions.bit_length()), ("levels", transitions), ("offsets", transitions * offset_bits)]
        self.inputs, self.input_bits = self._place(fields)
        self.outputs, self.output_bits = self._place([(name, self.widths[name]) for name in OUTPUTS])
        self.held = [(name, *self.inputs[name]) for name in HELD]
        self.output_fields = [(name, *self.outputs[name]) for name in OUTPUTS]

    @staticmethod
    def _place(fields):
        placed = {}
        shift = 0
        for name, width in fields:
            placed[name] = (shift, width)
            shift += width
        return placed, shift

    @classmethod
    def of(cls, found: list[Port], **options) -> Layout:
        inputs = {port.name for port in found if port.direction == "input"}
        outputs = {port.name for port in found if port.direction == "output"}
        problems = []
        if inputs != set(DRIVEN + HELD):
            problems.append(f"inputs {sorted(inputs ^ set(DRIVEN + HELD))} are not both in the logic and in the harness")
        if outputs != set(OUTPUTS):
            problems.append(f"outputs {sorted(outputs ^ set(OUTPUTS))} are not both in the logic and in the harness")
        problems += [f"{port.name} is {port.width} bits, the harness takes it as one bit" for port in found if port.name not in SIZED and port.width != 1]
        if problems:
            raise RuntimeError("the harness does not fit the logic: " + "; ".join(problems))
        return cls({port.name: port.width for port in found}, **options)

    def parameters(self) -> dict[str, int]:
        widths = {f"{name.upper()}_BITS": self.widths[name] for name in SIZED}
        return {"PERIOD_PS": REFERENCE_PS, **widths, "TRANSITIONS": self.transitions, "OFFSET_BITS": self.offset_bits, "GENERATION_BITS": self.generation_bits}

    def to_dict(self) -> dict:
        return {"widths": self.widths, "transitions": self.transitions, "offset_bits": self.offset_bits, "generation_bits": self.generation_bits}

    @classmethod
    def from_dict(cls, data: dict) -> Layout:
        return cls(data["widths"], data["transitions"], data["offset_bits"], data["generation_bits"])

    def pack(self, held: dict, early: int, early_offset: int, parity: int, generation: int, transitions) -> int:
        word = 0
        for name, shift, width in self.held:
            value = held[name]
            if not 0 <= value < 1 << width:
                raise ValueError(f"{name} = {value} does not fit {width} bits")
            word |= value << shift
        if len(transitions) > self.transitions:
            raise ValueError(f"{len(transitions)} feedback transitions in one update, the harness takes {self.transitions}")
        inputs = self.inputs
        limit = 1 << self.offset_bits
        if not 0 < early_offset < limit:
            raise ValueError(f"early offset {early_offset} ps outside 1 to {limit - 1} ps")
        if not 0 <= generation < 1 << self.generation_bits:
            raise ValueError(f"generation {generation} does not fit {self.generation_bits} bits")
        word |= (early & 1) << inputs["early"][0]
        word |= early_offset << inputs["early_offset"][0]
        word |= (parity & 1) << inputs["parity"][0]
        word |= generation << inputs["generation"][0]
        word |= len(transitions) << inputs["count"][0]
        levels = inputs["levels"][0]
        offsets = inputs["offsets"][0]
        for index, (offset, level) in enumerate(transitions):
            if not 0 < offset < limit:
                raise ValueError(f"feedback transition {offset} ps after the edge, outside 1 to {limit - 1} ps")
            word |= (level & 1) << (levels + index) | offset << (offsets + index * self.offset_bits)
        return word

    def unpack_inputs(self, word: int) -> dict:
        fields = {name: word >> shift & (1 << width) - 1 for name, (shift, width) in self.inputs.items()}
        levels = fields.pop("levels")
        offsets = fields.pop("offsets")
        mask = (1 << self.offset_bits) - 1
        fields["transitions"] = [(offsets >> index * self.offset_bits & mask, levels >> index & 1) for index in range(fields["count"])]
        return fields

    def unpack_outputs(self, word: int) -> dict:
        return {name: word >> shift & (1 << width) - 1 for name, shift, width in self.output_fields}


@functools.cache
def _layout(text: str) -> Layout:
    try:
        return Layout.from_dict(json.loads(text))
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise RuntimeError(f"{LAYOUT_VARIABLE} holds no harness layout: {error}") from error


def layout_from_environment() -> Layout:
    text = os.environ.get(LAYOUT_VARIABLE)
    if not text:
        raise RuntimeError(f"{LAYOUT_VARIABLE} is not set, so the driver does not know the harness's vectors")
    return _layout(text)


def _runner():
    try:
        import cocotb_tools.runner as runner_module
    except ImportError as error:
        raise RuntimeError(f"cocotb is not installed in {sys.executable}: {error}") from error

    # the runner's make would take four jobs, and a build may use two cores
    runner_module.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    return runner_module.get_runner("verilator")


def _digests(paths) -> dict[str, str]:
    return {str(path): hashlib.sha256(Path(path).read_bytes()).hexdigest() for path in paths}


@contextmanager
def _locked(build_folder: Path, exclusive: bool):
    # builds wait for the runs on the build to end, and runs for a build to end
    with open(build_folder / LOCK_NAME, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX if exclusive else fcntl.LOCK_SH)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


@contextmanager
def _interpreter_first():
    # Verilator's makefile runs python3 from PATH with this interpreter's PYTHONPATH, which another python3 cannot import
    path = os.environ.get("PATH", "")
    os.environ["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), path])
    try:
        yield
    finally:
        os.environ["PATH"] = path


def build(folder: str | Path, rtl: str | Path = RTL, top: str = TOP, harness: str | Path = HARNESS) -> Path:
    folder = Path(folder).resolve()
    build_folder = folder / "build"
    harness = Path(harness).resolve()
    if not harness.is_file():
        raise RuntimeError(f"no harness at {harness}")
    layout = Layout.of(ports(rtl, top))
    files = [*sources(rtl, top), harness]
    runner = _runner()
    build_folder.mkdir(parents=True, exist_ok=True)
    with _locked(build_folder, exclusive=True), _interpreter_first():
        (build_folder / RECORD_NAME).unlink(missing_ok=True)
        try:
            runner.build(
                sources=files,
                hdl_toplevel=HARNESS_TOP,
                build_dir=build_folder,
                # the harness's delays are never zero, so Verilator may leave out the zero-delay region
                build_args=["--timing", "--no-sched-zero-delay"],
                parameters=layout.parameters(),
                timescale=("1ps", "1ps"),
                always=True,
                log_file=folder / BUILD_LOG,
            )
        except (RuntimeError, subprocess.CalledProcessError, OSError, SystemExit) as error:
            raise RuntimeError(f"Verilator could not build {HARNESS_TOP} around {top} from {rtl}: {error}\n{_tail(folder / BUILD_LOG)}") from error
        if not (build_folder / HARNESS_TOP).is_file():
            raise RuntimeError(f"Verilator left no {HARNESS_TOP} in {build_folder}\n{_tail(folder / BUILD_LOG)}")
        record = {"top": top, "rtl": str(Path(rtl).resolve()), "harness": str(harness), "layout": layout.to_dict(), "sources": _digests(files)}
        (build_folder / RECORD_NAME).write_text(json.dumps(record, indent=1, sort_keys=True))
    return build_folder


def _record(build_folder: Path, top: str) -> dict:
    path = build_folder / RECORD_NAME
    if not path.is_file():
        raise RuntimeError(f"{build_folder} holds no build of {HARNESS_TOP}; call build() first")
    try:
        record = json.loads(path.read_text())
        Layout.from_dict(record["layout"])
        built, rtl, harness, recorded = record["top"], record["rtl"], record["harness"], record["sources"]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise RuntimeError(f"build record {path} is not readable: {error}") from error
    if built != top:
        raise RuntimeError(f"{build_folder} holds a build around {built}, not {top}")
    if not (build_folder / HARNESS_TOP).is_file():
        raise RuntimeError(f"{build_folder} has a build record but no {HARNESS_TOP}; call build() again")
    current = [*sources(rtl, top), Path(harness)]
    changed = sorted(set(map(str, current)) ^ set(recorded))
    changed += [name for name, digest in _digests(current).items() if recorded.get(name, digest) != digest]
    if changed:
        raise RuntimeError(f"the build in {build_folder} is older than {', '.join(changed)}; call build() again")
    return record


def _tail(path: Path, lines: int = 20) -> str:
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:]) if path.is_file() else f"no log at {path}"


def run(
    folder: str | Path,
    module: str,
    cases: list[str] | None = None,
    environment: dict | None = None,
    top: str = TOP,
    build: str | Path | None = None,
) -> dict[str, CaseResult]:
    """Runs the cocotb module in folder on the build in build, folder/build by default, which other runs may share."""
    folder = Path(folder).resolve()
    build_folder = Path(build).resolve() if build is not None else folder / "build"
    if not build_folder.is_dir():
        raise RuntimeError(f"{build_folder} holds no build of {HARNESS_TOP}; call build() first")
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / FIGURES_NAME
    results_file = folder / RESULTS_NAME
    for stale in (figures_file, results_file):
        stale.unlink(missing_ok=True)

    # the simulator's Python starts in the run folder, so the project must be on its path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = _runner()
    with _locked(build_folder, exclusive=False):
        record = _record(build_folder, top)
        variables = {FIGURES_VARIABLE: str(figures_file), LAYOUT_VARIABLE: json.dumps(record["layout"]), **(environment or {})}
        try:
            runner.test(
                test_module=module,
                hdl_toplevel=HARNESS_TOP,
                hdl_toplevel_lang="verilog",
                testcase=cases,
                build_dir=build_folder,
                test_dir=folder,
                results_xml=str(results_file),
                extra_env=variables,
                log_file=folder / TEST_LOG,
            )
        except (SystemExit, RuntimeError, subprocess.CalledProcessError, OSError):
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
    tracking: int
    lock_lost: int
    cal_failed: int
    gain_step: int
    temperature: float
    read_address: int
    read_data: int
    error: float
    early: bool
    frequency: float


class HarnessDriver:
    """Register bus and plant around tayra_logic in the harness, which makes the reference, one trigger an update."""

    def __init__(self, dut, plant, *, temperature=25.0, counter_delay: float = 0.0, clock_to_q: float = CLOCK_TO_Q_PS * 1e-12, hooks=()):
        self.dut = dut
        self.plant = plant
        self.temperature = temperature
        self.counter_delay = counter_delay
        self.clock_to_q_ps = max(READ_PS, round(clock_to_q * 1e12))
        if self.clock_to_q_ps >= REFERENCE_PS:
            raise ValueError(f"clock-to-q of {self.clock_to_q_ps} ps is not within the reference period")
        self.hooks = list(hooks)
        self.layout = layout_from_environment()
        self.inputs = dut.inputs
        self.outputs = dut.outputs
        if len(self.inputs) != self.layout.input_bits or len(self.outputs) != self.layout.output_bits:
            raise RuntimeError(f"the harness's vectors are {len(self.inputs)} and {len(self.outputs)} bits, "
                               f"the layout's {self.layout.input_bits} and {self.layout.output_bits}")
        self.index = 0
        self.now = 0
        self.last: Sample | None = None
        self.read_word = 0
        self.wall = 0.0
        self.bus = {name: 0 for name in HELD}
        self.driven_address = 0
        self.latest = None
        self.generation = 0
        self.parity = 0
        self.due_ps = 0
        self.started = False

    @property
    def updates(self) -> int:
        return self.index

    @property
    def seconds(self) -> float:
        return self.now * 1e-12

    def rate(self) -> float:
        return self.index / self.wall if self.wall > 0 else 0.0

    async def start(self) -> None:
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import Timer

        if self.started:
            return
        self.started = True

        # a generation of its own makes the harness drop the transitions of the driver before
        previous = self.layout.unpack_inputs(self.inputs.value.to_unsigned())["generation"]
        self.generation = previous % ((1 << self.layout.generation_bits) - 1) + 1
        self.inputs.value = self.layout.pack(self.bus, 0, self.clock_to_q_ps, self.parity, self.generation, ())

        # first update after the next rising edge, whose driver time is half a period as the clock starts
        now = round(get_sim_time("ps"))
        edges = max(0, (now - HALF_PS) // REFERENCE_PS + 1)
        self.due_ps = HALF_PS + edges * REFERENCE_PS + READ_PS
        await Timer(self.due_ps - now, unit="ps")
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

    def _check_turn(self) -> None:
        from cocotb.simtime import get_sim_time

        now = round(get_sim_time("ps"))
        current = self.layout.unpack_inputs(self.inputs.value.to_unsigned())["generation"]
        if now != self.due_ps or current != self.generation:
            raise RuntimeError(f"the harness is at {now} ps with driver {current}, this driver ({self.generation}) expected "
                               f"{self.due_ps} ps: something else took simulated time or the harness between its runs")

    async def run(self, updates: int, until=None) -> Sample | None:
        from cocotb.triggers import Timer

        await self.start()
        self._check_turn()
        layout = self.layout
        inputs = self.inputs
        outputs = self.outputs
        delay_ps = round(self.counter_delay * 1e12)
        period = Timer(REFERENCE_PS, unit="ps")
        begun = time.perf_counter()
        try:
            for _ in range(updates):
                now = self.now
                levels = layout.unpack_outputs(outputs.value.to_unsigned())
                self.read_word = levels["bus_read_data"]
                temperature = self.temperature(now * 1e-12) if callable(self.temperature) else self.temperature
                update = self.plant.update(levels["band"], float(levels["code"]), bool(levels["pump_enable"]), temperature)

                # rounding to the picosecond must not reorder or merge transitions, or the counter would miss edges
                transitions = []
                latest = self.latest
                for offset, level in update.feedback:
                    at = now + max(1, round(offset * 1e12)) + delay_ps
                    if latest is not None and at <= latest:
                        at = latest + 1
                    latest = at
                    transitions.append((at - now, 1 if level else 0))
                self.latest = latest

                sample = Sample(self.index, now * 1e-12, levels["band"], levels["code"], bool(levels["pump_enable"]), levels["divide"],
                                levels["locked"], levels["tracking"], levels["lock_lost"], levels["cal_failed"], levels["gain_step"], temperature,
                                self.driven_address, self.read_word, update.error, bool(update.early), update.frequency)
                self.last = sample
                self.index += 1
                for hook in self.hooks:
                    hook(sample)

                # the bus goes out at the falling edge, the sampler's q a clock-to-q after the rising edge
                inputs.value = layout.pack(self.bus, int(update.early), self.clock_to_q_ps, self.parity, self.generation, transitions)
                self.parity ^= 1
                self.driven_address = self.bus["bus_address"]
                await period
                self.now = now + REFERENCE_PS
                self.due_ps += REFERENCE_PS
                if until is not None and until(sample):
                    break
        finally:
            self.wall += time.perf_counter() - begun
        return self.last
