#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import model_deck, spice_run


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"error: {name} is not set; this runs as a signoff command bench")
    return value


def main():
    argparse.ArgumentParser(
        description="Run the model's transistor sine in $SIGNOFF_DIR: cell_currents.txt and model_sine.txt"
    ).parse_args()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    try:
        model_deck.simulate(folder, header, netlist)
    except spice_run.SpiceRunError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
