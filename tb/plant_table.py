#!/usr/bin/env python3
"""Plant table for the logic bench: the loop model's plant fitted at one corner, with its origin in comments."""

import argparse
import pathlib
import subprocess
import sys

from ginstrobe import measure, plantfit, spice

ROOT = spice.ROOT

# what the fit reads besides the kit
FIT_SOURCES = ["blocks", "ginstrobe"]


def commit():
    """The checked-out commit, marked when the fit's sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *FIT_SOURCES], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise measure.MeasureError(f"cannot read the commit: {error}") from None
    state = "with local changes to" if dirty else "as committed:"
    return f"{head}, {state} {' and '.join(f'{name}/' for name in FIT_SOURCES)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path, help="table file to write")
    arguments = parser.parse_args()

    name, vdd, temp = spice.corner()
    folder = spice.run_folder(ROOT / "build" / "logic" / "fit")
    source = commit()
    plant, cpu, _ = plantfit.fit(folder / "fit", vdd)
    words = folder / "plant.mem"
    plantfit.write_table(words, plant)
    plantfit.read_table(words)

    header = [
        f"// Loop model plant at {name} ({vdd:g} V, {temp:g} C), 600 MHz fit, schematic",
        "// made by tb/plant_table.py with ginstrobe.plantfit.fit and write_table",
        f"// commit {source}, {cpu:.0f} s of ngspice CPU",
    ]
    arguments.table.write_text("\n".join(header) + "\n" + words.read_text())
    print(f"table = {arguments.table}")
    print(f"fit_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        sys.exit(f"plant table failed: {error}")
