# Passband, stopband and group-delay figures of a lowpass response
#
# The prediction of sizing/sfg.py and the filter benches both take these.

import math

import numpy


class PassbandError(Exception):
    pass


def passband(frequencies, gain_db):
    """Passband edge, ripple and peak of a response in dB.

    The band ends at the transmission zero, the deepest point of the sweep. The
    edge is the highest frequency below it where the gain is 1 dB under the
    passband peak, interpolated in log frequency. The ripple is the peak less
    the lowest gain up to the last local maximum below the edge, so the
    roll-off at the edge is left out and a peak that rises from the DC gain
    counts in full.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    if frequencies.shape != gain_db.shape or frequencies.ndim != 1:
        raise PassbandError('the frequencies and gains differ in shape')
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(gain_db))):
        raise PassbandError('the response holds a value that is not a number')
    if len(frequencies) < 2 or numpy.any(numpy.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise PassbandError('the frequencies do not rise from above 0')
    notch = int(numpy.argmin(gain_db))
    band_f, band_g = frequencies[:notch], gain_db[:notch]
    if len(band_g) < 3:
        raise PassbandError('the response has no passband below its transmission zero')
    peak = band_g.max()
    above = numpy.nonzero(band_g >= peak - 1.0)[0]
    last = above[-1]
    if last + 1 >= len(band_g):
        raise PassbandError('the response has no passband edge below its transmission zero')
    g0, g1 = band_g[last], band_g[last + 1]
    f0, f1 = band_f[last], band_f[last + 1]
    edge = f0 * (f1 / f0) ** ((peak - 1.0 - g0) / (g1 - g0))
    inside = band_g[:last + 1]
    maxima = [0] + [k for k in range(1, len(inside) - 1) if inside[k] >= inside[k - 1] and inside[k] >= inside[k + 1]]
    trough = inside[:maxima[-1] + 1].min()
    return edge, peak - trough, peak


def stopband_attenuation(frequencies, gain_db, stop_hz, peak_db):
    """Passband peak less the highest gain at or above stop_hz."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    stop = frequencies >= stop_hz
    if not numpy.any(stop):
        raise PassbandError(f'the sweep ends at {frequencies[-1]:.4g} Hz, below the stopband edge {stop_hz:.4g} Hz')
    return peak_db - gain_db[stop].max()


def group_delay_spread(frequencies, response):
    """Largest less smallest group delay in s, from the complex response on the given frequencies."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if len(frequencies) < 3 or frequencies.shape != response.shape:
        raise PassbandError('the group delay needs three frequencies or more, each with its response')
    if not numpy.all(numpy.isfinite(response)) or numpy.any(numpy.diff(frequencies) <= 0):
        raise PassbandError('the group-delay band holds a value that is not a number, or frequencies out of order')
    phase = numpy.unwrap(numpy.angle(response))
    delay = -numpy.gradient(phase, 2 * math.pi * frequencies, edge_order=2)
    return delay.max() - delay.min()
