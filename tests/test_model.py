# =============================================================================
# test_model.py    known answers for the error model and its bench
# =============================================================================

import math
from pathlib import Path

import pytest

import channel_deck
import model as bench
import strobe_model as sm
from strobe_model import Law

CASES = Path(__file__).resolve().parent / "cases"
CHARGE_LIMIT_NS = 1e7


# -----------------------------------------------------------------------------
# CR-RC pulse
# -----------------------------------------------------------------------------

def test_pulse_peaks_at_its_amplitude():
    assert sm.crrc(30.0, 40.0) == pytest.approx(40.0)
    assert sm.crrc(0.0, 40.0) == 0.0
    assert sm.crrc(-5.0, 40.0) == 0.0


def test_crossing_time_of_twice_the_threshold():
    # x exp(1 - x) = 0.5 on the rising side: x = 0.2319610
    assert sm.crossing_time(40.0, 20.0) == pytest.approx(6.958829, abs=1e-5)
    assert sm.crossing_time(200.0, 20.0) < sm.crossing_time(25.0, 20.0) < sm.PEAKING_NS


def test_crossing_needs_a_pulse_above_the_level():
    with pytest.raises(ValueError):
        sm.crossing_time(20.0, 20.0)
    with pytest.raises(ValueError):
        sm.crossing_time(40.0, -1.0)


def test_slope_at_the_crossing():
    assert sm.crrc_slope(sm.crossing_time(40.0, 20.0), 40.0) == pytest.approx(2.20738, rel=1e-5)
    assert sm.crrc_slope(sm.PEAKING_NS, 40.0) == pytest.approx(0.0)


def test_overdrive_area_known_answers():
    # From the start to the peak: A tp (e - 2); to the end: A e tp
    assert sm.overdrive_area(40.0, 0.0, 0.0, 30.0) == pytest.approx(40 * 30 * (math.e - 2))
    assert sm.crrc_area(3000.0, 40.0) == pytest.approx(40 * math.e * 30)
    # A level takes its own rectangle
    assert sm.overdrive_area(40.0, 20.0, 10.0, 30.0) == pytest.approx(sm.overdrive_area(40.0, 0.0, 10.0, 30.0) - 400)


# -----------------------------------------------------------------------------
# Decision law
# -----------------------------------------------------------------------------

def test_ideal_step_follows_the_log_law():
    law = Law(2.0, 1.0, 50.0)
    assert sm.step_delay(law, 10.0, edge_ns=0) == pytest.approx(2.0 + math.log(6.0))


def test_long_tau_is_the_charge_law():
    law = Law(1.0, CHARGE_LIMIT_NS, 30.0)
    assert sm.step_delay(law, 10.0, edge_ns=0) == pytest.approx(4.0, abs=1e-5)
    # A 1 ns edge from 50 mV under: the overdrive ramps for 1/6 ns, which
    # adds half of it.
    assert sm.step_delay(law, 10.0) == pytest.approx(4.0 + 1 / 12, abs=1e-5)


def test_step_timed_from_the_measured_trip():
    law = Law(1.0, CHARGE_LIMIT_NS, 30.0)
    # The static trip 0.6 mV lower: the overdrive is 10.6 mV, and the static
    # crossing leads the timed one by 0.6 mV over 60 mV/ns.
    expected = 1.0 + (30.0 - 10.6 * (10.6 / 60) / 2) / 10.6 + 10.6 / 60 - 0.01
    assert sm.step_delay(law, 10.0, 0.6) == pytest.approx(expected, abs=1e-5)


def test_decision_inside_the_edge():
    law = Law(1.0, CHARGE_LIMIT_NS, 0.5)
    # 80 mV over 130 mV/ns: x = 65 t^2 reaches 0.5 before the top at 0.615 ns
    assert sm.step_delay(law, 80.0) == pytest.approx(1.0 + math.sqrt(0.5 / 65), abs=1e-5)


def test_ramp_lateness_of_the_charge_law():
    law = Law(2.0, CHARGE_LIMIT_NS, 8.0)
    # 0.02 mV/ns reaches 8 mV ns after sqrt(2 Q / s) = 28.28 ns
    assert sm.ramp_lateness(law, 0.02) == pytest.approx(0.02 * (math.sqrt(800) + 2.0), rel=1e-5)


def test_pulse_decision_of_the_charge_law_is_the_area():
    law = Law(0.0, CHARGE_LIMIT_NS, 20.0)
    start = sm.crossing_time(40.0, 20.0)
    early, late = start, sm.PEAKING_NS
    for _ in range(60):
        middle = 0.5 * (early + late)
        early, late = (middle, late) if sm.overdrive_area(40.0, 20.0, start, middle) < 20.0 else (early, middle)
    assert sm.pulse_decision(law, 40.0, 20.0) == pytest.approx(early - start, abs=2e-3)


def test_pulse_that_falls_back_does_not_fire():
    law = Law(0.0, CHARGE_LIMIT_NS, 1000.0)
    assert sm.pulse_decision(law, 21.0, 20.0) is None
    with pytest.raises(ValueError):
        sm.pulse_delay(law, 21.0, 20.0, 0.0)


def test_pulse_decision_agrees_with_a_step():
    # A pulse's overdrive is a ramp near its crossing when the decision is
    # quick, so a large pulse decides as a ramp of its slope does.
    law = Law(0.0, 0.5, 2.0)
    slope = sm.crrc_slope(sm.crossing_time(2000.0, 20.0), 2000.0)
    assert sm.pulse_decision(law, 2000.0, 20.0) == pytest.approx(sm.ramp_decision(law, slope), rel=1e-2)


def test_larger_pulses_fire_sooner():
    law = Law(2.0, 1.3, 80.0)
    delays = [sm.pulse_delay(law, multiple * 20.0, 19.4, 0.25) for multiple in sm.WALK_MULTIPLES]
    assert all(later < earlier for earlier, later in zip(delays, delays[1:]))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_a_charge_law():
    points = [(overdrive, 1.5 + 12.0 / overdrive) for overdrive in sm.FIT_OVERDRIVES_MV]
    law, rms = sm.fit_steps(points, 0.0, edge_ns=0)
    assert law.t0_ns == pytest.approx(1.5, abs=2e-3)
    assert law.charge_mv_ns == pytest.approx(12.0, rel=2e-3)
    assert law.tau_ns > 1e3
    assert rms < 1e-3


def test_fit_recovers_the_law_and_the_ramp_lateness():
    truth = Law(2.3, 1.3, 80.0)
    late = sm.ramp_lateness(truth)
    points = [(overdrive, sm.step_delay(truth, overdrive, late)) for overdrive in sm.FIT_OVERDRIVES_MV]
    law, found, rms = sm.fit(points)
    assert law.t0_ns == pytest.approx(2.3, rel=1e-3)
    assert law.tau_ns == pytest.approx(1.3, rel=1e-3)
    assert law.charge_mv_ns == pytest.approx(80.0, rel=1e-3)
    assert found == pytest.approx(late, rel=1e-3)
    assert rms < 1e-5


def test_delay_points_in_fit_order():
    measured = {80.0: 3.3, 3.0: 6.2, 40.0: 3.7, 10.0: 5.0, 20.0: 4.2, 5.0: 5.7}
    assert sm.delay_points(measured) == [(3.0, 6.2), (5.0, 5.7), (20.0, 4.2), (40.0, 3.7), (80.0, 3.3)]


def test_missing_delay_point_fails():
    with pytest.raises(ValueError, match="40"):
        sm.delay_points({3.0: 6.2, 5.0: 5.7, 10.0: 5.0, 20.0: 4.2, 80.0: 3.3})


@pytest.mark.parametrize("points", [
    [(3.0, 6.2), (5.0, 5.7), (5.0, 5.6), (40.0, 3.7)],
    [(3.0, 6.2), (20.0, 4.2), (5.0, 5.7), (40.0, 3.7)],
    [(-3.0, 6.2), (5.0, 5.7), (20.0, 4.2), (40.0, 3.7)],
    [(3.0, 6.2), (5.0, 5.7), (20.0, 5.9), (40.0, 3.7)],
    [(3.0, 6.2), (5.0, math.nan), (20.0, 4.2)],
    [(3.0, 6.2), (5.0, 5.7)],
])
def test_bad_delay_points_fail(points):
    with pytest.raises(ValueError):
        sm.fit_steps(points)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_spectrum_read_back_and_integrated():
    spectrum = sm.read_spectrum(CASES / "noise_spectrum.txt")
    assert len(spectrum) == 6
    assert spectrum[0] == (1e3, 1e-6)
    # Power density 1e-9/f: the band holds 1e-9 ln(1e5) V^2
    assert sm.band_noise(spectrum, 1e3, 1e8) == pytest.approx(math.sqrt(1e-9 * math.log(1e5)), rel=1e-6)
    assert sm.band_noise(spectrum, 3e3, 3e4) == pytest.approx(math.sqrt(1e-9 * math.log(10)), rel=1e-6)


def test_white_noise_grows_with_the_root_of_the_band():
    spectrum = [(1e3, 10e-9), (1e8, 10e-9)]
    assert sm.band_noise(spectrum, 1e3, 1e8) == pytest.approx(10e-9 * math.sqrt(1e8 - 1e3))
    assert sm.band_noise(spectrum, 1e6, 4e6) == pytest.approx(10e-9 * math.sqrt(3e6))


def test_band_outside_the_spectrum_fails():
    spectrum = sm.read_spectrum(CASES / "noise_spectrum.txt")
    with pytest.raises(ValueError):
        sm.band_noise(spectrum, 100.0, 1e6)
    with pytest.raises(ValueError):
        sm.band_noise(spectrum, 1e3, 2e8)
    with pytest.raises(ValueError):
        sm.band_noise(spectrum, 1e6, 1e6)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_wrong_columns.txt", "noise_falling.txt",
                                  "noise_short_row.txt", "noise_zero.txt", "noise_empty.txt", "noise_missing.txt"])
def test_unreadable_spectrum_fails(name):
    with pytest.raises((ValueError, OSError)):
        sm.read_spectrum(CASES / name)


def test_decision_bandwidth_limits():
    # Long tau: a plain average over the window, 1/(2T)
    assert sm.decision_bandwidth(Law(0.0, 1e6, 1.0), 5.0) == pytest.approx(1e8, rel=1e-6)
    # Window long against tau: 1/(4 tau)
    assert sm.decision_bandwidth(Law(0.0, 1.0, 1.0), 100.0) == pytest.approx(2.5e8, rel=1e-6)


def test_jitter_is_noise_over_slope():
    # 100 uV over the whole band and a slope of 2.20738 mV/ns at the crossing
    density = 100e-6 / math.sqrt(1e8 - 1e3)
    spectrum = [(1e3, density), (1e8, density)]
    jitter_ps, top, noise, bandwidth = sm.jitter(Law(1.0, 0.1, 1.0), 0.0, 20.0, spectrum, 1e3)
    assert top == 1e8 < bandwidth
    assert noise == pytest.approx(100e-6)
    assert jitter_ps == pytest.approx(100e-3 / 2.20738 * 1e3, rel=1e-4)


def test_jitter_band_narrows_with_a_slow_decision():
    density = 100e-6 / math.sqrt(1e8 - 1e3)
    spectrum = [(1e3, density), (1e8, density)]
    slow = Law(1.0, 1e6, 200.0)
    jitter_ps, top, noise, bandwidth = sm.jitter(slow, 0.0, 20.0, spectrum, 1e3)
    window = sm.pulse_decision(slow, 40.0, 20.0)
    assert top == bandwidth == pytest.approx(1e9 / (2 * window), rel=1e-3)
    assert noise == pytest.approx(density * math.sqrt(top - 1e3))


# -----------------------------------------------------------------------------
# S-curve and worst figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [0.1, 0.5, 2.0])
def test_scurve_width_is_two_sigma(sigma):
    thresholds = sm.scan(20.0, sigma)
    assert sm.scurve_width(thresholds, sm.scurve(thresholds, 20.0, sigma)) == pytest.approx(2 * sigma, rel=1e-3)


def test_scurve_falls_through_half_at_its_midpoint():
    shares = sm.scurve([19.0, 20.0, 21.0], 20.0, 0.5)
    assert shares[1] == pytest.approx(0.5)
    assert shares[0] > 0.97 and shares[2] < 0.03


def test_scurve_width_refuses_a_bad_scan():
    with pytest.raises(ValueError):
        sm.scurve_width([1.0, 2.0, 3.0], [0.1, 0.5, 0.9])
    with pytest.raises(ValueError):
        sm.scurve_width([3.0, 2.0, 1.0], [0.9, 0.5, 0.1])
    with pytest.raises(ValueError):
        sm.scurve_width([1.0, 2.0, 3.0], [0.9, 0.5, 0.3])
    with pytest.raises(ValueError):
        sm.scurve(sm.scan(20.0, 1.0), 20.0, 0.0)


def test_firing_threshold_of_the_charge_law():
    law = Law(0.0, CHARGE_LIMIT_NS, 10.0)
    threshold, window = sm.firing_threshold(law, 20.0)
    assert 19.0 < threshold < 20.0
    assert window is not None
    # Just above it the pulse no longer fires
    assert sm.pulse_decision(law, 20.0, threshold + 0.01) is None


def test_spread_in_both_orders():
    assert sm.spread([7.2, 4.2, 5.0]) == pytest.approx(3.0)
    assert sm.spread([4.2, 5.0, 7.2]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        sm.spread([])


def test_relative_error_either_side():
    assert sm.relative_error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert sm.relative_error_pct(4.5, 5.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        sm.relative_error_pct(4.5, 0.0)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_drive_lines_place_points_and_pulse():
    lines = bench.drive_lines(((0, -30.0), (50, -30.0), (51, 30.0), (299, 30.0), (300, 30.0)), 25.0)
    assert lines[:4] == ["alterparam dt1 = 50n", "alterparam dt2 = 51n", "alterparam dt3 = 299n", "alterparam dt4 = 300n"]
    assert "alterparam dv2 = 0.03" in lines and "alterparam dv0 = -0.03" in lines
    assert lines[-1] == "alterparam pulse_mv = 25"


def test_drive_lines_refuse_bad_points():
    with pytest.raises(ValueError):
        bench.drive_lines(((0, 0.0), (1, 0.0), (2, 0.0), (3, 0.0)))
    with pytest.raises(ValueError):
        bench.drive_lines(((0, 0.0), (2, 0.0), (1, 0.0), (3, 0.0), (4, 0.0)))


def test_step_goes_from_under_the_trip_to_the_overdrive():
    points = bench.step_points(19.4, 10.0)
    assert points[1] == (bench.STEP_START_NS, pytest.approx(19.4 - 50.0))
    assert points[2] == (bench.STEP_START_NS + 1.0, pytest.approx(29.4))


def test_model_deck_saves_after_every_reset():
    lines = bench.model_deck(19.4, True).split("\n")
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 1 + len(sm.STEP_OVERDRIVES_MV) + len(sm.CHANNEL_MULTIPLES)
    assert all(lines[index + 1] == channel_deck.SAVE for index in resets)
    assert lines.index("noise v(xch.xcore.op, xch.xcore.on) vdrive dec 20 1000 1e+08") < resets[0]
    assert len(bench.model_deck(19.4, False).split("\n")) < len(lines)


def test_step_delays_from_measures():
    values = {}
    for overdrive in sm.STEP_OVERDRIVES_MV:
        label = sm.overdrive_label(overdrive)
        values[f"t_in_{label}"] = 51e-9
        values[f"t_hit_{label}"] = 51e-9 + 10e-9 / overdrive
    delays = bench.step_delays(values)
    assert delays[5.0] == pytest.approx(2.0)
    del values["t_hit_od40"]
    with pytest.raises(RuntimeError, match="t_hit_od40"):
        bench.step_delays(values)


def test_channel_delays_need_both_pulses():
    values = {"t_cross_x1p25": 63.6e-9, "t_fire_x1p25": 70.8e-9, "t_cross_x10": 51.4e-9}
    with pytest.raises(RuntimeError, match="t_fire_x10"):
        bench.channel_delays(values)
    values["t_fire_x10"] = 55.6e-9
    assert bench.channel_delays(values) == {1.25: pytest.approx(7.2), 10.0: pytest.approx(4.2)}


def test_noise_read_back_must_match_ngspice():
    spectrum = sm.read_spectrum(CASES / "noise_spectrum.txt")
    total = math.sqrt(1e-9 * math.log(1e5)) * 1e6
    assert bench.check_noise(spectrum, total) == pytest.approx(total)
    with pytest.raises(RuntimeError):
        bench.check_noise(spectrum, 1.1 * total)
