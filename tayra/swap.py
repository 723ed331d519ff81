"""pll_core with chosen blocks replaced by their behavioural stand-ins."""

import argparse
import re
import sys
from pathlib import Path

from tayra import kit

REPO = Path(__file__).resolve().parent.parent
CORE = REPO / "circuits" / "pll_core.sp"
BLOCKS = ("bias", "pfd", "srctl", "cp", "srfilt", "gmprop", "idac", "vco", "divider", "sampler", "outbuf")
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

_LAST_TOKEN = re.compile(r"(\S+)(\s*)$")


def core_text(
    behavioural_blocks: set[str],
    params: dict[str, dict[str, object]] | None = None,
    core: Path = CORE,
) -> str:
    """pll_core.sp with the instances of the named blocks renamed to <block>_behav.

    params gives instance parameters for behavioural blocks, e.g. {"vco": {"phase0": 0.5}}.
    """
    params = params or {}
    unknown = sorted((set(behavioural_blocks) | set(params)) - set(BLOCKS))
    if unknown:
        raise ValueError(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    transistor = sorted(set(params) - set(behavioural_blocks))
    if transistor:
        raise ValueError(f"parameters given for {', '.join(transistor)}, which stays transistors")

    lines = Path(core).read_text().splitlines()

    # the cell name is the last token of an instance, which may run onto + lines
    last_of_instance = []
    for index, line in enumerate(lines):
        if line[:1] in ("x", "X"):
            last_of_instance.append(index)
        elif line.startswith("+") and last_of_instance and last_of_instance[-1] == index - 1:
            last_of_instance[-1] = index

    for index in last_of_instance:
        match = _LAST_TOKEN.search(lines[index])
        cell = match.group(1) if match else ""
        if cell in behavioural_blocks:
            settings = "".join(f" {name}={value}" for name, value in params.get(cell, {}).items())
            lines[index] = lines[index][: match.start(1)] + f"{cell}_behav{settings}"
    return "\n".join(lines) + "\n"


def parse_settings(settings: list[str]) -> dict[str, dict[str, str]]:
    """block.name=value strings as core_text's params."""
    params: dict[str, dict[str, str]] = {}
    for setting in settings:
        target, equals, value = setting.partition("=")
        block, dot, name = target.partition(".")
        if not (equals and dot and block and name and value):
            raise ValueError(f"a parameter is given as block.name=value, got {setting!r}")
        params.setdefault(block, {})[name] = value
    return params


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write a run folder's pll_core copy and kit cells")
    parser.add_argument("folder", type=Path)
    parser.add_argument("blocks", nargs="*", help="blocks to replace (default: all)")
    parser.add_argument("--param", action="append", default=[], metavar="BLOCK.NAME=VALUE",
                        help="instance parameter of a replaced block, e.g. cp.icp=50u")
    parser.add_argument("--schematic", action="store_true",
                        help="kit cells from the schematic netlist, as in the loop bench, instead of the extracted one")
    args = parser.parse_args(argv)

    blocks = set(args.blocks) if args.blocks else set(BLOCKS)
    try:
        text = core_text(blocks, parse_settings(args.param))
    except ValueError as error:
        parser.error(str(error))

    # the extracted cells double the run time of a deck with transistor blocks
    cells = kit.schematic_cells_text(KIT_CELLS) if args.schematic else kit.cells_text(KIT_CELLS)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "pll_core_swapped.sp").write_text(text)
    (args.folder / "kit_cells.sp").write_text(cells)
    (args.folder / ".spiceinit").write_text(
        "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
