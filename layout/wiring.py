import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_FF = 30.5           # one MSB unit at nominal, two halves of 2.58 um
LSB_PER_FF = 32 / UNIT_FF

source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/sar_dac.spice")
if not source.exists():
    sys.exit(f"wiring: {source} is missing, run signoff extract signoff/sar_dac.toml sar_dac")

# PARASITICS BY NET PAIR
pairs = defaultdict(float)
for line in source.read_text().splitlines():
    match = re.match(r"C\S*\s+(\S+)\s+(\S+)\s+(\S+)", line)
    if match:
        first, second, value = match.groups()
        pairs[frozenset((first, second))] += float(value) * 1e15
if not pairs:
    sys.exit(f"wiring: no capacitor in {source}")


def total(net, exclude=()):
    return sum(value for key, value in pairs.items() if net in key and not key & set(exclude))


# MSB BOTTOM PLATES TO DAC_TOP
units = [f"bm{i}" for i in range(31)]
wiring = [pairs[frozenset((unit, "top"))] for unit in units]
bsmp = pairs[frozenset(("bsmp", "top"))]
mean = sum(wiring) / len(wiring)
for unit, value in zip(units, wiring):
    print(f"{unit:5s} {value:.3f} fF")
print(f"bsmp  {bsmp:.3f} fF")
print(f"unit_wiring_ff min {min(wiring):.3f} max {max(wiring):.3f} spread {max(wiring) - min(wiring):.3f}")

# End-point fit over the 31 thermometer levels
errors = [sum(wiring[:level]) - level * mean for level in range(1, 32)]
worst = max(range(31), key=lambda index: abs(errors[index]))
print(f"level_error_ff worst {errors[worst]:.3f} at level {worst + 1} ({errors[worst] * LSB_PER_FF:.3f} LSB)")

# LSB BOTTOM PLATES, PER HALF UNIT
for bit in range(4, -1, -1):
    halves = 2 ** (bit + 1)
    print(f"bl{bit}   to top {pairs[frozenset((f'bl{bit}', 'top'))] / halves:.4f} fF, "
          f"wiring to lsb {pairs[frozenset((f'bl{bit}', 'lsb'))] / halves:.3f} fF a half")

# NODE TOTALS
print(f"lsb_total_ff {total('lsb'):.2f} (to top {pairs[frozenset(('lsb', 'top'))]:.2f}, "
      f"to ground {total('lsb', exclude=['top'] + [f'bl{bit}' for bit in range(5)] + [f'bt{bit}' for bit in range(4)]):.2f})")
print(f"top_total_ff {total('top'):.2f} (to ground {pairs[frozenset(('top', 'vss'))] + pairs[frozenset(('top', 'untied_substrate'))]:.2f})")
