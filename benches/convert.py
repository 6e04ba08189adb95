import sys

from simulate import Corner, run, trimmed_macro_deck
from model_runs import level_codes, model_parameters, trim_search
from measure.codes import DC_LEVELS, errors, ideal_code, level_inputs, read_codes
from measure.model_params import input_offset_lsb, read
from measure.timing import nearest, report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, crossings, read_table

PERIOD = 1 / 1.2e6
CONVERSION = 12 * PERIOD
EDGE = 20e-9
STEP_DELAY = 5e-9  # input moves this long after each sampling instant

corner = Corner()
vdd = corner.vdd

# TRIM
# The production procedure picks the trim code on the model, whose parameters come from the block runs of
# this corner.
params = model_parameters(corner)
trim_code, model_step_error = trim_search(corner, params)

# INPUT SCHEDULE
# Reset is released between clock edges, the second rising edge after it is the first sampling instant, and each
# level is applied just after the sampling instant before its own. Two conversions at 0 V and at VREF come first,
# so the first two changes are full-scale steps right after a sampling instant, one up and one down.
release = 0.5 * PERIOD
first_sample = 2 * PERIOD
inputs = [0.0, vdd] + level_inputs(vdd)
points = [(0.0, inputs[0])]
for index in range(1, len(inputs)):
    start = first_sample + (index - 1) * CONVERSION + STEP_DELAY
    points += [(start, inputs[index - 1]), (start + EDGE, inputs[index])]
stop = first_sample + (len(inputs) - 1) * CONVERSION + 12 * PERIOD
pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)

saved = ["v(valid)", *[f"v(code{bit})" for bit in range(10)], "v(xdut.xana.dac_top)", "v(xdut.xana.dac_lsb)", "v(xdut.rst)",
         "v(xdut.smp)", "v(xdut.xana.vg)", "v(vin)"]

deck = trimmed_macro_deck("stoat_sar conversion of DC levels", corner, PERIOD, release, pwl, trim_code, "convert", saved,
                          stop)
run(corner, "convert", deck)
model_codes = level_codes(corner, params, trim_code, inputs[2:])

try:
    table = read_table(corner.folder / "convert.txt")
    codes = read_codes(table, vdd)
    ideals = [ideal_code(volts, vdd) for volts in inputs]
    error = errors(codes, ideals)
    model_diff = errors(codes[2:], model_codes)
    top, lsb = column(table, "v(xdut.xana.dac_top)"), column(table, "v(xdut.xana.dac_lsb)")
    time = column(table, "time")
    rst, smp = column(table, "v(xdut.rst)"), column(table, "v(xdut.smp)")
    instants = crossings(time, rst, vdd / 2, rising=False)

    # smp edges against rst. The first conversion is left out of the rising side, because smp rises there one
    # edge after reset is released.
    later_starts = [edge for edge in crossings(time, rst, vdd / 2, rising=True) if instants and edge > instants[0]]
    smp_rises = nearest(later_starts, crossings(time, smp, vdd / 2, rising=True))
    smp_falls = nearest(instants, crossings(time, smp, vdd / 2, rising=False))

    cuts = crossings(time, column(table, "v(xdut.xana.vg)"), 0.2 * vdd, rising=False)
    cut_lags = []
    for instant in instants:
        later = [when for when in cuts if when > instant]
        if not later:
            raise MeasureError(f"vg stays high after the sampling instant at {instant:g} s")
        cut_lags.append(later[0] - instant)
    vgs = sampling_vgs(time, rst, column(table, "v(xdut.xana.vg)"), column(table, "v(vin)"), vdd / 2)
except MeasureError as problem:
    sys.exit(f"convert: {problem}")

print(f"Trim code {trim_code} from the trim procedure on the model, corner {corner.name}")
print(f"{'level':>8} {'vin (V)':>9} {'ideal':>6} {'code':>6} {'error':>6} {'model':>6}")
labels = ["0 V", "VREF", *map(str, DC_LEVELS)]
models = ["", "", *map(str, model_codes)]
for label, volts, ideal, code, wrong, model in zip(labels, inputs, ideals, codes, error, models):
    print(f"{label:>8} {volts:9.5f} {ideal:6d} {code:6d} {wrong:6d} {model:>6}")
print(f"trim_code = {trim_code}")
print(f"offset_lsb = {input_offset_lsb(read(params), vdd):.4f}")
print(f"model_step_err_lsb = {model_step_error:.4f}")
print(f"model_diff_lsb = {max(abs(value) for value in model_diff)}")
print(f"max_err_lsb = {max(abs(value) for value in error[2:])}")
print(f"hold_err_lsb = {max(abs(value) for value in error[:2])}")
for level, code in zip(DC_LEVELS, codes[2:]):
    print(f"code_{level} = {code}")
print(f"top_past_rail_v = {max(max(top) - vdd, -min(top), 0):.4f}")
print(f"top_below_vss_v = {max(0, -min(top)):.4f}")
print(f"top_above_vdda_v = {max(0, max(top) - vdd):.4f}")
print(f"lsb_past_rail_v = {max(max(lsb) - vdd, -min(lsb), 0):.4f}")
print(f"smp_rise_min_ns = {min(smp_rises) * 1e9:.3f}")
print(f"smp_rise_max_ns = {max(smp_rises) * 1e9:.3f}")
print(f"smp_fall_lag_ns = {min(smp_falls) * 1e9:.3f}")
print(f"cut_lag_max_ns = {max(cut_lags) * 1e9:.3f}")
print(report_vgs(vgs, vdd))
print(f"dac_top spans {min(top):.4f} to {max(top):.4f} V and dac_lsb {min(lsb):.4f} to {max(lsb):.4f} V")
