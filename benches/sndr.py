#!/usr/bin/env python3
"""SNDR of the modulator's bitstream in the 100 kHz band, and the ideal loop to compare it with."""

import sys

import numpy as np

RECORD = 2048
SAMPLE_RATE = 12.8e6
TONE_BIN = 7
TONE_AMPLITUDE = 10 ** (-3 / 20)
EDGE_BIN = 16

# Bin 16 is centred on 100 kHz and first-order shaped noise rises as f^2
# across it, so only part of it belongs to the band. This weight makes shaped
# noise of known band power read true through the whole count, fit included
# (calibrated by benches/ideal_loop_study.py, held by tests/test_sndr.py).
EDGE_WEIGHT = 0.62

# The fit weights the first and last 20 samples with a raised cosine. An
# unweighted fit also takes up the out-of-band noise that leaks in through
# the record's ends, and subtracting it puts that noise back into bins 0, 1
# and 6 to 8: the ideal loop then reads about 1.5 dB too much noise.
FIT_TAPER = 20


def hann():
    n = np.arange(RECORD)
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / RECORD)


def fit_weights(taper=FIT_TAPER):
    weights = np.ones(RECORD)
    if taper > 0:
        ramp = 0.5 - 0.5 * np.cos(np.pi * np.arange(taper) / taper)
        weights[:taper] = ramp
        weights[RECORD - taper:] = ramp[::-1]
    return weights


def tone_basis():
    phase = 2 * np.pi * TONE_BIN * np.arange(RECORD) / RECORD
    return np.column_stack([np.ones(RECORD), np.cos(phase), np.sin(phase)])


def fit_solver(taper=FIT_TAPER):
    """Weighted least squares as one matrix: coefficients = solver @ samples."""
    root = np.sqrt(fit_weights(taper))
    return np.linalg.pinv(root[:, None] * tone_basis()) * root


WINDOW = hann()
BASIS = tone_basis()
FIT_SOLVER = fit_solver()


def check_record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != RECORD:
        raise ValueError(f"{samples.size} samples, a record is exactly {RECORD}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a sample that is not a finite number")
    return samples


def fit(records, taper=FIT_TAPER):
    """Weighted least-squares DC and bin-7 tone along the last axis.

    Returns the coefficients (dc, cosine, sine) and the residual.
    """
    records = np.asarray(records, dtype=float)
    if records.shape[-1] != RECORD:
        raise ValueError(f"{records.shape[-1]} samples, a record is exactly {RECORD}")
    solver = FIT_SOLVER if taper == FIT_TAPER else fit_solver(taper)
    coefficients = records @ solver.T
    return coefficients, records - coefficients @ BASIS.T


def band_bins(residual):
    """One-sided noise power of bins 0 to 16 of the Hann-windowed residual (last axis)."""
    spectrum = np.fft.rfft(WINDOW * np.asarray(residual, dtype=float), axis=-1)
    power = np.abs(spectrum[..., :EDGE_BIN + 1]) ** 2 / (RECORD * np.sum(WINDOW ** 2))
    power[..., 1:] *= 2
    return power


def band_noise(residual, edge_weight=EDGE_WEIGHT):
    power = band_bins(residual)
    return np.sum(power[..., :EDGE_BIN], axis=-1) + edge_weight * power[..., EDGE_BIN]


def measure(samples, edge_weight=EDGE_WEIGHT, taper=FIT_TAPER):
    """SNDR of one record of real samples, with the figures behind it."""
    samples = check_record(samples)
    coefficients, residual = fit(samples, taper)
    dc, cosine, sine = coefficients
    signal = (cosine ** 2 + sine ** 2) / 2
    noise = band_noise(residual, edge_weight)

    # floating-point floor
    total = np.mean(np.square(samples))
    if total == 0:
        raise ValueError("record is all zero")
    if signal < 1e-20 * total:
        raise ValueError(f"no tone at bin {TONE_BIN}")
    if noise < 1e-20 * signal:
        raise ValueError("no noise in the band, SNDR is undefined")

    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "signal_power": signal,
        "noise_power": noise,
        "amplitude": np.hypot(cosine, sine),
        "dc": dc,
    }


def sndr_db(samples):
    return measure(samples)["sndr_db"]


def read_bits(path):
    """Bitstream record: one sample a line, 0 or 1; blank lines and # comments are skipped."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    bits = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text in ("0", "1"):
            bits.append(int(text))
            continue
        try:
            float(text)
        except ValueError:
            raise ValueError(f"{path}: line {number}: garbled line '{text}'") from None
        raise ValueError(f"{path}: line {number}: sample {text} is not 0 or 1")

    if not lines:
        raise ValueError(f"{path}: empty file")
    if not bits:
        raise ValueError(f"{path}: no samples")
    if len(bits) != RECORD:
        raise ValueError(f"{path}: {len(bits)} samples, a record is exactly {RECORD}")
    return np.array(bits)


def levels(bits):
    return 2.0 * np.asarray(bits) - 1.0


def ideal_loop(count, amplitude=TONE_AMPLITUDE, tone_bin=TONE_BIN, offset=0.0,
               start_state=0.0, preroll=0):
    """Bits of an ideal first-order 1-bit loop, after a pre-roll.

    Delaying integrator: y[n] = +1 if u[n] >= 0 else -1, then
    u[n+1] = u[n] + x[n] - y[n], so Y = X z^-1 + (1 - z^-1) E.
    The input x[n] = offset + amplitude sin(2 pi tone_bin n / 2048) counts n
    from the first pre-roll sample, as a source that starts at time zero.
    Levels are in full-scale units (the DAC level is 1), so start_state is
    the integrator's differential output over (Cs/Ci) VDD.
    """
    if count < 1 or preroll < 0:
        raise ValueError(f"ideal loop of {count} samples after {preroll} of pre-roll")
    total = preroll + count
    n = np.arange(total)
    inputs = (offset + amplitude * np.sin(2 * np.pi * tone_bin * n / RECORD)).tolist()

    bits = []
    state = float(start_state)
    for value in inputs:
        if state >= 0:
            bits.append(1)
            state += value - 1.0
        else:
            bits.append(0)
            state += value + 1.0
    return np.array(bits[preroll:])


def main(argv):
    if len(argv) != 2:
        print("usage: sndr.py BITS_FILE", file=sys.stderr)
        return 2
    try:
        figures = measure(levels(read_bits(argv[1])))
    except ValueError as error:
        message = str(error)
        if not message.startswith(argv[1]):
            message = f"{argv[1]}: {message}"
        print(f"sndr: {message}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
