#!/usr/bin/env python3
# =============================================================================
# trimsweep.py    threshold against trim code
# =============================================================================
"""Command bench. Each code's threshold is its rising trip on a short ramp
(channel_deck.code_trip_lines)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
from channel_deck import CODES, MID_CODE, NOMINAL_STEP_MV  # noqa: E402

SETTING_MV = 20.0


def deck(vdd):
    ramps = channel_deck.code_trip_lines(range(CODES), MID_CODE, SETTING_MV, SETTING_MV, vdd, NOMINAL_STEP_MV)
    lines = [".control", channel_deck.SAVE, channel_deck.PRECHECK, *ramps, ".endc"]
    return channel_deck.sources(SETTING_MV, MID_CODE, 40) + "\n".join(lines)


def thresholds(values):
    """Threshold of every code in mV above the baseline, from the measured trips."""
    found = channel_deck.code_trips(values, range(CODES))
    if missing := [code for code in range(CODES) if code not in found]:
        raise ValueError(f"no rising trip for codes {missing}")
    return [found[code] for code in range(CODES)]


def figures(points):
    if len(points) != CODES:
        raise ValueError(f"{len(points)} thresholds, expected {CODES}")
    steps = [after - before for before, after in zip(points, points[1:])]
    return {"min_step_mv": min(steps), "max_step_mv": max(steps), "down_mv": points[MID_CODE] - points[0],
            "up_mv": points[CODES - 1] - points[MID_CODE], "threshold_mid_mv": points[MID_CODE]}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = channel_deck.simulate("trimsweep", deck(float(os.environ["SIGNOFF_VDD"])), folder)
    points = thresholds(values)
    for code, point in enumerate(points):
        print(f"threshold_code_{code} = {point:.4f}")
    for name, value in figures(points).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
