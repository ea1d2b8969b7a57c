#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# simrun.py         signoff sim with progress and a one-line answer
# ------------------------------------------------------------------------------
"""Runs one `signoff sim` in its own output folder, as make does:

    python3 benches/simrun.py --out build/signoff/lane-tt-wl1 --answer lane -- \\
        signoff sim signoff/kurbel_tx.toml lane --corner tt --at wl=1

signoff keeps what a command bench prints in the bench's command.log and
shows it only at the end. While it runs, every line of that log that is not a
figure (the decks' progress, a failure) is passed on here. With --answer the
run ends with one line of the bench's own figures, judged against nothing.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# a figure exactly as the benches print it
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
POLL_S = 2.0

ANSWERS = {
    "lane":     ("prbs_bits", "prbs_errors", "far_eye_mv"),
    "loopback": ("prbs_bits", "prbs_errors", "sample_offset_ui"),
}


class AnswerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures and answer
# ------------------------------------------------------------------------------

def figures(text):
    """{name: [values]} of the 'name = number' lines; other lines are no figures."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise AnswerError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        found.setdefault(match.group(1), []).append(value)
    return found


def where(command):
    """Corner and wire load named on a signoff sim command line."""
    corner = wire = None
    for index, word in enumerate(command[:-1]):
        if word == "--corner":
            corner = command[index + 1]
        elif word == "--at" and command[index + 1].startswith("wl="):
            wire = command[index + 1][3:]
    text = corner or "its corners"
    return f"{text}, wire load {wire}" if wire else text


def answer(kind, place, text):
    """One line of the figures of ANSWERS[kind] that the bench printed."""
    values = figures(text)
    missing = [name for name in ANSWERS[kind] if name not in values]
    if missing:
        raise AnswerError(f"the bench printed no {', '.join(missing)}")
    one = {}
    for name in ANSWERS[kind]:
        if len(set(values[name])) != 1:
            raise AnswerError(f"the bench printed {name} {len(values[name])} times")
        one[name] = values[name][0]
    head = f"{kind} at {place}: {one['prbs_bits']:g} PRBS7 bits compared, {one['prbs_errors']:g} errors"
    if kind == "lane":
        return f"{head}, far eye {one['far_eye_mv']:.1f} mV (schematic)"
    return f"{head}, sampling offset {one['sample_offset_ui']:.3f} UI (schematic)"


# ------------------------------------------------------------------------------
# Following the bench
# ------------------------------------------------------------------------------

class Follower:
    """New lines of the command logs under out/spec, written since since."""

    def __init__(self, out, since, stream=None):
        self.out = Path(out)
        self.since = since
        self.stream = stream
        self.offsets = {}

    def logs(self):
        # signoff empties the folder as it starts, so an older log is none of this run's
        found = []
        for path in sorted(self.out.glob("spec/*/*/command.log")):
            try:
                if path.stat().st_mtime >= self.since:
                    found.append(path)
            except OSError:
                continue
        return found

    def poll(self):
        for path in self.logs():
            offset = self.offsets.get(path, 0)
            try:
                with open(path, "rb") as handle:
                    handle.seek(0, os.SEEK_END)
                    if handle.tell() < offset:
                        offset = 0
                    handle.seek(offset)
                    chunk = handle.read()
            except OSError:
                continue
            end = chunk.rfind(b"\n")
            if end < 0:
                continue
            self.offsets[path] = offset + end + 1
            for line in chunk[:end].decode(errors="replace").splitlines():
                if line.strip() and not FIGURE.match(line.strip()):
                    print(line, file=self.stream or sys.stdout, flush=True)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None, poll_s=POLL_S):
    parser = argparse.ArgumentParser(description="signoff sim with progress and an answer")
    parser.add_argument("--out", required=True, help="signoff's output folder for this run")
    parser.add_argument("--answer", choices=sorted(ANSWERS), help="end with this bench's answer")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- signoff sim ...")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    command = command + ["--out", args.out]

    print(f"{' '.join(command[:4])}: run in {args.out}", flush=True)
    since = time.time() - 1.0
    try:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL)
    except OSError as error:
        print(f"simrun: cannot start {command[0]}: {error}", file=sys.stderr)
        return 2
    follower = Follower(args.out, since)
    while True:
        try:
            process.wait(timeout=poll_s)
            break
        except subprocess.TimeoutExpired:
            follower.poll()
    follower.poll()
    status = process.returncode
    if not args.answer:
        return status

    place = where(command)
    logs = follower.logs()
    if len(logs) != 1:
        print(f"{args.answer} at {place}: found {len(logs)} command logs under {args.out}/spec")
        return status or 1
    try:
        line = answer(args.answer, place, logs[0].read_text(errors="replace"))
    except AnswerError as error:
        print(f"{args.answer} at {place}: {error}; see {logs[0]}")
        return status or 1
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
