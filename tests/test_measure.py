import unittest
from pathlib import Path

from measure import boundary, codes, power, timing
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


class CodeTests(unittest.TestCase):
    def test_ideal_code(self):
        self.assertEqual(codes.ideal_code(1.8 * 8.5 / 1024, 1.8), 8)
        self.assertEqual(codes.ideal_code(1.8 * 1015.5 / 1024, 1.8), 1015)
        self.assertEqual(codes.ideal_code(1.8, 1.8), 1023)
        self.assertEqual(codes.ideal_code(-0.01, 1.8), 0)

    def test_level_inputs_are_code_centres(self):
        inputs = codes.level_inputs(1.8)
        self.assertAlmostEqual(inputs[0], 1.8 * 8.5 / 1024, places=12)
        self.assertAlmostEqual(inputs[-1], 1.8 * 1015.5 / 1024, places=12)
        self.assertEqual([codes.ideal_code(volts, 1.8) for volts in inputs], codes.DC_LEVELS)

    def test_reads_codes_at_valid(self):
        table = read_table(CASES / "codes_two.txt")
        self.assertEqual(codes.read_codes(table, 1.8), [5, 1018])

    def test_garbled_bit_fails(self):
        table = read_table(CASES / "codes_garbled.txt")
        with self.assertRaises(MeasureError):
            codes.read_codes(table, 1.8)

    def test_no_valid_fails(self):
        table = read_table(CASES / "codes_no_valid.txt")
        with self.assertRaises(MeasureError):
            codes.read_codes(table, 1.8)

    def test_worst_error_in_both_orders(self):
        self.assertEqual(codes.worst_error([10, 20], [9, 23]), 3)
        self.assertEqual(codes.worst_error([20, 10], [23, 9]), 3)
        self.assertEqual(codes.errors([10, 20], [9, 23]), [1, -3])

    def test_missing_levels_fail(self):
        with self.assertRaises(MeasureError):
            codes.worst_error([10], [10, 11])
        with self.assertRaises(MeasureError):
            codes.worst_error([], [])

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "absent.txt")


def ideal_dac(lsb=1e-3, bump=None):
    volts = {code: 0.5 + lsb * code for code in boundary.boundary_codes()}
    if bump:
        code, extra = bump
        for other in volts:
            if other >= code:
                volts[other] += extra * lsb
    return volts


class BoundaryTests(unittest.TestCase):
    def test_ideal_steps(self):
        steps = boundary.steps(ideal_dac())
        self.assertEqual(len(steps), 31)
        self.assertAlmostEqual(boundary.worst_step_error(steps), 0, places=9)

    def test_wide_step_is_found(self):
        # a step of 1.5 LSB at code 512 and the end-point line moved by it
        volts = ideal_dac(bump=(512, 0.5))
        steps = boundary.steps(volts)
        lsb = (volts[1023] - volts[0]) / 1023
        self.assertAlmostEqual(steps[15], 1.5e-3 / lsb, places=9)
        self.assertAlmostEqual(boundary.worst_step_error(steps), abs(1.5e-3 / lsb - 1), places=9)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(boundary.worst_step_error([1.2, 0.7]), 0.3)
        self.assertAlmostEqual(boundary.worst_step_error([0.7, 1.2]), 0.3)

    def test_half_scale_steps_are_not_one(self):
        volts = ideal_dac()
        for k in range(1, 32):
            volts[32 * k] = volts[32 * k - 1] + 0.5e-3
        self.assertGreater(boundary.worst_step_error(boundary.steps(volts)), 0.4)

    def test_falling_dac_fails(self):
        volts = {code: -value for code, value in ideal_dac().items()}
        with self.assertRaises(MeasureError):
            boundary.steps(volts)

    def test_missing_code_fails(self):
        volts = ideal_dac()
        del volts[511]
        with self.assertRaises(MeasureError):
            boundary.steps(volts)


class PowerTests(unittest.TestCase):
    def test_step_current(self):
        table = read_table(CASES / "power_step.txt")
        self.assertAlmostEqual(power.average_power(table, {"i(vvdda)": 1.8}, 0, 1e-5), 3.6e-6, delta=1e-11)
        self.assertAlmostEqual(power.average_power(table, {"i(vvdda)": 1.8}, 0, 5e-6), 1.8e-6, delta=1e-11)
        self.assertAlmostEqual(power.average_power(table, {"i(vvdda)": 1.8}, 5.000001e-6, 1e-5), 5.4e-6, delta=1e-11)

    def test_reference_kept_apart(self):
        table = read_table(CASES / "power_step.txt")
        both = power.average_power(table, {"i(vvdda)": 1.8, "i(vvref)": 1.8}, 0, 1e-5)
        self.assertAlmostEqual(both, 3.6e-6 + 9e-6, delta=1e-11)

    def test_window_outside_run_fails(self):
        table = read_table(CASES / "power_step.txt")
        with self.assertRaises(MeasureError):
            power.average_power(table, {"i(vvdda)": 1.8}, 0, 2e-5)

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "power_garbled.txt")

    def test_missing_vector_fails(self):
        table = read_table(CASES / "power_step.txt")
        with self.assertRaises(MeasureError):
            power.average_power(table, {"i(vvddx)": 1.8}, 0, 1e-5)


class TimingTests(unittest.TestCase):
    def test_nearest_edge_either_side(self):
        found = timing.nearest([10.0, 20.0], [9.5, 20.25, 40.0])
        self.assertAlmostEqual(found[0], -0.5)
        self.assertAlmostEqual(found[1], 0.25)

    def test_no_edges_fail(self):
        with self.assertRaises(MeasureError):
            timing.nearest([], [1.0])
        with self.assertRaises(MeasureError):
            timing.nearest([1.0], [])


if __name__ == "__main__":
    unittest.main()
