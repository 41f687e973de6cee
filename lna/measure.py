import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class MeasureError(ValueError):
    pass


def read_wrdata(path, scale):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. A vector whose name fills two
    adjacent columns is complex (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0]
    if header[0] != scale:
        raise MeasureError(f"{path}: header starts with {header[0]!r}, expected {scale!r}")
    names = header[1:]
    if not names:
        raise MeasureError(f"{path}: header names no vector")
    for name in names:
        if not _is_name(name):
            raise MeasureError(f"{path}: unparsable header entry {name!r}")

    # group repeated names into complex vectors
    groups = []
    column = 1
    while column <= len(names):
        name = names[column - 1]
        width = 2 if column < len(names) and names[column] == name else 1
        if any(name == other for other, _, _ in groups):
            raise MeasureError(f"{path}: vector {name!r} appears twice in the header")
        groups.append((name, column, width))
        column += width

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    table = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{index}: {len(fields)} columns, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{index}: unparsable number") from None
        table[index - 2] = values
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")

    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return table[:, 0], vectors


def _is_name(text):
    try:
        float(text)
    except ValueError:
        return True
    return False


def require(vectors, names, source):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{source}: missing vector {', '.join(missing)}")


def merge_sweeps(sweeps, rtol=1e-9):
    """Join (scale, vectors) pairs into one sweep sorted by scale.

    A point that repeats an earlier one within rtol is dropped, so the
    seam between a log and a linear sweep is kept once.
    """
    if not sweeps:
        raise MeasureError("no sweep to merge")
    names = set(sweeps[0][1])
    for _, vectors in sweeps[1:]:
        if set(vectors) != names:
            raise MeasureError("sweeps hold different vectors")

    scale = np.concatenate([s for s, _ in sweeps])
    merged = {name: np.concatenate([v[name] for _, v in sweeps]) for name in names}
    order = np.argsort(scale, kind="stable")
    scale = scale[order]
    keep = np.ones(len(scale), dtype=bool)
    keep[1:] = np.diff(scale) > rtol * np.abs(scale[1:])
    return scale[keep], {name: merged[name][order][keep] for name in names}


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def interpolate_at(x, y, x0, rtol=1e-9):
    x = np.asarray(x, dtype=float)
    if x0 < x[0] * (1 - rtol) or x0 > x[-1] * (1 + rtol):
        raise MeasureError(f"{x0:g} lies outside the data ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(x0, x, y))


def magnitude_at(freq, s, f0):
    return interpolate_at(freq, np.abs(s), f0)


def stability_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu (input) and mu-prime (output) factors."""
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + feedback)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + feedback)
    return mu, mu_prime


def band_minimum(freq, value, f_low, f_high, rtol=1e-9):
    """Least value over f_low..f_high, which the data must span."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] > f_low * (1 + rtol) or freq[-1] < f_high * (1 - rtol):
        raise MeasureError(
            f"data span {freq[0]:g} to {freq[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")
    inside = (freq >= f_low * (1 - rtol)) & (freq <= f_high * (1 + rtol))
    return float(np.min(np.asarray(value)[inside]))


def peak(freq, magnitude, f_low, f_high):
    """Frequency and value of the largest magnitude within f_low..f_high."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    inside = np.flatnonzero((freq >= f_low) & (freq <= f_high))
    if len(inside) == 0:
        raise MeasureError(f"no point between {f_low:g} and {f_high:g} Hz")
    best = inside[np.argmax(magnitude[inside])]
    return float(freq[best]), float(magnitude[best])


def drop_edges(freq, level_db, drop_db, f_low, f_high):
    """Frequencies either side of the peak within f_low..f_high where level_db first lies drop_db under it.

    Each edge is placed by linear interpolation in dB between samples.
    """
    freq = np.asarray(freq, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    f_peak, top = peak(freq, level_db, f_low, f_high)
    centre = int(np.flatnonzero(freq == f_peak)[0])
    below = np.flatnonzero(level_db < top - drop_db)
    lower, upper = below[below < centre], below[below > centre]
    if len(lower) == 0 or len(upper) == 0:
        side = "under" if len(lower) == 0 else "over"
        raise MeasureError(f"level does not fall {drop_db:g} dB {side} the peak at {f_peak:g} Hz")

    def crossing(outside, inside):
        fraction = (top - drop_db - level_db[outside]) / (level_db[inside] - level_db[outside])
        return float(freq[outside] + fraction * (freq[inside] - freq[outside]))

    return crossing(lower[-1], lower[-1] + 1), crossing(upper[0], upper[0] - 1)


def noise_factor(inoise, resistance=Z0, temperature=T0):
    return 1.0 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * temperature * resistance)


def noise_figure_db(freq, inoise, f0):
    """NF at f0 from the input-referred noise density of a 50 ohm source."""
    order = np.argsort(freq)
    factor = interpolate_at(np.asarray(freq)[order], noise_factor(inoise)[order], f0)
    return 10.0 * math.log10(factor)


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time does not run forward")


def time_average(time, value, t_start, t_stop):
    """Time-weighted mean of value over t_start..t_stop, for uneven steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is not inside the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate([[t_start], time[inside], [t_stop]])
    y = np.concatenate([[np.interp(t_start, time, value)], value[inside],
                        [np.interp(t_stop, time, value)]])
    area = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))
    return float(area / (t_stop - t_start))


def settling_time(time, value, final, tolerance, t_edge):
    """Time after t_edge of the last moment value lies outside final*(1 +- tolerance).

    The crossing is placed by linear interpolation between samples. A
    record that ends outside the band returns its own end.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    band = tolerance * final
    outside = np.flatnonzero(np.abs(value - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - t_edge)
    edge = final + math.copysign(band, value[last] - final)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - t_edge, 0.0))


def wakeup(time, currents, t_edge, window, tolerance=0.03):
    """Settling time of the slowest current and each current's final value.

    Final values are time averages over the last window of the record.
    """
    check_time(time)
    t_end = float(time[-1])
    if t_end - window < t_edge:
        raise MeasureError("record ends too soon after the enable edge")
    finals = [time_average(time, current, t_end - window, t_end) for current in currents]
    for index, final in enumerate(finals):
        if final <= 0:
            raise MeasureError(f"final value of current {index + 1} is {final:g}, not positive")
    settle = max(settling_time(time, current, final, tolerance, t_edge)
                 for current, final in zip(currents, finals))
    return settle, finals


def whole_periods(time, value, frequency):
    """A record as float arrays, its period and how many whole periods it spans."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_time(time)
    period = 1.0 / frequency
    whole = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if whole < 1:
        raise MeasureError("record is shorter than one period")
    return time, value, period, whole


def fundamental(time, value, frequency, samples_per_period=128):
    """Complex amplitude at frequency from the last whole periods of a record.

    The record is resampled onto an even grid first, because ngspice steps
    are uneven. Half of the record's whole periods are used, at least one.
    """
    time, value, period, whole = whole_periods(time, value, frequency)
    periods = max(1, whole // 2)
    count = periods * samples_per_period
    grid = time[-1] - periods * period + np.arange(count) * (period / samples_per_period)
    grid = np.clip(grid, time[0], time[-1])
    resampled = hermite_resample(time, value, grid)
    phase = np.exp(-2j * np.pi * np.arange(count) / samples_per_period)
    return complex(2.0 * np.sum(resampled * phase) / count)


def period_amplitudes(time, value, frequency, samples_per_period=64):
    """Complex amplitude of the tone in each whole period of a record, with each period's end."""
    time, value, period, whole = whole_periods(time, value, frequency)
    step = period / samples_per_period
    grid = np.clip(time[0] + np.arange(whole * samples_per_period) * step, time[0], time[-1])
    periods = hermite_resample(time, value, grid).reshape(whole, samples_per_period)
    phase = np.exp(-2j * np.pi * np.arange(samples_per_period) / samples_per_period)
    ends = time[0] + (np.arange(whole) + 1) * period
    return ends, 2.0 * (periods @ phase) / samples_per_period


def level_windows(time, source, frequency, least_hold, read_periods, tolerance=5e-4):
    """Read windows of a stepped tone: the last read_periods whole periods of each level.

    A level is a run of periods whose amplitude stays within tolerance of its first
    period's; runs shorter than least_hold (the ramps between levels) are skipped.
    Returns (start, end) times, in the order of the record.
    """
    ends, amplitudes = period_amplitudes(time, source, frequency)
    magnitude = np.abs(amplitudes)
    period = 1.0 / frequency
    runs = []
    first = 0
    for index in range(1, len(magnitude) + 1):
        if index == len(magnitude) or abs(magnitude[index] - magnitude[first]) > tolerance * magnitude[first]:
            runs.append((first, index - 1))
            first = index
    windows = []
    for first, last in runs:
        if magnitude[first] <= 0 or (last - first + 1) * period < least_hold * (1 - 1e-9):
            continue
        if last - first + 1 < read_periods:
            raise MeasureError(f"a level of {(last - first + 1)} periods is shorter than its read window")
        windows.append((float(ends[last] - read_periods * period), float(ends[last])))
    if not windows:
        raise MeasureError(f"no level is held for {least_hold:g} s")
    return windows


def window(time, vectors, start, end, rtol=1e-6):
    """The samples of each vector from start to end."""
    time = np.asarray(time, dtype=float)
    span = end - start
    inside = (time >= start - rtol * span) & (time <= end + rtol * span)
    if inside.sum() < 2:
        raise MeasureError(f"no samples from {start:g} to {end:g} s")
    return time[inside], {name: np.asarray(value)[inside] for name, value in vectors.items()}


def peak_over(time, value, frequency, samples_per_period=256):
    """Largest value of a record, between its samples as well.

    A sine sampled 20 times a period reads its crest up to 1.2% of its amplitude low,
    so the record is resampled finely first.
    """
    time = np.asarray(time, dtype=float)
    check_time(time)
    count = max(2, int(math.ceil((time[-1] - time[0]) * frequency * samples_per_period)) + 1)
    grid = np.linspace(time[0], time[-1], count)
    return float(max(np.max(hermite_resample(time, np.asarray(value, dtype=float), grid)),
                     np.max(value)))


def hermite_resample(time, value, grid):
    """Cubic Hermite interpolation with slopes from finite differences.

    Linear interpolation of a sine sampled 32 times a period reads its
    amplitude 0.3% low, which would shift the input power scale.
    """
    slope = np.gradient(value, time, edge_order=2)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    u = (grid - time[index]) / step
    h00 = (1 + 2 * u) * (1 - u) ** 2
    h10 = u * (1 - u) ** 2
    h01 = u ** 2 * (3 - 2 * u)
    h11 = u ** 2 * (u - 1)
    return (h00 * value[index] + h10 * step * slope[index]
            + h01 * value[index + 1] + h11 * step * slope[index + 1])


def available_power_dbm(source_amplitude, resistance=Z0):
    """Available power of a source whose open-circuit amplitude is given."""
    return 10.0 * math.log10(abs(source_amplitude) ** 2 / (8 * resistance) / 1e-3)


def load_power_dbm(load_amplitude, resistance=Z0):
    return 10.0 * math.log10(abs(load_amplitude) ** 2 / (2 * resistance) / 1e-3)


def compression_point(input_dbm, gain_db, drop=1.0):
    """Input power at which gain falls drop dB under the gain at the lowest input."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(input_dbm) < 2:
        raise MeasureError("a compression sweep needs two or more steps")
    order = np.argsort(input_dbm)
    input_dbm, gain_db = input_dbm[order], gain_db[order]
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("two steps have the same input power")
    target = gain_db[0] - drop
    below = np.flatnonzero(gain_db <= target)
    if len(below) == 0:
        raise MeasureError(
            f"gain falls only {gain_db[0] - gain_db.min():.3f} dB over the sweep, not {drop:g} dB")
    step = below[0]
    fraction = (gain_db[step - 1] - target) / (gain_db[step - 1] - gain_db[step])
    return float(input_dbm[step - 1] + fraction * (input_dbm[step] - input_dbm[step - 1]))


def checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
