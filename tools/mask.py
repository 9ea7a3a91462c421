import math

import numpy as np

SAMPLE_HZ = 16e6
SAMPLES_PER_BIT = 16
LOAD_OHM = 100.0

# Welch segments of 3200 samples put a bin every 5 kHz, so each band edge below falls on a bin centre
SEGMENT = 3200

CHANNEL_HZ = 1e6
NARROW_HZ = 100e3
NARROW_OFFSET_HZ = 550e3

FIGURES = ("mask_550k_dbc", "mask_2ch_dbm", "mask_3ch_dbm", "mask_peak_dbm")


class MaskError(Exception):
    pass


def density(envelope, sample_hz=SAMPLE_HZ, segment=SEGMENT):
    """(frequency, power density in W/Hz into the load) of a complex envelope in peak volts, by Welch's method with
    Hann windows overlapping by half."""
    envelope = np.asarray(envelope)
    if envelope.ndim != 1 or not np.iscomplexobj(envelope):
        raise MaskError("the record is not a complex envelope")
    if not np.all(np.isfinite(envelope)):
        raise MaskError("the record holds a sample that is not finite")
    if len(envelope) < 4 * segment:
        raise MaskError(f"the record holds {len(envelope)} samples, fewer than four segments of {segment}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, len(envelope) - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.fft(window * envelope[first:first + segment])) ** 2 for first in starts], axis=0)
    spectral = power / (sample_hz * np.sum(window ** 2)) / (2 * LOAD_OHM)
    frequency = np.fft.fftfreq(segment, 1 / sample_hz)
    order = np.argsort(frequency)
    return frequency[order], spectral[order]


def band_power(frequency, spectral, low, high):
    """Power in watts between low and high, each bin weighted by the share of its width inside the band."""
    step = frequency[1] - frequency[0]
    if low < frequency[0] - step / 2 or high > frequency[-1] + step / 2:
        raise MaskError(f"the band {low / 1e6:.3f} to {high / 1e6:.3f} MHz lies outside the record's span")
    inside = np.clip(np.minimum(frequency + step / 2, high) - np.maximum(frequency - step / 2, low), 0, None) / step
    return float(np.sum(inside * spectral) * step)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def figures(envelope, sample_hz=SAMPLE_HZ, segment=SEGMENT):
    """In-band mask figures of a GFSK record centred on its channel.

    mask_peak_dbm: the strongest 100 kHz within the channel.
    mask_550k_dbc: power in 100 kHz at +-550 kHz over the strongest 100 kHz within the channel, worse side.
    mask_2ch_dbm: power in the 1 MHz channel two channels off, worse side.
    mask_3ch_dbm: the strongest 1 MHz channel three or more channels off, within the record's span."""
    frequency, spectral = density(envelope, sample_hz, segment)
    step = frequency[1] - frequency[0]
    half = NARROW_HZ / 2

    centres = np.arange(-CHANNEL_HZ / 2, CHANNEL_HZ / 2 + step / 2, step)
    peak = max(band_power(frequency, spectral, centre - half, centre + half) for centre in centres)
    if not peak > 0:
        raise MaskError("the record has no power in its channel")
    narrow = max(band_power(frequency, spectral, sign * NARROW_OFFSET_HZ - half, sign * NARROW_OFFSET_HZ + half)
                 for sign in (-1, 1))

    def channel(offset):
        return band_power(frequency, spectral, offset - CHANNEL_HZ / 2, offset + CHANNEL_HZ / 2)

    last = far_channels(sample_hz)
    if last < 3:
        raise MaskError(f"a span of {sample_hz / 1e6:.3g} MHz holds no channel three off")
    far = [channel(sign * number * CHANNEL_HZ) for number in range(3, last + 1) for sign in (-1, 1)]
    return {
        "mask_550k_dbc": 10 * math.log10(narrow / peak) if narrow > 0 else -math.inf,
        "mask_2ch_dbm": dbm(max(channel(-2 * CHANNEL_HZ), channel(2 * CHANNEL_HZ))),
        "mask_3ch_dbm": dbm(max(far)),
        "mask_peak_dbm": dbm(peak),
    }


def resolution_spectrum(envelope, sample_hz=SAMPLE_HZ, segment=SEGMENT, spacing=25e3):
    """(offset in Hz, dBm in 100 kHz centred there) of a complex envelope, at the given spacing across the span."""
    frequency, spectral = density(envelope, sample_hz, segment)
    half = NARROW_HZ / 2
    edge = sample_hz / 2 - half - spacing
    offsets = np.arange(-math.floor(edge / spacing), math.floor(edge / spacing) + 1) * spacing
    levels = np.array([dbm(band_power(frequency, spectral, offset - half, offset + half)) for offset in offsets])
    return offsets, levels


def far_channels(sample_hz=SAMPLE_HZ):
    """Offsets in channels of the farthest channel that the span holds."""
    return int(math.floor((sample_hz / 2 - CHANNEL_HZ / 2) / CHANNEL_HZ + 1e-9))
