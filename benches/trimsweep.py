#!/usr/bin/env python3
# =============================================================================
# trimsweep.py    threshold against trim code
# =============================================================================
"""Command bench. Each code's threshold is the input at which OP equals ON,
interpolated between two .op points placed where the nominal mapping expects
it. The rising trip adds the comparator's own half window, which is the same
at every code, so the steps between codes are the threshold's."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402

SETTING_MV = 20.0
CODES = 64
MID_CODE = 32
NOMINAL_STEP_MV = 1.17
SPAN_MV = 1.5


def expected_mv(code):
    return SETTING_MV + (code - MID_CODE) * NOMINAL_STEP_MV


def deck(vdd):
    lines = [f".param threshold_mv={SETTING_MV:g}", ".param code=32",
             "VTHRS  VTHRS 0 {1.0 + threshold_mv*1m}", "VEN    ENS   0 {vdd}", "VTEST  TESTS 0 0", "VTP    STP   0 1.0",
             "VIN    SIN   0 1.0", ".control", "save v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn) v(xch.xcore.op) v(xch.xcore.on)",
             channel_deck.PRECHECK]
    for code in range(CODES):
        lines.append(channel_deck.trim_bits(code, vdd))
        for side, offset in (("a", -SPAN_MV), ("b", SPAN_MV)):
            lines += channel_deck.balance_lines(f"{side}_{code}", expected_mv(code) + offset)
    lines.append(".endc")
    return "\n".join(lines)


def thresholds(values):
    """Threshold of every code in mV above the baseline, from the printed OP - ON values."""
    found = []
    for code in range(CODES):
        try:
            low = (expected_mv(code) - SPAN_MV, values[f"d_a_{code}"])
            high = (expected_mv(code) + SPAN_MV, values[f"d_b_{code}"])
        except KeyError as missing:
            raise ValueError(f"no OP - ON value {missing} for code {code}") from None
        found.append(channel_deck.crossing(low, high))
    return found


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
