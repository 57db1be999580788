# ----------------------------------------------------------------------------
# random_levels.py   writes the DC levels of the pattern bench
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

SEED = 25
CELLS = 16
FULL_SCALE_V = 0.4
TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), "random_levels.spice")

# Full-scale extremes of the DC pattern, back to back
EXTREME_V = 0.375
EXTREME_CELLS = range(4, 8)


def levels():
    """Differential levels in volts, uniform within the full scale and
    rounded to 0.1 mV, with cells 4 to 7 replaced by the extremes,
    positive first. The other cells keep the draws of the seed."""
    generator = np.random.default_rng(SEED)
    values = np.round(generator.uniform(-FULL_SCALE_V, FULL_SCALE_V, CELLS), 4)
    for number, cell in enumerate(EXTREME_CELLS):
        values[cell] = EXTREME_V if number % 2 == 0 else -EXTREME_V
    return values


def text():
    first, last = EXTREME_CELLS[0], EXTREME_CELLS[-1]
    lines = [
        "* " + "-" * 76,
        "* random_levels.spice   made by tests/cases/random_levels.py",
        "* " + "-" * 76,
        f"* Differential levels of the pattern bench in volts. Cells {first} to {last} hold",
        f"* +/-{EXTREME_V} V alternating, positive first, and the others are seed {SEED}",
        f"* draws, uniform within +/-{FULL_SCALE_V} V.",
    ]
    lines += [f".param level{cell:<2} = {value:+.4f}" for cell, value in enumerate(levels())]
    return "\n".join(lines) + "\n"


def main():
    with open(TARGET, "w") as handle:
        handle.write(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
