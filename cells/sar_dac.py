#!/usr/bin/env python3
import math
import sys
from pathlib import Path

# Kit MIM at nominal: 2 fF/um2 of area and 0.19 fF/um of perimeter
AREA_FF = 2.0
PERIMETER_FF = 0.19

HALF_SIDE = 2.58         # half of a 30.5 fF unit, the one shape of every MSB and LSB unit
TRIM_RATIO = 0.27
BRIDGE_RATIO_FACTOR = 1.045  # bridge perimeter-to-area ratio over the half unit's
MAX_BAR_LENGTH = 1068  # in 10 nm, the room between the shield and the outer dummy ring (MiM spacing)
# Fitted term of Cx_nom, set from the boundary run on the extracted array at tt so that the untrimmed
# step lands near 1 LSB (1.00 with this value). It is no wire estimate, since the extraction of the
# array alone puts 42 fF from dac_lsb to ground.
LSB_FIT_FF = 33.0
SWITCH_JUNCTION_FF = 10.0  # trim switches and the lsb reset switch, from their netlists


def capacitance_ff(side, length=None):
    length = side if length is None else length
    return AREA_FF * side * length + PERIMETER_FF * 2 * (side + length)


# the drawn array snaps sizes to 0.01 um, so the schematic uses the same grid
def side_um(target_ff):
    exact = (-PERIMETER_FF * 4 + math.sqrt((PERIMETER_FF * 4) ** 2 + 4 * AREA_FF * target_ff)) / (2 * AREA_FF)
    return min((round(exact, 2) + step for step in (-0.01, 0.0, 0.01)), key=lambda side: abs(capacitance_ff(side) - target_ff))


half_side = HALF_SIDE
unit = 2 * capacitance_ff(half_side)
trim_side = side_um(TRIM_RATIO * unit)
trim = capacitance_ff(trim_side)
trim_half_side = side_um(trim / 2)
extra_nominal = LSB_FIT_FF + SWITCH_JUNCTION_FF + 8 * trim
bridge_target = (32 * unit + extra_nominal) / 31


# The bridge is a bar, so that the cap corners, which move the perimeter term far more than the area
# term, scale it like the units. Its ratio is set 4.5 % above the half unit's from boundary runs on
# the extracted array. At exactly the half unit's ratio the mean step was 1.09 at ss_cold and 0.91
# at ff_hot, and at this ratio it is 1.03 and 0.98.
def bar_um(target_ff, ratio):
    shapes = [(width / 100, length / 100) for width in range(140, 261) for length in range(800, MAX_BAR_LENGTH + 1)]
    return min(shapes, key=lambda shape: 3 * abs(capacitance_ff(*shape) / target_ff - 1)
               + abs(2 * (shape[0] + shape[1]) / (shape[0] * shape[1]) / ratio - 1))


half_ratio = 4 / half_side
bridge_width, bridge_length = bar_um(bridge_target, half_ratio * BRIDGE_RATIO_FACTOR)
bridge = capacitance_ff(bridge_width, bridge_length)

if "--sizes" in sys.argv:
    for name in ("half_side", "trim_side", "trim_half_side", "bridge_width", "bridge_length"):
        print(f"{name} {globals()[name]:.2f}")
    sys.exit()

ports = ["top", "lsb", *[f"bm{i}" for i in range(30, -1, -1)], "bsmp", *[f"bl{i}" for i in range(4, -1, -1)],
         *[f"bt{i}" for i in range(3, -1, -1)], "vss"]
lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by sar_dac.py beside it. Edit the script, not this file.} -400 -200 0 0 0.4 0.4 {}"]

for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index} lab={port}}}")

count = 0


def capacitor(x, y, top, bottom, side, note=None, length=None):
    global count
    count += 1
    length = side if length is None else length
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{count} model=cap_mim_m3_1 W={side} L={length} MF=1 spiceprefix=X}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{count}t lab={top}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{count}b lab={bottom}}}")
    if note:
        lines.append(f"T {{{note}}} {x + 30} {y - 10} 0 0 0.2 0.2 {{}}")


# MSB UNITS AND SAMPLE-ONLY UNIT
lines.append("T {MSB units, each as two halves mirrored through the array's centre} 0 -120 0 0 0.4 0.4 {}")
for i in range(31):
    for half in range(2):
        capacitor(100 * (2 * i + half), 0, "top", f"bm{i}", half_side,
                  f"half of a {2 * capacitance_ff(half_side):.1f} fF unit, top plate on dac_top" if i == 0 and half == 0 else None)
for half in range(2):
    capacitor(100 * (62 + half), 0, "top", "bsmp", half_side, "sample-only unit keeps the gain at 32 Cu" if half == 0 else None)

# BRIDGE
lines.append("T {Bridge} 0 180 0 0 0.4 0.4 {}")
capacitor(0, 300, "top", "lsb", bridge_width,
          f"bar of (32 Cu + {extra_nominal:.1f} fF)/31 = {bridge:.2f} fF, perimeter over area {2 * (bridge_width + bridge_length) / (bridge_width * bridge_length):.2f} /um "
          f"to track the half units ({half_ratio:.2f} /um), bottom plate on dac_lsb so its substrate parasitic only adds to Cx",
          bridge_length)

# LSB SEGMENT
lines.append("T {LSB segment, every bit and the dummy as half units in mirrored pairs} 0 480 0 0 0.4 0.4 {}")
position = 0
for bit in range(4, -1, -1):
    for copy in range(2 ** (bit + 1)):
        capacitor(100 * position, 600, "lsb", f"bl{bit}", half_side, f"bit {bit}, {2 ** bit} units as {2 ** (bit + 1)} halves" if copy == 0 else None)
        position += 1
for half in range(2):
    capacitor(100 * position, 600, "lsb", "vss", half_side, "dummy unit as two halves" if half == 0 else None)
    position += 1

# TRIM ARRAY
lines.append("T {Trim array} 0 780 0 0 0.4 0.4 {}")
position = 0
for bit in range(3, 0, -1):
    for copy in range(2 ** bit):
        capacitor(100 * position, 900, "lsb", f"bt{bit}", trim_side,
                  f"{trim:.2f} fF ({trim / unit:.3f} Cu), about 0.24 LSB a step" if position == 0 else None)
        position += 1
for half in range(2):
    capacitor(100 * position, 900, "lsb", "bt0", trim_half_side, "bt0 as two halves, mirrored in the array" if half == 0 else None)
    position += 1

Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch")).write_text("\n".join(lines) + "\n")
