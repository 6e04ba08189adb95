import unittest
from pathlib import Path

from measure import stress
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


def placed():
    ports, devices = stress.parse_subckt((CASES / "stress_cell.spice").read_text(), "pair")
    return stress.instance_nodes("x1", ports, ["in", "out", "bias", "vdda", "0"], devices)


class ParseTests(unittest.TestCase):
    def test_reads_ports_and_kit_devices(self):
        ports, devices = stress.parse_subckt((CASES / "stress_cell.spice").read_text(), "pair")
        self.assertEqual(ports, ["in", "out", "bias", "vdda", "vss"])
        self.assertEqual([name for name, _, _ in devices], ["XM1", "XM2", "XC1", "D1"])
        self.assertEqual(devices[0], ("XM1", "nmos", ["out", "in", "mid", "vss"]))
        self.assertEqual(devices[2][1], "cap")
        self.assertEqual(devices[3], ("D1", "diode", ["mid", "vdda"]))

    def test_maps_ports_and_ground(self):
        devices = placed()
        self.assertEqual(devices[0], ("x1.XM1", "nmos", ["out", "in", "x1.mid", None]))
        self.assertEqual(stress.saved_nodes(devices), ["bias", "in", "out", "vdda", "x1.mid"])

    def test_missing_subckt_fails(self):
        with self.assertRaises(MeasureError):
            stress.parse_subckt((CASES / "stress_cell.spice").read_text(), "other")

    def test_wrong_connection_count_fails(self):
        ports, devices = stress.parse_subckt((CASES / "stress_cell.spice").read_text(), "pair")
        with self.assertRaises(MeasureError):
            stress.instance_nodes("x1", ports, ["in", "out"], devices)


class StressTests(unittest.TestCase):
    def test_largest_pair_of_one_device(self):
        table = read_table(CASES / "stress_table.txt")
        volts, pair, when = stress.device_stress(table, placed()[0])
        self.assertAlmostEqual(volts, 2.5)
        self.assertEqual(pair, "g-b")
        self.assertAlmostEqual(when, 2e-9)

    def test_drain_to_source_with_sign(self):
        table = read_table(CASES / "stress_table.txt")
        volts, pair, when = stress.device_stress(table, placed()[1])
        self.assertAlmostEqual(volts, 2.0)
        self.assertEqual(pair, "d-s")
        self.assertAlmostEqual(when, 1e-9)

    def test_worst_device_in_both_orders(self):
        table = read_table(CASES / "stress_table.txt")
        devices = placed()
        for order in (devices, devices[::-1]):
            volts, name, pair, _ = stress.worst_stress(table, order)
            self.assertAlmostEqual(volts, 2.5)
            self.assertEqual((name, pair), ("x1.XM1", "g-b"))

    def test_window_leaves_out_the_start(self):
        table = read_table(CASES / "stress_table.txt")
        volts, pair, when = stress.device_stress(table, placed()[1], start=1.5e-9)
        self.assertAlmostEqual(volts, 0.9)
        self.assertEqual(pair, "d-g")
        self.assertAlmostEqual(when, 2e-9)
        with self.assertRaises(MeasureError):
            stress.device_stress(table, placed()[1], start=5e-9)

    def test_ranked_largest_first(self):
        table = read_table(CASES / "stress_table.txt")
        ranked = stress.ranked_stress(table, placed()[:2])
        self.assertEqual([(name, pair) for _, name, pair, _ in ranked], [("x1.XM1", "g-b"), ("x1.XM2", "d-s")])
        self.assertEqual(ranked[0], stress.worst_stress(table, placed()[:2]))

    def test_over_supply(self):
        self.assertAlmostEqual(stress.over_supply(2.5, 1.8), 0.7)
        self.assertEqual(stress.over_supply(1.7, 1.8), 0.0)

    def test_missing_node_fails(self):
        table = read_table(CASES / "stress_table.txt")
        with self.assertRaises(MeasureError):
            stress.worst_stress(table, [("x2.XM1", "nmos", ["x2.gone", "in", None, None])])

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "stress_garbled.txt")

    def test_no_device_fails(self):
        table = read_table(CASES / "stress_table.txt")
        with self.assertRaises(MeasureError):
            stress.worst_stress(table, [])


class JunctionTests(unittest.TestCase):
    def test_nmos_drain_below_its_well(self):
        table = read_table(CASES / "stress_table.txt")
        volts, junction, when = stress.junction_forward(table, placed()[0])
        self.assertAlmostEqual(volts, 0.2)
        self.assertEqual(junction, "b-d")
        self.assertAlmostEqual(when, 1e-9)

    def test_pmos_never_forward(self):
        table = read_table(CASES / "stress_table.txt")
        volts, _, _ = stress.junction_forward(table, placed()[1])
        self.assertAlmostEqual(volts, 0.0)

    def test_well_diode_reverse(self):
        table = read_table(CASES / "stress_table.txt")
        volts, junction, when = stress.junction_forward(table, placed()[3])
        self.assertAlmostEqual(volts, -1.3)
        self.assertEqual(junction, "anode-cathode")
        self.assertAlmostEqual(when, 1e-9)

    def test_capacitor_has_none(self):
        table = read_table(CASES / "stress_table.txt")
        self.assertIsNone(stress.junction_forward(table, placed()[2]))

    def test_worst_junction_in_both_orders(self):
        table = read_table(CASES / "stress_table.txt")
        devices = placed()
        for order in (devices, devices[::-1]):
            volts, name, junction, _ = stress.worst_junction(table, order)
            self.assertAlmostEqual(volts, 0.2)
            self.assertEqual((name, junction), ("x1.XM1", "b-d"))

    def test_no_junction_fails(self):
        table = read_table(CASES / "stress_table.txt")
        with self.assertRaises(MeasureError):
            stress.worst_junction(table, [placed()[2]])

    def test_missing_node_fails(self):
        table = read_table(CASES / "stress_table.txt")
        with self.assertRaises(MeasureError):
            stress.junction_forward(table, ("x2.XM1", "pmos", ["x2.gone", "in", None, None]))


if __name__ == "__main__":
    unittest.main()
