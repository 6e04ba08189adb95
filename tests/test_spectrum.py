import math
import tempfile
import unittest
from pathlib import Path

import numpy

from measure.spectrum import distortion, read_record, spectrum
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
FULL = 512 * 10 ** (-0.5 / 20)  # -0.5 dBFS in LSB


def sine(amplitude=FULL, points=1024, cycles=509, tones=()):
    """An unquantised sine around mid-scale, with tones given as (cycles, dBc)."""
    phase = 2 * math.pi * numpy.arange(points) / points
    samples = 511.5 + amplitude * numpy.sin(cycles * phase + 0.3)
    for frequency, level in tones:
        samples += amplitude * 10 ** (level / 20) * numpy.sin(frequency * phase + 1.1)
    return samples


class SpectrumTests(unittest.TestCase):
    def test_noise_of_known_rms(self):
        rms = 1 / math.sqrt(12)
        noise = numpy.random.default_rng(7).normal(size=4096)
        noise = (noise - noise.mean()) / noise.std() * rms
        found = spectrum(sine(points=4096, cycles=2039) + noise, 2039)
        expected = 10 * math.log10(FULL ** 2 / 2 / rms ** 2)
        self.assertAlmostEqual(found.sndr_db, expected, delta=0.1)
        self.assertAlmostEqual(found.enob, (expected - 1.76) / 6.02, delta=0.02)

    def test_harmonic_sets_sfdr(self):
        # 2 x 509 folds past Nyquist to bin 6, 3 x 509 to bin 503
        for order, index in ((2, 6), (3, 503)):
            with self.subTest(order=order):
                found = spectrum(sine(tones=[(order * 509, -72)]), 509)
                self.assertAlmostEqual(found.sfdr_db, 72, delta=0.1)
                self.assertAlmostEqual(found.thd_db, -72, delta=0.1)
                self.assertEqual((found.spur_bin, found.spur_order), (index, order))

    def test_other_spur_sets_sfdr(self):
        found = spectrum(sine(tones=[(3 * 509, -72), (100, -65)]), 509)
        self.assertAlmostEqual(found.sfdr_db, 65, delta=0.1)
        self.assertAlmostEqual(found.thd_db, -72, delta=0.1)
        self.assertEqual((found.spur_bin, found.spur_order), (100, None))

    def test_signal_level(self):
        full = spectrum(sine(), 509).signal_dbfs
        half = spectrum(sine(FULL / 2), 509).signal_dbfs
        self.assertAlmostEqual(full, -0.5, delta=0.01)
        self.assertAlmostEqual(full - half, 20 * math.log10(2), delta=0.01)

    def test_bad_records_fail(self):
        with self.assertRaises(MeasureError):
            spectrum([512] * 1024, 509)
        with self.assertRaises(MeasureError):
            spectrum(sine(tones=[(100, 1)]), 509)
        with self.assertRaises(MeasureError):
            spectrum(sine(cycles=508), 508)
        with self.assertRaises(MeasureError):
            spectrum(sine(points=512, cycles=251), 251)


class DistortionTests(unittest.TestCase):
    def test_folded_harmonics(self):
        # with 15 cycles in 32 points, harmonics 2 to 5 fold to bins 2, 13, 4 and 11
        tones = [(2 * 15, -72), (3 * 15, -85), (4 * 15, -100), (5 * 15, -110)]
        found = distortion(sine(amplitude=0.8, points=32, cycles=15, tones=tones), 15)
        for (frequency, level), order in zip(tones, range(2, 6)):
            with self.subTest(order=order):
                self.assertAlmostEqual(found.harmonics_db[order], level, delta=0.01)
        total = 10 * math.log10(sum(10 ** (level / 10) for _, level in tones))
        self.assertAlmostEqual(found.thd_db, total, delta=0.01)
        self.assertLess(found.floor_db, -200)

    def test_other_bin_is_the_floor(self):
        found = distortion(sine(amplitude=0.8, points=32, cycles=15, tones=[(7, -90)]), 15)
        self.assertAlmostEqual(found.floor_db, -90, delta=0.01)
        self.assertLess(found.thd_db, -200)

    def test_bad_records_fail(self):
        bad = {
            "common factor": (sine(points=32, cycles=14), 14),
            "past Nyquist": (sine(points=32, cycles=17), 17),
            "shared bins": (sine(points=8, cycles=3), 3),
            "too few points": (sine(points=4, cycles=1), 1),
            "no fundamental": (numpy.zeros(32), 15),
            "not finite": (numpy.append(sine(points=31, cycles=15), numpy.nan), 15),
        }
        for name, (samples, cycles) in bad.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError):
                    distortion(samples, cycles)


class RecordTests(unittest.TestCase):
    def test_reads_quantised_tone(self):
        codes, cycles = read_record(CASES / "spectrum_tone.txt")
        self.assertEqual((len(codes), cycles), (1024, 509))
        found = spectrum(codes, cycles)
        self.assertAlmostEqual(found.sndr_db, 6.02 * 10 + 1.76 - 0.5, delta=0.5)
        self.assertAlmostEqual(found.signal_dbfs, -0.5, delta=0.01)

    def test_missing_record_fails(self):
        with self.assertRaises(MeasureError):
            read_record(CASES / "spectrum_absent.txt")

    def test_broken_records_fail(self):
        lines = (CASES / "spectrum_tone.txt").read_text().splitlines()
        header, codes = lines[0], lines[1:]
        broken = {
            "no header": codes,
            "garbled header": [header.replace("cycles", "cycle")] + codes,
            "other bits": [header.replace("bits 10", "bits 12")] + codes,
            "garbled code": [header] + codes[:9] + ["code 12.5"] + codes[10:],
            "negative code": [header] + codes[:9] + ["code -3"] + codes[10:],
            "code above range": [header] + codes[:9] + ["code 1024"] + codes[10:],
            "one code short": [header] + codes[:-1],
            "one code over": [header] + codes + ["code 512"],
            "common factor": [header.replace("cycles 509", "cycles 508")] + codes,
            "cycles past Nyquist": [header.replace("cycles 509", "cycles 513")] + codes,
            "no cycles": [header.replace("cycles 509", "cycles 0")] + codes,
            "too few points": ["record points 512 cycles 251 bits 10"] + codes[:512],
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in broken.items():
                with self.subTest(name):
                    path = Path(folder) / "record.txt"
                    path.write_text("\n".join(text) + "\n")
                    with self.assertRaises(MeasureError):
                        read_record(path)


if __name__ == "__main__":
    unittest.main()
