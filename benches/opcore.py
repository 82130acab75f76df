#!/usr/bin/env python3
# =============================================================================
# opcore.py    core device headroom at the 50 mV trip point
# =============================================================================
"""Command bench, run on the schematic (device probes need its names). For
codes 0, 32 and 63 at the 50 mV setting it finds the rising trip, holds IN
there and prints every core transistor's |Vds| less |Vdsat| and the levels
of the core's inner nodes."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
from channel_deck import PRECHECK, SAVE, sources, trim_bits  # noqa: E402

SETTING = 50.0
SPAN_MV = 60
CODES = (0, 32, 63)
BLOCKS = {"xpre": "strobe_preamp", "xcmp": "strobe_comparator", "xout": "strobe_output"}
NODES = ("op", "on", "xpre.dp", "xpre.dn", "xpre.gp", "xpre.gn", "xpre.tail", "cp", "cn",
         "xcmp.ctail", "xout.fo", "xout.vr", "xout.fa", "xout.fb", "hb")
DEVICE = re.compile(r"^(X\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)", re.I)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def transistors(text):
    """(instance, model) for every transistor line of a subcircuit file."""
    return [(match[1].lower(), match[2].lower()) for match in map(DEVICE.match, text.split("\n")) if match]


def core_transistors(root):
    found = []
    for block, cell in BLOCKS.items():
        for name, model in transistors((root / "spice" / f"{cell}.spice").read_text()):
            found.append((f"{block}_{name}", f"@m.xch.xcore.{block}.{name}.m{model}"))
    if not found:
        raise RuntimeError("no transistor found in the core's files")
    return found


def margin_lines(label, devices):
    """Control lines printing |Vds| - |Vdsat| of each device as m_LABEL_DEVICE."""
    lines = []
    for name, probe in devices:
        lines.append(f"let m_{label}_{name} = abs({probe}[vds]) - abs({probe}[vdsat])")
        lines.append(f"print m_{label}_{name}")
    return lines


def level_lines(label):
    lines = []
    for node in NODES:
        name = node.replace(".", "_")
        lines += [f"let v_{label}_{name} = v(xch.xcore.{node})", f"print v_{label}_{name}"]
    return lines


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(devices, vdd):
    control = [".control", SAVE + "".join(f" v(xch.xcore.{node})" for node in NODES), PRECHECK]
    for code in CODES:
        control += [trim_bits(code, vdd), f"tran 2n {0.25 + SPAN_MV / 10:g}u",
                    f"meas tran trip_{code} find v(in) when v(hit)=v(halfd) rise=1",
                    f"meas tran hit_start_{code} find v(hit) at=0.1u",
                    f"alter vin dc = $&trip_{code}", "op",
                    *margin_lines(f"c{code}", devices), *level_lines(f"c{code}")]
    control.append(".endc")
    return sources(SETTING, 32, SPAN_MV) + "\n".join(control)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = core_transistors(channel_deck.ROOT)
    values = channel_deck.simulate("opcore", deck(devices, float(os.environ["SIGNOFF_VDD"])), folder)
    missing = [code for code in CODES if f"trip_{code}" not in values]
    if missing:
        raise RuntimeError(f"no trip found for codes {missing}")
    for code in CODES:
        print(f"trip_{code}_mv = {(values[f'trip_{code}'] - 1.0) * 1000:.3f}")
        margins = {name: values[f"m_c{code}_{name}"] for name, _ in devices}
        worst = min(margins, key=margins.get)
        print(f"worst_margin_{code}_mv = {margins[worst] * 1000:.1f}")
        for name, value in margins.items():
            print(f"margin_{code}_{name}_mv = {value * 1000:.1f}")
        for node in NODES:
            key = f"v_c{code}_{node.replace('.', '_')}"
            print(f"level_{code}_{node.replace('.', '_')}_v = {values[key]:.4f}")


if __name__ == "__main__":
    main()
