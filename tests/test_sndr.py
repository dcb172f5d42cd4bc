import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sndr import sndr_db  # noqa: E402

CLOCK_HZ = 64e6
SIZE = 65536


def noisy_sine(amplitude, noise_rms, signal_hz, seed=1):
    rng = np.random.default_rng(seed)
    n = np.arange(SIZE)
    return amplitude * np.sin(2 * np.pi * signal_hz / CLOCK_HZ * n + 0.3) + rng.normal(0, noise_rms, SIZE)


def expected_snr_db(amplitude, noise_rms, band_hz):
    # white noise puts noise_rms**2 * 2 * band / clock into the band
    return 10 * np.log10((amplitude**2 / 2) / (noise_rms**2 * 2 * band_hz / CLOCK_HZ))


# closed-form floor

@pytest.mark.parametrize("band_hz", [2e6, 4e6])
def test_white_noise_floor(band_hz):
    amplitude, noise_rms = 0.5, 1.5e-3
    record = noisy_sine(amplitude, noise_rms, 0.4137e6)
    result = sndr_db(record, CLOCK_HZ, band_hz)
    assert result == pytest.approx(expected_snr_db(amplitude, noise_rms, band_hz), abs=0.3)


@pytest.mark.parametrize("band_hz", [2e6, 4e6])
def test_white_noise_floor_hann_coherent(band_hz):
    amplitude, noise_rms = 0.5, 1.5e-3
    record = noisy_sine(amplitude, noise_rms, 419 * CLOCK_HZ / SIZE)
    result = sndr_db(record, CLOCK_HZ, band_hz, window="hann")
    assert result == pytest.approx(expected_snr_db(amplitude, noise_rms, band_hz), abs=0.3)


def test_given_tone_matches_search():
    record = noisy_sine(0.5, 1.5e-3, 0.4137e6)
    assert sndr_db(record, CLOCK_HZ, 2e6, signal_hz=0.41e6) == pytest.approx(
        sndr_db(record, CLOCK_HZ, 2e6), abs=1e-9)


def test_double_noise_and_double_band_are_seen():
    record = noisy_sine(0.5, 1.5e-3, 0.4137e6)
    louder = noisy_sine(0.5, 1.5e-3 * np.sqrt(2), 0.4137e6)
    reference = sndr_db(record, CLOCK_HZ, 2e6)
    assert reference - sndr_db(louder, CLOCK_HZ, 2e6) == pytest.approx(3.01, abs=0.3)
    assert reference - sndr_db(record, CLOCK_HZ, 4e6) == pytest.approx(3.01, abs=0.3)


def test_harmonic_counts_as_distortion():
    n = np.arange(SIZE)
    phase = 2 * np.pi * 0.25e6 / CLOCK_HZ * n
    record = 0.5 * np.sin(phase) + 0.005 * np.sin(3 * phase) + np.random.default_rng(2).normal(0, 1e-6, SIZE)
    assert sndr_db(record, CLOCK_HZ, 2e6) == pytest.approx(40.0, abs=0.05)
    # out of band, the harmonic no longer counts
    assert sndr_db(record, CLOCK_HZ, 0.5e6) > 100


def test_short_coherent_record_with_hann():
    # 256 clocks at OSR 16 leave 8 bins in band, enough only with the coherent width
    size = 256
    rng = np.random.default_rng(3)
    n = np.arange(size)
    record = 0.7 * np.sin(2 * np.pi * 3 * n / size) + rng.normal(0, 1e-3, size)
    result = sndr_db(record, CLOCK_HZ, 2e6, signal_hz=3 * CLOCK_HZ / size, window="hann", leakage_bins=1)
    assert result == pytest.approx(expected_snr_db(0.7, 1e-3, 2e6), abs=5)
    with pytest.raises(ValueError, match="too short|DC leakage|below the signal"):
        sndr_db(record, CLOCK_HZ, 2e6, window="blackmanharris")


# rejected input

def test_band_edge_at_half_clock_fails():
    record = noisy_sine(0.5, 1e-3, 0.4137e6)
    with pytest.raises(ValueError, match="half the clock"):
        sndr_db(record, CLOCK_HZ, CLOCK_HZ / 2)
    with pytest.raises(ValueError, match="half the clock"):
        sndr_db(record, CLOCK_HZ, 40e6)


def test_band_edge_below_signal_fails():
    record = noisy_sine(0.5, 1e-3, 3e6)
    with pytest.raises(ValueError, match="below the signal"):
        sndr_db(record, CLOCK_HZ, 2e6, signal_hz=3e6)
    with pytest.raises(ValueError, match="below the signal"):
        sndr_db(record, CLOCK_HZ, 0.4137e6, signal_hz=0.4137e6)


@pytest.mark.parametrize("band_hz", [0, -2e6, float("nan"), "2e6"])
def test_bad_band_edge_fails(band_hz):
    with pytest.raises(ValueError, match="band_hz"):
        sndr_db(noisy_sine(0.5, 1e-3, 0.4137e6), CLOCK_HZ, band_hz)


def test_truncated_record_fails():
    record = noisy_sine(0.5, 1e-3, 0.4137e6)
    with pytest.raises(ValueError, match="expected 65536"):
        sndr_db(record[:-100], CLOCK_HZ, 2e6, length=SIZE)
    with pytest.raises(ValueError, match="too short"):
        sndr_db(record[:20], CLOCK_HZ, 2e6)


@pytest.mark.parametrize("garbled", [
    ["0.5", "x", "0.1"] * 100,
    [0.1, None, 0.2] * 100,
    "0.1 0.2 0.3",
    [[0.1, 0.2]] * 100,
])
def test_non_numeric_record_fails(garbled):
    with pytest.raises(ValueError, match="non-numeric|not a sequence|text|one-dimensional"):
        sndr_db(garbled, CLOCK_HZ, 2e6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_record_fails(bad):
    record = noisy_sine(0.5, 1e-3, 0.4137e6)
    record[1000] = bad
    with pytest.raises(ValueError, match="non-finite"):
        sndr_db(record, CLOCK_HZ, 2e6)
