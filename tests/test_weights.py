import sys
import unittest
from pathlib import Path

from measure import weights
from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import weights as bench  # noqa: E402

IDEAL_BITS = [1.0, 2.0, 4.0, 8.0, 16.0]


class ArithmeticTests(unittest.TestCase):
    def test_sampling_gain(self):
        self.assertAlmostEqual(weights.sampling_gain(0.01, -0.19, 0.9, 1.125), 0.2 / 0.225)
        self.assertAlmostEqual(weights.sampling_gain(0.01, 0.01, 0.9, 1.125, added=0.2), 0.2 / 0.225)

    def test_gain_of_swapped_inputs_fails(self):
        with self.assertRaises(MeasureError):
            weights.sampling_gain(0.01, -0.19, 1.125, 0.9)
        with self.assertRaises(MeasureError):
            weights.sampling_gain(0.01, -0.19, 0.9, 0.9)

    def test_unit_in_lsb(self):
        self.assertAlmostEqual(weights.in_lsb(0.9 * 1.8 / 32, 0.9, 1.8), 32)

    def test_inl_of_one_wide_unit(self):
        units = [32.0] * 31
        units[0] = 33.0
        inl = weights.endpoint_inl(units)
        self.assertEqual(len(inl), 32)
        self.assertAlmostEqual(inl[1], 33 - 993 / 31)
        self.assertAlmostEqual(inl[31], 0)
        self.assertAlmostEqual(weights.worst(inl), 33 - 993 / 31)

    def test_inl_of_one_narrow_unit(self):
        units = [32.0] * 31
        units[30] = 31.0
        inl = weights.endpoint_inl(units)
        self.assertAlmostEqual(inl[30], 960 - 30 * 991 / 31)
        self.assertGreater(inl[30], 0)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(weights.worst([0.3, -0.7]), 0.7)
        self.assertAlmostEqual(weights.worst([-0.7, 0.3]), 0.7)
        self.assertAlmostEqual(weights.worst([0.7, -0.3]), 0.7)

    def test_ideal_steps(self):
        self.assertEqual(weights.boundary_steps([32.0] * 31, IDEAL_BITS), [1.0] * 31)
        self.assertAlmostEqual(weights.step_error([32.0] * 31, IDEAL_BITS), 0)

    def test_wide_lsb_segment_narrows_every_step(self):
        bits = [1.01 * bit for bit in IDEAL_BITS]
        self.assertAlmostEqual(weights.boundary_steps([32.0] * 31, bits)[12], 0.69)
        self.assertAlmostEqual(weights.step_error([32.0] * 31, bits), 0.31)

    def test_step_error_in_both_orders(self):
        units = [32.0] * 31
        units[3], units[20] = 32.4, 31.3
        self.assertAlmostEqual(weights.step_error(units, IDEAL_BITS), 0.7)
        units[3], units[20] = 31.3, 32.4
        self.assertAlmostEqual(weights.step_error(units, IDEAL_BITS), 0.7)
        self.assertAlmostEqual(weights.boundary_steps(units, IDEAL_BITS)[20], 1.4)

    def test_bridge_coupling(self):
        self.assertAlmostEqual(weights.bridge_coupling([0.003, 0.0011, -0.002], [0.1, 0.05, -0.08]), 0.0021 / 0.07)
        with self.assertRaises(MeasureError):
            weights.bridge_coupling([0.1, 0.2], [0.01, 0.02])
        with self.assertRaises(MeasureError):
            weights.bridge_coupling([0.001], [-0.03])
        with self.assertRaises(MeasureError):
            weights.bridge_coupling([0.001, 0.002], [0.03])

    def test_sample_unit(self):
        self.assertAlmostEqual(weights.sample_unit([32.0] * 31), 32)
        self.assertAlmostEqual(weights.sample_unit([32.0] * 30 + [30.0]), 34)

    def test_missing_weights_fail(self):
        with self.assertRaises(MeasureError):
            weights.endpoint_inl([32.0] * 30)
        with self.assertRaises(MeasureError):
            weights.boundary_steps([32.0] * 31, IDEAL_BITS[:4])
        with self.assertRaises(MeasureError):
            weights.sample_unit([32.0] * 32)
        with self.assertRaises(MeasureError):
            weights.worst([])


class BenchTests(unittest.TestCase):
    """Tables written by cases/weights_cases.py from a charge-conserving model of the array."""

    def extract(self, name):
        return bench.extract(read_table(CASES / f"weights_{name}.txt"), bench.plan(1.8))

    def test_ideal_array(self):
        found = self.extract("ideal")
        for weight in found.units:
            self.assertAlmostEqual(weight, 32, places=6)
        for weight, ideal in zip(found.bits, IDEAL_BITS):
            self.assertAlmostEqual(weight, ideal, places=6)
        self.assertAlmostEqual(weights.sample_unit(found.units), 32, places=5)
        self.assertAlmostEqual(found.bridge_ratio, 1 / 32, places=8)
        self.assertAlmostEqual(weights.step_error(found.units, found.bits), 0, places=6)

    def test_segment_at_every_code(self):
        # Two-node array with unit 1, trim unit 0.25 and 2 units on dac_lsb, bridge (32 + 2 + 8 * 0.25) / 31:
        # the LSB segment weighs 992 bridge / lsb node total, 31 at code 8 and 32.763 at code 0. The LSB in
        # volts is taken at code 8, which leaves an error of a few thousandths.
        found = self.extract("ideal")
        bridge = 36 / 31
        for code, weight in enumerate(found.segments):
            self.assertAlmostEqual(weight, 992 * bridge / (bridge + 34 + 0.25 * code), delta=0.005, msg=f"code {code}")

    def test_wide_unit_gives_inl(self):
        found = self.extract("skewed")
        self.assertAlmostEqual(found.units[7] - found.units[6], 0.32, delta=0.002)
        inl = weights.endpoint_inl(found.units)
        self.assertAlmostEqual(inl[8], 0.32 * 1024 / 32.01 / 32 * 23 / 31, places=4)
        self.assertAlmostEqual(weights.worst(inl), inl[8])

    def test_swapped_plate_fails(self):
        # dac_top and dac_lsb mirrored about vmid, as if every plate moved the wrong way
        table = read_table(CASES / "weights_ideal.txt")
        table["v(xdut.dac_top)"] = [1.8 - volts for volts in table["v(xdut.dac_top)"]]
        with self.assertRaises(MeasureError):
            bench.extract(table, bench.plan(1.8))

    def test_missing_vector_fails(self):
        table = read_table(CASES / "weights_ideal.txt")
        del table["v(xdut.dac_lsb)"]
        with self.assertRaises(MeasureError):
            bench.extract(table, bench.plan(1.8))

    def test_short_run_fails(self):
        table = read_table(CASES / "weights_ideal.txt")
        keep = sum(time < 5e-6 for time in table["time"])
        table = {name: values[:keep] for name, values in table.items()}
        with self.assertRaises(MeasureError):
            bench.extract(table, bench.plan(1.8))

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "weights_garbled.txt")


if __name__ == "__main__":
    unittest.main()
