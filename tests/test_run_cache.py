import json
import os
import subprocess
import threading
import time

import numpy as np
import pytest

from test_spice import fake_ngspice

from tayra import run_cache
from tayra.run_cache import CacheError, deck_key
from tayra.spice import Cancelled, SimulationError, read_wrdata

CELL = """* the cell of bench {bench}
.subckt rc in out
R1 in out 1k
C1 out 0 100f
.ends
"""


def deck(include, title="tiny rc bench"):
    return f"""{title}
.include {include}
V1 in 0 pulse(0 0.7 100p 10p 10p 500p 1n)
X1 in out rc
.options method=trap
.tran 1p 1n
.end
"""


def cell(folder, bench="loop", resistor="1k"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(CELL.format(bench=bench).replace("1k", resistor))
    return path


COMMANDS = ["wrdata rc.data v(out)"]


# the key

def test_key_ignores_folders_and_comments_and_follows_content(tmp_path):
    loop = deck(cell(tmp_path / "loop", "loop"))
    model = deck(cell(tmp_path / "model", "model"))
    assert deck_key(loop, COMMANDS, osdi=None) == deck_key(model, COMMANDS, osdi=None)
    # a resistor, a command, the title or the program changes the key
    other = deck(cell(tmp_path / "other", "loop", resistor="2k"))
    assert deck_key(other, COMMANDS, osdi=None) != deck_key(loop, COMMANDS, osdi=None)
    assert deck_key(loop, ["wrdata rc.data v(in)"], osdi=None) != deck_key(loop, COMMANDS, osdi=None)
    assert deck_key(deck(tmp_path / "loop" / "cells.spice", "other title"), COMMANDS, osdi=None) != deck_key(loop, COMMANDS, osdi=None)
    assert deck_key(loop, COMMANDS, osdi=None, executable="sh") != deck_key(loop, COMMANDS, osdi=None)
    # an OSDI model is keyed by its content
    model_file = tmp_path / "model.osdi"
    model_file.write_bytes(b"one")
    first = deck_key(loop, COMMANDS, osdi=model_file)
    model_file.write_bytes(b"two")
    assert deck_key(loop, COMMANDS, osdi=model_file) != first


def test_key_follows_nested_includes_and_lib_sections(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text(".param r=1k\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f".include {inner}\n.lib {inner} tt\n")
    first = deck_key(deck(outer), COMMANDS, osdi=None)
    assert deck_key(deck(outer).replace(".include", "* .include", 1).replace("* .include", ".include"), COMMANDS, osdi=None) == first
    time.sleep(0.01)
    inner.write_text(".param r=2k\n")
    assert deck_key(deck(outer), COMMANDS, osdi=None) != first
    outer.write_text(f".lib {inner} ff\n")
    assert deck_key(deck(outer), COMMANDS, osdi=None) != first


def test_key_reads_a_library_file_with_sections(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param r=1k\n.endl tt\n.lib ff\n.param r=900\n.endl ff\n")
    first = deck_key(f"title\n.lib {library} tt\n.end\n", COMMANDS, osdi=None)
    assert deck_key(f"title\n.lib {library} ff\n.end\n", COMMANDS, osdi=None) != first
    time.sleep(0.01)
    library.write_text(".lib tt\n.param r=1.1k\n.endl tt\n.lib ff\n.param r=900\n.endl ff\n")
    assert deck_key(f"title\n.lib {library} tt\n.end\n", COMMANDS, osdi=None) != first


def test_key_reads_a_relative_include_in_the_runs_folder(tmp_path):
    # the same relative name in two run folders names two files
    text = deck("cells.spice")
    cell(tmp_path / "one", resistor="1k")
    cell(tmp_path / "two", resistor="2k")
    assert deck_key(text, COMMANDS, osdi=None, base=tmp_path / "one") != deck_key(text, COMMANDS, osdi=None, base=tmp_path / "two")
    cache = tmp_path / "cache"
    run_cache.run(text, tmp_path / "one", "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    run_cache.run(text, tmp_path / "two", "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    assert not list((tmp_path / "two").glob("*.cached.txt"))
    assert len([path for path in cache.iterdir() if path.is_dir()]) == 2


def test_key_fails_on_a_missing_include_or_an_unread_line(tmp_path):
    with pytest.raises(CacheError, match="does not exist"):
        deck_key(deck(tmp_path / "none.spice"), COMMANDS, osdi=None)
    with pytest.raises(CacheError, match="include line"):
        deck_key("title\n.include a b c\n.end\n", COMMANDS, osdi=None)
    with pytest.raises(CacheError, match="not on PATH"):
        deck_key(deck(cell(tmp_path / "a")), COMMANDS, osdi=None, executable="nokit-ngspice")


# runs on ngspice

def test_second_bench_takes_the_first_ones_result(tmp_path):
    cache = tmp_path / "cache"
    loop = tmp_path / "loop"
    log = run_cache.run(deck(cell(loop, "loop")), loop, "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    assert "tayra_run_complete" in log
    assert not list(loop.glob("*.cached.txt"))
    published = [path for path in cache.iterdir() if path.is_dir()]
    assert len(published) == 1 and not list(cache.glob("*.claim"))

    # the model bench's deck names its own folder and comment; ngspice must not run again
    model = tmp_path / "model"
    refuse = fake_ngspice(tmp_path, "exit 3")
    with pytest.raises(SimulationError):
        run_cache.run(deck(cell(model, "model")), model, "rc", ["rc.data"], COMMANDS, osdi=None, executable=refuse)
    again = run_cache.run(deck(cell(model, "model")), model, "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    assert again == log
    ours = read_wrdata(model / "rc.data", ["v(out)"])
    theirs = read_wrdata(loop / "rc.data", ["v(out)"])
    assert np.array_equal(ours["v(out)"], theirs["v(out)"])
    note = (model / "rc.cached.txt").read_text()
    assert str(loop.resolve()) in note and "not simulated here" in note


def test_no_cache_without_the_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(run_cache.VARIABLE, raising=False)
    assert run_cache.root() is None
    assert run_cache.root({run_cache.VARIABLE: "build/x"}) == (run_cache.Path.cwd() / "build/x").resolve()
    folder = tmp_path / "loop"
    run_cache.run(deck(cell(folder)), folder, "rc", ["rc.data"], COMMANDS, osdi=None)
    assert (folder / "rc.data").is_file() and not list(folder.glob("*.cached.txt"))


def test_a_failed_run_publishes_nothing_and_frees_its_claim(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "loop"
    failing = fake_ngspice(tmp_path, "exit 3")
    with pytest.raises(SimulationError, match="code 3"):
        run_cache.run(deck(cell(folder)), folder, "rc", ["rc.data"], COMMANDS, osdi=None, executable=failing, cache=cache)
    assert list(cache.iterdir()) == []


def test_a_published_result_that_lacks_an_output_fails(tmp_path):
    cache = tmp_path / "cache"
    loop = tmp_path / "loop"
    text = deck(cell(loop))
    run_cache.run(text, loop, "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    key = deck_key(text, COMMANDS, osdi=None)
    (cache / key / "rc.data").unlink()
    with pytest.raises(CacheError, match="lacks its output rc.data"):
        run_cache.run(text, tmp_path / "model", "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)


# claims

def publish_later(cache, key, origin, delay):
    def publish():
        time.sleep(delay)
        staging = cache / "staging"
        staging.mkdir()
        (staging / "rc.data").write_text("0 1\n")
        (staging / run_cache.LOG).write_text("published log\n")
        (staging / run_cache.ORIGIN).write_text(f"{origin}\n")
        os.rename(staging, cache / key)
    thread = threading.Thread(target=publish)
    thread.start()
    return thread


def claim(cache, key, pid, nice):
    cache.mkdir(parents=True, exist_ok=True)
    (cache / f"{key}.claim").write_text(json.dumps({"pid": pid, "nice": nice}))


def test_a_bench_waits_for_a_claim_at_its_own_priority(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "model"
    refuse = fake_ngspice(tmp_path, "exit 3")
    text = deck(cell(folder))
    key = deck_key(text, COMMANDS, osdi=None, executable=refuse)
    claim(cache, key, os.getpid(), os.getpriority(os.PRIO_PROCESS, 0))
    thread = publish_later(cache, key, tmp_path / "loop", 1.0)
    started = time.monotonic()
    log = run_cache.run(text, folder, "rc", ["rc.data"], COMMANDS, osdi=None, executable=refuse, cache=cache)
    thread.join()
    assert log == "published log\n" and time.monotonic() - started > 0.9
    assert (folder / "rc.data").read_text() == "0 1\n"


def test_a_bench_runs_its_own_copy_beside_a_lower_priority_claim(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "loop"
    text = deck(cell(folder))
    key = deck_key(text, COMMANDS, osdi=None)
    claim(cache, key, os.getpid(), os.getpriority(os.PRIO_PROCESS, 0) + 10)
    log = run_cache.run(text, folder, "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache)
    assert "tayra_run_complete" in log and (cache / key).is_dir()
    # the claim is the other run's, and stays
    assert (cache / f"{key}.claim").is_file()


def test_a_claim_whose_process_has_gone_is_removed(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "model"
    text = deck(cell(folder))
    key = deck_key(text, COMMANDS, osdi=None)
    gone = subprocess.Popen(["true"])
    gone.wait()
    claim(cache, key, gone.pid, 0)
    log = run_cache.run(text, folder, "rc", ["rc.data"], COMMANDS, osdi=None, cache=cache, nice=5)
    assert "tayra_run_complete" in log and not (cache / f"{key}.claim").exists()


def test_a_run_stops_once_another_publishes_its_key(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "model"
    slow = fake_ngspice(tmp_path, "exec sleep 30")
    text = deck(cell(folder))
    key = deck_key(text, COMMANDS, osdi=None, executable=slow)
    thread = publish_later(cache, key, tmp_path / "loop", 0.5)
    started = time.monotonic()
    log = run_cache.run(text, folder, "rc", ["rc.data"], COMMANDS, osdi=None, executable=slow, cache=cache)
    thread.join()
    assert log == "published log\n" and time.monotonic() - started < 5
    assert not (cache / f"{key}.claim").exists()


def test_the_benchs_own_cancel_still_stops_a_run(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "loop"
    slow = fake_ngspice(tmp_path, "exec sleep 30")
    cancel = threading.Event()
    threading.Timer(0.3, cancel.set).start()
    with pytest.raises(Cancelled):
        run_cache.run(deck(cell(folder)), folder, "rc", ["rc.data"], COMMANDS, osdi=None, executable=slow, cache=cache,
                      cancel=cancel)
    assert [path for path in cache.iterdir()] == []
