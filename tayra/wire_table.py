import argparse
import csv
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BASE_COMMAND = "signoff run signoff/tayra.toml --release"
BASE_RUN = "the release run"
RECORD_SUFFIX = ".command"


class MissingFigure(KeyError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list[str] | None = None
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]

    def margin(self, value: float) -> float | None:
        if self.maximum is not None:
            return self.maximum - value
        if self.minimum is not None:
            return value - self.minimum
        return None

    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.maximum is not None:
            text = f"at most {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}{unit}"
        else:
            text = f"no limit{' (' + self.unit + ')' if self.unit else ''}"
        return text + (" (stretch)" if self.stretch else "")


@dataclass
class Configuration:
    corners: dict[str, float]
    rows: list[Row]
    left_out: dict[str, str]
    benches: list[str]
    faults: int = 0
    command_benches: list[str] = field(default_factory=list)


def _read_toml(path: Path) -> dict:
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_configuration(path: Path, root: Path) -> Configuration:
    own = _read_toml(path)
    parts = []
    for include in [own.get("include")] if isinstance(own.get("include"), str) else own.get("include", []):
        parts.append(_read_toml(root / include))
    parts.append(own)

    corners: dict[str, float] = {}
    rows: list[Row] = []
    left_out: dict[str, str] = {}
    benches: list[str] = []
    faults = 0
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = float(corner["params"]["wire_cap"])
        for spec in part.get("spec", []):
            rows.append(Row(
                name=spec["name"],
                figure=spec["figure"],
                unit=spec.get("unit", ""),
                minimum=spec.get("min"),
                maximum=spec.get("max"),
                corners=spec.get("corners"),
                stretch=bool(spec.get("stretch", False)),
            ))
        for bench in part.get("bench", []):
            if "no_corners" in bench:
                left_out[bench["name"]] = bench["no_corners"]
            else:
                benches.append(bench["name"])
        faults += len(part.get("fault", []))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return Configuration(corners, rows, left_out, benches, faults)


@dataclass
class Figure:
    value: float
    unit: str
    netlist: str


def read_values(path: Path, wire_cap: float | None) -> dict[tuple[str, str], Figure]:
    """Figures by (row, corner); wire_cap None wants the corners' own settings."""
    figures: dict[tuple[str, str], Figure] = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
        for line, record in enumerate(reader, start=2):
            where = (record["where"] or "").split()
            if not where:
                raise ValueError(f"{path}:{line}: no corner")
            settings = dict(item.split("=", 1) for item in where[1:])
            if wire_cap is None and settings:
                raise ValueError(f"{path}:{line}: settings {settings} in a run at the corners' own")
            if wire_cap is not None and (set(settings) != {"wire_cap"} or float(settings["wire_cap"]) != wire_cap):
                raise ValueError(f"{path}:{line}: settings {settings}, not wire_cap={wire_cap:g}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: value {record['value']!r}") from None
            key = (record["row"], where[0])
            if key in figures:
                raise ValueError(f"{path}:{line}: {key} twice")
            figures[key] = Figure(value, record["unit"] or "", record["netlist"])
    return figures


def figure_at(figures: dict, row: Row, corner: str, source: str) -> Figure:
    found = figures.get((row.name, corner))
    if found is None:
        raise MissingFigure(f"{source}: no figure for {row.name} at {corner}")
    if found.unit != row.unit:
        raise ValueError(f"{source}: {row.name} at {corner} in {found.unit!r}, the row is in {row.unit!r}")
    return found


def number(value: float) -> str:
    return f"{value:.5g}"


def cell(row: Row, found: Figure) -> str:
    margin = row.margin(found.value)
    if margin is None:
        return number(found.value)
    return f"{number(found.value)} ({margin:+.4g})"


@dataclass
class Line:
    row: Row
    cells: list[str]
    changes: list[tuple[str, float, float, float]]

    def missed(self) -> list:
        return [change for change in self.changes if change[2] < 0 <= change[1]]

    def recovered(self) -> list:
        return [change for change in self.changes if change[1] < 0 <= change[2]]

    def still_missed(self) -> list:
        return [change for change in self.changes if change[1] < 0 and change[2] < 0]

    def losses(self) -> list:
        return [change for change in self.changes if 0 <= change[2] < change[1]]


def build(configuration: Configuration, base: dict, doubled: dict, no_figure: dict[str, str]) -> list[Line]:
    lines = []
    for row in configuration.rows:
        corners = row.corners or list(configuration.corners)
        unknown = [corner for corner in corners if corner not in configuration.corners]
        if unknown:
            raise ValueError(f"{row.name}: unknown corners {unknown}")
        cells, changes = [], []
        for corner in configuration.corners:
            if corner not in corners:
                cells += ["", ""]
                continue
            pair = []
            for source, figures in (("base", base), ("doubled", doubled)):
                if source == "doubled" and row.bench in configuration.left_out:
                    pair.append(None)
                    continue
                try:
                    pair.append(figure_at(figures, row, corner, source))
                except MissingFigure:
                    if row.name not in no_figure:
                        raise
                    pair.append(False)
            for found in pair:
                if found is None:
                    cells.append("not run")
                elif found is False:
                    cells.append("no figure")
                else:
                    cells.append(cell(row, found))
            if all(isinstance(found, Figure) for found in pair):
                before, after = (row.margin(found.value) for found in pair)
                if after is not None:
                    changes.append((corner, before, after, pair[1].value))
        lines.append(Line(row, cells, changes))
    return lines


def short(corner: str) -> str:
    return corner.split("_")[0]


def render(configuration: Configuration, lines: list[Line], *, commit: str, wire_cap: str,
           no_figure: dict[str, str], command: str, source_note: str = "",
           base_run: str = BASE_RUN, base_command: str = BASE_COMMAND, jobs: int = 3) -> str:
    corners = list(configuration.corners)
    own = sorted(set(configuration.corners.values()))
    if len(own) != 1:
        raise ValueError(f"the corners carry different wire loads {own}")
    base_ff = own[0] * 1e15
    doubled_ff = float(wire_cap) * 1e15
    doubled_command = (
        f"signoff sim signoff/tayra.toml {' '.join(configuration.benches)} -j {jobs} --at wire_cap={wire_cap}"
    )

    text = [
        f".. generated by {command}",
        "",
        "Wire loads doubled",
        "==================",
        "",
        f"No analog block of the IP is drawn yet, so every local net of the schematic netlists carries the "
        f"corners' wire load ({base_ff:g} fF, the parameter wire_cap of every deck). To stand in for layout, "
        f"every bench with corners was run once more at each of its corners with {doubled_ff:g} fF on every "
        f"local net of every block, and every other setting the corner's own. Both runs are of commit {commit} "
        f"on a clean clone, and every analog figure comes from the schematic netlists on the ASAP7 models. "
        f"The {base_ff:g} fF columns come from {base_run}, ``{base_command}``, and the "
        f"{doubled_ff:g} fF columns from ``{doubled_command}``.",
        "",
        f"Each cell gives the figure and, in parentheses, its margin to the limit in the row's unit, positive "
        f"when the row is met. A row that the specification or the project sets at one corner shows that corner alone.",
        "",
        ".. list-table:: figures and margins at both wire loads (schematic)",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    for corner in corners:
        text.append(f"     - {short(corner)}, {base_ff:g} fF")
        text.append(f"     - {short(corner)}, {doubled_ff:g} fF")
    for line in lines:
        text.append(f"   * - ``{line.row.name}``")
        text.append(f"     - {line.row.limit_text()}")
        text += [f"     - {value}" if value else "     -" for value in line.cells]

    text += [
        "",
        f"The corners are {', '.join(f'``{corner}``' for corner in corners)}. The {base_ff:g} fF columns are "
        f"{base_run}'s and the {doubled_ff:g} fF columns the ``signoff sim`` run's, both at commit {commit}."
        + (f" {source_note}" if source_note else ""),
        "",
    ]

    text += ["Rows that move", "--------------", ""]
    missed = [(line, change) for line in lines for change in line.missed()]
    for line, (corner, before, after, value) in missed:
        unit = f" {line.row.unit}" if line.row.unit else ""
        text.append(
            f"- ``{line.row.name}`` is met at {base_ff:g} fF and missed at {doubled_ff:g} fF at ``{corner}``: "
            f"{number(value)}{unit}, a margin of {after:+.4g}{unit}, {before - after:.4g}{unit} less than at {base_ff:g} fF."
        )
    for line in lines:
        for corner, before, after, value in line.recovered():
            unit = f" {line.row.unit}" if line.row.unit else ""
            text.append(
                f"- ``{line.row.name}`` is missed at {base_ff:g} fF and met at {doubled_ff:g} fF at ``{corner}``: "
                f"a margin of {before:+.4g}{unit} at {base_ff:g} fF and {after:+.4g}{unit} at {doubled_ff:g} fF."
            )
        for corner, before, after, value in line.still_missed():
            unit = f" {line.row.unit}" if line.row.unit else ""
            text.append(
                f"- ``{line.row.name}`` is missed at both loads at ``{corner}``: "
                f"a margin of {before:+.4g}{unit} at {base_ff:g} fF and {after:+.4g}{unit} at {doubled_ff:g} fF."
            )
    if not missed:
        text.append(f"- Every row met at {base_ff:g} fF is met at {doubled_ff:g} fF wherever both runs gave a figure.")
    losses = [(line, change) for line in lines for change in line.losses()]
    if losses:
        line, (corner, before, after, value) = max(losses, key=lambda item: (item[1][1] - item[1][2]) / item[1][1])
        unit = f" {line.row.unit}" if line.row.unit else ""
        text.append(
            f"- Of the rows still met, ``{line.row.name}`` at ``{corner}`` gives up the largest share of its margin, "
            f"{before - after:.4g}{unit} of {before:.4g}{unit}."
        )
    text.append("")

    if no_figure:
        text += ["Rows without a figure", "---------------------", ""]
        for name, reason in no_figure.items():
            text.append(f"- ``{name}``: {reason}")
        text.append("")

    text += ["Not run", "-------", ""]
    for bench, reason in configuration.left_out.items():
        text.append(
            f"- The ``{bench}`` bench has no corners ({reason}) and carries no analog wire load, "
            f"so its rows show {base_run} alone."
        )
    text.append(
        f"- The {configuration.faults} fault patches of the configuration were not run with the wire loads doubled."
    )
    text.append("")
    return "\n".join(text)


def _pairs(items: list[str]) -> dict[str, str]:
    pairs = {}
    for item in items:
        name, separator, reason = item.partition("=")
        if not separator or not reason:
            raise SystemExit(f"--no-figure wants ROW=REASON, got {item!r}")
        pairs[name] = reason
    return pairs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayra.wire_table")
    parser.add_argument("--base", type=Path, required=True, help="values.csv at the corners' own wire load")
    parser.add_argument("--doubled", type=Path, required=True, help="values.csv with wire_cap set")
    parser.add_argument("--wire-cap", required=True, help="as given to signoff sim --at, in F")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--config", type=Path, default=Path("signoff/tayra.toml"))
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--no-figure", action="append", default=[], metavar="ROW=REASON")
    parser.add_argument("--source-note", default="", help="a sentence on where the values files came from")
    parser.add_argument("--base-run", default=BASE_RUN, help="which run wrote --base, in words")
    parser.add_argument("--base-command", default=BASE_COMMAND, help="the command of that run")
    parser.add_argument("--jobs", type=int, default=3, help="the -j of the signoff sim run")
    parser.add_argument("--out", type=Path)
    argv = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(argv)

    configuration = read_configuration(options.config, options.root)
    no_figure = _pairs(options.no_figure)
    unknown = set(no_figure) - {row.name for row in configuration.rows}
    if unknown:
        raise SystemExit(f"--no-figure names no row: {sorted(unknown)}")
    base = read_values(options.base, None)
    doubled = read_values(options.doubled, float(options.wire_cap))
    lines = build(configuration, base, doubled, no_figure)
    # the whole command line, inputs and notes included, runs to kilobytes, so the document's first line
    # names the generator and the record beside it holds the line
    command = "python3 -m tayra.wire_table " + shlex.join(argv)
    record = options.out.with_name(options.out.stem + RECORD_SUFFIX) if options.out else None
    heading = "python3 -m tayra.wire_table" + (f", with its command line in {record.name} beside this file" if record else "")
    text = render(configuration, lines, commit=options.commit, wire_cap=options.wire_cap,
                  no_figure=no_figure, command=heading, source_note=options.source_note,
                  base_run=options.base_run, base_command=options.base_command, jobs=options.jobs)
    if options.out:
        options.out.write_text(text)
        record.write_text(command + "\n")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
