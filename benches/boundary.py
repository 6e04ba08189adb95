import sys

from simulate import Corner, run
from measure.boundary import boundary_codes, steps, worst_step_error
from measure.waveform import MeasureError, column, read_table, value_at

NOMINAL_TRIM = 8
RESET = 1e-6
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


signals = [f"bm{i}" for i in range(30, -1, -1)] + [f"bl{bit}" for bit in range(4, -1, -1)]
sources = "\n".join(f"v{name} {name}_source 0 pwl({pwl(name)})\n"
                    f"xbuf_{name} {name}_source 0 0 vdda vdda {name} sky130_fd_sc_hd__buf_1" for name in signals)
drivers = "\n".join(f"xd{name} {name} 0 0 0 p{name} vdda vdda 0 sar_drv" for name in signals)
trim = "\n".join(f"vt{bit} t{bit} 0 {vdd if NOMINAL_TRIM >> bit & 1 else 0}\n"
                 f"xt{bit} t{bit} pt{bit} lsb vdda 0 sar_trimsw" for bit in range(4))
plates = " ".join(f"p{name}" for name in signals[:31]) + " psmp " + " ".join(f"p{name}" for name in signals[31:])
stop = ends[-1] + 10e-9

deck = f"""* stoat_sar capacitor array boundary steps
.include "{corner.header}"
.include "{corner.netlist}"

vvdda vdda 0 {vdd}
vvmid vmid 0 {vdd / 2}
vrst rst_source 0 pwl(0 {vdd} {RESET - 20e-9:.6e} {vdd} {RESET - 18e-9:.6e} 0)
xbuf_rst rst_source 0 0 vdda vdda rst sky130_fd_sc_hd__buf_1

* PLATE DRIVERS
{sources}
{drivers}
xdsmp 0 0 0 0 psmp vdda vdda 0 sar_drv
{trim}

xtop top lsb ref vmid rst vdda 0 sar_topsw
xdac top lsb {plates} pt3 pt2 pt1 pt0 0 sar_dac

.save v(top)
.options klu
.tran 1n {stop:.6e} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata boundary.txt v(top)
.endc
.end
"""
run(corner, "boundary", deck)

try:
    table = read_table(corner.folder / "boundary.txt")
    time, top = column(table, "time"), column(table, "v(top)")
    volts = {code: value_at(time, top, end - 2e-9) for code, end in zip(order, ends)}
    step_list = steps(volts)
except MeasureError as problem:
    sys.exit(f"boundary: {problem}")

print(f"Trim code {NOMINAL_TRIM} (untrimmed), corner {corner.name}")
print("boundary  step (LSB)")
for k, step in enumerate(step_list, start=1):
    print(f"{32 * k:8d}  {step:.4f}")
print(f"untrimmed_err_lsb = {worst_step_error(step_list):.4f}")
print(f"mean_step_lsb = {sum(step_list) / len(step_list):.4f}")
