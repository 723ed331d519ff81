import argparse
import dataclasses
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, model, model_bench, parameters, spice
from .decks import SOURCE_OHMS, Corner, pwl_clock
from .measure import MeasureError, crossings, frequency_over, mean_over
from .parameters import TARGET, Runs, dac_curve, nearest_band

F_REF = model.F_REF
T_REF = model.T_REF
LOW = 100e3
HIGH = 200e6
BOLTZMANN = 1.380649e-23
SPECTRUM = np.geomspace(LOW, HIGH, 161)
NOISE_GRID = "dec 5 1e3 1e9"
SPECTRA_FILE = "jitter_spectra.json"
GROUPS = ("ring", "control", "pump", "reference_path")
ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is "
            "built from the ring's ISF (charge kicks), .noise of every source at its bias points and the model's transfer "
            "functions (schematic and model)")

# charge kicks
KICKED_NODE = "ring2"
KICKS = 20
# each kick comes 2.382 cycles after the last, a golden-section step that spreads the kicks over the cycle
KICK_CYCLES = 3.5 - np.sqrt(5) / 2
KICK_CHARGE = 0.5e-15
KICK_RAMP = 1e-12
KICK_FLAT = 4e-12
# the second size, continuing the sequence after the main kicks
LINEAR_SIZE = 2.0
LINEAR_KICKS = 2
ISF_START = 1.0e-9
# 156 steps a cycle at 3.2 GHz, fewer than the 200 that a jitter read from one transient wants, because
# each shift here is a difference against the twin on the same time grid
ISF_STEP = 2e-12
BIAS_POINTS = 24
# the kicks are spaced by the frequency of a short run of one copy, since the tuning runs' prediction
# was 1.6 % off at tt and bunched the kicks into three groups
FREE_SETTLE = 1.2e-9
FREE_STOP = 2.6e-9

# current steps into the control and leg nodes for the oscillator's sensitivity, in shares of the control current
SENSED = {"ctl": 0.01, "nbias": 0.0025, "pbias": 0.0025}
# each window after the settle holds at least two rising edges down to 2.9 GHz
SENSE_SEGMENT = 1.1e-9
SENSE_SETTLE = 0.35e-9
SENSE_RAMP = 20e-12

# reference-path edges, each a chain of nodes in the order the edge passes them
REFERENCE_CHAIN = [("xrefbuf", "an"), ("xrefbuf", "y"), ("xpfd", "upb"), ("xpfd", "upi"), ("xpfd", "upm"), ("xpfd", "up")]
FEEDBACK_CHAIN = [("xpfd", "dnb"), ("xpfd", "dni"), ("xpfd", "dnm"), ("xpfd", "dn")]
DIVIDER_CHAIN = [("xdivider", "y6"), ("xdivider", "r6"), ("xdivider", "fbb"), ("xdivider", "fb")]
OUTPUT_CHAIN = [("xvco", "tap"), ("xvco", "out"), ("xoutbuf", "mid"), ("xoutbuf", "out")]
# three updates at zero error, then one with the feedback late by PULSE_LAG for the pump current
PULSE_UPDATES = 4
PULSE_FIRST = 0.5e-9
PULSE_LAG = 100e-12
PULSE_STEP = 2e-12

SUPPLIES = {"vdd": "vdd", "vss": "0", "0": "0"}


# spectra and integration

def integrate(frequencies, density, low=LOW, high=HIGH):
    """Integral of a one-sided density over [low, high], exact for a power law between grid points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasureError(f"need matching one-dimensional frequencies and density, got {frequencies.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds NaN or infinite values")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise strictly")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    grid = np.unique(np.clip(np.concatenate(([low, high], frequencies)), low, high))
    values = power_law(frequencies, density, grid)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def power_law(frequencies, density, at):
    """Density interpolated in log-log between grid points, linearly where a value is zero."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))
    return np.interp(at, frequencies, density)


def rms_ps(frequencies, density):
    """Rms jitter in ps from a one-sided density of time jitter in s^2/Hz."""
    return float(np.sqrt(integrate(frequencies, density)) * 1e12)


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if not values.size or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"root sum square needs finite, non-negative values, got {values.tolist()}")
    return float(np.sqrt(np.sum(values ** 2)))


def oscillator_shaping(parameters_, f0, frequencies):
    """|1 - H|^2, the closed loop's shaping of the oscillator's own noise."""
    return np.abs(1 - model.transfer(parameters_, f0, frequencies)) ** 2


def reference_shaping(parameters_, f0, frequencies):
    """|H|^2, the closed loop's shaping of a time error at the PFD's inputs."""
    return np.abs(model.transfer(parameters_, f0, frequencies)) ** 2


def frequency_to_time(frequency_density, frequencies, f0):
    """Time jitter density of an oscillator, s^2/Hz, from its frequency noise density in Hz^2/Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(frequency_density, dtype=float) / frequencies ** 2 / (2 * np.pi * f0) ** 2


def window_noise(white, flicker, window, current, f_ref=F_REF):
    """Time error density, s^2/Hz over [0, f_ref/2], of a charge gathered over a window once a reference period.

    white is the current noise density in A^2/Hz, flicker the 1/f part at each frequency,
    and current the current that turns a charge into a time (charge over current). The white
    part is a fresh sample each period, so it is spread flat, and the flicker part is slow
    against the window, so it acts as a current held through it."""
    if not window > 0 or not current > 0:
        raise MeasureError(f"window {window} s and current {current} A must be positive")
    flicker = np.asarray(flicker, dtype=float)
    return (white * window / f_ref + flicker * window ** 2) / current ** 2


def phase_noise_dbc(time_density, f0):
    """Single-sideband phase noise in dBc/Hz from a time jitter density."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(time_density, dtype=float) / 2)


# impulse sensitivity

def kick_phases(kicks, reference_rises):
    """Share of the cycle at which each kick lands, from the unkicked ring's rising crossings of the kicked node."""
    reference_rises = np.asarray(reference_rises, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(reference_rises, kick) - 1
        if index < 0 or index + 1 >= reference_rises.size:
            raise MeasureError(f"the kick at {kick * 1e9:.4f} ns has no unkicked rising edge on both sides")
        before, after = reference_rises[index], reference_rises[index + 1]
        phases.append((kick - before) / (after - before))
    return np.array(phases)


def kick_shifts(kicked, twin, kicks, end):
    """Phase shift in rad of each kick, positive where the kicked ring moves ahead of its twin.

    kicked and twin are the rising edges of one output in the two rings. The shift of a kick
    is the change of the delay between them from the last edge before it to the last edge
    before the next kick (or end)."""
    kicked = np.asarray(kicked, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if kicked.size != twin.size or kicked.size < 3:
        raise MeasureError(f"the kicked ring has {kicked.size} rising edges and its twin {twin.size}")
    delay = kicked - twin
    period = float(np.median(np.diff(twin)))
    if np.max(np.abs(delay)) > period / 4:
        raise MeasureError(f"the kicked ring drifted {np.max(np.abs(delay)) * 1e12:.1f} ps from its twin, beyond a quarter cycle")
    limits = [*kicks[1:], end]
    shifts = []
    for kick, limit in zip(kicks, limits):
        before = np.flatnonzero(twin < kick)
        after = np.flatnonzero(twin < limit)
        if not before.size or after[-1] <= before[-1]:
            raise MeasureError(f"no rising edge between the kick at {kick * 1e9:.4f} ns and {limit * 1e9:.4f} ns")
        shifts.append(-2 * np.pi * (delay[after[-1]] - delay[before[-1]]) / period)
    return np.array(shifts), period


def frequency_shift(kicked, twin, window):
    """Frequency of the kicked ring less that of its twin, from the slope of the delay between their edges in a window."""
    kicked = np.asarray(kicked, dtype=float)
    twin = np.asarray(twin, dtype=float)
    inside = np.flatnonzero((twin >= window[0]) & (twin <= window[1]))
    if inside.size < 2 or kicked.size != twin.size:
        raise MeasureError(f"{inside.size} paired rising edges between {window[0]:.6e} and {window[1]:.6e} s; need at least 2")
    slope = np.polyfit(twin[inside], kicked[inside] - twin[inside], 1)[0]
    period = float(np.median(np.diff(twin)))
    return -slope / period


def periodic_interpolation(phases, values, at):
    phases = np.asarray(phases, dtype=float) % 1
    order = np.argsort(phases)
    return np.interp(np.asarray(at, dtype=float) % 1, phases[order], np.asarray(values, dtype=float)[order], period=1.0)


def ring_phase_noise(isf_phases, sensitivity, bias_phases, white, flicker, frequencies, stages):
    """Phase noise density in rad^2/Hz of a ring from one stage's kicks and device noise.

    sensitivity is the phase shift per kicked charge (rad/C) at isf_phases. white[d][j] is
    device d's white current noise (A^2/Hz) at bias_phases[j], and flicker[d][j] its 1/f
    density at each frequency. A device's white noise is fresh at every point of the cycle,
    so it weighs the square of the sensitivity; its flicker is slow, so its amplitude is
    weighed by the sensitivity and averaged over the cycle first. The stages are alike and
    their devices independent, so the stage is counted stages times. Returns the white and
    flicker parts."""
    frequencies = np.asarray(frequencies, dtype=float)
    weight = periodic_interpolation(isf_phases, sensitivity, bias_phases)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.ndim != 2 or white.shape[1] != weight.size or flicker.shape != (*white.shape, frequencies.size):
        raise MeasureError(f"device noise of shape {white.shape} and {flicker.shape} does not fit {weight.size} bias points")
    rate = stages * np.sum(np.mean(weight ** 2 * white, axis=1))
    slow = stages * np.sum(np.mean(weight[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    radians = (2 * np.pi * frequencies) ** 2
    return rate / radians, slow / radians


def flicker_corner(frequencies, white, flicker):
    """Frequency where the 1/f^3 part of a phase noise meets its 1/f^2 part."""
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.log(np.asarray(flicker, dtype=float) / np.asarray(white, dtype=float))
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the ring's white or flicker part is zero or not finite")
    above = ratio > 0
    changes = np.flatnonzero(above[:-1] & ~above[1:])
    if not changes.size:
        raise MeasureError(f"the flicker part does not cross the white part between {frequencies[0]:.3g} and {frequencies[-1]:.3g} Hz")
    k = changes[0]
    share = ratio[k] / (ratio[k] - ratio[k + 1])
    return float(np.exp(np.log(frequencies[k]) + share * np.log(frequencies[k + 1] / frequencies[k])))


# netlists

@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    rest: str


def subckt(text, cell):
    """Ports and FinFETs of one subckt, every name in lower case."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"no subckt {cell} in the netlist")
    ports = lines[start].lower().split()[2:]
    devices = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            return ports, devices
        fields = line.split()
        if fields and fields[0][0] in "nN":
            if len(fields) < 6:
                raise MeasureError(f"cannot read the device line {line.strip()!r} of {cell}")
            devices.append(Device(fields[0].lower(), *(field.lower() for field in fields[1:5]), " ".join(fields[5:])))
    raise MeasureError(f"subckt {cell} has no .ends")


def stage(devices, output, supplies=("vdd", "vss")):
    """The devices that drive a node through their channels, the stack nodes between them and the nodes they need held.

    A stack node is reached through channels only and is no device's gate; every other node
    that the stage touches, other than the output and the supplies, is held."""
    gates = {device.gate for device in devices}
    chosen, free, pending = [], set(), [output]
    while pending:
        node = pending.pop()
        for device in devices:
            if device in chosen or node not in (device.drain, device.source):
                continue
            chosen.append(device)
            for other in (device.drain, device.source):
                if other not in (output, *supplies) and other not in gates and other not in free:
                    free.add(other)
                    pending.append(other)
    if not chosen:
        raise MeasureError(f"no device drives node {output}")
    touched = {node for device in chosen for node in (device.drain, device.gate, device.source)}
    held = sorted(touched - free - {output, *supplies})
    return chosen, sorted(free), held


def stage_lines(devices, free, held, output, voltages, suffix, supplies):
    """A copy of a stage with its held nodes and output tied to the given voltages, the output through a meter.

    The meter's current drives hsense{suffix}, so .noise of v(sense{suffix}) is the stage's
    short-circuit output current noise in A/sqrt(Hz)."""
    names = {node: f"{node}_{suffix}" for node in [*free, *held, output]}
    names.update(supplies)
    lines = [f"vheld_{node}_{suffix} {node}_{suffix} 0 {voltages[node]:.6g}" for node in held]
    lines += [f"vout_{suffix} held_{suffix} 0 dc {voltages[output]:.6g} ac 1",
              f"vmeter_{suffix} held_{suffix} {names[output]} 0",
              f"hsense_{suffix} sense_{suffix} 0 vmeter_{suffix} 1"]
    for device in devices:
        nodes = " ".join(names[node] for node in (device.drain, device.gate, device.source, device.body))
        lines.append(f"{device.name}_{suffix} {nodes} {device.rest}")
    return lines


def evaluate(expression, values):
    """A SPICE value such as 250f or {250f*cscale} with the given parameters."""
    text = expression.strip().strip("{}").lower()
    scales = {"meg": "e6", "t": "e12", "g": "e9", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15", "a": "e-18"}
    text = re.sub(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])\b", lambda match: match.group(1) + scales[match.group(2)], text)
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise MeasureError(f"cannot evaluate the value {expression!r}")
    try:
        return float(eval(text, {"__builtins__": {}}, values))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise MeasureError(f"cannot evaluate the value {expression!r}: {error}") from None


def header_parameters(text):
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        values[name.lower()] = evaluate(value, values)
    return values


def node_capacitance(text, cell, node, values):
    """Sum of the capacitors of a subckt between a node and vss."""
    lines = text.splitlines()
    inside, total, found = False, 0.0, False
    for line in lines:
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        fields = line.lower().split()
        if inside and fields and fields[0].startswith("c") and not fields[0].startswith("cw") and node in fields[1:3] and "vss" in fields[1:3]:
            total += evaluate(" ".join(fields[3:]), values)
            found = True
    if not found:
        raise MeasureError(f"no capacitor from {node} to vss in {cell}")
    return total


# ngspice outputs

def read_noise(path, vectors):
    """A wrdata file of a noise plot: frequency and each vector."""
    data = spice.read_wrdata(path, vectors)
    return data["time"], data


def read_printed(log, names):
    """Values printed by ngspice's print command, as {name: value}."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasureError(f"ngspice printed no value for {name}")
        values[name] = float(match.group(1))
    return values


def noise_commands(outputs, name):
    """Control lines that run a noise analysis for each output after the deck's own and write each plot to name_k.data."""
    commands = []
    for k, (output, source, vectors) in enumerate(outputs):
        if k:
            commands.append(f"noise v({output}) {source} {NOISE_GRID} 1")
        commands += [f"setplot noise{2 * k + 1}", f"wrdata {name}_{k}.data {' '.join(vectors)}"]
    return commands


def white_and_flicker(data, device):
    """A device's white and 1/f current noise densities, A^2/Hz, from its onoise vectors at unit gain."""
    total = data[f"onoise_{device}"] ** 2
    flicker = data[f"onoise_{device}_1overf"] ** 2
    return np.clip(total - flicker, 0, None), flicker


# bench

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder
        self.runs = Runs(corner)
        self.netlist = corner.netlist.read_text()
        self.values = header_parameters(corner.header.read_text())
        self.times = {}
        self.vdd = corner.vdd
        self.control = None

    def spice(self, name, lines, commands):
        started = time.monotonic()
        log = spice.run("\n".join(lines) + "\n.end\n", self.folder, name, None, commands=commands)
        self.times[name] = time.monotonic() - started
        return log

    def prelude(self, title):
        return self.runs.prelude(title)

    # operating point near 3.2 GHz and the proportional path

    def operating_point(self, log):
        band_frequencies = self.runs.bands()
        band = nearest_band(band_frequencies)
        frequencies, currents, idle = self.runs.codes(band)
        f_zero, steps, hz_per_amp = dac_curve(frequencies, currents)
        temperature = self.corner.temperature
        tuning = model.Tuning(f_zero, list(steps / f_zero), list(band_frequencies / band_frequencies[band]), band, [temperature], [1.0])
        hz_per_code = (tuning.frequency(band, 1023, temperature) - tuning.frequency(band, 0, temperature)) / 1023
        code = int(np.clip(round((TARGET - tuning.frequency(band, 0, temperature)) / hz_per_code), 0, 1023))
        control = float(np.interp(tuning.frequency(band, code, temperature), frequencies[np.argsort(frequencies)], currents[np.argsort(frequencies)]))
        preset = {"band": band, "code": code, "hz_per_code": hz_per_code, "hz_per_amp": hz_per_amp, "i_gm0": idle}
        log(f"band = {band}")
        log(f"code = {code}")
        started = time.monotonic()
        path = parameters.proportional_path(self.runs.proportional(band, code), preset)
        self.times["proportional"] = time.monotonic() - started
        fitted = model.Parameters(tuning, path["kp_early"], path["kp_late"], path["linear"], path["e_pfd"], path["d"], 0.0)
        self.control = control
        return fitted, band, code, hz_per_amp

    # ring with charge kicks beside an unkicked twin

    def oscillator_cell(self, band, code):
        lines = self.runs.oscillator(self.runs.levels("band", band, 4), self.runs.levels("code", code, parameters.CODE_BITS))
        body = [line for line in lines if not line.startswith(".ic")]
        starts = [line for line in lines if line.startswith(".ic")]
        if len(starts) != 1:
            raise MeasureError("the oscillator deck holds no single .ic line")
        return [".subckt jitter_oscillator vdd", *body, ".ends jitter_oscillator"], starts[0]

    def free_frequency(self, band, code):
        """Frequency of the oscillator deck at the kicks' own time step, which sets the kick spacing."""
        lines = [*self.prelude("tayra oscillator before the kicks"),
                 *self.runs.oscillator(self.runs.levels("band", band, 4), self.runs.levels("code", code, parameters.CODE_BITS)),
                 f".tran {ISF_STEP:.3g} {FREE_STOP:.6g} 0 {ISF_STEP:.3g}", ".save v(vco_out)"]
        self.spice("free", lines, ["wrdata free.data v(vco_out)"])
        data = spice.read_wrdata(self.folder / "free.data", ["v(vco_out)"])
        return frequency_over(crossings(data["time"], data["v(vco_out)"], self.vdd / 2, "rise"), FREE_SETTLE, FREE_STOP)[0]

    def isf_run(self, band, code, f_estimate, recorded):
        """Charge kicks at KICKS points of the cycle, then LINEAR_KICKS kicks of LINEAR_SIZE times the charge, then
        current steps into the control and leg nodes, in one ring beside an unkicked twin."""
        spacing = KICK_CYCLES / f_estimate
        times = [ISF_START + k * spacing for k in range(KICKS + LINEAR_KICKS)]
        kicks, linear = times[:KICKS], times[KICKS:]
        sensed_start = times[-1] + spacing
        segments = {node: sensed_start + k * SENSE_SEGMENT for k, node in enumerate(SENSED)}
        stop = sensed_start + len(SENSED) * SENSE_SEGMENT

        width = KICK_FLAT + KICK_RAMP
        points = [(0.0, 0.0)]
        for kick, charge in [*[(t, KICK_CHARGE) for t in kicks], *[(t, LINEAR_SIZE * KICK_CHARGE) for t in linear]]:
            amplitude = charge / width
            points += [(kick - width / 2 - KICK_RAMP / 2, 0.0), (kick - width / 2 + KICK_RAMP / 2, amplitude),
                       (kick + width / 2 - KICK_RAMP / 2, amplitude), (kick + width / 2 + KICK_RAMP / 2, 0.0)]
        kick_source = "ikick 0 xkicked.xvco.{} pwl({})".format(KICKED_NODE, " ".join(f"{t:.6g} {v:.6g}" for t, v in points))

        sensed = []
        for node, share in SENSED.items():
            start = segments[node]
            amplitude = share * self.control
            target = "xkicked.ctl" if node == "ctl" else f"xkicked.xvco.{node}"
            sensed.append(f"isense_{node} 0 {target} pwl(0 0 {start:.6g} 0 {start + SENSE_RAMP:.6g} {amplitude:.6g} "
                          f"{start + SENSE_SEGMENT - SENSE_RAMP:.6g} {amplitude:.6g} {start + SENSE_SEGMENT:.6g} 0)")

        cell, start_line = self.oscillator_cell(band, code)
        starts = " ".join(term.replace("(", f"({copy}.", 1) for copy in ("xkicked", "xtwin") for term in start_line.split()[1:])
        vectors = sorted({"v(xkicked.vco_out)", "v(xtwin.vco_out)", f"v(xtwin.xvco.{KICKED_NODE})", *recorded})
        lines = [*self.prelude("tayra ring impulse sensitivity, charge kicks beside an unkicked twin"),
                 *cell, "xkicked vdd jitter_oscillator", "xtwin vdd jitter_oscillator",
                 kick_source, *sensed, f".ic {starts}",
                 f".tran {ISF_STEP:.3g} {stop:.6g} 0 {ISF_STEP:.3g}", ".save " + " ".join(vectors)]
        self.spice("isf", lines, [f"wrdata isf.data {' '.join(vectors)}"])
        data = spice.read_wrdata(self.folder / "isf.data", vectors)
        return data, kicks, linear, segments

    def isf(self, data, kicks, linear, segments):
        half = self.vdd / 2
        kicked = crossings(data["time"], data["v(xkicked.vco_out)"], half, "rise")
        twin = crossings(data["time"], data["v(xtwin.vco_out)"], half, "rise")
        node_rises = crossings(data["time"], data[f"v(xtwin.xvco.{KICKED_NODE})"], half, "rise")
        end = next(iter(segments.values()))
        times = [*kicks, *linear]
        # the current steps after the kicks move the kicked ring off its twin, so they are left out
        count = int(np.searchsorted(twin, end))
        shifts, period = kick_shifts(kicked[:count], twin[:count], times, end)
        # each kick's phase is read on the kicked ring, which the earlier kicks have moved off its twin
        delay = kicked[:count] - twin[:count]
        moved = [kick - delay[max(int(np.searchsorted(twin, kick)) - 1, 0)] for kick in times]
        phases = kick_phases(moved, node_rises)
        charges = np.array([KICK_CHARGE] * len(kicks) + [LINEAR_SIZE * KICK_CHARGE] * len(linear))
        sensitivity = shifts / charges
        main = slice(0, len(kicks))
        expected = periodic_interpolation(phases[main], sensitivity[main], phases[len(kicks):])
        linearity = float(np.max(np.abs(sensitivity[len(kicks):] - expected)) / np.max(np.abs(sensitivity[main])))

        # oscillator gain for a current into each node, kicked ring against twin in the same window
        gains = {}
        for node, start in segments.items():
            window = (start + SENSE_SETTLE, start + SENSE_SEGMENT - SENSE_RAMP)
            gains[node] = frequency_shift(kicked[:twin.size], twin[:kicked.size], window) / (SENSED[node] * self.control)
        return {"phases": phases[main], "sensitivity": sensitivity[main], "period": period, "linearity": linearity,
                "gains": gains, "node_rises": node_rises, "twin": twin}

    # noise of one ring stage at points of its cycle

    def ring_noise(self, data, node_rises, period):
        ports, devices = subckt(self.netlist, "vco")
        chosen, free, held = stage(devices, KICKED_NODE)
        first = node_rises[node_rises > node_rises[-1] - 6 * period][0]
        phases = np.arange(BIAS_POINTS) / BIAS_POINTS
        lines = self.prelude("tayra ring stage at points of its cycle")
        outputs = []
        for j, phase in enumerate(phases):
            at = first + phase * period
            voltages = {node: float(np.interp(at, data["time"], data[f"v(xtwin.xvco.{node})"])) for node in [*held, KICKED_NODE]}
            lines += stage_lines(chosen, free, held, KICKED_NODE, voltages, f"p{j}", SUPPLIES)
            vectors = [f"onoise_{device.name}_p{j}{part}" for device in chosen for part in ("", "_1overf")]
            outputs.append((f"sense_p{j}", f"vout_p{j}", vectors))
        lines.append(f".noise v({outputs[0][0]}) {outputs[0][1]} {NOISE_GRID} 1")
        self.spice("ring_noise", lines, noise_commands(outputs, "ring_noise"))
        white = np.zeros((len(chosen), BIAS_POINTS))
        flicker = None
        for j, (_, _, vectors) in enumerate(outputs):
            frequencies, spectra = read_noise(self.folder / f"ring_noise_{j}.data", vectors)
            if flicker is None:
                flicker = np.zeros((len(chosen), BIAS_POINTS, frequencies.size))
            for d, device in enumerate(chosen):
                rate, slow = white_and_flicker(spectra, f"{device.name}_p{j}")
                white[d, j] = float(np.median(rate))
                flicker[d, j] = slow
        return phases, white, flicker, frequencies, [device.name for device in chosen]


    # control current: every source that reaches ctl, the ring's leg bias or pbias, at the operating point

    def control_noise(self, band, code):
        _, devices = subckt(self.netlist, "vco")
        own = {"ctl": set(), "nbias": set(), "pbias": set()}
        for node in ("ctl", "i_base", "nbias", "pbias"):
            for device in stage(devices, node)[0]:
                own["ctl" if node == "i_base" else node].add(f"xvco.{device.name}")
        # a ring has no stable operating point, and Newton found none for the whole oscillator at tt, so the
        # ring, its band capacitors and its output tap are left out here; they load nbias and pbias by gates only
        ports, reduced = without_ring(self.netlist, "vco", RING_NODES)
        connections = {"vdd": "vdd", "vss": "0", "ctl": "ctl", "i_base": "i_base", **{f"band{i}": f"band{i}" for i in range(4)}}
        lines = [*self.runs.levels("band", band, 4), *self.runs.levels("code", code, parameters.CODE_BITS),
                 "xtie_en 0 vdd en TIEHIx1_ASAP7_75t_R", "xtie_ref 0 vdd ref TIELOx1_ASAP7_75t_R",
                 "xtie_pump 0 vdd pump TIELOx1_ASAP7_75t_R",
                 "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
                 "xcp vdd 0 pump pump pump i_cp v_cm v_cm cp",
                 "xgmprop vdd 0 v_cm v_cm i_gm ctl gmprop",
                 f"xidac vdd 0 i_dac {' '.join(f'code{i}' for i in range(parameters.CODE_BITS))} ctl idac",
                 *reduced, f"xvco {' '.join(connections[port] for port in ports)} vco_without_ring"]
        probes = {"ctl": "ctl", "nbias": "xvco.nbias", "pbias": "xvco.pbias"}
        lines = [*self.prelude("tayra control current noise at the operating point"), *lines,
                 *[f"iprobe_{name} 0 {node} dc 0 ac 1" for name, node in probes.items()],
                 f".noise v(ctl) iprobe_ctl {NOISE_GRID} 1"]
        commands = ["set filetype=ascii"]
        for k, (name, node) in enumerate(probes.items()):
            if k:
                commands.append(f"noise v({node}) iprobe_{name} {NOISE_GRID} 1")
            commands += [f"setplot noise{2 * k + 1}", f"write control_noise_{name}.raw"]
        self.spice("control_noise", lines, commands)

        currents = {}
        for name in probes:
            vectors = read_raw(self.folder / f"control_noise_{name}.raw")
            frequencies = vectors["frequency"]
            sources = device_noise(vectors)
            gain = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
            for source, density in sources.items():
                instance = source.split(".")[1] if "." in source else source
                counted = source.split(".", 1)[1] in own[name] if instance == "xvco" else name == "ctl"
                if counted:
                    currents[(name, source)] = (density * gain) ** 2
        return frequencies, currents


    # pump with both switches on, and a copy with up alone for the current of one side

    def pump_noise(self):
        ties = ["xtie_en 0 vdd en TIEHIx1_ASAP7_75t_R", "xtie_ref 0 vdd ref TIELOx1_ASAP7_75t_R",
                "xtie_up 0 vdd up TIEHIx1_ASAP7_75t_R", "xtie_down 0 vdd down TIEHIx1_ASAP7_75t_R",
                "xtie_low 0 vdd low TIELOx1_ASAP7_75t_R"]
        lines = [*self.prelude("tayra pump current noise with both switches on"), *ties,
                 "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
                 "xcp vdd 0 up down en i_cp out_p out_n cp",
                 "vmeter_p v_cm out_p dc 0 ac 1", "vmeter_n v_cm out_n 0",
                 "hdifference difference 0 poly(2) vmeter_p vmeter_n 0 1 -1",
                 "xbias_side vdd 0 en ref i_base_side i_cp_side i_dac_side i_gm_side v_cm_side bias",
                 "xcp_side vdd 0 up low en i_cp_side side_p side_n cp",
                 "vside_p v_cm_side side_p 0", "vside_n v_cm_side side_n 0",
                 f".noise v(difference) vmeter_p {NOISE_GRID} 1"]
        commands = ["setplot noise1", "wrdata pump_noise.data onoise_spectrum", "op", "print i(vside_p) i(vside_n)"]
        log = self.spice("pump_noise", lines, commands)
        frequencies, data = read_noise(self.folder / "pump_noise.data", ["onoise_spectrum"])
        printed = read_printed(log, ["i(vside_p)", "i(vside_n)"])
        current = (abs(printed["i(vside_p)"]) + abs(printed["i(vside_n)"])) / 2
        if not current > 0:
            raise MeasureError("the pump delivers no current with up on")
        return frequencies, data["onoise_spectrum"] ** 2, current

    # edges through the reference buffer and the PFD, at a zero phase error

    def pulse_run(self, chains):
        edges = [PULSE_FIRST + k * T_REF for k in range(PULSE_UPDATES)]
        late = [*edges[:-1], edges[-1] + PULSE_LAG]
        stop = edges[-1] + T_REF
        lines = [*self.prelude("tayra reference and feedback edges through the PFD"),
                 "xtie_en 0 vdd en TIEHIx1_ASAP7_75t_R",
                 pwl_clock("vref_src", "ref_src", edges, self.vdd, stop), pwl_clock("vfb_src", "fb_src", late, self.vdd, stop),
                 f"rref ref_src ref_in {SOURCE_OHMS}", f"rfb fb_src fb_in {SOURCE_OHMS}",
                 "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R", "xfbbuf 0 vdd fb_in fb BUFx2_ASAP7_75t_R",
                 "cw_ref ref 0 {wire_cap}", "cw_fb fb 0 {wire_cap}",
                 "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
                 "xpfd vdd 0 ref fb up dn rst pfd",
                 "xsrctl vdd 0 rst en samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl",
                 "xcp vdd 0 up dn en i_cp out_p out_n cp",
                 "vmeter_p v_cm out_p 0", "vmeter_n v_cm out_n 0",
                 ".ic v(xpfd.upi)=0 v(xpfd.dni)=0 " + " ".join(f"v(xbias.{node})={level:.6g}" for node, level in self.pump_levels().items())]
        instances = {"xrefbuf": ("BUFx2_ASAP7_75t_R", ["0", "vdd", "ref_in", "ref"]),
                     "xpfd": ("pfd", ["vdd", "0", "ref", "fb", "up", "dn", "rst"])}
        stages = {}
        for chain in chains:
            for instance, node in chain:
                cell, connections = instances[instance]
                stages[(instance, node)] = Edge(self.cell_text(cell), cell, instance, connections, node)
        vectors = sorted({"v(up)", "v(dn)", "i(vmeter_p)", "i(vmeter_n)", *[vector for edge in stages.values() for vector in edge.vectors()]})
        lines += [f".tran {PULSE_STEP:.3g} {stop:.6g} 0 {PULSE_STEP:.3g}", ".save " + " ".join(vectors)]
        self.spice("pulse", lines, [f"wrdata pulse.data {' '.join(vectors)}"])
        data = spice.read_wrdata(self.folder / "pulse.data", vectors)

        # the pump's window is the up and dn pulse of the last update at zero error
        half = self.vdd / 2
        settled = edges[-2]
        widths = []
        for name in ("v(up)", "v(dn)"):
            rises = crossings(data["time"], data[name], half, "rise")
            falls = crossings(data["time"], data[name], half, "fall")
            rise = rises[rises > settled][0] if np.any(rises > settled) else None
            if rise is None or not np.any(falls > rise):
                raise MeasureError(f"{name} gives no pulse after the reference edge at {settled * 1e9:.2f} ns")
            widths.append(float(falls[falls > rise][0] - rise))
        return data, settled, stages, float(np.mean(widths)), pump_current(data, edges, PULSE_LAG)

    def pump_levels(self):
        """The pump reference's filter levels with the reference running, from one warm-up run that the proportional run shares."""
        return self.runs.pump_levels()

    def cell_text(self, cell):
        if cell.startswith("BUFx2"):
            return kit.schematic_cells_text([cell])
        return self.netlist

    def edge_noise(self, name, data, trigger, chains, stages, rate=F_REF):
        """Time error density of each chain's edge, the sum over its stages, from copies held where the edge crosses each node."""
        half = self.vdd / 2
        lines = self.prelude(f"tayra {name} stages where their edges cross")
        outputs, found = [], {}
        for c, chain in enumerate(chains):
            after = trigger
            for s, key in enumerate(chain):
                edge = stages[key]
                at, duration = edge.crossing(data, after, half, self.vdd)
                after = at - 5e-12
                suffix = f"c{c}s{s}"
                voltages = {node: float(np.interp(at, data["time"], data[vector])) for node, vector in edge.held_vectors().items()}
                lines += stage_lines(edge.devices, edge.free, edge.held, edge.output, voltages, suffix, SUPPLIES)
                outputs.append((f"sense_{suffix}", f"vout_{suffix}", ["onoise_spectrum"]))
                found[suffix] = duration
        lines.append(f".noise v({outputs[0][0]}) {outputs[0][1]} {NOISE_GRID} 1")
        meters = [f"i(vmeter_{suffix})" for suffix in found]
        log = self.spice(name, lines, [*noise_commands(outputs, name), "op", "print " + " ".join(meters)])
        printed = read_printed(log, meters)
        total = None
        for k, (suffix, duration) in enumerate(found.items()):
            frequencies, spectra = read_noise(self.folder / f"{name}_{k}.data", ["onoise_spectrum"])
            density = spectra["onoise_spectrum"] ** 2
            white = float(np.median(density[frequencies >= 1e8]))
            flicker = np.clip(density - white, 0, None)
            current = abs(printed[f"i(vmeter_{suffix})"])
            part = window_noise(white, flicker, duration, current, rate)
            total = part if total is None else total + part
        return frequencies, total


@dataclasses.dataclass
class Edge:
    """One node of an edge's path: the stage that drives it, and where its nodes are recorded in a transient."""
    text: str
    cell: str
    instance: str
    connections: list
    output: str

    def __post_init__(self):
        self.ports, devices = subckt(self.text, self.cell)
        self.devices, self.free, self.held = stage(devices, self.output)

    def vector(self, node):
        if node in self.ports:
            connection = self.connections[self.ports.index(node)]
            return f"v({'.'.join([*self.instance.split('.')[:-1], connection])})"
        return f"v({self.instance}.{node})"

    def held_vectors(self):
        return {node: self.vector(node) for node in [*self.held, self.output]}

    def vectors(self):
        return list(self.held_vectors().values())

    def crossing(self, data, after, half, vdd):
        """First crossing of the output after a time, and its 10 to 90 % duration."""
        values = data[self.vector(self.output)]
        times = data["time"]
        found = []
        for edge in ("rise", "fall"):
            points = crossings(times, values, half, edge)
            points = points[points > after]
            if points.size:
                found.append((points[0], edge))
        if not found:
            raise MeasureError(f"{self.instance}.{self.output} does not switch after {after * 1e9:.4f} ns")
        at, edge = min(found)
        low = crossings(times, values, 0.1 * vdd, edge)
        high = crossings(times, values, 0.9 * vdd, edge)
        start = (low if edge == "rise" else high)
        stop = (high if edge == "rise" else low)
        start, stop = start[start <= at], stop[stop >= at]
        if not start.size or not stop.size:
            raise MeasureError(f"{self.instance}.{self.output} has no whole edge at {at * 1e9:.4f} ns")
        return float(at), float(stop[0] - start[-1])


def pump_current(data, edges, lag):
    """Current of one pump side from the extra charge of an update with the feedback late by lag.

    The charge through each output's meter over the last update, less that of the update
    before it at zero error, is the current times the lag."""
    extra = []
    for name in ("i(vmeter_p)", "i(vmeter_n)"):
        charges = [mean_over(data["time"], data[name], edge - 0.1e-9, edge + T_REF - 0.1e-9) * T_REF for edge in edges[-2:]]
        extra.append(abs(charges[1] - charges[0]))
    current = float(np.mean(extra) / lag)
    if not current > 0 or abs(extra[0] - extra[1]) > 0.2 * np.mean(extra):
        raise MeasureError(f"the late update moved {extra[0] * 1e15:.2f} and {extra[1] * 1e15:.2f} fC through the two pump outputs")
    return current


RING_NODES = ("ring1", "ring2", "ring3", "tap", "out")


def without_ring(text, cell, seeds):
    """A copy of a subckt, renamed cell_without_ring, without every element that touches the network of the seed nodes.

    The network grows from the seeds through device channels and capacitors until it meets a supply.
    Returns the copy's ports and lines."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"no subckt {cell} in the netlist")
    end = next(k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE))
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]

    def terminals(line):
        fields = line.lower().split()
        if fields[0][0] == "n":
            return fields[1:4], [fields[1], fields[3]]
        if fields[0][0] == "c":
            return fields[1:3], fields[1:3]
        return fields[1:3], []

    network, grown = set(seeds), True
    while grown:
        grown = False
        for line in body:
            touched, passing = terminals(line)
            if network & set(passing):
                for node in passing:
                    if node not in network and node not in ("vdd", "vss"):
                        network.add(node)
                        grown = True
    if not network - set(seeds) and not any(network & set(terminals(line)[0]) for line in body):
        raise MeasureError(f"none of {', '.join(seeds)} is in {cell}")
    kept = [line for line in body if not network & set(terminals(line)[0])]
    ports = [port for port in lines[start].lower().split()[2:] if port not in network]
    return ports, [f".subckt {cell}_without_ring {' '.join(ports)}", *kept, f".ends {cell}_without_ring"]


# raw files and noise vectors

def read_raw(path):
    """An ngspice ascii raw file of real vectors, as {name: array}; a repeated name keeps its first vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")
    text = path.read_text(errors="replace")
    try:
        head, values = text.split("Values:", 1)
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        listing = head.split("Variables:", 2)[-1].strip().splitlines()
    except (ValueError, AttributeError):
        raise MeasureError(f"{path} is not an ngspice ascii raw file") from None
    names = [line.split()[1] for line in listing[:count]]
    tokens = values.split()
    if len(names) != count or len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array([float(token.split(",")[0]) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_noise(vectors):
    """Each noise source's output density from a noise plot's onoise vectors, without the parts of a device."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    sources = {}
    for name in names:
        parent = name.rsplit("_", 1)[0]
        if "_" in name and parent in known:
            continue
        sources[name] = vectors[f"onoise_{name}"]
    if not sources:
        raise MeasureError("the noise plot holds no device vectors")
    return sources


# the estimate

DIVIDER_CONNECTIONS = ["vdd", "0", "vco_out", "n0", "n1", "n2", "n3", "fb"]
OSCILLATOR_CONNECTIONS = {"xdivider": ("divider", DIVIDER_CONNECTIONS),
                          "xvco": ("vco", ["vdd", "0", "ctl", "i_base", "band0", "band1", "band2", "band3", "vco_out"]),
                          "xoutbuf": ("outbuf", ["vdd", "0", "vco_out", "clk_out"])}
PROPORTIONAL_INSTANCES = ("xgmprop", "xcp")


def shaped_groups(open_loop, parameters_, f0, frequencies):
    """Each group's output density: open_loop maps a group to (oscillator part, reference part), both s^2/Hz."""
    oscillator = oscillator_shaping(parameters_, f0, frequencies)
    reference = reference_shaping(parameters_, f0, frequencies)
    return {group: parts[0] * oscillator + parts[1] * reference for group, parts in open_loop.items()}


def estimate(corner, log=print):
    bench = Bench(corner)
    temperature = corner.temperature
    fitted, band, code, hz_per_amp = bench.operating_point(log)
    f0 = fitted.tuning.frequency(band, code, temperature)

    # ring kicks, with the stage's held nodes and the divider's output path recorded on the twin
    _, vco_devices = subckt(bench.netlist, "vco")
    _, _, ring_held = stage(vco_devices, KICKED_NODE)
    twin_stages = {(instance, node): Edge(bench.netlist, OSCILLATOR_CONNECTIONS[instance][0], f"xtwin.{instance}",
                                          OSCILLATOR_CONNECTIONS[instance][1], node) for instance, node in [*DIVIDER_CHAIN, *OUTPUT_CHAIN]}
    recorded = [f"v(xtwin.xvco.{node})" for node in ring_held] + [vector for edge in twin_stages.values() for vector in edge.vectors()]
    predicted = f0
    f0 = bench.free_frequency(band, code)
    data, kicks, linear, segments = bench.isf_run(band, code, f0, recorded)
    isf = bench.isf(data, kicks, linear, segments)

    # ring stage noise over its cycle
    bias_phases, white, flicker, noise_frequencies, ring_names = bench.ring_noise(data, isf["node_rises"], isf["period"])
    ring_white, ring_flicker = ring_phase_noise(isf["phases"], isf["sensitivity"], bias_phases, white, flicker, noise_frequencies, 3)
    corner_hz = flicker_corner(noise_frequencies, ring_white, ring_flicker)

    # divider output path on the twin, from the clock edge before a feedback edge in the middle of the run
    half = corner.vdd / 2
    feedback = crossings(data["time"], data["v(xtwin.fb)"], half, "rise")
    clock = isf["twin"]
    middle = feedback[feedback.size // 2]
    trigger = clock[clock < middle - 5e-12][-1]
    _, divider_density = bench.edge_noise("divider_edges", data, trigger, [DIVIDER_CHAIN], twin_stages)
    # the tap and the output buffer add to every output edge, once a cycle
    _, output_density = bench.edge_noise("output_edges", data, middle, [OUTPUT_CHAIN], twin_stages, f0)

    control_frequencies, currents = bench.control_noise(band, code)
    pump_frequencies, pump_density, pump_at_rest = bench.pump_noise()
    pulse, trigger, pulse_stages, window, pump = bench.pulse_run([REFERENCE_CHAIN, FEEDBACK_CHAIN])
    _, pfd_density = bench.edge_noise("pfd_edges", pulse, trigger - 50e-12, [REFERENCE_CHAIN, FEEDBACK_CHAIN], pulse_stages)

    # open-loop densities on the spectrum's grid, s^2/Hz
    at = SPECTRUM
    ring = power_law(noise_frequencies, ring_white + ring_flicker, at) / (2 * np.pi * f0) ** 2 + power_law(noise_frequencies, output_density, at)
    frequency_noise = {"control": np.zeros(at.size), "pump": np.zeros(at.size)}
    for (node, source), density in currents.items():
        group = "pump" if source.split(".")[1:2] and source.split(".")[1] in PROPORTIONAL_INSTANCES else "control"
        frequency_noise[group] += isf["gains"][node] ** 2 * power_law(control_frequencies, density, at)
    capacitance = node_capacitance(bench.netlist, "srfilt", "cap_ep", bench.values)
    kelvin = temperature + 273.15
    sampled = BOLTZMANN * kelvin * capacitance / (pump ** 2 * F_REF) * np.ones(at.size)
    # the switched-capacitor reference is not clocked at the operating point, so the pump runs there at a lower
    # current than in the pulse run; its density is scaled by the square of the ratio, which keeps its relative noise
    pump_density = pump_density * (pump / pump_at_rest) ** 2
    white_pump = float(np.median(pump_density[pump_frequencies >= 1e8]))
    pumped = window_noise(white_pump, power_law(pump_frequencies, np.clip(pump_density - white_pump, 1e-60, None), at), window, 2 * pump)
    edges = power_law(noise_frequencies, divider_density + pfd_density, at)
    zero = np.zeros(at.size)
    open_loop = {
        "ring": (ring, zero),
        "control": (frequency_to_time(frequency_noise["control"], at, f0), zero),
        "pump": (frequency_to_time(frequency_noise["pump"], at, f0), sampled + pumped),
        "reference_path": (zero, edges),
    }
    shaped = shaped_groups(open_loop, fitted, TARGET, at)
    figures = {f"jitter_{group}_ps": rms_ps(at, density) for group, density in shaped.items()}
    parts = {"sample_capacitors": sampled * reference_shaping(fitted, TARGET, at), "pump_current": pumped * reference_shaping(fitted, TARGET, at),
             "transconductor": open_loop["pump"][0] * oscillator_shaping(fitted, TARGET, at),
             "output_path": power_law(noise_frequencies, output_density, at) * oscillator_shaping(fitted, TARGET, at)}

    # locked limit cycle at the worse DAC end
    cycles = model_bench.limit_cycles(fitted, temperature)
    worst = max(cycles, key=lambda name: cycles[name]["rms_ps"])
    figures["jitter_limit_cycle_ps"] = cycles[worst]["rms_ps"]
    figures = {"jitter_rms_ps": root_sum_square(figures.values()), "flicker_corner_hz": corner_hz, **figures}

    details = {
        "a": model.loop_gain(fitted, TARGET), "d": fitted.d, "f0_ghz": f0 / 1e9, "predicted_ghz": predicted / 1e9, "band": band, "code": code,
        "control_ua": bench.control * 1e6, "oscillator_ghz_per_ma": hz_per_amp / 1e12,
        **{f"gain_{node}_ghz_per_ma": gain / 1e12 for node, gain in isf["gains"].items()},
        "isf_kicks": len(isf["phases"]), "isf_linearity_pct": 100 * isf["linearity"],
        "isf_peak_rad_per_fc": float(np.max(np.abs(isf["sensitivity"]))) * 1e-15,
        "isf_mean_rad_per_fc": float(np.mean(isf["sensitivity"])) * 1e-15,
        "pump_ua": pump * 1e6, "pump_at_rest_ua": pump_at_rest * 1e6, "pump_window_ps": window * 1e12, "sample_capacitance_ff": capacitance * 1e15,
        "limit_cycle_point": worst,
        **{f"part_{name}_ps": rms_ps(at, density) for name, density in parts.items()},
    }
    spectra = {
        "corner": corner.name, "f0": f0, "frequencies": at.tolist(),
        "open_loop": {group: (parts[0] + parts[1]).tolist() for group, parts in open_loop.items()},
        "shaped": {group: density.tolist() for group, density in shaped.items()},
        "transfer": np.abs(model.transfer(fitted, TARGET, at)).tolist(),
        "isf": {"phases": isf["phases"].tolist(), "rad_per_coulomb": isf["sensitivity"].tolist()},
        "ring_devices": ring_names, "limit_cycle_ps": figures["jitter_limit_cycle_ps"],
        "figures": figures, "details": details,
    }
    (corner.folder / SPECTRA_FILE).write_text(json.dumps(spectra, indent=1, default=str))
    return figures, details, bench.times


def plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / SPECTRA_FILE
    if not path.is_file():
        raise SystemExit(f"jitter: no {SPECTRA_FILE} in {folder}")
    spectra = json.loads(path.read_text())
    frequencies = np.array(spectra["frequencies"])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    total = np.zeros(frequencies.size)
    for group in GROUPS:
        density = np.array(spectra["shaped"][group])
        total += density
        axes.semilogx(frequencies, phase_noise_dbc(np.clip(density, 1e-60, None), spectra["f0"]), label=group.replace("_", " "))
    axes.semilogx(frequencies, phase_noise_dbc(total, spectra["f0"]), "k--", linewidth=1, label="sum")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"phase noise by source, {spectra['corner']}, schematic estimate", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "plot":
        parser = argparse.ArgumentParser(prog="python -m tayra.jitter_bench plot")
        parser.add_argument("folder")
        parser.add_argument("--out", required=True)
        args = parser.parse_args(argv[1:])
        return plot(args.folder, args.out)
    argparse.ArgumentParser(prog="python -m tayra.bench jitter").parse_args(argv)
    started = time.monotonic()
    corner = Corner.from_environment()
    print(ESTIMATE)
    figures, details, times = estimate(corner)
    for name, value in details.items():
        print(f"{name} = {value:.6g}" if isinstance(value, (int, float)) else f"{name}: {value}")
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
