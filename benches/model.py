#!/usr/bin/env python3
# =============================================================================
# model.py    block runs and predictions of the error model
# =============================================================================
"""Command bench: simulates the channel at its corner for the model's
parameters (rising trip, hysteresis, delay against overdrive, input noise),
fits the model and prints its predictions beside the transistors' own
figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import channel_deck  # noqa: E402
import strobe_model  # noqa: E402
from channel_deck import MID_CODE, PRECHECK, SAVE, sources  # noqa: E402

SETTING_MV      = strobe_model.SETTING_MV
STEP_LOW_MV     = strobe_model.STEP_LOW_MV
TRIP_SPAN_MV    = 20
STEP_START_NS   = 50
STEP_LIMIT_NS   = 300
PULSE_START_NS  = 50
PULSE_LIMIT_NS  = 250
CHANNEL_CORNER  = "tt"
SPECTRUM        = "noise.txt"
NOISE_BAND_HZ   = (1e3, 100e6)
NOISE_AGREEMENT = 0.02

# Triangle of the hysteresis bench, relative to the rising trip: 40 mV/us up
# to 3 mV under the trip, then 2.5 mV/us through the window and back.
TRIANGLE = ((0, -8.0), (50, -8.0), (175, -3.0), (2175, 2.0), (7775, -12.0))


# -----------------------------------------------------------------------------
# Drive source
# -----------------------------------------------------------------------------
# IN is the baseline plus SDRIVE: a five-point PWL whose points are
# parameters, plus a CR-RC pulse of pulse_mv starting at PULSE_START_NS.
# VDRIVE carries ac 1 for the .noise run.

DRIVE = f""".param dt1=1n dt2=2n dt3=3n dt4=4n dv0=0 dv1=0 dv2=0 dv3=0 dv4=0 pulse_mv=0
VDRIVE SPWL   0 dc 0 ac 1 PWL(0 {{dv0}} {{dt1}} {{dv1}} {{dt2}} {{dv2}} {{dt3}} {{dv3}} {{dt4}} {{dv4}})
BDRIVE SDRIVE 0 V = V(SPWL) + pulse_mv*1m*crrc(time - {PULSE_START_NS}n)
"""


def drive_lines(points, pulse_mv=0.0):
    """alterparam lines for the PWL points, (time in ns, level in mV above
    the baseline), five of them with rising times, and the pulse."""
    if len(points) != 5:
        raise ValueError(f"{len(points)} drive points, expected 5")
    times = [moment for moment, _ in points]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"drive times must start at 0 and rise: {times}")
    lines = [f"alterparam dt{index} = {moment:g}n" for index, moment in enumerate(times) if index]
    lines += [f"alterparam dv{index} = {level * 1e-3:.7g}" for index, (_, level) in enumerate(points)]
    return lines + [f"alterparam pulse_mv = {pulse_mv:g}"]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def trip_deck(vdd):
    """Rising trip of the mid code on a 20 mV/us ramp, as the delay bench finds it."""
    ramp = channel_deck.ramp_trip_lines("trip_rise", "0", TRIP_SPAN_MV, MID_CODE, vdd)
    return sources(SETTING_MV, MID_CODE, TRIP_SPAN_MV) + "\n".join([".control", SAVE, PRECHECK, *ramp, ".endc"])


def step_points(trip_mv, overdrive_mv):
    edge = strobe_model.STEP_EDGE_NS
    low, high = trip_mv - STEP_LOW_MV, trip_mv + overdrive_mv
    return ((0, low), (STEP_START_NS, low), (STEP_START_NS + edge, high), (STEP_LIMIT_NS - 1, high), (STEP_LIMIT_NS, high))


def analysis_lines(points, stop, analysis, pulse_mv=0.0):
    """One transient on the drive; a reset drops the save list and every stop."""
    return [*drive_lines(points, pulse_mv), "reset", SAVE, stop, analysis]


def model_deck(trip_mv, channel):
    """The .noise spectrum at the baseline, the hysteresis triangle, the
    delay steps and, with channel, the CR-RC pulses of the transistor walk."""
    trip = 1.0 + trip_mv * 1e-3
    zero = tuple((moment, 0.0) for moment in (0, 1, 2, 3, 4))
    # The spectrum is the preamp's, at OP-ON referred to IN. The latch's own
    # noise is left out, because ngspice can't give the noise of a latch
    # sitting in one state; the noise bench adds an estimate of it instead.
    low, high = NOISE_BAND_HZ
    control = [".control", PRECHECK,
               f"noise v(xch.xcore.op, xch.xcore.on) vdrive dec 20 {low:g} {high:g}",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {SPECTRUM} inoise_spectrum",
               "setplot noise2", "let noise_total_uv = inoise_total*1e6", "print noise_total_uv"]

    # Hysteresis
    triangle = tuple((moment, trip_mv + level) for moment, level in TRIANGLE)
    control += analysis_lines(triangle, f"stop when time > {TRIANGLE[3][0]}n when v(hit) < v(halfd)",
                              f"tran 2n {TRIANGLE[4][0]}n 0 5n")
    control += ["meas tran hyst_rise find v(in) when v(hit)=v(halfd) rise=1",
                "meas tran hyst_fall find v(in) when v(hit)=v(halfd) fall=1"]

    # Delay steps
    for overdrive in strobe_model.STEP_OVERDRIVES_MV:
        label = strobe_model.overdrive_label(overdrive)
        control += analysis_lines(step_points(trip_mv, overdrive), "stop when v(hit) > v(halfd)",
                                  f"tran 0.05n {STEP_LIMIT_NS}n 0 0.1n")
        control += [f"meas tran t_in_{label} when v(in)={trip:.7g} rise=1",
                    f"meas tran t_hit_{label} when v(hit)=v(halfd) rise=1"]

    # Transistor walk
    if channel:
        for multiple in strobe_model.CHANNEL_MULTIPLES:
            label = strobe_model.multiple_label(multiple)
            control += analysis_lines(zero, "stop when v(hit) > v(halfd)",
                                      f"tran 0.05n {PULSE_LIMIT_NS}n 0 0.1n", multiple * SETTING_MV)
            control += [f"meas tran t_cross_{label} when v(in)={trip:.7g} rise=1",
                        f"meas tran t_fire_{label} when v(hit)=v(halfd) rise=1"]
    control.append(".endc")

    # The pulses come from the fixture's crrc, which must peak where the model's do.
    fixture = sources(SETTING_MV, MID_CODE, TRIP_SPAN_MV, drive="SDRIVE")
    if f"(t/{strobe_model.PEAKING_NS * 1e-9:g})" not in fixture:
        raise RuntimeError(f"the fixture's CR-RC pulse does not peak at {strobe_model.PEAKING_NS:g} ns")
    return fixture + DRIVE + "\n".join(control)


# -----------------------------------------------------------------------------
# Results of the runs
# -----------------------------------------------------------------------------

def required(values, names):
    if missing := [name for name in names if name not in values]:
        raise RuntimeError(f"measures missing: {', '.join(missing)}")
    return [values[name] for name in names]


def step_delays(values):
    """{overdrive: delay in ns} of the bench steps."""
    delays = {}
    for overdrive in strobe_model.STEP_OVERDRIVES_MV:
        label = strobe_model.overdrive_label(overdrive)
        crossing, hit = required(values, [f"t_in_{label}", f"t_hit_{label}"])
        delays[overdrive] = (hit - crossing) * 1e9
    return delays


def channel_delays(values):
    """{multiple: delay in ns} of the transistor channel's CR-RC pulses."""
    delays = {}
    for multiple in strobe_model.CHANNEL_MULTIPLES:
        label = strobe_model.multiple_label(multiple)
        crossing, hit = required(values, [f"t_cross_{label}", f"t_fire_{label}"])
        delays[multiple] = (hit - crossing) * 1e9
    return delays


def check_noise(spectrum, total_uv):
    """The spectrum read back must integrate to ngspice's own total."""
    integrated = strobe_model.band_noise(spectrum, *NOISE_BAND_HZ) * 1e6
    if abs(integrated - total_uv) > NOISE_AGREEMENT * total_uv:
        raise RuntimeError(f"the spectrum read back gives {integrated:.2f} uV, ngspice {total_uv:.2f} uV")
    return integrated


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def figures(trip_mv, values, spectrum, channel):
    hysteresis_rise, hysteresis_fall, total_uv = required(values, ["hyst_rise", "hyst_fall", "noise_total_uv"])
    found = {"trip_mv": trip_mv, "offset_mv": trip_mv - SETTING_MV,
             "hysteresis_mv": (hysteresis_rise - hysteresis_fall) * 1000, "release_mv": (hysteresis_fall - 1.0) * 1000}

    # Delay law
    delays = step_delays(values)
    law, late, rms = strobe_model.fit(strobe_model.delay_points(delays))
    held = strobe_model.HELD_OVERDRIVE_MV
    predicted = strobe_model.step_delay(law, held, late)
    found |= {"delay_error_pct": strobe_model.relative_error_pct(predicted, delays[held]),
              "model_delay_ns": predicted, "delay_ns": delays[held],
              "t0_ns": law.t0_ns, "tau_ns": law.tau_ns, "charge_mv_ns": law.charge_mv_ns,
              "fit_rms_ns": rms, "ramp_late_mv": late, "static_trip_mv": trip_mv - late}
    for overdrive, delay in delays.items():
        found[f"delay_{strobe_model.overdrive_label(overdrive)}_ns"] = delay

    # Walk
    walk = {multiple: strobe_model.pulse_delay(law, multiple * SETTING_MV, trip_mv, late)
            for multiple in strobe_model.WALK_MULTIPLES}
    crossings = [strobe_model.crossing_time(multiple * SETTING_MV, trip_mv) for multiple in strobe_model.WALK_MULTIPLES]
    found |= {"walk_ns": strobe_model.spread(walk.values()), "pulse_walk_ns": strobe_model.spread(crossings)}
    for multiple, delay in walk.items():
        found[f"walk_{strobe_model.multiple_label(multiple)}_ns"] = delay

    # Noise, jitter and S-curve
    found["noise_uv"] = check_noise(spectrum, total_uv)
    jitter_ps, jitter_top, jitter_noise, bandwidth = strobe_model.jitter(law, late, trip_mv, spectrum, NOISE_BAND_HZ[0])
    midpoint, window = strobe_model.firing_threshold(law, SETTING_MV)
    scurve_top = min(strobe_model.decision_bandwidth(law, window), NOISE_BAND_HZ[1])
    sigma_mv = strobe_model.band_noise(spectrum, NOISE_BAND_HZ[0], scurve_top) * 1e3
    scan = strobe_model.scan(midpoint, sigma_mv)
    found |= {"jitter_ps": jitter_ps, "jitter_band_low_hz": NOISE_BAND_HZ[0], "jitter_band_high_hz": jitter_top,
              "jitter_noise_uv": jitter_noise * 1e6, "decision_bandwidth_hz": bandwidth,
              "scurve_width_mv": strobe_model.scurve_width(scan, strobe_model.scurve(scan, midpoint, sigma_mv)),
              "scurve_shortfall_mv": SETTING_MV - midpoint, "scurve_band_high_hz": scurve_top}

    # Transistor walk
    if channel:
        measured = channel_delays(values)
        pair = [walk_delay for multiple, walk_delay in walk.items() if multiple in strobe_model.CHANNEL_MULTIPLES]
        for multiple, delay in measured.items():
            found[f"channel_delay_{strobe_model.multiple_label(multiple)}_ns"] = delay
        found["channel_walk_ns"] = strobe_model.spread(measured.values())
        found["walk_difference_ns"] = strobe_model.spread(pair) - found["channel_walk_ns"]
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    channel = corner == CHANNEL_CORNER

    trip = channel_deck.simulate("trip", trip_deck(vdd), folder)
    trip_mv = (required(trip, ["trip_rise"])[0] - 1.0) * 1000
    values = channel_deck.simulate("model", model_deck(trip_mv, channel), folder)
    spectrum = strobe_model.read_spectrum(folder / SPECTRUM)

    for name, value in figures(trip_mv, values, spectrum, channel).items():
        print(f"{name} = {value:.6g}")
    print(f"note: jitter_ps is an estimate, the rms input noise from {NOISE_BAND_HZ[0]:g} Hz to the decision's "
          f"noise bandwidth over the slope of a pulse of {strobe_model.JITTER_MULTIPLE:g} times {SETTING_MV:g} mV at the trip")
    if not channel:
        print(f"note: the transistor walk runs at {CHANNEL_CORNER} only")


if __name__ == "__main__":
    main()
