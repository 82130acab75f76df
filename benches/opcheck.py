#!/usr/bin/env python3
# =============================================================================
# opcheck.py    refuses a run whose operating point fell back
# =============================================================================
"""A failed .op silently becomes a transient one in ngspice, which can leave a
latch anywhere. Run after a deck, this reads its run.log and exits non-zero
when any operating point took that fallback."""

import os
import sys
from pathlib import Path

MARKERS = ("transient op", "transient operating point")


def fell_back(text):
    lowered = text.lower()
    return any(marker in lowered for marker in MARKERS)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = path.read_text(errors="replace")
    if "doing analysis" not in text.lower():
        print(f"Error: {path} holds no analysis")
        return 1
    if fell_back(text):
        print(f"Error: an operating point in {path} converged only by the transient fallback")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
