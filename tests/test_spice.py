import numpy as np
import pytest

from tayra.measure import MeasureError
from tayra.spice import SimulationError, _with_control, check_log, measures, read_wrdata, run

RC_DECK = """tiny rc bench
V1 in 0 pulse(0 0.7 100p 10p 10p 500p 1n)
V2 dc 0 1
R1 in out 1k
C1 out 0 100f
R2 dc 0 1k
.options method=trap
.tran 1p 1n
.meas tran idc avg i(V2) from=0 to=1n
.meas tran half when v(out)=0.35 rise=1
.end
"""

GOOD_LOG = """
Circuit: tiny rc bench

  Measurements for Transient Analysis

idc                 =  -1.000000e-03 from=  0.000000e+00 to=  1.000000e-09
half                =  1.789000e-10

tayra_run_complete 1E-09
"""

FAILED_LOG = """
  Measurements for Transient Analysis

Error: measure  late  trig(TRIG) : out of interval
 .meas tran late trig v(out) val=0.9 rise=1 targ v(out) val=0.35 fall=1 failed!

idc                 =  -1.000000e-03 from=  0.000000e+00 to=  1.000000e-09

tayra_run_complete 1E-09
"""


def fake_ngspice(folder, body):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


# run on ngspice

def test_run_tiny_deck(tmp_path):
    log = run(RC_DECK, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(in) v(out)"])
    assert measures(log)["idc"] == pytest.approx(-1e-3, rel=1e-6)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"

    data = read_wrdata(tmp_path / "rc.txt", ["in", "out"])
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.interp(50e-12, data["time"], data["in"]) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(400e-12, data["time"], data["in"]) == pytest.approx(0.7, abs=1e-9)
    assert np.interp(400e-12, data["time"], data["out"]) == pytest.approx(0.663, abs=0.005)
    assert measures(log)["half"] == pytest.approx(105e-12 + 100e-12 * np.log(2), abs=2e-12)


def test_run_writes_osdi_line(tmp_path):
    with pytest.raises(SimulationError, match="nokit"):
        run(RC_DECK, tmp_path, "rc", 20, osdi="/opt/pdk/nokit/bsimcmg.osdi")
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1",
        "osdi /opt/pdk/nokit/bsimcmg.osdi",
    ]


def test_run_failed_measure_raises(tmp_path):
    deck = RC_DECK.replace(".end", ".meas tran never when v(out)=0.9 rise=1\n.end")
    with pytest.raises(SimulationError, match=r"never.*rc\.log"):
        run(deck, tmp_path, "rc", 20, osdi=None)


def test_run_missing_vector_raises(tmp_path):
    with pytest.raises(SimulationError, match="no such vector"):
        run(RC_DECK, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(nothere)"])


def test_run_refuses_own_control_block(tmp_path):
    deck = RC_DECK.replace(".end", ".control\nrun\n.endc\n.end")
    with pytest.raises(ValueError, match="control"):
        run(deck, tmp_path, "rc", 20, osdi=None)


# run on a stand-in executable

def test_run_without_marker_raises(tmp_path):
    executable = fake_ngspice(tmp_path, 'echo "No. of Data Rows : 12" > "$4"')
    with pytest.raises(SimulationError, match=r"never reached its end.*rc\.log"):
        run(RC_DECK, tmp_path, "rc", 20, osdi=None, executable=executable)


def test_run_stopped_early_raises(tmp_path):
    executable = fake_ngspice(tmp_path, 'echo "tayra_run_complete 4.2E-10" > "$4"')
    with pytest.raises(SimulationError, match="stopped at 4.2"):
        run(RC_DECK, tmp_path, "rc", 20, osdi=None, executable=executable)


def test_run_nonzero_exit_raises(tmp_path):
    executable = fake_ngspice(tmp_path, 'echo "tayra_run_complete 1E-09" > "$4"\nexit 1')
    with pytest.raises(SimulationError, match=r"code 1.*rc\.log"):
        run(RC_DECK, tmp_path, "rc", 20, osdi=None, executable=executable)


def test_run_timeout_raises(tmp_path):
    executable = fake_ngspice(tmp_path, "exec sleep 30")
    with pytest.raises(SimulationError, match="timeout"):
        run(RC_DECK, tmp_path, "rc", 0.3, osdi=None, executable=executable)


# log checks

def test_check_log_accepts_clean_run():
    check_log(GOOD_LOG, "rc.log", 1e-9)


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 a b inv",
        "ERROR: circuit not parsed.",
        "Fatal error: out of memory",
        "doAnalyses: TRAN:  Timestep too small; time = 2.3e-10, timestep = 1.25e-22: trouble with node \"x\"",
        "run simulation(s) aborted",
        "Error: no such vector v(x)",
        "Unable to open rc.txt for writing",
    ],
)
def test_check_log_error_lines_raise(line):
    with pytest.raises(SimulationError, match="rc.log"):
        check_log(GOOD_LOG.replace("half ", line + "\nhalf "), "rc.log", 1e-9)


def test_check_log_accepts_a_last_step_failure_at_the_stop():
    end = "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with node \"x\"\n\nrun simulation(s) aborted\n"
    check_log(GOOD_LOG.replace("tayra_run_complete", end + "tayra_run_complete"), "rc.log", 1e-9)
    early = end.replace("time = 1e-09", "time = 9.9e-10")
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log(GOOD_LOG.replace("tayra_run_complete", early + "tayra_run_complete"), "rc.log", 1e-9)
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log(GOOD_LOG.replace("tayra_run_complete", end + "tayra_run_complete"), "rc.log", None)
    with pytest.raises(SimulationError, match="unknown subckt"):
        check_log(GOOD_LOG.replace("tayra_run_complete", end + "Error: unknown subckt x1\ntayra_run_complete"), "rc.log", 1e-9)


def test_check_log_failed_measure_raises():
    with pytest.raises(SimulationError, match="late"):
        check_log(FAILED_LOG, "rc.log", 1e-9)


def test_check_log_without_marker_raises():
    with pytest.raises(SimulationError, match="never reached its end"):
        check_log(GOOD_LOG.replace("tayra_run_complete 1E-09", ""), "rc.log", 1e-9)


def test_check_log_early_stop_raises():
    with pytest.raises(SimulationError, match="stopped"):
        check_log(GOOD_LOG, "rc.log", 2e-9)


def test_check_log_measure_named_error_passes():
    check_log(GOOD_LOG.replace("half ", "error"), "rc.log", 1e-9)


# measures

def test_measures_reads_results():
    assert measures(GOOD_LOG) == {"idc": -1e-3, "half": 1.789e-10}


def test_measures_failed_raises():
    with pytest.raises(MeasureError, match="late"):
        measures(FAILED_LOG)
    with pytest.raises(MeasureError, match="late"):
        measures(GOOD_LOG.replace("half                =  1.789000e-10", "late = failed"))


# wrdata

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_pairs(tmp_path):
    path = write(
        tmp_path / "pairs.txt",
        " 0.0e+00  1.0e+00  0.0e+00 -2.0e+00\n"
        " 1.0e-12  3.0e+00  1.0e-12 -4.0e+00\n"
        " 2.0e-12  5.0e+00  2.0e-12 -6.0e+00\n",
    )
    data = read_wrdata(path, ["ref", "fb"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["ref"].tolist() == [1.0, 3.0, 5.0]
    assert data["fb"].tolist() == [-2.0, -4.0, -6.0]


def test_read_wrdata_single_scale_with_names(tmp_path):
    path = write(
        tmp_path / "single.txt",
        " time            v(ref)          v(fb)\n"
        " 0.0e+00  1.0e+00 -2.0e+00\n"
        " 1.0e-12  3.0e+00 -4.0e+00\n",
    )
    data = read_wrdata(path, ["ref", "fb"])
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["ref"].tolist() == [1.0, 3.0]
    assert data["fb"].tolist() == [-2.0, -4.0]


def test_read_wrdata_repeated_time_keeps_the_later_sample(tmp_path):
    path = write(
        tmp_path / "repeat.txt",
        " 0.0e+00  1.0e+00  0.0e+00 -2.0e+00\n"
        " 1.0e-12  3.0e+00  1.0e-12 -4.0e+00\n"
        " 1.0e-12  5.0e+00  1.0e-12 -6.0e+00\n"
        " 0.5e-12  7.0e+00  0.5e-12 -8.0e+00\n",
    )
    data = read_wrdata(path, ["ref", "fb"])
    assert data["time"].tolist() == [0.0, 1e-12, 0.5e-12]
    assert data["ref"].tolist() == [1.0, 5.0, 7.0]
    assert data["fb"].tolist() == [-2.0, -6.0, -8.0]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n\n", "no data"),
        (" 0.0 1.0 0.0\n 1.0 2.0 oops\n", "not numeric"),
        (" 0.0 1.0 0.0 2.0\n simulation interrupted\n", "not numeric"),
        (" 0.0 1.0 0.0 2.0 5.0\n", "columns"),
        (" 0.0 1.0 0.0 2.0\n 1.0 2.0 1.0\n", "columns"),
        (" 0.0 1.0 0.0 2.0\n 1.0 2.0 1.5 3.0\n", "time columns differ"),
    ],
)
def test_read_wrdata_garbled_raises(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasureError, match=message) as failure:
        read_wrdata(path, ["ref", "fb"])
    assert str(path) in str(failure.value)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="does not exist") as failure:
        read_wrdata(tmp_path / "absent.txt", ["ref"])
    assert "absent.txt" in str(failure.value)


def test_stop_compared_as_printed():
    # a stop off the picosecond grid prints rounded to six digits, one step short does not
    check_log(GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_run_complete 1.86648E-07"), "rc.log", 1.866484e-07)
    check_log(GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_run_complete 1.86649E-07"), "rc.log", 1.866486e-07)
    with pytest.raises(SimulationError):
        check_log(GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_run_complete 1.86644E-07"), "rc.log", 1.866484e-07)
    with pytest.raises(SimulationError):
        check_log(GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_run_complete 1.86647E-07"), "rc.log", 1.866484e-07)


# halted transients

HALT_DECK = """halted rc bench
V1 in 0 pulse(0 0.7 100p 10p 10p 500p 1n)
V2 flag 0 pwl(0 0 {flag} 0 {rise} 0.7)
R1 in out 1k
C1 out 0 100f
.tran 1p 4n 0 1p
.end
"""


@pytest.mark.parametrize("flag, end", [(1.5e-9, 2.005e-9), (3.8e-9, 4e-9), (5e-9, 4e-9)])
def test_run_halts_where_the_condition_holds(tmp_path, flag, end):
    deck = HALT_DECK.format(flag=f"{flag:g}", rise=f"{flag + 10e-12:g}")
    log = run(deck, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(out)"], halt=("v(flag) > 0.35", 0.5e-9))
    data = read_wrdata(tmp_path / "rc.txt", ["out"])
    assert data["time"][-1] == pytest.approx(end, abs=2e-12)
    assert "tayra_halted_at" in log


ABORT_DECK = HALT_DECK.replace("R1 in out 1k", "V3 cut 0 pwl(0 0 {cut} 0 {cut_rise} 0.7)\nR1 in out 1k")


@pytest.mark.parametrize("saved", [False, True])
@pytest.mark.parametrize("flag, cut, end, aborted", [(1.5e-9, 3e-9, 2.005e-9, False), (2.5e-9, 1e-9, 1.005e-9, True)])
def test_run_aborts_where_its_node_rises_first(tmp_path, flag, cut, end, aborted, saved):
    deck = ABORT_DECK.format(flag=f"{flag:g}", rise=f"{flag + 10e-12:g}", cut=f"{cut:g}", cut_rise=f"{cut + 10e-12:g}")
    if saved:
        # a deck that saves only the vectors it reads, the halt's among them, still gets the abort node saved
        deck = deck.replace(".end", ".save v(out) v(flag)\n.end")
    log = run(deck, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(out)"],
              halt=("v(flag) > 0.35", 0.5e-9, ("cut", 0.35)))
    data = read_wrdata(tmp_path / "rc.txt", ["out"])
    assert data["time"][-1] == pytest.approx(end, abs=2e-12)
    assert ("tayra_aborted_at" in log) == aborted


def test_check_log_abort_line_must_match_the_halt():
    cut = GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_halted_at 4E-10\ntayra_aborted_at 4E-10\ntayra_run_complete 4E-10")
    check_log(cut, "rc.log", 1e-9, 0.2e-9)
    with pytest.raises(SimulationError, match="cut at"):
        check_log(cut.replace("tayra_aborted_at 4E-10", "tayra_aborted_at 3E-10"), "rc.log", 1e-9, 0.2e-9)
    with pytest.raises(SimulationError, match="tayra_aborted_at"):
        check_log(cut.replace("tayra_aborted_at 4E-10", "tayra_aborted_at soon"), "rc.log", 1e-9, 0.2e-9)
    with pytest.raises(SimulationError, match="stopped at"):
        check_log(cut.replace("tayra_run_complete 4E-10", "tayra_run_complete 2E-10"), "rc.log", 1e-9, 0.2e-9)


def test_check_log_halted_short_of_its_end_raises():
    halted = GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_halted_at 4E-10\ntayra_run_complete 5.5E-10")
    check_log(halted.replace("5.5E-10", "6.0001E-10"), "rc.log", 1e-9, 0.2e-9)
    with pytest.raises(SimulationError, match="stopped at 5.5"):
        check_log(halted, "rc.log", 1e-9, 0.2e-9)
    with pytest.raises(SimulationError, match="stopped at 5.5"):
        check_log(halted, "rc.log", 1e-9, 0.8e-9)
    with pytest.raises(SimulationError, match="stop of its transient"):
        check_log(halted, "rc.log", None, 0.2e-9)


@pytest.mark.parametrize("line", ["", "tayra_halted_at later\n", "tayra_halted_at 4E-10\ntayra_halted_at 4E-10\n"])
def test_check_log_halt_line_missing_or_garbled_raises(line):
    log = GOOD_LOG.replace("tayra_run_complete", line + "tayra_run_complete")
    with pytest.raises(SimulationError, match="tayra_halted_at"):
        check_log(log, "rc.log", 1e-9, 0.2e-9)


def test_halted_run_resumes_only_where_its_condition_holds_at_the_last_point():
    # a transient that the solver gave up short of its stop, with the condition false there, must not resume
    deck, _ = _with_control(HALT_DECK.format(flag="1.5e-9", rise="1.51e-9"), ["wrdata rc.txt v(out)"],
                            ("v(flag) > 0.35", 0.5e-9))
    lines = [line.strip() for line in deck.splitlines()]
    met = lines.index("let tayra_met = v(flag)[length(time)-1]")
    assert lines[met + 1].startswith("if tayra_halt < ")
    assert lines[met + 2] == "if tayra_met > 0.35"
    assert lines.index("resume") > met + 2
    assert lines[lines.index("resume") + 1:lines.index("resume") + 3] == ["end", "end"]


@pytest.mark.parametrize("condition", ["v(flag) < 0.35", "time > 1n", "v(flag) > "])
def test_halt_condition_other_than_a_node_above_a_level_raises(condition):
    with pytest.raises(ValueError, match="halt condition"):
        _with_control(HALT_DECK.format(flag="1.5e-9", rise="1.51e-9"), [], (condition, 0.5e-9))


# abort node alone, cancelled runs, processor time and priority

@pytest.mark.parametrize("cut, end, aborted", [(9e-9, 4e-9, False), (1e-9, 1.005e-9, True)])
def test_run_with_an_abort_node_alone(tmp_path, cut, end, aborted):
    deck = ABORT_DECK.format(flag="9e-9", rise="9.01e-9", cut=f"{cut:g}", cut_rise=f"{cut + 10e-12:g}")
    log = run(deck, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(out)"], halt=(None, None, ("cut", 0.35)))
    data = read_wrdata(tmp_path / "rc.txt", ["out"])
    assert data["time"][-1] == pytest.approx(end, abs=2e-12)
    assert ("tayra_aborted_at" in log) == aborted
    assert "tayra_halted_at" not in log


def test_check_log_with_an_abort_node_alone_needs_the_stop_or_the_cut():
    check_log(GOOD_LOG, "rc.log", 1e-9, abort=True)
    short = GOOD_LOG.replace("tayra_run_complete 1E-09", "tayra_run_complete 4E-10")
    with pytest.raises(SimulationError, match="stopped at 4"):
        check_log(short, "rc.log", 1e-9, abort=True)
    check_log(short.replace("tayra_run_complete", "tayra_aborted_at 4E-10\ntayra_run_complete"), "rc.log", 1e-9, abort=True)
    with pytest.raises(SimulationError, match="stopped at 4"):
        check_log(short.replace("tayra_run_complete", "tayra_aborted_at 6E-10\ntayra_run_complete"), "rc.log", 1e-9, abort=True)


def test_run_cancelled_stops_ngspice(tmp_path):
    import threading
    import time

    from tayra.spice import Cancelled

    executable = fake_ngspice(tmp_path, "exec sleep 30")
    cancel = threading.Event()
    threading.Timer(0.3, cancel.set).start()
    started = time.monotonic()
    with pytest.raises(Cancelled, match="stopped this run"):
        run(RC_DECK, tmp_path, "rc", 20, osdi=None, executable=executable, cancel=cancel)
    assert time.monotonic() - started < 5


def test_run_reports_processor_time_and_lowers_priority(tmp_path):
    body = ('nice > niceness.txt\n'
            'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\n'
            'echo "tayra_run_complete 1E-09" > "$4"')
    executable = fake_ngspice(tmp_path, body)
    usage = {}
    run(RC_DECK, tmp_path, "rc", 20, osdi=None, executable=executable, usage=usage, nice=3)
    import os
    assert int((tmp_path / "niceness.txt").read_text()) == os.nice(0) + 3
    assert 0.05 < usage["cpu_s"] < 20


def test_run_halts_on_a_node_that_the_deck_does_not_save(tmp_path):
    # a deck that saves only the vectors it reads still gets the halt's node saved, or ngspice never stops on it
    deck = HALT_DECK.format(flag="1.5e-9", rise="1.51e-9").replace(".end", ".save v(out)\n.end")
    log = run(deck, tmp_path, "rc", 20, osdi=None, commands=["wrdata rc.txt v(out)"], halt=("v(flag) > 0.35", 0.5e-9))
    data = read_wrdata(tmp_path / "rc.txt", ["out"])
    assert data["time"][-1] == pytest.approx(2.005e-9, abs=2e-12)
    assert "no such node" not in log
