#!/usr/bin/env python3
import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A transistor takes its gate area grown by its diffusion ends and spacing (0.5 um either side in
# length, 0.3 um in width). Resistors and MIM capacitors take their body and a 1 um ring. Blocks
# that are not drawn are then doubled for wiring and taps.
LENGTH_MARGIN_UM = 1.0
WIDTH_MARGIN_UM = 0.6
RING_UM = 1.0
WIRING_FACTOR = 2.0

DEVICE = re.compile(r"^x\S+\s.*?(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"\b(w|l|nf|m)=([0-9.eE+-]+)")
RESISTOR_WIDTH_UM = {"sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_2p85": 2.85,
                     "sky130_fd_pr__res_high_po_0p35": 0.35}


def device_area(model, values):
    multiplier = values.get("m", 1.0)
    if "res_high_po" in model:
        width = values.get("w") or RESISTOR_WIDTH_UM.get(model)
        if width is None:
            raise ValueError(f"no width for {model}")
        return multiplier * (width + 2 * RING_UM) * (values["l"] + 2 * RING_UM)
    if "cap_mim" in model:
        return multiplier * (values["w"] + 2 * RING_UM) * (values["l"] + 2 * RING_UM)
    if "fet" in model:
        fingers = values.get("nf", 1.0)
        return multiplier * (values["w"] + fingers * WIDTH_MARGIN_UM) * (values["l"] + LENGTH_MARGIN_UM)
    raise ValueError(f"unknown device {model}")


def cell_area(path):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = {key.lower(): float(number) for key, number in VALUE.findall(match.group(2).split("$")[0])}
        total += device_area(match.group(1).lower(), values)
    if total == 0:
        raise ValueError(f"{path} holds no kit device")
    return total


def main():
    parser = argparse.ArgumentParser(description="Estimated area of the blocks that are not drawn")
    parser.parse_args()
    blocks = {
        "bias_gen": ("bias_gen", 1),
        "driver_bank": ("latch_driver", 65),
        "clock_buffer": ("clock_buffer", 1),
    }
    for name, (cells, count) in blocks.items():
        cells = (cells,) if isinstance(cells, str) else cells
        devices = sum(cell_area(ROOT / "cells" / f"{cell}.spice") for cell in cells) * count
        print(f"{name}_devices_um2 = {devices:.0f}")
        print(f"{name}_estimate_um2 = {devices * WIRING_FACTOR:.0f}")


if __name__ == "__main__":
    main()
