import importlib
import sys

BENCHES = {
    "model": "tayra.model_bench",
    "loop": "tayra.loop",
    "range": "tayra.range_bench",
    "duty": "tayra.duty_bench",
    "jitter": "tayra.jitter_bench",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python -m tayra.bench {'|'.join(BENCHES)} [options]")
    bench = importlib.import_module(BENCHES[argv[0]])
    return bench.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
