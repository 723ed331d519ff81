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
# the 20 ns slice at tt ran at 10.8 s a simulated ns, so with about 8 minutes of preset runs
# a loop run longer than this would take a corner past 30 minutes
LONGEST_RUN = 120e-9
BANDS = 16
CODES = 1024
MID_CODE = 512

KIT_CELLS = ["BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# the ring node pulled low at the operating point, so that the ring starts at once
RING_NODE = "ring1"
# the oscillator's control diode, probed for the control current
CONTROL_DIODE = "@n.xcore.xvco.npctl[ids]"
RECORDED = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vco_out)", "v(clk_out)", "v(early)", "i(vdd)", CONTROL_DIODE, *[f"v(code{i})" for i in range(10)]]


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"loop: {', '.join(missing)} not set; run this bench through signoff")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        # the kit cells' schematics, like the blocks: their extracted netlists double the run time
        (self.folder / "kit_cells.spice").write_text(kit.schematic_cells_text(KIT_CELLS))
        self.core = Path(__file__).resolve().parent.parent.joinpath("circuits", "pll_core.sp").read_text()
        self.log = open(self.folder / "loop_progress.log", "a")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def prelude(self, title):
        return "\n".join([
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            # a 1 Gohm shunt on every node lets the operating point converge at every corner,
            # and leaks a sample capacitor with a time constant of 0.25 ms
            ".options method=trap itl1=1000 rshunt=1e9",
            "vdd vdd 0 {vdd}",
        ])

    def run(self, name, text, timeout_s, commands=()):
        started = time.monotonic()
        log = spice.run(text, self.folder, name, timeout_s, commands=commands)
        integrator.check_cosim_log(log)
        self.note(f"{name}: {time.monotonic() - started:.1f} s")
        return log

    # oscillator at one band and code, with the proportional input balanced

    def oscillator(self, band, code, name):
        vdd = self.corner.vdd
        bits = " ".join(f"b{i}" for i in range(4))
        codes = " ".join(f"c{i}" for i in range(10))
        lines = [
            self.prelude(f"tayra oscillator at band {band} code {code}"),
            *static_levels("b", band, 4, vdd),
            *static_levels("c", code, 10, vdd),
            *static_levels("n", N, 4, vdd),
            "ven en 0 {vdd}",
            "vref ref 0 0",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xcp vdd 0 0 0 en i_cp v_cm v_cm cp",
            "xgmprop vdd 0 v_cm v_cm i_gm ctl_gm gmprop",
            "vgm_meter ctl_gm ctl 0",
            f"xidac vdd 0 i_dac {codes} ctl_dac idac",
            "vdac_meter ctl_dac ctl 0",
            f"xvco vdd 0 ctl i_base {bits} vco_out vco",
            "xdivider vdd 0 vco_out n0 n1 n2 n3 fb divider",
            "xsampler vdd 0 ref fb early sampler",
            "xoutbuf vdd 0 vco_out clk_out outbuf",
            "cload clk_out 0 {30f*cscale}",
            *self.ring_kick("xvco"),
            ".save v(vco_out) i(vdac_meter) i(vgm_meter)",
            ".tran 1p 10n",
            f".meas tran f_cycles trig v(vco_out) val={vdd / 2} rise=8 targ v(vco_out) val={vdd / 2} rise=22",
            ".meas tran i_dac avg i(vdac_meter) from=4n to=10n",
            ".meas tran i_gm avg i(vgm_meter) from=4n to=10n",
            ".end",
        ]
        log = self.run(name, "\n".join(lines), 900)
        values = spice.measures(log)
        return {"band": band, "code": code, "f": 14 / values["f_cycles"], "i_dac": values["i_dac"], "i_gm": values["i_gm"]}

    def ring_kick(self, instance):
        return [f".ic v({instance}.{RING_NODE})=0"]

    def preset(self):
        """Band and code for the target at this corner, from oscillator runs."""
        points = {}

        def at(band, code):
            if (band, code) not in points:
                points[band, code] = self.oscillator(band, code, f"osc_b{band}_c{code}")
                point = points[band, code]
                self.note(f"band {band} code {code}: {point['f'] / 1e9:.4f} GHz")
            return points[band, code]

        # bands step by about 7 %, so the first reading points at the right band
        band = BANDS // 2
        for _ in range(3):
            step = round(np.log(F_TARGET / at(band, MID_CODE)["f"]) / np.log(1.07))
            nearest = min(max(band + step, 0), BANDS - 1)
            if nearest == band:
                break
            band = nearest
        band = min((b for b, c in points if c == MID_CODE), key=lambda b: abs(points[b, MID_CODE]["f"] - F_TARGET))
        middle = at(band, MID_CODE)
        other = at(band, 256 if middle["f"] > F_TARGET else 768)
        lower, upper = sorted((middle, other), key=lambda p: p["code"])
        slope = (upper["f"] - lower["f"]) / (upper["code"] - lower["code"])
        if slope <= 0:
            raise SystemExit(f"loop: the oscillator does not rise with the DAC code in band {band} ({lower['f']:.4g} Hz at {lower['code']}, {upper['f']:.4g} Hz at {upper['code']})")
        code = round(lower["code"] + (F_TARGET - lower["f"]) / slope)
        if not 0 <= code < CODES:
            raise SystemExit(f"loop: no code of band {band} reaches {F_TARGET / 1e9} GHz (code {code} needed)")
        gain = (upper["f"] - lower["f"]) / (upper["i_dac"] - lower["i_dac"])
        return {"band": band, "code": code, "hz_per_code": slope, "hz_per_amp": abs(gain), "i_gm0": lower["i_gm"],
                "points": {f"{b},{c}": p["f"] for (b, c), p in points.items()}}

    # proportional path on the oscillator's control node

    def proportional(self, preset):
        vdd = self.corner.vdd
        offsets = [0, 0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12, 400e-12, -400e-12]
        start = 1e-9
        ref_edges = [start + k * T_REF for k in range(len(offsets))]
        fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
        band, code = preset["band"], preset["code"]
        bits = " ".join(f"b{i}" for i in range(4))
        codes = " ".join(f"c{i}" for i in range(10))
        stop = ref_edges[-1] + T_REF
        lines = [
            self.prelude("tayra proportional path"),
            *static_levels("b", band, 4, vdd),
            *static_levels("c", code, 10, vdd),
            "ven en 0 {vdd}",
            f"ven_src en_src 0 pwl(0 0 0.49n 0 0.51n {vdd})",
            "ren en_src en_pump_in 200",
            "xenbuf 0 vdd en_pump_in en_pump BUFx2_ASAP7_75t_R",
            pwl_clock("vref_src", "ref_src", ref_edges, vdd, stop),
            pwl_clock("vfb_src", "fb_src", fb_edges, vdd, stop),
            "rref ref_src ref_in 200",
            "rfb fb_src fb_in 200",
            "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
            "xfbbuf 0 vdd fb_in fb BUFx2_ASAP7_75t_R",
            "xbias vdd 0 en ref i_base i_cp i_dac i_gm v_cm bias",
            "xpfd vdd 0 ref fb up dn rst pfd",
            "xsrctl vdd 0 rst en_pump samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl",
            "xcp vdd 0 up dn en_pump i_cp out_p out_n cp",
            "xsrfilt vdd 0 out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n srfilt",
            "xgmprop vdd 0 in_p in_n i_gm ctl_gm gmprop",
            "vgm_meter ctl_gm ctl 0",
            f"xidac vdd 0 i_dac {codes} ctl idac",
            f"xvco vdd 0 ctl i_base {bits} vco_out vco",
            "xoutbuf vdd 0 vco_out clk_out outbuf",
            "cload clk_out 0 {30f*cscale}",
            *self.ring_kick("xvco"),
            ".save v(ref) v(fb) i(vgm_meter)",
            f".tran 1p {stop:.6g}",
            *[f".meas tran held{k} avg i(vgm_meter) from={edge + 0.55 * T_REF:.6g} to={edge + 0.95 * T_REF:.6g}" for k, edge in enumerate(ref_edges)],
            ".end",
        ]
        log = self.run("proportional", "\n".join(lines), 900, commands=["wrdata proportional.data v(ref) v(fb)"])
        values = spice.measures(log)
        held = np.array([values[f"held{k}"] for k in range(len(offsets))])
        data = spice.read_wrdata(self.folder / "proportional.data", ["v(ref)", "v(fb)"])
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        _, errors = measure.phase_errors(ref, fb, T_REF)
        errors = errors[: len(offsets)]
        # the meter reads current into the transconductor's ctl pin as negative, so the sunk current is -held
        fit = measure.proportional_fit(errors, -held, -preset["i_gm0"])
        return {"g_p": fit.gain, "e_pfd": fit.offset, "linear_ps": fit.linear * 1e12, "errors": errors.tolist(), "current": (-held).tolist()}

    # whole loop

    def loop_deck(self, preset, edges, stop, title):
        """The whole loop on transistors, with the reference's rising edges at the given times."""
        vdd = self.corner.vdd
        band = preset["band"]
        vvp = integrator.compile_for_cosim(self.folder, reset_code=preset["code"])
        ties = []
        for name, value in [*[(f"band{i}", band >> i & 1) for i in range(4)], *[(f"n{i}", N >> i & 1) for i in range(4)], ("en_bias", 1)]:
            cell = "TIEHIx1_ASAP7_75t_R" if value else "TIELOx1_ASAP7_75t_R"
            ties.append(f"xtie_{name} 0 vdd {name} {cell}")
        codes = " ".join(f"code{i}" for i in range(10))
        edges = [edge for edge in edges if edge < stop]
        stimulus = [pwl_clock("vref_src", "ref_src", edges, vdd, stop) if edges else "vref_src ref_src 0 0",
                    f"ven_src en_src 0 pwl(0 0 {PUMP_ENABLE - 10e-12:.6g} 0 {PUMP_ENABLE + 10e-12:.6g} {vdd})"]
        lines = [
            self.prelude(title),
            self.core,
            *ties,
            *stimulus,
            "rref ref_src ref_in 200",
            "ren en_src en_pump_in 200",
            f"xcore vdd 0 ref_in {codes} band0 band1 band2 band3 n0 n1 n2 n3 en_bias en_pump_in early clk_out pll_core",
            "cload clk_out 0 {30f*cscale}",
            "vload load 0 0",
            *integrator.cosim_lines(vvp.name, clock="xcore.ref", early="early", load="load", codes=tuple(f"code{i}" for i in range(10)), vdd=vdd, preset=preset["code"], locked=True),
            *self.ring_kick("xcore.xvco"),
            ".save " + " ".join(RECORDED),
            f".tran 1p {stop:.6g}",
            ".end",
        ]
        return "\n".join(lines)

    def free_running_feedback(self, preset, stop=6e-9):
        """Feedback edges with the pump enabled but no reference, which the loop run follows exactly until its first compared reference edge.

        Without reference edges srctl never swaps the pairs, so the transconductor keeps the
        pair that it holds at v_cm however the PFD has been left."""
        text = self.loop_deck(preset, [], stop, "tayra loop start without reference")
        self.run("start", text, 900, commands=["wrdata start.data v(xcore.fb)"])
        data = spice.read_wrdata(self.folder / "start.data", ["v(xcore.fb)"])
        return measure.crossings(data["time"], data["v(xcore.fb)"], self.corner.vdd / 2, "rise")


def start_edges(feedback, e_pfd):
    """The reference edges before the first compared one, and that edge, for a start with the preset error.

    Each feedback edge before the pump is enabled gets a reference edge just ahead of it, or
    just after it near t = 0, so that the PFD is idle when the pump comes on. The first
    compared edge leads the first feedback edge after the enable by the start error."""
    offset = START_ERROR + e_pfd
    later = feedback[feedback >= PUMP_ENABLE + 0.2e-9]
    if not len(later):
        raise SystemExit(f"loop: the divider gave no feedback edge after {(PUMP_ENABLE + 0.2e-9) * 1e9:g} ns")
    first = float(later[0])
    early = []
    for edge in feedback[feedback < first]:
        if edge - offset >= 0.05e-9:
            early.append(float(edge - offset))
        elif edge + 20e-12 >= 0.03e-9:
            early.append(float(edge + 20e-12))
    return early, first - offset


def static_levels(prefix, value, width, vdd):
    """Sources holding the bits of value on nodes prefix0, prefix1 and so on, bit 0 first."""
    return [f"v{prefix}{i} {prefix}{i} 0 {vdd if value >> i & 1 else 0}" for i in range(width)]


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


def predicted_updates(a):
    """Updates for the linear loop to bring the start error within a tenth, and then the lock window."""
    settle = int(np.ceil(np.log(10) / -np.log(1 - a)))
    return settle + WINDOW


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.loop")
    parser.add_argument("--slice", action="store_true", help="time a 20 ns slice of the loop deck and stop")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    bench = Bench(corner)

    preset = bench.preset()
    print(f"preset_band = {preset['band']}")
    print(f"preset_code = {preset['code']}")
    proportional = bench.proportional(preset)
    a = T_REF * preset["hz_per_amp"] * proportional["g_p"] / F_TARGET
    print(f"e_pfd_ps = {proportional['e_pfd'] * 1e12:.2f}")
    print(f"a_loop = {a:.4f}")
    print(f"prop_linear_ps = {proportional['linear_ps']:.0f}")

    # a path too weak or too far off to start from the preset is reported, not run for half an hour
    if a < 0.05 or abs(proportional["e_pfd"]) > T_REF / 8:
        raise SystemExit(f"loop: the proportional path gives a = {a:.3f} and e_pfd = {proportional['e_pfd'] * 1e12:.0f} ps at {corner.name}, "
                         "so the loop can't be started from the preset; see proportional.log")

    feedback = bench.free_running_feedback(preset)
    early, ref_first = start_edges(feedback, proportional["e_pfd"])
    updates = predicted_updates(min(max(a, 0.02), 0.9))
    stop = ref_first + (updates + 0.6) * T_REF
    edges = early + [ref_first + k * T_REF for k in range(updates + 1)]
    print(f"updates_run = {updates}")
    print(f"loop_run_ns = {stop * 1e9:.1f}")
    if stop > LONGEST_RUN and not args.slice:
        raise SystemExit(f"loop: {updates} updates at a = {a:.3f} need a {stop * 1e9:.0f} ns run at {corner.name}, beyond the "
                         f"{LONGEST_RUN * 1e9:.0f} ns that fit in 30 minutes; the two-run form that replaces it there is not built")
    if args.slice:
        slice_stop = ref_first + 20e-9
        started = time.monotonic()
        bench.run("slice", bench.loop_deck(preset, edges, slice_stop, "tayra loop slice"), 1800)
        spent = time.monotonic() - started
        print(f"slice_s = {spent:.1f}")
        print(f"projected_loop_min = {spent * stop / slice_stop / 60:.1f}")
        return 0

    bench.run("loop", bench.loop_deck(preset, edges, stop, "tayra closed loop"), 1500, commands=["wrdata loop.data " + " ".join(RECORDED)])
    figures, trace = analyse(spice.read_wrdata(corner.folder / "loop.data", RECORDED), corner.vdd, ref_first)
    trace |= {"corner": corner.name, "preset": preset, "proportional": proportional, "a": a}
    (corner.folder / "loop_trace.json").write_text(json.dumps(trace))
    bench.note(figures.pop("reason"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def analyse(data, vdd, ref_first):
    """Lock figures of a loop run from its recorded vectors."""
    half = vdd / 2
    ref = measure.crossings(data["time"], data["v(xcore.ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(xcore.fb)"], half, "rise")
    out = measure.crossings(data["time"], data["v(xcore.vco_out)"], half, "rise")
    ref_times, errors = measure.phase_errors(ref, fb, T_REF)

    # updates from the first compared reference edge on
    first = int(np.searchsorted(ref_times, ref_first))
    ref_times, errors = ref_times[first:], errors[first:]
    cycles = measure.cycles_per_update(out, ref_times)
    counts = np.rint(cycles).astype(int)
    report = measure.lock_report(counts, errors[: len(counts)], N, WINDOW)

    window_start, window_stop = ref_times[-WINDOW - 1], ref_times[-1]
    clock_edges = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    clock_edges = clock_edges[(clock_edges >= window_start) & (clock_edges < window_stop)]
    spur = measure.spur_dbc(clock_edges, F_REF, F_TARGET)
    power = measure.power_mw(data["time"], data["i(vdd)"], vdd, window_start, window_stop)

    # integral path: decisions held by the sampler through each update, and the code after it
    code = sum((data[f"v(code{i})"] > half).astype(int) << i for i in range(10))
    held = np.interp(ref_times[1:] - 0.2e-9, data["time"], data["v(early)"]) > half
    late_share = 1 - held[-WINDOW:].mean()
    code_at = np.interp(ref_times, data["time"], code)

    figures = {
        "locked": int(report.locked),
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
        "late_share": late_share,
        "code_change_lsb": float(code_at[-5:].mean() - code_at[-WINDOW - 1:-WINDOW + 4].mean()),
        "reason": report.reason or "locked",
    }
    trace = {"ref": ref_times.tolist(), "errors": errors.tolist(), "counts": counts.tolist(), "code": code_at.tolist(),
             "time": data["time"][::50].tolist(), "control": data[CONTROL_DIODE][::50].tolist()}
    return figures, trace


if __name__ == "__main__":
    sys.exit(main())
