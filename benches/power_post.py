import os
import sys
from pathlib import Path

import simulate  # noqa: F401  puts the project's root on the path
from measure.power import average_power
from measure.waveform import MeasureError, read_table

PERIOD = 1 / 1.2e6
START = 14 * PERIOD  # one whole conversion after the first sampling instant
STOP = START + 24 * PERIOD  # two whole conversions

vdd = float(os.environ["SIGNOFF_VDD"])
try:
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "power.txt")
    analog = average_power(table, {"i(vvdda)": vdd}, START, STOP)
    reference = average_power(table, {"i(vvref)": vdd}, START, STOP)
    logic = average_power(table, {"i(vvddd)": vdd}, START, STOP)
except MeasureError as problem:
    sys.exit(f"power: {problem}")

print(f"analog_uw = {analog * 1e6:.4f}")
print(f"reference_uw = {reference * 1e6:.4f}")
print(f"interface_uw = {logic * 1e6:.4f}")
