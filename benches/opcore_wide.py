#!/usr/bin/env python3
# =============================================================================
# opcore_wide.py    core device headroom, one run a code on a wide ramp
# =============================================================================
"""Command bench, run on the schematic: opcore.py's probes and figures, with
the trip ramp widened to 100 mV either side of the 50 mV setting and each
code in its own run. A code that does not trip on the ramp prints
tripped_CODE = 0 and no margins; the other codes are still measured."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
import opcore  # noqa: E402
from channel_deck import PRECHECK, SAVE, sources, trim_bits  # noqa: E402

# Code 63 at the 50 mV setting trips near 120 mV at tt, past the top of
# opcore's own ramp (110 mV).
SPAN_MV = 100
DIGITS = {"trip": 3, "level": 4}

# ngspice writes its notes to stderr, which shares the log with the buffered
# stdout, so a note can land inside a printed value. Each note ends its own line.
NOTE = re.compile(r"Note: [^\n]*\n")


def without_notes(text):
    return NOTE.sub("", text)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(devices, vdd, code):
    """One code: its rising trip on the ramp, then, if it tripped, the
    operating point with IN held there. A failed measure keeps the value set
    before it."""
    label = f"c{code}"
    control = [".control", SAVE + "".join(f" v(xch.xcore.{node})" for node in opcore.NODES), PRECHECK,
               trim_bits(code, vdd), f"tran 2n {0.25 + SPAN_MV / 10:g}u",
               f"let trip_{code} = 0",
               f"meas tran trip_{code} find v(in) when v(hit)=v(halfd) rise=1",
               f"print trip_{code}",
               f"if trip_{code} > 0",
               f"alter vin dc = $&trip_{code}", "op",
               *opcore.margin_lines(label, devices), *opcore.level_lines(label),
               "end", ".endc"]
    return sources(opcore.SETTING, 32, SPAN_MV) + "\n".join(control)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(values, devices, code):
    """opcore.py's figures of one code from its run's values, under the same
    names. A trip with any probe missing raises."""
    trip = values.get(f"trip_{code}")
    if trip is None:
        raise RuntimeError(f"the run of code {code} printed no trip")
    if trip <= 0:
        return {f"tripped_{code}": 0, f"ramp_top_{code}_mv": opcore.SETTING + SPAN_MV}

    names = {f"m_c{code}_{name}" for name, _ in devices} | {f"v_c{code}_{node.replace('.', '_')}" for node in opcore.NODES}
    if missing := sorted(names - set(values)):
        raise RuntimeError(f"{len(missing)} values of code {code} missing from the log, first {missing[0]}")
    margins = {name: values[f"m_c{code}_{name}"] * 1000 for name, _ in devices}
    found = {f"tripped_{code}": 1, f"trip_{code}_mv": (trip - 1.0) * 1000, f"worst_margin_{code}_mv": min(margins.values())}
    found |= {f"margin_{code}_{name}_mv": value for name, value in margins.items()}
    found |= {f"level_{code}_{node.replace('.', '_')}_v": values[f"v_c{code}_{node.replace('.', '_')}"] for node in opcore.NODES}
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    devices = opcore.core_transistors(channel_deck.ROOT)
    for code in opcore.CODES:
        name = f"opcore_{code}"
        channel_deck.simulate(name, deck(devices, vdd, code), folder)
        values = channel_deck.read_values(without_notes((folder / f"{name}.log").read_text(errors="replace")))
        for figure, value in figures(values, devices, code).items():
            print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.{DIGITS.get(figure.split('_')[0], 1)}f}")


if __name__ == "__main__":
    main()
