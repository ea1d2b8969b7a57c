# ------------------------------------------------------------------------------
# kitcells.py       ASAP7 kit cells for bench stand-ins
# ------------------------------------------------------------------------------
"""Kit standard cells that stand in for the logic's registers and for the
bench drivers. The schematic (CDL) view is used, with the project's junction
geometry added to every device, so a stand-in is simulated exactly like the
IP's own hand-written devices."""

import os
import re

KIT_NETLIST = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "asap7", "netlist", "asap7sc7p5t_28_R.cdl")

# junction geometry per fin, as in the IP netlists
AREA_PER_FIN = 7.29e-16
PERIMETER_PER_FIN = 54e-9


class KitError(Exception):
    pass


def _subckts(path):
    if not os.path.isfile(path):
        raise KitError(f"kit netlist not found: {path}")
    blocks = {}
    name = None
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            blocks[name] = {"ports": words[2:], "lines": [line]}
        elif name is not None:
            blocks[name]["lines"].append(line)
            if head.startswith(".ends"):
                name = None
    return blocks


def _device(line):
    """M line of the CDL as an N line with junction geometry and no W."""
    words = line.split()
    fins = None
    kept = []
    for word in words:
        key = word.split("=")[0].lower()
        if key == "w":
            continue
        if key == "nfin":
            fins = int(word.split("=")[1])
        kept.append(word)
    if fins is None:
        raise KitError(f"kit device without nfin: {line}")
    area = fins * AREA_PER_FIN
    perimeter = fins * PERIMETER_PER_FIN
    kept += [f"asej={area:.3e}", f"adej={area:.3e}",
             f"psej={perimeter:.3e}", f"pdej={perimeter:.3e}"]
    return "N" + " ".join(kept)


def extract(cells, path=KIT_NETLIST):
    """Netlist text of the named kit cells."""
    blocks = _subckts(path)
    text = []
    for cell in cells:
        if cell not in blocks:
            raise KitError(f"kit cell not found: {cell}")
        for line in blocks[cell]["lines"]:
            if line[:1] in "Mm":
                line = _device(line)
            elif line[:1] in "Xx":
                raise KitError(f"kit cell {cell} is hierarchical")
            text.append(line)
        text.append("")
    return "\n".join(text) + "\n"


def ports(cell, path=KIT_NETLIST):
    """Port names of a kit cell, in order."""
    blocks = _subckts(path)
    if cell not in blocks:
        raise KitError(f"kit cell not found: {cell}")
    return blocks[cell]["ports"]


def instance(name, cell, connections, path=KIT_NETLIST):
    """Instance line of a kit cell from a port-to-net mapping."""
    order = ports(cell, path)
    missing = [port for port in order if port not in connections]
    if missing or len(connections) != len(order):
        raise KitError(f"{name}: ports of {cell} are {order}, got {sorted(connections)}")
    return f"X{name} " + " ".join(connections[port] for port in order) + f" {cell}"
