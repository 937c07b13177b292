"""guaranteedcutoff measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Read an ngspice wrdata file of exactly 'columns' float columns, with or without its line of names.

    wr_vecnames writes one name a column, a complex vector's name twice. A first line that
    holds a number, nan included, is data. Lines led by '#', as numpy's savetxt writes its
    header, are skipped.
    """
    try:
        with open(path, encoding="ascii") as handle:
            rows = [(number, line.split()) for number, line in enumerate(handle, 1)
                    if line.strip() and not line.lstrip().startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error

    # line of names
    if rows and not any(_is_number(word) for word in rows[0][1]):
        number, names = rows.pop(0)
        if len(names) != columns:
            raise MeasureError(f"{path}: {len(names)} names on line {number}, expected {columns} columns")

    # data
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data, expected 2 or more")
    for number, words in rows:
        if len(words) != columns:
            raise MeasureError(f"{path}: line {number} holds {len(words)} columns, expected {columns}")
    try:
        data = np.array([words for _, words in rows], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise MeasureError(f"{path}: line {rows[int(np.argmin(finite))][0]} holds a value that is not a number")
    return data


def _check_axis(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MeasureError(f"{name} needs two points or more")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return x


def f3db(freq, magnitude):
    """-3 dB frequency relative to the lowest-frequency gain, interpolated in log f and dB."""
    freq = _check_axis(freq, "frequency")
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasureError("magnitude does not match the frequency axis")
    gain_db = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(gain_db <= -3.0103)[0]
    if below.size == 0:
        raise MeasureError("the response never falls by 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("the response starts below its own reference")
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))


def _window(time, value, start, stop):
    time = _check_axis(time, "time")
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("waveform does not match the time axis")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data {time[0]:g} to {time[-1]:g} s")
    return time, value


def thd_db(time, value, tone_hz, start, periods, harmonics=9):
    """THD over whole periods of the tone, harmonics 2 to 'harmonics', in dB."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("THD needs a whole number of periods")
    stop = start + periods / tone_hz
    time, value = _window(time, value, start, stop)
    points = 1024 * int(periods)
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) / points
    fundamental = spectrum[int(periods)]
    if fundamental <= 0:
        raise MeasureError("no tone in the waveform")
    distortion = math.sqrt(sum(spectrum[h * int(periods)] ** 2 for h in range(2, harmonics + 1)))
    return 20 * math.log10(max(distortion, 1e-15) / fundamental)


def mean_over(time, value, start, stop):
    """Time average between start and stop."""
    time, value = _window(time, value, start, stop)
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settle_time(time, value, start, stop, tolerance=0.01, final_span=0.2e-6, hold=1e-6):
    """Time after which the value stays within tolerance of its final value up to stop.

    The final value is the average over the last final_span before stop, and the value
    must have stayed inside for at least hold before stop.
    """
    time, value = _window(time, value, start, stop)
    final = mean_over(time, value, stop - final_span, stop)
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no meaning")
    inside = (time >= start) & (time <= stop)
    outside = inside & (np.abs(value - final) > tolerance * abs(final))
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size or time[last + 1] > stop - hold:
        raise MeasureError("the value has not settled before the end of the window")
    return float(time[last + 1])


def crossing(time, value, level, rising=True, after=None):
    """First time the value crosses level in the given direction, linearly interpolated."""
    time = _check_axis(time, "time")
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasureError("waveform does not match the time axis")
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    for k in range(1, time.size):
        if after is not None and time[k] < after:
            continue
        if above[k] and not above[k - 1]:
            t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def tone_amplitudes(time, value, tones_hz, start, stop):
    """Peak amplitude of each tone, by a Fourier sum over a window holding whole periods of every tone."""
    time, value = _window(time, value, start, stop)
    span = stop - start
    for tone in tones_hz:
        periods = tone * span
        if tone <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise MeasureError(f"the window does not hold whole periods of {tone:g} Hz")
    grid = np.linspace(start, stop, 8193)[:-1]
    sample = np.interp(grid, time, value)
    return [float(2 * abs(np.mean(sample * np.exp(-2j * math.pi * tone * grid)))) for tone in tones_hz]


def tone_envelope(time, value, tone_hz, start, stop, step):
    """Peak amplitude of one tone over a sliding window of one period, at each window's end."""
    time, value = _window(time, value, start, stop)
    period = 1 / tone_hz
    count = math.floor((stop - start - period) / step + 1e-9) + 1
    if count < 2:
        raise MeasureError("the window holds less than one period of the tone")
    ends = start + period + step * np.arange(count)
    amplitudes = []
    for end in ends:
        grid = np.linspace(end - period, end, 129)[:-1]
        sample = np.interp(grid, time, value)
        amplitudes.append(2 * abs(np.mean(sample * np.exp(-2j * math.pi * tone_hz * grid))))
    return ends, np.array(amplitudes)


def biquad_f3db(freq, magnitude):
    """-3 dB frequency of a second-order low-pass fitted to its magnitude at three frequencies or more.

    1/|H|^2 of a two-pole low-pass is c0 + c1 f^2 + c2 f^4, so the fit is linear, and the
    pass-band gain (1/sqrt(c0)) is a fitted value too.
    """
    freq = _check_axis(freq, "frequency")
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude.shape != freq.shape or freq.size < 3:
        raise MeasureError("a biquad fit needs three tones or more")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("tone magnitudes must be positive numbers")
    scale = freq[-1]
    square = (freq / scale) ** 2
    design = np.column_stack([np.ones_like(square), square, square**2])
    target = 1 / magnitude**2
    (c0, c1, c2), *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = np.max(np.abs(design @ np.array([c0, c1, c2]) / target - 1))
    if c0 <= 0 or c2 <= 0 or residual > 0.01 or magnitude[-1] >= magnitude[0]:
        raise MeasureError("the tones do not fit a two-pole low-pass")
    root = (-c1 + math.sqrt(c1 * c1 + 4 * c2 * c0)) / (2 * c2)
    if root <= 0:
        raise MeasureError("the fitted response never falls by 3 dB")
    return math.sqrt(root) * scale


def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from f_low to f_high."""
    freq = _check_axis(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density does not match the frequency axis")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9) or f_high <= f_low:
        raise MeasureError("integration band lies outside the data")
    logf = np.log(freq)
    grid = np.linspace(math.log(f_low), math.log(f_high), 4001)
    power = np.interp(grid, logf, density**2) * np.exp(grid)
    return math.sqrt(float(np.trapezoid(power, grid)))


def line_deviation_pct(codes, values):
    """Worst deviation of values from their least-squares line, in percent of the line."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size < 3:
        raise MeasureError("a line fit needs three points or more")
    if not np.all(np.isfinite(values)) or len(set(codes.tolist())) != codes.size:
        raise MeasureError("line fit input is garbled")
    slope, offset = np.polyfit(codes, values, 1)
    fit = slope * codes + offset
    if np.any(fit <= 0):
        raise MeasureError("fitted line is not positive")
    return float(np.max(np.abs(values - fit) / fit) * 100)


def code_from_bits(levels, threshold):
    """Code from bit levels, MSB first."""
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError("bit level is not a number")
        code = 2 * code + (1 if level > threshold else 0)
    return code


def phase_margin_deg(freq, loop_gain):
    """Phase margin of a loop gain T (complex), 180 + arg T at the first |T| = 1 crossing.

    The phase is unwrapped from the lowest frequency, taken between -360 and 0 degrees there,
    so a loop that starts with positive feedback gives a negative margin.
    """
    freq = _check_axis(freq, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain does not match the frequency axis")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain[: k + 1]))
    phase -= 2 * math.pi * math.ceil(phase[0] / (2 * math.pi))
    x0, x1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (0 - x0) / (x1 - x0)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + math.degrees(crossing_phase))


def run_post(main):
    """Run a bench's post script, exiting with 1 and a plain message on a measurement error."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}")
        raise SystemExit(1) from error
