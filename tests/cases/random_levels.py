# ----------------------------------------------------------------------------
# random_levels.py   writes the levels bench's seeded random levels
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

SEED = 25
CELLS = 16
FULL_SCALE_V = 0.4
TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), "random_levels.spice")


def levels():
    """Differential levels in volts, uniform within the full scale and
    rounded to 0.1 mV."""
    generator = np.random.default_rng(SEED)
    return np.round(generator.uniform(-FULL_SCALE_V, FULL_SCALE_V, CELLS), 4)


def text():
    lines = [
        "* " + "-" * 76,
        "* random_levels.spice   made by tests/cases/random_levels.py",
        "* " + "-" * 76,
        f"* Differential levels in volts, seed {SEED}, uniform within +/-{FULL_SCALE_V} V.",
    ]
    lines += [f".param level{cell:<2} = {value:+.4f}" for cell, value in enumerate(levels())]
    return "\n".join(lines) + "\n"


def main():
    with open(TARGET, "w") as handle:
        handle.write(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
