"""Third harmonic of a periodic transient record, by FFT over whole periods."""

import numpy as np


class HarmonicError(ValueError):
    pass


def harmonics(time, signal, frequency, periods, samples_per_period=128):
    """Amplitudes of the harmonics 0 to 5 over the last given number of whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1 or len(time) != len(signal):
        raise HarmonicError("time and signal must be 1-D arrays of one length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise HarmonicError("time or signal holds NaN or infinity")
    if len(time) < 16 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise HarmonicError("time must rise over 16 or more points: are the arguments swapped?")
    if not frequency > 0 or not periods >= 1 or int(periods) != periods:
        raise HarmonicError("frequency must be positive and periods a whole number")
    start = time[-1] - periods / frequency
    if start < time[0] - 1e-12 * abs(time[-1]):
        raise HarmonicError(f"the record is {(time[-1] - time[0]) * frequency:.2f} periods long, shorter than {periods}")
    count = int(periods) * samples_per_period
    grid = start + np.arange(count) * (periods / frequency) / count
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / count
    bins = [int(periods) * order for order in range(6)]
    return np.array([abs(spectrum[0])] + [2 * abs(spectrum[index]) for index in bins[1:]])


def hd3_dbc(time, signal, frequency, periods):
    amplitude = harmonics(time, signal, frequency, periods)
    if amplitude[1] <= 0:
        raise HarmonicError("the fundamental is zero")
    return float(20 * np.log10(max(amplitude[3], 1e-300) / amplitude[1]))
