import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from tayra.measure import MeasureError

BSIMCMG_OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
COMPLETE_MARKER = "tayra_run_complete"
HALT_MARKER = "tayra_halted_at"
ABORT_MARKER = "tayra_aborted_at"
# seconds between looks at a running ngspice
POLL = 0.2

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RESULT = re.compile(rf"^([A-Za-z_][\w.]*)\s*=\s*({_NUMBER})(?:\s|$)")
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed\b", re.IGNORECASE)
_FAILED_VALUE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*failed\b", re.IGNORECASE)
_TOO_SMALL = re.compile(rf"timestep too small; time = ({_NUMBER})", re.IGNORECASE)
_ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
_ERROR_LINES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"\bfatal\b",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"no such vector",
        r"unable to open",
    )
]
_SUFFIX = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or voided a measure."""


def _spice_number(text):
    match = re.fullmatch(rf"({_NUMBER})(meg|mil|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def _transient_stop(lines):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            if len(fields) < 3:
                raise ValueError(f"cannot read the stop time of {line.strip()!r}")
            try:
                return _spice_number(fields[2])
            except ValueError:
                raise ValueError(
                    f"the stop time of {line.strip()!r} must be a plain number "
                    "so that the run can be checked for reaching it"
                ) from None
    return None


def _with_control(deck_text, commands, halt=None):
    lines = deck_text.rstrip().splitlines()
    if any(line.strip().lower().startswith(".control") for line in lines[1:]):
        raise ValueError("the deck has its own .control block; pass its lines as commands")
    if len(lines) > 1 and lines[-1].strip().lower() == ".end":
        lines.pop()
    t_stop = _transient_stop(lines[1:])

    # ngspice cannot stop on, or read, a node that a deck with its own .save lines does not keep
    saves = any(line.strip().lower().startswith(".save") for line in lines[1:])

    def keep(node):
        if saves:
            lines.append(f".save v({node})")

    control = [".control"]
    if halt is not None and halt[0] is None:
        # no condition: the transient runs to its stop, or ends where the abort node rises past its level
        _, _, (node, level) = halt
        if t_stop is None:
            raise ValueError("an abort needs a .tran deck")
        control.append(f"stop when v({node}) > {level:.6g}")
        keep(node)
        control += ["run", "let tayra_halt = time[length(time)-1]", f"let tayra_cut = v({node})[length(time)-1]",
                    f"if tayra_cut > {level:.6g}", f"echo {ABORT_MARKER} $&tayra_halt", "end"]
    elif halt is not None:
        # the transient pauses where the condition first holds, then runs on for the given time or to its stop;
        # where the abort node has risen past its level instead, it ends there
        condition, after, *rest = halt
        abort = rest[0] if rest else None
        if t_stop is None or not after > 0:
            raise ValueError("a halt needs a .tran deck and a positive time after the condition")
        met = re.fullmatch(r"\s*(v\(([\w.#]+)\))\s*>\s*(\S+)\s*", condition)
        if met is None:
            raise ValueError(f"a halt condition must read 'v(node) > level', not {condition!r}")
        control.append(f"stop when {condition}")
        keep(met.group(2))
        if abort is not None:
            node, level = abort
            control += [f"stop when v({node}) > {level:.6g}"]
            keep(node)
        control += ["run", "let tayra_halt = time[length(time)-1]"]
        # the run resumes only where the condition holds at its last point: a transient that the solver gave up
        # short of its stop must end there, and not resume into a run as long as the whole one
        resume = [f"let tayra_met = {met.group(1)}[length(time)-1]",
                  f"if tayra_halt < {t_stop * (1 - 1e-9):.9e}", f"if tayra_met > {met.group(3)}", "delete all",
                  f"let tayra_end = tayra_halt + {after:.9e}", "stop when time > tayra_end", "resume", "end", "end"]
        if abort is not None:
            control += [f"let tayra_cut = v({node})[length(time)-1]", f"if tayra_cut > {level:.6g}",
                        f"echo {ABORT_MARKER} $&tayra_halt", "else", *resume, "end"]
        else:
            control += resume
    else:
        control.append("run")
    if t_stop is not None:
        control.append("let tayra_stop = time[length(time)-1]")
    control.extend(commands)
    if halt is not None and halt[0] is not None:
        control.append(f"echo {HALT_MARKER} $&tayra_halt")
    if t_stop is not None:
        control.append(f"echo {COMPLETE_MARKER} $&tayra_stop")
    else:
        control.append(f"echo {COMPLETE_MARKER}")
    control.extend(["quit", ".endc", ".end"])
    return "\n".join(lines + control) + "\n", t_stop


def _marker_time(log_text, log_path, marker):
    """Time printed after marker on its own line, None where it is missing, and an error where it is repeated or garbled."""
    found = re.findall(rf"^\s*{marker}[ \t]+(\S+)\s*$", log_text, re.MULTILINE)
    if not found:
        return None
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines of {marker} in log {log_path}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"unreadable {marker} {found[0]!r} in log {log_path}") from None


def aborted_at(log_text, log_path):
    """Time at which a halted transient was cut short by its abort node, or None where it was not."""
    return _marker_time(log_text, log_path, ABORT_MARKER)


def halted_at(log_text, log_path):
    """Time at which a halted transient met its condition, or its stop where it never did."""
    halt = _marker_time(log_text, log_path, HALT_MARKER)
    if halt is None:
        raise SimulationError(f"0 lines of {HALT_MARKER} in log {log_path}, not one")
    return halt


def check_log(log_text, log_path, t_stop=None, after=None, abort=False):
    """Raise SimulationError unless the log shows a whole, clean run.

    The run must print the completion marker and, for a transient, the final
    time reached, which must be t_stop. With after, the transient was halted
    where a condition held and run on for that long, so it must reach the
    halt plus after, or t_stop if that comes first. With abort and no after,
    the transient had only an abort node, so it must reach t_stop unless the
    log shows where the node cut it.
    """
    # echo prints six significant digits, so the halt is known to half its last digit
    slack = 0.0
    if abort and after is None:
        if t_stop is None:
            raise SimulationError(f"an aborted run needs the stop of its transient (log {log_path})")
        cut = aborted_at(log_text, log_path)
        if cut is not None:
            t_stop, slack = cut, 10.0 ** (math.floor(math.log10(cut)) - 5) / 2
    elif after is not None:
        if t_stop is None:
            raise SimulationError(f"a halted run needs the stop of its transient (log {log_path})")
        halt = halted_at(log_text, log_path)
        cut = aborted_at(log_text, log_path)
        if cut is not None:
            if abs(cut - halt) > 1e-6 * halt:
                raise SimulationError(f"the run was cut at {cut:.6e} s but halted at {halt:.6e} s (log {log_path})")
            t_stop, slack = cut, 10.0 ** (math.floor(math.log10(cut)) - 5) / 2
        elif halt + after < t_stop:
            t_stop, slack = halt + after, 10.0 ** (math.floor(math.log10(halt)) - 5) / 2
    try:
        measures(log_text)
    except MeasureError as failure:
        raise SimulationError(f"{failure} (log {log_path})") from None

    # ngspice can give up on a vanishing last step once it has reached the stop, after every point was computed
    at_stop = t_stop is not None and any(
        float(match.group(1)) >= t_stop * (1 - 1e-9) for match in map(_TOO_SMALL.search, log_text.splitlines()) if match)
    for line in log_text.splitlines():
        if _RESULT.match(line.strip()):
            continue
        if at_stop and (_TOO_SMALL.search(line) or _ABORTED.search(line)):
            continue
        if any(pattern.search(line) for pattern in _ERROR_LINES):
            raise SimulationError(f"ngspice reported {line.strip()!r} (log {log_path})")

    ends = re.findall(rf"^\s*{COMPLETE_MARKER}(?:[ \t]+(\S+))?\s*$", log_text, re.MULTILINE)
    if not ends:
        raise SimulationError(f"the run never reached its end: no {COMPLETE_MARKER} in log {log_path}")
    if t_stop is not None:
        try:
            reached = float(ends[-1])
        except ValueError:
            raise SimulationError(
                f"the run printed no final time after {COMPLETE_MARKER} (log {log_path})"
            ) from None
        # echo prints six significant digits, so the stop is compared as printed, to half its last digit
        digit = 10.0 ** (math.floor(math.log10(t_stop)) - 5)
        if reached < float(f"{t_stop:.5e}") - digit / 2 - slack:
            raise SimulationError(
                f"the transient stopped at {reached:.6e} s of {t_stop:.6e} s (log {log_path})"
            )


class Cancelled(SimulationError):
    """A run stopped by its bench, because another run showed that its result can no longer count."""


def run(deck_text, folder, name, timeout_s, osdi=BSIMCMG_OSDI, commands=(), executable="ngspice", halt=None, cancel=None,
        usage=None, nice=0):
    """Run an ngspice deck in batch mode in folder and return the log text.

    The deck must hold no .control block. run() ends it with its own: `run`,
    the given commands (e.g. wrdata lines), then an echo of tayra_run_complete
    and the last time point, and `quit`. A run counts as complete only when
    that line is in the log and, for a .tran deck, the last time point is the
    stop time, because the ASAP7 models can abort a transient and still exit
    with code 0. For that check the .tran stop time must be a plain number.
    osdi=None writes no osdi line into .spiceinit. halt is a pair of an
    ngspice stop condition and a time: the transient pauses where the
    condition first holds and ends that much later, or at its stop. A third
    item, a node and a level, ends the transient where the node first rises
    past the level, and the log says so with tayra_aborted_at; with None as
    the condition, the node alone can end the transient before its stop.
    cancel is an event that stops the run and raises Cancelled, usage a
    dictionary that receives the run's processor seconds as cpu_s, and nice
    lowers the run's priority by that much.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, t_stop = _with_control(deck_text, list(commands), halt)

    init = ["set num_threads=1"]
    if osdi is not None:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)

    errors_path = folder / f"{name}.stderr"
    started = time.monotonic()
    with open(errors_path, "w") as errors:
        process = subprocess.Popen([executable, "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder, stdout=subprocess.DEVNULL,
                                   stderr=errors, preexec_fn=(lambda: os.nice(nice)) if nice else None)
        status = None
        while status is None:
            done, status, resources = os.wait4(process.pid, os.WNOHANG)
            if done:
                break
            status = None
            if cancel is not None and cancel.is_set():
                process.kill()
                process.wait()
                raise Cancelled(f"the bench stopped this run (log {log_path})")
            if timeout_s is not None and time.monotonic() - started > timeout_s:
                process.kill()
                process.wait()
                raise SimulationError(f"ngspice ran past the {timeout_s} s timeout (log {log_path})")
            time.sleep(POLL)
        # the status is taken here, so the process object must not wait for it again
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime

    log_text = log_path.read_text(errors="replace") if log_path.exists() else ""
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with code {process.returncode} (log {log_path})")
    stderr = errors_path.read_text(errors="replace")
    abort_only = halt is not None and halt[0] is None
    check_log(log_text + "\n" + stderr, log_path, t_stop, None if halt is None or abort_only else halt[1], abort=abort_only)
    return log_text


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": ..., name: ...} arrays.

    Both layouts are read: the default one with a time column before each
    vector, and the one of `set wr_singlescale` with a single time column.
    A `set wr_vecnames` header line is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct, nonempty and not 'time', got {names}")
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} does not exist")

    rows = []
    columns = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields[0].lower() == "time":
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if columns is None:
            columns = len(row)
            if columns not in (2 * len(names), len(names) + 1):
                raise MeasureError(
                    f"{path}: {columns} columns do not fit {len(names)} vectors "
                    f"({2 * len(names)} with a time column each, {len(names) + 1} with one)"
                )
        elif len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"wrdata file {path} holds no data")

    table = np.array(rows)
    if columns == 2 * len(names):
        times = table[:, 0::2]
        values = table[:, 1::2]
        if not np.array_equal(times, np.repeat(times[:, :1], len(names), axis=1)):
            raise MeasureError(f"{path}: the time columns differ between vectors")
    else:
        values = table[:, 1:]
    # a vanishing last step repeats a time in wrdata's precision, and its later sample is kept
    kept = np.append(table[1:, 0] != table[:-1, 0], True)
    data = {"time": table[kept, 0]}
    for index, name in enumerate(names):
        data[name] = values[kept, index]
    return data


def measures(log_text):
    """The .meas results of an ngspice log as {name: value}; a failed measure raises MeasureError."""
    failed = []
    results = {}
    in_section = False
    for line in log_text.splitlines():
        stripped = line.strip()
        match = _FAILED.match(line) or _FAILED_VALUE.match(stripped)
        if match:
            failed.append(match.group(1))
            continue
        if "Measurements for" in line:
            in_section = True
            continue
        if not in_section or not stripped:
            continue
        match = _RESULT.match(stripped)
        if match:
            results[match.group(1)] = float(match.group(2))
        elif not (line[0].isspace() or stripped.lower().startswith(("error", "warning"))):
            in_section = False
    if failed:
        raise MeasureError(f"measure failed: {', '.join(failed)}")
    return results
