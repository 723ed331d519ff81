from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT_SCRIPT = ROOT / "flow" / "corner_report.tcl"
SDC_FILE = ROOT / "flow" / "constraint.sdc"
DESIGN = "tayra_logic"
TIMING_CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
POWER_CORNER = ("typical", "TC_NLDM_LIB_FILES")
ROUTE_METRIC = "detailedroute__route__drc_errors"
UNIT_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def section(text: str, name: str) -> str:
    match = re.search(rf"^== {re.escape(name)}\n(.*?)(?=^== )", text, re.M | re.S)
    if match is None:
        raise FlowError(f"report has no section '{name}'")
    return match.group(1)


def time_unit_s(text: str) -> float:
    match = re.search(r"^\s*time\s+1(\w*)s\s*$", section(text, "units"), re.M)
    if match is None or match.group(1) not in UNIT_PREFIXES:
        raise FlowError("report gives no time unit")
    return UNIT_PREFIXES[match.group(1)]


def worst_slack_ns(text: str, name: str) -> float:
    match = re.search(rf"^worst slack(?: max| min)?\s+({NUMBER})\s*$", section(text, name), re.M)
    if match is None:
        raise FlowError(f"no worst slack in section '{name}'")
    return float(match.group(1)) * time_unit_s(text) / 1e-9


def total_power_mw(text: str) -> float:
    block = section(text, "power")
    if "(Watts)" not in block:
        raise FlowError("power report is not in watts")
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", block, re.M)
    if match is None:
        raise FlowError("power report has no total")
    return float(match.group(4)) * 1e3


def design_figures(text: str) -> dict:
    block = section(text, "design")
    cells = re.search(r"^cells (\d+)\s*$", block, re.M)
    area = re.search(rf"^Design area ({NUMBER}) um\^2", block, re.M)
    if cells is None or area is None:
        raise FlowError("design section has no cell count or area")
    return {"cells": int(cells.group(1)), "cell_area_um2": float(area.group(1))}


def worst_of(corners: dict[str, str]) -> dict:
    """Worst setup and hold slack over the corners' reports, with the corner of each."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = {corner: worst_slack_ns(text, "setup") for corner, text in corners.items()}
    hold = {corner: worst_slack_ns(text, "hold") for corner, text in corners.items()}
    setup_corner = min(setup, key=setup.get)
    hold_corner = min(hold, key=hold.get)
    return {
        "setup_slack_ns": setup[setup_corner],
        "setup_corner": setup_corner,
        "hold_slack_ns": hold[hold_corner],
        "hold_corner": hold_corner,
    }


def route_violations(metrics_file: Path) -> int:
    try:
        metrics = json.loads(Path(metrics_file).read_text())
    except FileNotFoundError:
        raise FlowError(f"no route metrics at {metrics_file}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics not readable: {error}") from None
    value = metrics.get(ROUTE_METRIC)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics have no count '{ROUTE_METRIC}'")
    return value


def flow_make(flow_dir: Path, goal: str, log) -> subprocess.CompletedProcess:
    return subprocess.run(
        ["make", "--no-print-directory", "flow", f"FLOW_DIR={flow_dir}", f"FLOW_GOAL={goal}"],
        cwd=ROOT,
        stdout=log,
        stderr=subprocess.STDOUT,
        text=True,
    )


def platform_libraries(flow_dir: Path, variable: str) -> list[str]:
    result = flow_make(flow_dir, f"print-{variable}", subprocess.PIPE)
    match = re.search(rf"^{variable}: (.+)$", result.stdout or "", re.M)
    if result.returncode != 0 or match is None:
        raise FlowError(f"the flow does not list {variable}")
    return match.group(1).split()


def corner_report(folder: Path, results: Path, corner: str, libraries: list[str], power: bool) -> str:
    environment = dict(
        os.environ,
        FLOW_LIBERTY=" ".join(libraries),
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC_FILE),
        FLOW_POWER="1" if power else "0",
    )
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(REPORT_SCRIPT)],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    text = result.stdout
    (folder / f"corner_{corner}.rpt").write_text(text + result.stderr)
    if result.returncode != 0 or "\n== end" not in text:
        raise FlowError(f"openroad did not finish the {corner} report (see corner_{corner}.rpt)")
    return text


def run(folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    flow_dir = folder / "flow"
    shutil.rmtree(flow_dir, ignore_errors=True)

    begun = time.perf_counter()
    with open(folder / "flow.log", "w") as log:
        if flow_make(flow_dir, "finish", log).returncode != 0:
            raise FlowError(f"the flow failed (see {folder / 'flow.log'})")
    minutes = (time.perf_counter() - begun) / 60

    results = flow_dir / "results" / "asap7" / DESIGN / "base"
    logs = flow_dir / "logs" / "asap7" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    figures = {"route_violations": route_violations(logs / "5_2_route.json")}
    timed = {
        corner: corner_report(folder, results, corner, platform_libraries(flow_dir, variable), power=False)
        for corner, variable in TIMING_CORNERS.items()
    }
    figures.update(worst_of(timed))

    corner, variable = POWER_CORNER
    typical = corner_report(folder, results, corner, platform_libraries(flow_dir, variable), power=True)
    figures["power_mw"] = total_power_mw(typical)
    figures.update(design_figures(typical))
    figures["flow_minutes"] = minutes
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayra.flow_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow_bench"))
    arguments = parser.parse_args(argv)
    try:
        figures = run(Path(arguments.folder).resolve())
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"flow_minutes = {figures['flow_minutes']:.1f}")
    print(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
