import concurrent.futures
import os
import time

import numpy as np

from . import kit, measure, model, run_cache, spice
from .decks import DIVIDER_CLEARED, GEAR, KIT_CELLS, RING_NODE, SOURCE_OHMS, Corner, pwl_clock, stepped_bits  # noqa: F401
from .measure import MeasureError

F_REF = 400e6
T_REF = 1 / F_REF
BANDS = 16
CODE_BITS = 10
MID_CODE = 512
TARGET = 3.2e9
# the loop and model benches run at N = 8 unless the environment gives another ratio, which reaches them through signoff sim
DIVIDE_VARIABLE = "TAYRA_DIVIDE"
DIVIDE = 8
DIVIDES = range(6, 11)
TEMPERATURES = (-40.0, 25.0, 125.0)

# a step of the band or code bits lasts this long, and the frequency is read over its last 1.35 ns,
# which holds two rising edges down to 1.5 GHz
STEP = 1.7e-9
SETTLE = 0.35e-9
# 4 ps keeps 42 steps in the fastest band's cycle, and gave band ratios within 0.05 % of a 1 ps run
MAX_STEP = 4e-12
# the ring and bias settle from the operating point before the first step is read
START = 1.0e-9
# the core's code comes from the integrator's bridges, which hold code 0 at the operating point and the
# start code from about 25 ps on; that step charges the DAC's gate filter, which keeps its shift for microseconds
CODE_START = 25e-12

# both ends of every 32-code segment of the DAC: a carry into the coarse units moves the frequency by
# its own step, and superposed single bits overstated mid codes by 7 % of the DAC's current at tt,
# because every unit's current falls as the control node drops, so the frequency is taken at these
# codes and only the shape between two of them comes from the fine bits alone
FINE_BITS = 5
SEGMENT = 1 << FINE_BITS
ANCHOR_CODES = tuple(sorted({*range(0, 1 << CODE_BITS, SEGMENT), *range(SEGMENT - 1, 1 << CODE_BITS, SEGMENT)}))
FINE_CODES = (0, *(1 << bit for bit in range(FINE_BITS)))
# runs side by side: the bands in groups of four, and the anchors in parts about as long as the fine run
BAND_PARTS = 4
ANCHOR_PARTS = 6

# the drain current of the oscillator's control diode, the whole control current
CONTROL_CURRENT = "@n.xvco.npctl[ids]"
# the transconductor's output device on ctl, which sinks its idle current
IDLE_CURRENT = "@n.xgmprop.ngip[ids]"
EDGE = 20e-12

# the pump reference's filter takes about ten reference cycles to reach its level, so every deck that
# runs the reference starts these nodes of the bias where a warm-up run left them
PUMP_NODES = ("vd", "vf1", "vf2", "vf")
PUMP_WARM_CYCLES = 24
PUMP_SETTLED = 1e-3
# the PFD's state latches are bistable at the operating point, and Newton can leave them at their midpoint
PFD_IDLE = {"upi": 0, "dni": 0}
# the proportional run's phase errors, one update each, and the run's maximum step
PROPORTIONAL_ERRORS = (0, 0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12, 400e-12, -400e-12)
PROPORTIONAL_STEP = 4e-12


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


def divide_ratio(environment=None):
    """The divide ratio N of the loop and model benches, from TAYRA_DIVIDE or 8."""
    environment = os.environ if environment is None else environment
    text = environment.get(DIVIDE_VARIABLE, str(DIVIDE)).strip()
    if not text.isdigit() or int(text) not in DIVIDES:
        raise SystemExit(f"{DIVIDE_VARIABLE}={text!r}: N must be a whole number from {DIVIDES[0]} to {DIVIDES[-1]}")
    return int(text)


def nearest_band(frequencies, target=TARGET):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (BANDS,) or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"need one frequency for each of {BANDS} bands, got {frequencies.shape}")
    return int(np.argmin(np.abs(frequencies - target)))


# decks

class Runs:
    def __init__(self, corner, max_step=MAX_STEP, pump=None):
        self.corner = corner
        self.max_step = max_step
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = self.folder / "kit_cells.spice"
        self.cells.write_text(kit.schematic_cells_text(KIT_CELLS))
        self.times = {}
        self.pump = pump

    def prelude(self, title, temperature=None, gear=False):
        lines = [
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.cells}",
        ]
        if gear:
            lines.append(GEAR)
        # the last .temp wins over the header's, where .options temp would not
        if temperature is not None:
            lines.append(f".temp {temperature:g}")
        lines.append("vdd vdd 0 {vdd}")
        return lines

    def run(self, name, lines, vectors):
        lines = [*lines, ".save " + " ".join(vectors)]
        started = time.monotonic()
        # the loop and model benches run the same block decks at a corner, once each in a sign-off (run_cache)
        run_cache.run("\n".join(lines) + "\n.end\n", self.folder, name, [f"{name}.data"],
                      commands=[f"wrdata {name}.data {' '.join(vectors)}"])
        self.times[name] = time.monotonic() - started
        return spice.read_wrdata(self.folder / f"{name}.data", vectors)

    def levels(self, prefix, value, width):
        """Tie cells holding value on prefix0, prefix1 and so on."""
        return [f"xtie_{prefix}{i} 0 vdd {prefix}{i} {'TIEHIx1_ASAP7_75t_R' if value >> i & 1 else 'TIELOx1_ASAP7_75t_R'}"
                for i in range(width)]

    def stepped(self, prefix, values, width, start, step, rest=None):
        """Kit buffers driving prefix0.. from sources through 200 ohm, holding values[k] from start + k step.

        With rest given, they hold rest at the operating point and values[0] from CODE_START on."""
        vdd = self.corner.vdd
        lines = []
        for bit in range(width):
            points = [(0.0, vdd if values[0] >> bit & 1 else 0.0)]
            if rest is not None and (rest ^ values[0]) >> bit & 1:
                points = [(0.0, vdd - points[0][1]), (CODE_START - EDGE / 2, vdd - points[0][1]), (CODE_START + EDGE / 2, points[0][1])]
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

    def started(self, prefix, value, width):
        """Kit buffers holding 0 at the operating point and value from CODE_START on, as the core's code starts."""
        return self.stepped(prefix, [value], width, START, STEP, rest=0)

    def oscillator(self, band_lines, code_lines, n=8, core_steps=False):
        """The oscillator with its bias, DAC and idle transconductor, loaded by the divider, sampler and output buffer.

        With core_steps, the sampler's output also drives the integrator's input bridge, as in the core."""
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
            *([
                # with an event-driven instance in the circuit ngspice takes shorter steps after each edge,
                # which raised the ring by 2 MHz at 3.2 GHz, so the decks that set the model keep the core's
                f".model early_input adc_bridge in_low={self.corner.vdd / 2:g} in_high={self.corner.vdd / 2:g} rise_delay=5p fall_delay=5p",
                "aearly [early] [early_d] early_input",
            ] if core_steps else []),
            f".ic v(xvco.{RING_NODE})=0 " + " ".join(f"v(xdivider.{node})=0" for node in DIVIDER_CLEARED),
        ]

    # pump reference and proportional path

    def start_states(self, prefix="", divider=True, pfd=None, pump=False):
        """Start states of the ring, the divider's cleared count, the PFD's latches given as {node: level}, and the pump reference."""
        vdd = self.corner.vdd
        volts = {f"{prefix}xvco.{RING_NODE}": 0, **{f"{prefix}xdivider.{node}": 0 for node in (DIVIDER_CLEARED if divider else ())},
                 **{f"{prefix}xpfd.{node}": vdd if level else 0 for node, level in (pfd or {}).items()},
                 **{f"{prefix}xbias.{node}": level for node, level in (self.pump_levels() if pump else {}).items()}}
        return [".ic " + " ".join(f"v({node})={level:.6g}" for node, level in volts.items())]

    def pump_levels(self):
        """Levels of the pump reference's filter with the reference running, from a warm-up run of the bias and pump."""
        if self.pump is not None:
            return self.pump
        vdd = self.corner.vdd
        edges = [0.5e-9 + k * T_REF for k in range(PUMP_WARM_CYCLES)]
        stop = edges[-1] + T_REF
        vectors = [f"v(xbias.{node})" for node in PUMP_NODES]
        lines = [
            *self.prelude("tayra pump reference warm-up", gear=True),
            "ven en 0 {vdd}",
            pwl_clock("vref_src", "ref_src", edges, vdd, stop),
            f"rref ref_src ref_in {SOURCE_OHMS}",
            "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
            "cw_ref ref 0 {wire_cap}",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xcp vdd 0 0 0 en i_cp v_cm v_cm cp",
            *transient(PROPORTIONAL_STEP, stop),
        ]
        data = self.run("pump_start", lines, vectors)
        self.pump = {node: settled_level(data["time"], data[vector], edges[-2:] + [stop], node) for node, vector in zip(PUMP_NODES, vectors)}
        return self.pump

    def proportional(self, band, code):
        """Phase errors, held transconductor currents and timing of the proportional path at one band and code.

        The path works in current, so the code only sets the control node's bias, and the
        gains in Hz come later from the oscillator's slope at the preset (proportional_path)."""
        vdd = self.corner.vdd
        offsets = PROPORTIONAL_ERRORS
        start = 1e-9
        ref_edges = [start + k * T_REF for k in range(len(offsets))]
        fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
        bits = " ".join(f"b{i}" for i in range(4))
        code_bits = " ".join(f"c{i}" for i in range(CODE_BITS))
        # the last update is read behind the reference buffer, so the run goes on past its end
        stop = ref_edges[-1] + T_REF + 0.1e-9
        lines = [
            *self.prelude("tayra proportional path", gear=True),
            *stepped_bits("b", [band], 4, vdd, []),
            *stepped_bits("c", [code], CODE_BITS, vdd, []),
            "ven en 0 {vdd}",
            f"ven_src en_src 0 pwl(0 0 0.49n 0 0.51n {vdd})",
            f"ren en_src en_pump_in {SOURCE_OHMS}",
            "xenbuf 0 vdd en_pump_in en_pump BUFx2_ASAP7_75t_R",
            pwl_clock("vref_src", "ref_src", ref_edges, vdd, stop),
            pwl_clock("vfb_src", "fb_src", fb_edges, vdd, stop),
            f"rref ref_src ref_in {SOURCE_OHMS}",
            f"rfb fb_src fb_in {SOURCE_OHMS}",
            "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
            "xfbbuf 0 vdd fb_in fb BUFx2_ASAP7_75t_R",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xpfd vdd 0 ref fb up dn rst pfd",
            "xsrctl vdd 0 rst en_pump samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl",
            "xcp vdd 0 up dn en_pump i_cp out_p out_n cp",
            "xsrfilt vdd 0 out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n srfilt",
            "xgmprop vdd 0 in_p in_n i_gm ctl_gm gmprop",
            "vgm_meter ctl_gm ctl 0",
            f"xidac vdd 0 i_dac {code_bits} ctl idac",
            f"xvco vdd 0 ctl i_base {bits} vco_out vco",
            "xoutbuf vdd 0 vco_out clk_out outbuf",
            "cload clk_out 0 {30f*cscale}",
            *self.start_states(divider=False, pfd=PFD_IDLE, pump=True),
            *transient(PROPORTIONAL_STEP, stop),
        ]
        data = self.run("proportional", lines, ["v(ref)", "v(fb)", "i(vgm_meter)"])
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        ref_times, errors = measure.phase_errors(ref, fb, T_REF)
        if len(errors) < len(offsets):
            raise MeasureError(f"{len(errors)} of {len(offsets)} proportional updates have a feedback edge")
        ref_times, errors = ref_times[: len(offsets)], errors[: len(offsets)]
        sunk = -data["i(vgm_meter)"]
        held = [measure.mean_over(data["time"], sunk, edge + 0.55 * T_REF, edge + 0.95 * T_REF) for edge in ref_times]
        d = measure.delay_fraction(data["time"], sunk, ref_times, T_REF)
        return {"band": band, "code": code, "errors": [float(e) for e in errors], "held": [float(i) for i in held], "d": d}

    def tran(self, stop):
        return [f".tran {self.max_step:.3g} {stop:.6g} 0 {self.max_step:.3g}"]

    # runs

    def bands(self, values=tuple(range(BANDS)), code=MID_CODE, name="bands"):
        """Frequency of the given bands at one code, from one run stepping the band bits."""
        values = list(values)
        stop = START + len(values) * STEP
        lines = [*self.prelude(f"tayra tuning, bands {values[0]} to {values[-1]} at code {code}", gear=True),
                 *self.oscillator(self.stepped("band", values, 4, START, STEP), self.started("code", code, CODE_BITS), core_steps=True),
                 *self.tran(stop)]
        data = self.run(name, lines, ["v(vco_out)"])
        starts = START + STEP * np.arange(len(values))
        return step_frequencies(data["time"], data["v(vco_out)"], starts, STEP, SETTLE, self.corner.vdd / 2)

    def codes(self, band):
        """Frequency and control current at code 0 and with each code bit set alone, on one band, and the transconductor's idle current."""
        return self.code_points(band, [0, *[1 << bit for bit in range(CODE_BITS)]])

    def code_points(self, band, values, name="codes"):
        """Frequency and control current at each of the given codes on one band, and the transconductor's mean idle current."""
        stop = START + len(values) * STEP
        lines = [*self.prelude(f"tayra tuning, codes {values[0]} to {values[-1]} on band {band}", gear=True),
                 *self.oscillator(self.levels("band", band, 4), self.stepped("code", values, CODE_BITS, START, STEP, rest=0), core_steps=True),
                 *self.tran(stop)]
        data = self.run(name, lines, ["v(vco_out)", CONTROL_CURRENT, IDLE_CURRENT])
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
        # the code comes from tie cells: with kit buffers from sources no operating point was found at ss and
        # -40 C in band 15, and the factors are ratios of these runs alone, so the code's start cancels
        lines = [*self.prelude(f"tayra tuning at {temperature:g} C", temperature, gear=True),
                 *self.oscillator(self.levels("band", band, 4), self.levels("code", code, CODE_BITS), core_steps=True),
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


def transient(step, stop):
    # a stop on the grid of the maximum step failed with "timestep too small" at its last point, so it is moved off
    return [f".tran {step:.3g} {stop + step / 2:.7g} 0 {step:.3g}"]


def settled_level(time_points, values, bounds, name, tolerance=PUMP_SETTLED):
    """Mean of a node over the last of two spans given by three bounds, failing if it moved by more than tolerance from the first."""
    before = measure.mean_over(time_points, values, bounds[0], bounds[1])
    last = measure.mean_over(time_points, values, bounds[1], bounds[2])
    if abs(last - before) > tolerance:
        raise MeasureError(f"{name} moved by {abs(last - before) * 1e3:.2f} mV from one reference cycle to the next, "
                           f"more than {tolerance * 1e3:g} mV")
    return float(last)


def proportional_path(run, preset):
    """Gains of both sides in Hz/s of phase error, offset and linear range in s, and d as a share of the period.

    The currents of the proportional run are taken about the DAC runs' idle current and
    turned into frequency with the oscillator's slope at the preset code."""
    fit = measure.proportional_fit(run["errors"], run["held"], preset["i_gm0"])
    return proportional_figures(fit, run["d"], preset["hz_per_amp"], run["errors"], run["held"])


def proportional_figures(fit, d, hz_per_amp, errors, held):
    kp_early, kp_late = fit.gain_early * hz_per_amp, fit.gain_late * hz_per_amp
    if kp_early <= 0 or kp_late <= 0:
        raise MeasureError(f"the proportional path moves the frequency the wrong way "
                           f"(kp_early {kp_early:.3g} Hz/s, kp_late {kp_late:.3g} Hz/s)")
    return {"kp_early": kp_early, "kp_late": kp_late, "e_pfd": fit.offset, "linear": fit.linear, "d": d,
            "g_p": fit.gain, "errors": [float(e) for e in errors], "current": [float(i) for i in held]}


def dac_runs(corner, band, pool):
    """The fine run and the anchors' parts on one band, submitted to the pool, each in a folder of its own."""
    groups = [FINE_CODES, *(ANCHOR_CODES[part::ANCHOR_PARTS] for part in range(ANCHOR_PARTS))]
    names = ["dac_fine", *(f"dac_anchors{part}" for part in range(ANCHOR_PARTS))]

    def measured(index):
        runs = Runs(corner.within(names[index]))
        codes = sorted(groups[index])
        frequencies, currents, idle = runs.code_points(band, codes, names[index])
        return {code: (float(f), float(i)) for code, f, i in zip(codes, frequencies, currents)}, idle, runs.times

    return [pool.submit(measured, index) for index in range(len(groups))]


def dac_points(futures):
    """Frequency and control current at every anchor code and at the fine bits alone, and the idle current, from dac_runs."""
    results = [future.result() for future in futures]
    anchors = {code: point for result in results[1:] for code, point in result[0].items()}
    return {"fine": results[0][0], "anchors": dict(sorted(anchors.items())), "idle": float(np.mean([result[1] for result in results])),
            "times": {name: seconds for result in results for name, seconds in result[2].items()}}


def band_runs(corner, pool, code=MID_CODE):
    """The band run in BAND_PARTS groups of adjacent bands, submitted to the pool, each in a folder of its own."""
    size = BANDS // BAND_PARTS

    def measured(part):
        runs = Runs(corner.within(f"bands{part}"))
        values = range(part * size, (part + 1) * size)
        return runs.bands(values, code, f"bands{part}"), runs.times

    return [pool.submit(measured, part) for part in range(BAND_PARTS)]


def band_points(futures):
    """Frequency of every band at mid code from band_runs, and the runs' times."""
    results = [future.result() for future in futures]
    return np.concatenate([result[0] for result in results]), {name: seconds for result in results for name, seconds in result[1].items()}


def local_gain(anchors, code, span=128):
    """Hz per ampere of control current at a code, the slope of a line through the anchors within span codes of it.

    The two anchors of one segment alone read 7.5 GHz/mA at tt where the neighbouring segments
    read 6.2 to 6.5, because the control current read in a stepped run carries a few uA of error
    from the DAC's switching, so the slope is taken over about eight segments."""
    near = sorted(anchor for anchor in anchors if abs(anchor - code) <= span)
    if len(near) < 4:
        raise MeasureError(f"{len(near)} anchors within {span} codes of code {code}, fewer than 4")
    frequencies = np.array([anchors[anchor][0] for anchor in near])
    currents = np.array([anchors[anchor][1] for anchor in near])
    if np.ptp(currents) == 0:
        raise MeasureError(f"the control current does not move from code {near[0]} to {near[-1]}")
    slope = float(np.polyfit(currents, frequencies, 1)[0])
    if slope <= 0:
        raise MeasureError(f"the oscillator does not rise with the DAC's current from code {near[0]} to {near[-1]} ({slope:.4g} Hz/A)")
    return slope


def tuning_from(band_frequencies, points, temperatures=None, factors=None, target=TARGET):
    """The model's tuning from the band run at mid code and the DAC's points on the band nearest the target."""
    band = nearest_band(band_frequencies, target)
    anchors, fine = points["anchors"], points["fine"]
    missing = sorted(set(ANCHOR_CODES) - set(anchors)) + sorted(set(FINE_CODES) - set(fine))
    if missing:
        raise MeasureError(f"no frequency at codes {missing}")
    f_zero = anchors[0][0]

    # fine bits from their currents through the gain at the bottom of the dac, coarse bits from their anchors
    gain = local_gain(anchors, 0)
    steps = [(fine[1 << bit][1] - fine[0][1]) * gain / f_zero for bit in range(FINE_BITS)]
    steps += [anchors[1 << bit][0] / f_zero - 1 for bit in range(FINE_BITS, CODE_BITS)]
    extra = () if temperatures is None else (temperatures, factors)
    return model.Tuning(f_zero, steps, list(np.asarray(band_frequencies) / band_frequencies[band]), band, *extra,
                        dac_codes=list(ANCHOR_CODES), dac_shares=[anchors[code][0] / f_zero for code in ANCHOR_CODES])


def proportional_preset(tuning, points, temperature, target=TARGET):
    """Band and code of the proportional run, the code nearest the target, with the tuning's local slopes there."""
    band = tuning.dac_band
    # the nearest code, not a crossing, since a DAC with its bits out of order need not cross the target
    code = int(np.argmin([abs(tuning.frequency(band, code, temperature) - target) for code in range(1 << CODE_BITS)]))
    hz_per_code = tuning.frequency(band, min(code + 1, 1023), temperature) - tuning.frequency(band, max(code - 1, 0), temperature)
    return {"band": band, "code": code, "hz_per_code": hz_per_code / 2, "hz_per_amp": local_gain(points["anchors"], code),
            "i_gm0": points["idle"]}


def measure_corner(corner, n=DIVIDE, log=print):
    """Every block run that the model needs at this corner, as model.Parameters and the figures behind them.

    The runs go side by side, each in its own folder: the bands first, beside the pump reference
    and the sampler, then the DAC, the temperatures and the proportional path on the band found."""
    folders = {name: Runs(corner.within(name)) for name in ("pump", "sampler", "proportional")}
    with concurrent.futures.ThreadPoolExecutor(max_workers=ANCHOR_PARTS + 8) as pool:
        pump = pool.submit(folders["pump"].pump_levels)
        sampler = pool.submit(folders["sampler"].sampler_offset)
        band_frequencies, times = band_points(band_runs(corner, pool))
        target = n * F_REF
        band = nearest_band(band_frequencies, target)
        log(f"bands: band {band} runs at {band_frequencies[band] / 1e9:.4f} GHz at mid code, nearest {target / 1e9:g} GHz")

        # dac, temperatures and the proportional path on that band
        dac = dac_runs(corner, band, pool)
        temperature_runs = {}
        for temperature in sorted({*TEMPERATURES, corner.temperature}):
            runs = Runs(corner.within(f"temperature_{'m' if temperature < 0 else ''}{abs(temperature):g}"))
            temperature_runs[temperature] = (runs, pool.submit(runs.at_temperature, band, MID_CODE, temperature))
        folders["proportional"].pump = pump.result()
        proportional = pool.submit(folders["proportional"].proportional, band, MID_CODE)

        points = dac_points(dac)
        log("dac: anchors and fine bits measured")
        points_over_temperature = {temperature: future.result() for temperature, (_, future) in temperature_runs.items()}
        temperatures, factors = temperature_factors(points_over_temperature, corner.temperature)
        offset = sampler.result()
        tuning = tuning_from(band_frequencies, points, temperatures, factors, target)
        preset = proportional_preset(tuning, points, corner.temperature, target)
        path = proportional_path(proportional.result(), preset)
        log("proportional path measured")

    times |= points["times"]
    for runs in [*folders.values(), *(runs for runs, _ in temperature_runs.values())]:
        times |= runs.times
    parameters = model.Parameters(tuning, path["kp_early"], path["kp_late"], path["linear"], path["e_pfd"], path["d"], offset)
    figures = {
        "band_ratio_min": float(np.min(band_frequencies[1:] / band_frequencies[:-1])),
        "band_ratio_max": float(np.max(band_frequencies[1:] / band_frequencies[:-1])),
        "f_band0_mid_ghz": band_frequencies[0] / 1e9,
        "f_band15_mid_ghz": band_frequencies[-1] / 1e9,
        "f_dac_band_mid_ghz": band_frequencies[band] / 1e9,
        "dac_span_pct": 100 * (tuning.dac(1023) - 1),
        "dac_lsb_mhz": tuning.f_zero * (tuning.dac(1023) - 1) / 1023 / 1e6,
        "oscillator_ghz_per_ma": preset["hz_per_amp"] / 1e12,
        "preset_code": preset["code"],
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
    return parameters, figures, times
