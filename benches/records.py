#!/usr/bin/env python3
# =============================================================================
# records.py    writes doc/records.rst from the record runs
# =============================================================================
"""Reads the runs that `make records` leaves in build/records (NAME.cmd,
.out, .status, .seconds, .commit, .changes and NAME/spec/values.csv) and
writes doc/records.rst.

Run from the project root: python3 benches/records.py build/records doc/records.rst
"""

import csv
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/strobe_records.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?$")
LINE = re.compile(r"^([a-z]\w*) ([^:]+): (.*)$")
NETLIST = re.compile(r"^Not a sign-off\. (.+); runs in ")
COMMIT = re.compile(r"^[0-9a-f]{40}$")
LOGGED = re.compile(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
CODES = (0, 32, 63)
LEVELS = ("op", "on", "xpre_dp", "xpre_dn", "xpre_gp", "xpre_gn", "xpre_tail", "cp", "cn",
          "xcmp_ctail", "xout_fo", "xout_vr", "xout_fa", "xout_fb", "hb")
TEMPERATURES = {"room": "27 C", "cold": "-20 C", "hot": "85 C"}
SETTINGS = (5, 20, 50)

# Several samples or points print a figure as its range and spread.
Spread = namedtuple("Spread", "low high sigma")


class RecordError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Run:
    """One signoff sim: its command, exit status and time, the figures it
    printed by bench and place, its failures, and its rows' values. signoff
    prints the first figures of a long list only, so the rest are read from
    the bench's own log in the run's folder."""

    def __init__(self, name, command, status, seconds, text, rows, folder=None, commit=None, changes=()):
        self.name, self.command, self.status, self.seconds = name, command, status, seconds
        self.rows, self.folder, self.commit, self.changes = rows, folder, commit, list(changes)
        self.figures, self.failures, self.notes, self.netlist, self.missed = {}, {}, [], None, []
        for line in text.split("\n"):
            self._read_line(line.rstrip())

    def _read_line(self, line):
        netlist = NETLIST.match(line)
        if netlist:
            self.netlist = netlist[1]
            return
        if line.startswith("SIGNOFF ") or line.startswith("Traceback"):
            self.notes.append(line)
            return
        match = LINE.match(line)
        if match and match[1] == "row" and ", missed" in match[2]:
            self.missed.append(match[2].split(",")[0])
        if not match or match[1] == "row":
            return
        bench, where, body = match[1], match[2].strip(), match[3]
        more = re.search(r" and \d+ more$", body)
        pairs = [PAIR.match(item.strip()) for item in body[:more.start() if more else None].split(", ")]
        if not all(pairs):
            self.failures[(bench, where)] = body
            return
        found = self.figures.setdefault((bench, where), {})
        if more:
            found |= self._logged(bench, where)
        for pair in pairs:
            if pair[3] is None:
                found[pair[1]] = float(pair[2])
            else:
                found[pair[1]] = Spread(float(pair[2]), float(pair[3]), None if pair[4] is None else float(pair[4]))

    def _logged(self, bench, where):
        """Every figure that bench printed at where, from its logs in the run's folder."""
        if self.folder is None:
            raise RecordError(f"{self.name}: {bench} at {where} printed more figures than signoff shows, and no folder was given")
        place = Path(self.folder) / "spec" / bench / re.sub(r"[ =]", "_", where)
        logs = [place / name for name in ("command.log", "run.log", "post.log") if (place / name).exists()]
        if not logs:
            raise RecordError(f"{self.name}: no log of {bench} at {where} in {place}")
        printed = {}
        for log in logs:
            for name, value in LOGGED.findall(log.read_text(errors="replace")):
                printed.setdefault(name.lower(), []).append(float(value))
        return {name: values[0] if min(values) == max(values) else Spread(min(values), max(values), None)
                for name, values in printed.items()}

    def places(self, bench):
        """Every place at which bench printed figures or failed, in printed order."""
        return list(dict.fromkeys(where for name, where in [*self.figures, *self.failures] if name == bench))

    def place(self, bench, corner):
        """The one place of bench at corner (its first word), or None."""
        found = [where for where in self.places(bench) if where.split()[0] == corner]
        if len(found) > 1:
            raise RecordError(f"{self.name}: {bench} ran more than once at {corner}: {found}")
        return found[0] if found else None

    def figure(self, bench, where, name):
        """One printed value, or None when it is missing. A range is refused
        here, because no single value stands for it."""
        value = self.figures.get((bench, where), {}).get(name)
        if isinstance(value, Spread):
            raise RecordError(f"{self.name}: {bench} at {where} printed {name} as a range")
        return value

    def spread(self, bench, where, name):
        """A figure printed over several samples, as a Spread; a lone value is its own range."""
        value = self.figures.get((bench, where), {}).get(name)
        return Spread(value, value, 0.0) if isinstance(value, float) else value

    def row_values(self, row):
        """{place: value} of one row, from values.csv."""
        return {where: value for (name, where), value in self.rows.items() if name == row}


def read_rows(path):
    """Row values of a values.csv as {(row, where): value}; no file is no rows."""
    if not path.exists():
        return {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected row, where and value")
        rows = {}
        for line in reader:
            try:
                rows[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: {line} holds no number") from None
        return rows


def read_run(folder, name):
    """The run NAME in folder; a run that left no command, output, status,
    time, commit or list of changes is an error."""
    parts = {}
    for suffix in ("cmd", "out", "status", "seconds", "commit", "changes"):
        path = Path(folder) / f"{name}.{suffix}"
        if not path.exists():
            raise RecordError(f"{path} is missing: run make records first")
        parts[suffix] = path.read_text()
    try:
        status, seconds = int(parts["status"]), int(parts["seconds"])
    except ValueError:
        raise RecordError(f"{Path(folder) / name}: status or time is not a whole number") from None
    if not parts["cmd"].strip():
        raise RecordError(f"{Path(folder) / name}.cmd is empty")
    if not COMMIT.match(parts["commit"].strip()):
        raise RecordError(f"{Path(folder) / name}.commit holds no commit: {parts['commit'].strip()!r}")
    changes = [line[3:] for line in parts["changes"].split("\n") if line.strip()]
    return Run(name, parts["cmd"].strip(), status, seconds, parts["out"], read_rows(Path(folder) / name / "spec" / "values.csv"),
               Path(folder) / name, parts["commit"].strip(), changes)


# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

def load_bounds(config, root=ROOT):
    """{row: (min, max)} of a configuration and every file that it includes."""
    bounds, pending = {}, [config]
    while pending:
        data = tomllib.loads((Path(root) / pending.pop()).read_text())
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else included
        for row in data.get("spec", []):
            bounds[row["name"]] = (row.get("min"), row.get("max"))
    return bounds


def judge(value, bounds):
    """met or missed against (min, max); a missing value is missing, never met."""
    if value is None:
        return "missing"
    low, high = bounds
    return "missed" if (low is not None and value < low) or (high is not None and value > high) else "met"


def worst(values, bounds):
    """(place, value) nearest to failing its bounds, or furthest past them:
    the largest under a lone max or none, the smallest under a lone min, and
    the one nearest either end between two. Ties go to the first place."""
    if not values:
        return None
    low, high = bounds
    if low is not None and high is not None:
        key = lambda item: (min(item[1] - low, high - item[1]), item[0])  # noqa: E731
    elif low is not None:
        key = lambda item: (item[1], item[0])  # noqa: E731
    else:
        key = lambda item: (-item[1], item[0])  # noqa: E731
    return min(values.items(), key=key)


def bound_text(bounds, unit=""):
    low, high = bounds
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if low is None and high is None:
        return "none"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


# -----------------------------------------------------------------------------
# Core devices
# -----------------------------------------------------------------------------
# Devices are named BLOCK_INSTANCE, as opcore.py prints them. Switches, logic
# stages, the comparator's latch and the upper devices of series stacks may sit
# in triode by design.

ANALOG = [
    ("Preamp pair", r"xpre_xm(in|rf)\d+"),
    ("Preamp tail", r"xpre_xmtl\d+"),
    ("GT", r"xpre_xmt[hb]"),
    ("GT tail", r"xpre_xmtt\d+"),
    ("GD", r"xpre_xmd[md]"),
    ("GD sinks", r"xpre_xmd[ab]\d+"),
    ("Return mirror XMP*", r"xpre_xmp\w*"),
    ("Preamp followers", r"xpre_xmf[pn]"),
    ("Preamp follower sinks", r"xpre_xms[pn]\d+"),
    ("Comparator pair", r"xcmp_xmc[pn]"),
    ("Comparator tail", r"xcmp_xmct\d+"),
    ("Comparator tail bias", r"xcmp_xmc(b\d+|d)"),
    ("Comparator diode loads", r"xcmp_xml[pn][ab]?"),
    ("Comparator clamps", r"xcmp_xk\w+"),
    ("Output follower, replica, sinks", r"xout_xm[fr](s\d+)?"),
]
APART = [
    ("Comparator cross-coupled loads", r"xcmp_xmx[pn][ab]?"),
    ("Hysteresis sink stacks", r"xpre_xhi\d+"),
    ("Hysteresis switches", r"xpre_xhs[nd]"),
    ("Undershoot catch, off at rest", r"xpre_x(ud[ir]|up(a|k\d)|ut\d|usw|vd[ir]|vp(a|k\d)|vt\d|vs[np]|vc[np]\d)"),
    ("Output first stage", r"xout_xma[pn]\d*"),
    ("Output sleep hold", r"xout_xmas"),
    ("Output restorer", r"xout_xm(bp|bn|ln\d+|ls\d+|lp\d+)"),
    ("Output gate, level shifter and driver", r"xout_x(mrp|mrn|mgp\d+|mgn\d+|hbp|hbn|mka|mkb|mkpa|mkpb|mdp|mdn)"),
]
UNCLASSIFIED = "Not classified"


def classify(device):
    for label, pattern in ANALOG + APART:
        if re.fullmatch(pattern, device):
            return label
    return UNCLASSIFIED


def margins(figures, code):
    """{device: |Vds| less |Vdsat| in mV} of one code, from margin_CODE_DEVICE_mv."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(rf"margin_{code}_(\w+)_mv", name)
        if match:
            if not isinstance(value, float):
                raise RecordError(f"{name} was printed as a range")
            found[match[1]] = value
    return found


def smallest(device_margins):
    """(device, margin) of the smallest margin; ties go to the first name."""
    if not device_margins:
        return None
    return min(device_margins.items(), key=lambda item: (item[1], item[0]))


def smallest_by_group(device_margins):
    """{group: (device, margin)} holding each group's smallest margin."""
    groups = {}
    for device, value in device_margins.items():
        groups.setdefault(classify(device), {})[device] = value
    return {group: smallest(members) for group, members in groups.items()}


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def series(words):
    words = list(words)
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def paragraph(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False) + [""]


def title(text, rule, over=False):
    line = rule * len(text)
    return [line, text, line, ""] if over else [text, line, ""]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        if len(row) != len(header):
            raise RecordError(f"table row {row} has {len(row)} cells, expected {len(header)}")
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or ".."))
    return lines + [""]


def number(value, digits=1):
    return "missing" if value is None else f"{value:.{digits}f}"


def flagged(text, bad):
    return f"**{text}**" if bad else text


def margin_cell(entry):
    if entry is None:
        return "missing"
    device, value = entry
    return f"{flagged(f'{value:.1f}', value < 0)} ({device.split('_', 1)[1].upper()})"


def relative(text):
    return text.replace(f"{ROOT}/", "")


def failure_lines(run, benches):
    """The run's failures of benches and its own notes, with paths relative to the project."""
    lines = [f"- {bench} at {where}: {message}" for (bench, where), message in run.failures.items() if bench in benches]
    lines = [line.replace(f"{ROOT}/", "") for line in lines + [f"- {note}" for note in run.notes]]
    return ["The run printed these failures:", "", *lines, ""] if lines else []


def sample_number(where):
    match = re.search(r"sample (\d+)$", where)
    return int(match[1]) if match else 0


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def load_config(config, root=ROOT):
    """Every table of a configuration and of the files that it includes, in
    one list each; the first [library] found stands."""
    found, pending = {"library": None, "cell": [], "corner": [], "spec": []}, [config]
    while pending:
        data = tomllib.loads((Path(root) / pending.pop()).read_text())
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else included
        found["library"] = found["library"] or data.get("library")
        for key in ("cell", "corner", "spec"):
            found[key] += data.get(key, [])
    if found["library"] is None:
        raise RecordError(f"{config} has no [library]")
    return found


def drawn_cells(config, root=ROOT):
    """{cell: its [[cell]] entry} of every cell that the configuration gives a layout."""
    return {cell["name"]: cell for cell in load_config(config, root)["cell"] if "layout" in cell}


def extracted(run, drawn):
    """The drawn cells that the run simulated from their layouts: those that
    signoff did not list as schematics although the run's netlists hold them."""
    printed = set(run.netlist.removeprefix("Schematic of ").split(", "))
    netlists = [path.read_text(errors="replace").lower() for path in Path(run.folder or ".").glob("spec/*/*/cells.spice")] \
        if run.folder else []
    return [name for name in drawn if name not in printed and any(f".subckt {name.lower()} " in text for text in netlists)]


def netlist_cell(run, drawn):
    """'schematic', or 'schematic, CELL extracted', from what signoff printed;
    anything else is in bold."""
    if run.netlist is None:
        return "**not printed**"
    if not run.netlist.startswith("Schematic of "):
        return f"**{run.netlist}**"
    return ", ".join(["schematic", *[f"{name} extracted" for name in extracted(run, drawn)]])


def wire_loads(root=ROOT):
    """{schematic: its estimated wire-load capacitors} in spice/, leaving out those with none."""
    counts = {path.stem: len(re.findall(r"(?im)^C\w+ .*estimated wire load", path.read_text()))
              for path in sorted((Path(root) / "spice").glob("*.spice"))}
    return {name: count for name, count in counts.items() if count}


def runs_section(runs, config, root, findings):
    total = sum(run.seconds for run in runs.values())
    commits = list(dict.fromkeys(run.commit for run in runs.values()))
    drawn = drawn_cells(config, root)
    cells = {run.name: netlist_cell(run, drawn) for run in runs.values()}
    lines = title("1. Design and runs", "=")
    if len(commits) == 1:
        text = f"The records come from the design at commit {commits[0]}."
    else:
        text = "**The runs come from more than one commit of the design**, so each run's commit is given in the table below."
        findings.append(("Runs", "all", f"runs from {len(commits)} commits"))
    loads = wire_loads(root)
    text += (" Each cell is simulated from its schematic in spice/ unless the table below marks it extracted."
             " Estimated wire loads are placed in "
             + (", ".join(f"{name} ({count} capacitors)" for name, count in loads.items()) if loads else "no schematic")
             + ", and the other schematics carry none.")
    used = list(dict.fromkeys(name for run in runs.values() if run.netlist and run.netlist.startswith("Schematic of ")
                              for name in extracted(run, drawn)))
    for name in used:
        text += (f" An extracted {name} comes from its layout, {drawn[name]['layout']}, which ``make layout`` builds"
                 f" from the script in layout/ at that commit, with parasitics {drawn[name].get('parasitics', 'none')!r}.")
    lines += paragraph(text)
    for run in runs.values():
        if run.changes:
            findings.append(("Runs", run.name, "uncommitted changes to " + ", ".join(run.changes)))
            lines += [f"**Run {run.name} was made with uncommitted changes to {', '.join(run.changes)}.**", ""]
        if cells[run.name].startswith("**") and (run.figures or run.netlist):
            findings.append(("Runs", run.name, f"netlist {cells[run.name].strip('*')}"))
    lines += paragraph("Every record comes from one ``signoff sim`` run. The exact command, exit status, netlist and "
                       "time of each run are given in the table below, with the rows that signoff reported missed. "
                       f"The runs went one after another, each on at most three cores, and took {total / 60:.0f} minutes "
                       "in all. A run exits with 1 when a row is missed or a bench fails, and with 2 when signoff "
                       "refuses the command. signoff applies each row to the corners and settings that a run gives, "
                       "so a row is reported missed wherever a record takes it outside its own corners, such as power "
                       "(typical alone) at ff_hot. The sections below judge each figure against the rows that hold "
                       "for it.")
    header, widths = ["Run", "Command", "Exit", "Rows missed", "Netlist", "Minutes"], [12, 44, 5, 13, 16, 6]
    rows = [[run.name, f"``{run.command}``", flagged(str(run.status), run.status != 0), ", ".join(run.missed) or "none",
             cells[run.name], f"{run.seconds / 60:.1f}"] for run in runs.values()]
    if len(commits) > 1:
        header, widths = [*header, "Commit"], [12, 38, 5, 11, 14, 6, 10]
        rows = [[*row, run.commit[:12]] for row, run in zip(rows, runs.values())]
    return lines + table(header, rows, widths)


def code_margins(run, bench, where):
    """{code: {device: margin}} of one place; a code that did not trip on the
    ramp has None, and a code that tripped with no margin is refused."""
    figures = run.figures.get((bench, where), {})
    found = {}
    for code in CODES:
        tripped = run.figure(bench, where, f"tripped_{code}")
        found[code] = margins(figures, code) if tripped != 0 else None
        if found[code] == {}:
            raise RecordError(f"{run.name}: {bench} at {where} printed no margin for code {code}")
    return found


def latch_state(run, bench, where, code):
    """Which side of the comparator's latch the operating point found."""
    cp, cn = (run.figure(bench, where, f"level_{code}_{node}_v") for node in ("cp", "cn"))
    if cp is None or cn is None:
        return "a latch state that was not printed"
    return "the hit state (CP above CN)" if cp > cn else "the idle state (CN above CP)"


def no_trip(run, bench, where, code):
    top = run.figure(bench, where, f"ramp_top_{code}_mv")
    return f"**no trip up to {number(top, 0)} mV**"


def margin_tables(run, bench, where):
    by_code = {code: None if found is None else smallest_by_group(found) for code, found in code_margins(run, bench, where).items()}
    trips = [no_trip(run, bench, where, code) if by_code[code] is None else f"{number(run.figure(bench, where, f'trip_{code}_mv'))} mV"
             for code in CODES]
    header = ["Group", *[f"Code {code}" for code in CODES]]
    apart = [label for label, _ in APART]
    if any(groups and UNCLASSIFIED in groups for groups in by_code.values()):
        apart.append(UNCLASSIFIED)

    def cells(label):
        return [no_trip(run, bench, where, code) if by_code[code] is None else margin_cell(by_code[code].get(label)) for code in CODES]

    states = {code: latch_state(run, bench, where, code) for code in CODES if by_code[code] is not None}
    text = f"The rising trips of codes 0, 32 and 63 are {trips[0]}, {trips[1]} and {trips[2]}."
    for state in dict.fromkeys(states.values()):
        codes = [str(code) for code, found in states.items() if found == state]
        text += f" At the trip of code{'s' * (len(codes) > 1)} {series(codes)} the operating point holds {state}."
    lines = paragraph(text) + ["The smallest margin of each analog group is given in the table below.", ""]
    lines += table(header, [[label, *cells(label)] for label, _ in ANALOG])
    lines += ["The comparator's cross-coupled loads, switches, logic stages and series",
              "stacks can sit in triode by design and are listed apart in the table below.",
              "A cross-coupled load that holds its side of the latch has little Vds.", ""]
    lines += table(header, [[label, *cells(label)] for label in apart])
    lines += ["The levels of the core's inner nodes, in V, are given in the table below.", ""]
    lines += table(["Node", *[f"Code {code}" for code in CODES]],
                   [[node.replace("_", ".", 1).upper(),
                     *[no_trip(run, bench, where, code) if by_code[code] is None else number(run.figure(bench, where, f"level_{code}_{node}_v"), 3)
                       for code in CODES]]
                    for node in LEVELS])
    return lines


def operating_section(runs, findings):
    run = runs["opcore"]
    record = "Operating points"
    lines = title("2. Operating points", "=")
    lines += ["The core's devices are probed at the 50 mV setting with trim codes 0, 32",
              "and 63, with IN held at each code's rising trip. A margin is the magnitude",
              "of a device's Vds less that of its Vdsat, in mV. A negative margin, in",
              "bold, is a device in triode. Each cell gives the smallest margin of a",
              "group and its device.", ""]

    lines += title("2.1 Bench", "-")
    lines += ["opcore.py runs each code on its own ramp, 100 mV either side of the",
              "setting, so that a code that does not trip leaves the others measured.",
              "Every probed value is printed into a file of its own code, which holds",
              "nothing else, because ngspice's notes arrive on stderr and can split a",
              "value in a shared log. The bench runs with ``--schematic``, because its",
              "probes name the schematic's devices, so it sees the core without the",
              "capacitance of its layout.", ""]

    lines += title("2.2 Smallest analog margins", "-")
    places = run.places("opcore")
    rows = []
    for where in places:
        if ("opcore", where) not in run.figures:
            rows.append([where, *["**failed**"] * len(CODES)])
            findings.append((record, where, "opcore.py gave no figures"))
            continue
        cells = []
        for code, found in code_margins(run, "opcore", where).items():
            if found is None:
                cells.append(no_trip(run, "opcore", where, code))
                findings.append((record, f"{where}, code {code}", no_trip(run, "opcore", where, code).strip("*")))
                continue
            analog = {device: value for device, value in found.items() if classify(device) in dict(ANALOG)}
            cells.append(margin_cell(smallest(analog)))
            for group, (device, value) in sorted(smallest_by_group(analog).items()):
                if value < 0:
                    findings.append((record, f"{where}, code {code}", f"{group}: {device.split('_', 1)[1].upper()} in triode by {-value:.1f} mV"))
        rows.append([where, *cells])
    lines += ["The smallest analog margin of each corner and code is given in the table below.", ""]
    lines += table(["Corner", *[f"Code {code}" for code in CODES]], rows)
    lines += failure_lines(run, ("opcore",))

    for index, where in enumerate(places, start=3):
        if ("opcore", where) in run.figures:
            lines += title(f"2.{index} {where}", "-")
            lines += margin_tables(run, "opcore", where)
    return lines


SUPPLY_RUNS = {"supplies_equal": None, "supplies_vdda_low": (1.62, 1.98), "supplies_vdda_high": (1.98, 1.62)}


def load_corners(config, root=ROOT):
    """{corner: {vdd, vddd, temp}} of a configuration and every file that it includes."""
    corners, pending = {}, [config]
    while pending:
        data = tomllib.loads((Path(root) / pending.pop()).read_text())
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else included
        for corner in data.get("corner", []):
            corners[corner["name"]] = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                                       "vddd": float(corner.get("params", {}).get("vddd", corner["vdd"]))}
    return corners


def settings(where, corners):
    """(corner, {vdd, vddd, temp}) of a place such as 'ss_cold temp=85 vdd=1.62
    vddd=1.98', with the corner's own values where the place sets none."""
    words = where.split()
    if not words or words[0] not in corners:
        raise RecordError(f"place {where!r} names no known corner")
    found = dict(corners[words[0]])
    for word in words[1:]:
        match = re.fullmatch(rf"(vdd|vddd|temp)=({NUMBER})", word)
        if match:
            found[match[1]] = float(match[2])
        elif not re.fullmatch(rf"\w+=({NUMBER})", word):
            raise RecordError(f"place {where!r} holds {word!r}")
    return words[0], found


def supply_points(runs, corners):
    """{(corner, vdd, vddd): {bench or 'sleep TEMP': figures}} from every place
    of the channel, power and sleep benches in the supply runs."""
    points = {}
    for run in runs:
        for bench in ("channel", "power", "sleep"):
            for where in run.places(bench):
                corner, found = settings(where, corners)
                key = bench if bench != "sleep" else f"sleep {found['temp']:g}"
                figures = run.figures.get((bench, where))
                if figures is None:
                    figures = {"failed": run.failures[(bench, where)]}
                points.setdefault((corner, found["vdd"], found["vddd"]), {}).setdefault(key, figures)
    return points


def milli(bounds):
    """Bounds in uA as bounds in nA."""
    return tuple(None if bound is None else bound * 1000 for bound in bounds)


def current_cell(figures, name, bounds, scale=1.0, digits=2):
    if figures is None:
        return "not run", None
    value = figures.get(name)
    if value is None:
        return "**missing**", None
    value *= scale
    text = f"{value:.{digits}f}" if digits is not None else f"{value:.3g}"
    return flagged(text, judge(value, bounds) != "met"), value


def supplies_section(runs, bounds, findings, corners):
    supply_runs = [runs[name] for name in SUPPLY_RUNS]
    points = supply_points(supply_runs, corners)
    record = "Supplies"
    lines = title("3. Supplies at opposite ends", "=")
    lines += ["The channel, power and sleep benches are run with VDDA and VDDD at opposite",
              "ends of their range, both ways, and with both at the corner's supply for",
              "reference. The power bench holds IN at the baseline, so HIT is low, and",
              "takes both supply currents awake. The sleep row (sleep_current) sets 85 C at",
              "every corner, so ss_cold's sleep current is also taken at 85 C. The own",
              "rows sleep_split_vdda_low, sleep_split_vddd_low and vddd_idle add points at",
              "the corner's temperature and with both supplies at one end.", ""]
    lines += ["The channel's errors, the supply currents awake and the sleep current of",
              "both supplies are given in the table below. The limits are",
              f"{bound_text(bounds['function'])} errors (function), {bound_text(milli(bounds['vddd_idle']), 'nA')} of VDDD current awake",
              f"(vddd_idle) and {bound_text(bounds['sleep_current'], 'uA')} asleep (sleep_current).", ""]
    ordered = {}
    for corner in dict.fromkeys(corner for corner, _, _ in points):
        own = (corners[corner]["vdd"], corners[corner]["vddd"])
        pairs = [own, *[pair for pair in SUPPLY_RUNS.values() if pair]]
        pairs += sorted(pair for found, *pair in points if found == corner and tuple(pair) not in pairs)
        for pair in pairs:
            ordered[(corner, *pair)] = points.get((corner, *pair), {})
    temperatures = sorted({float(key.split()[1]) for found in points.values() for key in found if key.startswith("sleep")}, reverse=True)
    vddd_bound = milli(bounds["vddd_idle"])
    rows = []
    for (corner, vdd, vddd), found in ordered.items():
        label = f"{corner} VDDA {vdd:g} V, VDDD {vddd:g} V"
        expected = (vdd, vddd) in [(corners[corner]["vdd"], corners[corner]["vddd"]), *[pair for pair in SUPPLY_RUNS.values() if pair]]
        cells = []
        channel = found.get("channel")
        if channel is None and expected:
            cells.append("**missing**")
            findings.append((record, label, "channel bench gave no figures"))
        elif channel is None:
            cells.append("not run")
        else:
            errors = channel.get("errors")
            cells.append(flagged(number(errors, 0), judge(errors, bounds["function"]) != "met"))
            if judge(errors, bounds["function"]) != "met":
                findings.append((record, label, f"channel errors {number(errors, 0)}: {number(channel.get('missing'), 0)} missing, "
                                 f"{number(channel.get('extra'), 0)} extra, {number(channel.get('stuck'), 0)} stuck"
                                 if errors is not None else "channel errors missing: " + channel.get("failed", "")))
        power = found.get("power")
        cells.append(current_cell(power, "vdda_current_ua", (None, None), digits=1)[0])
        text, value = current_cell(power, "vddd_current_ua", vddd_bound, 1000, None)
        cells.append(text)
        if power is not None and judge(value, vddd_bound) != "met":
            findings.append((record, label, f"VDDD current awake {text.strip('*')} nA, {bound_text(vddd_bound, 'nA')}"))
        for temperature in temperatures:
            text, value = current_cell(found.get(f"sleep {temperature:g}"), "current_ua", bounds["sleep_current"], digits=None)
            cells.append(text)
            if found.get(f"sleep {temperature:g}") is not None and judge(value, bounds["sleep_current"]) != "met":
                findings.append((record, label, f"sleep current at {temperature:g} C {text.strip('*')} uA, "
                                 f"{bound_text(bounds['sleep_current'], 'uA')}"))
        rows.append([label, *cells])
    lines += table(["Corner and supplies", "Channel errors", "VDDA awake, uA", "VDDD awake, nA",
                    *[f"Sleep at {temperature:g} C, uA" for temperature in temperatures]], rows)
    for name in SUPPLY_RUNS:
        lines += failure_lines(runs[name], ("channel", "power", "sleep"))
    return lines


def option_follows(run, tolerance=2e-4):
    """True when the option's VDDA current at -20 and at 85 C equals that of a
    corner set to the same temperature; a missing figure raises."""
    pairs = []
    for where in run.places("tempcheck"):
        match = re.search(rf"temp=({NUMBER})", where)
        label = {-20.0: "cold", 85.0: "hot"}.get(float(match[1])) if match else None
        if label:
            pairs.append((run.figure("tempcheck", where, "supply_corner_ua"), run.figure("tempcheck", where, f"supply_{label}_ua")))
    if len(pairs) != 2 or any(value is None for pair in pairs for value in pair):
        raise RecordError("the temperature check lacks a figure at -20 or at 85 C")
    return all(abs(option - corner) <= tolerance * abs(corner) for corner, option in pairs)


TRIM_ROWS = ["trim_code_temp", *[f"{kind}_{label}" for kind in ("trim_error", "release", "false_hits") for label in TEMPERATURES],
             "trim_drift"]


def trim_section(runs, bounds, findings):
    check, run = runs["tempcheck"], runs["trimtemp"]
    lines = title("4. Trim over temperature", "=")
    lines += ["Each of the 30 mismatch samples at tt is trimmed at 27 C by the search of",
              "trim.py, and the code found is held at 27, -20 and 85 C. Errors are the",
              "largest distance of the rising trips at 5, 20 and 50 mV from their",
              "settings, release is the falling trip at 5 mV, and false hits are counted",
              "while waking at 5 mV.", ""]

    lines += title("4.1 Temperature inside a deck", "-")
    lines += ["The temperature is changed inside a deck with ngspice's ``option temp``.",
              "A ``reset`` brings back the header's ``.temp``, so trimtemp.py gives the",
              "option again after every reset. The tempcheck bench takes the VDDA current",
              "at the corner's temperature, after the option at -20 and at 85 C, and",
              "after a reset alone. Its currents in uA, with the corner set to -20, 27",
              "and 85 C, are given in the table below.", ""]
    lines += table(["Corner", "Corner's temperature", "Option -20 C", "Option 85 C", "Reset alone"],
                   [[where, *[number(check.figure("tempcheck", where, f"supply_{label}_ua"), 2) for label in ("corner", "cold", "hot", "reset")]]
                    for where in check.places("tempcheck")])
    follows = option_follows(check)
    if not follows:
        findings.append(("Trim over temperature", "tempcheck", "the models do not follow ngspice's temp option"))
    if follows:
        lines += ["The option's currents equal those of a corner at the same temperature, so the",
                  "models follow the option.", ""]
    else:
        lines += ["**The option's currents differ from those of a corner at the same",
                  "temperature, so the models do not follow the option and the figures",
                  "below do not hold.**", ""]
    lines += failure_lines(check, ("tempcheck",))

    lines += title("4.2 Trimmed samples", "-")
    lines += ["The rows of records/strobe_records.toml hold the bounds of the trimmed",
              "sign-off rows at each temperature. Their worst samples are given in the",
              "table below.", ""]
    rows = []
    for row in TRIM_ROWS:
        values = run.row_values(row)
        found = worst(values, bounds[row])
        missed = sum(judge(value, bounds[row]) != "met" for value in values.values()) if any(bounds[row]) else 0
        rows.append([row, bound_text(bounds[row]), f"{found[1]:g} ({found[0]})" if found else "**missing**",
                     flagged(str(len(values)), len(values) != 30), flagged(str(missed), missed)])
        if missed or len(values) != 30:
            findings.append(("Trim over temperature", row, f"{missed} of {len(values)} samples miss {bound_text(bounds[row])}, worst "
                             + (f"{found[1]:g} at {found[0]}" if found else "missing")))
    lines += table(["Row", "Bound", "Worst", "Samples", "Missed"], rows)
    lines += failure_lines(run, ("trimtemp",))

    lines += ["The spread of the trimmed trips over the samples, in mV, is given in the",
              "table below.", ""]
    rows = []
    places = [where for where in run.places("trimtemp") if ("trimtemp", where) in run.figures]
    for setting in SETTINGS:
        for label, temperature in TEMPERATURES.items():
            cells = [f"{setting} mV", temperature]
            for where in places:
                spread = run.spread("trimtemp", where, f"trip_{setting}_{label}_mv")
                cells.append("missing" if spread is None else
                             f"{spread.low:.2f} to {spread.high:.2f}" + ("" if spread.sigma is None else f", sigma {spread.sigma:.2f}"))
            rows.append(cells)
    lines += table(["Setting", "Temperature", *places], rows)

    lines += ["Each sample's figures are given in the table below. Figures that miss",
              "their row are in bold.", ""]
    samples = sorted({where for row in TRIM_ROWS for where in run.row_values(row)}, key=sample_number)
    rows = []
    for where in samples:
        cells = [where.split()[-1]]
        for row in TRIM_ROWS:
            value = run.rows.get((row, where))
            digits = 0 if row.startswith(("trim_code", "false_hits")) else 2
            cells.append(flagged(number(value, digits), judge(value, bounds[row]) != "met" if any(bounds[row]) else value is None))
        rows.append(cells)
    header = ["Sample", "Code", *[f"{kind} {TEMPERATURES[label]}" for kind in ("Error", "Release", "Hits") for label in TEMPERATURES], "Drift"]
    lines += table(header, rows)

    lines += title("4.3 Channel at 2.8 mV", "-")
    channel, pulses, hysteresis = runs["channel_2p8"], runs["pulses_2p8"], runs["hysteresis_2p8"]
    lines += ["A 2.8 mV setting stands for a channel trimmed 3 sigma low at 5 mV. The",
              "channel bench takes no other setting, because its thresholds are part of",
              "its generated sequence, and ``signoff sim`` refuses it:", ""]
    lines += [f"- {note}" for note in channel.notes] or ["- **no refusal was printed**"]
    lines += ["", "The pulses bench sends CR-RC pulses of 1.25, 1.5, 2, 3, 5 and 10 times the",
              "setting through 1 kOhm from a held baseline, then one of 1.25 times 0.3 us",
              "after the largest, and hits.py counts the HIT pulses against the crossings.",
              f"Its counts are given in the table below (errors must be {bound_text(bounds['function'])}).", ""]
    rows = []
    for where in pulses.places("pulses"):
        counts = [pulses.figure("pulses", where, name) for name in ("events", "hit_pulses", "missing", "extra", "stuck", "errors")]
        if ("pulses", where) in pulses.failures:
            rows.append([where, *["**stopped**"] * len(counts)])
        else:
            rows.append([where, *[number(value, 0) for value in counts[:-1]],
                         flagged(number(counts[-1], 0), judge(counts[-1], bounds["function"]) != "met")])
        if ("pulses", where) in pulses.failures:
            findings.append(("Trim over temperature", where, f"pulses bench stopped: {relative(pulses.failures[('pulses', where)])}"))
        elif judge(counts[-1], bounds["function"]) != "met":
            findings.append(("Trim over temperature", where, f"pulses bench: {number(counts[2], 0)} missing, "
                             f"{number(counts[3], 0)} extra, {number(counts[4], 0)} stuck of {number(counts[0], 0)} crossings"))
    lines += table(["Corner", "Crossings", "HIT pulses", "Missing", "Extra", "Stuck", "Errors"], rows)
    if any(("pulses", where) in pulses.failures for where in pulses.places("pulses")):
        lines += paragraph("Before its stimulus the bench checks, at the operating point with IN at the baseline, that HIT is "
                           "low and CN is at least 0.2 V above CP. A run marked stopped failed that check, so the channel "
                           "was not idle at the baseline, and it counted no pulses.")
    lines += failure_lines(pulses, ("pulses",))

    lines += ["The hysteresis bench takes any setting. The untrimmed channel's rising trip",
              "less its setting, its release point and its hysteresis, in mV, are given",
              "at 2.8 and 5 mV in the table below.", ""]
    rows = []
    for where in hysteresis.places("hysteresis"):
        release = hysteresis.figure("hysteresis", where, "release_mv")
        missed = judge(release, bounds["release_margin"]) != "met"
        rows.append([where, number(hysteresis.figure("hysteresis", where, "trip_error_mv"), 2), flagged(number(release, 2), missed),
                     number(hysteresis.figure("hysteresis", where, "hysteresis_mv"), 2)])
        if missed:
            findings.append(("Trim over temperature", where, f"release point {number(release, 2)} mV, "
                             f"{bound_text(bounds['release_margin'], 'mV')} (release_margin)"))
    lines += [f"A release point under {bound_text(bounds['release_margin'], 'mV').removeprefix('at least ')} (release_margin) is in bold. At or below 0 mV HIT",
              "cannot fall while IN sits at the baseline.", ""]
    lines += table(["Corner and setting", "Trip error", "Release", "Hysteresis"], rows)
    lines += failure_lines(hysteresis, ("hysteresis",))
    return lines


# bench, figure, label, row or None, digits
CROSSING_FIGURES = [
    ("mux", "glitch_mv", "Mux select glitch, mV", "mux_glitch", 2),
    ("mux", "ron_in_max", "Mux on-resistance, Ohm", None, 0),
    ("mux", "failures", "Mux measures failed", None, 0),
    ("startup", "startup_us", "Bias start-up, us", "startup", 3),
    ("startup", "ready_us", "Bias READY after EN, us", None, 3),
    ("startup", "meas_failures", "Start-up measures failed", None, 0),
    ("dac", "min_step_mv", "DAC smallest step, mV", None, 3),
    ("dac", "down_mv", "DAC mid code to code 0, mV", None, 1),
    ("dac", "up_mv", "DAC mid code to code 63, mV", None, 1),
    ("dac", "settle_ns", "DAC full-scale settling, ns", None, 0),
    ("dac", "failures", "DAC measures failed", None, 0),
    ("delay", "delay_ns", "Core delay at 20 mV, ns", "delay", 2),
    ("delay", "trip_error_mv", "Untrimmed trip error at 20 mV, mV", None, 2),
    ("wake", "wake_us", "Channel wake, us", "wake", 3),
    ("wake", "ready_worst_us", "Channel READY after EN, us", None, 3),
]
CROSSING_RUNS = {"mux": "crossing_blocks", "startup": "crossing_blocks", "dac": "crossing_blocks",
                 "delay": "crossing_delay", "wake": "crossing_wake"}


def crossing_section(runs, bounds, findings):
    lines = title("5. Corner crossings", "=")
    lines += ["Each block's shortest bench is run at corners that cross process, supply,",
              "temperature and passives. ss_cold is slow and cold, and ff_hot_low is fast",
              "and hot at 1.62 V. ss_cold_lowrc and ff_hot_highrc are ss_cold and ff_hot",
              "with res_high_po and the capacitors at the other end. The corners beyond",
              "the locked ones are in records/strobe_records.toml. The wake bench is run",
              "with them too, because the bias cell's wake timer sets when READY rises.", ""]
    corners = list(dict.fromkeys(where.split()[0] for bench, name in CROSSING_RUNS.items() for where in runs[name].places(bench)))
    rows = []
    for bench, name, label, row, digits in CROSSING_FIGURES:
        run = runs[CROSSING_RUNS[bench]]
        cells = [label if row is None else f"{label}, {bound_text(bounds[row])}"]
        for corner in corners:
            where = run.place(bench, corner)
            value = run.figure(bench, where, name) if where else None
            bad = judge(value, bounds[row]) != "met" if row else value is None or (name.endswith("failures") and value != 0)
            cells.append(flagged(number(value, digits), bad))
            if bad:
                findings.append(("Corner crossings", corner, f"{label} {number(value, digits)}" + (f", {bound_text(bounds[row])}" if row else "")))
        rows.append(cells)
    lines += ["The figures are given in the table below. Those in bold miss their row,",
              "report a failed measure or are missing.", ""]
    lines += table(["Figure", *corners], rows)
    for name in dict.fromkeys(CROSSING_RUNS.values()):
        lines += failure_lines(runs[name], [bench for bench, run in CROSSING_RUNS.items() if run == name])
    return lines


def findings_section(findings):
    lines = title("6. Failures", "=")
    if not findings:
        return lines + ["Nothing failed in these records.", ""]
    lines += ["Every figure above that misses its row, every device of an analog group in",
              "triode and every run that gave no figures is listed in the table below.", ""]
    return lines + table(["Record", "Where", "Failure"], [list(finding) for finding in findings])


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

RUNS = ("opcore",
        "supplies_equal", "supplies_vdda_low", "supplies_vdda_high",
        "tempcheck", "trimtemp", "channel_2p8", "pulses_2p8", "hysteresis_2p8",
        "crossing_blocks", "crossing_delay", "crossing_wake")


def document(folder, command="python3 benches/records.py build/records doc/records.rst", config=CONFIG, root=ROOT):
    runs = {name: read_run(folder, name) for name in RUNS}
    bounds = load_bounds(config, root)
    lines = [".. Generated by benches/records.py from the runs of make records:",
             f"   {command}", ""]
    lines += title("Corner records", "=", over=True)
    lines += ["The channel is signed off at tt, ss_cold, ss_hot and ff_hot, with both",
              "supplies equal. These records look past those rows at the core's operating",
              "points, the supplies at opposite ends, the trim held over temperature and",
              "corners that cross process, supply, temperature and passives. They are run",
              "by ``make records``, outside CI, on the netlists that section 1 names.",
              "Failures are recorded as they came out, and no circuit was changed for them.", "",
              "This file is generated by benches/records.py (``make records-doc``) from",
              "the output that ``make records`` leaves in build/records. It is not edited",
              "by hand.", ""]
    findings = []
    for section in (runs_section(runs, config, root, findings), operating_section(runs, findings), supplies_section(runs, bounds, findings, load_corners(config, root)),
                    trim_section(runs, bounds, findings), crossing_section(runs, bounds, findings), findings_section(findings)):
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: records.py RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    text = document(argv[1], " ".join(["python3", "benches/records.py", *argv[1:]]))
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
