import sys

from tayra import follow


def test_follow_prints_stage_lines_and_returns_the_code(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(follow, "POLL", 0.1)
    script = ("import pathlib, sys, time\n"
              f"folder = pathlib.Path({str(tmp_path / 'run')!r})\n"
              "folder.mkdir()\n"
              "(folder / 'progress.log').write_text('[  0.0 min] block runs\\n[  0.1 min] loop run\\n')\n"
              "time.sleep(0.3)\n"
              "sys.exit(3)\n")
    assert follow.main([str(tmp_path), "--", sys.executable, "-c", script]) == 3
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["run: [  0.0 min] block runs", "run: [  0.1 min] loop run"]


def test_follow_needs_a_command():
    try:
        follow.main(["folder"])
    except SystemExit as stop:
        assert "usage" in str(stop)
    else:
        raise AssertionError("follow ran without a command")
