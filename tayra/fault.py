import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """The `name = value` lines of a bench's output, as {name: float}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def copy_with_patch(patch, target):
    """A copy of the project's tracked files in target, with the patch applied."""
    if target.exists():
        shutil.rmtree(target)
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, tracked):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch.resolve())], cwd=target, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"fault: {patch} does not apply:\n{result.stdout}{result.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tayra.fault",
                                     description="apply a planted fault to a copy of the project and run one bench at one corner")
    parser.add_argument("patch", type=Path)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--expect", required=True, help="NAME=VALUE, the figure that shows the fault")
    parser.add_argument("--copy", type=Path, default=None, help="where the patched copy is made (default build/faults/PATCH)")
    args = parser.parse_args(argv)

    name, _, value = args.expect.partition("=")
    if not name or not value:
        raise SystemExit(f"fault: --expect needs NAME=VALUE, got {args.expect!r}")
    copy = args.copy or ROOT / "build" / "faults" / args.patch.stem
    copy_with_patch(args.patch, copy)

    # the copy runs with the project's own environment
    environment = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}:{os.environ.get('PATH', '')}")
    result = subprocess.run(["signoff", "sim", "signoff/tayra.toml", args.bench, "--corner", args.corner],
                            cwd=copy, env=environment, capture_output=True, text=True)
    folder = copy / "build" / "signoff" / f"tayra.sim.{args.bench}" / "spec" / args.bench / args.corner
    log = folder / "command.log"
    output = log.read_text(errors="replace") if log.is_file() else ""
    found = figures(output)
    print(result.stdout[-2000:])
    if name not in found:
        raise SystemExit(f"fault: {args.bench} printed no {name} at {args.corner} with {args.patch.name} (see {log})")
    print(f"{name} = {found[name]:g} with {args.patch.name}, expected {value}")
    return 0 if found[name] == float(value) else 1


if __name__ == "__main__":
    sys.exit(main())
