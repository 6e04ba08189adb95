import sys

from simulate import Corner, deck_head, macro_drive, macro_transient, run
from measure.codes import errors, ideal_code, read_codes
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, crossings, read_table

PERIOD = 1 / 1.2e6
CONVERSION = 12 * PERIOD
EDGE = 2e-9
LATENCY = 1.8e-9  # clock edge to the fall of rst, measured at tt
DELAYS = [1e-9, 1e-9, 5e-9, 5e-9]  # step start after each sampling instant

corner = Corner()
vdd = corner.vdd

# INPUT SCHEDULE
# Each conversion samples 0 V or VREF, and the input leaves that level just after the sampling instant, for
# the next conversion. Up and down steps alternate, first 1 ns and then 5 ns after the instant.
release = 0.5 * PERIOD
first_sample = 2 * PERIOD
inputs = [0.0, vdd, 0.0, vdd]
points = [(0.0, inputs[0])]
starts = []
for index, delay in enumerate(DELAYS):
    start = first_sample + index * CONVERSION + LATENCY + delay
    after = inputs[index + 1] if index + 1 < len(inputs) else 0.0
    points += [(start, inputs[index]), (start + EDGE, after)]
    starts.append(start)
stop = first_sample + len(inputs) * CONVERSION + PERIOD
pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)

code_pins = " ".join(f"code{bit}" for bit in range(9, -1, -1))
saved = ["v(valid)", *[f"v(code{bit})" for bit in range(10)], "v(xdut.xana.dac_top)", "v(xdut.rst)",
         "v(xdut.xana.vg)", "v(vin)"]

deck = f"""* stoat_sar codes with full-scale steps just after sampling
{deck_head(corner)}

{macro_drive(vdd, PERIOD, release, pwl)}
vtrim3 trim3 0 {vdd}

xdut vin vref vdda vddd 0 ibias clk rst_n trim3 0 0 0 {code_pins} valid stoat_sar

{macro_transient("hold", saved, stop)}"""
run(corner, "hold", deck)

try:
    table = read_table(corner.folder / "hold.txt")
    time = column(table, "time")
    codes = read_codes(table, vdd)[:len(inputs)]
    error = errors(codes, [ideal_code(volts, vdd) for volts in inputs])
    instants = crossings(time, column(table, "v(xdut.rst)"), vdd / 2, rising=False)[:len(inputs)]
    if len(instants) < len(inputs):
        raise MeasureError(f"{len(instants)} sampling instants for {len(inputs)} conversions")
    top = column(table, "v(xdut.xana.dac_top)")
    vgs = sampling_vgs(time, column(table, "v(xdut.rst)"), column(table, "v(xdut.xana.vg)"), column(table, "v(vin)"), vdd / 2)
except MeasureError as problem:
    sys.exit(f"hold: {problem}")

print(f"Corner {corner.name}")
print(f"{'sampled':>8} {'step':>5} {'after (ns)':>10} {'code':>5} {'error':>6}")
for volts, start, instant, code, wrong in zip(inputs, starts, instants, codes, error):
    print(f"{volts:8.3f} {'down' if volts > 0 else 'up':>5} {(start - instant) * 1e9:10.2f} {code:5d} {wrong:6d}")
print(f"dac_top spans {min(top):.4f} to {max(top):.4f} V")
print(f"err_lsb = {max(abs(value) for value in error)}")
print(report_vgs(vgs, vdd))
