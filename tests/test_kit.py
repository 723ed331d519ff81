import re

import pytest

from tayra import kit
from tayra.kit import KIT_NETLIST, cells_text


def device_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line[:1] in ("M", "m", "N", "n") and not line.startswith(".")]


def test_buffer_and_tie_with_their_parasitics():
    text = cells_text(["BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R"])
    defined = re.findall(r"^\.subckt (\S+)", text, flags=re.M)
    assert "BUFx2_ASAP7_75t_R" in defined
    assert "TIEHIx1_ASAP7_75t_R" in defined
    assert "PM_BUFx2_ASAP7_75t_R%Y" in defined
    assert "TIELOx1_ASAP7_75t_R" not in defined
    assert text.count(".ends") == len(defined)

    # every subckt that an instance calls is in the copy
    joined = re.sub(r"\n\+", " ", text)
    called = {line.split("$")[0].split()[-1] for line in joined.splitlines() if line.startswith("x")}
    assert called and called <= set(defined)


def test_every_device_renamed_to_n():
    text = cells_text(["BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R"])
    devices = device_lines(text)
    assert len(devices) == 6 + 2
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"\sW=", line) for line in devices)
    assert "N0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2" in text


def test_unknown_cell_raises():
    with pytest.raises(KeyError, match="nokit_cell"):
        cells_text(["BUFx2_ASAP7_75t_R", "nokit_cell"])


def test_missing_callee_raises(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt top a b\nM1 a b a a nmos_rvt L=2e-08 W=2.7e-08 nfin=1\nx1 a b\n+ gone\n.ends\n")
    with pytest.raises(KeyError, match="gone"):
        cells_text(["top"], netlist=netlist)


def test_made_up_cell_renamed(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(
        ".subckt inner a\nc1 a 0 1f\n.ends\n"
        ".subckt top a b\nM1 a b a a nmos_rvt L=2e-08 W=2.7e-08 nfin=1\nx1 a\n+ inner\n.ends\n"
        ".subckt other a\nM1 a a a a nmos_rvt L=2e-08 nfin=1\n.ends\n"
    )
    text = cells_text(["top"], netlist=netlist)
    assert "N1 a b a a nmos_rvt L=2e-08 nfin=1" in text
    assert "M1" not in text
    assert text.index(".subckt inner") < text.index(".subckt top")
    assert ".subckt other" not in text


def test_kit_netlist_present():
    assert KIT_NETLIST.is_file(), f"kit netlist missing at {KIT_NETLIST}"


def test_contact_resistors_are_floored():
    text = kit.cells_text(["BUFx2_ASAP7_75t_R"])
    values = [float(line.split()[3]) for line in text.splitlines() if line[:1] in ("r", "R")]
    assert values and min(values) == kit.LEAST_OHMS
    assert max(values) > 10


def test_schematic_cells_keep_the_spice_port_order():
    text = kit.schematic_cells_text(["BUFx2_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"])
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in text
    assert ".subckt TIELOx1_ASAP7_75t_R VSS VDD L" in text
    devices = device_lines(text)
    assert len(devices) == 4 + 2
    assert all(line.startswith("N") and " w=" not in line.lower() for line in devices)


def test_schematic_cell_unknown_raises():
    with pytest.raises(KeyError, match="nokit_cell"):
        kit.schematic_cells_text(["nokit_cell"])


def test_schematic_cells_carry_the_junction_areas_of_their_fins():
    text = kit.schematic_cells_text(["BUFx2_ASAP7_75t_R"])
    # the output pair has 6 fins and the input pair 2
    output = [line for line in device_lines(text) if "nfin=6" in line]
    assert len(output) == 2
    assert all("asej=7.128e-15 adej=7.128e-15 psej=4.12e-07 pdej=4.12e-07" in line for line in output)
    inputs = [line for line in device_lines(text) if "nfin=2" in line]
    assert len(inputs) == 2
    assert all("asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07" in line for line in inputs)


@pytest.mark.parametrize("line", ["NM0 Y A VSS VSS nmos_rvt l=20n", "NM0 Y A VSS VSS nmos_rvt l=20n nfin=2 asej=1e-15"])
def test_kit_device_without_fins_or_with_its_own_junction_raises(line):
    with pytest.raises(ValueError, match="nfin"):
        kit._with_junctions([line])
