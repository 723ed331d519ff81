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
    figure, (phase, code, control) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    phase.plot(ref[: len(errors)], errors, "o-", markersize=3, label="transistors")
    if "model_error" in trace:
        model = [e * 1e12 for e in trace["model_error"]]
        phase.plot(ref[: len(model)], model, "x--", markersize=3, linewidth=0.8, label="model")
        phase.legend(loc="upper right", fontsize="small")
    phase.axhspan(-31, 31, color="0.9")
    phase.set_ylabel("phase error (ps)")
    phase.set_title(f"tayra transistor loop, {trace['corner']}, band {trace['preset']['band']} code {trace['preset']['code']}")

    # code and gain step through each update
    code.step(ref[: len(trace["code"])], trace["code"], where="post")
    code.set_ylabel("DAC code")
    steps = code.twinx()
    steps.step(ref[: len(trace["gain_step"])], trace["gain_step"], where="post", color="tab:red", linewidth=0.8)
    steps.set_ylabel("gain step", color="tab:red")
    steps.set_yticks([0, 1, 2, 3])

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
        print(f"plots: no loop trace at {path}; run the loop bench first", file=sys.stderr)
        return 1
    lock_transient(json.loads(path.read_text()), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
