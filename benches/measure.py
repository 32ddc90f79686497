# ----------------------------------------------------------------------
# measure.py            Figures taken from simulated waveforms
# ----------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _check_arrays(*arrays, min_len=2):
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.ndim != 1 or a.size < min_len:
            raise MeasureError("expected a 1-d array of at least %d points" % min_len)
        if not np.all(np.isfinite(a)):
            raise MeasureError("array holds nan or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise MeasureError("arrays differ in length")
    return out


def _check_frequency(freq):
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency must be positive and rising")


# ----------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------

def interpolate_response(freq, response, at):
    """Complex response at frequency `at`, interpolated in log frequency."""
    freq, response = _check_arrays(freq, response)
    _check_frequency(freq)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%g Hz lies outside the swept range" % at)
    x = np.log(freq)
    magnitude = np.interp(math.log(at), x, np.log(np.abs(response) + 1e-300))
    phase = np.interp(math.log(at), x, np.unwrap(np.angle(response)))
    return math.exp(magnitude) * complex(math.cos(phase), math.sin(phase))


def notch_depth_db(freq, response, target, reference=300e6):
    """Gain at the reference frequency over gain at the target, in dB."""
    low = abs(interpolate_response(freq, response, reference))
    at_notch = abs(interpolate_response(freq, response, target))
    if low <= 0:
        raise MeasureError("no gain at the reference frequency")
    return 20 * math.log10(low / max(at_notch, 1e-300))


def deepest_notch(freq, response, low=4e9, high=6e9, reference=300e6):
    """Frequency and depth of the lowest gain between low and high."""
    freq, response = _check_arrays(freq, response)
    _check_frequency(freq)
    band = (freq >= low) & (freq <= high)
    if band.sum() < 3:
        raise MeasureError("fewer than three points in the notch band")
    index = np.flatnonzero(band)[np.argmin(np.abs(response[band]))]
    return freq[index], notch_depth_db(freq, response, freq[index], reference)


def bandwidth_3db(freq, response):
    """First frequency where the gain falls 3 dB below its value at the lowest frequency."""
    freq, response = _check_arrays(freq, response)
    _check_frequency(freq)
    magnitude_db = 20 * np.log10(np.abs(response) + 1e-300)
    limit = magnitude_db[0] - 3.0
    below = np.flatnonzero(magnitude_db < limit)
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB within the sweep")
    i = below[0]
    if i == 0:
        raise MeasureError("the sweep starts below its own reference")
    x0, x1 = math.log(freq[i - 1]), math.log(freq[i])
    y0, y1 = magnitude_db[i - 1], magnitude_db[i]
    return math.exp(x0 + (limit - y0) * (x1 - x0) / (y1 - y0))


def peaking_db(freq, response):
    """Largest gain above the low-frequency gain, in dB (zero when none)."""
    freq, response = _check_arrays(freq, response)
    magnitude_db = 20 * np.log10(np.abs(response) + 1e-300)
    return max(0.0, float(magnitude_db.max() - magnitude_db[0]))


def group_delay(freq, response, at):
    """Group delay at `at`, from the phase slope of neighbouring points."""
    freq, response = _check_arrays(freq, response, min_len=3)
    _check_frequency(freq)
    phase = np.unwrap(np.angle(response))
    delay = -np.gradient(phase, 2 * np.pi * freq)
    return float(np.interp(at, freq, delay))


def phase_margin_deg(freq, loop_gain):
    """Phase margin of a return ratio T, positive at low frequency for negative feedback.

    Returns (margin, crossover). A loop whose gain never reaches unity has
    no crossover and no margin to lose, so the margin is reported as 180.
    """
    freq, loop_gain = _check_arrays(freq, loop_gain)
    _check_frequency(freq)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError("loop is positive feedback at low frequency")
    if magnitude[0] < 1:
        if np.all(magnitude < 1):
            return 180.0, None
        raise MeasureError("loop gain below unity at low frequency but above it later")
    crossing = np.flatnonzero(magnitude < 1)
    if crossing.size == 0:
        raise MeasureError("loop gain never falls to unity within the sweep")
    i = crossing[0]
    x0, x1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    share = (0 - x0) / (x1 - x0)
    crossover = math.exp(math.log(freq[i - 1]) + share * (math.log(freq[i]) - math.log(freq[i - 1])))
    phase_at = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return 180.0 + phase_at, crossover


def loop_gain(v_forward, v_return, i_forward, i_return):
    """Return ratio from Middlebrook's double injection at one break.

    Voltage run: a unit series source sets v_forward - v_return = 1, and
    both sides' voltages are read. Current run: a unit current enters the
    break, and i_forward and i_return are the parts that flow into the
    forward (amplifier input) and return (amplifier output) sides.
    """
    return middlebrook(-v_return / v_forward, i_return / i_forward)


def middlebrook(voltage_ratio, current_ratio):
    """Return ratio from the two injection ratios Tv and Ti."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ----------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------

def settling_time(time, value, start, tolerance=0.01, final=None):
    """Time from `start` until value stays within tolerance of its final value."""
    time, value = _check_arrays(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if final is None:
        final = value[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("final value is zero, so a relative band is empty")
    after = time >= start
    if not after.any():
        raise MeasureError("start lies after the last point")
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("value has not settled by the end of the run")
    return float(time[last + 1] - start)


def fundamental(time, value, frequency, start, min_periods=1, points_per_period=64):
    """Complex amplitude of the tone at `frequency`, by least squares.

    The fit holds an offset and the tone over the whole periods that fit
    between `start` and the end of the record, so value is about
    offset + Re(A exp(j 2 pi f t)) and A is returned. A cubic spline puts
    the samples on an even grid first, because a simulator crowds its
    steps where the waveform bends.
    """
    from scipy.interpolate import CubicSpline

    time, value = _check_arrays(time, value, min_len=4)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("tone frequency must be a positive number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    period = 1 / frequency
    periods = int(math.floor((time[-1] - start) / period + 1e-6))
    if periods < max(1, min_periods):
        raise MeasureError("record holds %d whole periods after its start, %d needed"
                           % (periods, max(1, min_periods)))
    end = start + periods * period
    inside = np.flatnonzero((time > start) & (time < end))
    first = max(inside[0] - 1, 0) if inside.size else np.searchsorted(time, start) - 1
    last = min(inside[-1] + 1, time.size - 1) if inside.size else first + 1
    if np.diff(time[first:last + 1]).max() > period / 8:
        raise MeasureError("record is too coarse for a tone of %.4g Hz" % frequency)

    # simulators repeat a time point at breakpoints
    keep = np.r_[np.diff(time) > 0, True]
    spline = CubicSpline(time[keep], value[keep])
    grid = start + np.arange(periods * points_per_period) * (period / points_per_period)
    phase = 2 * np.pi * frequency * grid
    columns = np.column_stack([np.ones(grid.size), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(columns, spline(grid), rcond=None)
    return complex(solution[1], -solution[2])


def offset_mv(positive, negative):
    """Magnitude of a differential offset in mV, from node voltages in V."""
    if not all(map(math.isfinite, (positive, negative))):
        raise MeasureError("offset input is not a number")
    return abs(positive - negative) * 1e3


def vce_extremes(traces):
    """Lowest and highest VCE over a dict of device name -> VCE samples."""
    if not traces:
        raise MeasureError("no devices given")
    highest = (None, -math.inf)
    lowest = (None, math.inf)
    for name, samples in traces.items():
        samples = np.asarray(samples, dtype=float)
        if samples.size == 0 or not np.all(np.isfinite(samples)):
            raise MeasureError("device %s has no valid samples" % name)
        if samples.max() > highest[1]:
            highest = (name, float(samples.max()))
        if samples.min() < lowest[1]:
            lowest = (name, float(samples.min()))
    return lowest, highest


def worst(values, sense):
    """Name and value of the worst entry: sense 'min' for a floor, 'max' for a ceiling."""
    if not values:
        raise MeasureError("nothing to pick from")
    if sense not in ("min", "max"):
        raise MeasureError("sense must be min or max")
    for name, v in values.items():
        if not math.isfinite(v):
            raise MeasureError("%s is not a number" % name)
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]


# ----------------------------------------------------------------------
# Saturation margin and loop peak
# ----------------------------------------------------------------------

def saturation_margin(vds, vdsat):
    """Device and value of the lowest VDS - VDSAT.

    vds and vdsat map each device name to its samples over the same
    times, in volts with the sign of an NMOS (both positive in
    saturation). A device missing from either, a length that differs,
    or a sample that is not a number fails.
    """
    if not vds:
        raise MeasureError("no devices given")
    if set(vds) != set(vdsat):
        raise MeasureError("VDS and VDSAT name different devices")
    lowest = (None, math.inf)
    for name in vds:
        drain = np.asarray(vds[name], dtype=float)
        saturation = np.asarray(vdsat[name], dtype=float)
        if drain.ndim != 1 or drain.size == 0 or drain.shape != saturation.shape:
            raise MeasureError("device %s has no matching VDS and VDSAT samples" % name)
        if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(saturation))):
            raise MeasureError("device %s has a sample that is not a number" % name)
        margin = float(np.min(drain - saturation))
        if margin < lowest[1]:
            lowest = (name, margin)
    return lowest


def loop_peak(freq, loop_gain):
    """Largest magnitude of a loop gain and the frequency where it lies."""
    freq, loop_gain = _check_arrays(freq, loop_gain)
    _check_frequency(freq)
    magnitude = np.abs(loop_gain)
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(freq[index])


def integrated_noise(freq, density, stop):
    """Rms noise from an output density in V/sqrt(Hz), integrated up to stop."""
    freq, density = _check_arrays(freq, density)
    _check_frequency(freq)
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    if stop > freq[-1] * (1 + 1e-9) or stop <= freq[0]:
        raise MeasureError("the noise sweep does not reach %.3g Hz" % stop)
    inside = freq <= stop * (1 + 1e-9)
    power = density[inside] ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq[inside]))))


def density_at(freq, density, at):
    """Noise density at one frequency, interpolated in log frequency."""
    freq, density = _check_arrays(freq, density)
    _check_frequency(freq)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%.3g Hz lies outside the noise sweep" % at)
    return float(np.interp(math.log(at), np.log(freq), density))


def snr_db(signal_peak, noise_rms):
    """Ratio of a sine's rms to an rms noise, in dB."""
    if noise_rms <= 0 or signal_peak <= 0:
        raise MeasureError("signal and noise must both be positive")
    return 20 * math.log10(signal_peak / math.sqrt(2) / noise_rms)
