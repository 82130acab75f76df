#!/usr/bin/env python3
# =============================================================================
# flow.py    OpenROAD flow of the counter and its sign-off figures
# =============================================================================
"""Command bench: runs logic/flow.sh in $SIGNOFF_DIR/flow and prints the
worst setup and hold slack over the library corners, the corners timed, the
derate, the HIT period and the violations after routing."""

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACE = Path("sky130hd") / "strobe_counter" / "base"
CLOCK_PORT = "HIT"
WATCHDOG_S = 300
ATTEMPTS = 3

CORNER_LINE = re.compile(r"corner (\w+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
CLOCK_LINE = re.compile(r"create_clock -name (\S+) -period (\S+) .*\[get_ports \{?(\w+)\}?\]")
DERATE_LINE = re.compile(r"set_timing_derate (.*)")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(RuntimeError):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{what}: {word!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {word!r} is not a number")
    return value


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def read_corners(text):
    """Setup and hold slack in ns of each corner in 6_corners.rpt, which
    corners.tcl writes one line a corner."""
    corners = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unread corner line: {line.strip()!r}")
        name, setup, hold = match.groups()
        if name in corners:
            raise FlowError(f"corner {name} is reported twice")
        corners[name] = (number(setup, f"{name} setup slack"), number(hold, f"{name} hold slack"))
    if not corners:
        raise FlowError("no corner was timed")
    return corners


def worst_slack(corners):
    """The smallest setup and hold slack, each with the corner it comes from."""
    setup = min(corners, key=lambda name: corners[name][0])
    hold = min(corners, key=lambda name: corners[name][1])
    return (corners[setup][0], setup), (corners[hold][1], hold)


def read_period(text, port=CLOCK_PORT):
    """The period in ns of the one clock created on port in a written SDC."""
    periods = [number(match.group(2), "clock period") for match in map(CLOCK_LINE.search, text.splitlines())
               if match and match.group(3) == port]
    if len(periods) != 1:
        raise FlowError(f"{len(periods)} clocks on {port}, expected one")
    return periods[0]


def read_derate(text):
    """The derate in percent that applies to every delay: the smaller of the
    early and late margins. A derate narrowed to some delays is refused,
    because it would leave others at another value."""
    early = late = None
    for line in text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise FlowError(f"a derate narrowed to some delays: {line.strip()!r}")
        value = number(words[1], "derate")
        if words[0] == "-early":
            early = value
        else:
            late = value
    if early is None or late is None:
        raise FlowError("the SDC has no early and late derate")
    return min(1 - early, late - 1) * 100


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def read_route_log(text):
    """The violations left by the detailed router, and the antenna net
    violations found after it."""
    drc = [(match.start(), int(match.group(1))) for match in ROUTE_DRC.finditer(text)]
    if not drc:
        raise FlowError("the route log has no violation count")
    last, drc_count = drc[-1]
    antenna = [int(match.group(1)) for match in ANTENNA_NETS.finditer(text, last)]
    if not antenna:
        raise FlowError("the route log has no antenna check after routing")
    return drc_count, antenna[-1]


def count_drc_report(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def measure(work):
    reports, results, logs = (work / kind / PLACE for kind in ("reports", "results", "logs"))
    corners = read_corners(read_file(reports / "6_corners.rpt"))
    (setup, setup_corner), (hold, hold_corner) = worst_slack(corners)
    final_sdc = read_file(results / "6_final.sdc")
    drc_logged, antenna = read_route_log(read_file(logs / "5_2_route.log"))
    drc = max(drc_logged, count_drc_report(read_file(reports / "5_route_drc.rpt")))
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns":  hold,
        "corners":        len(corners),
        "derate_pct":     round(read_derate(final_sdc), 4),
        "period_ns":      read_period(final_sdc),
        "violations":     drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
    }
    for name, (corner_setup, corner_hold) in corners.items():
        figures[f"setup_slack_{name}_ns"] = corner_setup
        figures[f"hold_slack_{name}_ns"] = corner_hold
    return figures, (setup_corner, hold_corner)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "flow"
    # The flow's Yosys deadlocked at random with the ABC process that it fed
    # through a pipe, both at no CPU; logic/flow.sh now has it start a batch
    # ABC for each call. The flow takes about a minute, so one still running
    # after WATCHDOG_S is killed with its children and started afresh, at
    # most ATTEMPTS times in all.
    for attempt in range(1, ATTEMPTS + 1):
        shutil.rmtree(work, ignore_errors=True)
        with open(folder / "flow.log", "w") as log:
            process = subprocess.Popen([str(ROOT / "logic" / "flow.sh"), str(work)], stdout=log,
                                       stderr=subprocess.STDOUT, start_new_session=True)
            try:
                returncode = process.wait(timeout=WATCHDOG_S)
                break
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                print(f"note: the flow hung for {WATCHDOG_S} s (attempt {attempt} of {ATTEMPTS})", file=sys.stderr)
    else:
        raise FlowError(f"the flow hung in each of {ATTEMPTS} attempts, see {folder / 'flow.log'}")
    if returncode != 0:
        raise FlowError(f"logic/flow.sh failed ({returncode}), see {folder / 'flow.log'}")
    figures, (setup_corner, hold_corner) = measure(work)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
