#!/usr/bin/env python3
# =============================================================================
# trim.py    trim search and trimmed threshold error of one sample
# =============================================================================
"""Command bench: finds the trim code for the 20 mV setting, holds it, and
prints the error at 5, 20 and 50 mV, the release point at 5 mV and the false
hits while waking."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
import hits  # noqa: E402
from channel_deck import CODES, MID_CODE, NOMINAL_STEP_MV, PRECHECK, SAVE, sources  # noqa: E402

SEARCH_SETTING = 20.0
SETTINGS = (5.0, 20.0, 50.0)
RELEASE_SETTING = 5.0
VERIFY_SPAN_MV = 10
# A trip that is not found inside its ramp puts the error past any limit.
OUT_OF_RANGE_MV = 1000.0
# Trips are printed to 1 uV, so a trip this close to the setting may lie on
# either side of it.
READ_TOLERANCE_MV = 0.002


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def estimate_code(offset_mv):
    """The code that the nominal step says cancels an untrimmed offset."""
    return min(CODES - 1, max(0, MID_CODE - round(offset_mv / NOMINAL_STEP_MV)))


def choose_code(trips_mv, setting_mv=SEARCH_SETTING):
    """The code whose rising trip lies nearest the setting; trips_mv maps
    codes to rising trips."""
    if not trips_mv:
        raise ValueError("no code has a rising trip")
    return min(sorted(trips_mv), key=lambda code: abs(trips_mv[code] - setting_mv))


def check_walk(trips_mv, setting_mv=SEARCH_SETTING):
    """Refuses a search that ended before its trips reached the setting,
    unless it ran out of codes on that side. A trip within the read
    resolution of the setting counts on both sides of it."""
    if not trips_mv:
        raise ValueError("no code has a rising trip")
    if sorted(trips_mv) != list(range(min(trips_mv), max(trips_mv) + 1)):
        raise ValueError(f"the search left out codes: {sorted(trips_mv)}")
    below = [code for code, trip in trips_mv.items() if trip < setting_mv + READ_TOLERANCE_MV]
    above = [code for code, trip in trips_mv.items() if trip >= setting_mv - READ_TOLERANCE_MV]
    if not above and max(below) != CODES - 1 or not below and min(above) != 0:
        raise ValueError(f"the search stopped short of {setting_mv:g} mV: {dict(sorted(trips_mv.items()))}")


def worst_error(trips_mv):
    """The largest distance of a trip from its setting; a missing trip is out of range."""
    if not trips_mv:
        raise ValueError("no trip was measured")
    return max(OUT_OF_RANGE_MV if trip is None else abs(trip - setting) for setting, trip in trips_mv.items())


def release_point(trip):
    """The falling trip at the lowest setting in mV; a HIT that never falls
    released under the bottom of the ramp, so it counts as far below."""
    return -OUT_OF_RANGE_MV if trip is None else volts_to_mv(trip)


def volts_to_mv(trip):
    """A trip point on IN, in mV above the 1.0 V baseline; None stays None."""
    return None if trip is None else (trip - 1.0) * 1000


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def untrimmed_deck(vdd, span_mv=40):
    """Rising trip of the mid code on a ramp around the search setting."""
    ramp = channel_deck.ramp_trip_lines(f"trip_{MID_CODE}", "0", span_mv, MID_CODE, vdd)
    return sources(SEARCH_SETTING, MID_CODE, span_mv) + "\n".join([".control", SAVE, PRECHECK, *ramp, ".endc"])


def search_deck(start_code, start_mv, vdd, start_span_mv=20):
    """Rising trips on ramps at the search setting, from start_code, whose
    trip is looked for around start_mv, code by code towards the setting."""
    ramps = channel_deck.walk_lines(start_code, start_mv, SEARCH_SETTING, vdd, NOMINAL_STEP_MV, start_span_mv)
    return sources(SEARCH_SETTING, MID_CODE, start_span_mv) + "\n".join([".control", SAVE, PRECHECK, *ramps, ".endc"])


def verify_deck(code):
    """Rising trip at each setting with the code held, the falling trip at
    5 mV from a ramp up and back down, then a wake at 5 mV
    with the input at the baseline, followed by two pulses that must fire."""
    control = [".control", SAVE, PRECHECK]
    for setting in SETTINGS:
        fall = "release_5" if setting == RELEASE_SETTING else None
        control += [f"alterparam threshold_mv = {setting:g}", "reset", SAVE,
                    *channel_deck.trip_lines(f"trip_{int(setting)}", VERIFY_SPAN_MV, fall)]
    control += ["alterparam mode = 1", "reset", SAVE,
                "set wr_singlescale", "set wr_vecnames", "tran 1n 4.5u 0 5n",
                "linearize " + " ".join(hits.COLUMNS[1:]), "wrdata hits.txt " + " ".join(hits.COLUMNS[1:]), ".endc"]
    # The check before the stimulus runs at the search setting: at 5 mV a
    # sample whose release point is under the baseline can sit with HIT high,
    # which the wake run below counts.
    return sources(SEARCH_SETTING, code, VERIFY_SPAN_MV) + "\n".join(control)


# -----------------------------------------------------------------------------
# One sample
# -----------------------------------------------------------------------------

def search(folder, vdd):
    """The untrimmed trip of the mid code, the trips walked and the chosen
    code; the untrimmed trip is None when it lies outside the search ramp."""
    untrimmed = channel_deck.code_trips(channel_deck.simulate("untrimmed", untrimmed_deck(vdd), folder), [MID_CODE])
    if MID_CODE not in untrimmed:
        return None, {}, None
    trip_mid = untrimmed[MID_CODE]

    start = estimate_code(trip_mid - SEARCH_SETTING)
    expected = trip_mid + (start - MID_CODE) * NOMINAL_STEP_MV
    trips = channel_deck.code_trips(channel_deck.simulate("search", search_deck(start, expected, vdd), folder), range(CODES))
    check_walk(trips)
    return trip_mid, trips, choose_code(trips)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    trip_mid, trips, code = search(folder, vdd)
    if trip_mid is None:
        # The untrimmed trip lies outside the search ramp, so the sample can't be trimmed.
        print(f"offset_mv = {OUT_OF_RANGE_MV:g}")
        print(f"code = {MID_CODE}")
        print(f"error_mv = {OUT_OF_RANGE_MV:g}")
        return

    checked = channel_deck.simulate("verify", verify_deck(code), folder)
    settled = {setting: volts_to_mv(checked.get(f"trip_{int(setting)}")) for setting in SETTINGS}
    wake = hits.count(hits.read_table(folder / "hits.txt"))

    print(f"offset_mv = {trip_mid - SEARCH_SETTING:.4f}")
    print(f"code = {code}")
    for setting, trip in settled.items():
        print(f"trip_{int(setting)}_mv = {OUT_OF_RANGE_MV if trip is None else trip:.4f}")
    print(f"error_mv = {worst_error(settled):.4f}")
    print(f"release_mv = {release_point(checked.get('release_5')):.4f}")
    print(f"false_hits = {wake['errors']}")
    print(f"wake_extra = {wake['extra']}")
    print(f"pulse_missing = {wake['missing']}")


if __name__ == "__main__":
    main()
