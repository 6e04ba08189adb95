#!/usr/bin/env python3
import math
import sys
from pathlib import Path

# Kit MIM: C = 2 fF/um2 x (W + 0.15)(L + 0.15) at nominal
AREA_FF = 2.0
EDGE_UM = 0.15

UNIT_FF = 30.0
TRIM_RATIO = 0.27
LSB_WIRE_FF = 33.0       # parasitic on dac_lsb in the extracted array, with its drivers (boundary run at tt)
SWITCH_JUNCTION_FF = 10.0  # trim switches and the lsb reset switch, from their netlists


# the drawn array snaps sizes to 0.01 um, so the schematic uses the same grid
def side_um(capacitance_ff):
    return round(math.sqrt(capacitance_ff / AREA_FF) - EDGE_UM, 2)


def capacitance_ff(side):
    return AREA_FF * (side + EDGE_UM) ** 2


unit_side = side_um(UNIT_FF)
trim_side = side_um(TRIM_RATIO * UNIT_FF)
unit = capacitance_ff(unit_side)
trim = capacitance_ff(trim_side)
extra_nominal = LSB_WIRE_FF + SWITCH_JUNCTION_FF + 8 * trim
bridge_side = side_um((32 * unit + extra_nominal) / 31)

ports = ["top", "lsb", *[f"bm{i}" for i in range(30, -1, -1)], "bsmp", *[f"bl{i}" for i in range(4, -1, -1)],
         *[f"bt{i}" for i in range(3, -1, -1)], "vss"]
lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by sar_dac.py beside it. Edit the script, not this file.} -400 -200 0 0 0.4 0.4 {}"]

for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index} lab={port}}}")

count = 0


def capacitor(x, y, top, bottom, side, note=None):
    global count
    count += 1
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{count} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{count}t lab={top}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{count}b lab={bottom}}}")
    if note:
        lines.append(f"T {{{note}}} {x + 30} {y - 10} 0 0 0.2 0.2 {{}}")


# MSB UNITS AND SAMPLE-ONLY UNIT
lines.append("T {MSB units} 0 -120 0 0 0.4 0.4 {}")
for i in range(31):
    capacitor(100 * i, 0, "top", f"bm{i}", unit_side, f"{unit:.1f} fF unit, top plate on dac_top" if i == 0 else None)
capacitor(3100, 0, "top", "bsmp", unit_side, "sample-only unit keeps the gain at 32 Cu")

# BRIDGE
lines.append("T {Bridge} 0 180 0 0 0.4 0.4 {}")
capacitor(0, 300, "top", "lsb", bridge_side,
          f"one rectangle of (32 Cu + {extra_nominal:.1f} fF)/31 = {capacitance_ff(bridge_side):.2f} fF, bottom plate on dac_lsb")

# LSB SEGMENT
lines.append("T {LSB segment} 0 480 0 0 0.4 0.4 {}")
position = 0
for bit in range(4, -1, -1):
    for copy in range(2 ** bit):
        capacitor(100 * position, 600, "lsb", f"bl{bit}", unit_side, f"bit {bit}, {2 ** bit} units" if copy == 0 else None)
        position += 1
capacitor(100 * position, 600, "lsb", "vss", unit_side, "dummy unit")

# TRIM ARRAY
lines.append("T {Trim array} 0 780 0 0 0.4 0.4 {}")
position = 0
for bit in range(3, -1, -1):
    for copy in range(2 ** bit):
        capacitor(100 * position, 900, "lsb", f"bt{bit}", trim_side,
                  f"{trim:.2f} fF ({TRIM_RATIO} Cu), about 0.24 LSB a step" if position == 0 else None)
        position += 1

Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch")).write_text("\n".join(lines) + "\n")
