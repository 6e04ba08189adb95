import sys

from simulate import Corner, block_transient, run
from measure.stress import instance_nodes, over_supply, parse_subckt, ranked_junctions, ranked_stress, saved_nodes
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, crossings, read_table, value_at

PERIOD = 1 / 1.2e6
CYCLE = 4 * PERIOD  # two periods of tracking, two of conversion
SAMPLES = 6
EDGE = 200e-12  # the controller's output bridges
STEP = 2e-9
FIRST_RISE = 0.5e-6
UNITS = 31
HIGH_UNITS = 16  # code 512 in conversion
UNIT_FF = 30

corner = Corner()
vdd = corner.vdd

# INPUT SCHEDULE
# Source levels across the sampling instants, with full-scale steps 1 ns after an instant and 5 ns after
# tracking starts, and levels 0.1 V beyond each rail.
over, under = vdd + 0.1, -0.1
starts = [FIRST_RISE + index * CYCLE for index in range(SAMPLES)]
instants = [start + EDGE + 2 * PERIOD for start in starts]
steps = [(instants[0] + 1e-9, over), (instants[1] + 1e-9, under), (starts[2] + 5e-9, vdd),
         (instants[2] + 1e-9, 0.0), (starts[3] + 5e-9, over), (instants[3] + 1e-9, under),
         (starts[4] + 5e-9, over), (instants[4] + 1e-9, under), (instants[5] + 1e-9, vdd / 2)]
points, level = [(0.0, 0.0)], 0.0
for when, after in steps:
    points += [(when, level), (when + STEP, after)]
    level = after
stop = instants[-1] + 200e-9
pwl = " ".join(f"{time:.9e} {volts:.6f}" for time, volts in points)

# DEVICES OF THE BOOTSTRAP, THE SAMPLE-ONLY DRIVER AND A UNIT DRIVER AT GROUND
try:
    cells = open(corner.netlist).read()
    ports, inside = parse_subckt(cells, "sar_boot")
    devices = instance_nodes("xboot", ports, ["vin", "vin_s", "vg", "smp", "rst", "hold", "vdda", "0"], inside)
    ports, inside = parse_subckt(cells, "sar_drv")
    devices += instance_nodes("xdsmp", ports, ["0", "hold", "vg", "vin_s", "psmp", "vref", "vdda", "0"], inside)
    devices += instance_nodes("xdm30", ports, ["0", "hold", "vg", "vin_s", "pm30", "vref", "vdda", "0"], inside)
except (MeasureError, OSError) as problem:
    sys.exit(f"boot: cannot list the devices: {problem}")
watched = ["rst", "xtop.rst_d", "pm0", "psmp", "dac_top"]
saved = [f"v({node})" for node in sorted(set(saved_nodes(devices)) | set(watched))]

units = " ".join(f"pm{unit}" for unit in range(UNITS - 1, -1, -1))
drivers = "\n".join(f"xdm{unit} {'vdda' if unit < HIGH_UNITS else '0'} hold vg vin_s pm{unit} vref vdda 0 sar_drv\n"
                    f"cp{unit} pm{unit} dac_top {UNIT_FF}f" for unit in range(UNITS))

deck = f"""* stoat-sar bootstrap: the steps of the cut, device voltages and junctions
.include "{corner.header}"
.include "{corner.netlist}"

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vdd}
vvmid vmid 0 {vdd / 2}

* INPUT THROUGH 1 KOHM
vsrc src 0 pwl({pwl})
rsrc src vin 1k

* RESET AND SAMPLE ENABLE
* smp rises with rst and falls one period after it, as the controller drives them.
vrst rst_in 0 pulse(0 {vdd} {FIRST_RISE:.6e} {EDGE:.3e} {EDGE:.3e} {2 * PERIOD:.6e} {CYCLE:.6e})
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
vsmp smp_in 0 pulse(0 {vdd} {FIRST_RISE:.6e} {EDGE:.3e} {EDGE:.3e} {3 * PERIOD:.6e} {CYCLE:.6e})
xbuf_smp smp_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_2

* BOOTSTRAP AND TOP PLATE
xboot vin vin_s vg smp rst hold vdda 0 sar_boot
xtop dac_top dac_lsb cmp_ref vmid rst smp vdda 0 sar_topsw
clsb dac_lsb 0 300f

* SAMPLING DRIVERS AND UNIT PLATES
{drivers}
xdsmp 0 hold vg vin_s psmp vref vdda 0 sar_drv
cpsmp psmp dac_top {UNIT_FF}f

* WIRE ESTIMATES, AS IN SAR_ANALOG
cw_vg vg 0 40f
cw_vin_s vin_s 0 40f
cw_hold hold 0 40f
cw_rst rst 0 20f
cw_smp smp 0 10f

{block_transient("boot", saved, stop, 5e-9)}"""
run(corner, "boot", deck)

# STEPS OF THE CUT
# Times from rst falling at the bootstrap's input: the top-plate switches' gate down to a tenth of the
# supply, the cut, vg within 0.1 V of VDDA (the end of the first step, for inputs above 0.1 V), the start of the
# second step (boost_b rising), and vg below a fifth of the supply, which is the cut lag that the convert row
# holds.
try:
    table = read_table(corner.folder / "boot.txt")
    time = column(table, "time")
    rst = column(table, "v(rst)")
    falls = crossings(time, rst, vdd / 2, rising=False)
    if len(falls) != SAMPLES:
        raise MeasureError(f"rst fell {len(falls)} times, {SAMPLES} expected")

    def after(name, level, rising, since):
        found = [when for when in crossings(time, column(table, name), level, rising) if when > since]
        if not found or found[0] > since + 50e-9:
            raise MeasureError(f"{name} does not cross {level:.3f} V within 50 ns of {since * 1e6:.4f} us")
        return found[0] - since

    lags, margins = [], []
    print("instant  vin (V)  gate (ns)  cut (ns)  vg at VDDA (ns)  second step (ns)  cut lag (ns)")
    for fall in falls:
        vin = value_at(time, column(table, "v(vin)"), fall)
        gate = after("v(xtop.rst_d)", 0.1 * vdd, False, fall)
        cut = after("v(xboot.cut)", vdd / 2, True, fall)
        first = after("v(vg)", vdd + 0.1, False, fall) if vin > 0.1 else float("nan")
        second = after("v(xboot.boost_b)", vdd / 2, True, fall)
        lag = after("v(vg)", 0.2 * vdd, False, fall)
        lags.append(lag)
        if vin > 0.1:
            margins.append(second - first)
        print(f"{fall * 1e6:7.4f}  {vin:7.3f}  {gate * 1e9:9.3f}  {cut * 1e9:8.3f}  {first * 1e9:15.3f}  {second * 1e9:16.3f}  {lag * 1e9:12.3f}")
    print(f"cut_lag_max_ns = {max(lags) * 1e9:.4f}")
    print(f"step_margin_ns = {min(margins) * 1e9:.4f}")

    # The well diodes are rated to their breakdown, so only their forward bias is checked, as in stress.
    start = FIRST_RISE
    ranked = ranked_stress(table, [device for device in devices if device[1] != "diode"], start)
    print("The five largest terminal pairs:")
    for volts, name, pair, when in ranked[:5]:
        print(f"{name:14} {pair:5} {volts:7.4f} V at {when * 1e6:.4f} us")
    biased = ranked_junctions(table, devices, start)
    print("The five largest forward biases:")
    for volts, name, junction, when in biased[:5]:
        print(f"{name:14} {junction:13} {volts:7.4f} V at {when * 1e6:.4f} us")
    volts, device, pair, when = ranked[0]
    print(f"largest at {device}, {pair}, {when * 1e6:.4f} us")
    print(f"over_supply_v = {over_supply(volts, vdd):.4f}")
    forward, device, junction, when = biased[0]
    print(f"worst junction at {device}, {junction}, {when * 1e6:.4f} us")
    print(f"junction_forward_v = {forward:.4f}")
    vgs = sampling_vgs(time, rst, column(table, "v(vg)"), column(table, "v(vin)"), vdd / 2)
except MeasureError as problem:
    sys.exit(f"boot: {problem}")
print(report_vgs(vgs, vdd))
