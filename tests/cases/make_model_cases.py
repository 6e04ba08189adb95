#!/usr/bin/env python3
from pathlib import Path

# The drawn unit, a trim capacitor of 0.27 units, 9 fF of switch junctions, and a bridge sized for code 8
UNIT = 30.5
TRIM = 0.27 * UNIT
JUNCTIONS = 9.0
BRIDGE = (32 * UNIT + JUNCTIONS + 8 * TRIM) / 31


def array(extra_ff):
    """Parameters of an array with extra_ff more parasitic at dac_lsb than the bridge was sized for."""
    values = {f"c_unit{index}": UNIT for index in range(31)}
    values["c_sample"] = UNIT
    values.update({f"c_bit{bit}": UNIT * 2 ** bit for bit in range(5)})
    for code in range(16):
        values[f"bridge_ratio{code}"] = BRIDGE / (BRIDGE + 32 * UNIT + JUNCTIONS + extra_ff + code * TRIM)
    values["c_track"] = 32 * UNIT + 60 + BRIDGE
    values["c_top"] = values["c_track"] - BRIDGE * values["bridge_ratio8"]
    values.update({"c_hold": 400.0, "offset": 0.0, "noise_rms": 0.0, "temp_c": 25.0})
    return values


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, extra in (("nominal", 0.0), ("more_parasitic", UNIT), ("less_parasitic", -UNIT / 2)):
        lines = [f"{key} {value:.9g}\n" for key, value in array(extra).items()]
        (here / f"model_{name}.params").write_text("".join(lines))
