# =============================================================================
# test_hits.py    known answers for the HIT counter
# =============================================================================

import math
from pathlib import Path

import pytest

import hits

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-9
TAU = 30e-9


def crrc(moment):
    return (moment / TAU) * math.exp(1 - moment / TAU) if moment > 0 else 0.0


def table(pulses, hit_edges, end=3e-6, setting=0.02, test_windows=(), tp_pulses=(), ready_from=0.0, hit_width=20e-9):
    """A run sampled every STEP: pulses are (time, peak over setting)."""
    columns = {name: [] for name in hits.COLUMNS}
    count = int(end / STEP) + 1
    for index in range(count):
        moment = index * STEP
        testing = any(start <= moment < stop for start, stop in test_windows)
        columns["time"].append(moment)
        columns["v(sin)"].append(1.0 + sum(peak * setting * crrc(moment - start) for start, peak in pulses))
        columns["v(stp)"].append(1.0 + sum(peak * setting * crrc(moment - start) for start, peak in tp_pulses))
        columns["v(vthrs)"].append(1.0 + setting)
        columns["v(vbls)"].append(1.0)
        columns["v(tests)"].append(1.8 if testing else 0.0)
        columns["v(xch.ready)"].append(1.8 if moment >= ready_from else 0.0)
        columns["v(hit)"].append(1.8 if any(edge <= moment < edge + hit_width for edge in hit_edges) else 0.0)
        columns["v(halfd)"].append(0.9)
        columns["v(halfa)"].append(0.9)
    return columns


def first_crossing(start, peak):
    """Time at which a pulse of this height crosses the setting, found by stepping."""
    moment = start
    while peak * crrc(moment - start) < 1.0:
        moment += 0.01e-9
    return moment


def test_every_pulse_answered():
    pulses = [(0.5e-6, 1.25), (1.5e-6, 10)]
    edges = [first_crossing(start, peak) + 5e-9 for start, peak in pulses]
    result = hits.count(table(pulses, edges))
    assert result == {"errors": 0, "events": 2, "hit_pulses": 2, "missing": 0, "extra": 0, "stuck": 0}


def test_small_pulse_expects_nothing():
    result = hits.count(table([(0.5e-6, 0.5)], []))
    assert result["events"] == 0 and result["errors"] == 0


def test_missing_hit_counted():
    pulses = [(0.5e-6, 2), (1.5e-6, 2)]
    edges = [first_crossing(*pulses[0]) + 5e-9]
    result = hits.count(table(pulses, edges))
    assert (result["missing"], result["extra"], result["errors"]) == (1, 0, 1)


def test_hit_on_baseline_is_extra():
    result = hits.count(table([], [1.0e-6]))
    assert (result["missing"], result["extra"], result["errors"]) == (0, 1, 1)


def test_late_hit_is_both_missing_and_extra():
    pulses = [(0.5e-6, 2)]
    edges = [first_crossing(*pulses[0]) + 60e-9]
    result = hits.count(table(pulses, edges))
    assert (result["missing"], result["extra"]) == (1, 1)


def test_hit_before_its_pulse_is_not_an_answer():
    pulses = [(1.0e-6, 2)]
    edges = [first_crossing(*pulses[0]) - 50e-9]
    result = hits.count(table(pulses, edges))
    assert (result["missing"], result["extra"]) == (1, 1)


def test_two_hits_for_one_pulse():
    pulses = [(0.5e-6, 5)]
    crossing = first_crossing(*pulses[0])
    result = hits.count(table(pulses, [crossing + 2e-9, crossing + 30e-9], hit_width=5e-9))
    assert (result["missing"], result["extra"], result["errors"]) == (0, 1, 1)


def test_stuck_high_at_the_end():
    pulses = [(0.5e-6, 2)]
    edges = [first_crossing(*pulses[0]) + 5e-9]
    result = hits.count(table(pulses, edges, hit_width=10e-6))
    assert (result["stuck"], result["errors"]) == (1, 1)


def test_tester_pulses_count_only_in_test_mode():
    tp_pulses = [(1.0e-6, 2)]
    pulses = [(2.0e-6, 10)]
    edges = [first_crossing(*tp_pulses[0]) + 5e-9]
    result = hits.count(table(pulses, edges, test_windows=[(0.5e-6, 2.5e-6)], tp_pulses=tp_pulses))
    assert (result["events"], result["errors"]) == (1, 0)


def test_pulse_before_ready_expects_nothing_and_hit_is_extra():
    pulses = [(0.5e-6, 10)]
    edges = [first_crossing(*pulses[0]) + 5e-9]
    result = hits.count(table(pulses, edges, ready_from=1.0e-6))
    assert (result["events"], result["extra"], result["errors"]) == (0, 1, 1)


def test_ambiguous_pulse_refused():
    with pytest.raises(hits.StimulusError):
        hits.count(table([(0.5e-6, 1.05)], []))


def test_read_table_round_trip(tmp_path):
    columns = table([(0.2e-6, 2)], [], end=0.5e-6)
    path = tmp_path / "hits.txt"
    rows = zip(*(columns[name] for name in hits.COLUMNS))
    path.write_text(" ".join(hits.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert hits.read_table(path)["v(sin)"] == pytest.approx(columns["v(sin)"])


@pytest.mark.parametrize("name", ["hits_garbled.txt", "hits_short_row.txt", "hits_wrong_columns.txt", "hits_empty.txt"])
def test_bad_files_refused(name):
    with pytest.raises(ValueError):
        hits.read_table(CASES / name)


def test_missing_file_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        hits.read_table(tmp_path / "absent.txt")
