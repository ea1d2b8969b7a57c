# ------------------------------------------------------------------------------
# netlist.py        subcircuit bodies and instance counts
# ------------------------------------------------------------------------------
import os


class NetlistError(Exception):
    pass


def subcircuit_bodies(paths):
    """Element lines of every subcircuit in the files, by lower-case name."""
    bodies, current = {}, None
    for path in paths:
        try:
            with open(path) as handle:
                joined = handle.read().replace("\n+", " ")
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error}") from None
        for line in joined.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}: unterminated or unnamed .subckt before "
                                       f"'{line.strip()}'")
                current = words[1].lower()
                bodies[current] = []
            elif head.startswith(".ends"):
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise NetlistError(f"{path}: element outside a subcircuit: '{line.strip()}'")
            elif head[0] in "nrcmx":
                bodies[current].append(words)
            else:
                raise NetlistError(f"{path}: element of an unexpected kind in {current}: "
                                   f"'{line.strip()}'")
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return bodies


def instance_count(paths, cell):
    """Leaf elements of cell, each subcircuit instance expanded, an element with m once."""
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    bodies = subcircuit_bodies(paths)

    def count(name, stack):
        if name not in bodies:
            raise NetlistError(f"subcircuit {name} is not defined")
        if name in stack:
            raise NetlistError(f"subcircuit {name} calls itself")
        total = 0
        for words in bodies[name]:
            if words[0][0].lower() == "x":
                calls = [word for word in words[1:] if "=" not in word]
                if not calls:
                    raise NetlistError(f"instance {words[0]} names no subcircuit")
                total += count(calls[-1].lower(), stack + (name,))
            else:
                total += 1
        return total

    return count(cell.lower(), ())
