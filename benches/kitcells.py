# ------------------------------------------------------------------------------
# kitcells.py       ASAP7 kit cells and corners for benches
# ------------------------------------------------------------------------------
"""Kit standard cells that stand in for the logic's registers and for the
bench drivers. The schematic (CDL) view is used, with the project's junction
geometry added to every device, so a stand-in is simulated exactly like the
IP's own hand-written devices."""

import os
import sys

# An unset PDK_ROOT means /opt/pdk, as for signoff and CI.
DEFAULT_ROOT = "/opt/pdk"
PDK_ROOT = os.environ.get("PDK_ROOT", DEFAULT_ROOT)
KIT_NETLIST = os.path.join(PDK_ROOT, "asap7", "netlist", "asap7sc7p5t_28_R.cdl")
MODEL_FOLDER = os.path.join(PDK_ROOT, "asap7", "models", "ngspice")

# every kit file that a bench loads, the model first
KIT_FILES = ["asap7/models/osdi/bsimcmg.osdi",
             "asap7/models/ngspice/7nm_TT.pm",
             "asap7/models/ngspice/7nm_SS.pm",
             "asap7/models/ngspice/7nm_FF.pm",
             "asap7/netlist/asap7sc7p5t_28_R.cdl"]

# junction geometry per fin, as in the IP netlists
AREA_PER_FIN = 7.29e-16
PERIMETER_PER_FIN = 54e-9


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit check
# ------------------------------------------------------------------------------

def kit_root(environ=None):
    """PDK_ROOT, once every file of KIT_FILES is found under it."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", DEFAULT_ROOT)
    if not root.strip():
        raise KitError("ASAP7 kit not found: PDK_ROOT is set but empty")
    for name in KIT_FILES:
        if not os.path.isfile(os.path.join(root, name)):
            raise KitError(f"ASAP7 kit not found: PDK_ROOT={root} has no {name}")
    return root


def require_kit(environ=None):
    """kit_root() for a bench's entry point: one line and exit 1 without the kit."""
    try:
        return kit_root(environ)
    except KitError as error:
        print(error, file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def _subckts(path):
    if not os.path.isfile(path):
        kit_root()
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


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

CORNERS = {
    #       process  vdd    temp  rscale cscale
    "tt": ("tt",     0.700,   25,  1.0,   1.0),
    "ss": ("ss",     0.665,  125,  1.2,   1.2),
    "ff": ("ff",     0.735,  -40,  0.8,   0.8),
}

VALUES = ("PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "WL")
FILES = ("DIR", "HEADER", "NETLIST")


def _number(environ, key):
    text = environ.get(f"SIGNOFF_{key}", "")
    try:
        return float(text)
    except ValueError:
        raise KitError(f"SIGNOFF_{key} is not a number: {text!r}") from None


def bench_corner(corner="tt", wl=1.0, environ=None):
    """Corner of a block bench, with the header lines of its decks.

    Run by sign-off (SIGNOFF_DIR set), every SIGNOFF_* value and file it
    names must be given, and the decks include its header and netlist. Run by
    hand with SIGNOFF_PROCESS to SIGNOFF_WL set, those six values are used as
    they are, so a crossed corner needs no edit. Otherwise the named corner of
    CORNERS is used with wire load wl.
    """
    environ = os.environ if environ is None else environ
    given = [key for key in VALUES if environ.get(f"SIGNOFF_{key}")]
    signoff = bool(environ.get("SIGNOFF_DIR"))

    if signoff or given:
        needed = VALUES + (FILES if signoff else ())
        missing = [f"SIGNOFF_{key}" for key in needed if not environ.get(f"SIGNOFF_{key}")]
        if missing:
            raise KitError(f"{', '.join(missing)} not set")
        process = environ["SIGNOFF_PROCESS"].lower()
        values = {"name": environ.get("SIGNOFF_CORNER") or process, "process": process}
        for key in VALUES[1:]:
            values[key.lower()] = _number(environ, key)
    else:
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}, use one of {sorted(CORNERS)}")
        process, vdd, temp, rscale, cscale = CORNERS[corner]
        values = {"name": corner, "process": process, "vdd": vdd, "temp": temp,
                  "rscale": rscale, "cscale": cscale, "wl": float(wl)}

    if values["process"] not in CARDS:
        raise KitError(f"unknown process {values['process']!r}, use one of {sorted(CARDS)}")
    if values["vdd"] <= 0 or values["wl"] < 0 or values["rscale"] <= 0 or values["cscale"] <= 0:
        raise KitError(f"corner values out of range: {values}")

    if signoff:
        for key in ("HEADER", "NETLIST"):
            if not os.path.isfile(environ[f"SIGNOFF_{key}"]):
                raise KitError(f"SIGNOFF_{key} names a missing file: {environ[f'SIGNOFF_{key}']}")
        values["header"] = [f".include {environ['SIGNOFF_HEADER']}",
                            f".include {environ['SIGNOFF_NETLIST']}"]
        values["netlist"] = environ["SIGNOFF_NETLIST"]
        values["dir"] = environ["SIGNOFF_DIR"]
    else:
        card = os.path.join(MODEL_FOLDER, CARDS[values["process"]])
        if not os.path.isfile(card):
            kit_root()
            raise KitError(f"model card not found: {card}")
        values["header"] = [f".include {card}",
                            f".temp {values['temp']:g}",
                            f".param vdd={values['vdd']:g} rscale={values['rscale']:g} "
                            f"cscale={values['cscale']:g} wl={values['wl']:g}"]
        values["netlist"] = None
        values["dir"] = None
    return values


if __name__ == "__main__":
    require_kit()
