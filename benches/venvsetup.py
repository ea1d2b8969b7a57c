#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# venvsetup.py      Python environment of the benches
# ------------------------------------------------------------------------------
"""Creates the virtual environment that make uses, with the packages pinned
in the requirements file, when it is missing or older than the file:

    python3 benches/venvsetup.py build/venv requirements.txt

Runs in one clone take turns on FOLDER.lock. The file FOLDER/installed holds
the SHA-256 of the requirements it was installed from. This script uses the
standard library only, because it runs before the environment exists.
"""

import hashlib
import os
import subprocess
import sys
import venv

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import runlock  # noqa: E402

STAMP = "installed"


class SetupError(Exception):
    pass


def digest(requirements):
    try:
        with open(requirements, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise SetupError(f"cannot read {requirements}: {error.strerror}") from None


def current(folder, requirements):
    """True when folder holds an environment installed from these requirements."""
    stamp = os.path.join(folder, STAMP)
    python = os.path.join(folder, "bin", "python3")
    if not (os.path.isfile(stamp) and os.access(python, os.X_OK)):
        return False
    with open(stamp) as handle:
        return handle.read().strip() == digest(requirements)


def create(folder):
    """A new environment with pip; an existing one is kept."""
    if os.path.isfile(os.path.join(folder, "pyvenv.cfg")):
        return
    if os.path.isdir(folder) and os.listdir(folder):
        raise SetupError(f"{folder} exists and is not a Python environment; remove it")
    try:
        venv.EnvBuilder(with_pip=True, symlinks=True).create(folder)
    except (subprocess.CalledProcessError, OSError) as error:
        raise SetupError(f"python3 -m venv {folder} failed ({error}); on Debian, "
                         "install the python3-venv package") from None


def install(folder, requirements):
    python = os.path.join(folder, "bin", "python3")
    command = [python, "-m", "pip", "install", "-q", "--disable-pip-version-check",
               "-r", requirements]
    result = subprocess.run(command, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SetupError(f"pip could not install {requirements} into {folder} "
                         f"(exit {result.returncode})")


def setup(folder, requirements):
    """Bring folder up to the requirements; return True if anything was done."""
    digest(requirements)
    with runlock.hold(folder.rstrip("/") + ".lock",
                      note=f"venvsetup: waiting for another set-up of {folder}"):
        if current(folder, requirements):
            return False
        stamp = os.path.join(folder, STAMP)
        if os.path.exists(stamp):
            os.remove(stamp)
        create(folder)
        install(folder, requirements)
        with open(stamp + ".new", "w") as handle:
            handle.write(digest(requirements) + "\n")
        os.replace(stamp + ".new", stamp)
        return True


def main(argv):
    if len(argv) != 3:
        print("usage: venvsetup.py FOLDER REQUIREMENTS", file=sys.stderr)
        return 2
    folder, requirements = argv[1], argv[2]
    try:
        if setup(folder, requirements):
            print(f"Python environment {folder} set up from {requirements}")
        else:
            # make found the stamp older than the requirements, with the same content
            os.utime(os.path.join(folder, STAMP))
    except SetupError as error:
        print(f"venvsetup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
