import math
import tempfile
import unittest
from pathlib import Path

from measure.model_params import (BOLTZMANN, OFFSET_INPUT_LSB, OFFSET_UNITS, BlockResults, input_offset_lsb,
                                  ktc_capacitance_ff, parameters, read, write)
from measure.waveform import MeasureError

# An array with every capacitance different, in fF
UNITS = [30.0 + 0.05 * index for index in range(31)]
SAMPLE = 30.4
BITS = [30.2 * 2 ** bit for bit in range(5)]
RATIOS = [0.0340 - 0.0001 * code for code in range(16)]
TOP = 1100.0
HOLD = 480.0
TEMP = 25.0
VREF = 1.8
TOP_OFFSET = 0.35e-3  # V on dac_top


def blocks(**changes):
    """What the block runs would read on the array above."""
    sampled = sum(UNITS) + SAMPLE
    lsb = sampled / 1024
    noise = {name: math.sqrt(BOLTZMANN * (TEMP + 273.15) / (capacitance * 1e-15)) * 1e6
             for name, capacitance in (("top", TOP), ("hold", HOLD))}

    # first trial of the charge offset run: the trial plates' charge, less the sampled input, over dac_top
    trial = (sum(UNITS[:OFFSET_UNITS]) * VREF - sampled * OFFSET_INPUT_LSB * VREF / 1024) / TOP
    values = dict(units=[unit / lsb for unit in UNITS], bits=[bit * RATIOS[8] / lsb for bit in BITS],
                  segments=[sum(BITS) * ratio / lsb for ratio in RATIOS], bridge_ratio=RATIOS[8],
                  gain=sampled / TOP, offset_mv=-2.5, noise_mv=0.3,
                  top_uv=noise["top"], hold_uv=noise["hold"], temp_c=TEMP,
                  held_mv=(trial + TOP_OFFSET) * 1e3, vref=VREF)
    values.update(changes)
    return BlockResults(**values)


class Parameters(unittest.TestCase):
    def test_array_comes_back(self):
        values = parameters(blocks())
        expected = {"c_sample": SAMPLE, "c_top": TOP, "c_track": TOP, "c_hold": HOLD,
                    **{f"c_unit{index}": unit for index, unit in enumerate(UNITS)},
                    **{f"c_bit{bit}": value for bit, value in enumerate(BITS)}}
        for name, capacitance in expected.items():
            self.assertAlmostEqual(values[name], capacitance, delta=1e-6 * capacitance, msg=name)
        for code, ratio in enumerate(RATIOS):
            self.assertAlmostEqual(values[f"bridge_ratio{code}"], ratio, delta=1e-12)
        self.assertAlmostEqual(values["offset"], -2.5e-3, places=12)
        self.assertAlmostEqual(values["noise_rms"], 0.3e-3, places=12)

    def test_noise_sets_scale(self):
        # twice the kT/C noise is a quarter of every capacitance
        base = parameters(blocks())
        noisier = parameters(blocks(top_uv=2 * blocks().top_uv))
        for name in ("c_top", "c_unit5", "c_bit3", "c_sample"):
            self.assertAlmostEqual(noisier[name], base[name] / 4, delta=1e-9, msg=name)

    def test_charge_offset_comes_back(self):
        values = parameters(blocks())
        self.assertAlmostEqual(values["top_offset"], TOP_OFFSET, delta=1e-9)
        sampled = sum(UNITS) + SAMPLE
        self.assertAlmostEqual(input_offset_lsb(values, VREF), TOP_OFFSET * TOP / sampled * 1024 / VREF, delta=1e-9)

    def test_no_charge_offset(self):
        # a first trial that the weights predict exactly leaves no offset, whatever the array's unit weights
        held = blocks().held_mv - TOP_OFFSET * 1e3
        self.assertAlmostEqual(parameters(blocks(held_mv=held))["top_offset"], 0.0, delta=1e-9)

    def test_charge_offset_not_run(self):
        self.assertEqual(parameters(blocks(held_mv=None))["top_offset"], 0.0)

    def test_file_round_trip(self):
        values = parameters(blocks())
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            write(values, path)
            again = read(path)
        self.assertEqual(sorted(again), sorted(values))
        self.assertAlmostEqual(input_offset_lsb(again, VREF), input_offset_lsb(values, VREF), delta=1e-6)

    def test_ktc(self):
        self.assertAlmostEqual(ktc_capacitance_ff(64.2, 25.0), 1000, delta=2)

    def test_missing_or_garbled(self):
        segments = blocks().segments
        for changes in ({"units": UNITS[:30]}, {"bits": BITS[:4]}, {"segments": segments[:15]},
                        {"segments": segments[:8] + [-1.0] + segments[9:]}, {"bridge_ratio": 1.2},
                        {"gain": 1.1}, {"top_uv": 0.0}, {"bits": [1.0, -2.0, 4.0, 8.0, 16.0]},
                        {"vref": 0.0}):
            with self.assertRaises(MeasureError, msg=str(changes)):
                parameters(blocks(**changes))


if __name__ == "__main__":
    unittest.main()
