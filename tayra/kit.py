"""Run-time copies of ASAP7 standard cells for ngspice with the OSDI models."""

import argparse
import re
import sys
from pathlib import Path

KIT_NETLIST = Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")
KIT_SCHEMATIC = Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.cdl")

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def _subckts(text: str) -> dict[str, list[str]]:
    found: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match:
            current = [line]
            found[match.group(1)] = current
            continue
        if current is not None:
            current.append(line)
            if _ENDS.match(line):
                current = None
    return found


def _called(body: list[str]) -> list[str]:
    logical: list[str] = []
    for line in body[1:]:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    names = []
    for line in logical:
        if line[:1] in ("x", "X"):
            tokens = [token for token in line.split("$")[0].split() if "=" not in token]
            names.append(tokens[-1])
    return names


_WIDTH = re.compile(r"\s+W=\S+", re.IGNORECASE)


def _rename_devices(body: list[str]) -> list[str]:
    # the OSDI BSIM-CMG card takes its width from nfin and refuses W
    return [
        "N" + _WIDTH.sub("", line[1:]) if line[:1] in ("m", "M") else line
        for line in body
    ]


_RESISTOR = re.compile(r"^(r\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)(.*)$", re.IGNORECASE)
LEAST_OHMS = 1.0


def _floor_resistors(body: list[str]) -> list[str]:
    # the extracted cells hold contact pieces of 0.03 ohm, and with them the OSDI
    # models give NaN at the operating point; 1 ohm is small beside their metal pieces of 3 to 20 ohm
    floored = []
    for line in body:
        match = _RESISTOR.match(line)
        if match and float(match.group(2)) < LEAST_OHMS:
            line = f"{match.group(1)}{LEAST_OHMS:g}{match.group(3)}"
        floored.append(line)
    return floored


def cells_text(names: list[str], netlist: Path = KIT_NETLIST) -> str:
    """The named cells and every subckt they call, with M devices renamed to N."""
    library = _subckts(Path(netlist).read_text())
    missing = [name for name in names if name not in library]
    if missing:
        raise KeyError(f"no cell {', '.join(missing)} in {netlist}")

    order: list[str] = []
    pending = list(names)
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in library:
            raise KeyError(f"cell {name} is called but not defined in {netlist}")
        order.append(name)
        pending.extend(_called(library[name]))

    # callees first so that the copy reads in definition order
    blocks = ["\n".join(_floor_resistors(_rename_devices(library[name]))) for name in reversed(order)]
    return "\n\n".join(blocks) + "\n"


_FINS = re.compile(r"\bnfin=(\d+)\b", re.IGNORECASE)
# the junction areas that every FinFET of the project carries, for a 27 nm fin pitch by 44 nm of diffusion
# (Block interfaces, Devices and passives), since the model cards carry none
JUNCTION_AREA_PER_FIN = 1.188e-15
JUNCTION_PERIMETER_PER_FIN = 54e-9
JUNCTION_PERIMETER_END = 88e-9


def _with_junctions(body: list[str]) -> list[str]:
    # a kit cell's schematic devices carry no diffusion, so a buffer's output had only its gates and wire on it,
    # and at ff its edges stopped the loop's solver (doc/failures/loop-ff-timestep-stop.rst)
    lines = []
    for line in body:
        if line[:1] in ("n", "N"):
            fins = _FINS.findall(line)
            if len(fins) != 1 or re.search(r"\b(as|ad|ps|pd)ej=", line, re.IGNORECASE):
                raise ValueError(f"a kit device needs one nfin and no junction of its own: {line.strip()!r}")
            n = int(fins[0])
            area = n * JUNCTION_AREA_PER_FIN
            perimeter = n * JUNCTION_PERIMETER_PER_FIN + JUNCTION_PERIMETER_END
            line = f"{line.rstrip()} asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
        lines.append(line)
    return lines


def schematic_cells_text(names: list[str], schematic: Path = KIT_SCHEMATIC, netlist: Path = KIT_NETLIST) -> str:
    """The named cells from the kit's schematic netlist, with N devices, the project's junction areas
    from each device's fin count, and the port order of its SPICE netlist."""
    cells = _subckts(Path(schematic).read_text())
    extracted = _subckts(Path(netlist).read_text())
    blocks = []
    for name in names:
        if name not in cells or name not in extracted:
            raise KeyError(f"no cell {name} in both {schematic} and {netlist}")
        schematic_ports = cells[name][0].split()[2:]
        ports = extracted[name][0].split()[2:]
        if sorted(port.lower() for port in ports) != sorted(port.lower() for port in schematic_ports):
            raise KeyError(f"{name} has ports {schematic_ports} in {schematic} but {ports} in {netlist}")
        body = [line for line in cells[name][1:-1] if line.strip() and not line.startswith("*")]
        blocks.append("\n".join([f".subckt {name} {' '.join(ports)}", *_with_junctions(_rename_devices(body)), f".ends {name}"]))
    return "\n\n".join(blocks) + "\n"


# inner node of each kit tie cell and its level, as a fraction of the supply
TIE_NODES = {"TIEHIx1_ASAP7_75t_R": ("net7", 0.0), "TIELOx1_ASAP7_75t_R": ("net9", 1.0)}


def tie_nodesets(lines, vdd):
    """Start every tie cell of a deck on its own side.

    A kit tie cell is a loop of two devices with a midpoint between its two states. A control
    run of the duty bench at tt found no operating point, failing on one tie's inner node, until
    every tie was given its side, and so did a run of the range bench at tt once the kit cells
    carried junction areas (doc/failures/loop-ff-timestep-stop.rst)."""
    starts = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in TIE_NODES:
            node, share = TIE_NODES[fields[-1]]
            starts.append(f"v({fields[0]}.{node})={share * vdd:g}")
    return [".nodeset " + " ".join(starts)] if starts else []


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write kit cells with N-named devices")
    parser.add_argument("output", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    args.output.write_text(cells_text(args.cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
