import argparse
import concurrent.futures
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import flop_offset, integrator, kit, measure, model, parameters, spice
from .decks import F_REF, GEAR, KIT_CELLS, SOURCE_OHMS, T_REF, Corner, pwl_clock
from .follow import Progress
from .measure import MeasureError

N = 8
F_TARGET = N * F_REF
START_ERROR = 50e-12
STEP_SIGNS = (1, -1)
# the pump is enabled once the divider's count is regular, about eight output cycles from the start
PUMP_ENABLE = 2.6e-9
WINDOW = 20
LATENCY = 2
FINAL_GAIN_STEP = 4
# the run ends this many updates after the transistors' own final gain step: the code walks to its balance at
# 2^-6 LSB an update, and at tt a window 10 updates after the final step drifted 3.25 ps on transistors
# against 1.7 ps in the model, while the model's windows 20 after it drift 0.9 ps at most at every corner
SETTLE = 20
TAIL = WINDOW + SETTLE
# the model's plan, which caps the run, adds this margin to its own final gain step for the settling
# and for the transistors' step coming up to 18 updates later
MARGIN = SETTLE + 18
# the loop starts this many LSB below the code that gives 3.2 GHz, so the integral path must raise it
CODE_OFFSET = -4
# the maximum time step of every run, from the comparison in doc/step_size.rst
STEP = 4e-12
# a planned run beyond this takes a corner past 30 minutes on a quiet machine: 3.3 minutes of block
# runs, then 8.3 s an update at the 4 ps step
LONGEST_UPDATES = 190
# the run of the opposite step lasts the model's compared window and this many updates more
OPPOSITE_MARGIN = 10
# a halted run is cut short once its code has run this far from the start code, eight times the start's
# offset and several times the acquisition's overshoot, since no lock can follow within the run
RUNAWAY_LSB = 32
# the frequency step starts this many LSB below the code that gives 3.2 GHz, about 0.6 %, so that the
# proportional path holds it near the end of its linear range; it starts 25 ps late, the way the slow
# oscillator drifts, because from zero error the first decision is a toss-up, and a first decision early at tt
# reversed at once and stepped the gain down in the transistor run but not in the model
FREQUENCY_CODE_OFFSET = -12
FREQUENCY_START_ERROR = 25e-12

# the start run ends with one reference edge, which times the reference buffer
START_STOP = 7e-9
PROBE_EDGE = 6.5e-9

# the fb clock tree's root drives the clock pins of the feedback counter's flops, fb_count and fb_gray of
# tayra_freq_count, two registers of its WIDTH of 12; each pin is 0.46 to 0.48 fF in the kit's RVT typical Liberty
# (DFFASRHQNx1, DFFLQNx1), so 0.47 fF stands for each; with the wire alone on it the root's fast edge stopped
# the solver at ff (doc/failures/loop-ff-timestep-stop.rst)
FB_CLOCK_PINS = 24
CLOCK_PIN_CAP = 0.47e-15

# in the core at ff no operating point was found with upi or upb and dnb held, but one was with upb high and dni low
CORE_PFD_IDLE = {"upb": 1, "dni": 0}
# the oscillator's control diode, probed for the control current
CONTROL_DIODE = "@n.xcore.xvco.npctl[ids]"
GAIN_NODES = ("gain0", "gain1", "gain2")
RUNAWAY_NODE = "runaway"
CODE_NODES = tuple(f"code{i}" for i in range(10))
RECORDED = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vco_out)", "v(clk_out)", "v(early)", "i(vdd)", CONTROL_DIODE,
            *[f"v({node})" for node in CODE_NODES], *[f"v({node})" for node in GAIN_NODES]]


class Bench:
    def __init__(self, corner, pump):
        self.corner = corner
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        # the kit cells' schematics, like the blocks: their extracted netlists double the run time
        (self.folder / "kit_cells.spice").write_text(kit.schematic_cells_text(KIT_CELLS))
        self.core = Path(__file__).resolve().parent.parent.joinpath("circuits", "pll_core.sp").read_text()
        self.pump = pump
        self.times = {}

    def prelude(self, title):
        return "\n".join([
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            GEAR,
            "vdd vdd 0 {vdd}",
        ])

    def run(self, name, text, vectors, halt=None):
        started = time.monotonic()
        log = spice.run(text, self.folder, name, None, commands=[f"wrdata {name}.data " + " ".join(vectors)], halt=halt)
        integrator.check_cosim_log(log)
        self.times[name] = time.monotonic() - started
        return spice.read_wrdata(self.folder / f"{name}.data", vectors)

    def loop_deck(self, band, start_code, edges, stop, title, release=None):
        """The whole loop on transistors, with the reference's rising edges at the given times.

        The integrator is held in reset, at the start code with its gain at 1 LSB, until
        release, or through the whole run without one."""
        vdd = self.corner.vdd
        vvp = integrator.compile_for_cosim(self.folder, reset_code=start_code)
        ties = []
        for name, value in [*[(f"band{i}", band >> i & 1) for i in range(4)], *[(f"n{i}", N >> i & 1) for i in range(4)]]:
            cell = "TIEHIx1_ASAP7_75t_R" if value else "TIELOx1_ASAP7_75t_R"
            ties.append(f"xtie_{name} 0 vdd {name} {cell}")
        codes = " ".join(CODE_NODES)
        edges = [edge for edge in edges if edge < stop]
        volts = {f"xcore.xvco.{parameters.RING_NODE}": 0, **{f"xcore.xdivider.{node}": 0 for node in parameters.DIVIDER_CLEARED},
                 **{f"xcore.xpfd.{node}": vdd if level else 0 for node, level in CORE_PFD_IDLE.items()},
                 **{f"xcore.xbias.{node}": level for node, level in self.pump.items()}}
        lines = [
            self.prelude(title),
            self.core,
            *ties,
            pwl_clock("vref_src", "ref_src", edges, vdd, stop) if edges else "vref_src ref_src 0 0",
            f"ven_src en_src 0 pwl(0 0 {PUMP_ENABLE - 10e-12:.6g} 0 {PUMP_ENABLE + 10e-12:.6g} {vdd})",
            f"rref ref_src ref_in {SOURCE_OHMS}",
            f"ren en_src en_pump_in {SOURCE_OHMS}",
            "* the bias's enable comes from a kit buffer, because with a tie cell the free run found no operating point at ff",
            "ven_bias_src en_bias_src 0 {vdd}",
            f"ren_bias en_bias_src en_bias_in {SOURCE_OHMS}",
            "xen_bias_buf 0 vdd en_bias_in en_bias BUFx2_ASAP7_75t_R",
            "cw_en_bias en_bias 0 {wire_cap}",
            f"xcore vdd 0 ref_in {codes} band0 band1 band2 band3 n0 n1 n2 n3 en_bias en_pump_in early fb_out clk_out pll_core",
            "* the logic's fb input: a clock, so the flow puts no port buffer on it but the root buffer of its tree (BUFx8 after cts)",
            "xfb_root 0 vdd fb_out fb_root BUFx8_ASAP7_75t_R",
            "cw_fb_out fb_out 0 {wire_cap}",
            "cw_fb_root fb_root 0 {wire_cap}",
            f"cfb_pins fb_root 0 {FB_CLOCK_PINS * CLOCK_PIN_CAP:.4g}",
            "cload clk_out 0 {30f*cscale}",
            "* the integrator's enable is tied high, because the run starts after the sequencer's hold of 128 updates",
            "vload load 0 0",
            *integrator.cosim_lines(vvp.name, clock="xcore.ref", early="early", load="load", codes=CODE_NODES, gains=GAIN_NODES,
                                    vdd=vdd, preset=start_code, enable=True, reset_end=stop + T_REF if release is None else release),
            ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in volts.items()),
            ".save " + " ".join(RECORDED),
            *parameters.transient(STEP, stop),
            ".end",
        ]
        return "\n".join(lines)

    def start(self, band, start_code):
        """The reference edges before the first compared one, the first compared feedback edge, and the reference buffer's delay.

        A short run without reference edges gives the feedback edges before the pump is enabled,
        and each gets a reference edge ahead of it, so that the PFD is idle when the pump comes
        on. The start run then repeats the loop run with those edges up to its first compared
        edge, and one reference edge after the feedback edges that are used times the reference
        buffer with its loads."""
        half = self.corner.vdd / 2
        ahead = PUMP_ENABLE + 0.2e-9
        data = self.run("free", self.loop_deck(band, start_code, [], ahead, "tayra loop before the pump enable"), ["v(xcore.fb)"])
        early = early_edges(measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise"), START_ERROR)

        data = self.run("start", self.loop_deck(band, start_code, early + [PROBE_EDGE], START_STOP, "tayra loop start"),
                           ["v(xcore.fb)", "v(xcore.ref)"])
        feedback = measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise")
        ref = measure.crossings(data["time"], data["v(xcore.ref)"], half, "rise")
        if len(ref) != len(early) + 1:
            raise MeasureError(f"the start run shows {len(ref)} reference edges behind the buffer, not {len(early) + 1}")
        delay = float(ref[-1] - PROBE_EDGE)
        after = max(ahead, early[-1] + T_REF / 4) if early else ahead
        later = feedback[(feedback >= after) & (feedback < PROBE_EDGE)]
        if not len(later):
            raise MeasureError(f"the divider gave no feedback edge between {after * 1e9:g} and {PROBE_EDGE * 1e9:g} ns")
        return early, float(later[0]), delay

    def loop(self, name, band, start_code, early, first, updates, halt=False):
        """A loop run from the step at the reference edge first, with reference edges for the given updates.

        With halt, the run ends TAIL updates after the gain step first reaches its final value,
        or after the given updates where it never does, or at once where the code runs away."""
        edges = early + [first + k * T_REF for k in range(updates + 1)]
        stop = first + (updates + 0.6) * T_REF
        deck = self.loop_deck(band, start_code, edges, stop, f"tayra closed loop, {name}", release=first + T_REF / 2)
        # the final step is the only one with bit 2 set, and a gain bit above 0.8 vdd is set
        level = 0.8 * self.corner.vdd
        condition = f"v({GAIN_NODES[2]}) > {level:.4g}"
        if not halt:
            return self.run(name, deck, RECORDED)
        return self.run(name, runaway_deck(deck, start_code, self.corner.vdd, first + T_REF / 2), RECORDED,
                        halt=(condition, (TAIL + 0.6) * T_REF, (RUNAWAY_NODE, 0.5)))


def runaway_deck(deck, start_code, vdd, after):
    """The deck with a bench node at 1 V while the integrator's code lies RUNAWAY_LSB or more from the start code.

    The node stays at 0 V up to after, since the bridges hold code 0 at the operating point."""
    code = " + ".join(f"(v({node}) > {vdd / 2:.4g} ? {1 << bit} : 0)" for bit, node in enumerate(CODE_NODES))
    low, high = start_code - RUNAWAY_LSB, start_code + RUNAWAY_LSB
    line = f"b{RUNAWAY_NODE} {RUNAWAY_NODE} 0 v=(time > {after:.6g} && (({code}) >= {high} || ({code}) <= {low})) ? 1 : 0"
    lines = deck.rstrip().splitlines()
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    return "\n".join([*lines, line, ".end"]) + "\n"


def early_edges(feedback, lead):
    """Reference edges that lead each feedback edge by lead, or follow it by 20 ps near t = 0."""
    early = []
    for edge in feedback:
        if edge - lead >= 0.05e-9:
            early.append(float(edge - lead))
        elif edge + 20e-12 >= 0.03e-9:
            early.append(float(edge + 20e-12))
    return early


def loop_gain(kp, frequency=F_TARGET):
    """a = T K_p / f, the share of a phase error that one update removes."""
    return T_REF * kp / frequency


def asymmetry_pct(first, second):
    """Difference of two gains in percent of their mean."""
    return abs(first - second) / ((first + second) / 2) * 100


def planned_updates(gain_steps, margin=MARGIN, window=WINDOW):
    """Updates to run: until the gain step reaches its final value, a margin, then the lock window."""
    reached = np.flatnonzero(np.asarray(gain_steps) >= FINAL_GAIN_STEP)
    if not reached.size:
        raise MeasureError(f"the model's gain step never reaches {FINAL_GAIN_STEP} in {len(gain_steps)} updates")
    return int(reached[0]) + margin + window


def compared_updates(early, latency=LATENCY, margin=OPPOSITE_MARGIN):
    """Updates to run for a step's comparison: the model's first reversal, the latency, the reversal's own update and a margin."""
    reversal = measure.first_reversal(early)
    if reversal is None:
        raise MeasureError(f"the model's decision never reverses in {len(early)} updates")
    return reversal + latency + 1 + margin


def bits_at(data, nodes, times, half):
    """The number on the given bit nodes, bit 0 first, at each time."""
    return sum((np.interp(times, data["time"], data[f"v({node})"]) > half).astype(int) << i for i, node in enumerate(nodes))


def response(data, vdd, ref_first):
    """Phase error, decision, code and gain step of each update of a loop run, from the first compared reference edge on."""
    half = vdd / 2
    ref = measure.crossings(data["time"], data["v(xcore.ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise")
    out = measure.crossings(data["time"], data["v(xcore.vco_out)"], half, "rise")
    ref_times, errors = measure.phase_errors(ref, fb, T_REF)

    first = int(np.searchsorted(ref_times, ref_first - T_REF / 4))
    ref_times, errors = ref_times[first:], errors[first:]
    cycles = measure.cycles_per_update(out, ref_times)
    updates = len(cycles)
    ref_times, errors = ref_times[:updates], errors[:updates]

    # code, gain step and decision held through each update
    middle = ref_times + T_REF / 2
    return {"ref": ref_times, "errors": errors, "cycles": cycles,
            "code": bits_at(data, CODE_NODES, middle, half), "gain_step": bits_at(data, GAIN_NODES, middle, half),
            "early": np.interp(middle, data["time"], data["v(early)"]) > half}


def analyse(data, vdd, ref_first, start_code, balance):
    """Lock figures of a loop run from its recorded vectors, with the first compared reference edge as seen behind the buffer."""
    half = vdd / 2
    run = response(data, vdd, ref_first)
    ref_times, errors, cycles = run["ref"], run["errors"], run["cycles"]
    counts = np.rint(cycles).astype(int)
    report = measure.lock_report(counts, errors, N, WINDOW)
    integral = measure.integral_report(run["code"], run["gain_step"], run["early"], start_code, balance, WINDOW, final_step=FINAL_GAIN_STEP)

    window_start, window_stop = ref_times[-WINDOW], ref_times[-1] + T_REF
    clock_edges = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    clock_edges = clock_edges[(clock_edges >= window_start) & (clock_edges < window_stop)]
    spur = measure.spur_dbc(clock_edges, F_REF, F_TARGET)
    power = measure.power_mw(data["time"], data["i(vdd)"], vdd, window_start, window_stop)

    reasons = [report.reason] if report.reason else []
    reasons += integral.reasons
    figures = {
        "locked": int(not reasons),
        "updates": len(counts),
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
    trace = {"ref": ref_times.tolist(), "errors": errors.tolist(), "counts": counts.tolist(), "code": run["code"].tolist(),
             "gain_step": run["gain_step"].tolist(), "early": run["early"].tolist(),
             "time": data["time"][::50].tolist(), "control": data[CONTROL_DIODE][::50].tolist()}
    return figures, trace


def agreement(parameters_, band, start_code, temperature, run, sign):
    """The sign-off model from the same start as a transistor run, and its step_error_pct against it."""
    loop = model.Loop(parameters_, N, band, start_code, float(run["errors"][0]), temperature, gain_step=0, from_reset=True)
    compared = loop.run(len(run["errors"]))
    result = measure.step_error_pct(compared["error"], compared["early"], run["errors"], run["early"], sign * START_ERROR, LATENCY)
    return result, compared


def signoff_model(tuning, path, sampler_offset):
    """The model bench's parameters at this corner: tuning, proportional path and sampler offset from the same block runs."""
    return model.Parameters(tuning, path["kp_early"], path["kp_late"], path["linear"], path["e_pfd"], path["d"], sampler_offset,
                            high_fraction=(N // 2) / N)


def outcome(future):
    """A background run's result, or the failure that stopped it."""
    try:
        return future.result(), None
    except (MeasureError, spice.SimulationError, RuntimeError, SystemExit) as failure:
        return None, f"{type(failure).__name__}: {failure}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.loop")
    parser.add_argument("--preset-only", action="store_true", help="stop after the block runs and the model's plan")
    options = parser.parse_args(argv)
    corner = Corner.from_environment()
    progress = Progress(corner.folder)
    temperature = corner.temperature
    missing = []

    with concurrent.futures.ThreadPoolExecutor(max_workers=parameters.ANCHOR_PARTS + 8) as pool:
        # block runs, each in a folder of its own, the flop's seeds and the sampler beside the tuning
        progress("block runs: tuning, pump reference, sampler offset and 16 flop seeds side by side")
        flop = pool.submit(lambda: flop_offset.run(corner, corner.folder / "flop")[0])
        sampler = pool.submit(lambda: parameters.Runs(corner.within("sampler")).sampler_offset())
        pump = pool.submit(lambda: parameters.Runs(corner.within("pump")).pump_levels())
        runs = parameters.Runs(corner.within("tuning"))
        band_frequencies, band_times = parameters.band_points(parameters.band_runs(corner, pool))
        runs.times |= band_times
        band = parameters.nearest_band(band_frequencies)
        progress(f"bands: band {band} runs at {band_frequencies[band] / 1e9:.4f} GHz at mid code")
        dac = parameters.dac_runs(corner, band, pool)
        runs.pump = pump.result()
        proportional = pool.submit(runs.proportional, band, parameters.MID_CODE)
        points = parameters.dac_points(dac)
        tuning = parameters.tuning_from(band_frequencies, points)
        preset = parameters.proportional_preset(tuning, points, temperature)
        progress(f"dac: {preset['code']} is the code nearest {F_TARGET / 1e9:g} GHz")
        offset, failure = outcome(sampler)
        if failure:
            missing.append(f"sampler offset: {failure}")

        # start runs beside the proportional run, from the code the integral path must raise
        start_code = preset["code"] + CODE_OFFSET
        frequency_code = preset["code"] + FREQUENCY_CODE_OFFSET
        progress(f"start runs at band {band}, codes {start_code} and {frequency_code}, beside the proportional run")
        bench = Bench(corner, runs.pump)
        stepped = Bench(corner.within("frequency"), runs.pump)
        stepped_start = pool.submit(stepped.start, band, frequency_code)
        early, feedback_first, delay = bench.start(band, start_code)
        path = parameters.proportional_path(proportional.result(), preset)
        progress("proportional path measured")

        # preset from the sign-off model
        signed_off = signoff_model(tuning, path, 0.0 if offset is None else offset)
        balance = model.balance_code(tuning, band, N, temperature)
        hz_per_code = preset["hz_per_code"]
        a = loop_gain((path["kp_early"] + path["kp_late"]) / 2)
        figures = {"preset_band": band, "preset_code": preset["code"], "balance_code": balance, "start_code": start_code,
                   "start_f_mhz": tuning.frequency(band, start_code, temperature) / 1e6, "hz_per_code": hz_per_code,
                   "e_pfd_ps": path["e_pfd"] * 1e12, "kp_early": path["kp_early"], "kp_late": path["kp_late"],
                   "kp_asymmetry_pct": asymmetry_pct(path["kp_early"], path["kp_late"]), "a_loop": a,
                   "prop_linear_ps": path["linear"] * 1e12, "prop_delay_fraction": path["d"]}
        if offset is not None:
            figures["sampler_offset_ps"] = offset * 1e12
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")

        # a path too weak or too far off to start from the preset is reported, not run
        if a < 0.05 or abs(path["e_pfd"]) > T_REF / 8:
            raise SystemExit(f"loop: the proportional path gives a = {a:.3f} and e_pfd = {path['e_pfd'] * 1e12:.0f} ps "
                             f"at {corner.name}, so the loop can't be started from the preset")

        # run lengths from the model: the step's plan caps the halted run, and the opposite step's window sets its run
        planned = model.Loop(signed_off, N, band, start_code, START_ERROR, temperature, gain_step=0, from_reset=True).run(400)
        cap = planned_updates(planned["gain_step"])
        opposite = model.Loop(signed_off, N, band, start_code, -START_ERROR, temperature, gain_step=0, from_reset=True).run(100)
        opposite_updates = compared_updates(opposite["early"])
        frequency_plan = model.Loop(signed_off, N, band, frequency_code, FREQUENCY_START_ERROR, temperature, gain_step=0, from_reset=True).run(100)
        frequency_updates = compared_updates(frequency_plan["early"])
        print(f"updates_cap = {cap}")
        print(f"opposite_updates = {opposite_updates}")
        print(f"frequency_updates = {frequency_updates}")
        if options.preset_only:
            return 0
        longest = max(cap - MARGIN + SETTLE, opposite_updates, frequency_updates)
        if longest > LONGEST_UPDATES:
            raise SystemExit(f"loop: the model plans {longest} updates at {corner.name}, beyond the "
                             f"{LONGEST_UPDATES} that fit in 30 minutes; the two-run form that replaces the run there is not built")

        # both steps: the step of the opposite sign in its own folder beside the halted run
        print(f"ref_buffer_delay_ps = {delay * 1e12:.3f}")
        firsts = {sign: feedback_first - sign * START_ERROR - delay for sign in STEP_SIGNS}
        other = Bench(corner.within("opposite"), runs.pump)
        progress(f"loop runs: +50 ps step halted {TAIL} updates after its final gain step (cap {cap}), "
                 f"-50 ps step for {opposite_updates} updates beside it")
        opposite_run = pool.submit(other.loop, "loop_opposite", band, start_code, early, firsts[-1], opposite_updates)
        stepped_early, stepped_first, stepped_delay = stepped_start.result()
        progress(f"frequency step from code {frequency_code} for {frequency_updates} updates beside them")
        frequency_run = pool.submit(stepped.loop, "loop_frequency", band, frequency_code, stepped_early,
                                    stepped_first - FREQUENCY_START_ERROR - stepped_delay, frequency_updates)
        data = bench.loop("loop", band, start_code, early, firsts[1], cap, halt=True)
        progress(f"+50 ps step run done ({bench.times['loop'] / 60:.1f} min)")
        opposite_data, failure = outcome(opposite_run)
        if failure:
            raise SystemExit(f"loop: the opposite step's run failed: {failure}")
        progress("-50 ps step run done")
        frequency_data, failure = outcome(frequency_run)
        if failure:
            raise SystemExit(f"loop: the frequency step's run failed: {failure}")
        progress("frequency step run done")
        flips, failure = outcome(flop)
        if failure:
            missing.append(f"flop offsets: {failure}")

    figures, trace = analyse(data, corner.vdd, firsts[1] + delay, start_code, balance)
    reason = figures.pop("reason")

    # model agreement on both signs and on the frequency step, each from its own run
    runs_by_sign = {1: response(data, corner.vdd, firsts[1] + delay), -1: response(opposite_data, corner.vdd, firsts[-1] + delay)}
    compared = {}
    stepped_run = None
    if offset is not None:
        for sign, run in runs_by_sign.items():
            result, compared[sign] = agreement(signed_off, band, start_code, temperature, run, sign)
            label = "plus" if sign > 0 else "minus"
            figures[f"step_error_{label}_pct"] = result.error_pct
            figures[f"step_window_{label}"] = result.window
        try:
            stepped_run = response(frequency_data, corner.vdd, stepped_first - FREQUENCY_START_ERROR)
            frequency_model = model.Loop(signed_off, N, band, frequency_code, float(stepped_run["errors"][0]), temperature,
                                         gain_step=0, from_reset=True).run(len(stepped_run["errors"]))
            result = measure.frequency_step_error_pct(frequency_model["error"], frequency_model["early"], stepped_run["errors"],
                                                      stepped_run["early"], LATENCY)
        except MeasureError as failure:
            # step_error_pct is then left out, so its row fails rather than pass on two signs alone
            missing.append(f"frequency step: {failure}")
        else:
            figures["step_error_frequency_pct"] = result.error_pct
            figures["step_window_frequency"] = result.window
            figures["frequency_step_peak_ps"] = float(np.max(np.abs(stepped_run["errors"][:result.window]))) * 1e12
            compared[0] = frequency_model
        if "step_error_frequency_pct" in figures:
            figures["step_error_pct"] = max(figures["step_error_plus_pct"], figures["step_error_minus_pct"], figures["step_error_frequency_pct"])

    if flips is not None:
        flop = flop_offset.figures(flips)
        print(flop_offset.sigma_statement())
        figures |= flop
        figures["spe_ps"] = abs(figures["final_error_ps"]) + flop["flop_offset_3sigma_ps"]

    trace |= {"corner": corner.name, "band": band, "start_code": start_code, "balance": balance, "proportional": path,
              "a": a, "buffer_delay": delay, "planned_gain_step": [int(g) for g in planned["gain_step"][:cap]],
              "opposite_errors": runs_by_sign[-1]["errors"].tolist(), "opposite_early": runs_by_sign[-1]["early"].tolist(),
              "frequency_code": frequency_code, "frequency_errors": [] if stepped_run is None else stepped_run["errors"].tolist()}
    for sign, result in compared.items():
        key = {1: "model", -1: "opposite_model", 0: "frequency_model"}[sign]
        trace |= {f"{key}_error": [float(e) for e in result["error"]], f"{key}_early": [bool(e) for e in result["early"]]}
    (corner.folder / "loop_trace.json").write_text(json.dumps(trace))

    progress(f"lock: {reason}")
    for line in missing:
        progress(f"not measured, so its figures are missing: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in {**runs.times, **points["times"], **bench.times, "loop_opposite": other.times.get("loop_opposite", float("nan")),
                          "loop_frequency": stepped.times.get("loop_frequency", float("nan"))}.items():
        print(f"{name}_run_s = {seconds:.1f}")
    print(f"bench_minutes = {progress.minutes():.2f}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
