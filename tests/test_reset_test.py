import shutil
from pathlib import Path

import pytest

from tayra import reset_test

ROOT = Path(__file__).resolve().parent.parent
CLEAN = "".join(
    f"unknown {phase} {name} {width} 0\n" for phase in reset_test.PHASES for name, width in reset_test.OUTPUTS.items()
)


def copy_rtl(folder: Path, module: str, old: str, new: str) -> list[Path]:
    """The RTL copied into folder, with one edit to one module's text."""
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


def test_clean_design(tmp_path):
    assert reset_test.run(tmp_path) == 0


def test_undriven_band(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_logic", "  assign band = manual_mode ? manual_band : search_band;\n", "")
    # band in both phases, and the band field of the status word that the bench reads once running
    assert reset_test.run(tmp_path / "run", sources=sources) == 12


def test_unreset_register(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_regs", "      divide      <= 4'd8;\n", "")
    assert reset_test.run(tmp_path / "run", sources=sources) == 8


def test_parse_counts():
    assert reset_test.parse(CLEAN + "unknown_bits 0\ntb_reset.sv:86: $finish called at 16350 (1ps)\n") == 0
    text = CLEAN.replace("unknown reset code 10 0", "unknown reset code 10 3")
    text = text.replace("unknown running locked 1 0", "unknown running locked 1 1")
    assert reset_test.parse(text + "unknown_bits 4\n") == 4


@pytest.mark.parametrize(
    "text",
    [
        "",
        CLEAN,
        CLEAN.replace("unknown running gain_step 2 0\n", "") + "unknown_bits 0\n",
        CLEAN + "unknown reset code 10 0\nunknown_bits 0\n",
        CLEAN.replace("code 10 0", "code 9 0") + "unknown_bits 0\n",
        CLEAN.replace("unknown reset band 4 0", "unknown reset band 4 5") + "unknown_bits 5\n",
        CLEAN + "unknown_bits 1\n",
        CLEAN + "unknown_bits 0\nERROR: something else\n",
        CLEAN + "unknown reset spare 1 0\nunknown_bits 0\n",
        CLEAN.replace("unknown reset locked 1 0", "unknown reset locked 1 x") + "unknown_bits 0\n",
    ],
)
def test_parse_refuses(text):
    with pytest.raises(ValueError):
        reset_test.parse(text)


def test_bench_without_a_line(tmp_path):
    bench = tmp_path / "tb_reset.sv"
    text = reset_test.BENCH.read_text()
    old = '    report(phase, "cal_failed", 16\'(cal_failed), 1);\n'
    assert text.count(old) == 1
    bench.write_text(text.replace(old, ""))
    with pytest.raises(ValueError):
        reset_test.run(tmp_path / "run", bench=bench)


def test_broken_source(tmp_path):
    sources = copy_rtl(tmp_path / "rtl", "tayra_logic", "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        reset_test.run(tmp_path / "run", sources=sources)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        reset_test.run(tmp_path)
