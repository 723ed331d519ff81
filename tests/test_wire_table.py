import pytest

from tayra import wire_table
from tayra.wire_table import MissingFigure, build, read_configuration, read_values

LIMITS = """
kind = "models"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, wire_cap = 0.15e-15}

[[corner]]
name = "ss_0p665v_125c"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.15, cscale = 1.15, wire_cap = 0.15e-15}

[[spec]]
name = "range_high"
figure = "range.f_high_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "jitter"
figure = "jitter.jitter_rms_ps"
max = 4
unit = "ps"
corners = ["ss_0p665v_125c"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt_0p70v_25c"]
"""

PROJECT = """
include = "limits.toml"

[[bench]]
name = "range"
command = "python3 -m tayra.bench range"

[[bench]]
name = "logic"
command = "python3 -m tayra.logic_bench"
no_corners = "RTL simulation has no process, supply or temperature"

[[spec]]
name = "band_step"
figure = "range.band_step_max_pct"
max = 7.5
unit = "%"

[[fault]]
patch = "tests/faults/nokit.patch"
fails = "spec:band_step"
"""

HEADER = "row,where,value,unit,netlist\n"

BASE = HEADER + """range_high,tt_0p70v_25c,5.5,GHz,schematic
range_high,ss_0p665v_125c,4.6,GHz,schematic
jitter,ss_0p665v_125c,3.5,ps,schematic
logic_bench,tt_0p70v_25c,0.0,,configured
band_step,tt_0p70v_25c,5.9,%,schematic
band_step,ss_0p665v_125c,6.4,%,schematic
"""

DOUBLED = HEADER + """range_high,tt_0p70v_25c wire_cap=3e-16,5.1,GHz,schematic
range_high,ss_0p665v_125c wire_cap=3e-16,3.9,GHz,schematic
jitter,ss_0p665v_125c wire_cap=3e-16,4.25,ps,schematic
band_step,tt_0p70v_25c wire_cap=3e-16,6.0,%,schematic
band_step,ss_0p665v_125c wire_cap=3e-16,6.9,%,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "project.toml").write_text(PROJECT)
    (tmp_path / "base.csv").write_text(BASE)
    (tmp_path / "doubled.csv").write_text(DOUBLED)
    return tmp_path


def tables(folder, base=None, doubled=None):
    configuration = read_configuration(folder / "project.toml", folder)
    base = read_values(folder / "base.csv", None) if base is None else base
    doubled = read_values(folder / "doubled.csv", 0.3e-15) if doubled is None else doubled
    return configuration, base, doubled


def test_configuration_rows_corners_and_left_out(project):
    configuration, _, _ = tables(project)
    assert [row.name for row in configuration.rows] == ["range_high", "jitter", "logic_bench", "band_step"]
    assert configuration.corners == {"tt_0p70v_25c": 0.15e-15, "ss_0p665v_125c": 0.15e-15}
    assert configuration.left_out == {"logic": "RTL simulation has no process, supply or temperature"}
    assert configuration.benches == ["range"]
    assert configuration.faults == 1


def test_min_row_margin_and_miss(project):
    lines = {line.row.name: line for line in build(*tables(project), no_figure={})}
    high = lines["range_high"]
    assert high.cells == ["5.5 (+1.5)", "5.1 (+1.1)", "4.6 (+0.6)", "3.9 (-0.1)"]
    (corner, before, after, value), = high.missed()
    assert corner == "ss_0p665v_125c"
    assert before == pytest.approx(0.6)
    assert after == pytest.approx(-0.1)
    assert value == 3.9


def test_max_row_margin_and_loss(project):
    lines = {line.row.name: line for line in build(*tables(project), no_figure={})}
    step = lines["band_step"]
    assert step.cells == ["5.9 (+1.6)", "6 (+1.5)", "6.4 (+1.1)", "6.9 (+0.6)"]
    assert step.missed() == []
    assert [change[0] for change in step.losses()] == ["tt_0p70v_25c", "ss_0p665v_125c"]

    # the ss jitter row is missed at 0.3 fF only, and shows ss alone
    jitter = lines["jitter"]
    assert jitter.cells == ["", "", "3.5 (+0.5)", "4.25 (-0.25)"]
    assert jitter.missed()[0][2] == pytest.approx(-0.25)


def test_left_out_bench_shows_base_alone(project):
    lines = {line.row.name: line for line in build(*tables(project), no_figure={})}
    assert lines["logic_bench"].cells == ["0 (+0)", "not run", "", ""]


def test_missing_row_fails(project):
    configuration, base, doubled = tables(project)
    del doubled[("band_step", "ss_0p665v_125c")]
    with pytest.raises(MissingFigure, match="band_step at ss_0p665v_125c"):
        build(configuration, base, doubled, no_figure={})


def test_missing_row_with_reason_is_listed(project):
    configuration, base, doubled = tables(project)
    del doubled[("band_step", "ss_0p665v_125c")]
    lines = {line.row.name: line for line in build(configuration, base, doubled, {"band_step": "no operating point"})}
    assert lines["band_step"].cells[3] == "no figure"


def test_missing_file_fails(project):
    with pytest.raises(FileNotFoundError):
        read_values(project / "nothing.csv", None)


def test_garbled_value_and_wrong_load_fail(project):
    (project / "garbled.csv").write_text(HEADER + "range_high,tt_0p70v_25c,fast,GHz,schematic\n")
    with pytest.raises(ValueError, match="value"):
        read_values(project / "garbled.csv", None)
    with pytest.raises(ValueError, match="wire_cap"):
        read_values(project / "doubled.csv", 0.15e-15)
    with pytest.raises(ValueError, match="settings"):
        read_values(project / "doubled.csv", None)


def test_unit_mismatch_fails(project):
    (project / "doubled.csv").write_text(DOUBLED.replace("5.1,GHz", "5100,MHz"))
    with pytest.raises(ValueError, match="MHz"):
        build(*tables(project), no_figure={})


def command_line(project, *extra):
    return [
        "--base", str(project / "base.csv"),
        "--doubled", str(project / "doubled.csv"),
        "--wire-cap", "0.3e-15",
        "--commit", "1234567",
        "--config", str(project / "project.toml"),
        "--root", str(project),
        *extra,
    ]


def test_generated_text(project, capsys):
    assert wire_table.main(command_line(project)) == 0
    text = capsys.readouterr().out
    assert text.startswith(".. generated by python3 -m tayra.wire_table\n")
    assert "   * - ``range_high``\n     - at least 4 GHz\n     - 5.5 (+1.5)" in text
    assert "``range_high`` is met at 0.15 fF and missed at 0.3 fF at ``ss_0p665v_125c``" in text
    assert "The 1 fault patches of the configuration were not run" in text


def test_named_base_run_and_jobs(project, capsys):
    argv = command_line(project, "--base-run", "the clean-clone CI's sign-off",
                        "--base-command", "signoff run signoff/tayra.toml", "--jobs", "8")
    assert wire_table.main(argv) == 0
    text = capsys.readouterr().out
    assert "come from the clean-clone CI's sign-off, ``signoff run signoff/tayra.toml``, and the" in text
    assert " -j 8 --at wire_cap=0.3e-15``" in text
    assert "release" not in text.split("\n", 1)[1]


def test_the_command_line_goes_to_the_record_beside_the_document(project, tmp_path):
    out = tmp_path / "wire_loads.rst"
    assert wire_table.main(command_line(project, "--out", str(out))) == 0
    first = out.read_text().splitlines()[0]
    assert first == ".. generated by python3 -m tayra.wire_table, with its command line in wire_loads.command beside this file"
    record = (tmp_path / "wire_loads.command").read_text()
    assert record.startswith("python3 -m tayra.wire_table --base ") and record.endswith("\n")
    assert f"--out {out}" in record
