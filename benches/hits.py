#!/usr/bin/env python3
# =============================================================================
# hits.py    counts HIT pulses against threshold crossings
# =============================================================================
"""Reads hits.txt, written by a channel deck, and prints the missing and extra
hits. The file is ngspice's wrdata output with wr_singlescale and wr_vecnames
set, holding the columns listed in COLUMNS."""

import bisect
import math
import os
import sys
from pathlib import Path

COLUMNS = ("time", "v(sin)", "v(stp)", "v(vthrs)", "v(vbls)", "v(tests)", "v(xch.ready)", "v(hit)", "v(halfd)", "v(halfa)")

# A HIT edge belongs to a crossing when it comes from EARLY before it to LATE
# after it. LATE covers the 8 ns delay limit with room for small overdrive.
EARLY = 10e-9
LATE = 40e-9

# A pulse whose peak lies this close to the setting can fire or not, so a
# sequence holding one is refused.
AMBIGUOUS = (0.8, 1.2)


class StimulusError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise ValueError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        for name, word in zip(names, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {word} is not a number")
            table[name].append(value)
    if len(table["time"]) < 2:
        raise ValueError(f"{path}: no data")
    return table


def rising_crossings(time, values, levels):
    """Times at which values rises through levels, both sampled on time."""
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - levels[index - 1]
        after = values[index] - levels[index]
        if before < 0 <= after:
            share = -before / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def level_at(time, values, moment):
    """The sample at or just before moment."""
    return values[max(bisect.bisect_right(time, moment) - 1, 0)]


def count(table):
    time = table["time"]
    testing = [test > half for test, half in zip(table["v(tests)"], table["v(halfa)"])]
    signal = [(tp if on else sin) - base for sin, tp, on, base in zip(table["v(sin)"], table["v(stp)"], testing, table["v(vbls)"])]
    setting = [thr - base for thr, base in zip(table["v(vthrs)"], table["v(vbls)"])]

    # Pulses and their peaks, measured against the setting
    above_half, peak = False, 0.0
    for value, level in zip(signal, setting):
        ratio = value / level
        if ratio > 0.5:
            above_half, peak = True, max(peak, ratio)
        elif above_half:
            if AMBIGUOUS[0] <= peak <= AMBIGUOUS[1]:
                raise StimulusError(f"a pulse peaks at {peak:.3f} times the setting, too close to call")
            above_half, peak = False, 0.0

    ready = [value > half for value, half in zip(table["v(xch.ready)"], table["v(halfa)"])]
    events = [moment for moment in rising_crossings(time, signal, setting) if level_at(time, ready, moment)]
    edges = rising_crossings(time, table["v(hit)"], table["v(halfd)"])

    matched, extra = set(), 0
    for edge in edges:
        owners = [index for index, moment in enumerate(events) if index not in matched and moment - EARLY <= edge <= moment + LATE]
        if owners:
            matched.add(owners[-1])
        else:
            extra += 1
    stuck = int(table["v(hit)"][-1] > table["v(halfd)"][-1])
    missing = len(events) - len(matched)
    return {"errors": missing + extra + stuck, "events": len(events), "hit_pulses": len(edges),
            "missing": missing, "extra": extra, "stuck": stuck}


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "hits.txt"
    for name, value in count(read_table(path)).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
