#!/usr/bin/env python3
# =============================================================================
# netlist.py    synthesised counter as Verilog and SPICE
# =============================================================================
"""Synthesises logic/strobe_counter.sv onto sky130_fd_sc_hd with Yosys and
writes strobe_counter.v, strobe_counter.json and strobe_counter.spice into the
folder given (build/logic by default)."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "logic" / "strobe_counter.sv"
TOP = "strobe_counter"
PORTS = ["HIT", "TEST", "READY"] + [f"COUNT{index}" for index in range(7)] + ["VDDD", "VSS"]
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
WATCHDOG_S = 120
ATTEMPTS = 3
DONT_USE = ["*probe*", "*lpflow*", "*clkdly*", "*dlygate*", "*dlymetal*"]


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

def yosys_script(folder, liberty):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        # Every abc call runs a batch ABC of its own (logic/abc_fresh.sh).
        f"scratchpad -set abc.exe {ROOT / 'logic' / 'abc_fresh.sh'}",
        f"read_liberty -lib {liberty}",
        f"read_slang -j 1 {SOURCE} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {folder / (TOP + '.v')}",
        f"write_json {folder / (TOP + '.json')}",
        "",
    ])


def synthesise(folder):
    liberty = kit_folder() / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not liberty.is_file():
        raise FileNotFoundError(f"{liberty}: the kit's typical Liberty is missing")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "synth.ys"
    script.write_text(yosys_script(folder, liberty))
    # Yosys writes its scratch files under TMPDIR, which must be writable.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch))
    # Yosys deadlocked at random with the yosys-abc process that it drove
    # through a pipe, both at no CPU; the script now starts a batch ABC for
    # each call. A run takes seconds, so one that is still going after
    # WATCHDOG_S is killed and started again, at most ATTEMPTS times in all,
    # and then it fails.
    for attempt in range(1, ATTEMPTS + 1):
        try:
            result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-s", str(script)],
                                    env=environment, capture_output=True, text=True, timeout=WATCHDOG_S)
            break
        except subprocess.TimeoutExpired:
            print(f"note: yosys hung for {WATCHDOG_S} s (attempt {attempt} of {ATTEMPTS})", file=sys.stderr)
    else:
        raise RuntimeError(f"yosys hung in each of {ATTEMPTS} attempts")
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-2000:]}")


# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

def cell_ports(path):
    """Port order of each subcircuit in a SPICE library, continuation lines included."""
    ports, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = words[2:]
        elif words and words[0] == "+" and current:
            ports[current] += words[1:]
        else:
            current = None
    return ports


def net_names(module):
    """A SPICE name for every bit: port bits as the channel names them,
    other named wires flattened (state[3] becomes state3), the rest by number."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{name}{index}" if len(bits) > 1 else name
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                plain = re.sub(r"[^A-Za-z0-9_]", "_", name)
                names[bit] = f"{plain}{index}" if len(bits) > 1 else plain
    return names


def spice_lines(design, library_ports, top=TOP):
    module = design["modules"][top]
    names = net_names(module)
    missing = [port for port in PORTS if port not in SUPPLIES.values() and port not in names.values()]
    if missing:
        raise ValueError(f"{top}: ports {missing} are not in the synthesised netlist")

    lines = [f".subckt {top} {' '.join(PORTS)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in library_ports:
            raise ValueError(f"{instance}: {kind} is not a cell of the kit's SPICE library")
        nodes = []
        for pin in library_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"{instance}: pin {pin} of {kind} is not connected to one net")
            bit = bits[0]
            if not isinstance(bit, int):
                raise ValueError(f"{instance}: pin {pin} of {kind} is tied to constant {bit}")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def write_spice(folder):
    design = json.loads((folder / (TOP + ".json")).read_text())
    library = kit_folder() / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise FileNotFoundError(f"{library}: the kit's cell netlists are missing")
    header = [
        "* " + "=" * 77,
        f"* {TOP}.spice    synthesised hit counter on sky130_fd_sc_hd",
        "* " + "=" * 77,
        "",
        f"* Generated by logic/netlist.py from logic/strobe_counter.sv; never edit.",
        "",
    ]
    body = spice_lines(design, cell_ports(library))
    (folder / (TOP + ".spice")).write_text("\n".join(header + body) + "\n")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "logic"
    folder = folder.resolve()
    synthesise(folder)
    write_spice(folder)
    print(f"wrote {folder / (TOP + '.spice')}")


if __name__ == "__main__":
    main(sys.argv)
