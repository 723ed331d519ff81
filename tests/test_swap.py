import pytest

from tayra.swap import BLOCKS, CORE, core_text


def changed_lines(before: str, after: str) -> list[tuple[str, str]]:
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


def test_one_block_renamed():
    original = CORE.read_text()
    changes = changed_lines(original, core_text({"vco"}))
    assert changes == [
        (
            "xvco vdd vss ctl i_base band0 band1 band2 band3 vco_out vco",
            "xvco vdd vss ctl i_base band0 band1 band2 band3 vco_out vco_behav",
        )
    ]


def test_every_block_renamed_and_kit_cells_kept():
    original = CORE.read_text()
    swapped = core_text(set(BLOCKS))
    changes = changed_lines(original, swapped)
    assert len(changes) == len(BLOCKS)
    for block in BLOCKS:
        assert any(new.endswith(f" {block}_behav") for _, new in changes), block
    assert swapped.count("BUFx2_ASAP7_75t_R") == original.count("BUFx2_ASAP7_75t_R")
    assert ".subckt pll_core " in swapped
    assert ".ends pll_core" in swapped


def test_empty_set_leaves_the_core_alone():
    assert core_text(set()) == CORE.read_text().rstrip("\n") + "\n"


def test_net_named_like_a_block_is_not_renamed(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text(".subckt top a vco\nxone a vco\n+ vco\nxtwo vco a pfd\n.ends top\n")
    swapped = core_text({"vco"}, core=core)
    assert swapped.splitlines() == [".subckt top a vco", "xone a vco", "+ vco_behav", "xtwo vco a pfd", ".ends top"]


def test_parameters_follow_the_renamed_cell():
    swapped = core_text({"vco", "divider"}, params={"vco": {"phase0": 0.5, "f0": "3.1g"}})
    assert "band3 vco_out vco_behav phase0=0.5 f0=3.1g" in swapped
    assert "n3 fb divider_behav\n" in swapped


def test_unknown_block_refused():
    with pytest.raises(ValueError, match="unknown block vcox"):
        core_text({"vco", "vcox"})


def test_parameters_for_a_transistor_block_refused():
    with pytest.raises(ValueError, match="stays transistors"):
        core_text({"vco"}, params={"pfd": {"tq": "10p"}})
