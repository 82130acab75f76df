# =============================================================================
# test_trim.py    known answers for the trim search and sweep arithmetic
# =============================================================================

import pytest

import channel_deck
import hits
import trim
import trimsweep


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

def test_estimate_code_direction():
    # A trip five nominal steps high needs the threshold lowered: five codes down.
    five_steps = 5 * channel_deck.NOMINAL_STEP_MV
    assert trim.estimate_code(five_steps) == 27
    assert trim.estimate_code(-five_steps) == 37


def test_estimate_code_clipped_to_range():
    assert trim.estimate_code(100.0) == 0
    assert trim.estimate_code(-100.0) == 63


def test_choose_code_nearest_setting():
    trips = {30: 17.6, 31: 18.8, 32: 19.9, 33: 21.1}
    assert trim.choose_code(trips) == 32
    assert trim.choose_code(trips, setting_mv=18.5) == 31


def test_choose_code_either_order():
    forward = {10: 18.0, 11: 19.9}
    backward = {11: 19.9, 10: 18.0}
    assert trim.choose_code(forward) == trim.choose_code(backward) == 11


def test_choose_code_needs_trips():
    with pytest.raises(ValueError):
        trim.choose_code({})


def test_check_walk_accepts_a_bracket_in_either_order():
    trim.check_walk({30: 18.8, 31: 19.9, 32: 21.1})
    trim.check_walk({32: 21.1, 31: 19.9, 30: 18.8})
    trim.check_walk({41: 20.0, 40: 18.9})


def test_check_walk_accepts_the_end_of_the_codes():
    trim.check_walk({62: 18.0, 63: 19.0})
    trim.check_walk({1: 22.2, 0: 21.0})


def test_check_walk_refuses_a_short_walk():
    with pytest.raises(ValueError):
        trim.check_walk({30: 17.6, 31: 18.8})
    with pytest.raises(ValueError):
        trim.check_walk({4: 22.2, 3: 21.0})


def test_check_walk_takes_a_trip_at_the_setting_on_both_sides():
    trim.check_walk({31: 18.707, 32: 19.999})
    trim.check_walk({32: 20.001, 33: 21.2})
    with pytest.raises(ValueError):
        trim.check_walk({31: 18.707, 32: 19.997})


def test_check_walk_refuses_a_gap_or_nothing():
    with pytest.raises(ValueError):
        trim.check_walk({30: 19.0, 32: 21.0})
    with pytest.raises(ValueError):
        trim.check_walk({})


def test_worst_error_picks_largest_in_both_orders():
    assert trim.worst_error({5.0: 5.4, 20.0: 19.0, 50.0: 52.5}) == pytest.approx(2.5)
    assert trim.worst_error({50.0: 52.5, 20.0: 19.0, 5.0: 5.4}) == pytest.approx(2.5)
    assert trim.worst_error({5.0: 2.0, 20.0: 20.5}) == pytest.approx(3.0)


def test_worst_error_missing_trip_is_out_of_range():
    assert trim.worst_error({5.0: 5.0, 20.0: None}) == trim.OUT_OF_RANGE_MV


def test_worst_error_needs_a_trip():
    with pytest.raises(ValueError):
        trim.worst_error({})


def test_volts_to_mv():
    assert trim.volts_to_mv(1.0205) == pytest.approx(20.5)
    assert trim.volts_to_mv(0.995) == pytest.approx(-5.0)
    assert trim.volts_to_mv(None) is None


def test_release_point():
    assert trim.release_point(1.0021) == pytest.approx(2.1)
    assert trim.release_point(0.9979) == pytest.approx(-2.1)


def test_release_point_missing_fall_is_far_below():
    assert trim.release_point(None) == -trim.OUT_OF_RANGE_MV


# -----------------------------------------------------------------------------
# Shared deck helpers
# -----------------------------------------------------------------------------

def test_code_trips_known_answer():
    assert channel_deck.code_trips({"trip_3": 1.0205, "trip_4": 0.995}, [3, 4, 5]) == {
        3: pytest.approx(20.5), 4: pytest.approx(-5.0)}


def test_trip_lines_stop_after_the_rise():
    lines = channel_deck.trip_lines("trip_5", 20)
    assert lines == ["stop when time > 0.21u when v(hit) > v(halfd)", "tran 2n 2.25u 0 5n",
                     "meas tran trip_5 find v(in) when v(hit)=v(halfd) rise=1 from=0.21u"]


def test_trip_lines_release_runs_back_down():
    lines = channel_deck.trip_lines("trip_5", 10, "release_5")
    assert lines[0] == "stop when time > 1.2u when v(hit) < v(halfd)"
    assert lines[1] == "tran 2n 2.25u 0 5n"
    assert "trip_5" in lines[2] and "rise=1" in lines[2]
    assert "release_5" in lines[3] and "fall=1" in lines[3] and "from=0.21u" in lines[3]


def test_ramp_trip_lines_save_and_set_bits_after_reset():
    lines = channel_deck.ramp_trip_lines("trip_7", "$shift_7", 6.0, 7, 1.8)
    assert lines[:4] == ["alterparam shift_mv = $shift_7", "alterparam span_mv = 6", "reset", channel_deck.SAVE]
    assert lines[4].startswith("alter vt5 dc = 0")
    assert lines.index("stop when time > 0.21u when v(hit) > v(halfd)") < lines.index("tran 2n 0.85u 0 5n")
    assert any("meas tran trip_7" in line and "rise=1" in line for line in lines)


def test_verify_deck_saves_after_every_reset():
    lines = trim.verify_deck(33).split("\n")
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 4
    assert all(lines[index + 1] == channel_deck.SAVE for index in resets)
    assert all(column in channel_deck.SAVE.split() for column in hits.COLUMNS[1:])


def test_code_trip_lines_walk_out_with_signed_steps():
    lines = channel_deck.code_trip_lines(range(31, 34), 32, 20.0, 20.0, 1.8, 1.2)
    assert "alterparam shift_mv = 0" in lines
    assert "let shift_31 = ($trip_32 - 1.0)*1000 + -21.2" in lines
    assert "let shift_33 = ($trip_32 - 1.0)*1000 + -18.8" in lines
    assert lines.index("let shift_31 = ($trip_32 - 1.0)*1000 + -21.2") < lines.index("let shift_33 = ($trip_32 - 1.0)*1000 + -18.8")


def test_code_trip_lines_start_off_the_setting():
    lines = channel_deck.code_trip_lines([40], 40, 27.5, 20.0, 1.8, 1.2, 10)
    assert lines[:2] == ["alterparam shift_mv = 7.5", "alterparam span_mv = 10"]


def test_walk_lines_guard_each_direction():
    lines = channel_deck.walk_lines(61, 20.0, 20.0, 1.8, 1.17)
    start = lines.index("if (trip_61 - 1.0)*1000 < 20")
    assert lines[start + 1:start + 5] == ["set up = 1", "else", "set down = 1", "end"]
    assert lines.count("if $up") == 2 and lines.count("if $down") == 61
    assert "if (trip_63 - 1.0)*1000 >= 20" in lines and "if (trip_64 - 1.0)*1000 >= 20" not in lines
    assert "if (trip_0 - 1.0)*1000 <= 20" in lines


def test_walk_lines_step_from_the_code_before():
    lines = channel_deck.walk_lines(40, 27.5, 20.0, 1.8, 1.2)
    assert lines[:2] == ["alterparam shift_mv = 7.5", "alterparam span_mv = 20"]
    assert "let shift_41 = ($trip_40 - 1.0)*1000 + -18.8" in lines
    assert "let shift_42 = ($trip_41 - 1.0)*1000 + -18.8" in lines
    assert "let shift_39 = ($trip_40 - 1.0)*1000 + -21.2" in lines


def test_walk_lines_blocks_close():
    lines = channel_deck.walk_lines(32, 20.0, 20.0, 1.8, 1.17)
    assert sum(line.startswith("if ") for line in lines) == lines.count("end")
    up = lines.index("if $up")
    assert lines.index("set up = 0", up) < lines.index("end", lines.index("set up = 0", up)) < lines.index("if $up", up + 1)


def test_trim_bits_msb_first():
    lines = channel_deck.trim_bits(37, 1.8).split("\n")
    assert lines == ["alter vt5 dc = 1.8", "alter vt4 dc = 0", "alter vt3 dc = 0",
                     "alter vt2 dc = 1.8", "alter vt1 dc = 0", "alter vt0 dc = 1.8"]


def test_trim_bits_range():
    with pytest.raises(ValueError):
        channel_deck.trim_bits(64, 1.8)


def test_read_values_prints_and_measures():
    text = "trip_mid            =  1.020500e+00 at=  2.1e-06\nd_a_3 = -1.5e-03\nnoise line\nname = garbage\n"
    assert channel_deck.read_values(text) == {"trip_mid": 1.0205, "d_a_3": -1.5e-3}


# -----------------------------------------------------------------------------
# Trim sweep
# -----------------------------------------------------------------------------

def sweep_values(threshold_of):
    return {f"trip_{code}": 1.0 + threshold_of(code) / 1000 for code in range(trimsweep.CODES)}


def test_sweep_known_answer():
    points = trimsweep.thresholds(sweep_values(lambda code: -18.0 + 1.2 * code))
    result = trimsweep.figures(points)
    assert result["min_step_mv"] == pytest.approx(1.2)
    assert result["down_mv"] == pytest.approx(38.4)
    assert result["up_mv"] == pytest.approx(37.2)


def test_sweep_catches_a_step_backwards():
    def slipped(code):
        return -18.0 + 1.2 * (code + 1 if code == 40 else code - 1 if code == 41 else code)
    result = trimsweep.figures(trimsweep.thresholds(sweep_values(slipped)))
    assert result["min_step_mv"] == pytest.approx(-1.2)
    assert result["max_step_mv"] == pytest.approx(2.4)


def test_sweep_down_and_up_have_their_signs():
    result = trimsweep.figures(trimsweep.thresholds(sweep_values(lambda code: 60.0 - 1.2 * code)))
    assert result["down_mv"] < 0 and result["up_mv"] < 0 and result["min_step_mv"] == pytest.approx(-1.2)


def test_sweep_missing_value_refused():
    values = sweep_values(lambda code: 1.2 * code)
    del values["trip_17"]
    with pytest.raises(ValueError):
        trimsweep.thresholds(values)


def test_sweep_wrong_length_refused():
    with pytest.raises(ValueError):
        trimsweep.figures([1.0, 2.0])
