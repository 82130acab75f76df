#!/usr/bin/env python3
# =============================================================================
# trimtemp.py    trim found at 27 C, held at -20 and 85 C
# =============================================================================
"""Command bench: finds one sample's trim code at 27 C with the search of
trim.py, holds it, and repeats trim.py's verification at 27, -20 and 85 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
import hits  # noqa: E402
import trim  # noqa: E402
from channel_deck import CODES, MID_CODE, NOMINAL_STEP_MV  # noqa: E402

TRIM_TEMPERATURE = 27.0
TEMPERATURES = {"room": 27.0, "cold": -20.0, "hot": 85.0}


# -----------------------------------------------------------------------------
# Temperature inside a deck
# -----------------------------------------------------------------------------
# ngspice's reset brings back the .temp of the corner header, so the option
# must follow .control and every reset, ahead of the next analysis.

def at_temperature(deck, temperature):
    """The deck text with its control block run at temperature in C."""
    lines, control = [], False
    for line in deck.split("\n"):
        lines.append(line)
        word = line.strip().lower()
        if word == ".control":
            control = True
        if word in (".control", "reset"):
            lines.append(f"option temp={temperature:g}")
    if not control:
        raise ValueError("the deck has no .control block")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def held_figures(values, wake):
    """Trips, worst error, release point and false hits of one verification,
    from its measured values and the HIT count of its wake."""
    trips = {setting: trim.volts_to_mv(values.get(f"trip_{int(setting)}")) for setting in trim.SETTINGS}
    return {"trips": trips, "error": trim.worst_error(trips),
            "release": trim.release_point(values.get("release_5")), "false_hits": wake["errors"]}


def drift(room, other):
    """The largest move of a trip from its 27 C value; a missing trip is out of range."""
    if set(room) != set(other) or not room:
        raise ValueError("the two verifications hold different settings")
    if any(trip is None for trip in (*room.values(), *other.values())):
        return trim.OUT_OF_RANGE_MV
    return max(abs(other[setting] - room[setting]) for setting in room)


def summary(held):
    """Worst figures over every temperature: largest error and drift, lowest
    release point, all false hits."""
    if set(held) != set(TEMPERATURES):
        raise ValueError(f"verifications at {sorted(held)}, expected {sorted(TEMPERATURES)}")
    room = held["room"]["trips"]
    return {"error_mv": max(figures["error"] for figures in held.values()),
            "drift_mv": max(drift(room, figures["trips"]) for figures in held.values()),
            "release_mv": min(figures["release"] for figures in held.values()),
            "false_hits": sum(figures["false_hits"] for figures in held.values())}


# -----------------------------------------------------------------------------
# One sample
# -----------------------------------------------------------------------------

def search(folder, vdd):
    """The untrimmed offset at 20 mV and the code chosen, both at TRIM_TEMPERATURE."""
    def run(name, deck):
        return channel_deck.simulate(name, at_temperature(deck, TRIM_TEMPERATURE), folder)

    untrimmed = channel_deck.code_trips(run("untrimmed", trim.search_deck([MID_CODE], MID_CODE, trim.SEARCH_SETTING, vdd, 40)), [MID_CODE])
    if MID_CODE not in untrimmed:
        raise RuntimeError("the untrimmed trip lies outside the search ramp")
    trip_mid = untrimmed[MID_CODE]

    start = trim.estimate_code(trip_mid - trim.SEARCH_SETTING)
    window = range(max(0, start - trim.WINDOW), min(CODES, start + trim.WINDOW + 1))
    expected = trip_mid + (start - MID_CODE) * NOMINAL_STEP_MV
    trips = channel_deck.code_trips(run("search", trim.search_deck(window, start, expected, vdd)), window)
    return trip_mid - trim.SEARCH_SETTING, trim.choose_code(trips)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset, code = search(folder, vdd)

    held = {}
    for label, temperature in TEMPERATURES.items():
        # Each verification writes its own hits.txt; an old one must never be read.
        (folder / "hits.txt").unlink(missing_ok=True)
        values = channel_deck.simulate(f"verify_{label}", at_temperature(trim.verify_deck(code), temperature), folder)
        held[label] = held_figures(values, hits.count(hits.read_table(folder / "hits.txt")))

    print(f"offset_mv = {offset:.4f}")
    print(f"code = {code}")
    for label, figures in held.items():
        for setting, trip in figures["trips"].items():
            print(f"trip_{int(setting)}_{label}_mv = {trim.OUT_OF_RANGE_MV if trip is None else trip:.4f}")
        print(f"error_{label}_mv = {figures['error']:.4f}")
        print(f"release_{label}_mv = {figures['release']:.4f}")
        print(f"false_hits_{label} = {figures['false_hits']}")
    for name, value in summary(held).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
