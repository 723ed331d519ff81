import argparse
import sys
import time

import numpy as np

from . import kit, mismatch, spice
from .decks import SOURCE_OHMS, Corner, pwl_clock
from .measure import MeasureError, crossings

SEEDS = tuple(range(1, 17))
CELL = "sampler"
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]

# every seed's flips lie within this many ps of the reference edge, and each round halves the bracket
BRACKET = 8e-12
ROUNDS = 5
# a decision this far from the flip sets the flop's state before each measured one
CONDITION = 20e-12

# decisions come 0.3 ns apart, not a reference period apart, because each latch settles within
# 100 ps, and the flips of the nominal flop read the same from 0.3 to 1 ns at tt and ss
SPACING = 0.3e-9
FIRST_EDGE = 0.15e-9
# the flips of the nominal flop read the same at 0.25 and 1 ps, and at 2 ps one seed's run stopped at ff
STEP = 1e-12
# q is read just before the next reference edge, which leaves a decision near its flip the longest to resolve
READ_AT = 0.9
SIDES = ("early", "late")


def flip_point(gaps, early):
    """The feedback-minus-reference gap at which a flop's decision changes, and the bracket around it.

    Decisions below the flip read early (q high) and those above it late, so a positive offset
    means that a feedback edge that much after the reference edge still reads early."""
    gaps = np.asarray(gaps, dtype=float)
    early = np.asarray(early, dtype=bool)
    if gaps.ndim != 1 or gaps.shape != early.shape or gaps.size < 2:
        raise MeasureError(f"need matching lists of at least two gaps and decisions, got {gaps.shape} and {early.shape}")
    if not np.all(np.isfinite(gaps)):
        raise MeasureError("a gap is not finite")
    order = np.argsort(gaps, kind="stable")
    gaps, early = gaps[order], early[order]
    if early.all() or not early.any():
        raise MeasureError(f"the flop read every gap from {gaps[0] * 1e12:.2f} to {gaps[-1] * 1e12:.2f} ps "
                           f"{'early' if early[0] else 'late'}")
    flip = int(np.flatnonzero(~early)[0])
    if flip == 0 or early[flip:].any():
        raise MeasureError(f"the flop's decisions change more than once with the gap: {early.astype(int).tolist()}")
    return float((gaps[flip - 1] + gaps[flip]) / 2), float(gaps[flip - 1]), float(gaps[flip])


def spread(offsets):
    """Mean and three sample standard deviations of the offsets over seeds."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError(f"need the offsets of at least two seeds, got {offsets.size}")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not finite")
    return float(np.mean(offsets)), float(3 * np.std(offsets, ddof=1))


def decisions(data, count, vdd):
    """Gaps at the flop's ports and its decisions, one for each reference edge of the run."""
    half = vdd / 2
    reference = crossings(data["time"], data["v(ref)"], half, "rise")
    feedback = crossings(data["time"], data["v(fb)"], half, "rise")
    if reference.size != count or feedback.size != count:
        raise MeasureError(f"{reference.size} reference and {feedback.size} feedback edges for {count} decisions")
    level = np.interp(reference + READ_AT * SPACING, data["time"], data["v(q)"])
    if np.any(np.abs(level - half) < vdd / 4):
        raise MeasureError(f"q is undecided at {np.round(level, 3).tolist()} V")
    return feedback - reference, level > half


class Bench:
    def __init__(self, corner, folder, seeds=SEEDS, step=None, nice=0):
        self.corner = corner
        self.nice = nice
        self.folder = folder
        self.seeds = tuple(seeds)
        self.step = STEP if step is None else step
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "kit_cells.spice").write_text(kit.schematic_cells_text(KIT_CELLS))
        netlist = corner.netlist.read_text()
        copies = [mismatch.with_mismatch(netlist, CELL, seed, f"s{seed}") for seed in self.seeds]
        (self.folder / "seeded_flops.spice").write_text("\n".join(copies) + "\n")
        self.times = {}

    def deck(self, seed, offsets, title):
        """One seeded flop with its own reference and feedback buffers, the feedback moved by the given offsets."""
        vdd = self.corner.vdd
        edges = [FIRST_EDGE + k * SPACING for k in range(len(offsets))]
        stop = edges[-1] + SPACING
        return "\n".join([
            title,
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            f".include {self.folder / 'kit_cells.spice'}",
            f".include {self.folder / 'seeded_flops.spice'}",
            "vdd vdd 0 {vdd}",
            pwl_clock("vref_src", "ref_src", edges, vdd, stop),
            pwl_clock("vfb_src", "fb_src", [edge + offset for edge, offset in zip(edges, offsets)], vdd, stop),
            f"rref ref_src ref_in {SOURCE_OHMS}",
            f"rfb fb_src fb_in {SOURCE_OHMS}",
            "xref_buf 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
            "xfb_buf 0 vdd fb_in fb BUFx2_ASAP7_75t_R",
            f"xflop vdd 0 ref fb q {CELL}_s{seed}",
            "xq_buf 0 vdd q q_out BUFx2_ASAP7_75t_R",
            "cw_ref ref 0 {wire_cap}",
            "cw_fb fb 0 {wire_cap}",
            "cw_q q 0 {wire_cap}",
            f".tran {self.step:.3g} {stop:.6g} 0 {self.step:.3g}",
            ".end",
        ])

    def sweep(self, name, sweeps):
        """Gaps and decisions of every seed, from one run a seed."""
        vectors = ["v(ref)", "v(fb)", "v(q)"]
        results = {}
        started = time.monotonic()
        for seed in self.seeds:
            run = f"{name}_s{seed}"
            text = self.deck(seed, sweeps[seed], f"tayra sampling flop offset, seed {seed}, {name}")
            spice.run(text, self.folder, run, None, commands=[f"wrdata {run}.data " + " ".join(vectors)], nice=self.nice)
            data = spice.read_wrdata(self.folder / f"{run}.data", vectors)
            results[seed] = decisions(data, len(sweeps[seed]), self.corner.vdd)
        self.times[name] = time.monotonic() - started
        return results

    def offsets(self):
        """Each seed's flip after an early decision and after a late one, by bisection of the feedback offset at the source.

        The flop's decision depends on the one before it, so every measured decision follows a
        conditioning one of known sign, and the offset is the midpoint of the two flips."""
        brackets = {seed: {side: [-BRACKET, BRACKET] for side in SIDES} for seed in self.seeds}
        readings = {seed: {side: ([], []) for side in SIDES} for seed in self.seeds}
        for round_index in range(ROUNDS):
            sweeps = {}
            for seed in self.seeds:
                middle = {side: sum(brackets[seed][side]) / 2 for side in SIDES}
                sweeps[seed] = [-CONDITION, middle["early"], CONDITION, middle["late"]]
            results = self.sweep(f"round{round_index}", sweeps)

            for seed, (gaps, early) in results.items():
                for position, side in ((0, "early"), (2, "late")):
                    conditioning = early[position::4]
                    if not np.all(conditioning == (side == "early")):
                        raise MeasureError(f"seed {seed}: a conditioning edge {CONDITION * 1e12:.0f} ps "
                                           f"{'ahead of' if side == 'early' else 'behind'} the reference did not read {side}")
                    measured = early[position + 1::4]
                    readings[seed][side][0].extend(gaps[position + 1::4])
                    readings[seed][side][1].extend(measured)
                    at_source = sweeps[seed][position + 1]
                    brackets[seed][side][0 if measured[-1] else 1] = at_source

        return {seed: {side: flip_point(*readings[seed][side])[0] for side in SIDES} for seed in self.seeds}


def sigma_statement(seeds=SEEDS):
    return f"sampler mismatch: {mismatch.SIGMA_TEXT}, over {len(seeds)} seeds ({min(seeds)} to {max(seeds)})"


def run(corner, folder, seeds=SEEDS, nice=0):
    """The flips of the seeded flops at this corner as {seed: {"early": s, "late": s}}, and the run times."""
    bench = Bench(corner, folder, seeds, nice=nice)
    return bench.offsets(), bench.times


def figures(flips):
    """Mean and 3 sigma over seeds of the midpoint of each flop's two flips, and the mean gap between them."""
    if not flips:
        raise MeasureError("no seed gave its flips")
    missing = [seed for seed, pair in flips.items() if set(pair) != set(SIDES)]
    if missing:
        raise MeasureError(f"seeds {missing} lack a flip after an early or a late decision")
    offsets = [(pair["early"] + pair["late"]) / 2 for pair in flips.values()]
    mean, three_sigma = spread(offsets)
    hysteresis = float(np.mean([pair["early"] - pair["late"] for pair in flips.values()]))
    return {"flop_offset_mean_ps": mean * 1e12, "flop_offset_3sigma_ps": three_sigma * 1e12,
            "flop_hysteresis_ps": hysteresis * 1e12, "flop_seeds": len(flips)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.flop_offset")
    parser.parse_args(argv)
    corner = Corner.from_environment()
    flips, times = run(corner, corner.folder / "flop")
    print(sigma_statement())
    for seed, pair in flips.items():
        print(f"seed {seed}: flip {pair['early'] * 1e12:.2f} ps after an early decision, {pair['late'] * 1e12:.2f} ps after a late one")
    for name, value in figures(flips).items():
        print(f"{name} = {value:.6g}")
    print(f"flop_bench_s = {sum(times.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
