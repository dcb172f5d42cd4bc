"""SNDR of a modulator output record over a band."""

import numbers

import numpy as np
from scipy.signal import get_window

# Bins each side of a tone, and above DC, that hold its leakage. Hann suits a
# coherent tone only, whose leakage then stays within 1 bin (3 for
# Blackman-Harris), and short records need that narrower width.
LEAKAGE_BINS = {"blackmanharris": 4, "hann": 2}

MIN_LENGTH = 32


def _record(levels, length):
    if isinstance(levels, (str, bytes)):
        raise ValueError("record must be a sequence of numbers, not text")
    try:
        record = np.asarray(levels)
    except ValueError as error:
        raise ValueError(f"record is not a sequence of numbers ({error})") from None
    if record.dtype.kind not in "biuf":
        raise ValueError(f"record holds non-numeric data (type {record.dtype})")
    record = record.astype(float)
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, got shape {record.shape}")
    if length is not None and record.size != length:
        raise ValueError(f"record has {record.size} samples, expected {length}")
    if record.size < MIN_LENGTH:
        raise ValueError(f"record of {record.size} samples is too short (at least {MIN_LENGTH})")
    if not np.all(np.isfinite(record)):
        bad = int(np.count_nonzero(~np.isfinite(record)))
        raise ValueError(f"record holds {bad} non-finite samples")
    return record


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def sndr_db(levels, clock_hz, band_hz, signal_hz=None, window="blackmanharris",
            leakage_bins=None, length=None):
    """Return the SNDR in dB of a record of output levels over 0 to band_hz.

    levels holds one value per clock in units of full scale. The tone is taken
    from the strongest bin near signal_hz, or from the strongest bin in band when
    signal_hz is None. Noise and distortion are summed from the first bin above
    the DC leakage up to the band edge, less the tone and its leakage bins.
    length, when given, is the record length the caller expects.
    """
    record = _record(levels, length)
    clock_hz = _positive("clock_hz", clock_hz)
    band_hz = _positive("band_hz", band_hz)
    if window not in LEAKAGE_BINS:
        raise ValueError(f"window must be one of {sorted(LEAKAGE_BINS)}, got {window!r}")
    leak = LEAKAGE_BINS[window] if leakage_bins is None else int(leakage_bins)
    if leak < 0:
        raise ValueError(f"leakage_bins must not be negative, got {leakage_bins!r}")
    if band_hz >= clock_hz / 2:
        raise ValueError(f"band edge {band_hz:g} Hz is at or above half the clock ({clock_hz / 2:g} Hz)")

    size = record.size
    bin_hz = clock_hz / size
    edge = int(np.floor(band_hz / bin_hz + 1e-9))
    first = leak + 1

    # windowed power spectrum, one side
    taper = get_window(window, size, fftbins=True)
    power = np.abs(np.fft.rfft((record - record.mean()) * taper)) ** 2

    # tone
    if signal_hz is None:
        if edge < first:
            raise ValueError(f"band edge {band_hz:g} Hz lies inside the DC leakage ({first} bins of {bin_hz:g} Hz)")
        tone = first + int(np.argmax(power[first:edge + 1]))
    else:
        signal_hz = _positive("signal_hz", signal_hz)
        if signal_hz >= band_hz:
            raise ValueError(f"band edge {band_hz:g} Hz is below the signal at {signal_hz:g} Hz")
        centre = int(round(signal_hz / bin_hz))
        low = max(centre - leak, 1)
        tone = low + int(np.argmax(power[low:centre + leak + 1]))
    if tone - leak < first:
        raise ValueError(f"tone at bin {tone} overlaps the DC leakage, so the record is too short for it")
    if tone + leak > edge:
        raise ValueError(f"band edge {band_hz:g} Hz (bin {edge}) is below the signal and its leakage (bin {tone + leak})")

    # in-band sums
    signal = power[tone - leak:tone + leak + 1].sum()
    band = power[first:edge + 1].sum()
    noise = band - signal
    noise_bins = edge + 1 - first - (2 * leak + 1)
    if noise_bins < 2:
        raise ValueError(f"record of {size} samples leaves {noise_bins} noise bins in band, too short")
    if noise <= 0 or signal <= 0:
        raise ValueError("no signal or no noise in band")
    return float(10 * np.log10(signal / noise))
