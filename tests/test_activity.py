import unittest
from pathlib import Path

from measure.activity import activity
from measure.waveform import MeasureError, column, read_table

CASES = Path(__file__).parent / "cases"
NS = 1e-9


class ActivityTests(unittest.TestCase):
    def setUp(self):
        self.table = read_table(CASES / "activity_nodes.txt")
        self.time = column(self.table, "time")

    def measure(self, name, start=5 * NS, stop=95 * NS):
        return activity(self.time, column(self.table, name), 1.8, start, stop)

    def test_clock(self):
        toggles, duty = self.measure("clk")
        self.assertEqual(toggles, 18)
        self.assertAlmostEqual(duty, 0.5, places=9)

    def test_ringing_edge_counts_once(self):
        # half-supply crossings at 30.9, 31.5, 32.1 and 70.5 ns
        toggles, duty = self.measure("data")
        self.assertEqual(toggles, 2)
        self.assertAlmostEqual(duty, 39 / 90, places=9)

    def test_part_of_the_run(self):
        self.assertEqual(self.measure("data", stop=50 * NS)[0], 1)
        toggles, duty = self.measure("clk", start=40 * NS, stop=60 * NS)
        self.assertEqual(toggles, 4)
        self.assertAlmostEqual(duty, 0.5, places=9)

    def test_node_held_at_half_supply_fails(self):
        with self.assertRaises(MeasureError):
            self.measure("stuck")
        self.assertEqual(self.measure("stuck", stop=45 * NS)[0], 0)

    def test_window_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            self.measure("clk", stop=120 * NS)

    def test_missing_node_fails(self):
        with self.assertRaises(MeasureError):
            self.measure("valid")

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "activity_garbled.txt")


if __name__ == "__main__":
    unittest.main()
