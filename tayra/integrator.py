from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl" / "tayra_integrator.sv"
MODULE = "tayra_integrator"
COMPILED_NAME = "tayra_integrator.vvp"
CODE_BITS = 10
GAIN_BITS = 3
GAIN_FLOOR = 4

# d_cosim prints this when Icarus ran ahead of an analog step that ngspice then rejected, so the
# logic's state no longer belongs to the analog time
COSIM_DESYNC = "XSPICE time is behind vtime"
# messages after which ngspice still exits 0 with the code stuck at zero, or with the logic out of step
COSIM_FAULTS = (
    "Unable to open input file",
    "mismatched XSPICE/co-simulator",
    "d_cosim failed to load",
    "Icarus shim failed",
    "Cannot open shared library",
    "can not be run with run time version",
    COSIM_DESYNC,
)


def compile_for_cosim(run_folder: str | Path, iverilog: str = "iverilog", reset_code: int = 512, top: str = MODULE,
                      sources: tuple[Path, ...] = (), parameters: dict | None = None) -> Path:
    """The integrator, or a top of the given sources that holds it, compiled for d_cosim with its RESET_CODE and other parameters."""
    if not 0 <= reset_code < 2**CODE_BITS:
        raise ValueError(f"reset code {reset_code} outside 0 to {2**CODE_BITS - 1}")
    executable = shutil.which(iverilog)
    if executable is None:
        raise RuntimeError(f"{iverilog} not found on PATH, so the integrator RTL cannot be compiled for d_cosim")
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / (COMPILED_NAME if top == MODULE else f"{top}.vvp")
    settings = {"RESET_CODE": reset_code, **(parameters or {})}
    files = [str(RTL), *(str(source) for source in sources)]
    result = subprocess.run(
        [executable, "-g2012", "-s", top, *(f"-P{top}.{name}={value}" for name, value in settings.items()), "-o", str(compiled), *files],
        capture_output=True,
        text=True,
    )
    if result.returncode != 0 or not compiled.is_file():
        raise RuntimeError(f"iverilog failed on {' '.join(files)}:\n{result.stdout}{result.stderr}")

    # ivlng loads ngspice's own libvvp, which refuses a file from another Icarus release
    compiled_version = re.search(r':ivl_version "(\d+\.\d+)', compiled.read_text(errors="replace"))
    runtime_version = _runtime_version()
    if compiled_version and runtime_version and compiled_version.group(1) != runtime_version:
        raise RuntimeError(
            f"{executable} is Icarus {compiled_version.group(1)} but ngspice runs libvvp {runtime_version}; "
            "put the matching iverilog first on PATH"
        )
    return compiled


def _runtime_version() -> str | None:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return None
    library = Path(ngspice).resolve().parent.parent / "lib" / "ngspice" / "libvvp.so"
    if not library.is_file():
        return None
    found = re.search(rb"\b(\d+\.\d+) \((?:stable|devel)\)", library.read_bytes())
    return found.group(1).decode() if found else None


def _number(value: float | str) -> str:
    return f"{{{value}}}" if isinstance(value, str) else f"{value:.6g}"


def _half(value: float | str) -> str:
    return f"{{({value})/2}}" if isinstance(value, str) else f"{value / 2:.6g}"


def cosim_lines(
    compiled: str | Path,
    *,
    clock: str = "ref",
    early: str = "early",
    load: str = "load",
    reset: str | None = None,
    codes: tuple[str, ...] = tuple(f"code{bit}" for bit in range(CODE_BITS)),
    gains: tuple[str, str] | None = None,
    vdd: float | str = 0.7,
    preset: int = 512,
    enable: bool = True,
    reset_end: float = 0.1e-9,
    name: str = "integrator",
    extra_outputs: tuple[str, ...] = (),
) -> list[str]:
    """Netlist lines of the integrator with its bridges; vdd may be a parameter name such as "vdd".

    restart is tied low, regular high and gain_floor to 4; gains, if given, are the nodes of gain_step bits 0 to 2;
    extra_outputs are nodes of one-bit outputs that a compiled top has after gain_step, in its port order.
    """
    simulation_file = str(compiled)
    if simulation_file != simulation_file.lower():
        raise ValueError(
            f"{simulation_file} has upper-case letters, which ngspice lowers in sim_args; "
            "run ngspice in the run folder and pass the bare file name"
        )
    if re.search(r'[\s"\[\]]', simulation_file):
        raise ValueError(f"{simulation_file} cannot be passed in sim_args")
    if not 0 <= preset < 2**CODE_BITS:
        raise ValueError(f"preset {preset} outside 0 to {2**CODE_BITS - 1}")
    if len(codes) != CODE_BITS:
        raise ValueError(f"{len(codes)} code nodes given, {CODE_BITS} needed")
    if gains is not None and len(gains) != GAIN_BITS:
        raise ValueError(f"{len(gains)} gain nodes given, {GAIN_BITS} needed")

    digital = f"{name}_digital"
    high = f"{digital}_high"
    low = f"{digital}_low"
    code_bits = [f"{digital}_code{bit}" for bit in range(CODE_BITS)]
    gain_bits = [f"{digital}_gain{bit}" for bit in range(GAIN_BITS)]
    lines = [f"* {name} co-simulation"]

    # ivlng sets every input to 0 before the flops wait on it, so a reset held low from
    # time 0 is never seen; the pulse therefore starts high and falls after 5 ps
    if reset is None:
        reset = f"{name}_rst_n"
        level = _number(vdd)
        lines.append(
            f"v{name}_reset {reset} 0 pwl(0 {level} 5p {level} 10p 0 {reset_end:.6g} 0 {reset_end + 5e-12:.6g} {level})"
        )

    # bridges and constants
    # digital delays stay longer than the loop bench's 4 ps step: Icarus can't step back when ngspice
    # rejects a step that it has already passed, and with 1 ps delays the loop runs stopped on a 5e-24 step
    lines += [
        f".model {name}_input adc_bridge in_low={_half(vdd)} in_high={_half(vdd)} rise_delay=5p fall_delay=5p",
        f".model {name}_output dac_bridge out_low=0 out_high={_number(vdd)} out_undef={_half(vdd)} t_rise=15p t_fall=15p",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{simulation_file}"] delay=5p',
        f".model {name}_high d_pullup",
        f".model {name}_low d_pulldown",
        f"a{name}_input [{clock} {reset} {early} {load}] "
        f"[{digital}_clk {digital}_rst_n {digital}_early {digital}_load] {name}_input",
        f"a{name}_high {high} {name}_high",
        f"a{name}_low {low} {name}_low",
    ]

    # vector ports are passed most significant bit first
    preset_bits = [high if preset >> bit & 1 else low for bit in reversed(range(CODE_BITS))]
    floor_bits = [high if GAIN_FLOOR >> bit & 1 else low for bit in reversed(range(GAIN_BITS))]
    # the feedback count is not built in the deck, and a run that slips is cut by the bench's runaway node
    inputs = [f"{digital}_clk", f"{digital}_rst_n", high if enable else low, low, f"{digital}_early", high, f"{digital}_load"]
    extra_bits = [f"{digital}_{node}" for node in extra_outputs]
    outputs = list(reversed(code_bits)) + list(reversed(gain_bits)) + extra_bits
    lines.append(f"a{name} [{' '.join(inputs + preset_bits + floor_bits)}] [{' '.join(outputs)}] {name}_logic")
    lines.append(f"a{name}_output [{' '.join(code_bits)}] [{' '.join(codes)}] {name}_output")
    if gains is not None:
        lines.append(f"a{name}_gain [{' '.join(gain_bits)}] [{' '.join(gains)}] {name}_output")
    if extra_outputs:
        lines.append(f"a{name}_extra [{' '.join(extra_bits)}] [{' '.join(extra_outputs)}] {name}_output")
    return lines


def check_cosim_log(text: str) -> None:
    for fault in COSIM_FAULTS:
        if fault in text:
            line = next(line for line in text.splitlines() if fault in line)
            if fault == COSIM_DESYNC:
                raise RuntimeError(f"d_cosim ran the integrator ahead of a rejected analog step: {line.strip()}")
            raise RuntimeError(f"d_cosim did not run the integrator: {line.strip()}")


def code_from_levels(levels: list[float], vdd: float, margin: float = 0.1) -> int:
    """Integer code from the ten bit voltages, bit 0 first."""
    if len(levels) != CODE_BITS:
        raise ValueError(f"{len(levels)} bit levels given, {CODE_BITS} needed")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level) <= margin * vdd:
            continue
        if abs(level - vdd) <= margin * vdd:
            code |= 1 << bit
            continue
        raise ValueError(f"bit {bit} at {level:.4g} V is not a logic level of a {vdd:.4g} V supply")
    return code
