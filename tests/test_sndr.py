"""Cases with known answers for benches/sndr.py."""

import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sndr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COMMAND = os.path.join(ROOT, "benches", "sndr.py")

N = sndr.RECORD
TIME = np.arange(N)
WEIGHT = sndr.EDGE_WEIGHT
SIGNAL_POWER = sndr.TONE_AMPLITUDE ** 2 / 2


def tone(bin_number, power, phase=0.0):
    return math.sqrt(2 * power) * np.cos(2 * np.pi * bin_number * TIME / N + phase)


def db(ratio):
    return 10 * math.log10(ratio)


def white_count(sigma):
    """Hand count of white noise of variance sigma^2 after the fit.

    The Hann-windowed white noise puts sigma^2 / N into bin 0 and 2 sigma^2 / N
    into every bin above (one-sided), so bins 0 to 15 and bin 16 at weight w
    hold (31 + 2 w) sigma^2 / N. The fit takes three degrees of freedom out
    (DC, the tone's cosine and sine), one bin-0 share each: (28 + 2 w) sigma^2 / N.
    """
    return (28 + 2 * WEIGHT) * sigma ** 2 / N


def sigma_for(power):
    return math.sqrt(power * N / (28 + 2 * WEIGHT))


def mean_powers(records):
    coefficients, residual = sndr.fit(records)
    signal = np.mean((coefficients[:, 1] ** 2 + coefficients[:, 2] ** 2) / 2)
    return signal, residual


def run(*arguments):
    return subprocess.run([sys.executable, COMMAND, *arguments],
                          capture_output=True, text=True, timeout=60)


class WhiteNoise(unittest.TestCase):

    def test_hand_calculation(self):
        """Sine 0.5 at bin 7 on 0.2 DC, white noise sigma 0.01, 1000 records.

        Ps = 0.5^2 / 2 = 0.125. Pn = (28 + 2 x 0.62) x 1e-4 / 2048 = 1.4277e-6.
        SNDR = 10 log10(0.125 / 1.4277e-6) = 49.42 dB. The band itself holds
        32 x 1e-4 / 2048 = 1.5625e-6 (49.03 dB), and the fit takes the difference.
        """
        rng = np.random.default_rng(11)
        records = (0.2 + 0.5 * np.sin(2 * np.pi * 7 * TIME / N + 0.3)
                   + 0.01 * rng.standard_normal((1000, N)))
        signal, residual = mean_powers(records)
        noise = np.mean(sndr.band_noise(residual))

        print(f"\nwhite noise, 1000 records: {db(signal / noise):.2f} dB", file=sys.stderr)
        self.assertAlmostEqual(db(0.125 / white_count(0.01)), 49.42, places=2)
        self.assertAlmostEqual(signal, 0.125, delta=0.001)
        self.assertAlmostEqual(db(signal / noise), 49.42, delta=0.2)


class ShapedNoise(unittest.TestCase):
    """First-order shaped noise e[n] - e[n-1], e white of unit variance, 4000 records.

    Its 0 to 100 kHz power is 2 (2 f - sin(2 pi f) / pi) with f = 100 kHz / 12.8 MHz,
    1.2548e-5. benches/ideal_loop_study.py calibrated the bin-16 weight on
    200000 records of another seed.
    """

    @classmethod
    def setUpClass(cls):
        edge = 100e3 / sndr.SAMPLE_RATE
        cls.band_power = 2 * (2 * edge - math.sin(2 * math.pi * edge) / math.pi)
        rng = np.random.default_rng(23)
        shaped = np.diff(rng.standard_normal((4000, N + 1)), axis=1)
        cls.residual = sndr.fit(shaped)[1]

    def error_db(self, weight):
        return db(np.mean(sndr.band_noise(self.residual, weight)) / self.band_power)

    def test_band_power_reads_true(self):
        error = self.error_db(WEIGHT)
        print(f"\nshaped noise, 4000 records, bin 16 at {WEIGHT}: {error:+.3f} dB", file=sys.stderr)
        self.assertLess(abs(error), 0.2)

    def test_whole_edge_bin_reads_high(self):
        error = self.error_db(1.0)
        print(f"\nshaped noise, 4000 records, bin 16 whole: {error:+.3f} dB", file=sys.stderr)
        self.assertGreater(error, 0.2)


class ErrorTones(unittest.TestCase):

    def test_bin_1_tone_counted(self):
        """Noise -48.5 dBc and a bin-1 tone -51 dBc: 46.56 dB, as design review R2-4.

        A Hann-windowed tone at bin 1 shares bin 0 with its own image, so it
        counts (cos^2 phase + 2.5) / 3 of its power: 7/6 in cosine phase, 5/6 in
        sine phase, 1 on average over phase.
        """
        noise_power = SIGNAL_POWER * 10 ** -4.85
        tone_power = SIGNAL_POWER * 10 ** -5.1
        self.assertAlmostEqual(db(SIGNAL_POWER / (noise_power + tone_power)), 46.56, places=2)

        for phase in (0.0, math.pi / 4, math.pi / 2):
            with self.subTest(phase=phase):
                rng = np.random.default_rng(31)
                records = (tone(7, SIGNAL_POWER, 0.7) + tone(1, tone_power, phase)
                           + sigma_for(noise_power) * rng.standard_normal((500, N)))
                signal, residual = mean_powers(records)
                reading = db(signal / np.mean(sndr.band_noise(residual)))
                counted = noise_power + tone_power * (math.cos(phase) ** 2 + 2.5) / 3
                expected = db(SIGNAL_POWER / counted)
                self.assertAlmostEqual(reading, expected, delta=0.2)

                bins = np.mean(sndr.band_bins(residual), axis=0)
                from_bin_2 = db(signal / (np.sum(bins[2:16]) + WEIGHT * bins[16]))
                self.assertGreater(from_bin_2, expected + 1.0)
                print(f"\nbin-1 tone, phase {phase:.2f}: {reading:.2f} dB, expected "
                      f"{expected:.2f} dB, {from_bin_2:.2f} dB from bin 2", file=sys.stderr)

    def test_signal_bin_neighbours_counted(self):
        """Noise in bins 5, 6, 8 and 9 (-60, -57, -55, -62 dBc) on white noise at -70 dBc: 51.62 dB.

        Each of those bins holds a cosine and a sine of random Gaussian weight,
        so its mean power is the level given. Nothing is placed at bin 7 itself.
        """
        levels = {5: -60, 6: -57, 8: -55, 9: -62}
        expected = -db(10 ** -7 + sum(10 ** (level / 10) for level in levels.values()))
        self.assertAlmostEqual(expected, 51.62, places=2)

        rng = np.random.default_rng(37)
        records = (tone(7, SIGNAL_POWER, 0.7)
                   + sigma_for(SIGNAL_POWER * 1e-7) * rng.standard_normal((1000, N)))
        for bin_number, level in levels.items():
            weights = rng.standard_normal((1000, 2)) * math.sqrt(SIGNAL_POWER * 10 ** (level / 10))
            phase = 2 * np.pi * bin_number * TIME / N
            records += weights[:, :1] * np.cos(phase) + weights[:, 1:] * np.sin(phase)
        signal, residual = mean_powers(records)
        self.assertAlmostEqual(db(signal / np.mean(sndr.band_noise(residual))), expected, delta=0.2)

        # bins 5 to 9 left out
        bins = np.mean(sndr.band_bins(residual), axis=0)
        without = np.sum(bins[:5]) + np.sum(bins[10:16]) + WEIGHT * bins[16]
        self.assertGreater(db(signal / without), expected + 3.0)

    def test_edge_tones(self):
        """A -50 dBc tone at bins 15 to 18 on a bin-3 floor at -65 dBc.

        The Hann window spreads a tone at bin k as 1/6, 2/3 and 1/6 of its power
        over bins k - 1, k and k + 1, so it counts 5/6 + w/6 at bin 15,
        1/6 + 2w/3 at bin 16, w/6 at bin 17 and nothing at bin 18.
        """
        counts = {15: 5 / 6 + WEIGHT / 6, 16: 1 / 6 + 2 * WEIGHT / 3, 17: WEIGHT / 6, 18: 0.0}
        for bin_number, count in counts.items():
            with self.subTest(bin=bin_number):
                record = (tone(7, SIGNAL_POWER, 0.7) + tone(3, SIGNAL_POWER * 10 ** -6.5, 0.2)
                          + tone(bin_number, SIGNAL_POWER * 10 ** -5, 1.3))
                expected = -db(10 ** -6.5 + count * 10 ** -5)
                self.assertAlmostEqual(sndr.sndr_db(record), expected, delta=0.2)

        self.assertAlmostEqual(-db(10 ** -6.5 + counts[16] * 10 ** -5), 52.14, places=2)
        self.assertAlmostEqual(-db(10 ** -6.5 + counts[17] * 10 ** -5), 58.70, places=2)

    def test_dc_not_counted(self):
        record = tone(7, SIGNAL_POWER, 0.7) + tone(3, SIGNAL_POWER * 1e-6, 0.2)
        for offset in (-0.3, 0.3):
            with self.subTest(offset=offset):
                self.assertAlmostEqual(sndr.sndr_db(record + offset), 60.0, delta=0.05)


class RecordChecks(unittest.TestCase):

    def test_wrong_length(self):
        for length in (N - 1, N + 1):
            with self.subTest(length=length):
                with self.assertRaisesRegex(ValueError, f"{length} samples"):
                    sndr.measure(np.ones(length))

    def test_not_finite(self):
        record = tone(7, SIGNAL_POWER)
        record[100] = np.nan
        with self.assertRaisesRegex(ValueError, "finite"):
            sndr.measure(record)

    def test_all_zero(self):
        with self.assertRaisesRegex(ValueError, "all zero"):
            sndr.measure(np.zeros(N))

    def test_noise_floor_limit(self):
        """Readings above 200 dB are taken as no noise at all."""
        inside = tone(7, 0.5) + tone(3, 0.5 * 10 ** -19.5)
        self.assertAlmostEqual(sndr.sndr_db(inside), 195.0, delta=0.2)
        for record in (tone(7, 0.5) + tone(3, 0.5 * 10 ** -20.5), tone(7, 0.5)):
            with self.subTest(record=record[:2]):
                with self.assertRaisesRegex(ValueError, "no noise"):
                    sndr.measure(record)

    def test_tone_limit(self):
        """A tone under 1e-20 of the record's power is no tone."""
        floor = tone(3, 1e-24)
        inside = 1.0 + floor + tone(7, 10 ** -19.5)
        self.assertAlmostEqual(sndr.sndr_db(inside), 45.0, delta=0.2)
        for record in (1.0 + floor + tone(7, 10 ** -20.5), 1.0 + floor):
            with self.subTest(record=record[:2]):
                with self.assertRaisesRegex(ValueError, "no tone"):
                    sndr.measure(record)


class Reader(unittest.TestCase):
    faults = {
        "sndr_length_2047.bits": "2047 samples, a record is exactly 2048",
        "sndr_length_2049.bits": "2049 samples, a record is exactly 2048",
        "sndr_sample_2.bits": "line 1001: sample 2 is not 0 or 1",
        "sndr_garbled.bits": "line 1501: garbled line 'I'",
        "sndr_empty.bits": "empty file",
        "sndr_comments_only.bits": "no samples",
        "sndr_binary.bits": "not a text file",
        "sndr_missing.bits": "no such file",
        "sndr_stuck_high.bits": "no tone at bin 7",
    }

    def test_ideal_loop_record(self):
        path = os.path.join(CASES, "sndr_ideal_loop.bits")
        bits = sndr.read_bits(path)
        expected = sndr.ideal_loop(N, offset=0.002, start_state=0.25, preroll=64)
        self.assertTrue(np.array_equal(bits, expected))

        result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "sndr_db")
        self.assertAlmostEqual(float(value), sndr.sndr_db(sndr.levels(bits)), places=3)

    def test_bad_records_fail(self):
        self.assertFalse(os.path.exists(os.path.join(CASES, "sndr_missing.bits")))
        for case, fault in self.faults.items():
            path = os.path.join(CASES, case)
            with self.subTest(case=case):
                result = run(path)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertEqual(result.stderr, f"sndr: {path}: {fault}\n")

    def test_reader_raises(self):
        for case, fault in self.faults.items():
            if case == "sndr_stuck_high.bits":
                continue
            path = os.path.join(CASES, case)
            with self.subTest(case=case):
                with self.assertRaises(ValueError) as raised:
                    sndr.read_bits(path)
                self.assertEqual(str(raised.exception), f"{path}: {fault}")

    def test_usage(self):
        for arguments in ((), ("a.bits", "b.bits")):
            with self.subTest(arguments=arguments):
                result = run(*arguments)
                self.assertEqual(result.returncode, 2)
                self.assertEqual(result.stdout, "")
                self.assertEqual(result.stderr.count("\n"), 1)


class IdealLoop(unittest.TestCase):

    def test_hand_sequence(self):
        """DC 0.25 from state 0.3: u = 0.3, -0.45, 0.8, 0.05, -0.7, 0.55 gives 1 0 1 1 0 1."""
        bits = sndr.ideal_loop(6, amplitude=0.0, offset=0.25, start_state=0.3)
        self.assertEqual(bits.tolist(), [1, 0, 1, 1, 0, 1])

        # a state of exactly zero decides 1
        bits = sndr.ideal_loop(4, amplitude=0.0, offset=0.0, start_state=0.0)
        self.assertEqual(bits.tolist(), [1, 0, 1, 0])
        later = sndr.ideal_loop(3, amplitude=0.0, offset=0.25, start_state=0.3, preroll=2)
        self.assertEqual(later.tolist(), [1, 1, 0])

    def test_bad_lengths(self):
        for count, preroll in ((0, 0), (N, -1)):
            with self.subTest(count=count, preroll=preroll):
                with self.assertRaises(ValueError):
                    sndr.ideal_loop(count, preroll=preroll)

    def test_mean_follows_dc(self):
        """The state stays within dc - 1 to dc + 1, so the mean misses dc by at most 2 / 2048."""
        for dc in (-0.73, -0.2, 0.0, 0.0137, 0.5, 0.9):
            with self.subTest(dc=dc):
                bits = sndr.ideal_loop(N, amplitude=0.0, offset=dc)
                self.assertLessEqual(abs(np.mean(sndr.levels(bits)) - dc), 2 / N)

    def test_tone(self):
        """-3 dBFS tone: every run between 47 and 61 dB, the fitted amplitude -3 dBFS.

        The linear model gives 47.8 dB; benches/ideal_loop_study.py spreads
        48.3 to 59.9 dB over 1608 offsets and start states.
        """
        for offset in (-0.0083, -0.002, 0.0, 0.0021, 0.005):
            for state in (-0.5, 0.0, 0.25):
                with self.subTest(offset=offset, state=state):
                    bits = sndr.ideal_loop(N, offset=offset, start_state=state, preroll=64)
                    figures = sndr.measure(sndr.levels(bits))
                    self.assertTrue(47.0 < figures["sndr_db"] < 61.0, figures["sndr_db"])
                    amplitude = figures["amplitude"] / sndr.TONE_AMPLITUDE
                    self.assertAlmostEqual(amplitude, 1.0, delta=0.01)
                    self.assertAlmostEqual(figures["dc"], offset, delta=2 / N)


if __name__ == "__main__":
    unittest.main()
