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
NOMINAL_STEP_MV = 0.90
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


# -----------------------------------------------------------------------------
# Rising trips of trim codes
# -----------------------------------------------------------------------------
# The hysteresis current makes the channel bistable near its trip, so the
# input at which OP equals ON depends on the state an .op happens to find.
# Each code's threshold is therefore its rising trip on a ramp of 20 mV/us,
# placed by shift_mv, which moves the ramp's centre away from the setting.

WINDOW_SPAN_MV = 6.0
RAMP_START_US = 0.2
# A 20 ns step limit moved trips by up to 0.2 mV; at 5 ns they stay within
# 0.01 mV of those at 1 ns.
MAX_STEP = "5n"


def trip_lines(name, span, fall_name=None):
    """Transient and measures of one ramp of span mV either side of its
    centre: the rising trip NAME and, with fall_name, the falling trip as the
    ramp runs back down. The transient stops at the last HIT edge measured,
    and a HIT that is high as the ramp starts stops it at once."""
    start = f"{RAMP_START_US + 0.01:g}u"
    top = RAMP_START_US + span / 10
    if fall_name:
        stop, end = f"stop when time > {top:g}u when v(hit) < v(halfd)", top + span / 10 + 0.05
    else:
        stop, end = f"stop when time > {start} when v(hit) > v(halfd)", top + 0.05
    lines = [stop, f"tran 2n {end:g}u 0 {MAX_STEP}", f"meas tran {name} find v(in) when v(hit)=v(halfd) rise=1 from={start}"]
    if fall_name:
        lines.append(f"meas tran {fall_name} find v(in) when v(hit)=v(halfd) fall=1 from={start}")
    return lines


def ramp_trip_lines(name, shift, span, code, vdd):
    """Control lines for one code's rising trip, NAME, from a ramp centred
    shift mV (a number or a $variable) off the setting, span mV either side.
    A reset drops the save list and the trim bits, so both follow it."""
    return [f"alterparam shift_mv = {shift}", f"alterparam span_mv = {span:g}", "reset", SAVE, trim_bits(code, vdd),
            *trip_lines(name, span), f"set {name} = \"$&{name}\""]


def code_trip_lines(codes, start_code, start_mv, setting, vdd, step_mv, start_span_mv=20):
    """Rising trips of codes, walking outward from start_code, whose trip is
    looked for over start_mv +/- start_span_mv. Each other code's ramp is
    centred one nominal step from its neighbour's trip."""
    lines = ramp_trip_lines(f"trip_{start_code}", f"{start_mv - setting:g}", start_span_mv, start_code, vdd)
    for direction in (-1, 1):
        code = start_code + direction
        while code in codes:
            lines += neighbour_lines(code, direction, setting, vdd, step_mv)
            code += direction
    return lines


def neighbour_lines(code, direction, setting, vdd, step_mv):
    """One code's rising trip from a ramp centred one nominal step from the
    trip of the code before it in direction."""
    previous = code - direction
    return [f"let shift_{code} = ($trip_{previous} - 1.0)*1000 + {direction * step_mv - setting:g}",
            f"set shift_{code} = \"$&shift_{code}\"",
            *ramp_trip_lines(f"trip_{code}", f"$shift_{code}", WINDOW_SPAN_MV, code, vdd)]


def walk_lines(start_code, start_mv, setting, vdd, step_mv, start_span_mv=20):
    """Rising trips from start_code, whose trip is looked for over start_mv
    +/- start_span_mv, and then from each next code towards the setting until
    a trip reaches the setting or the codes run out. Every block is written
    out and guarded by up or down, which ngspice clears once the walk has
    passed the setting. The tests read the trip's vector, because its $
    variable carries six digits, which can put a trip 0.001 mV under the
    setting on the far side of it."""
    lines = ramp_trip_lines(f"trip_{start_code}", f"{start_mv - setting:g}", start_span_mv, start_code, vdd)
    lines += ["set up = 0", "set down = 0",
              f"if (trip_{start_code} - 1.0)*1000 < {setting:g}", "set up = 1", "else", "set down = 1", "end"]
    for direction, flag, passed in ((1, "up", ">="), (-1, "down", "<=")):
        code = start_code + direction
        while 0 <= code < CODES:
            lines += [f"if ${flag}", *neighbour_lines(code, direction, setting, vdd, step_mv),
                      f"if (trip_{code} - 1.0)*1000 {passed} {setting:g}", f"set {flag} = 0", "end", "end"]
            code += direction
    return lines


def code_trips(values, codes):
    """{code: rising trip in mV above the baseline} for every code measured."""
    return {code: (values[f"trip_{code}"] - 1.0) * 1000 for code in codes if f"trip_{code}" in values}


# -----------------------------------------------------------------------------
# Fixture sources
# -----------------------------------------------------------------------------

SAVE = "save v(in) v(hit) v(halfd) v(halfa) v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(xch.xcore.cp) v(xch.xcore.cn) v(xch.xcore.op) v(xch.xcore.on)"


def sources(setting, code, span, drive=None):
    """Fixture sources: a ramp of 20 mV/us from span below the setting (moved
    by shift_mv) to span above it and back; an .op
    sees IN at the baseline. With mode set to 1 by alterparam they give instead
    a wake at 0.5 us with IN at the baseline and two pulses of twice the
    setting at 2.5 and 3.5 us. With drive, a node name, the ramp is left out
    and V(drive) is added to the baseline, for a bench that shapes its own
    stimulus."""
    ramp = "dc 1.0" if drive else f"""dc 1.0 PWL(0 {{1.0 + (1-mode)*(threshold_mv+shift_mv-span_mv)*1m}} {RAMP_START_US:g}u {{1.0 + (1-mode)*(threshold_mv+shift_mv-span_mv)*1m}}
+                 {{{RAMP_START_US:g}u + span_mv/10*1u}} {{1.0 + (1-mode)*(threshold_mv+shift_mv+span_mv)*1m}}
+                 {{{RAMP_START_US:g}u + span_mv/5*1u}} {{1.0 + (1-mode)*(threshold_mv+shift_mv-span_mv)*1m}})"""
    added = f" + V({drive})" if drive else ""
    return f""".param threshold_mv={setting:g}
.param code={code}
.param span_mv={span:g}
.param shift_mv=0
.param mode=0
VTHRS  VTHRS 0 {{1.0 + threshold_mv*1m}}
VEN    ENS   0 PWL(0 {{vdd*(1-mode)}} 0.5u {{vdd*(1-mode)}} 0.501u {{vdd}})
VTEST  TESTS 0 0
VTP    STP   0 1.0
VIN    SRAMP 0 {ramp}
.func crrc(t) {{t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}}
BPUL   SIN   0 V = V(SRAMP) + {{mode}}*(2*threshold_mv*1m*crrc(time-2.5u) + 2*threshold_mv*1m*crrc(time-3.5u)){added}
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
