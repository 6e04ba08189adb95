import math
import unittest
from pathlib import Path

from measure import coupling
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


class CouplingTests(unittest.TestCase):
    def test_capacitance_from_current(self):
        current = 2 * math.pi * 1e6 * 3e-15
        self.assertAlmostEqual(coupling.capacitance_ff(current, 1e6), 3.0, places=9)
        self.assertAlmostEqual(coupling.capacitance_ff(current, 2e6), 1.5, places=9)

    def test_array_minus_bridge(self):
        array_ff, bridge_ff, coupling_ff = coupling.coupling(CASES / "coupling_tt.log", 1e6)
        self.assertAlmostEqual(array_ff, 36.3034, places=3)
        self.assertAlmostEqual(bridge_ff, 36.1888, places=3)
        self.assertAlmostEqual(coupling_ff, 0.1146, places=3)

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            coupling.coupling(CASES / "no_such.log", 1e6)

    def test_missing_current_fails(self):
        with self.assertRaises(MeasureError):
            coupling.coupling(CASES / "coupling_missing.log", 1e6)

    def test_garbled_current_fails(self):
        with self.assertRaises(MeasureError):
            coupling.coupling(CASES / "coupling_garbled.log", 1e6)

    def test_bad_frequency_fails(self):
        with self.assertRaises(MeasureError):
            coupling.capacitance_ff(1e-9, 0)


if __name__ == "__main__":
    unittest.main()
