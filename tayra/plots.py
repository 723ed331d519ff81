import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

DEFAULT_TRACE = "build/signoff/loop/spec/loop/tt_0p70v_25c/loop_trace.json"
TRACE_NAME = "loop_trace.json"


def trace_path(given):
    path = Path(given)
    return path / TRACE_NAME if path.is_dir() else path


def lock_transient(trace, target, run=None):
    ref = [t * 1e9 for t in trace["ref"]]
    errors = [e * 1e12 for e in trace["errors"]]
    figure, (phase, code, control) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    phase.plot(ref[: len(errors)], errors, "o-", markersize=3, label="transistors")
    if "model_error" in trace:
        model = [e * 1e12 for e in trace["model_error"]]
        phase.plot(ref[: len(model)], model, "x--", markersize=3, linewidth=0.8, label="model")
    phase.axhspan(-31, 31, color="0.9", label="\u00b131 ps")
    phase.legend(loc="upper right", fontsize="small")
    phase.set_ylabel("phase error (ps)")
    phase.set_title(f"tayra loop on the schematic, {trace['corner']}, band {trace['band']} start code {trace['start_code']}",
                    fontsize="medium")

    # code and gain step through each update
    code.step(ref[: len(trace["code"])], trace["code"], where="post")
    code.set_ylabel("DAC code")
    code.yaxis.set_major_locator(MaxNLocator(integer=True))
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
    if run:
        figure.text(0.01, 0.005, run, fontsize="x-small", color="0.4", va="bottom")
        figure.subplots_adjust(bottom=0.1)
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.plots")
    parser.add_argument("--trace", default=DEFAULT_TRACE, help=f"a loop trace, or a loop bench folder that holds {TRACE_NAME}")
    parser.add_argument("--out", default="doc/loop_lock_tt.png")
    parser.add_argument("--run", help="name of the run, printed under the plot")
    args = parser.parse_args(argv)
    path = trace_path(args.trace)
    if not path.is_file():
        print(f"plots: no loop trace at {path}; run the loop bench first", file=sys.stderr)
        return 1
    lock_transient(json.loads(path.read_text()), args.out, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
