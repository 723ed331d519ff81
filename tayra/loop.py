import argparse
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import integrator, kit, measure, spice

F_REF = 400e6
T_REF = 1 / F_REF
N = 8
F_TARGET = N * F_REF
START_ERROR = 50e-12
# the pump is enabled once the divider's count is regular, about eight output cycles from the start
PUMP_ENABLE = 2.6e-9
WINDOW = 20
LATENCY = 2
FINAL_GAIN_STEP = 3
# updates run after the model's gain step reaches 3: at tt the transistor loop's came 15 updates after the model's
MARGIN = 20
# the loop starts this many LSB below the code that gives 3.2 GHz, so the integral path must raise it
CODE_OFFSET = -4
# the maximum time step of every run, from the comparison in doc/step_size.rst
STEP = 4e-12
# a whole run beyond this takes a corner past 30 minutes: about 5 minutes of preset runs, then
# about 7 s a simulated ns at the 4 ps step with the other corners running beside it
LONGEST_UPDATES = 85
BANDS = 16
CODES = 1024
MID_CODE = 512
BAND_RATIO = 1.07
SOURCE_OHMS = 200

# oscillator runs: one segment a DAC code, read after the control node has settled
OSCILLATOR_CODES = (MID_CODE, 256, 768)
OSCILLATOR_START = 1e-9
SEGMENT = 3e-9
SETTLE = 1.5e-9

# the start run ends with one reference edge, which times the reference buffer
START_STOP = 7e-9
PROBE_EDGE = 6.5e-9

# held run: the whole core at the start code with the pump off, read after the ring has settled
HELD_STOP = 8e-9
HELD_FROM = 3e-9

KIT_CELLS = ["BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# the ring node pulled low at the operating point, so that the ring starts at once
RING_NODE = "ring1"
# the divider's counter floats while its clock is low, so it starts from a cleared count
DIVIDER_CLEARED = ("q1", "r2", "r3", "q4", "r5", "r6")
# the PFD's state latches are bistable at the operating point, and Newton can leave them at their midpoint
PFD_IDLE = {"upi": 0, "dni": 0}
# in the core at ff no operating point was found with upi or upb and dnb held, but one was with upb high and dni low
CORE_PFD_IDLE = {"upb": 1, "dni": 0}
# the pump reference's filter takes about ten reference cycles to reach its level, so every deck that
# runs the reference starts these nodes of the bias where a warm-up run left them
PUMP_NODES = ("vd", "vf1", "vf2", "vf")
PUMP_WARM_CYCLES = 24
PUMP_SETTLED = 1e-3
# the oscillator's control diode, probed for the control current
CONTROL_DIODE = "@n.xcore.xvco.npctl[ids]"
GAIN_NODES = ("gain0", "gain1")
CODE_NODES = tuple(f"code{i}" for i in range(10))
RECORDED = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vco_out)", "v(clk_out)", "v(early)", "i(vdd)", CONTROL_DIODE,
            *[f"v({node})" for node in CODE_NODES], *[f"v({node})" for node in GAIN_NODES]]


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"loop: {', '.join(missing)} not set; run this bench through signoff")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


class Bench:
    def __init__(self, corner, step):
        self.corner = corner
        self.step = step
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        # the kit cells' schematics, like the blocks: their extracted netlists double the run time
        (self.folder / "kit_cells.spice").write_text(kit.schematic_cells_text(KIT_CELLS))
        self.core = Path(__file__).resolve().parent.parent.joinpath("circuits", "pll_core.sp").read_text()
        self.log = open(self.folder / "loop_progress.log", "a")
        self.pump = None

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def prelude(self, title):
        return "\n".join([
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            # the gate filters of the control mirrors leave the ff operating point to source stepping,
            # which needs more iterations and steps than the defaults give; trapezoidal steps stalled
            # at ff on a sampler decision in the closed loop, so gear integration is used
            ".options method=gear itl1=5000 itl6=200",
            "vdd vdd 0 {vdd}",
        ])

    def transient(self, stop):
        # a stop on the grid of the maximum step failed with "timestep too small" at its last point, so it is moved off
        return f".tran {self.step:.3g} {stop + self.step / 2:.7g} 0 {self.step:.3g}"

    def run(self, name, text, commands=()):
        started = time.monotonic()
        log = spice.run(text, self.folder, name, None, commands=commands)
        integrator.check_cosim_log(log)
        self.note(f"{name}: {time.monotonic() - started:.1f} s")
        return log

    # oscillator at one band and a few DAC codes, with the proportional input balanced

    def oscillator(self, band, codes, name):
        vdd = self.corner.vdd
        boundaries = [OSCILLATOR_START + k * SEGMENT for k in range(1, len(codes))]
        stop = OSCILLATOR_START + len(codes) * SEGMENT
        bits = " ".join(f"b{i}" for i in range(4))
        code_bits = " ".join(f"c{i}" for i in range(10))
        lines = [
            self.prelude(f"tayra oscillator at band {band}, codes {', '.join(map(str, codes))}"),
            *stepped_bits("b", [band], 4, vdd, []),
            *stepped_bits("c", codes, 10, vdd, boundaries),
            *static_levels("n", N, 4, vdd),
            "ven en 0 {vdd}",
            "vref ref 0 0",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xcp vdd 0 0 0 en i_cp v_cm v_cm cp",
            "xgmprop vdd 0 v_cm v_cm i_gm ctl_gm gmprop",
            "vgm_meter ctl_gm ctl 0",
            f"xidac vdd 0 i_dac {code_bits} ctl_dac idac",
            "vdac_meter ctl_dac ctl 0",
            f"xvco vdd 0 ctl i_base {bits} vco_out vco",
            "xdivider vdd 0 vco_out n0 n1 n2 n3 fb divider",
            "xsampler vdd 0 ref fb early sampler",
            "xoutbuf vdd 0 vco_out clk_out outbuf",
            "cload clk_out 0 {30f*cscale}",
            *self.start_states(),
            ".save v(vco_out) i(vdac_meter) i(vgm_meter)",
            self.transient(stop),
            ".end",
        ]
        self.run(name, "\n".join(lines), commands=[f"wrdata {name}.data v(vco_out) i(vdac_meter) i(vgm_meter)"])
        data = spice.read_wrdata(self.folder / f"{name}.data", ["v(vco_out)", "i(vdac_meter)", "i(vgm_meter)"])
        edges = measure.crossings(data["time"], data["v(vco_out)"], vdd / 2, "rise")
        # both meters read current out of the control node as negative, and the DAC and transconductor sink it
        sunk = {name: -data[f"i({name}_meter)"] for name in ("vdac", "vgm")}
        points = {}
        for k, code in enumerate(codes):
            segment_stop = OSCILLATOR_START + (k + 1) * SEGMENT
            frequency, first, last = measure.frequency_over(edges, segment_stop - SEGMENT + SETTLE, segment_stop)
            points[code] = {"band": band, "code": code, "f": frequency,
                            "i_dac": measure.mean_over(data["time"], sunk["vdac"], first, last),
                            "i_gm": measure.mean_over(data["time"], sunk["vgm"], first, last)}
            self.note(f"band {band} code {code}: {frequency / 1e9:.4f} GHz")
        return points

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
            self.prelude("tayra pump reference warm-up"),
            "ven en 0 {vdd}",
            pwl_clock("vref_src", "ref_src", edges, vdd, stop),
            f"rref ref_src ref_in {SOURCE_OHMS}",
            "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
            "cw_ref ref 0 {wire_cap}",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xcp vdd 0 0 0 en i_cp v_cm v_cm cp",
            ".save " + " ".join(vectors),
            self.transient(stop),
            ".end",
        ]
        self.run("pump_start", "\n".join(lines), commands=["wrdata pump_start.data " + " ".join(vectors)])
        data = spice.read_wrdata(self.folder / "pump_start.data", vectors)
        self.pump = {node: settled_level(data["time"], data[vector], edges[-2:] + [stop], node) for node, vector in zip(PUMP_NODES, vectors)}
        self.note("pump reference start: " + ", ".join(f"{node} {level:.4f} V" for node, level in self.pump.items()))
        return self.pump

    def preset(self):
        """Band, code, tuning slope and idle currents for the target at this corner, from oscillator runs."""
        bands = {}
        band = BANDS // 2
        for _ in range(3):
            bands[band] = self.oscillator(band, OSCILLATOR_CODES, f"osc_b{band}")
            following = next_band(band, bands[band][MID_CODE]["f"])
            if following == band or following in bands:
                break
            band = following
        band = min(bands, key=lambda b: abs(bands[b][MID_CODE]["f"] - F_TARGET))
        code, hz_per_code, hz_per_amp = interpolate_code(list(bands[band].values()), F_TARGET)
        code = round(code)
        at = self.oscillator(band, [code], f"osc_b{band}_c{code}")[code]
        return {"band": band, "code": code, "f": at["f"], "hz_per_code": hz_per_code, "hz_per_amp": hz_per_amp,
                "i_gm0": at["i_gm"], "i_dac0": at["i_dac"],
                "points": {f"{b},{c}": p["f"] for b, points in bands.items() for c, p in points.items()}}

    # proportional path on the oscillator's control node

    def proportional(self, preset):
        """Gains of both sides, offset, linear range and timing of the proportional path at the preset.

        kp_early and kp_late are in Hz/s of phase error, e_pfd and linear in s, and d is a
        share of the reference period."""
        vdd = self.corner.vdd
        offsets = [0, 0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12, 400e-12, -400e-12]
        start = 1e-9
        ref_edges = [start + k * T_REF for k in range(len(offsets))]
        fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
        band, code = preset["band"], preset["code"]
        bits = " ".join(f"b{i}" for i in range(4))
        code_bits = " ".join(f"c{i}" for i in range(10))
        # the last update is read behind the reference buffer, so the run goes on past its end
        stop = ref_edges[-1] + T_REF + 0.1e-9
        lines = [
            self.prelude("tayra proportional path"),
            *stepped_bits("b", [band], 4, vdd, []),
            *stepped_bits("c", [code], 10, vdd, []),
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
            ".save v(ref) v(fb) i(vgm_meter)",
            self.transient(stop),
            ".end",
        ]
        vectors = ["v(ref)", "v(fb)", "i(vgm_meter)"]
        self.run("proportional", "\n".join(lines), commands=["wrdata proportional.data " + " ".join(vectors)])
        data = spice.read_wrdata(self.folder / "proportional.data", vectors)
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        ref_times, errors = measure.phase_errors(ref, fb, T_REF)
        if len(errors) < len(offsets):
            raise SystemExit(f"loop: {len(errors)} of {len(offsets)} proportional updates have a feedback edge")
        ref_times, errors = ref_times[: len(offsets)], errors[: len(offsets)]
        sunk = -data["i(vgm_meter)"]
        held = [measure.mean_over(data["time"], sunk, edge + 0.55 * T_REF, edge + 0.95 * T_REF) for edge in ref_times]
        fit = measure.proportional_fit(errors, held, preset["i_gm0"])
        d = measure.delay_fraction(data["time"], sunk, ref_times, T_REF)
        return proportional_figures(fit, d, preset["hz_per_amp"], errors, held)

    # whole loop

    def loop_deck(self, preset, edges, stop, title, release=None, pump=True):
        """The whole loop on transistors, with the reference's rising edges at the given times.

        The integrator is held in reset, at the start code with its gain at 1 LSB, until
        release, or through the whole run without one. With pump False the pump is never enabled."""
        vdd = self.corner.vdd
        band = preset["band"]
        start_code = preset["start_code"]
        vvp = integrator.compile_for_cosim(self.folder, reset_code=start_code)
        ties = []
        for name, value in [*[(f"band{i}", band >> i & 1) for i in range(4)], *[(f"n{i}", N >> i & 1) for i in range(4)]]:
            cell = "TIEHIx1_ASAP7_75t_R" if value else "TIELOx1_ASAP7_75t_R"
            ties.append(f"xtie_{name} 0 vdd {name} {cell}")
        codes = " ".join(CODE_NODES)
        edges = [edge for edge in edges if edge < stop]
        lines = [
            self.prelude(title),
            self.core,
            *ties,
            pwl_clock("vref_src", "ref_src", edges, vdd, stop) if edges else "vref_src ref_src 0 0",
            f"ven_src en_src 0 pwl(0 0 {PUMP_ENABLE - 10e-12:.6g} 0 {PUMP_ENABLE + 10e-12:.6g} {vdd})" if pump else "ven_src en_src 0 0",
            f"rref ref_src ref_in {SOURCE_OHMS}",
            f"ren en_src en_pump_in {SOURCE_OHMS}",
            "* the bias's enable comes from a kit buffer, because with a tie cell the free run found no operating point at ff",
            "ven_bias_src en_bias_src 0 {vdd}",
            f"ren_bias en_bias_src en_bias_in {SOURCE_OHMS}",
            "xen_bias_buf 0 vdd en_bias_in en_bias BUFx2_ASAP7_75t_R",
            "cw_en_bias en_bias 0 {wire_cap}",
            f"xcore vdd 0 ref_in {codes} band0 band1 band2 band3 n0 n1 n2 n3 en_bias en_pump_in early clk_out pll_core",
            "cload clk_out 0 {30f*cscale}",
            "* the integrator's enable is tied high, because the run starts after the sequencer's hold of 128 updates",
            "vload load 0 0",
            *integrator.cosim_lines(vvp.name, clock="xcore.ref", early="early", load="load", codes=CODE_NODES, gains=GAIN_NODES,
                                    vdd=vdd, preset=start_code, enable=True, reset_end=stop + T_REF if release is None else release),
            *self.start_states("xcore.", pfd=CORE_PFD_IDLE, pump=True),
            ".save " + " ".join(RECORDED),
            self.transient(stop),
            ".end",
        ]
        return "\n".join(lines)

    def held(self, preset):
        """The oscillator's frequency in the whole core at the start code, with the pump off.

        The model's tuning level is taken here rather than from the oscillator runs, because
        in the core, with its own loads and integration steps, the ring ran 2 to 4 MHz away
        from the oscillator deck at the same code, which is a phase drift of 2 to 3 ps an update."""
        self.run("held", self.loop_deck(preset, [], HELD_STOP, "tayra core at the start code", pump=False),
                 commands=["wrdata held.data v(xcore.vco_out)"])
        data = spice.read_wrdata(self.folder / "held.data", ["v(xcore.vco_out)"])
        edges = measure.crossings(data["time"], data["v(xcore.vco_out)"], self.corner.vdd / 2, "rise")
        return settled_frequency(edges, HELD_FROM)

    def start(self, preset):
        """The reference edges before the first compared one, the first compared edge, and the reference buffer's delay.

        A short run without reference edges gives the feedback edges before the pump is enabled,
        and each gets a reference edge ahead of it, so that the PFD is idle when the pump comes
        on. The start run then repeats the loop run with those edges up to its first compared
        edge, and one reference edge after the feedback edges that are used times the reference
        buffer with its loads."""
        half = self.corner.vdd / 2
        ahead = PUMP_ENABLE + 0.2e-9
        self.run("free", self.loop_deck(preset, [], ahead, "tayra loop before the pump enable"), commands=["wrdata free.data v(xcore.fb)"])
        data = spice.read_wrdata(self.folder / "free.data", ["v(xcore.fb)"])
        early = early_edges(measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise"), START_ERROR)

        self.run("start", self.loop_deck(preset, early + [PROBE_EDGE], START_STOP, "tayra loop start"),
                 commands=["wrdata start.data v(xcore.fb) v(xcore.ref)"])
        data = spice.read_wrdata(self.folder / "start.data", ["v(xcore.fb)", "v(xcore.ref)"])
        feedback = measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise")
        ref = measure.crossings(data["time"], data["v(xcore.ref)"], half, "rise")
        if len(ref) != len(early) + 1:
            raise SystemExit(f"loop: the start run shows {len(ref)} reference edges behind the buffer, not {len(early) + 1}")
        delay = float(ref[-1] - PROBE_EDGE)
        after = max(ahead, early[-1] + T_REF / 4) if early else ahead
        later = feedback[(feedback >= after) & (feedback < PROBE_EDGE)]
        if not len(later):
            raise SystemExit(f"loop: the divider gave no feedback edge between {after * 1e9:g} and {PROBE_EDGE * 1e9:g} ns")
        return early, float(later[0]) - START_ERROR - delay, delay


def settled_level(time_points, values, bounds, name, tolerance=PUMP_SETTLED):
    """Mean of a node over the last of two spans given by three bounds, failing if it moved by more than tolerance from the first."""
    before = measure.mean_over(time_points, values, bounds[0], bounds[1])
    last = measure.mean_over(time_points, values, bounds[1], bounds[2])
    if abs(last - before) > tolerance:
        raise SystemExit(f"loop: {name} moved by {abs(last - before) * 1e3:.2f} mV from one reference cycle to the next, "
                         f"more than {tolerance * 1e3:g} mV")
    return float(last)


def next_band(band, frequency, target=F_TARGET, ratio=BAND_RATIO):
    """The band that the ratio of target to frequency points at, at a constant ratio a band."""
    step = round(np.log(target / frequency) / np.log(ratio))
    return min(max(band + step, 0), BANDS - 1)


def interpolate_code(points, target=F_TARGET):
    """Code for the target in one band, and the slope in Hz a code and Hz per ampere of DAC current there.

    points are dicts with code, f and i_dac, the current that the DAC sinks from the control node; the pair that brackets the target is used, or the
    nearest pair at either end."""
    points = sorted(points, key=lambda p: p["code"])
    if len(points) < 2:
        raise SystemExit("loop: a code needs two oscillator points in its band")
    frequencies = [p["f"] for p in points]
    index = int(np.clip(np.searchsorted(frequencies, target), 1, len(points) - 1))
    lower, upper = points[index - 1], points[index]
    slope = (upper["f"] - lower["f"]) / (upper["code"] - lower["code"])
    if slope <= 0:
        raise SystemExit(f"loop: the oscillator does not rise with the DAC code ({lower['f']:.4g} Hz at {lower['code']}, "
                         f"{upper['f']:.4g} Hz at {upper['code']})")
    code = lower["code"] + (target - lower["f"]) / slope
    if not 0 <= code <= CODES - 1:
        raise SystemExit(f"loop: no code reaches {target / 1e9} GHz (code {code:.0f} needed)")
    current = upper["i_dac"] - lower["i_dac"]
    if current <= 0:
        raise SystemExit(f"loop: the current that the DAC sinks from the control node falls from code {lower['code']} to {upper['code']}")
    return code, slope, (upper["f"] - lower["f"]) / current


def loop_gain(kp, frequency=F_TARGET):
    """a = T K_p / f, the share of a phase error that one update removes."""
    return T_REF * kp / frequency


def proportional_figures(fit, d, hz_per_amp, errors, held):
    kp_early, kp_late = fit.gain_early * hz_per_amp, fit.gain_late * hz_per_amp
    if kp_early <= 0 or kp_late <= 0:
        raise SystemExit(f"loop: the proportional path moves the frequency the wrong way "
                         f"(kp_early {kp_early:.3g} Hz/s, kp_late {kp_late:.3g} Hz/s)")
    return {"kp_early": kp_early, "kp_late": kp_late, "e_pfd": fit.offset, "linear": fit.linear, "d": d,
            "g_p": fit.gain, "errors": [float(e) for e in errors], "current": [float(i) for i in held]}


def asymmetry_pct(first, second):
    """Difference of two gains in percent of their mean."""
    return abs(first - second) / ((first + second) / 2) * 100


def settled_frequency(edges, after, least_cycles=8):
    """Mean frequency over the rising edges at or after the given time."""
    edges = np.asarray(edges, dtype=float)
    if np.count_nonzero(edges >= after) < least_cycles + 1:
        raise SystemExit(f"loop: {np.count_nonzero(edges >= after)} oscillator edges after {after * 1e9:g} ns, fewer than {least_cycles + 1}")
    return measure.frequency_over(edges, after, np.inf)[0]


def early_edges(feedback, lead):
    """Reference edges that lead each feedback edge by lead, or follow it by 20 ps near t = 0."""
    early = []
    for edge in feedback:
        if edge - lead >= 0.05e-9:
            early.append(float(edge - lead))
        elif edge + 20e-12 >= 0.03e-9:
            early.append(float(edge + 20e-12))
    return early


def static_levels(prefix, value, width, vdd):
    """Sources holding the bits of value on nodes prefix0, prefix1 and so on, bit 0 first."""
    return [f"v{prefix}{i} {prefix}{i} 0 {vdd if value >> i & 1 else 0}" for i in range(width)]


def stepped_bits(prefix, values, width, vdd, boundaries, edge=20e-12):
    """Bits of values[k] on nodes prefix0, prefix1 and so on from boundaries[k - 1] on, each through the source resistance."""
    if len(boundaries) != len(values) - 1:
        raise ValueError(f"{len(values)} values need {len(values) - 1} boundaries, got {len(boundaries)}")
    lines = []
    for i in range(width):
        levels = [vdd if value >> i & 1 else 0.0 for value in values]
        points = [(0.0, levels[0])]
        for boundary, before, after in zip(boundaries, levels, levels[1:]):
            points += [(boundary - edge / 2, before), (boundary + edge / 2, after)]
        text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
        lines += [f"v{prefix}{i}_src {prefix}{i}_src 0 pwl({text})", f"r{prefix}{i} {prefix}{i}_src {prefix}{i} {SOURCE_OHMS}"]
    return lines


def pwl_clock(name, node, edges, vdd, stop, rise=20e-12, high=0.5):
    """A clock with rising edges at the given times, high for half a reference period or half the gap to the next edge."""
    edges = sorted(edges)
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        gap = edges[index + 1] - edge if index + 1 < len(edges) else T_REF
        fall = edge + min(high * T_REF, gap / 2)
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (fall - rise / 2, vdd), (fall + rise / 2, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[1:], points[2:])):
        raise SystemExit(f"loop: reference edges closer than {2 * rise * 1e12:.0f} ps")
    text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def model_parameters(preset, proportional):
    """The model's parameters, its tuning through the core's frequency at the start code with the preset's slope."""
    from . import model

    return model.Parameters(
        tuning=model.Tuning.local(preset["start_f"], preset["start_code"], preset["hz_per_code"]),
        kp_early=proportional["kp_early"], kp_late=proportional["kp_late"], linear=proportional["linear"],
        e_pfd=proportional["e_pfd"], d=proportional["d"], sampler_offset=0.0, high_fraction=(N // 2) / N)


def model_run(parameters, preset, error, temperature, updates):
    from . import model

    return model.Loop(parameters, N, preset["band"], preset["start_code"], error, temperature, gain_step=0).run(updates)


def planned_updates(gain_steps, margin=MARGIN, window=WINDOW):
    """Updates to run: until the gain step reaches its final value, a margin, then the lock window."""
    reached = np.flatnonzero(np.asarray(gain_steps) >= FINAL_GAIN_STEP)
    if not reached.size:
        raise SystemExit(f"loop: the model's gain step never reaches {FINAL_GAIN_STEP} in {len(gain_steps)} updates")
    return int(reached[0]) + margin + window


def main(argv=None):
    from . import flop_offset

    parser = argparse.ArgumentParser(prog="python -m tayra.loop")
    parser.add_argument("--preset-only", action="store_true", help="stop after the preset, the flop offsets and the model's plan")
    options = parser.parse_args(argv)
    corner = Corner.from_environment()
    bench = Bench(corner, STEP)
    started = time.monotonic()

    preset = bench.preset()
    proportional = bench.proportional(preset)
    preset["start_code"] = preset["code"] + CODE_OFFSET
    preset["start_f"] = bench.held(preset)
    balance = preset["start_code"] + (F_TARGET - preset["start_f"]) / preset["hz_per_code"]
    a = loop_gain((proportional["kp_early"] + proportional["kp_late"]) / 2)
    for name, value in [("preset_band", preset["band"]), ("preset_code", preset["code"]), ("start_code", preset["start_code"]),
                        ("start_f_mhz", preset["start_f"] / 1e6), ("preset_f_mhz", preset["f"] / 1e6),
                        ("hz_per_code", preset["hz_per_code"]), ("e_pfd_ps", proportional["e_pfd"] * 1e12),
                        ("kp_early", proportional["kp_early"]), ("kp_late", proportional["kp_late"]),
                        ("kp_asymmetry_pct", asymmetry_pct(proportional["kp_early"], proportional["kp_late"])),
                        ("a_loop", a), ("prop_linear_ps", proportional["linear"] * 1e12), ("prop_delay_fraction", proportional["d"])]:
        print(f"{name} = {value:.6g}")

    # sampling flop over seeds
    flop_started = time.monotonic()
    flips, _ = flop_offset.run(corner, corner.folder / "flop")
    flop = flop_offset.figures(flips)
    print(flop_offset.sigma_statement())
    for name, value in flop.items():
        print(f"{name} = {value:.6g}")
    bench.note(f"sampling flop: {time.monotonic() - flop_started:.0f} s")

    # a path too weak or too far off to start from the preset is reported, not run
    if a < 0.05 or abs(proportional["e_pfd"]) > T_REF / 8:
        raise SystemExit(f"loop: the proportional path gives a = {a:.3f} and e_pfd = {proportional['e_pfd'] * 1e12:.0f} ps "
                         f"at {corner.name}, so the loop can't be started from the preset; see proportional.log")

    parameters = model_parameters(preset, proportional)
    planned = model_run(parameters, preset, START_ERROR, corner.temperature, 400)
    updates = planned_updates(planned["gain_step"])
    print(f"updates_run = {updates}")
    if options.preset_only:
        return 0
    if updates > LONGEST_UPDATES:
        raise SystemExit(f"loop: the model plans {updates} updates at {corner.name}, beyond the {LONGEST_UPDATES} that fit in 30 minutes; "
                         "the two-run form that replaces the run there is not built")

    early, ref_first, buffer_delay = bench.start(preset)
    edges = early + [ref_first + k * T_REF for k in range(updates + 1)]
    stop = ref_first + (updates + 0.6) * T_REF
    print(f"ref_buffer_delay_ps = {buffer_delay * 1e12:.3f}")
    preset_s = time.monotonic() - started
    bench.note(f"preset and start runs: {preset_s:.0f} s")

    bench.run("loop", bench.loop_deck(preset, edges, stop, "tayra closed loop", release=ref_first + T_REF / 2),
              commands=["wrdata loop.data " + " ".join(RECORDED)])
    data = spice.read_wrdata(corner.folder / "loop.data", RECORDED)
    figures, trace = analyse(data, corner.vdd, ref_first + buffer_delay, preset["start_code"], balance)

    compared = model_run(parameters, preset, trace["errors"][0], corner.temperature, len(trace["errors"]))
    agreement = measure.step_error_pct(compared["error"], compared["early"], trace["errors"], trace["early"], START_ERROR, LATENCY)
    figures["spe_ps"] = abs(figures["final_error_ps"]) + flop["flop_offset_3sigma_ps"]
    figures["step_error_pct"] = agreement.error_pct
    figures["step_window"] = agreement.window
    bench.note(f"loop run: {time.monotonic() - started - preset_s:.0f} s, whole bench {time.monotonic() - started:.0f} s")

    trace |= {"corner": corner.name, "preset": preset, "proportional": proportional, "a": a, "buffer_delay": buffer_delay,
              "model_error": [float(e) for e in compared["error"]], "model_early": [bool(e) for e in compared["early"]],
              "model_gain_step": [int(g) for g in compared["gain_step"]], "planned_gain_step": [int(g) for g in planned["gain_step"][:updates]]}
    (corner.folder / "loop_trace.json").write_text(json.dumps(trace))
    bench.note(figures.pop("reason"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bits_at(data, nodes, times, half):
    """The number on the given bit nodes, bit 0 first, at each time."""
    return sum((np.interp(times, data["time"], data[f"v({node})"]) > half).astype(int) << i for i, node in enumerate(nodes))


def analyse(data, vdd, ref_first, start_code, balance):
    """Lock figures of a loop run from its recorded vectors, with the first compared reference edge as seen behind the buffer."""
    half = vdd / 2
    ref = measure.crossings(data["time"], data["v(xcore.ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise")
    out = measure.crossings(data["time"], data["v(xcore.vco_out)"], half, "rise")
    ref_times, errors = measure.phase_errors(ref, fb, T_REF)

    # updates from the first compared reference edge on
    first = int(np.searchsorted(ref_times, ref_first - T_REF / 4))
    ref_times, errors = ref_times[first:], errors[first:]
    cycles = measure.cycles_per_update(out, ref_times)
    counts = np.rint(cycles).astype(int)
    updates = len(counts)
    ref_times, errors = ref_times[:updates], errors[:updates]
    report = measure.lock_report(counts, errors, N, WINDOW)

    # integral path: code, gain step and decision held through each update
    middle = ref_times + T_REF / 2
    code = bits_at(data, CODE_NODES, middle, half)
    gain_step = bits_at(data, GAIN_NODES, middle, half)
    early = np.interp(middle, data["time"], data["v(early)"]) > half
    integral = measure.integral_report(code, gain_step, early, start_code, balance, WINDOW)

    window_start, window_stop = ref_times[-WINDOW], ref_times[-1] + T_REF
    clock_edges = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    clock_edges = clock_edges[(clock_edges >= window_start) & (clock_edges < window_stop)]
    spur = measure.spur_dbc(clock_edges, F_REF, F_TARGET)
    power = measure.power_mw(data["time"], data["i(vdd)"], vdd, window_start, window_stop)

    reasons = [report.reason] if report.reason else []
    reasons += integral.reasons
    figures = {
        "locked": int(not reasons),
        "updates": updates,
        "first_error_ps": errors[0] * 1e12,
        "final_error_ps": report.mean_error * 1e12,
        "window_worst_ps": report.worst_error * 1e12,
        "window_drift_ps": report.drift * 1e12,
        "cycles_error_max": float(np.max(np.abs(cycles[-WINDOW:] - N))),
        "spur_dbc": spur.worst_dbc,
        "spur_fref_dbc": spur.ref_dbc,
        "spur_half_fref_dbc": spur.half_ref_dbc,
        "power_mw": power,
        "late_share": integral.late_share,
        "code_change_lsb": integral.movement,
        "gain_settled_update": -1 if integral.settled is None else integral.settled,
        "reason": "; ".join(reasons) or "locked",
    }
    trace = {"ref": ref_times.tolist(), "errors": errors.tolist(), "counts": counts.tolist(), "code": code.tolist(),
             "gain_step": gain_step.tolist(), "early": early.tolist(),
             "time": data["time"][::50].tolist(), "control": data[CONTROL_DIODE][::50].tolist()}
    return figures, trace


if __name__ == "__main__":
    sys.exit(main())
