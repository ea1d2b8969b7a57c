# ------------------------------------------------------------------------------
# netlist.py        subcircuit bodies, counts and derived decks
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
    return _expanded_count(paths, cell, "nrcm")


def device_count(paths, cell):
    """BSIM-CMG devices (elements named N) of cell, each subcircuit instance expanded."""
    return _expanded_count(paths, cell, "n")


def _expanded_count(paths, cell, kinds):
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
            kind = words[0][0].lower()
            if kind == "x":
                calls = [word for word in words[1:] if "=" not in word]
                if not calls:
                    raise NetlistError(f"instance {words[0]} names no subcircuit")
                total += count(calls[-1].lower(), stack + (name,))
            elif kind in kinds:
                total += 1
        return total

    return count(cell.lower(), ())


# ------------------------------------------------------------------------------
# Decks derived from a parent
# ------------------------------------------------------------------------------

def _statements(path, cell):
    """Physical lines of cell's body in path, grouped by element.

    Returns the lines before the body (from .subckt on), the body as a list of
    (name, lines) with name None for comments and blank lines, and the lines
    from .ends on.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise NetlistError(f"{path} defines no subcircuit {cell}")
    head_end = start + 1
    while head_end < len(lines) and lines[head_end].startswith("+"):
        head_end += 1
    end = next((index for index in range(head_end, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower().startswith(".ends")),
               None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} in {path} has no .ends")

    body = []
    for line in lines[head_end:end]:
        if line.startswith("+"):
            if not body or body[-1][0] is None:
                raise NetlistError(f"{path}: continuation without an element in {cell}")
            body[-1][1].append(line)
            continue
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            body.append((None, [line]))
        else:
            body.append((words[0].lower(), [line]))
    return lines[start:head_end], body, lines[end:end + 1]


def derived(path, cell, left_out, title):
    """Text of cell from path without the elements that left_out names.

    left_out maps each name to the reason it is left out. Every name must be
    an element of cell's own body, so that a misspelt name fails instead of
    leaving its block in the deck.
    """
    head, body, tail = _statements(path, cell)
    wanted = {name.lower(): name for name in left_out}
    present = {name for name, _ in body if name is not None}
    missing = sorted(original for lower, original in wanted.items() if lower not in present)
    if missing:
        raise NetlistError(f"{cell} in {path} has no element {', '.join(missing)}")
    text = [f"* {title}: {cell} written from {os.path.basename(path)} by benches/netlist.py"]
    for name in left_out:
        text.append(f"* left out {name}: {left_out[name]}")
    text += [""] + head
    for name, lines in body:
        if name not in wanted:
            text += lines
    text += tail
    return "\n".join(text) + "\n"


def placed(path, cell, names):
    """Element lines of the named elements of cell, as cell places them."""
    _, body, _ = _statements(path, cell)
    found = {name: lines for name, lines in body if name is not None}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NetlistError(f"{cell} in {path} has no element {', '.join(missing)}")
    return [line for name in names for line in found[name.lower()]]

