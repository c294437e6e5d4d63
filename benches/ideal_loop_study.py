#!/usr/bin/env python3
"""Ideal first-order loop against the thesis's SQNR, and the noise count's band edge."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402

OSR = 64
OFFSETS = np.linspace(-0.01, 0.01, 201)
START_STATES = (-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)
PREROLL = 64

CALIBRATION_SEED = 101
CALIBRATION_RECORDS = 200000
COMPARISON_RECORDS = 20000
BATCH = 2000

LONG_RECORD = 32 * sndr.RECORD
LONG_OFFSETS = np.linspace(-0.01, 0.01, 21)
LONG_STATES = (-0.5, 0.0, 0.5)

CHECK_SEED = 202
CHECK_RUNS = 150
CHECK_LEAD = 8192
CHECK_LENGTH = 1 << 15


def linear_sqnr_db(step, amplitude):
    """Linear model: quantizer noise step^2 / 12, shaped by 1 - z^-1 and cut to the band."""
    noise = step ** 2 / 12 * math.pi ** 2 / (3 * OSR ** 3)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def shaped_band_power():
    """0 to 100 kHz power of e[n] - e[n-1] for white e of unit variance."""
    edge = 100e3 / sndr.SAMPLE_RATE
    return 2 * (2 * edge - math.sin(2 * math.pi * edge) / math.pi)


def sweep_loop():
    """SNDR over offsets and start states, as the bench counts it and with an unweighted fit."""
    runs = []
    for state in START_STATES:
        for offset in OFFSETS:
            bits = sndr.ideal_loop(sndr.RECORD, offset=offset, start_state=state, preroll=PREROLL)
            samples = sndr.levels(bits)
            counted = sndr.measure(samples)["sndr_db"]
            unweighted = sndr.measure(samples, edge_weight=0.5, taper=0)["sndr_db"]
            runs.append((offset, state, counted, unweighted))
    return np.array(runs)


def long_record_sndr_db(bits):
    """Same tone over 65536 samples (bin 224), Hann, bins 0 to 511 and half of 512."""
    n = np.arange(LONG_RECORD)
    phase = 2 * np.pi * 32 * sndr.TONE_BIN * n / LONG_RECORD
    basis = np.column_stack([np.ones(LONG_RECORD), np.cos(phase), np.sin(phase)])
    samples = sndr.levels(bits)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / LONG_RECORD)
    spectrum = np.fft.rfft(window * (samples - basis @ coefficients))
    power = np.abs(spectrum[:513]) ** 2 / (LONG_RECORD * np.sum(window ** 2))
    power[1:] *= 2
    noise = np.sum(power[:512]) + 0.5 * power[512]
    return 10 * math.log10((coefficients[1] ** 2 + coefficients[2] ** 2) / 2 / noise)


def long_record_check():
    """Median SNDR of long records against the first 2048 samples of the same runs."""
    long_figures, short_figures = [], []
    for state in LONG_STATES:
        for offset in LONG_OFFSETS:
            bits = sndr.ideal_loop(LONG_RECORD, offset=offset, start_state=state, preroll=PREROLL)
            long_figures.append(long_record_sndr_db(bits))
            short_figures.append(sndr.sndr_db(sndr.levels(bits[:sndr.RECORD])))
    return np.array(long_figures), np.array(short_figures)


def shaped_bins(taper, records, fitted=True):
    """Mean band bins of first-order shaped noise, e[n] - e[n-1] with e white of unit variance."""
    rng = np.random.default_rng(CALIBRATION_SEED)
    total = np.zeros(sndr.EDGE_BIN + 1)
    for _ in range(records // BATCH):
        shaped = np.diff(rng.standard_normal((BATCH, sndr.RECORD + 1)), axis=1)
        residual = sndr.fit(shaped, taper)[1] if fitted else shaped
        total += np.sum(sndr.band_bins(residual), axis=0)
    return total / records


def edge_error_db(bins, weight):
    counted = np.sum(bins[:sndr.EDGE_BIN]) + weight * bins[sndr.EDGE_BIN]
    return 10 * math.log10(counted / shaped_band_power())


def best_edge_weight(bins):
    return (shaped_band_power() - np.sum(bins[:sndr.EDGE_BIN])) / bins[sndr.EDGE_BIN]


def loop_reading_errors(taper, weight):
    """Measured noise against the loop's own in-band error, in dB, over random offsets and states.

    The loop's error is y[n] - x[n-1]. It is cut to 0 to 100 kHz by an ideal
    filter over a long run, and its mean square is taken over the record with
    the Hann window's weight, which is what a windowed count can see.
    """
    rng = np.random.default_rng(CHECK_SEED)
    total = CHECK_LEAD + sndr.RECORD + CHECK_LEAD
    keep = np.fft.rfftfreq(CHECK_LENGTH) <= 100e3 / sndr.SAMPLE_RATE
    window = sndr.WINDOW ** 2 / np.sum(sndr.WINDOW ** 2)

    errors = []
    for _ in range(CHECK_RUNS):
        offset = rng.uniform(-0.01, 0.01)
        state = rng.uniform(-1.0, 1.0)
        bits = sndr.ideal_loop(total, offset=offset, start_state=state)
        n = np.arange(-1, total - 1)
        delayed = offset + sndr.TONE_AMPLITUDE * np.sin(2 * np.pi * sndr.TONE_BIN * n / sndr.RECORD)
        error = np.zeros(CHECK_LENGTH)
        error[:total] = sndr.levels(bits) - delayed

        # no input before the first sample
        error[0] = 0.0

        in_band = np.fft.irfft(np.fft.rfft(error) * keep, CHECK_LENGTH)
        record = slice(CHECK_LEAD, CHECK_LEAD + sndr.RECORD)
        true_noise = np.sum(window * in_band[record] ** 2)

        residual = sndr.fit(sndr.levels(bits[record]), taper)[1]
        errors.append(10 * math.log10(sndr.band_noise(residual, weight) / true_noise))
    return np.array(errors)


def main():
    # linear model
    thesis = 6.02 * 1 + 1.76 - 5.17 + 30 * math.log10(OSR)
    print(f"sqnr_thesis_db = {thesis:.2f}")
    print(f"sqnr_linear_half_step_db = {linear_sqnr_db(1.0, 1.0):.2f}")
    print(f"sqnr_linear_full_scale_db = {linear_sqnr_db(2.0, 1.0):.2f}")
    print(f"sqnr_linear_minus3_db = {linear_sqnr_db(2.0, sndr.TONE_AMPLITUDE):.2f}")

    # ideal loop over offsets and start states
    runs = sweep_loop()
    figures = runs[:, 2]
    worst = runs[np.argmin(figures)]
    print(f"loop_runs = {len(runs)}")
    print(f"loop_median_db = {np.median(figures):.2f}")
    print(f"loop_p5_db = {np.percentile(figures, 5):.2f}")
    print(f"loop_worst_db = {worst[2]:.2f}")
    print(f"loop_worst_offset_pct = {100 * worst[0]:+.2f}")
    print(f"loop_worst_start_state = {worst[1]:+.2f}")
    print(f"loop_best_db = {np.max(figures):.2f}")
    print(f"loop_runs_below_48_db = {np.sum(figures < 48)}")
    print(f"loop_runs_below_48p5_db = {np.sum(figures < 48.5)}")
    print(f"loop_runs_below_49_db = {np.sum(figures < 49)}")
    unweighted = runs[:, 3]
    print(f"unweighted_loop_median_db = {np.median(unweighted):.2f}")
    print(f"unweighted_loop_p5_db = {np.percentile(unweighted, 5):.2f}")
    print(f"unweighted_loop_worst_db = {np.min(unweighted):.2f}")
    print()
    print("start state   median   5th pct   worst (dB)")
    for state in START_STATES:
        chosen = figures[runs[:, 1] == state]
        print(f"{state:+11.2f} {np.median(chosen):8.2f} {np.percentile(chosen, 5):9.2f} "
              f"{np.min(chosen):8.2f}")
    print()

    # long records of the same loop
    long_figures, short_figures = long_record_check()
    print(f"long_record_runs = {len(long_figures)}")
    print(f"long_record_median_db = {np.median(long_figures):.2f}")
    print(f"long_record_worst_db = {np.min(long_figures):.2f}")
    print(f"short_record_median_db = {np.median(short_figures):.2f}")

    # band edge on shaped noise
    bins = shaped_bins(sndr.FIT_TAPER, CALIBRATION_RECORDS)
    print(f"calibration_records = {CALIBRATION_RECORDS}")
    print(f"best_edge_weight = {best_edge_weight(bins):.3f}")
    print(f"edge_weight = {sndr.EDGE_WEIGHT}")
    print(f"noise_error_db = {edge_error_db(bins, sndr.EDGE_WEIGHT):+.3f}")
    print(f"noise_error_half_db = {edge_error_db(bins, 0.5):+.3f}")
    print(f"noise_error_whole_db = {edge_error_db(bins, 1.0):+.3f}")
    bins = shaped_bins(0, COMPARISON_RECORDS)
    print(f"unweighted_best_edge_weight = {best_edge_weight(bins):.3f}")
    print(f"unweighted_noise_error_half_db = {edge_error_db(bins, 0.5):+.3f}")
    print(f"unweighted_noise_error_whole_db = {edge_error_db(bins, 1.0):+.3f}")
    bins = shaped_bins(0, COMPARISON_RECORDS, fitted=False)
    print(f"no_fit_best_edge_weight = {best_edge_weight(bins):.3f}")
    print(f"no_fit_noise_error_half_db = {edge_error_db(bins, 0.5):+.3f}")

    # count on the ideal loop against its own error
    counts = ((sndr.FIT_TAPER, sndr.EDGE_WEIGHT, "counted"), (0, 0.5, "unweighted"))
    for taper, weight, name in counts:
        errors = loop_reading_errors(taper, weight)
        print(f"{name}_loop_noise_error_mean_db = {np.mean(errors):+.2f}")
        print(f"{name}_loop_noise_error_sd_db = {np.std(errors):.2f}")


if __name__ == "__main__":
    main()
