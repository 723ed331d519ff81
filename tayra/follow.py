import subprocess
import sys
import time
from pathlib import Path

POLL = 5
QUIET = 60


class Progress:
    """Stage lines with the minutes since the bench began, in progress.log beside the runs."""

    def __init__(self, folder):
        self.started = time.monotonic()
        folder.mkdir(parents=True, exist_ok=True)
        self.file = open(folder / "progress.log", "a")

    def minutes(self):
        return (time.monotonic() - self.started) / 60

    def __call__(self, text):
        line = f"[{self.minutes():5.1f} min] {text}"
        self.file.write(line + "\n")
        self.file.flush()
        print(line, file=sys.stderr, flush=True)


def newest(folder, since):
    """The run file written last under folder since the given time, or None."""
    files = [path for path in folder.glob("**/*") if path.is_file() and path.stat().st_mtime >= since]
    return max(files, key=lambda path: path.stat().st_mtime, default=None)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        raise SystemExit("usage: python -m tayra.follow FOLDER -- COMMAND ...")
    folder = Path(argv[0])
    started_wall = time.time()
    started = time.monotonic()
    process = subprocess.Popen(argv[2:])
    seen = {}
    last_news = started
    while True:
        finished = process.poll() is not None

        # stage lines that the benches write as they go
        for log in sorted(folder.glob("**/progress.log")):
            if log.stat().st_mtime < started_wall:
                continue
            lines = log.read_text(errors="replace").splitlines()
            for line in lines[seen.get(log, 0):]:
                print(f"{log.parent.relative_to(folder)}: {line}", flush=True)
                last_news = time.monotonic()
            seen[log] = len(lines)

        # a bench without stage lines still shows which run it is in
        if not finished and time.monotonic() - last_news >= QUIET:
            path = newest(folder, started_wall) if folder.is_dir() else None
            where = path.relative_to(folder) if path else "no run file yet"
            print(f"[{(time.monotonic() - started) / 60:5.1f} min] running, last written: {where}", flush=True)
            last_news = time.monotonic()
        if finished:
            return process.returncode
        time.sleep(POLL)


if __name__ == "__main__":
    sys.exit(main())
