import os
import sys

from simulate import Corner, deck_head, run
from model_runs import model_parameters, trim_search
from measure.boundary import boundary_codes, steps, worst_step_error
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, read_table, value_at

NOMINAL_TRIM = 8
RESET = 1e-6
TRACK_START = 0.2e-6
SLOT = 500e-9
EDGE = 2e-9

corner = Corner()
vdd = corner.vdd

# CODE SEQUENCE
# Each boundary pair is applied back to back, so leakage on the floating dac_top between them is negligible.
order = [0] + sorted(set(boundary_codes()) - {0, 1023}) + [1023]
ends = [RESET + SLOT * (index + 1) for index in range(len(order))]


def levels(code):
    units = code >> 5
    return {**{f"bm{i}": int(i < units) for i in range(31)}, **{f"bl{bit}": code >> bit & 1 for bit in range(5)}}


def pwl(name):
    points, last = [(0.0, 0)], 0
    for index, code in enumerate(order):
        level = levels(code)[name]
        if level != last:
            start = RESET + SLOT * index
            points += [(start, last), (start + EDGE, level)]
            last = level
    return " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)


def array_steps(trim_code, run_name):
    """The 31 boundary steps in LSB of the array with its drivers at a trim code."""
    signals = [f"bm{i}" for i in range(30, -1, -1)] + [f"bl{bit}" for bit in range(4, -1, -1)]
    sources = "\n".join(f"v{name} {name}_source 0 pwl({pwl(name)})\n"
                        f"xbuf_{name} {name}_source 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2" for name in signals)
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if trim_code >> bit & 1 else 0}" for bit in range(4))
    stop = ends[-1] + 10e-9

    deck = f"""* stoat_sar capacitor array boundary steps
{deck_head(corner)}

* CONTROL
* One tracking phase at mid-scale sets the bootstrap up and ends with the top plate released, as in
* the macro, and the codes then keep dac_top within vmid +- 0.45 VREF. The comparator clock stays
* high (latch in reset) so that no kickback reaches dac_top.
vrst rst_source 0 pwl(0 {vdd} {RESET - 20e-9:.6e} {vdd} {RESET - 18e-9:.6e} 0)
xbuf_rst rst_source 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
vsmp smp_source 0 pwl(0 0 {TRACK_START:.6e} 0 {TRACK_START + 2e-9:.6e} {vdd} {RESET:.6e} {vdd} {RESET + 2e-9:.6e} 0)
xbuf_smp smp_source 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4
vclkc clkc_source 0 {vdd}
xbuf_clkc clkc_source 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4
vin vin_source 0 {vdd / 2}
rin vin_source vin 1k

* DRIVER BITS AND TRIM
{sources}
{trim}

xana vin vref vdda 0 ibias rst smp clkc cmp {" ".join(signals)} trim3 trim2 trim1 trim0 sar_analog
xbuf_cmp cmp 0 0 vddd vddd cmp_load sky130_fd_sc_hd__buf_1

.save v(xana.dac_top) v(xana.vg) v(vin) v(rst)
.options klu
.tran 1n {stop:.6e} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata {run_name}.txt v(xana.dac_top) v(xana.vg) v(vin) v(rst)
.endc
.end
"""
    run(corner, run_name, deck)

    try:
        table = read_table(corner.folder / f"{run_name}.txt")
        time, top = column(table, "time"), column(table, "v(xana.dac_top)")
        volts = {code: value_at(time, top, end - 2e-9) for code, end in zip(order, ends)}
        trackings.extend(sampling_vgs(time, column(table, "v(rst)"), column(table, "v(xana.vg)"), column(table, "v(vin)"),
                                      vdd / 2))
        return steps(volts)
    except MeasureError as problem:
        sys.exit(f"boundary: {problem}")


# TRIM
# A trim sweep sets the code with --at trim=N. Otherwise the production procedure picks it on the model,
# whose parameters come from the block runs of this corner.
sweep = "SIGNOFF_TRIM" in os.environ
if sweep:
    trim_code = int(float(os.environ["SIGNOFF_TRIM"]))
    if not 0 <= trim_code <= 15:
        sys.exit(f"boundary: trim code {trim_code} is outside 0 to 15")
else:
    # The trim procedure reads code widths, which a constant offset leaves alone, so the charge offset's
    # block run is left out.
    trim_code, _ = trim_search(corner, model_parameters(corner, charge_offset=False))

trackings = []

# The untrimmed array is run as well unless the code is the untrimmed one or a sweep runs every code.
step_list = array_steps(trim_code, "boundary")
if trim_code == NOMINAL_TRIM:
    untrimmed = step_list
elif sweep:
    untrimmed = None
else:
    untrimmed = array_steps(NOMINAL_TRIM, "untrimmed")

source = "set by the sweep" if sweep else "from the trim procedure on the model"
print(f"Trim code {trim_code} {source}, corner {corner.name}")
print("boundary  step (LSB)")
for k, step in enumerate(step_list, start=1):
    print(f"{32 * k:8d}  {step:.4f}")
print(f"trim_code = {trim_code}")
print(f"step_err_lsb = {worst_step_error(step_list):.4f}")
if untrimmed:
    print(f"untrimmed_err_lsb = {worst_step_error(untrimmed):.4f}")
    print(f"untrimmed_mean_step_lsb = {sum(untrimmed) / len(untrimmed):.4f}")
print(f"mean_step_lsb = {sum(step_list) / len(step_list):.4f}")
print(report_vgs(trackings, vdd))
