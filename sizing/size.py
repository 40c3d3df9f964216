"""Print every transistor size of the Lovis cells with its reason, from the sizing tables.

Run sizing/tables.py first; the cells carry the same numbers (tests/test_sizes.py).
"""

import re
import sys

from sizing import bias, clkgen, comp, ota, switches

MODULES = [bias, ota, comp, clkgen, switches]


def normalise(row):
    """(cell, devices, W, L, ng, reason); rows of the form ("ota1.MTAIL", W, L, ng, reason)
    name the cell without its prefix and the devices, split by /, without their X."""
    if len(row) == 6:
        return tuple(row)
    name, w, l, ng, reason = row
    if "." in name:
        cell, devices = name.split(".", 1)
        return (f"lovis_{cell}", " ".join(f"X{d}" for d in devices.split("/")), w, l, ng, reason)
    # ("comp XM1 XM2 input pair", W, L, ng, reason): the cell, then instance names and words
    tokens = name.split()
    cell = tokens[0] if tokens[0].startswith("lovis_") else f"lovis_{tokens[0]}"
    devices = [t for t in tokens[1:] if re.fullmatch(r"X[A-Z0-9_]+", t)]
    words = " ".join(t for t in tokens[1:] if t not in devices)
    return (cell, " ".join(devices), w, l, ng, f"{words}: {reason}" if words else reason)


def rows():
    out = []
    for module in MODULES:
        out.extend(normalise(row) for row in module.size())
    return out


def main():
    for cell, devices, w, l, ng, reason in rows():
        print(f"{cell:15s} {devices:24s} W {w:6.2f}  L {l:5.2f}  ng {ng:2d}  {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
