import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_TRACE = "build/signoff/tayra.sim.loop/spec/loop/tt_0p70v_25c/loop_trace.json"


def lock_transient(trace, target):
    ref = [t * 1e9 for t in trace["ref"]]
    errors = [e * 1e12 for e in trace["errors"]]
    figure, (phase, control) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    phase.plot(ref[: len(errors)], errors, "o-", markersize=3)
    phase.axhspan(-31, 31, color="0.9")
    phase.set_ylabel("phase error (ps)")
    phase.set_title(f"tayra transistor loop, {trace['corner']}, band {trace['preset']['band']} code {trace['preset']['code']}")
    # from one update before the first compared edge, so the start transient does not set the scale
    begin = trace["ref"][0] - 2.5e-9
    shown = [(t, abs(i)) for t, i in zip(trace["time"], trace["control"]) if t >= begin]
    final = sum(i for _, i in shown[-len(shown) // 5:]) / len(shown[-len(shown) // 5:])
    control.plot([t * 1e9 for t, _ in shown], [(i - final) * 1e6 for _, i in shown], linewidth=0.6)
    control.set_ylabel(f"control current - {final * 1e3:.3f} mA (uA)")
    control.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.plots")
    parser.add_argument("--trace", default=DEFAULT_TRACE)
    parser.add_argument("--out", default="doc/loop_lock_tt.png")
    args = parser.parse_args(argv)
    path = Path(args.trace)
    if not path.is_file():
        print(f"plots: no loop trace at {path}; run make loop first", file=sys.stderr)
        return 1
    lock_transient(json.loads(path.read_text()), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
