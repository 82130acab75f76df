#!/usr/bin/env python3
# =============================================================================
# counter.py    Icarus benches of the hit counter
# =============================================================================
"""Command bench: runs the random bench against the counter model and the
reset test, each on the RTL and on the netlist that logic/netlist.py
synthesises, and prints their failures, checks and unknown outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))
import netlist  # noqa: E402

LOGIC = ROOT / "logic"
BENCHES = {
    "random": ([LOGIC / "strobe_counter_model.sv", LOGIC / "strobe_counter_tb.sv"], ("failures", "checks")),
    "reset":  ([LOGIC / "strobe_counter_reset_tb.sv"], ("unknowns", "samples")),
}
VIEWS = ("rtl", "gates")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FINISHED = re.compile(r"\$finish called at \d+")

# The random bench must compare this often in each view, and the reset test
# sample this often, or the run counts as broken.
LEAST_CHECKS = 1000
LEAST_SAMPLES = 1000


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reading a run
# -----------------------------------------------------------------------------

def parse(text, names):
    """The integer figures names from a run's output, which must end the
    simulation with $finish and print each figure exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", word):
            raise BenchError(f"{name} = {word} is not a count")
        found[name] = int(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    if not FINISHED.search(text):
        raise BenchError("the simulation did not reach $finish")
    return found


def summary(results):
    """Figures over every view: failures and unknowns add up, checks are the
    fewest that one view made. results maps (view, bench) to parsed figures."""
    for (view, bench), figures in sorted(results.items()):
        if bench == "random" and figures["checks"] < LEAST_CHECKS:
            raise BenchError(f"{view}: {figures['checks']} checks, fewer than {LEAST_CHECKS}")
        if bench == "reset" and figures["samples"] < LEAST_SAMPLES:
            raise BenchError(f"{view}: {figures['samples']} samples, fewer than {LEAST_SAMPLES}")
    views = sorted({view for view, _ in results})
    for view in views:
        for bench in BENCHES:
            if (view, bench) not in results:
                raise BenchError(f"{view}: the {bench} bench has no result")
    random = [results[view, "random"] for view in views]
    reset = [results[view, "reset"] for view in views]
    figures = {
        "failures": sum(item["failures"] for item in random),
        "checks":   min(item["checks"] for item in random),
        "unknowns": sum(item["unknowns"] for item in reset),
    }
    for view in views:
        figures[f"{view}_failures"] = results[view, "random"]["failures"]
        figures[f"{view}_checks"] = results[view, "random"]["checks"]
        figures[f"{view}_unknowns"] = results[view, "reset"]["unknowns"]
        figures[f"{view}_samples"] = results[view, "reset"]["samples"]
    return figures


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def design_files(view, folder):
    if view == "rtl":
        return [LOGIC / "strobe_counter.sv"], []
    cells = netlist.kit_folder() / "verilog"
    return [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", folder / "strobe_counter.v"], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def run(folder, view, bench):
    sources, defines = design_files(view, folder / "gates")
    bench_files, names = BENCHES[bench]
    image = folder / f"{view}_{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources + bench_files)],
                              capture_output=True, text=True)
    (folder / f"{view}_{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{view} {bench}: iverilog failed ({compiled.returncode}): {compiled.stderr.strip()[-2000:]}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{view}_{bench}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{view} {bench}: vvp failed ({simulated.returncode}): {simulated.stderr.strip()[-2000:]}")
    try:
        return parse(simulated.stdout, names)
    except BenchError as error:
        raise BenchError(f"{view} {bench}: {error}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist.synthesise(folder / "gates")
    results = {(view, bench): run(folder, view, bench) for view in VIEWS for bench in BENCHES}
    for name, value in summary(results).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, RuntimeError, KeyError) as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
