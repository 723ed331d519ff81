import math
import re

import numpy as np

from .spice import _spice_number

# the architecture's Pelgrom figure, about 1.1 mV um over a fin's 70 nm effective width, at 1 fin and 20 nm
SIGMA_ONE_FIN = 0.030
LENGTH_ONE_FIN = 20e-9
SIGMA_TEXT = "a Gaussian DELVTRAND for every FinFET, drawn in device order, with a sigma of 30 mV / sqrt(nfin L / 20 nm)"

_PARAMETER = re.compile(r"(?<![\w.])(nfin|l|delvtrand)\s*=\s*(\S+)", re.IGNORECASE)
_INLINE_COMMENT = re.compile(r"\s(?:;|\$\s)")


def sigma_vt(nfin, length):
    """Threshold sigma in volts of a FinFET of nfin fins and gate length in metres."""
    if nfin <= 0 or length <= 0:
        raise ValueError(f"nfin and length must be positive, got {nfin} and {length}")
    return SIGMA_ONE_FIN / math.sqrt(nfin * length / LENGTH_ONE_FIN)


def _subcircuit(lines, cell):
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2:
            continue
        keyword = fields[0].lower()
        if start is None and keyword == ".subckt" and fields[1].lower() == cell.lower():
            start = index
        elif start is not None and keyword == ".subckt":
            raise ValueError(f"subcircuit {fields[1]} is nested in {cell}, whose device order is then unclear")
        elif start is not None and keyword == ".ends":
            end = index
            break
    if start is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    if end is None:
        raise ValueError(f".subckt {cell} has no .ends")
    return start, end


def _device_groups(lines):
    """Each FinFET instance as the indices of its line and continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+") and groups and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        elif stripped[:1].lower() == "n":
            groups.append([index])
    return groups


def _size(text, name):
    values = {}
    for key, value in _PARAMETER.findall(text):
        key = key.lower()
        if key in values:
            raise ValueError(f"{key} is given twice on {name}")
        values[key] = value
    if "delvtrand" in values:
        raise ValueError(f"{name} already carries a delvtrand")
    try:
        return int(values["nfin"]), _spice_number(values["l"])
    except (KeyError, ValueError):
        raise ValueError(f"cannot read nfin and l of {name}: {text.strip()!r}") from None


def devices(netlist_text, cell):
    """Instance names of the FinFETs of .subckt cell, in device order."""
    lines = netlist_text.splitlines()
    start, end = _subcircuit(lines, cell)
    return [lines[start + 1 + group[0]].split()[0] for group in _device_groups(lines[start + 1:end])]


def with_mismatch(netlist_text, cell, seed, suffix, devices=None):
    """The text of .subckt cell copied as cell_suffix, with a seeded Gaussian delvtrand on every FinFET.

    The draws come from numpy.random.default_rng(seed) in the device order of the subcircuit.
    Given a set of instance names, only those devices carry their draw, and every draw stays
    the one that the whole cell would get, so that groups of devices can be run one at a time.
    A positive delvtrand lowers the threshold magnitude of either device type by its value
    in this BSIM-CMG build, which does not matter for a draw centred on zero."""
    lines = netlist_text.splitlines()
    start, end = _subcircuit(lines, cell)
    if devices is not None:
        devices = {name.lower() for name in devices}
    copy = lines[start:end + 1]
    name = f"{cell}_{suffix}"

    header = copy[0].split()
    copy[0] = " ".join([header[0], name, *header[2:]])
    copy[-1] = f".ends {name}"

    generator = np.random.default_rng(seed)
    found = set()
    for group in _device_groups(copy):
        text = " ".join(copy[index].lstrip().lstrip("+") if number else copy[index]
                        for number, index in enumerate(group))
        device = copy[group[0]].split()[0]
        found.add(device.lower())
        nfin, length = _size(text, device)
        offset = generator.normal(0.0, sigma_vt(nfin, length))
        if devices is not None and device.lower() not in devices:
            continue

        last = copy[group[-1]]
        comment = _INLINE_COMMENT.search(last)
        cut = comment.start() if comment else len(last.rstrip())
        copy[group[-1]] = f"{last[:cut]} delvtrand={offset:.6g}{last[cut:]}"

    missing = sorted(devices - found) if devices is not None else []
    if missing:
        raise ValueError(f"no device {', '.join(missing)} in {cell}")
    return "\n".join(copy) + "\n"
