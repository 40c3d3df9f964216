"""Print the MOS count of every Lovis cell, its subcircuits included."""

import pathlib
import sys

from measure.cost import mos_count, subcircuits

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


def counts():
    text = "\n".join(path.read_text() for path in sorted(CELLS.glob("*.sp")))
    return {cell: mos_count(text, cell) for cell in sorted(subcircuits(text))}


def main():
    for cell, count in counts().items():
        print(f"{cell:15s} {count:4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
