# =============================================================================
# strobe_model.py    error model of the discriminator
# =============================================================================
"""Error model of one channel at one corner, built from that corner's block
simulations: the rising trip, the hysteresis, the delay against overdrive
and the input-referred noise spectrum. Times are in ns, levels in mV above
the baseline and frequencies in Hz."""

import math
from dataclasses import dataclass
from pathlib import Path

# -----------------------------------------------------------------------------
# Pulses and steps
# -----------------------------------------------------------------------------

SETTING_MV         = 20.0
PEAKING_NS         = 30.0
WALK_MULTIPLES     = (1.25, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)
CHANNEL_MULTIPLES  = (1.25, 10.0)
JITTER_MULTIPLE    = 2.0

# The delay steps start STEP_LOW_MV under the rising trip, which the bench
# finds on a ramp of RAMP_SLOPE_MV_NS, and rise in STEP_EDGE_NS.
STEP_LOW_MV        = 50.0
STEP_EDGE_NS       = 1.0
RAMP_SLOPE_MV_NS   = 0.02
FIT_OVERDRIVES_MV  = (3.0, 5.0, 20.0, 40.0, 80.0)
HELD_OVERDRIVE_MV  = 10.0
STEP_OVERDRIVES_MV = tuple(sorted(FIT_OVERDRIVES_MV + (HELD_OVERDRIVE_MV,)))

# The 16 and 84 % points are read at one sigma either side, 15.87 and 84.13 %.
SCURVE_LOW  = 0.5 * math.erfc(1 / math.sqrt(2))
SCURVE_HIGH = 1 - SCURVE_LOW

TIME_STEP_NS    = 0.001
PULSE_WINDOW_NS = 10 * PEAKING_NS


def overdrive_label(overdrive_mv):
    return f"od{overdrive_mv:g}".replace(".", "p")


def multiple_label(multiple):
    return f"x{multiple:g}".replace(".", "p")


# -----------------------------------------------------------------------------
# CR-RC pulse
# -----------------------------------------------------------------------------
# V(t) = A (t/tp) exp(1 - t/tp), peaking at A when t = tp.

def crrc(time_ns, amplitude_mv):
    if time_ns <= 0:
        return 0.0
    ratio = time_ns / PEAKING_NS
    return amplitude_mv * ratio * math.exp(1 - ratio)


def crrc_area(time_ns, amplitude_mv):
    """Integral of the pulse from its start to time_ns, in mV ns."""
    if time_ns <= 0:
        return 0.0
    ratio = time_ns / PEAKING_NS
    return amplitude_mv * math.e * PEAKING_NS * (1 - (1 + ratio) * math.exp(-ratio))


def crossing_time(amplitude_mv, level_mv):
    """Time at which the pulse rises through level_mv."""
    if not 0 < level_mv < amplitude_mv:
        raise ValueError(f"a {amplitude_mv:g} mV pulse does not rise through {level_mv:g} mV")
    early, late = 0.0, PEAKING_NS
    for _ in range(60):
        middle = 0.5 * (early + late)
        if crrc(middle, amplitude_mv) < level_mv:
            early = middle
        else:
            late = middle
    return 0.5 * (early + late)


def crrc_slope(time_ns, amplitude_mv):
    """dV/dt of the pulse in mV/ns."""
    ratio = time_ns / PEAKING_NS
    return amplitude_mv / PEAKING_NS * (1 - ratio) * math.exp(1 - ratio)


def overdrive_area(amplitude_mv, level_mv, start_ns, end_ns):
    """Integral of the pulse's overdrive above level_mv from start_ns to end_ns."""
    return crrc_area(end_ns, amplitude_mv) - crrc_area(start_ns, amplitude_mv) - level_mv * (end_ns - start_ns)


# -----------------------------------------------------------------------------
# Decision law
# -----------------------------------------------------------------------------
# From the input's crossing of the static trip, the latch's imbalance x grows
# as dx/dt = Vod(t) + x/tau, and the decision falls when x reaches Q. HIT
# follows t0 later. A step of Vod gives
#     t = t0 + tau ln(1 + Q/(tau Vod)),
# which becomes the charge-like law t0 + Q/Vod when tau is long against the
# delay. The drawn core's step delays fall with ln(Vod) over most of 3 to
# 80 mV: at tt the charge-like law missed the fit points by up to 0.4 ns and
# the held-out 10 mV step by 11 %, while this form missed them by 0.06 ns
# and 1 %. tau is fitted, so charge-like data would return a long tau.

@dataclass(frozen=True)
class Law:
    t0_ns: float
    tau_ns: float
    charge_mv_ns: float


def ramp_imbalance(law, slope_mv_ns, time_ns):
    """x at time_ns after the crossing of an overdrive rising at slope_mv_ns."""
    tau = law.tau_ns
    growth = time_ns / tau
    if growth > 700:
        return math.inf
    return slope_mv_ns * tau * tau * (math.expm1(growth) - growth)


def ramp_decision(law, slope_mv_ns, rise_ns=math.inf):
    """Decision time after the crossing of an overdrive that rises at
    slope_mv_ns for rise_ns and then holds."""
    if ramp_imbalance(law, slope_mv_ns, rise_ns) >= law.charge_mv_ns:
        early, late = 0.0, rise_ns
        if math.isinf(late):
            late = law.tau_ns
            while ramp_imbalance(law, slope_mv_ns, late) < law.charge_mv_ns:
                late *= 2
        for _ in range(64):
            middle = 0.5 * (early + late)
            if ramp_imbalance(law, slope_mv_ns, middle) < law.charge_mv_ns:
                early = middle
            else:
                late = middle
        return 0.5 * (early + late)

    # Past the top of the edge x grows from its value there with Vod held.
    held = slope_mv_ns * rise_ns
    top = ramp_imbalance(law, slope_mv_ns, rise_ns)
    return rise_ns + law.tau_ns * math.log1p((law.charge_mv_ns - top) / (top + held * law.tau_ns))


def ramp_lateness(law, slope_mv_ns=RAMP_SLOPE_MV_NS):
    """How far above the static trip a ramp of slope_mv_ns reads the trip,
    by the level it has reached when HIT rises."""
    return slope_mv_ns * (ramp_decision(law, slope_mv_ns) + law.t0_ns)


def step_delay(law, overdrive_mv, late_mv=0.0, edge_ns=STEP_EDGE_NS):
    """Delay of a bench step to overdrive_mv above the measured trip, timed
    from the input's crossing of that trip, which lies late_mv above the
    static one. The step rises from STEP_LOW_MV under the trip in edge_ns;
    an edge of 0 is an ideal step."""
    high = overdrive_mv + late_mv
    if edge_ns == 0:
        return law.t0_ns + law.tau_ns * math.log1p(law.charge_mv_ns / (law.tau_ns * high))
    slope = (overdrive_mv + STEP_LOW_MV) / edge_ns
    lead = late_mv / slope
    return ramp_decision(law, slope, high / slope) - lead + law.t0_ns


def pulse_decision(law, amplitude_mv, static_mv):
    """Decision time after the pulse crosses the static trip, or None when the
    imbalance turns back to zero first. Each time step adds its exact
    overdrive area, weighted to its middle."""
    start = crossing_time(amplitude_mv, static_mv)
    step = TIME_STEP_NS
    growth = math.exp(step / law.tau_ns)
    middle = math.exp(step / (2 * law.tau_ns))
    imbalance, time = 0.0, start
    while time < start + PULSE_WINDOW_NS:
        imbalance = imbalance * growth + overdrive_area(amplitude_mv, static_mv, time, time + step) * middle
        time += step
        if imbalance >= law.charge_mv_ns:
            return time - start
        if imbalance <= 0:
            return None
    return None


def pulse_delay(law, amplitude_mv, trip_mv, late_mv):
    """HIT time less the input's crossing of the measured trip, for a pulse of
    amplitude_mv; the static trip lies late_mv under the measured one."""
    static = trip_mv - late_mv
    decision = pulse_decision(law, amplitude_mv, static)
    if decision is None:
        raise ValueError(f"a {amplitude_mv:g} mV pulse does not fire over a {static:.3f} mV trip")
    return crossing_time(amplitude_mv, static) + decision + law.t0_ns - crossing_time(amplitude_mv, trip_mv)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
# For each tau and Q, t0 is the mean residual; tau and Q are found on a log
# grid and refined by a compass search.

TAU_RANGE_NS       = (0.01, 1e6)
CHARGE_RANGE_MV_NS = (0.01, 1e6)
GRID               = 41


def delay_points(measured):
    """(overdrive, delay) of the fit set from {overdrive: delay}."""
    if missing := [overdrive for overdrive in FIT_OVERDRIVES_MV if overdrive not in measured]:
        raise ValueError(f"no delay at {missing} mV of overdrive")
    return [(overdrive, measured[overdrive]) for overdrive in FIT_OVERDRIVES_MV]


def check_points(points):
    if len(points) < 3:
        raise ValueError(f"{len(points)} delay points, at least 3 are needed")
    for overdrive, delay in points:
        if not (math.isfinite(overdrive) and overdrive > 0):
            raise ValueError(f"overdrive {overdrive} mV is not positive")
        if not (math.isfinite(delay) and delay > 0):
            raise ValueError(f"delay {delay} ns at {overdrive:g} mV is not positive")
    for (low, slow), (high, fast) in zip(points, points[1:]):
        if high <= low:
            raise ValueError(f"overdrives must rise: {low:g} mV is followed by {high:g} mV")
        if fast >= slow:
            raise ValueError(f"the delay does not fall from {low:g} to {high:g} mV: {slow:g} then {fast:g} ns")


def fit_steps(points, late_mv=0.0, edge_ns=STEP_EDGE_NS):
    """The law closest to points, (overdrive, delay) pairs, in least squares."""
    check_points(points)

    def residuals(log_tau, log_charge):
        shape = Law(0.0, math.exp(log_tau), math.exp(log_charge))
        return [delay - step_delay(shape, overdrive, late_mv, edge_ns) for overdrive, delay in points]

    def spread(log_tau, log_charge):
        errors = residuals(log_tau, log_charge)
        mean = sum(errors) / len(errors)
        return sum((error - mean) ** 2 for error in errors)

    bounds = [tuple(map(math.log, TAU_RANGE_NS)), tuple(map(math.log, CHARGE_RANGE_MV_NS))]
    grid = [[low + (high - low) * index / (GRID - 1) for index in range(GRID)] for low, high in bounds]
    best = min(((spread(a, b), a, b) for a in grid[0] for b in grid[1]))
    # A step that helps is doubled, so the search runs along a valley such as
    # the charge-like limit of a long tau in a few moves.
    size = [(high - low) / (GRID - 1) for low, high in bounds]
    while max(size) > 1e-9:
        moved = False
        for axis in (0, 1):
            for sign in (-1, 1):
                trial = [best[1], best[2]]
                trial[axis] = min(max(trial[axis] + sign * size[axis], bounds[axis][0]), bounds[axis][1])
                value = spread(*trial)
                if value < best[0]:
                    best, moved = (value, *trial), True
        size = [step * 2 if moved else step / 2 for step in size]

    errors = residuals(best[1], best[2])
    law = Law(sum(errors) / len(errors), math.exp(best[1]), math.exp(best[2]))
    return law, math.sqrt(best[0] / len(points))


def fit(points, edge_ns=STEP_EDGE_NS, ramp_slope_mv_ns=RAMP_SLOPE_MV_NS):
    """The law of points and the lateness of the ramp's trip that it implies.
    The steps are placed on that trip, so the two are found together."""
    late = 0.0
    for _ in range(100):
        law, rms = fit_steps(points, late, edge_ns)
        following = ramp_lateness(law, ramp_slope_mv_ns)
        if abs(following - late) < 1e-7:
            return law, following, rms
        late = following
    raise ValueError("the fit and the ramp's lateness do not settle")


# -----------------------------------------------------------------------------
# Noise spectrum
# -----------------------------------------------------------------------------

SPECTRUM_COLUMNS = ("frequency", "inoise_spectrum")


def read_spectrum(path):
    """[(frequency, density in V/rtHz)] from wrdata with wr_vecnames and
    wr_singlescale set."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if not lines or tuple(lines[0].split()) != SPECTRUM_COLUMNS:
        raise ValueError(f"{path}: expected the columns {' '.join(SPECTRUM_COLUMNS)}")
    spectrum = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: {len(words)} values, expected 2")
        frequency, density = float(words[0]), float(words[1])
        if not (math.isfinite(frequency) and math.isfinite(density) and frequency > 0 and density > 0):
            raise ValueError(f"{path}:{number}: {line.strip()} is not a positive frequency and density")
        if spectrum and frequency <= spectrum[-1][0]:
            raise ValueError(f"{path}:{number}: frequency {frequency:g} does not rise")
        spectrum.append((frequency, density))
    if len(spectrum) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return spectrum


def band_noise(spectrum, low_hz, high_hz):
    """rms noise in V from low_hz to high_hz. The power density is taken as a
    power of frequency between points, as ngspice integrates it."""
    if not spectrum[0][0] <= low_hz < high_hz <= spectrum[-1][0]:
        raise ValueError(f"the band {low_hz:g} to {high_hz:g} Hz is not inside the spectrum")
    power = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        start, end = max(f1, low_hz), min(f2, high_hz)
        if start >= end:
            continue
        exponent = math.log((d2 * d2) / (d1 * d1)) / math.log(f2 / f1)
        scale = d1 * d1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            power += scale * math.log(end / start)
        else:
            power += scale * (end ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return math.sqrt(power)


def decision_bandwidth(law, window_ns):
    """Noise bandwidth in Hz of the law's weighting exp((t_d - t)/tau) over a
    decision window: 1/(4 tau tanh(T/(2 tau))), which is 1/(2T) for a long
    tau. Noise much faster than the window averages out of the decision."""
    half = window_ns / (2 * law.tau_ns)
    return 1e9 / (4 * law.tau_ns * math.tanh(half))


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

def spread(values):
    """Largest less smallest of a collection of times."""
    values = list(values)
    if not values:
        raise ValueError("nothing to compare")
    return max(values) - min(values)


def relative_error_pct(model, measured):
    if not measured > 0:
        raise ValueError(f"measured value {measured} is not positive")
    return 100 * abs(model - measured) / measured


def jitter(law, late_mv, trip_mv, spectrum, band_low_hz):
    """Jitter estimate in ps at JITTER_MULTIPLE times the setting: the input
    noise over the band of the pulse's decision, over the pulse's slope at the
    trip. Returns the jitter, the band's top in Hz, the rms noise in V and the
    decision's own noise bandwidth in Hz, which the spectrum's end may cut."""
    amplitude = JITTER_MULTIPLE * SETTING_MV
    static = trip_mv - late_mv
    window = pulse_decision(law, amplitude, static)
    if window is None:
        raise ValueError(f"a {amplitude:g} mV pulse does not fire")
    bandwidth = decision_bandwidth(law, window)
    top = min(bandwidth, spectrum[-1][0])
    noise = band_noise(spectrum, band_low_hz, top)
    slope = crrc_slope(crossing_time(amplitude, trip_mv), amplitude)
    return noise * 1e3 / slope * 1e3, top, noise, bandwidth


def firing_threshold(law, amplitude_mv):
    """Highest static trip at which a pulse of amplitude_mv still fires, and
    the decision window of that pulse."""
    low, high = amplitude_mv / 2, amplitude_mv * (1 - 1e-9)
    if pulse_decision(law, amplitude_mv, low) is None:
        raise ValueError(f"a {amplitude_mv:g} mV pulse does not fire over half its height")
    for _ in range(24):
        middle = 0.5 * (low + high)
        if pulse_decision(law, amplitude_mv, middle) is None:
            high = middle
        else:
            low = middle
    return low, pulse_decision(law, amplitude_mv, low)


def scurve(thresholds_mv, midpoint_mv, sigma_mv):
    """Share of pulses that fire at each threshold of a scan, with Gaussian
    noise of sigma_mv about the threshold at which half fire."""
    if not sigma_mv > 0:
        raise ValueError(f"noise {sigma_mv} mV is not positive")
    return [0.5 * math.erfc((threshold - midpoint_mv) / (sigma_mv * math.sqrt(2))) for threshold in thresholds_mv]


def scurve_width(thresholds_mv, shares):
    """Threshold span from the 84 % point to the 16 % point of a scan whose
    share of fired pulses falls as the threshold rises."""
    if len(thresholds_mv) != len(shares) or len(shares) < 2:
        raise ValueError("thresholds and shares must pair up, two or more")
    if any(later <= earlier for earlier, later in zip(thresholds_mv, thresholds_mv[1:])):
        raise ValueError("the scan's thresholds must rise")
    if any(later > earlier for earlier, later in zip(shares, shares[1:])):
        raise ValueError("the share of fired pulses must not rise with the threshold")

    def point(level):
        for (t1, s1), (t2, s2) in zip(zip(thresholds_mv, shares), zip(thresholds_mv[1:], shares[1:])):
            if s1 >= level > s2 or s1 > level >= s2:
                return t1 + (s1 - level) / (s1 - s2) * (t2 - t1)
        raise ValueError(f"the scan does not pass {100 * level:.2f} %")

    return point(SCURVE_LOW) - point(SCURVE_HIGH)


def scan(midpoint_mv, sigma_mv, points=401, reach=5.0):
    """Thresholds of a tester's scan, reach sigmas either side of the midpoint."""
    return [midpoint_mv + sigma_mv * reach * (2 * index / (points - 1) - 1) for index in range(points)]
