#!/usr/bin/env python3
# =============================================================================
# tester_scan.py    tester's half-count trim scan against the trim search
# =============================================================================
"""Command bench: scans trim codes downward with tester pulses on TP and the
synthesised counter on HIT, TESTD and READYD, then compares the first code
whose count reaches half the pulses with the trim search's code."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
import hits  # noqa: E402
import trim  # noqa: E402
from channel_deck import CODES, PRECHECK, ROOT  # noqa: E402

COUNTER = ROOT / "build" / "logic" / "strobe_counter.spice"
SETTING_MV = 20.0

# -----------------------------------------------------------------------------
# Tester sequence
# -----------------------------------------------------------------------------
# Each code is one run from an operating point with TEST low, so the DAC and
# the bias lines are settled and the counter is cleared. TEST then rises and
# only the mux, whose select ramps last tens of ns, must settle before the
# first pulse, in place of the 2 us that a tester waits after a code change.
PULSES = 8
HALF = PULSES // 2
TEST_RISE_US = 0.05
FIRST_PULSE_US = 0.5
# At 0.3 us the tail of a pulse adds 0.01 mV to the next peak.
SPACING_US = 0.3
READ_US = FIRST_PULSE_US + PULSES * SPACING_US

# The scan starts this many codes above the trim search's code rather than
# at 63, to keep the run short. A scan from 63 would take about 15 minutes at
# tt, 28 s for each code that does not fire. The first code scanned must
# count fewer than half the pulses, or the scan fails. The threshold rises
# with the code (row trim_monotonic), so no code above the first would have
# reached half, and the stop is the one that a scan from 63 finds.
START_ABOVE = 3

NO_CODE = -1


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def decode_count(levels, supply):
    """COUNT from the levels of COUNT0 to COUNT6; a missing level or one
    between the rails raises."""
    if len(levels) != hits.COUNT_BITS:
        raise ValueError(f"{len(levels)} COUNT levels, expected {hits.COUNT_BITS}")
    value = 0
    for bit, level in enumerate(levels):
        if level is None:
            raise ValueError(f"COUNT{bit} was not read")
        if hits.LOGIC_MARGIN * supply < level < (1 - hits.LOGIC_MARGIN) * supply:
            raise ValueError(f"COUNT{bit} reads {level:.3f} V, between the rails")
        value |= int(level > supply / 2) << bit
    return value


def scan_code(counts, half=HALF):
    """The first code, going down, whose count reaches half; counts maps the
    codes scanned to their counts and must run down without a gap. NO_CODE
    when none reaches half. A first code that already reaches half raises,
    because the scan then started under the threshold."""
    if not counts:
        raise ValueError("no code was scanned")
    codes = sorted(counts, reverse=True)
    if codes != list(range(codes[0], codes[-1] - 1, -1)):
        raise ValueError(f"the scan left out codes: {codes}")
    if counts[codes[0]] >= half:
        raise ValueError(f"code {codes[0]}, the first scanned, already counts {counts[codes[0]]} of {2 * half}")
    for code in codes:
        if counts[code] >= half:
            return code
    return NO_CODE


def code_difference(scanned, trimmed):
    """Distance between the scan's and the trim search's codes; a scan that
    found no code is a full range away."""
    return CODES if scanned == NO_CODE else abs(scanned - trimmed)


def kit_cells(path):
    """The sky130_fd_sc_hd cells that a SPICE netlist instantiates."""
    return set(re.findall(r"(?im)^x\S*\s.*?\b(sky130_fd_sc_hd__\w+)\s*$", Path(path).read_text()))


def missing_cells(counter, netlist):
    """Kit cells of the counter that the simulated netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    return sorted(kit_cells(counter) - defined)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def scan_deck(code, counter=COUNTER):
    """One code: TEST rises, PULSES tester pulses follow, COUNT is read. Each
    pulse peaks at exactly the setting (CR-RC of 30 ns), so a code whose
    rising trip lies under the setting counts every pulse and one above it
    counts none, and the count reaches half at the code whose threshold
    equals the setting."""
    pulses = " ".join(f"+ crrc(time-{FIRST_PULSE_US + index * SPACING_US:g}u)" for index in range(PULSES))
    bits = [f"meas tran bit{bit} find v(c{bit}) at={READ_US:g}u" for bit in range(hits.COUNT_BITS)]
    saved = " ".join(f"v(c{bit})" for bit in range(hits.COUNT_BITS))
    return "\n".join([
        f".include \"{counter}\"",
        "XCNT   HIT TESTD READYD C0 C1 C2 C3 C4 C5 C6 VDDD 0 strobe_counter",
        f".param threshold_mv={SETTING_MV:g}",
        f".param code={code}",
        "VTHRS  VTHRS 0 {1.0 + threshold_mv*1m}",
        "VEN    ENS   0 {vdd}",
        f"VTEST  TESTS 0 PWL(0 0 {TEST_RISE_US:g}u 0 {TEST_RISE_US + 0.001:g}u {{vdd}})",
        "VIN    SIN   0 1.0",
        ".func crrc(t) {t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}",
        f"BTP    STP   0 V = 1.0 + {{threshold_mv*1m}}*(0 {pulses})",
        ".control",
        f"save v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn) {saved}",
        PRECHECK,
        # Steps of up to 1 ns keep the counter's flip-flops in their state;
        # the channel benches say why.
        f"tran 1n {READ_US + 0.05:g}u 0 1n",
        *bits,
        "set wr_singlescale",
        "wrdata scan_hit.txt v(hit) v(halfd)",
        ".endc",
    ])


def hit_pulses(path):
    """Rising HIT edges in a run's wrdata file of time, v(hit) and v(halfd)."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: expected rows of time, v(hit) and v(halfd)")
    time, hit, half = ([float(row[index]) for row in rows] for index in range(3))
    return len(hits.rising_crossings(time, hit, half))


# -----------------------------------------------------------------------------
# One sample
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not COUNTER.is_file():
        raise FileNotFoundError(f"{COUNTER}: build the counter's netlist first (make netlist)")
    missing = missing_cells(COUNTER, os.environ["SIGNOFF_NETLIST"])
    if missing:
        raise RuntimeError(f"the bench's cell list lacks the counter's cells {missing}")

    # Trim search
    trip_mid, trips, trim_code = trim.search(folder, vdd)
    if trip_mid is None:
        raise RuntimeError("the untrimmed trip lies outside the search ramp, so there is no code to compare")

    # Scan
    counts, pulses_seen = {}, {}
    for code in range(min(CODES - 1, trim_code + START_ABOVE), -1, -1):
        values = channel_deck.simulate(f"scan_{code}", scan_deck(code), folder)
        counts[code] = decode_count([values.get(f"bit{bit}") for bit in range(hits.COUNT_BITS)], vddd)
        pulses_seen[code] = hit_pulses(folder / "scan_hit.txt")
        if counts[code] >= HALF:
            break
    scanned = scan_code(counts)

    first = max(counts)
    print(f"scan_first_code = {first}")
    print(f"scan_first_count = {counts[first]}")
    print(f"scan_codes = {len(counts)}")
    print(f"scan_count = {counts[min(counts)]}")
    print(f"scan_count_errors = {sum(abs(counts[code] - pulses_seen[code]) for code in counts)}")
    print(f"scan_code = {scanned}")
    print(f"trim_code = {trim_code}")
    print(f"code_difference = {code_difference(scanned, trim_code)}")


if __name__ == "__main__":
    main()
