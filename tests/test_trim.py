import unittest

from measure.trim import best_code, monotonic
from measure.waveform import MeasureError


def sweep(gain=0.24, offset=-0.5):
    """Every boundary step is 1 + offset + gain (code - 8) LSB, with a spread across boundaries."""
    return {code: [1 + offset + gain * (code - 8) + 0.01 * (boundary % 3) for boundary in range(31)]
            for code in range(16)}


class TrimTests(unittest.TestCase):
    def test_best_code(self):
        code, error = best_code(sweep())
        self.assertEqual(code, 10)
        self.assertAlmostEqual(error, 0.02)

    def test_best_code_follows_the_sign(self):
        self.assertEqual(best_code(sweep(offset=0.5))[0], 6)
        self.assertEqual(best_code(sweep(offset=-0.5))[0], 10)

    def test_best_code_in_both_orders(self):
        steps = {3: [1.2, 0.9], 4: [1.05, 1.1]}
        for order in (steps, dict(reversed(list(steps.items())))):
            code, error = best_code(order)
            self.assertEqual(code, 4)
            self.assertAlmostEqual(error, 0.1)

    def test_monotonic(self):
        self.assertTrue(monotonic(sweep()))
        self.assertTrue(monotonic(sweep(gain=-0.24)))
        bent = sweep()
        bent[5][7] = bent[9][7]
        self.assertFalse(monotonic(bent))

    def test_missing_input_fails(self):
        with self.assertRaises(MeasureError):
            best_code({})
        with self.assertRaises(MeasureError):
            best_code({8: []})
        with self.assertRaises(MeasureError):
            monotonic({8: [1.0]})
        with self.assertRaises(MeasureError):
            monotonic({7: [1.0, 1.1], 8: [1.0]})


if __name__ == "__main__":
    unittest.main()
