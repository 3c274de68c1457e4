"""The kit's netlists: its root from a signoff header, and the standard cells a deck lacks"""

import re
from pathlib import Path

# the kit's standard cells, below the kit's root, for the cells that only the FSM cell and the bench
# use: signoff's netlist holds the kit cells of the listed leaf cells alone
STANDARD_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_root(header):
    """The kit's root folder, from the model library lines of the signoff header."""
    match = re.search(r"^\.lib\s+(\S+?)/libs\.tech/", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the signoff header names no model library under a kit's libs.tech")
    return Path(match.group(1))


def subcircuits(text):
    """The .subckt definitions in a netlist, as {lower-case name: text through .ends}."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found.setdefault(match.group(1).lower(), match.group(0))
    return found


def kit_cells_used(*texts):
    """The kit's standard cells that instance lines in these netlists use."""
    used = set()
    for text in texts:
        for line in text.splitlines():
            if line.strip().lower().startswith("x"):
                used.update(name.lower() for name in re.findall(r"\bsg13g2_\w+", line, re.IGNORECASE))
    return used


def missing_kit_cells(library, netlist, *texts):
    """The definitions, from the kit's library, of the standard cells that the texts use and the
    netlist does not define."""
    defined = subcircuits(netlist)
    cells = subcircuits(library)
    missing = sorted(kit_cells_used(*texts) - set(defined))
    absent = [name for name in missing if name not in cells]
    if absent:
        raise ValueError(f"the kit's standard cells hold no {', '.join(absent)}")
    return "".join(cells[name] + "\n" for name in missing)
