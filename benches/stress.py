import sys
from pathlib import Path

from simulate import ROOT, Corner, deck_head, macro_drive, macro_transient, run
from measure.stress import (device_stress, instance_nodes, logical_lines, over_supply, parse_subckt, saved_nodes,
                            split_instance, worst_stress)
from measure.waveform import MeasureError, read_table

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
# bootstrap and the plates move most.
first_sample = 2 * PERIOD
instants = [first_sample + index * CONVERSION + LATENCY for index in range(3)]
steps = [(instants[0] + 1e-9, 0.0, vdd), (instants[1] - 2 * PERIOD + 5e-9, vdd, 0.0),
         (instants[2] - 2 * PERIOD + 5e-9, 0.0, vdd), (instants[2] + 1e-9, vdd, 0.0)]
points = [(0.0, 0.0)]
for start, before, after in steps:
    points += [(start, before), (start + EDGE, after)]
stop = instants[2] + CONVERSION - 2 * PERIOD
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
    volts, device, pair, when = worst_stress(table, devices, start=RELEASE)
    ranked = sorted(((*device_stress(table, each, RELEASE), each[0]) for each in devices), reverse=True)
except MeasureError as problem:
    sys.exit(f"stress: {problem}")

print(f"Corner {corner.name}, {len(devices)} devices, the ten worst:")
for each_volts, each_pair, each_when, each_name in ranked[:10]:
    print(f"{each_name:28} {each_pair:5} {each_volts:7.4f} V at {each_when * 1e6:.4f} us")
print(f"largest_v = {volts:.4f}")
print(f"largest at {device}, {pair}, {when * 1e6:.4f} us")
print(f"over_supply_v = {over_supply(volts, vdd):.4f}")
