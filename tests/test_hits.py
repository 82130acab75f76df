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


# -----------------------------------------------------------------------------
# Hit counter readings
# -----------------------------------------------------------------------------

def counter_table(tp_pulses, hit_edges, test_windows, counts=None, end=3e-6, bit_level=None):
    """A run in test mode whose COUNT follows the HIT edges inside each
    window, or holds counts[window] from the window's last edge on."""
    columns = table([], hit_edges, end=end, test_windows=test_windows, tp_pulses=tp_pulses)
    for name in hits.COUNT_COLUMNS:
        columns[name] = []
    for moment in columns["time"]:
        value = 0
        for number, (start, stop) in enumerate(test_windows):
            if start <= moment < stop:
                value = min(sum(start <= edge <= moment for edge in hit_edges), hits.FULL_COUNT)
                if counts is not None and value:
                    value = counts[number]
        for bit, name in enumerate(hits.COUNT_COLUMNS):
            columns[name].append(1.8 if value >> bit & 1 else 0.0)
    if bit_level is not None:
        columns["v(c0)"] = [bit_level] * len(columns["time"])
    return columns


def two_windows(counts=None, answered=None, bit_level=None):
    """Three tester pulses in a first window and two in a second."""
    tp_pulses = [(0.3e-6, 2), (0.6e-6, 2), (0.9e-6, 2), (1.8e-6, 5), (2.1e-6, 10)]
    answered = range(len(tp_pulses)) if answered is None else answered
    edges = [first_crossing(*tp_pulses[index]) + 5e-9 for index in answered]
    return counter_table(tp_pulses, edges, [(0.2e-6, 1.3e-6), (1.6e-6, 2.6e-6)], counts, bit_level=bit_level)


def test_counter_known_answer():
    assert hits.tally(two_windows()) == {"count_windows": 2, "counted": 5, "count_errors": 0}


@pytest.mark.parametrize("counts, errors", [((4, 2), 1), ((2, 2), 1), ((3, 1), 1), ((3, 3), 1), ((6, 2), 3), ((3, 4), 2)])
def test_counter_off_by_some(counts, errors):
    assert hits.tally(two_windows(counts))["count_errors"] == errors


def test_counter_bits_in_order():
    columns = two_windows(counts=(6, 2))
    assert hits.read_count(columns, 1.2e-6) == 6
    assert hits.read_count(columns, 2.5e-6) == 2


def test_counter_that_follows_a_missing_hit_still_differs_from_the_pulses_sent():
    result = hits.tally(two_windows(answered=[0, 1, 3, 4]))
    assert (result["counted"], result["count_errors"]) == (4, 1)


def test_counter_bit_between_rails_is_an_error():
    assert hits.tally(two_windows(bit_level=0.9))["count_errors"] == 2 + 2


def test_counter_not_cleared_is_an_error():
    columns = two_windows()
    for index, moment in enumerate(columns["time"]):
        if 1.3e-6 <= moment < 1.6e-6:
            columns["v(c0)"][index] = columns["v(c1)"][index] = 1.8
    assert hits.tally(columns)["count_errors"] == 1


def test_window_error_saturates():
    assert hits.window_error(127, 130, 130) == 0
    assert hits.window_error(126, 130, 130) == 1
    assert hits.window_error(127, 127, 126) == 1
    assert hits.window_error(126, 127, 127) == 1
    assert hits.window_error(None, 0, 0) == 1


def test_window_error_takes_the_larger_difference_in_both_orders():
    assert hits.window_error(5, 3, 4) == 2
    assert hits.window_error(5, 4, 3) == 2


def test_counter_needs_a_window():
    columns = counter_table([], [], [])
    with pytest.raises(hits.StimulusError):
        hits.tally(columns)


def test_counter_columns_missing_refused():
    columns = two_windows()
    del columns["v(c6)"]
    with pytest.raises(ValueError):
        hits.tally(columns)


@pytest.mark.parametrize("name", ["hits_counter_garbled.txt", "hits_counter_missing.txt"])
def test_counter_bad_files_refused(name):
    with pytest.raises(ValueError):
        hits.read_table(CASES / name, hits.COLUMNS + hits.COUNT_COLUMNS)


def test_main_adds_count_errors(tmp_path, capsys):
    columns = two_windows(counts=(4, 2))
    names = hits.COLUMNS + hits.COUNT_COLUMNS
    path = tmp_path / "hits.txt"
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    hits.main(["hits.py", "--counter", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert (printed["errors"], printed["count_errors"], printed["counted"]) == ("1", "1", "6")


def test_main_without_counter_refuses_its_columns(tmp_path):
    path = tmp_path / "hits.txt"
    path.write_text(" ".join(hits.COLUMNS + hits.COUNT_COLUMNS) + "\n" + " ".join(["0"] * 17) + "\n" + " ".join(["1e-9"] + ["0"] * 16) + "\n")
    with pytest.raises(ValueError):
        hits.main(["hits.py", str(path)])
