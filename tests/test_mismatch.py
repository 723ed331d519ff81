import re

import numpy as np
import pytest

from tayra.mismatch import devices, sigma_vt, with_mismatch

NETLIST = """* two cells
.subckt inverter vdd vss in out
Npup out in vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15
Nndown out in vss vss nmos_lvt l=20n nfin=36 asej=4.277e-14 adej=4.277e-14
cw out vss {wire_cap}
.ends inverter
.subckt other a b
Nnlong a b b b nmos_lvt l=80n nfin=4
.ends other
"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_sigma_of_known_sizes():
    assert sigma_vt(1, 20e-9) == pytest.approx(0.030, rel=1e-12)
    assert sigma_vt(36, 20e-9) == pytest.approx(0.005, rel=1e-12)
    assert sigma_vt(1, 80e-9) == pytest.approx(0.015, rel=1e-12)
    assert sigma_vt(4, 80e-9) == pytest.approx(0.0075, rel=1e-12)


def test_sigma_refuses_empty_device():
    with pytest.raises(ValueError):
        sigma_vt(0, 20e-9)
    with pytest.raises(ValueError):
        sigma_vt(2, -20e-9)


def test_known_seed_gives_known_offset():
    copy = with_mismatch(NETLIST, "inverter", 1, "s1")
    lines = copy.splitlines()
    # the first normal draw of seed 1 is 0.345584..., times 30 mV for one fin at 20 nm
    assert lines[1].startswith("Npup out in vdd vdd pmos_lvt l=20n nfin=1 ")
    assert lines[1].endswith(" delvtrand=0.0103675")
    assert len(offsets(copy)) == 2


def test_second_device_takes_its_own_sigma():
    second = offsets(with_mismatch(NETLIST, "inverter", 7, "a"))[1]
    # seed 7 draws 0.00123 then 0.29875, and the 36-fin device has a sigma of 5 mV
    assert second == pytest.approx(0.29874554 * 0.005, rel=1e-4)


def test_spread_of_draws_follows_sigma():
    draws = np.array([offsets(with_mismatch(NETLIST, "other", seed, "x"))[0] for seed in range(2000)])
    assert abs(np.mean(draws)) < 0.0005
    assert np.std(draws) == pytest.approx(0.0075, rel=0.05)


def test_seeds_differ_and_repeat():
    first = with_mismatch(NETLIST, "inverter", 3, "a")
    assert with_mismatch(NETLIST, "inverter", 3, "a") == first
    assert offsets(with_mismatch(NETLIST, "inverter", 4, "a")) != offsets(first)


def test_copy_is_renamed_and_alone():
    copy = with_mismatch(NETLIST, "inverter", 3, "seed3")
    lines = copy.splitlines()
    assert lines[0] == ".subckt inverter_seed3 vdd vss in out"
    assert lines[-1] == ".ends inverter_seed3"
    assert "other" not in copy
    assert "cw out vss {wire_cap}" in lines


def test_original_is_untouched():
    text = str(NETLIST)
    with_mismatch(text, "inverter", 3, "a")
    assert text == NETLIST
    assert "delvtrand" not in text


def test_cell_name_ignores_case():
    assert offsets(with_mismatch(NETLIST.upper(), "inverter", 1, "a"))[0] == pytest.approx(0.0103675, rel=1e-5)


def test_continuation_line_carries_the_offset():
    netlist = ".subckt cont a b\nNn1 a b b b nmos_lvt\n+ l=20n nfin=1 ; long form\n.ends cont\n"
    lines = with_mismatch(netlist, "cont", 1, "a").splitlines()
    assert lines[2] == "+ l=20n nfin=1 delvtrand=0.0103675 ; long form"


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        with_mismatch(NETLIST, "buffer", 1, "a")


def test_unended_cell_fails():
    with pytest.raises(ValueError, match="no .ends"):
        with_mismatch(".subckt open a\nNn1 a a a a nmos_lvt l=20n nfin=1\n", "open", 1, "a")


@pytest.mark.parametrize("device", [
    "Nn1 a b b b nmos_lvt l=20n nfin={fins}",
    "Nn1 a b b b nmos_lvt l={length} nfin=2",
    "Nn1 a b b b nmos_lvt nfin=2",
    "Nn1 a b b b nmos_lvt l=20n",
    "Nn1 a b b b nmos_lvt l=20n nfin=two",
    "Nn1 a b b b nmos_lvt l=20n nfin=2 nfin=3",
    "Nn1 a b b b nmos_lvt l=20n nfin=2 delvtrand=0.01",
])
def test_unreadable_device_fails(device):
    with pytest.raises(ValueError, match="Nn1"):
        with_mismatch(f".subckt bad a b\n{device}\n.ends bad\n", "bad", 1, "a")


def test_chosen_devices_keep_their_own_draws():
    whole = offsets(with_mismatch(NETLIST, "inverter", 7, "a"))
    lines = with_mismatch(NETLIST, "inverter", 7, "a", devices={"NNDOWN"}).splitlines()
    assert "delvtrand" not in lines[1]
    assert offsets(lines[2]) == [whole[1]]


def test_chosen_device_missing_from_cell_fails():
    with pytest.raises(ValueError, match="nmiddle"):
        with_mismatch(NETLIST, "inverter", 7, "a", devices={"nndown", "nmiddle"})


def test_device_names_in_order():
    assert devices(NETLIST, "inverter") == ["Npup", "Nndown"]
    assert devices(NETLIST, "other") == ["Nnlong"]
