import shutil
import subprocess
from pathlib import Path

import pytest

from tayra import reset_test

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "freq_count_no_reset.patch"
CYCLES = 8000
FIRST = dict(zip(reset_test.STATES, (0, 1, 201, 478, 1529, 2511, 3279, 4888, 4920)))
READS = {"DIVIDE": 4, "MANUAL": 6, "GAIN": 4, "COMMAND": 5, "STATUS": 7973, "CODE": 4, "COUNT": 4}


def report_text(cycles: int, first: dict[str, int], reads: dict[str, int]) -> str:
    """A report with no unknown bits, without its total line."""
    return (
        f"cycles {cycles}\nreset_cycles 4\n"
        + "".join(f"state {name} {cycle}\n" for name, cycle in first.items())
        + "".join(f"read {name} {count}\n" for name, count in reads.items())
        + "".join(f"unknown {name} {width} 0 0 none\n" for name, width in reset_test.OUTPUTS.items())
    )


GOOD = report_text(CYCLES, FIRST, READS)
HEADER = """module tayra_logic (
    input  logic        clk,
    input  logic [3:0]  bus_address,
    output logic [15:0] bus_read_data,
    output logic        locked,
    output logic [2:0]  gain_step
);
  logic [3:0] state;
  output logic [7:0] not_a_port;
endmodule
"""


def copy_rtl(folder: Path, module: str | None = None, old: str = "", new: str = "") -> list[Path]:
    """The RTL copied into folder, with at most one edit to one module's text."""
    folder.mkdir(parents=True)
    sources = []
    for source in sorted(reset_test.RTL.glob("*.sv")):
        copy = folder / source.name
        text = source.read_text()
        if source.stem == module:
            assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
            text = text.replace(old, new)
        copy.write_text(text)
        sources.append(copy)
    return sources


# widths from the RTL

def test_output_widths_from_header():
    assert reset_test.output_widths(HEADER) == {"bus_read_data": 16, "locked": 1, "gain_step": 3}


def test_outputs_of_the_rtl():
    assert list(reset_test.OUTPUTS) == ["bus_read_data", "bias_enable", "pump_enable", "band", "code", "divide",
                                        "locked", "tracking", "lock_lost", "cal_failed", "gain_step"]
    assert reset_test.OUTPUTS["bus_read_data"] == 16 and reset_test.OUTPUTS["code"] == 10


@pytest.mark.parametrize("text", ["", "module other (output logic a);\nendmodule\n",
                                  "module tayra_logic (input logic clk);\nendmodule\n"])
def test_output_widths_refuse(text):
    with pytest.raises(ValueError):
        reset_test.output_widths(text)


# bench on the RTL

def test_clean_design(tmp_path):
    report = reset_test.measure(tmp_path)
    assert report.unknown_bits == 0
    assert report.missing == []
    assert report.cycles == CYCLES and report.reset_cycles == 4
    # bias lasts exactly 200 cycles after the reset cycle
    assert [report.states[name] for name in ("reset", "bias", "band_search")] == [0, 1, 201]
    firsts = [report.states[name] for name in reset_test.STATES]
    assert firsts == sorted(firsts)
    assert all(report.reads[name] >= 4 for name in reset_test.REGISTERS)


def test_undriven_band(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_logic", "  assign band = manual_mode ? manual_band : search_band;\n", "")
    report = reset_test.measure(tmp_path / "run", sources=sources)
    # band itself and STATUS[15:12]
    assert report.unknown_bits == 8
    assert (report.unknown["band"].bits, report.unknown["bus_read_data"].bits) == (4, 4)
    assert report.unknown["band"].first == 0


def test_unreset_register(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_regs", "      divide      <= 4'd8;\n", "")
    report = reset_test.measure(tmp_path / "run", sources=sources)
    # divide itself and DIVIDE[3:0], read in the bias count
    assert report.unknown_bits == 8
    assert (report.unknown["divide"].bits, report.unknown["bus_read_data"].bits) == (4, 4)
    assert report.unknown["bus_read_data"].samples == report.reads["DIVIDE"]


def test_feedback_counter_without_reset(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    executable = shutil.which("patch")
    if executable is None:
        pytest.fail("patch not found on PATH; the planted feedback counter bug cannot be applied")
    sources = copy_rtl(tmp_path / "rtl")
    applied = subprocess.run([executable, "-p1", "--batch", "--forward", "-d", str(tmp_path)],
                             input=PATCH.read_text(), capture_output=True, text=True)
    assert applied.returncode == 0, f"patch failed:\n{applied.stdout}{applied.stderr}"
    assert "negedge fb or negedge rst_n" not in (tmp_path / "rtl" / "tayra_freq_count.sv").read_text()
    report = reset_test.measure(tmp_path / "run", sources=sources, complete=False)
    assert report.unknown_bits > 0
    assert report.unknown["band"].bits == 4 and report.unknown["code"].bits == 10


def test_bench_without_a_line(tmp_path):
    bench = tmp_path / "tb_reset.sv"
    text = reset_test.BENCH.read_text()
    old = '    line(8, "cal_failed", $bits(cal_failed));\n'
    assert text.count(old) == 1
    bench.write_text(text.replace(old, ""))
    with pytest.raises(ValueError, match="output cal_failed"):
        reset_test.run(tmp_path / "run", bench=bench)


def test_bench_stopping_short(tmp_path):
    bench = tmp_path / "tb_reset.sv"
    text = reset_test.BENCH.read_text()
    old = f"  localparam int CYCLES = {CYCLES};\n"
    assert text.count(old) == 1
    bench.write_text(text.replace(old, "  localparam int CYCLES = 3000;\n"))
    with pytest.raises(ValueError, match="state lost, state cal_failed, state manual"):
        reset_test.run(tmp_path / "run", bench=bench)


def test_broken_source(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_logic", "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        reset_test.run(tmp_path / "run", sources=sources)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        reset_test.run(tmp_path)


# report reading

def test_parse_good_report():
    report = reset_test.parse(GOOD + "unknown_bits 0\ntb_reset.sv:218: $finish called at 20009375 (1ps)\n")
    assert report.unknown_bits == 0 and report.missing == []
    assert report.states == FIRST and report.reads == READS
    assert (report.cycles, report.reset_cycles) == (CYCLES, 4)
    shortest = report_text(1000, dict(zip(reset_test.STATES, range(9))), {**READS, "STATUS": 973})
    assert reset_test.parse(shortest + "unknown_bits 0\n").cycles == 1000


def test_parse_counts():
    text = GOOD.replace("unknown code 10 0 0 none", "unknown code 10 3 7 2")
    text = text.replace("unknown locked 1 0 0 none", "unknown locked 1 1 8004 0")
    report = reset_test.parse(text + "unknown_bits 4\n")
    assert report.unknown_bits == 4
    assert (report.unknown["code"].bits, report.unknown["code"].samples, report.unknown["code"].first) == (3, 7, 2)


def test_parse_state_never_reached():
    text = GOOD.replace("state lost 3279", "state lost never") + "unknown_bits 0\n"
    with pytest.raises(ValueError, match="state lost"):
        reset_test.parse(text)
    assert reset_test.parse(text, complete=False).missing == ["state lost"]


def test_parse_register_never_read():
    text = GOOD.replace("read COUNT 4", "read COUNT 0").replace("read STATUS 7973", "read STATUS 7977")
    with pytest.raises(ValueError, match="register COUNT"):
        reset_test.parse(text + "unknown_bits 0\n")


@pytest.mark.parametrize(
    "text",
    [
        "",
        GOOD,
        GOOD.replace("state manual 4920\n", "") + "unknown_bits 0\n",
        GOOD.replace("read CODE 4\n", "") + "unknown_bits 0\n",
        GOOD.replace("unknown gain_step", "unknown gain_stop") + "unknown_bits 0\n",
        GOOD.replace("unknown cal_failed 1 0 0 none\n", "") + "unknown_bits 0\n",
        GOOD.replace("cycles 8000\n", "") + "unknown_bits 0\n",
        GOOD.replace("reset_cycles 4\n", "") + "unknown_bits 0\n",
        GOOD + "unknown code 10 0 0 none\nunknown_bits 0\n",
        GOOD + "state lock 2600\nunknown_bits 0\n",
        GOOD + "unknown_bits 0\nunknown_bits 0\n",
        GOOD.replace("code 10 0", "code 9 0") + "unknown_bits 0\n",
        GOOD.replace(f"gain_step {reset_test.OUTPUTS['gain_step']} 0", "gain_step 2 0") + "unknown_bits 0\n",
        GOOD.replace("unknown band 4 0 0 none", "unknown band 4 5 1 0") + "unknown_bits 5\n",
        GOOD.replace("unknown band 4 0 0 none", "unknown band 4 1 0 none") + "unknown_bits 1\n",
        GOOD.replace("unknown band 4 0 0 none", "unknown band 4 1 1 none") + "unknown_bits 1\n",
        GOOD.replace("unknown band 4 0 0 none", "unknown band 4 1 9000 3") + "unknown_bits 1\n",
        GOOD + "unknown_bits 1\n",
        GOOD + "unknown_bits 0\nERROR: something else\n",
        GOOD + "unknown spare 1 0 0 none\nunknown_bits 0\n",
        GOOD + "state locking 12\nunknown_bits 0\n",
        GOOD.replace("unknown locked 1 0 0 none", "unknown locked 1 x 0 none") + "unknown_bits 0\n",
        GOOD.replace("state lock 2511", "state lock 25 11") + "unknown_bits 0\n",
        GOOD.replace("state manual 4920", "state manual 8000") + "unknown_bits 0\n",
        GOOD.replace("read STATUS 7973", "read STATUS 7972") + "unknown_bits 0\n",
        report_text(999, dict(zip(reset_test.STATES, range(9))), {**READS, "STATUS": 972}) + "unknown_bits 0\n",
        GOOD.replace("reset_cycles 4", "reset_cycles 0") + "unknown_bits 0\n",
    ],
)
def test_parse_refuses(text):
    with pytest.raises(ValueError):
        reset_test.parse(text)
