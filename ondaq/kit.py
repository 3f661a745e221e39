"""Kit standard cells for runs made outside signoff, in the form that ngspice takes."""

import os
import re
from functools import lru_cache
from pathlib import Path


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


@lru_cache(maxsize=None)
def _subckts():
    found, name, lines = {}, None, []
    for line in library().read_text().splitlines():
        head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if head:
            name, lines = head.group(1), [line]
        elif name is not None:
            lines.append(line)
            if re.match(r"(?i)^\.ends", line):
                found[name.lower()] = "\n".join(lines)
                name = None
    return found


def _for_ngspice(text):
    # The OSDI devices must be named N..., and BSIM-CMG takes no W.
    text = re.sub(r"(?m)^M(\S+)", r"NM\1", text)
    return re.sub(r"(?i)\s+W=\S+", "", text)


def cells(names):
    """The named kit cells with every parasitic subcircuit that they use."""
    table, done, order = _subckts(), set(), []

    def add(name):
        key = name.lower()
        if key in done:
            return
        if key not in table:
            raise KeyError(f"{name} is not a cell of {library().name}")
        done.add(key)
        text = table[key]
        for child in re.findall(r"(?m)^x\S*(?:\s+(?:\+\s*)?\S+)*?\s+(PM_\S+)\s*$", text.replace("\n+", " ")):
            add(child)
        order.append(text)

    for name in names:
        add(name)
    return _for_ngspice("\n".join(order)) + "\n"


def used_in(text):
    """The kit cells that a netlist instantiates."""
    return sorted({match for match in re.findall(r"(?im)^x\S*\s.*?\s(\w+_ASAP7_75t_R)\s*$", text)})
