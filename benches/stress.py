import math
import sys
from pathlib import Path

from simulate import ROOT, Corner, deck_head, macro_drive, macro_transient, run
from measure.stress import (instance_nodes, logical_lines, over_supply, parse_subckt, ranked_junctions, ranked_stress,
                            saved_nodes, split_instance)
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, read_table

PERIOD = 1 / 1.2e6
CONVERSION = 12 * PERIOD
LATENCY = 1.8e-9  # clock edge to the fall of rst
EDGE = 2e-9
CHECKED = ("sar_boot", "sar_drv", "sar_topsw")
RELEASE = 0.5 * PERIOD  # the controller's outputs are undefined until reset is released, so the check starts here

corner = Corner()
vdd = corner.vdd

# INPUT SCHEDULE
# Full-scale steps both ways, 1 ns after a sampling instant and 5 ns after tracking starts, where the
# bootstrap and the plates move most, first within the range and then to 0.1 V beyond each rail.
first_sample = 2 * PERIOD
instants = [first_sample + index * CONVERSION + LATENCY for index in range(5)]
over, under = vdd + 0.1, -0.1
steps = [(instants[0] + 1e-9, 0.0, vdd), (instants[1] - 2 * PERIOD + 5e-9, vdd, 0.0),
         (instants[2] - 2 * PERIOD + 5e-9, 0.0, vdd), (instants[2] + 1e-9, vdd, 0.0),
         (instants[3] - 2 * PERIOD + 5e-9, 0.0, over), (instants[3] + 1e-9, over, under),
         (instants[4] - 2 * PERIOD + 5e-9, under, over), (instants[4] + 1e-9, over, under)]
points = [(0.0, 0.0)]
for start, before, after in steps:
    points += [(start, before), (start + EDGE, after)]
stop = instants[-1] + CONVERSION - 2 * PERIOD
pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)

# DEVICES AND THEIR NODES
# Nets of sar_analog resolve to the nodes of stoat_sar and then to this deck's own, where vss is ground.
def ports_of(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise MeasureError(f"no subcircuit {name}")


try:
    analog = logical_lines((ROOT / "spice" / "sar_analog.spice").read_text())
    top = logical_lines((ROOT / "spice" / "stoat_sar.spice").read_text())
    cells = Path(corner.netlist).read_text()
    code_pins = [f"code{bit}" for bit in range(9, -1, -1)]
    deck_nets = ["vin", "vref", "vdda", "vddd", "0", "ibias", "clk", "rst_n", "trim3", "0", "0", "0", *code_pins,
                 "valid"]
    top_map = dict(zip(ports_of(top, "stoat_sar"), deck_nets))
    macro = next(split_instance(line) for line in top if line.split()[-1] == "sar_analog")
    analog_map = {port: top_map.get(net, f"xdut.{net}") for port, net in zip(ports_of(analog, "sar_analog"), macro[1])}
    devices = []
    for line in analog:
        if line.split()[-1] in CHECKED:
            name, nets, cell = split_instance(line)
            ports, inside = parse_subckt(cells, cell)
            connections = [analog_map.get(net, f"xdut.xana.{net}") for net in nets]
            devices += instance_nodes(f"xdut.xana.{name}", ports, connections, inside)
except (MeasureError, StopIteration, OSError) as problem:
    sys.exit(f"stress: cannot list the devices: {problem}")
# The well diodes are rated to their breakdown (16 V in the kit's model), so only their forward bias is checked.
transistors = [device for device in devices if device[1] != "diode"]
nodes = saved_nodes(devices)
saved = [f"v({node})" for node in nodes]

deck = f"""* stoat_sar voltages across the sampling devices
{deck_head(corner)}

{macro_drive(vdd, PERIOD, RELEASE, pwl)}
vtrim3 trim3 0 {vdd}

xdut {" ".join(deck_nets)} stoat_sar

{macro_transient("stress", saved, stop)}"""
run(corner, "stress", deck)

try:
    table = read_table(corner.folder / "stress.txt")
    ranked = ranked_stress(table, transistors, start=RELEASE)
    volts, device, pair, when = ranked[0]
    junctions = ranked_junctions(table, devices, start=RELEASE)
    forward, biased, junction, biased_when = junctions[0]
    vgs = sampling_vgs(table["time"], column(table, "v(xdut.rst)"), column(table, "v(xdut.xana.vg)"), column(table, "v(vin)"),
                       vdd / 2)
except MeasureError as problem:
    sys.exit(f"stress: {problem}")

print(f"Corner {corner.name}, {len(devices)} devices, the ten worst:")
for each_volts, each_name, each_pair, each_when in ranked[:10]:
    print(f"{each_name:28} {each_pair:5} {each_volts:7.4f} V at {each_when * 1e6:.4f} us")
print(f"largest_v = {volts:.4f}")
print(f"largest at {device}, {pair}, {when * 1e6:.4f} us")
print(f"over_supply_v = {over_supply(volts, vdd):.4f}")
for cell, marker in (("boot", ".xboot."), ("drv", ".xd"), ("topsw", ".xtop.")):
    each_volts, each_name, each_pair, each_when = next(entry for entry in ranked if marker in entry[1])
    print(f"largest in {each_name}, {each_pair}, {each_when * 1e6:.4f} us")
    print(f"{cell}_over_supply_v = {over_supply(each_volts, vdd):.4f}")
print("The five largest forward biases:")
for each_volts, each_name, each_junction, each_when in junctions[:5]:
    print(f"{each_name:28} {each_junction:13} {each_volts:7.4f} V at {each_when * 1e6:.4f} us")
print(f"worst junction at {biased}, {junction}, {biased_when * 1e6:.4f} us")
print(f"junction_forward_v = {forward:.4f}")
print(report_vgs(vgs, vdd))

# WELL CURRENT
# The isolated p-wells sit in a deep n-well at vdda, and their diodes are in the netlist. The worst forward
# current of each well is worked out from its voltage with the kit's pw2dn parameters: js 1.4693e-17 A per
# square um, jsw 7.41e-18 A per um, n 1.0791, eg 1.17 eV, xti 3, measured at 30 C. Areas and perimeters are
# those of D1 and D2 of sar_boot and D1 of the 32 sampling sar_drv.
WELLS = {"xdut.xana.vin_s": (32 * 9, 32 * 12), "xdut.xana.xboot.vin_w": (10, 14), "xdut.xana.xboot.vg_cas": (12, 14)}
kelvin, reference = corner.temp + 273.15, 30 + 273.15
thermal = 8.617333e-5 * kelvin
scale = (kelvin / reference) ** (3 / 1.0791) * math.exp((kelvin / reference - 1) * 1.17 / (1.0791 * thermal))
worst_forward, worst_current = -vdd, 0.0
try:
    supply = column(table, "v(vdda)")
    for node, (area, perimeter) in WELLS.items():
        well = column(table, f"v({node})")
        forward = max(w - s for w, s, t in zip(well, supply, table["time"]) if t >= RELEASE)
        current = (1.4693e-17 * area + 7.41e-18 * perimeter) * scale * (math.exp(forward / (1.0791 * thermal)) - 1)
        print(f"well {node}: {area} square um, {perimeter} um, {forward:.4f} V forward at worst, {current:.3g} A")
        if forward > worst_forward:
            worst_forward, worst_current = forward, current
except MeasureError as problem:
    sys.exit(f"stress: {problem}")
print(f"well_forward_v = {worst_forward:.4f}")
print(f"well_current_a = {max(worst_current, 0.0):.3g}")
