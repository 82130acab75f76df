# =============================================================================
# test_counter.py    reading the counter's Icarus runs
# =============================================================================

from pathlib import Path

import pytest

import counter

CASES = Path(__file__).resolve().parent / "cases"


def figures(random_failures=0, checks=7270, unknowns=0, samples=1804):
    return {"random": {"failures": random_failures, "checks": checks}, "reset": {"unknowns": unknowns, "samples": samples}}


def results(**views):
    return {(view, bench): values for view, parts in views.items() for bench, values in parts.items()}


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_random_run_read():
    text = (CASES / "counter_random.log").read_text()
    assert counter.parse(text, ("failures", "checks")) == {"failures": 2, "checks": 7270}


def test_reset_run_read():
    text = (CASES / "counter_reset.log").read_text()
    assert counter.parse(text, ("unknowns", "samples")) == {"unknowns": 1, "samples": 1804}


@pytest.mark.parametrize("name", ["counter_garbled.log", "counter_twice.log", "counter_unfinished.log"])
def test_bad_runs_refused(name):
    with pytest.raises(counter.BenchError):
        counter.parse((CASES / name).read_text(), ("failures", "checks"))


def test_missing_figure_refused():
    with pytest.raises(counter.BenchError):
        counter.parse((CASES / "counter_random.log").read_text(), ("unknowns", "samples"))


def test_empty_run_refused():
    with pytest.raises(counter.BenchError):
        counter.parse("", ("failures", "checks"))


# -----------------------------------------------------------------------------
# Summary over the views
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("rtl", "gates"), ("gates", "rtl")])
def test_failures_add_and_fewest_checks_count(order):
    views = {"rtl": figures(random_failures=1, checks=7270, unknowns=0),
             "gates": figures(random_failures=3, checks=5000, unknowns=2)}
    summary = counter.summary(results(**{view: views[view] for view in order}))
    assert (summary["failures"], summary["checks"], summary["unknowns"]) == (4, 5000, 2)
    assert (summary["gates_checks"], summary["rtl_checks"]) == (5000, 7270)


def test_too_few_checks_refused():
    with pytest.raises(counter.BenchError):
        counter.summary(results(rtl=figures(checks=999), gates=figures()))


def test_too_few_samples_refused():
    with pytest.raises(counter.BenchError):
        counter.summary(results(rtl=figures(), gates=figures(samples=10)))


def test_missing_bench_refused():
    views = results(rtl=figures(), gates=figures())
    del views["gates", "reset"]
    with pytest.raises(counter.BenchError):
        counter.summary(views)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        counter.run(tmp_path, "rtl", "random")
