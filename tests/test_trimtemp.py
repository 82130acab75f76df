# =============================================================================
# test_trimtemp.py    known answers for the trim held over temperature
# =============================================================================

import pytest

import trim
import trimtemp


# -----------------------------------------------------------------------------
# Temperature inside a deck
# -----------------------------------------------------------------------------

def test_option_follows_control_and_every_reset():
    deck = "V1 a 0 1\n.control\nop\nalterparam x = 1\nreset\ntran 1n 1u\n  reset  \nop\n.endc"
    lines = trimtemp.at_temperature(deck, -20).split("\n")
    assert lines == ["V1 a 0 1", ".control", "option temp=-20", "op", "alterparam x = 1", "reset", "option temp=-20",
                     "tran 1n 1u", "  reset  ", "option temp=-20", "op", ".endc"]


def test_option_on_the_verification_deck():
    text = trimtemp.at_temperature(trim.verify_deck(30), 85)
    lines = text.split("\n")
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 4
    assert all(lines[index + 1] == "option temp=85" for index in resets)
    assert lines[lines.index(".control") + 1] == "option temp=85"


def test_deck_without_control_is_refused():
    with pytest.raises(ValueError):
        trimtemp.at_temperature("V1 a 0 1\nreset\n", 85)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def held(trips, release=2.0, false_hits=0):
    return {"trips": dict(zip(trim.SETTINGS, trips)), "error": trim.worst_error(dict(zip(trim.SETTINGS, trips))),
            "release": release, "false_hits": false_hits}


def test_held_figures_known_answer():
    values = {"trip_5": 1.0061, "trip_20": 1.0195, "trip_50": 1.0472, "release_5": 1.0018}
    figures = trimtemp.held_figures(values, {"errors": 2, "missing": 1, "extra": 1})
    assert figures["trips"] == {5.0: pytest.approx(6.1), 20.0: pytest.approx(19.5), 50.0: pytest.approx(47.2)}
    assert figures["error"] == pytest.approx(2.8)
    assert figures["release"] == pytest.approx(1.8)
    assert figures["false_hits"] == 2


def test_held_figures_missing_trip_and_release():
    figures = trimtemp.held_figures({"trip_5": 1.005, "trip_20": 1.02}, {"errors": 0})
    assert figures["trips"][50.0] is None
    assert figures["error"] == trim.OUT_OF_RANGE_MV
    assert figures["release"] == -trim.OUT_OF_RANGE_MV


def test_drift_signed_moves_in_both_orders():
    room = {5.0: 5.0, 20.0: 20.0, 50.0: 50.0}
    assert trimtemp.drift(room, {5.0: 4.2, 20.0: 20.3, 50.0: 51.5}) == pytest.approx(1.5)
    assert trimtemp.drift(room, {5.0: 3.6, 20.0: 20.3, 50.0: 50.5}) == pytest.approx(1.4)
    assert trimtemp.drift({5.0: 4.2, 20.0: 20.3, 50.0: 51.5}, room) == pytest.approx(1.5)


def test_drift_missing_trip_is_out_of_range():
    assert trimtemp.drift({5.0: 5.0}, {5.0: None}) == trim.OUT_OF_RANGE_MV


def test_drift_refuses_unequal_settings():
    with pytest.raises(ValueError):
        trimtemp.drift({5.0: 5.0, 20.0: 20.0}, {5.0: 5.0})


def test_summary_picks_worst_of_each():
    found = trimtemp.summary({"room": held((5.2, 20.1, 49.0), 1.8, 0),
                              "cold": held((4.6, 19.8, 47.5), 1.2, 1),
                              "hot": held((5.9, 20.4, 50.2), 2.4, 0)})
    assert found["error_mv"] == pytest.approx(2.5)
    assert found["drift_mv"] == pytest.approx(1.5)
    assert found["release_mv"] == pytest.approx(1.2)
    assert found["false_hits"] == 1


def test_summary_same_in_either_order():
    first = {"room": held((5.0, 20.0, 50.0), 1.5), "cold": held((5.0, 20.0, 46.0), 0.9), "hot": held((7.0, 20.0, 50.0), 2.0)}
    second = {"hot": first["hot"], "cold": first["cold"], "room": first["room"]}
    assert trimtemp.summary(first) == trimtemp.summary(second)
    assert trimtemp.summary(first)["error_mv"] == pytest.approx(4.0)
    assert trimtemp.summary(first)["release_mv"] == pytest.approx(0.9)


def test_summary_needs_every_temperature():
    with pytest.raises(ValueError):
        trimtemp.summary({"room": held((5.0, 20.0, 50.0)), "cold": held((5.0, 20.0, 50.0))})
