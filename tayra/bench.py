import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("model", "loop"):
        raise SystemExit("usage: python -m tayra.bench model|loop [options]")
    if argv[0] == "model":
        from . import model_bench as bench
    else:
        from . import loop as bench
    return bench.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
