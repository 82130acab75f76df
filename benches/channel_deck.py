# =============================================================================
# channel_deck.py    ngspice decks around one channel, for command benches
# =============================================================================
"""Decks for the command benches. They include $SIGNOFF_HEADER (models and the
corner) and $SIGNOFF_NETLIST (the cells), then the top level and the fixture."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A failed measure is handled by the caller, which sees its value missing.
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small|Transient op", re.M)

PRECHECK = """op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if abs(v(xch.xcore.cp) - v(xch.xcore.cn)) < 0.5
  echo Error: CP and CN are less than 0.5 V apart before the stimulus
end"""


def read_values(text):
    """name = number lines, and ngspice's measure lines 'name = number at= ...'."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(value)
    return found


def channel_text():
    """The top level without its .include lines: the cells come from the netlist."""
    lines = (ROOT / "spice" / "strobe_channel.spice").read_text().split("\n")
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def trim_bits(code, vdd):
    """alter lines that put a trim code on the fixture's TRIM sources."""
    if not 0 <= code < 64:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    return "\n".join(f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5, -1, -1))


def balance_lines(name, input_mv):
    """Puts IN at input_mv above the baseline, runs an .op, and prints OP - ON as d_NAME."""
    return [f"alter vin dc = {1.0 + input_mv / 1000:.7f}", "op", f"let d_{name} = v(xch.xcore.op) - v(xch.xcore.on)", f"print d_{name}"]


def simulate(name, body, folder):
    """Runs one deck in folder and returns its printed values; any ngspice error raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                    f"{channel_text()}\n.include \"{ROOT / 'benches' / 'fixture.spice'}\"\n"
                    f".param vddd={os.environ['SIGNOFF_VDDD']}\n{body}\n.end\n")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder, timeout=3600)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if done.returncode != 0 or failure:
        raise RuntimeError(f"ngspice failed in {log}: " + (failure[0] if failure else f"exit {done.returncode}"))
    return read_values(text)


def crossing(low, high):
    """The input at which OP - ON passes zero, from two (input, OP - ON) points."""
    (vin_a, d_a), (vin_b, d_b) = low, high
    if d_a == d_b:
        raise ValueError("OP - ON is the same at both points")
    return vin_a - d_a * (vin_b - vin_a) / (d_b - d_a)
