import tempfile
import unittest
from pathlib import Path

from measure.histogram import linearity, read_histogram
from measure.waveform import MeasureError


def ramp_counts(widths, hits=64):
    """Counts of an ideal ramp with `hits` samples per LSB over codes whose widths in LSB are given."""
    counts = [3 * hits] + [round(width * hits) for width in widths] + [3 * hits]
    return counts


class Linearity(unittest.TestCase):
    def test_known_widths(self):
        widths = [1.0] * 1022
        widths[31 - 1] = 0.5  # code 31 half wide
        widths[32 - 1] = 1.5  # code 32 wider by as much
        dnl, inl = linearity(ramp_counts(widths))
        self.assertAlmostEqual(dnl[30], -0.5, places=9)
        self.assertAlmostEqual(dnl[31], 0.5, places=9)
        self.assertAlmostEqual(max(abs(value) for value in inl), 0.5, places=9)
        self.assertAlmostEqual(inl[31], -0.5, places=9)  # transition into code 32 is half an LSB early

    def test_gain_does_not_matter(self):
        widths = [1.0] * 1022
        widths[500] = 2.0
        widths[501] = 0.0
        dnl, _ = linearity(ramp_counts(widths, hits=32))
        dnl_twice, _ = linearity(ramp_counts([2 * width for width in widths], hits=32))
        self.assertAlmostEqual(dnl[500], 1.0, places=9)
        self.assertAlmostEqual(dnl[501], -1.0, places=9)
        self.assertEqual(dnl, dnl_twice)

    def test_empty(self):
        with self.assertRaises(MeasureError):
            linearity([0] * 1024)
        with self.assertRaises(MeasureError):
            linearity([1] * 1000)


class Reader(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "trim8.txt"
        path.write_text(text)
        return path

    def test_reads(self):
        counts = ramp_counts([1.0] * 1022)
        path = self.write("histogram trim 8 hits_per_lsb 64\n" + "".join(f"{c} {n}\n" for c, n in enumerate(counts)))
        self.assertEqual(read_histogram(path), (8, 64, counts))

    def test_broken(self):
        lines = [f"{c} 64" for c in range(1024)]
        for text in ("", "histogram trim x hits_per_lsb 64\n" + "\n".join(lines),
                     "histogram trim 8 hits_per_lsb 64\n" + "\n".join(lines[:-1]),
                     "histogram trim 8 hits_per_lsb 64\n" + "\n".join(lines[:5] + ["6 64"] + lines[6:]),
                     "histogram trim 8 hits_per_lsb 64\n" + "\n".join(lines[:5] + ["5 -1"] + lines[6:])):
            with self.assertRaises(MeasureError):
                read_histogram(self.write(text))
        with self.assertRaises(MeasureError):
            read_histogram(Path(tempfile.mkdtemp()) / "none.txt")


if __name__ == "__main__":
    unittest.main()
