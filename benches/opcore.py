#!/usr/bin/env python3
# =============================================================================
# opcore.py    core device headroom at the 50 mV trip point
# =============================================================================
"""Command bench, run on the schematic (device probes need its names). For
codes 0, 32 and 63 at the 50 mV setting it finds each code's rising trip on
its own ramp, holds IN there and prints every core transistor's |Vds| less
|Vdsat| and the levels of the core's inner nodes. A code that does not trip
on the ramp prints tripped_CODE = 0 and no margins."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
from channel_deck import NUMBER, PRECHECK, SAVE, sources, trim_bits  # noqa: E402

SETTING = 50.0
# Code 63 trips near 134 mV at ss_cold, so the ramp runs 100 mV either side
# of the setting.
SPAN_MV = 100
CODES = (0, 32, 63)
BLOCKS = {"xpre": "strobe_preamp", "xcmp": "strobe_comparator", "xout": "strobe_output"}
NODES = ("op", "on", "xpre.dp", "xpre.dn", "xpre.gp", "xpre.gn", "xpre.tail", "cp", "cn",
         "xcmp.ctail", "xout.fo", "xout.vr", "xout.fa", "xout.fb", "hb")
DEVICE = re.compile(r"^(X\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)", re.I)
PRINTED = re.compile(rf"([A-Za-z_]\w*) = ({NUMBER})")
DIGITS = {"trip": 3, "level": 4}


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


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# ngspice's notes go to stderr and can land inside a value in a shared log,
# so every value is printed into the code's own file and read from there.

def margin_lines(label, devices, path):
    """Control lines printing |Vds| - |Vdsat| of each device as m_LABEL_DEVICE."""
    lines = []
    for name, probe in devices:
        lines.append(f"let m_{label}_{name} = abs({probe}[vds]) - abs({probe}[vdsat])")
        lines.append(f"print m_{label}_{name} >> {path}")
    return lines


def level_lines(label, path):
    lines = []
    for node in NODES:
        name = node.replace(".", "_")
        lines += [f"let v_{label}_{name} = v(xch.xcore.{node})", f"print v_{label}_{name} >> {path}"]
    return lines


def deck(devices, vdd, code, path):
    """One code: its rising trip on the ramp, then, if it tripped, the
    operating point with IN held there. A failed measure keeps the value set
    before it."""
    label = f"c{code}"
    control = [".control", SAVE + "".join(f" v(xch.xcore.{node})" for node in NODES), PRECHECK,
               trim_bits(code, vdd), f"tran 2n {0.25 + SPAN_MV / 10:g}u",
               f"let trip_{code} = 0",
               f"meas tran trip_{code} find v(in) when v(hit)=v(halfd) rise=1",
               f"print trip_{code} > {path}",
               f"if trip_{code} > 0",
               f"alter vin dc = $&trip_{code}", "op",
               *margin_lines(label, devices, path), *level_lines(label, path),
               "end", ".endc"]
    return sources(SETTING, 32, SPAN_MV) + "\n".join(control)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read_printed(text, source):
    """{name: value} of a file that holds only 'name = number' lines. Any
    other line, or a name given twice, raises."""
    found = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        match = PRINTED.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"{source}, line {number}, is not 'name = number': {line.strip()!r}")
        name = match[1].lower()
        if name in found:
            raise RuntimeError(f"{source}, line {number}, gives {name} a second time")
        found[name] = float(match[2])
    return found


def figures(values, devices, code):
    """The figures of one code from its printed values. A trip with any probe
    missing raises."""
    trip = values.get(f"trip_{code}")
    if trip is None:
        raise RuntimeError(f"the run of code {code} printed no trip")
    if trip <= 0:
        return {f"tripped_{code}": 0, f"ramp_top_{code}_mv": SETTING + SPAN_MV}

    names = {f"m_c{code}_{name}" for name, _ in devices} | {f"v_c{code}_{node.replace('.', '_')}" for node in NODES}
    if missing := sorted(names - set(values)):
        raise RuntimeError(f"{len(missing)} values of code {code} missing, first {missing[0]}")
    margins = {name: values[f"m_c{code}_{name}"] * 1000 for name, _ in devices}
    found = {f"tripped_{code}": 1, f"trip_{code}_mv": (trip - 1.0) * 1000, f"worst_margin_{code}_mv": min(margins.values())}
    found |= {f"margin_{code}_{name}_mv": value for name, value in margins.items()}
    found |= {f"level_{code}_{node.replace('.', '_')}_v": values[f"v_c{code}_{node.replace('.', '_')}"] for node in NODES}
    return found


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.{DIGITS.get(name.split('_')[0], 1)}f}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    devices = core_transistors(channel_deck.ROOT)
    for code in CODES:
        name = f"opcore_{code}"
        path = folder / f"{name}.values"
        path.unlink(missing_ok=True)
        channel_deck.simulate(name, deck(devices, vdd, code, path.name), folder)
        if not path.exists():
            raise RuntimeError(f"the run of code {code} wrote no {path}")
        for figure, value in figures(read_printed(path.read_text(), path), devices, code).items():
            print(figure_line(figure, value))


if __name__ == "__main__":
    main()
