import time

import numpy as np

from . import kit, loop, measure, model, spice
from .loop import DIVIDER_CLEARED, KIT_CELLS, RING_NODE, SOURCE_OHMS, Corner
from .measure import MeasureError

F_REF = 400e6
T_REF = 1 / F_REF
BANDS = 16
CODE_BITS = 10
MID_CODE = 512
TARGET = 3.2e9
TEMPERATURES = (-40.0, 25.0, 125.0)

# a step of the band or code bits lasts this long, and the frequency is read over its last 1.35 ns,
# which holds two rising edges down to 1.5 GHz
STEP = 1.7e-9
SETTLE = 0.35e-9
# 4 ps keeps 42 steps in the fastest band's cycle, and gave band ratios within 0.05 % of a 1 ps run
MAX_STEP = 4e-12
# the ring and bias settle from the operating point before the first step is read
START = 1.0e-9

# the drain current of the oscillator's control diode, the whole control current
CONTROL_CURRENT = "@n.xvco.npctl[ids]"
# the transconductor's output device on ctl, which sinks its idle current
IDLE_CURRENT = "@n.xgmprop.ngip[ids]"
EDGE = 20e-12


# measurement

def step_frequencies(time_points, level, starts, step, settle, threshold):
    """Mean frequency of a clock over [start + settle, start + step) of each step.

    The frequency is the whole cycles between the first and last rising crossing in the
    window over the time between them, so the count carries no fraction at either end."""
    time_points = np.asarray(time_points, dtype=float)
    rises = measure.crossings(time_points, level, threshold, "rise")
    if not len(starts):
        raise MeasureError("no steps to read")
    if time_points[-1] < starts[-1] + step * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time_points[-1]:.4e} s, before the last step ends at {starts[-1] + step:.4e} s")
    frequencies = []
    for start in starts:
        inside = rises[(rises >= start + settle) & (rises < start + step)]
        if inside.size < 2:
            raise MeasureError(f"fewer than two rising edges in the step at {start * 1e9:.3f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def step_means(time_points, values, starts, step, settle):
    """Time average of a waveform over [start + settle, start + step) of each step."""
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_points[-1] < starts[-1] + step * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time_points[-1]:.4e} s, before the last step ends at {starts[-1] + step:.4e} s")
    means = []
    for start in starts:
        edges = np.array([start + settle, start + step])
        inside = (time_points > edges[0]) & (time_points < edges[1])
        times = np.concatenate(([edges[0]], time_points[inside], [edges[1]]))
        samples = np.interp(times, time_points, values)
        means.append(np.trapezoid(samples, times) / (edges[1] - edges[0]))
    return np.array(means)


def dac_curve(frequencies, currents):
    """Frequency at code 0, the frequency step of each code bit alone (bit 0 first) and the gain in Hz/A.

    The inputs hold code 0 and then each bit set alone. A few periods resolve a step of
    about 0.05 %, more than the lowest bits move, so every bit's step is its change of
    control current times the gain of a line through all eleven points."""
    frequencies = np.asarray(frequencies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    shape = (CODE_BITS + 1,)
    if frequencies.shape != shape or currents.shape != shape:
        raise MeasureError(f"need code 0 and each of {CODE_BITS} bits alone, got {frequencies.shape} and {currents.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(currents))):
        raise MeasureError("a frequency or current of the DAC curve is not finite")
    if np.ptp(currents) == 0:
        raise MeasureError("the control current does not move with the code")
    gain, intercept = np.polyfit(currents, frequencies, 1)
    if gain <= 0:
        raise MeasureError(f"the frequency falls as the control current rises ({gain:.4g} Hz/A)")
    f_zero = intercept + gain * currents[0]
    return float(f_zero), (currents[1:] - currents[0]) * gain, float(gain)


def temperature_factors(frequencies, own):
    """Frequencies over temperature as shares of the one at the corner's own temperature, from {temperature: Hz}."""
    if own not in frequencies or len(frequencies) < 2:
        raise MeasureError(f"need the frequency at {own:g} C and at one more temperature, got {sorted(frequencies)}")
    if not all(np.isfinite(value) and value > 0 for value in frequencies.values()):
        raise MeasureError(f"a frequency over temperature is not positive: {frequencies}")
    temperatures = sorted(frequencies)
    return temperatures, [frequencies[temperature] / frequencies[own] for temperature in temperatures]


def nearest_band(frequencies, target=TARGET):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (BANDS,) or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"need one frequency for each of {BANDS} bands, got {frequencies.shape}")
    return int(np.argmin(np.abs(frequencies - target)))


# decks

class Runs:
    def __init__(self, corner, max_step=MAX_STEP):
        self.corner = corner
        self.max_step = max_step
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = self.folder / "kit_cells.spice"
        self.cells.write_text(kit.schematic_cells_text(KIT_CELLS))
        self.times = {}

    def prelude(self, title, temperature=None):
        lines = [
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.cells}",
        ]
        # the last .temp wins over the header's, where .options temp would not
        if temperature is not None:
            lines.append(f".temp {temperature:g}")
        lines.append("vdd vdd 0 {vdd}")
        return lines

    def run(self, name, lines, vectors):
        lines = [*lines, ".save " + " ".join(vectors)]
        started = time.monotonic()
        spice.run("\n".join(lines) + "\n.end\n", self.folder, name, None, commands=[f"wrdata {name}.data {' '.join(vectors)}"])
        self.times[name] = time.monotonic() - started
        return spice.read_wrdata(self.folder / f"{name}.data", vectors)

    def levels(self, prefix, value, width):
        """Tie cells holding value on prefix0, prefix1 and so on."""
        return [f"xtie_{prefix}{i} 0 vdd {prefix}{i} {'TIEHIx1_ASAP7_75t_R' if value >> i & 1 else 'TIELOx1_ASAP7_75t_R'}"
                for i in range(width)]

    def stepped(self, prefix, values, width, start, step):
        """Kit buffers driving prefix0.. from sources through 200 ohm, holding values[k] from start + k step."""
        vdd = self.corner.vdd
        lines = []
        for bit in range(width):
            points = [(0.0, vdd if values[0] >> bit & 1 else 0.0)]
            for index, value in enumerate(values[1:], start=1):
                level = vdd if value >> bit & 1 else 0.0
                if level != points[-1][1]:
                    edge = start + index * step - 0.1e-9
                    points += [(edge - EDGE / 2, points[-1][1]), (edge + EDGE / 2, level)]
            text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
            lines += [f"v{prefix}{bit}_src {prefix}{bit}_src 0 pwl({text})",
                      f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit}_in {SOURCE_OHMS}",
                      f"x{prefix}{bit}_buf 0 vdd {prefix}{bit}_in {prefix}{bit} BUFx2_ASAP7_75t_R",
                      f"cw_{prefix}{bit} {prefix}{bit} 0 {{wire_cap}}"]
        return lines

    def oscillator(self, band_lines, code_lines, n=8):
        """The oscillator with its bias, DAC and idle transconductor, loaded by the divider, sampler and output buffer."""
        bands = " ".join(f"band{i}" for i in range(4))
        codes = " ".join(f"code{i}" for i in range(CODE_BITS))
        return [
            *band_lines,
            *code_lines,
            *self.levels("n", n, 4),
            "xtie_en 0 vdd en TIEHIx1_ASAP7_75t_R",
            "xtie_ref 0 vdd ref TIELOx1_ASAP7_75t_R",
            "xtie_pump 0 vdd pump TIELOx1_ASAP7_75t_R",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xcp vdd 0 pump pump pump i_cp v_cm v_cm cp",
            "xgmprop vdd 0 v_cm v_cm i_gm ctl gmprop",
            f"xidac vdd 0 i_dac {codes} ctl idac",
            f"xvco vdd 0 ctl i_base {bands} vco_out vco",
            "xdivider vdd 0 vco_out n0 n1 n2 n3 fb divider",
            "xsampler vdd 0 ref fb early sampler",
            "xoutbuf vdd 0 vco_out clk_out outbuf",
            "cload clk_out 0 {30f*cscale}",
            "cw_fb fb 0 {wire_cap}",
            "cw_vco_out vco_out 0 {wire_cap}",
            f".ic v(xvco.{RING_NODE})=0 " + " ".join(f"v(xdivider.{node})=0" for node in DIVIDER_CLEARED),
        ]

    def tran(self, stop):
        return [f".tran {self.max_step:.3g} {stop:.6g} 0 {self.max_step:.3g}"]

    # runs

    def bands(self, code=MID_CODE):
        """Frequency of every band at one code, from one run stepping the band bits."""
        values = list(range(BANDS))
        stop = START + BANDS * STEP
        lines = [*self.prelude(f"tayra tuning, band steps at code {code}"),
                 *self.oscillator(self.stepped("band", values, 4, START, STEP), self.levels("code", code, CODE_BITS)),
                 *self.tran(stop)]
        data = self.run("bands", lines, ["v(vco_out)"])
        starts = START + STEP * np.arange(BANDS)
        return step_frequencies(data["time"], data["v(vco_out)"], starts, STEP, SETTLE, self.corner.vdd / 2)

    def codes(self, band):
        """Frequency and control current at code 0 and with each code bit set alone, on one band, and the transconductor's idle current."""
        values = [0, *[1 << bit for bit in range(CODE_BITS)]]
        stop = START + len(values) * STEP
        lines = [*self.prelude(f"tayra tuning, code bits on band {band}"),
                 *self.oscillator(self.levels("band", band, 4), self.stepped("code", values, CODE_BITS, START, STEP)),
                 *self.tran(stop)]
        data = self.run("codes", lines, ["v(vco_out)", CONTROL_CURRENT, IDLE_CURRENT])
        starts = START + STEP * np.arange(len(values))
        frequencies = step_frequencies(data["time"], data["v(vco_out)"], starts, STEP, SETTLE, self.corner.vdd / 2)
        # a pmos drain current reads negative, so the control current is its negative
        currents = -step_means(data["time"], data[CONTROL_CURRENT], starts, STEP, SETTLE)
        idle = step_means(data["time"], data[IDLE_CURRENT], starts, STEP, SETTLE)
        return frequencies, currents, float(np.mean(idle))

    def at_temperature(self, band, code, temperature):
        """Frequency at one band, code and temperature, set in the deck itself."""
        stop = START + STEP
        name = f"temperature_{'m' if temperature < 0 else ''}{abs(temperature):g}"
        lines = [*self.prelude(f"tayra tuning at {temperature:g} C", temperature),
                 *self.oscillator(self.levels("band", band, 4), self.levels("code", code, CODE_BITS)),
                 "btemper temper 0 v=temper",
                 *self.tran(stop)]
        data = self.run(name, lines, ["v(vco_out)", "v(temper)"])
        reached = float(np.median(data["v(temper)"]))
        if abs(reached - temperature) > 0.01:
            raise MeasureError(f"the run meant for {temperature:g} C ran at {reached:g} C")
        return float(step_frequencies(data["time"], data["v(vco_out)"], [START], STEP, SETTLE, self.corner.vdd / 2)[0])

    def sampler_offset(self):
        """Phase error at which the sampler's decision flips, from one run through a sweep of feedback offsets.

        A positive offset means that a feedback edge up to that much after the reference edge still reads early."""
        vdd = self.corner.vdd
        first = 1.0e-9
        edges = [first + k * T_REF for k in range(len(SAMPLER_OFFSETS))]
        stop = edges[-1] + T_REF
        lines = [*self.prelude("tayra sampler offset, feedback swept against the reference"),
                 self.clock("ref", edges, stop),
                 self.clock("fb", [edge + offset for edge, offset in zip(edges, SAMPLER_OFFSETS)], stop),
                 "xsampler vdd 0 ref fb early sampler",
                 "xearly_buf 0 vdd early early_out BUFx2_ASAP7_75t_R",
                 "cw_early early 0 {wire_cap}",
                 f".tran 1p {stop:.6g} 0 1p"]
        data = self.run("sampler", lines, ["v(ref)", "v(fb)", "v(early)"])
        return decision_offset(data, edges, vdd)

    def clock(self, name, edges, stop):
        """A clock from a source through 200 ohm and a kit buffer, rising at the given times for half a reference period."""
        vdd = self.corner.vdd
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + T_REF / 2 - EDGE / 2, vdd), (edge + T_REF / 2 + EDGE / 2, 0.0)]
        text = " ".join(f"{t:.6g} {v:g}" for t, v in points if t <= stop)
        return "\n".join([f"v{name}_src {name}_src 0 pwl({text})",
                          f"r{name} {name}_src {name}_in {SOURCE_OHMS}",
                          f"x{name}_buf 0 vdd {name}_in {name} BUFx2_ASAP7_75t_R",
                          f"cw_{name} {name} 0 {{wire_cap}}"])


# alternating in sign, so that no decision is made from the state of a like one
SAMPLER_OFFSETS = [sign * gap * 1e-12 for gap in (16, 8, 7, 6, 5, 4, 3, 2, 1) for sign in (1, -1)] + [0.0]


def decision_offset(data, edges, vdd):
    """The sampler's offset from a run through known feedback offsets.

    Each decision is the q level half a period after its reference edge, paired with the
    feedback edge minus the reference edge measured at the flop's ports."""
    half = vdd / 2
    reference = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    feedback = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    if reference.size != len(edges) or feedback.size != len(edges):
        raise MeasureError(f"{reference.size} reference and {feedback.size} feedback edges for {len(edges)} decisions")
    gaps = feedback - reference
    early = np.interp(reference + T_REF / 2, data["time"], data["v(early)"]) > half
    order = np.argsort(gaps)
    gaps, early = gaps[order], early[order]
    late = np.flatnonzero(~early)
    if not late.size or not early.any():
        raise MeasureError(f"the sampler read every offset from {gaps[0] * 1e12:.1f} to {gaps[-1] * 1e12:.1f} ps the same way")
    flip = late[0]
    if flip == 0 or np.any(~early[:flip]) or np.any(early[flip:]):
        raise MeasureError(f"the sampler's decisions do not change once with the offset: {early.astype(int).tolist()}")
    return float((gaps[flip - 1] + gaps[flip]) / 2)


# proportional path, from the loop bench's own run

def proportional(corner, preset):
    """Gain of each sign in Hz/s, e_pfd, linear range and d from tayra.loop's proportional run at the preset."""
    result = loop.Bench(corner, loop.STEP).proportional(preset)
    missing = [name for name in ("kp_early", "kp_late", "e_pfd", "linear", "d") if name not in result]
    if missing:
        raise MeasureError(f"the proportional run gives no {', '.join(missing)}")
    return result


def measure_corner(corner, log=print):
    """Every block run that the model needs at this corner, as model.Parameters and the figures behind them."""
    runs = Runs(corner)

    # bands at mid code, then the dac curve on the band nearest the target
    band_frequencies = runs.bands()
    band = nearest_band(band_frequencies)
    frequencies, currents, idle = runs.codes(band)
    f_zero, steps, hz_per_amp = dac_curve(frequencies, currents)
    log(f"dac_band = {band}")

    # temperature at that band and mid code, the corner's own included
    points = {temperature: runs.at_temperature(band, MID_CODE, temperature) for temperature in sorted({*TEMPERATURES, corner.temperature})}
    temperatures, factors = temperature_factors(points, corner.temperature)

    offset = runs.sampler_offset()

    tuning = model.Tuning(f_zero, list(steps / f_zero), list(band_frequencies / band_frequencies[band]), band, temperatures, factors)
    hz_per_code = (tuning.frequency(band, 1023, corner.temperature) - tuning.frequency(band, 0, corner.temperature)) / 1023
    code = int(np.clip(round((TARGET - tuning.frequency(band, 0, corner.temperature)) / hz_per_code), 0, 1023))
    preset = {"band": band, "code": code, "hz_per_code": hz_per_code, "hz_per_amp": hz_per_amp, "i_gm0": idle}
    started = time.monotonic()
    path = proportional(corner, preset)
    runs.times["proportional"] = time.monotonic() - started

    parameters = model.Parameters(tuning, path["kp_early"], path["kp_late"], path["linear"], path["e_pfd"], path["d"], offset)
    figures = {
        "band_ratio_min": float(np.min(band_frequencies[1:] / band_frequencies[:-1])),
        "band_ratio_max": float(np.max(band_frequencies[1:] / band_frequencies[:-1])),
        "f_band0_mid_ghz": band_frequencies[0] / 1e9,
        "f_band15_mid_ghz": band_frequencies[-1] / 1e9,
        "f_dac_band_mid_ghz": band_frequencies[band] / 1e9,
        "dac_span_pct": 100 * float(np.sum(steps)) / f_zero,
        "dac_lsb_mhz": float(np.sum(steps)) / 1023 / 1e6,
        "oscillator_ghz_per_ma": hz_per_amp / 1e12,
        "drift_m40_pct": 100 * (tuning.temperature_factor(-40) - 1),
        "drift_125_pct": 100 * (tuning.temperature_factor(125) - 1),
        "fixed_code_drift_pct": 100 * (max(factors) - min(factors)) / min(factors),
        "kp_early_mhz_per_ps": parameters.kp_early * 1e-18,
        "kp_late_mhz_per_ps": parameters.kp_late * 1e-18,
        "e_pfd_ps": parameters.e_pfd * 1e12,
        "linear_ps": parameters.linear * 1e12,
        "d": parameters.d,
        "sampler_offset_ps": offset * 1e12,
    }
    return parameters, figures, runs.times
