import math
import sys

import numpy

from simulate import Corner, block_transient, run
from measure.codes import ideal_code
from measure.spectrum import distortion
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, crossings, read_table, value_at

PERIOD = 1 / 1.2e6
CONVERSION = 12 * PERIOD
POINTS = 32
WARMUP = 24  # conversions ahead of the record, while vmid settles
CYCLES = 15  # 46.875 kHz, the highest odd count below Nyquist
FREQUENCY = CYCLES / (POINTS * CONVERSION)
LEVEL_DB = -0.5
PHASE = 0.3  # input phase at the first rst fall, rad
EDGE = 200e-12  # the controller's output bridges
FIRST_RISE = 0.5e-6
READ = 400e-9  # after each sampling instant
EARLY_READ = 200e-9  # the same, for the settling check
READ_CLOSE = 20e-9  # charge amplifier joined to dac_top, after each instant
READ_OPEN = 200e-9  # and parted from it, before the next rst rise
PARK = READ + 50e-9  # plates to the sample's own code
MAX_STEP = 100e-9
UNITS = 31
TRIAL_UNITS = 16  # code 512, the first trial

corner = Corner()
vdd = corner.vdd
middle = vdd / 2
amplitude = middle * 10 ** (LEVEL_DB / 20)
omega = 2 * math.pi * FREQUENCY


def source(time):
    return middle + amplitude * numpy.sin(omega * (time - first_fall) + PHASE)


def slope(time):
    return amplitude * omega * numpy.cos(omega * (time - first_fall) + PHASE)


# CONTROL SCHEDULE
# rst rises every conversion and stays high for two periods. Its falls at the source are exactly one
# conversion apart, and the sine's phase is set at the first of them.
first_fall = FIRST_RISE + EDGE + 2 * PERIOD
conversions = WARMUP + POINTS
stop = first_fall + (conversions - 1) * CONVERSION + READ + 50e-9
phase_degrees = math.degrees(PHASE - omega * first_fall) % 360
read_width = CONVERSION - 2 * PERIOD - EDGE - READ_CLOSE - READ_OPEN

# PLATE CODES
# The MSB units sit at code 512 from each rst rise, as the controller sets them. After the read they take the
# thermometer part of the sample's ideal code, which is where the end of a conversion leaves them, because the
# charge that the plates throw into vmid at the next rst rise depends on it.
final_units = [ideal_code(float(source(first_fall + index * CONVERSION)), vdd) >> 5 for index in range(conversions)]


def unit_drive(unit):
    trial = vdd if unit < TRIAL_UNITS else 0.0
    points = [(0.0, trial)]
    for index, units in enumerate(final_units):
        level = vdd if unit < units else 0.0
        if level == trial:
            continue
        park = first_fall + index * CONVERSION + PARK
        back = FIRST_RISE + (index + 1) * CONVERSION
        points += [(park, trial), (park + EDGE, level), (back, level), (back + EDGE, trial)]
    words = [f"{time:.9e} {volts:g}" for time, volts in points]
    lines = [" ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return f"vbm{unit} bm{unit} 0 pwl(" + "\n+ ".join(lines) + ")"


units = " ".join(f"pm{unit}" for unit in range(UNITS - 1, -1, -1))
sources = "\n".join(unit_drive(unit) for unit in range(UNITS - 1, -1, -1))
drivers = "\n".join(f"xdm{unit} bm{unit} hold vg vin_s pm{unit} vref vdda 0 sar_drv"
                    for unit in range(UNITS - 1, -1, -1))
saved = ["v(src)", "v(vin)", "v(vin_s)", "v(vg)", "v(pm0)", "v(rst)", "v(dac_top)", "v(cmp_ref)", "v(vmid)", "v(out)"]

deck = f"""* stoat-sar front end: sampled charge of a near-Nyquist sine
.include "{corner.header}"
.include "{corner.netlist}"

* SUPPLIES, BIAS AND MID-RAIL
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vdd}
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda 0 sar_bias
xvmid vmid nb_vmid vdda 0 sar_vmid

* INPUT THROUGH 1 KOHM
vsrc src 0 sin({middle} {amplitude:.6f} {FREQUENCY:.6f} 0 0 {phase_degrees:.6f})
rsrc src vin 1k

* RESET AND SAMPLE ENABLE
* smp rises with rst and falls one period after it, as the controller drives them.
vrst rst_in 0 pulse(0 {vdd} {FIRST_RISE:.6e} {EDGE:.3e} {EDGE:.3e} {2 * PERIOD:.6e} {CONVERSION:.6e})
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
vsmp smp_in 0 pulse(0 {vdd} {FIRST_RISE:.6e} {EDGE:.3e} {EDGE:.3e} {3 * PERIOD:.6e} {CONVERSION:.6e})
xbuf_smp smp_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_2

* FRONT END
xboot vin vin_s vg smp rst hold vdda 0 sar_boot
xtop dac_top dac_lsb cmp_ref vmid rst smp vdda 0 sar_topsw
xdac dac_top dac_lsb {units}
+ psmp pl4 pl3 pl2 pl1 pl0 pt3 pt2 pt1 pt0 0 sar_dac

* SAMPLING DRIVERS
{drivers}
xdsmp 0 hold vg vin_s psmp vref vdda 0 sar_drv

* MSB CODES
{sources}

* LSB PLATES AND TRIM CODE 8
vpl4 pl4 0 0
vpl3 pl3 0 0
vpl2 pl2 0 0
vpl1 pl1 0 0
vpl0 pl0 0 0
xt3 vdda pt3 dac_lsb vdda 0 sar_trimsw
xt2 0 pt2 dac_lsb vdda 0 sar_trimsw
xt1 0 pt1 dac_lsb vdda 0 sar_trimsw
xt0 0 pt0 dac_lsb vdda 0 sar_trimsw

* CHARGE READOUT
* From 20 ns after each instant until just before the next rst rise, an ideal charge amplifier holds dac_top at
* the held cmp_ref, as the end of a conversion does, so the top plate's junctions see no swing and out is linear
* in the sampled charge. Read straight off dac_top, which swings 0.8 V at code 512, the readout alone gave h2 of
* -68 dB at tt. The amplifier's output is referred to ground through a copy of cmp_ref, so that no current flows
* into cmp_ref.
vread read 0 pulse(0 {vdd} {first_fall + READ_CLOSE:.6e} 1n 1n {read_width:.6e} {CONVERSION:.6e})
vclear clear 0 pulse({vdd} 0 {first_fall + READ_CLOSE / 2:.6e} 1n 1n {read_width + READ_CLOSE / 2 + READ_OPEN / 2:.6e}
+ {CONVERSION:.6e})
sread dac_top sum read 0 readsw
sclear sum out clear 0 readsw
cfb sum out 1p
eref ref_copy 0 cmp_ref 0 1
eamp out ref_copy ref_copy sum 1e5
.model readsw sw vt={middle} vh=0 ron=10 roff=1e13

* WIRE ESTIMATES
cw_vg vg 0 40f
cw_vin_s vin_s 0 40f
cw_hold hold 0 40f
cw_rst rst 0 20f
cw_smp smp 0 10f

{block_transient("sampling_distortion", saved, stop, MAX_STEP)}"""
run(corner, "sampling_distortion", deck)

try:
    table = read_table(corner.folder / "sampling_distortion.txt")
    time = column(table, "time")
    every = crossings(time, column(table, "v(rst)"), middle, rising=False)
    if len(every) != conversions:
        raise MeasureError(f"{len(every)} sampling instants, {conversions} expected")
    spacing = numpy.diff(every)
    if numpy.abs(spacing - CONVERSION).max() > 5e-12:
        raise MeasureError(f"sampling instants {spacing.min():.6e} to {spacing.max():.6e} s apart")

    def held(delay, instants):
        return numpy.array([value_at(time, column(table, "v(out)"), instant + delay)
                            - value_at(time, column(table, "v(cmp_ref)"), instant + delay) for instant in instants])

    def at_instants(name, instants):
        return numpy.array([value_at(time, column(table, f"v({name})"), instant) for instant in instants])

    history = held(READ, every)
    instants = numpy.array(every[-POINTS:])
    samples = history[-POINTS:]
    unsettled = numpy.abs(samples - held(EARLY_READ, instants)).max()
    top_off = numpy.abs(at_instants("dac_top", instants + READ) - at_instants("cmp_ref", instants + READ)).max()
    path = {name: at_instants(name, instants) for name in ("vin", "vin_s", "vg", "pm0", "dac_top", "vmid")}
    result = distortion(samples, CYCLES)
    vgs = sampling_vgs(time, column(table, "v(rst)"), column(table, "v(vg)"), column(table, "v(vin)"), middle)
except MeasureError as problem:
    sys.exit(f"sampling_distortion: {problem}")

with open(corner.folder / "sampling_distortion_held.txt", "w") as record:
    record.write("instant held\n")
    record.writelines(f"{instant:.9e} {value:.9e}\n" for instant, value in zip(every, history))

# EFFECTIVE SAMPLING INSTANT
# The held value is fitted to the source at each instant, delayed by a lag that is linear in the input, plus a
# static square term: y = c0 + c1 (x - lag x') + c2 (x - mid)^2, lag = d0 + d1 (x - mid).
inputs = source(instants)
slopes = slope(instants)
offsets = inputs - middle
basis = numpy.column_stack([numpy.ones(POINTS), offsets, slopes, offsets * slopes, offsets ** 2])
fit, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
gain = fit[1]
lag = -fit[2] / gain
lag_per_volt = -fit[3] / gain
square = fit[4] / gain
residue = (samples - basis @ fit) / abs(gain)


def segment_lag(drop):
    """Lag of one segment of the tracking path at mid-scale and its change per volt, from its voltage drop."""
    terms = numpy.column_stack([numpy.ones(POINTS), slopes, offsets * slopes])
    coefficients, *_ = numpy.linalg.lstsq(terms, drop, rcond=None)
    return coefficients[1], coefficients[2]


# TRACKING PATH
# Each drop is read at the rst fall, while every switch still conducts. The sampled charge follows the plate
# less the top plate's rise above vmid, so the top-plate switch counts as one more segment.
segments = {
    "1 kOhm source": inputs - path["vin"],
    "sar_boot switch (vin to vin_s)": path["vin"] - path["vin_s"],
    "sar_drv switch (vin_s to pm0)": path["vin_s"] - path["pm0"],
    "sar_topsw switch (dac_top to vmid)": path["dac_top"] - path["vmid"],
}
parts = {name: segment_lag(drop) for name, drop in segments.items()}
parts["rst fall to the sampling instant"] = (lag - sum(constant for constant, _ in parts.values()),
                                             lag_per_volt - sum(per_volt for _, per_volt in parts.values()))
boost = numpy.polyfit(offsets, path["vg"] - path["vin_s"], 1)
mid_rail = numpy.polyfit(offsets, path["vmid"], 1)

print(f"Corner {corner.name}: {POINTS} samples of a {FREQUENCY / 1e3:.3f} kHz sine at {LEVEL_DB} dBFS, "
      f"{CYCLES} cycles, after {WARMUP} conversions, read {READ * 1e9:.0f} ns after each rst fall")
print(f"charge amplifier output against the input {gain:.5f} V/V, dac_top within {top_off * 1e6:.2f} uV of cmp_ref")
print(f"largest change from {EARLY_READ * 1e9:.0f} to {READ * 1e9:.0f} ns after the instant {unsettled * 1e6:.2f} uV")
print(f"{'harmonic':>9} {'dBc':>8}")
for order, level in result.harmonics_db.items():
    print(f"{order:9d} {level:8.2f}")
print(f"largest other bin {result.floor_db:.2f} dBc")
print(f"effective sampling instant: lag {lag * 1e9:.3f} ns at mid-scale, {lag_per_volt * 1e9:+.3f} ns/V, "
      f"{(lag - lag_per_volt * middle) * 1e9:.3f} ns at 0 V")
print(f"static square term {square * 1e3:+.4f} mV/V^2, fit residue {numpy.abs(residue).max() * 1e6:.2f} uV")
print("lag of each part of the tracking path at the rst fall")
for name, (constant, per_volt) in parts.items():
    print(f"  {name:36s} {constant * 1e9:7.3f} ns {per_volt * 1e9:+7.3f} ns/V")
print(f"vg - vin_s at the rst fall: {boost[1]:.4f} V at mid-scale, {boost[0]:+.4f} V/V")
print(f"vmid at the rst fall: {mid_rail[1]:.4f} V at mid-scale, {mid_rail[0] * 1e3:+.2f} mV/V")
print(f"lag_ns = {lag * 1e9:.4f}")
print(f"lag_ns_per_v = {lag_per_volt * 1e9:.4f}")
print(f"h2_db = {result.harmonics_db[2]:.2f}")
print(f"h3_db = {result.harmonics_db[3]:.2f}")
print(f"thd_db = {result.thd_db:.2f}")
print(report_vgs(vgs, vdd))
