#!/usr/bin/env python3
"""kit.py [NAME]: the one place that names the process kit Swarl is built for, and finds it.

Swarl is built for ihp-sg13g2 only, as it lies under $PDK_ROOT (default /opt/pdk). Every script
takes the kit's files from here (kit.path("libs.tech/...")). A kit of another name, or a kit that is
not there, is refused with one line (KitError; the command line exits 2). `kit.py NAME` prints the
kit's folder or that line."""
import os
import sys
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(Exception):
    """The kit asked for is not the one Swarl is built for, or is not installed."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def root(name=NAME):
    if name != NAME:
        raise KitError(f"kit '{name}' is not supported: Swarl is built for {NAME} only")
    d = pdk_root() / name
    if not (d / "libs.tech").is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={pdk_root()}")
    return d


def path(rel, name=NAME):
    return root(name) / rel


def main(argv):
    try:
        print(root(argv[1] if len(argv) > 1 else NAME))
    except KitError as e:
        print(f"swarl: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
