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
CODES = 64
MID_CODE = 32
NOMINAL_STEP_MV = 1.17
SPAN_MV = 1.5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A failed measure is handled by the caller, which sees its value missing.
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small|Transient op", re.M)

PRECHECK = """op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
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


# -----------------------------------------------------------------------------
# Balance points
# -----------------------------------------------------------------------------
# A code's balance point is the input at which OP equals ON. It is
# interpolated between two .op points placed SPAN_MV either side of where the
# nominal step puts it, counted from centre_mv at the mid code.

def expected_mv(code, centre_mv):
    return centre_mv + (code - MID_CODE) * NOMINAL_STEP_MV


def balance_points(code, centre_mv):
    point = expected_mv(code, centre_mv)
    return [(f"{side}_{code}", point + offset) for side, offset in (("a", -SPAN_MV), ("b", SPAN_MV))]


def balance_control(codes, centre_mv, vdd):
    """Control lines that print OP - ON at both points of every code."""
    lines = []
    for code in codes:
        lines.append(trim_bits(code, vdd))
        for name, point in balance_points(code, centre_mv):
            lines += balance_lines(name, point)
    return lines


def balance(values, codes, centre_mv):
    """{code: balance point in mV} for every code whose two values were printed."""
    found = {}
    for code in codes:
        (name_a, point_a), (name_b, point_b) = balance_points(code, centre_mv)
        if f"d_{name_a}" in values and f"d_{name_b}" in values:
            found[code] = crossing((point_a, values[f"d_{name_a}"]), (point_b, values[f"d_{name_b}"]))
    return found


# -----------------------------------------------------------------------------
# Fixture sources
# -----------------------------------------------------------------------------

SAVE = "save v(in) v(hit) v(halfd) v(halfa) v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(xch.xcore.cp) v(xch.xcore.cn) v(xch.xcore.op) v(xch.xcore.on)"


def sources(setting, code, span):
    """Fixture sources: a ramp of 20 mV/us from span below the setting to span
    above it and back; an .op
    sees IN at the baseline. With mode set to 1 by alterparam they give instead
    a wake at 0.5 us with IN at the baseline and two pulses of twice the
    setting at 2.5 and 3.5 us."""
    return f""".param threshold_mv={setting:g}
.param code={code}
.param span_mv={span:g}
.param mode=0
VTHRS  VTHRS 0 {{1.0 + threshold_mv*1m}}
VEN    ENS   0 PWL(0 {{vdd*(1-mode)}} 0.5u {{vdd*(1-mode)}} 0.501u {{vdd}})
VTEST  TESTS 0 0
VTP    STP   0 1.0
VIN    SRAMP 0 dc 1.0 PWL(0 {{1.0 + (1-mode)*(threshold_mv-span_mv)*1m}} 0.2u {{1.0 + (1-mode)*(threshold_mv-span_mv)*1m}}
+                 {{0.2u + span_mv/10*1u}} {{1.0 + (1-mode)*(threshold_mv+span_mv)*1m}}
+                 {{0.2u + span_mv/5*1u}} {{1.0 + (1-mode)*(threshold_mv-span_mv)*1m}})
.func crrc(t) {{t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}}
BPUL   SIN   0 V = V(SRAMP) + {{mode}}*(2*threshold_mv*1m*crrc(time-2.5u) + 2*threshold_mv*1m*crrc(time-3.5u))
"""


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
