import dataclasses
import os
from pathlib import Path

F_REF = 400e6
T_REF = 1 / F_REF
SOURCE_OHMS = 200
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# the ring node pulled low at the operating point, so that the ring starts at once
RING_NODE = "ring1"
# the divider's counter floats while its clock is low, so it starts from a cleared count
DIVIDER_CLEARED = ("q1", "r2", "r3", "q4", "r5", "r6")
# the gate filters of the control mirrors leave the ff operating point to source stepping, which
# needs more iterations and steps than the defaults give; trapezoidal steps stalled at ff on a
# sampler decision in the closed loop, so every deck that runs the core integrates with gear
GEAR = ".options method=gear itl1=5000 itl6=200"


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"{', '.join(missing)} not set; run this bench through signoff")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

    def within(self, name):
        """The same corner with its runs in a folder of their own under this one."""
        return dataclasses.replace(self, folder=self.folder / name)


def pwl_clock(name, node, edges, vdd, stop, rise=20e-12, high=0.5):
    """A clock with rising edges at the given times, high for half a reference period or half the gap to the next edge."""
    edges = sorted(edges)
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        gap = edges[index + 1] - edge if index + 1 < len(edges) else T_REF
        fall = edge + min(high * T_REF, gap / 2)
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (fall - rise / 2, vdd), (fall + rise / 2, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[1:], points[2:])):
        raise SystemExit(f"reference edges closer than {2 * rise * 1e12:.0f} ps")
    text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def stepped_bits(prefix, values, width, vdd, boundaries, edge=20e-12):
    """Bits of values[k] on nodes prefix0, prefix1 and so on from boundaries[k - 1] on, each through the source resistance."""
    if len(boundaries) != len(values) - 1:
        raise ValueError(f"{len(values)} values need {len(values) - 1} boundaries, got {len(boundaries)}")
    lines = []
    for i in range(width):
        levels = [vdd if value >> i & 1 else 0.0 for value in values]
        points = [(0.0, levels[0])]
        for boundary, before, after in zip(boundaries, levels, levels[1:]):
            points += [(boundary - edge / 2, before), (boundary + edge / 2, after)]
        text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
        lines += [f"v{prefix}{i}_src {prefix}{i}_src 0 pwl({text})", f"r{prefix}{i} {prefix}{i}_src {prefix}{i} {SOURCE_OHMS}"]
    return lines
