#!/usr/bin/env python3
# =============================================================================
# hits.py    counts HIT pulses against threshold crossings
# =============================================================================
"""Reads hits.txt, written by a channel deck, and prints the missing and extra
hits. The file is ngspice's wrdata output with wr_singlescale and wr_vecnames
set, holding the columns listed in COLUMNS. With --counter it also holds
COUNT_COLUMNS, the outputs of the hit counter, whose reading before each fall
of TEST is compared with the hits and tester pulses of that window."""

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

# Hit counter
COUNT_BITS = 7
FULL_COUNT = 2**COUNT_BITS - 1
COUNT_COLUMNS = tuple(f"v(c{bit})" for bit in range(COUNT_BITS))
# COUNT is read this long before TEST starts to fall, ahead of the clear that
# follows through the level shifter.
READ_AHEAD = 10e-9
# A COUNT bit further than this share of VDDD from both rails reads as no count.
LOGIC_MARGIN = 0.1


class StimulusError(ValueError):
    pass


def read_table(path, columns=COLUMNS):
    path = Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if tuple(names) != tuple(columns):
        raise ValueError(f"{path}: columns {names}, expected {list(columns)}")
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


def falling_crossings(time, values, levels):
    """Times at which values falls through levels."""
    return rising_crossings(time, [-value for value in values], [-level for level in levels])


def level_at(time, values, moment):
    """The sample at or just before moment."""
    return values[max(bisect.bisect_right(time, moment) - 1, 0)]


def crossings(table):
    """Rising crossings of the setting by the selected input while READY is
    high; a pulse that peaks too close to the setting is refused."""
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
    return [moment for moment in rising_crossings(time, signal, setting) if level_at(time, ready, moment)]


def count(table):
    events = crossings(table)
    edges = rising_crossings(table["time"], table["v(hit)"], table["v(halfd)"])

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


# -----------------------------------------------------------------------------
# Hit counter readings
# -----------------------------------------------------------------------------

def read_count(table, moment):
    """COUNT at moment, or None when a bit sits between the rails."""
    time = table["time"]
    supply = 2 * level_at(time, table["v(halfd)"], moment)
    value = 0
    for bit, name in enumerate(COUNT_COLUMNS):
        level = level_at(time, table[name], moment)
        if LOGIC_MARGIN * supply < level < (1 - LOGIC_MARGIN) * supply:
            return None
        value |= int(level > supply / 2) << bit
    return value


def window_error(counted, hit_pulses, sent):
    """Distance of a window's count from the HIT pulses and from the tester
    pulses sent, each saturated as the counter saturates; no reading is one error."""
    if counted is None:
        return 1
    return max(abs(counted - min(hit_pulses, FULL_COUNT)), abs(counted - min(sent, FULL_COUNT)))


def tally(table):
    """Compares COUNT before every fall of TEST with the HIT pulses and the
    crossings since TEST rose, while READY was high, and checks that COUNT
    is cleared before every rise of TEST."""
    missing = [name for name in COUNT_COLUMNS if name not in table]
    if missing:
        raise ValueError(f"the counter's columns {missing} are missing")
    time = table["time"]
    rises = rising_crossings(time, table["v(tests)"], table["v(halfa)"])
    falls = falling_crossings(time, table["v(tests)"], table["v(halfa)"])
    if not falls:
        raise StimulusError("TEST never falls, so COUNT is never read")

    events = crossings(table)
    ready = [value > half for value, half in zip(table["v(xch.ready)"], table["v(halfa)"])]
    edges = [edge for edge in rising_crossings(time, table["v(hit)"], table["v(halfd)"]) if level_at(time, ready, edge)]

    errors, counted_total = 0, 0
    for fall in falls:
        start = max([rise for rise in rises if rise < fall], default=time[0])
        read = fall - READ_AHEAD
        hit_pulses = sum(start < edge <= read for edge in edges)
        sent = sum(start < event <= read for event in events)
        counted = read_count(table, read)
        errors += window_error(counted, hit_pulses, sent)
        counted_total += counted or 0
    for rise in rises:
        if rise - READ_AHEAD > time[0] and read_count(table, rise - READ_AHEAD) != 0:
            errors += 1
    return {"count_windows": len(falls), "counted": counted_total, "count_errors": errors}


def main(argv):
    arguments = argv[1:]
    counter = "--counter" in arguments
    arguments = [argument for argument in arguments if argument != "--counter"]
    path = Path(arguments[0]) if arguments else Path(os.environ["SIGNOFF_DIR"]) / "hits.txt"
    table = read_table(path, COLUMNS + COUNT_COLUMNS if counter else COLUMNS)
    figures = count(table)
    if counter:
        counted = tally(table)
        figures["errors"] += counted["count_errors"]
        figures.update(counted)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
