"""Per-instance threshold mismatch: copies of subcircuits with delvtrand on every transistor."""

import csv
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, sim

UNIT_LENGTH = 20e-9

DEVICE = re.compile(r"(?i)^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\b(.*)$")
KIT_CELL = re.compile(r"(?i)^(x\S*)(\s.*\s)(\w+_ASAP7_75t_R)\s*$")


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nfin: int
    length: float

    def sigma(self, svt):
        return svt / np.sqrt(self.nfin * self.length / UNIT_LENGTH)


def subcircuits(text):
    """Each .subckt of a netlist by lower-case name, as its list of lines (continuations joined)."""
    found, name, lines = {}, None, []
    for line in text.replace("\n+", " ").splitlines():
        head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if head:
            name, lines = head.group(1).lower(), [line]
        elif name is not None:
            lines.append(line)
            if re.match(r"(?i)^\.ends", line):
                found[name] = lines
                name = None
    return found


def _fins(text):
    found = re.search(r"(?i)\bnfin\s*=\s*(\d+)\b", text)
    if not found:
        raise ValueError(f"no nfin in {text.strip()!r}")
    return int(found.group(1))


def _length(text):
    found = re.search(r"(?i)\bl\s*=\s*([-+.\deE]+)(n?)(\s|$)", text)
    if not found:
        raise ValueError(f"no l in {text.strip()!r}")
    length = float(found.group(1)) * (1e-9 if found.group(2) else 1.0)
    if not 1e-9 < length < 1e-6:
        raise ValueError(f"length {length} in {text.strip()!r} is out of range")
    return length


class Draw:
    """Threshold offsets drawn in the order the copies are written, from one seeded generator."""

    def __init__(self, seed, svt):
        self.generator = np.random.default_rng(seed)
        self.svt = svt
        self.rows = []

    def offset(self, device):
        value = float(self.generator.normal(0.0, device.sigma(self.svt)))
        self.rows.append((device, value))
        return value

    def write_csv(self, path):
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["device", "model", "nfin", "l_nm", "sigma_mv", "delvtrand_mv"])
            for device, value in self.rows:
                writer.writerow([device.path, device.model, device.nfin, f"{device.length * 1e9:.0f}",
                                 f"{device.sigma(self.svt) * 1e3:.4f}", f"{value * 1e3:.4f}"])


def copy(lines, new_name, path, draw, library, made):
    """lines of one subcircuit renamed to new_name, every transistor given its own delvtrand,
    and every kit cell inside replaced by a copy of its own. Returns the text of the copy and of
    the kit-cell copies it needs (appended to made)."""
    head = lines[0].split()
    out = [" ".join([head[0], new_name, *head[2:]])]
    for line in lines[1:]:
        device = DEVICE.match(line)
        cell = KIT_CELL.match(line)
        if device:
            name, model, rest = device.group(1), device.group(6), device.group(7)
            found = Device(f"{path}.{name}", model.lower(), _fins(rest), _length(rest))
            offset = draw.offset(found)
            line = re.sub(r"(?i)(\bnfin\s*=\s*\S+)", rf"\1 delvtrand={offset:.6e}", line, count=1)
        elif cell:
            instance, pins, kit_name = cell.groups()
            copy_name = f"{kit_name}_{path.replace('.', '_')}_{instance}".lower()
            kit_lines = library(kit_name)
            made.append(copy(kit_lines, copy_name, f"{path}.{instance}", draw, library, made)[0])
            line = f"{instance}{pins}{copy_name}"
        out.append(line)
    return "\n".join(out) + "\n", made


def kit_library(netlist_text):
    """A lookup of kit cells: the netlist's own copy where it has one, else the kit's."""
    own = subcircuits(netlist_text)
    stock = subcircuits(kit._for_ngspice("\n".join(kit._subckts().values())))

    def lookup(name):
        key = name.lower()
        if key in own:
            return own[key]
        if key in stock:
            return stock[key]
        raise KeyError(f"{name} is in neither the netlist nor the kit")
    return lookup


def write(netlist_text, plan, seed, svt, folder, stem="mismatch"):
    """Write the mismatched copies to folder/stem.spice and the offsets to folder/stem.csv.

    plan is a list of (cell, new name, instance path) in drawing order. Kit cells used only
    by the bench are not in the plan and keep their nominal thresholds.
    """
    blocks = subcircuits(netlist_text)
    library = kit_library(netlist_text)
    draw = Draw(seed, svt)
    parts = []
    for cell, new_name, path in plan:
        if cell.lower() not in blocks:
            raise KeyError(f"{cell} is not in the netlist")
        text, made = copy(blocks[cell.lower()], new_name, path, draw, library, [])
        parts += made + [text]
    if not draw.rows:
        raise ValueError("no transistor was given an offset")
    folder = Path(folder)
    spice = folder / f"{stem}.spice"
    spice.write_text(f"* threshold mismatch, seed {seed}, svt {svt} V\n" + "".join(parts))
    draw.write_csv(folder / f"{stem}.csv")
    return spice, draw


def netlist_text(netlist):
    """signoff's cells file, or every leaf netlisted in build/."""
    if netlist is not None:
        return Path(netlist).read_text()
    return "\n".join(path.read_text() for path in sorted((sim.ROOT / "build").glob("*.spice")))


def stated_sigma():
    """The corner's svt, from signoff's environment, else the locked 30 mV."""
    value = os.environ.get("SIGNOFF_SVT", "0.030")
    try:
        return float(value)
    except ValueError:
        raise sim.SimulationError(f"SIGNOFF_SVT is {value!r}") from None
