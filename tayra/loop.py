import argparse
import concurrent.futures
import json
import math
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import flop_offset, integrator, kit, measure, model, parameters, spice
from .decks import F_REF, GEAR, KIT_CELLS, SOURCE_OHMS, T_REF, Corner, pwl_clock
from .follow import Progress
from .measure import MeasureError

START_ERROR = 50e-12
STEP_SIGNS = (1, -1)
# the pump is enabled once the divider's count is regular, about eight output cycles from the start
PUMP_ENABLE = 2.6e-9
WINDOW = 20
LATENCY = 2
FINAL_GAIN_STEP = 4
# the +50 ps run starts at the final gain step, 2^-6 LSB, on the model's balance rounded to a code. the flop's decision
# holds a band of 2 to 3 ps, so every reversal at a small gain takes tens of updates: at tt a start at 1/16 LSB one code
# below the balance ran 119 updates, one at 2^-5 LSB on the balance 90, of which the 41 after the step to 2^-6 LSB
# only walked the code across that band. the -50 ps run from the same code and the frequency step start from the
# integrator's reset at 1 LSB and show the acquisition, the schedule's steps and the sign of the integral path
MAIN_GAIN_STEP = 4
MAIN_CODE_OFFSET = 0
# the +50 ps run ends once 20 updates at the final step have passed and the integrator has seen its decision reverse
# there, and this many updates more, so that the window holds decisions of both signs at the final step and lies about
# the phase's turn; two updates left the window on the code's walk, which drifted 5.94 ps at ff in a sign-off
AFTER_REVERSAL = 12
# a reversal at the final step counts towards the end of the +50 ps run only where the window that it ends starts once the
# proportional path has brought the step below this: at ss, from a code 0.7 LSB above the transistors' balance, the
# decision turned early at update 17 on the step's own decay, and the window from update 12 drifted 7.5 ps
DECAY_ERROR = 1e-12
# the cap on the +50 ps run: the model's own end by the same rule, and this margin for the flop's decision hysteresis
# of 2 to 3 ps, which the model lacks; at 2^-6 LSB an update it takes about 30 updates to cross 0.4 LSB
CAP_MARGIN = 48
# a corner past this many minutes takes the specification's two-run form, which is not built
LONGEST_MINUTES = 30
# the -50 ps and frequency-step runs last the model's compared window and this many updates more
OPPOSITE_MARGIN = 3
# a run is cut short once its code lies this far from the model's balance, more than the frequency step's start
# and twice the limit cycle's swing at 1 LSB above it, since no lock can follow within the run; a cut acquisition
# run stops the +50 ps run as well
RUNAWAY_LSB = 24
# the frequency step starts this many LSB below the code that gives N f_ref, about 0.6 %, so that the
# proportional path holds it near the end of its linear range; it starts 25 ps late, the way the slow
# oscillator drifts, because from zero error the first decision is a toss-up, and a first decision early at tt
# reversed at once and stepped the gain down in the transistor run but not in the model
FREQUENCY_CODE_OFFSET = -12
FREQUENCY_START_ERROR = 25e-12
# the maximum time step of every run, from the comparison in doc/step_size.rst
STEP = 4e-12
# runs whose figures come at the end, the flop seeds and the sampler, give the cores to the chain before the loop runs
SIDE_NICE = 5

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
SETTLED_NODE = "settled"
RUN_WRAPPER = Path(__file__).resolve().parent.parent / "benches" / "tayra_integrator_run.sv"
RUN_TOP = "tayra_integrator_run"
CODE_NODES = tuple(f"code{i}" for i in range(10))
RECORDED = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vco_out)", "v(clk_out)", "v(early)", "i(vdd)", CONTROL_DIODE,
            *[f"v({node})" for node in CODE_NODES], *[f"v({node})" for node in GAIN_NODES]]


class Bench:
    def __init__(self, corner, pump, n):
        self.corner = corner
        self.n = n
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        # the kit cells' schematics, like the blocks: their extracted netlists double the run time
        (self.folder / "kit_cells.spice").write_text(kit.schematic_cells_text(KIT_CELLS))
        self.core = Path(__file__).resolve().parent.parent.joinpath("circuits", "pll_core.sp").read_text()
        self.pump = pump
        self.times = {}
        self.cpu = {}
        self.stops = {}

    def prelude(self, title):
        return "\n".join([
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            GEAR,
            "vdd vdd 0 {vdd}",
        ])

    def run(self, name, text, vectors, halt=None, cancel=None):
        started = time.monotonic()
        usage = {}
        log = spice.run(text, self.folder, name, None, commands=[f"wrdata {name}.data " + " ".join(vectors)], halt=halt,
                        cancel=cancel, usage=usage)
        integrator.check_cosim_log(log)
        self.times[name] = time.monotonic() - started
        self.cpu[name] = usage["cpu_s"]
        self.stops[name] = spice.aborted_at(log, self.folder / f"{name}.log")
        return spice.read_wrdata(self.folder / f"{name}.data", vectors)

    def loop_deck(self, band, start_code, edges, stop, title, release=None, gain_step=0, skip=0):
        """The whole loop on transistors, with the reference's rising edges at the given times.

        The integrator is held in reset, at the start code and gain step, until release, or through
        the whole run without one."""
        vdd = self.corner.vdd
        vvp = integrator.compile_for_cosim(self.folder, reset_code=start_code, top=RUN_TOP, sources=(RUN_WRAPPER,),
                                           parameters={"START_GAIN_STEP": gain_step, "WINDOW": WINDOW, "AFTER": AFTER_REVERSAL,
                                                       "SKIP": skip})
        ties = []
        for name, value in [*[(f"band{i}", band >> i & 1) for i in range(4)], *[(f"n{i}", self.n >> i & 1) for i in range(4)]]:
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
                                    vdd=vdd, preset=start_code, enable=True, reset_end=stop + T_REF if release is None else release,
                                    extra_outputs=(SETTLED_NODE,)),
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

    def loop(self, name, band, start_code, early, first, updates, center, gain_step=0, halt=False, cancel=None, skip=0):
        """A loop run from the step at the reference edge first, with reference edges for the given updates.

        With halt, the run ends where the integrator's wrapper reads settled, or after the given updates
        where it never does. Every run is cut where its code lies RUNAWAY_LSB from the center code."""
        edges = early + [first + k * T_REF for k in range(updates + 1)]
        stop = first + (updates + 0.6) * T_REF
        deck = self.loop_deck(band, start_code, edges, stop, f"tayra closed loop, {name}", release=first + T_REF / 2, gain_step=gain_step,
                              skip=skip)
        deck = runaway_deck(deck, center, self.corner.vdd, first + T_REF / 2)
        abort = (RUNAWAY_NODE, 0.5)
        if not halt:
            return self.run(name, deck, RECORDED, halt=(None, None, abort), cancel=cancel)
        condition = f"v({SETTLED_NODE}) > {0.8 * self.corner.vdd:.4g}"
        return self.run(name, deck, RECORDED, halt=(condition, 0.6 * T_REF, abort), cancel=cancel)


def runaway_deck(deck, center, vdd, after):
    """The deck with a bench node at 1 V while the integrator's code lies RUNAWAY_LSB or more from the center code.

    The node stays at 0 V up to after, since the bridges hold code 0 at the operating point."""
    code = " + ".join(f"(v({node}) > {vdd / 2:.4g} ? {1 << bit} : 0)" for bit, node in enumerate(CODE_NODES))
    low, high = center - RUNAWAY_LSB, center + RUNAWAY_LSB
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


def loop_gain(kp, frequency):
    """a = T K_p / f, the share of a phase error that one update removes."""
    return T_REF * kp / frequency


def asymmetry_pct(first, second):
    """Difference of two gains in percent of their mean."""
    return abs(first - second) / ((first + second) / 2) * 100


def decay_updates(a, step=START_ERROR, residue=DECAY_ERROR):
    """Updates in which a proportional path of loop gain a brings a phase step down to the residue, (1 - a)^k step."""
    if not 0 < a < 1 or not step > residue > 0:
        raise MeasureError(f"need 0 < a < 1 and a step above a positive residue, got a = {a}, {step} and {residue}")
    return math.ceil(math.log(step / residue) / -math.log(1 - a))


def reversal_skip(a, window=WINDOW, after=AFTER_REVERSAL):
    """Updates at the final step before a seen reversal counts, so that the window it ends starts after the step's decay.

    The window of `window` updates ends `after` updates after the reversal is seen, so it starts
    window - after - 1 updates before it."""
    return decay_updates(a) + window - after - 1


def settled_update(gain_steps, early, window=WINDOW, after=AFTER_REVERSAL, latency=LATENCY, skip=0):
    """The update at whose end a run settles by the rule of its integrator's wrapper, from one gain step and decision an update.

    The wrapper counts updates at the final step and sees each decision `latency` updates late, none
    before the first one has come through its synchroniser and none in the first `skip` updates at the final step; it
    settles once `window` updates at the final step have passed, the decision it sees has reversed
    there, and `after` updates more have passed. None where the record never settles."""
    gain_steps = np.asarray(gain_steps)
    early = np.asarray(early, dtype=bool)
    if gain_steps.ndim != 1 or gain_steps.shape != early.shape or not gain_steps.size:
        raise MeasureError(f"need one gain step and one decision an update, got {gain_steps.shape} and {early.shape}")
    at_final, since, first, turned = 0, 0, None, False
    for k in range(gain_steps.size):
        # the synchroniser holds no decision for its first `latency` updates
        seen = bool(early[k - latency]) if k >= latency else None
        if gain_steps[k] != FINAL_GAIN_STEP:
            at_final, since, first, turned = 0, 0, None, False
            continue
        if turned:
            since += 1
        at_final += 1
        if seen is None or at_final <= skip:
            pass
        elif first is None:
            first = seen
        elif seen != first:
            turned = True
        if at_final >= window and turned and since >= after:
            return k
    return None


def planned_cap(gain_steps, early, margin=CAP_MARGIN, skip=0):
    """Updates to allow the +50 ps run: where the model's own run settles by the wrapper's rule, and a margin."""
    settled = settled_update(gain_steps, early, skip=skip)
    if settled is None:
        raise MeasureError(f"the model's run never settles at the final gain step in {len(gain_steps)} updates")
    return settled + 1 + margin


def compared_updates(early, latency=LATENCY, margin=OPPOSITE_MARGIN):
    """Updates to run for a step's comparison: the model's first reversal, the latency, the reversal's own update and a margin."""
    reversal = measure.first_reversal(early)
    if reversal is None:
        raise MeasureError(f"the model's decision never reverses in {len(early)} updates")
    return reversal + latency + 1 + margin


def projected_minutes(block_minutes, updates, cpu_s_per_update):
    """Minutes of a corner whose block phase took block_minutes, with a loop run of the given updates at the given processor rate."""
    if not (block_minutes >= 0 and updates > 0 and cpu_s_per_update > 0):
        raise MeasureError(f"cannot project from {block_minutes} minutes, {updates} updates and {cpu_s_per_update} s an update")
    return block_minutes + updates * cpu_s_per_update / 60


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


def analyse(data, vdd, ref_first, start_code, balance, n):
    """Lock figures of a loop run from its recorded vectors, with the first compared reference edge as seen behind the buffer."""
    half = vdd / 2
    run = response(data, vdd, ref_first)
    ref_times, errors, cycles = run["ref"], run["errors"], run["cycles"]
    counts = np.rint(cycles).astype(int)
    report = measure.lock_report(counts, errors, n, WINDOW)
    integral = measure.integral_report(run["code"], run["gain_step"], run["early"], start_code, balance, WINDOW, final_step=FINAL_GAIN_STEP)

    window_start, window_stop = ref_times[-WINDOW], ref_times[-1] + T_REF
    clock_edges = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    clock_edges = clock_edges[(clock_edges >= window_start) & (clock_edges < window_stop)]
    spur = measure.spur_dbc(clock_edges, F_REF, n * F_REF)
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
        "cycles_error_max": float(np.max(np.abs(cycles[-WINDOW:] - n))),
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


def acquisition(run, lag=LATENCY + 1, least=10e-12):
    """Why an acquisition run from the integrator's reset fails to correct its error with the right sign, or None.

    While the phase error keeps the sign it starts with, more than `least` from zero, the code must
    move with it `lag` updates later: up for a late error, down for an early one."""
    errors = np.asarray(run["errors"], dtype=float)
    codes = np.asarray(run["code"])
    if errors.size != codes.size or errors.size <= lag + 1:
        raise MeasureError(f"{errors.size} errors and {codes.size} codes do not make an acquisition run")
    sign = 1 if errors[0] > 0 else -1
    held = np.flatnonzero(sign * errors <= least)
    held = int(held[0]) if held.size else errors.size
    if held < 2:
        return f"the error starts at {errors[0] * 1e12:.1f} ps, within {least * 1e12:g} ps of zero or leaving its side at once"
    stop = min(held + lag, codes.size - 1)
    moved = int(codes[stop] - codes[lag])
    if moved * sign <= 0:
        side = "late" if sign > 0 else "early"
        return f"{held} updates {side} by more than {least * 1e12:g} ps moved the code by {moved:+d} LSB"
    return None


def agreement(parameters_, n, band, start_code, temperature, run, sign, gain_step=0):
    """The sign-off model from the same start as a transistor run, and its step_error_pct against it."""
    loop = model.Loop(parameters_, n, band, start_code, float(run["errors"][0]), temperature, gain_step=gain_step, from_reset=True)
    compared = loop.run(len(run["errors"]))
    result = measure.step_error_pct(compared["error"], compared["early"], run["errors"], run["early"], sign * START_ERROR, LATENCY)
    return result, compared


def signoff_model(tuning, path, sampler_offset, n):
    """The model bench's parameters at this corner: tuning, proportional path and sampler offset from the same block runs."""
    return model.Parameters(tuning, path["kp_early"], path["kp_late"], path["linear"], path["e_pfd"], path["d"], sampler_offset,
                            high_fraction=(n // 2) / n)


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
    n = parameters.divide_ratio()
    target = n * F_REF
    progress = Progress(corner.folder)
    temperature = corner.temperature
    missing = []
    print(f"divide = {n}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=parameters.ANCHOR_PARTS + 8) as pool:
        # block runs, each in a folder of its own, the flop's seeds and the sampler beside the tuning
        progress(f"block runs at N = {n}: tuning, pump reference, sampler offset and 16 flop seeds side by side")
        flop = pool.submit(lambda: flop_offset.run(corner, corner.folder / "flop", nice=SIDE_NICE)[0])
        sampler = pool.submit(lambda: parameters.Runs(corner.within("sampler")).sampler_offset())
        pump = pool.submit(lambda: parameters.Runs(corner.within("pump")).pump_levels())
        runs = parameters.Runs(corner.within("tuning"))
        band_frequencies, band_times = parameters.band_points(parameters.band_runs(corner, pool))
        runs.times |= band_times
        band = parameters.nearest_band(band_frequencies, target)
        progress(f"bands: band {band} runs at {band_frequencies[band] / 1e9:.4f} GHz at mid code")
        dac = parameters.dac_runs(corner, band, pool)
        runs.pump = pump.result()
        proportional = pool.submit(runs.proportional, band, parameters.MID_CODE)
        points = parameters.dac_points(dac)
        tuning = parameters.tuning_from(band_frequencies, points, target=target)
        preset = parameters.proportional_preset(tuning, points, temperature, target)
        balance = model.balance_code(tuning, band, n, temperature)
        main_code = int(round(balance)) + MAIN_CODE_OFFSET
        codes = {"loop": main_code, "opposite": main_code, "frequency": preset["code"] + FREQUENCY_CODE_OFFSET}
        progress(f"dac: {preset['code']} is the code nearest {target / 1e9:g} GHz, the model's balance {balance:.2f}")

        # start runs beside the proportional run; the two phase steps start from the same code, so they share theirs
        progress(f"start runs at band {band}, codes {main_code} and {codes['frequency']}, beside the proportional run")
        benches = {name: Bench(corner if name == "loop" else corner.within(name), runs.pump, n) for name in codes}
        starts = {name: pool.submit(benches[name].start, band, codes[name]) for name in ("loop", "frequency")}
        path = parameters.proportional_path(proportional.result(), preset)
        progress("proportional path measured")
        offset, failure = outcome(sampler)
        if failure:
            missing.append(f"sampler offset: {failure}")

        # the sign-off model and its plans
        signed_off = signoff_model(tuning, path, 0.0 if offset is None else offset, n)
        hz_per_code = preset["hz_per_code"]
        a = loop_gain((path["kp_early"] + path["kp_late"]) / 2, target)
        figures = {"preset_band": band, "preset_code": preset["code"], "balance_code": balance, "start_code": codes["loop"],
                   "start_gain_step": MAIN_GAIN_STEP, "opposite_code": codes["opposite"], "frequency_code": codes["frequency"],
                   "start_f_mhz": tuning.frequency(band, codes["loop"], temperature) / 1e6, "hz_per_code": hz_per_code,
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

        planned = model.Loop(signed_off, n, band, codes["loop"], START_ERROR, temperature, gain_step=MAIN_GAIN_STEP,
                             from_reset=True).run(400)
        skip = reversal_skip(a)
        cap = planned_cap(planned["gain_step"], planned["early"], skip=skip)
        opposite_plan = model.Loop(signed_off, n, band, codes["opposite"], -START_ERROR, temperature, gain_step=0, from_reset=True).run(100)
        opposite_updates = compared_updates(opposite_plan["early"])
        frequency_plan = model.Loop(signed_off, n, band, codes["frequency"], FREQUENCY_START_ERROR, temperature, gain_step=0,
                                    from_reset=True).run(100)
        frequency_updates = compared_updates(frequency_plan["early"])
        print(f"reversal_skip = {skip}")
        print(f"updates_cap = {cap}")
        print(f"opposite_updates = {opposite_updates}")
        print(f"frequency_updates = {frequency_updates}")
        if options.preset_only:
            return 0

        started = {name: future.result() for name, future in starts.items()}
        started["opposite"] = started["loop"]
        block_minutes = progress.minutes()
        print(f"block_minutes = {block_minutes:.2f}")

        # the three loop runs side by side, the acquisition runs checked first
        early, feedback_first, delay = started["loop"]
        print(f"ref_buffer_delay_ps = {delay * 1e12:.3f}")
        firsts = {"loop": feedback_first - START_ERROR - delay}
        firsts["opposite"] = started["opposite"][1] + START_ERROR - started["opposite"][2]
        firsts["frequency"] = started["frequency"][1] - FREQUENCY_START_ERROR - started["frequency"][2]
        progress(f"loop runs: +50 ps step from gain step {MAIN_GAIN_STEP} until settled (cap {cap}), -50 ps step for "
                 f"{opposite_updates} and frequency step for {frequency_updates} updates from the integrator's reset, side by side")
        cancel = threading.Event()
        center = int(round(balance))
        main_run = pool.submit(benches["loop"].loop, "loop", band, codes["loop"], early, firsts["loop"], cap, center,
                               gain_step=MAIN_GAIN_STEP, halt=True, cancel=cancel, skip=skip)
        # the first failed run stops the others, the other acquisition run too
        side_runs = {pool.submit(benches[name].loop, f"loop_{name}", band, codes[name], started[name][0], firsts[name], updates,
                                 center, cancel=cancel): name
                     for name, updates in (("opposite", opposite_updates), ("frequency", frequency_updates))}
        side_data, failures = {}, []
        for future in concurrent.futures.as_completed(side_runs):
            name = side_runs[future]
            data, failure = outcome(future)
            if failures and failure is not None and failure.startswith("Cancelled"):
                continue
            cut = benches[name].stops.get(f"loop_{name}")
            if failure is None and cut is not None:
                failure = f"the code ran {RUNAWAY_LSB} LSB from the balance at {center} and the run was cut at {cut * 1e9:.2f} ns"
            elif failure is None:
                try:
                    side_data[name] = response(data, corner.vdd, firsts[name] + started[name][2])
                    failure = acquisition(side_data[name])
                except MeasureError as error:
                    failure = f"MeasureError: {error}"
            progress(f"{name} run done ({benches[name].times.get(f'loop_{name}', float('nan')) / 60:.1f} min)"
                     + (f": {failure}" if failure else ""))
            if failure:
                failures.append(f"{name} run: {failure}")
                cancel.set()
        data, failure = outcome(main_run)
        if failures and failure is not None and failure.startswith("Cancelled"):
            progress("+50 ps run stopped")
        else:
            if failure is None and benches["loop"].stops["loop"] is not None:
                failure = (f"the code ran {RUNAWAY_LSB} LSB from the balance at {center} and the run was cut at "
                           f"{benches['loop'].stops['loop'] * 1e9:.2f} ns")
            if failure:
                failures.append(f"+50 ps run: {failure}")
            else:
                progress(f"+50 ps run done ({benches['loop'].times['loop'] / 60:.1f} min)")
        flips, failure = outcome(flop)
        if failure:
            missing.append(f"flop offsets: {failure}")

    if failures:
        # an acquisition that corrects with the wrong sign, or runs away, leaves no lock to judge
        for line in failures:
            progress(f"not locked: {line}")
        print("locked = 0")
        print(f"bench_minutes = {progress.minutes():.2f}")
        progress("done")
        return 0

    # the +50 ps run starts on the balance, so the sign of the integral path is judged on the acquisition runs alone
    figures, trace = analyse(data, corner.vdd, firsts["loop"] + delay, codes["loop"], None, n)
    reason = figures.pop("reason")
    loop_updates = figures["updates"]

    # model agreement on both signs and on the frequency step, each from its own run
    main_response = response(data, corner.vdd, firsts["loop"] + delay)
    compared = {}
    if offset is not None:
        for sign, name, run, step in ((1, "loop", main_response, MAIN_GAIN_STEP), (-1, "opposite", side_data["opposite"], 0)):
            result, compared[sign] = agreement(signed_off, n, band, codes[name], temperature, run, sign, gain_step=step)
            label = "plus" if sign > 0 else "minus"
            figures[f"step_error_{label}_pct"] = result.error_pct
            figures[f"step_window_{label}"] = result.window
            figures[f"step_difference_{label}_ps"] = float(np.max(np.abs(compared[sign]["error"][:result.window]
                                                                             - run["errors"][:result.window]))) * 1e12
        stepped_run = side_data["frequency"]
        try:
            frequency_model = model.Loop(signed_off, n, band, codes["frequency"], float(stepped_run["errors"][0]), temperature,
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
            figures["step_difference_frequency_ps"] = float(np.max(np.abs(frequency_model["error"][:result.window]
                                                                          - stepped_run["errors"][:result.window]))) * 1e12
            compared[0] = frequency_model
        if "step_error_frequency_pct" in figures:
            figures["step_error_pct"] = max(figures["step_error_plus_pct"], figures["step_error_minus_pct"], figures["step_error_frequency_pct"])

        # the sign convention of the sampler's offset shows where each places the lock: the same window, read from both
        window = compared[1]["error"][-WINDOW:]
        figures["model_window_mean_ps"] = float(np.mean(window)) * 1e12
        figures["model_window_late_share"] = float(1 - np.mean(compared[1]["early"][-WINDOW:]))

    if flips is not None:
        flop = flop_offset.figures(flips)
        print(flop_offset.sigma_statement())
        figures |= flop
        figures["spe_ps"] = abs(figures["final_error_ps"]) + flop["flop_offset_3sigma_ps"]

    # the corner's minutes at the cap, from this run's own processor rate
    rate = benches["loop"].cpu["loop"] / loop_updates
    figures["update_cpu_s"] = rate
    figures["projected_minutes"] = projected_minutes(block_minutes, cap, rate)

    trace |= {"corner": corner.name, "divide": n, "band": band, "start_code": codes["loop"], "start_gain_step": MAIN_GAIN_STEP,
              "balance": balance, "proportional": path, "a": a, "buffer_delay": delay,
              "planned_gain_step": [int(g) for g in planned["gain_step"][:cap]],
              "opposite_code": codes["opposite"], "opposite_errors": side_data["opposite"]["errors"].tolist(),
              "opposite_early": side_data["opposite"]["early"].tolist(), "opposite_codes": side_data["opposite"]["code"].tolist(),
              "frequency_code": codes["frequency"], "frequency_errors": side_data["frequency"]["errors"].tolist(),
              "frequency_codes": side_data["frequency"]["code"].tolist()}
    for sign, result in compared.items():
        key = {1: "model", -1: "opposite_model", 0: "frequency_model"}[sign]
        trace |= {f"{key}_error": [float(e) for e in result["error"]], f"{key}_early": [bool(e) for e in result["early"]]}
    (corner.folder / "loop_trace.json").write_text(json.dumps(trace))

    progress(f"lock: {reason}")
    for line in missing:
        progress(f"not measured, so its figures are missing: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    times = {**runs.times, **points["times"]}
    for bench in benches.values():
        times |= bench.times
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.1f}")
    for bench in benches.values():
        for name, seconds in bench.cpu.items():
            print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"bench_minutes = {progress.minutes():.2f}")
    progress("done")
    if figures["projected_minutes"] > LONGEST_MINUTES:
        raise SystemExit(f"loop: at its cap of {cap} updates {corner.name} would take {figures['projected_minutes']:.1f} minutes, "
                         f"past {LONGEST_MINUTES}; the two-run form that replaces the run there is not built")
    return 0


if __name__ == "__main__":
    sys.exit(main())
