from simulate import deck_head
from measure.model_params import OFFSET_INPUT_LSB, OFFSET_UNITS
from measure.waveform import MeasureError, column, crossings, read_table, value_at

PERIOD = 1 / 1.2e6
CLOCK_EDGE = 2e-9
EDGE = 200e-12  # the controller's output bridges
RST_RISE = PERIOD + 1.6e-9
RST_FALL = 3 * PERIOD + 1.6e-9  # about 0.6 ns after clkc rises, as the controller's register gives it
SMP_FALL = 4 * PERIOD + 1e-9
READS = 4  # decisions read after the sampling instant
READ_AHEAD = 3e-9  # before each falling clock edge, with the latch still in reset
STOP = RST_FALL + (READS + 0.5) * PERIOD

MSB = [f"bm{index}" for index in range(30, -1, -1)]


def deck(corner):
    """One sampling of a DC input half an LSB below code 512, followed by the first trial held at code 512."""
    vdd = corner.vdd
    vin = vdd * OFFSET_INPUT_LSB / 1024
    units = " ".join(MSB)
    high = "\n".join(f"v{name} {name} 0 {vdd if int(name[2:]) < OFFSET_UNITS else 0}" for name in MSB)
    return f"""* stoat_sar charge offset of the sampling at the first trial
{deck_head(corner)}

* INPUT THROUGH 1 KOHM
vin vin_in 0 {vin:.9f}
rin vin_in vin 1k

* COMPARATOR CLOCK
vclk clk_in 0 pulse(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.9e} {PERIOD:.9e})
xbuf_clkc clk_in 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4
xbuf_cmp cmp 0 0 vddd vddd cmp_load sky130_fd_sc_hd__buf_1

* RESET AND SAMPLE ENABLE
* rst falls just after a rising clock edge, as in the macro, where the latch reset's kickback is still settling
* at the sampling instant. It moves the offset by 0.03 to 0.07 LSB.
vrst rst_in 0 pwl(0 0 {RST_RISE:.9e} 0 {RST_RISE + EDGE:.9e} {vdd} {RST_FALL:.9e} {vdd} {RST_FALL + EDGE:.9e} 0)
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
vsmp smp_in 0 pwl(0 0 {RST_RISE:.9e} 0 {RST_RISE + EDGE:.9e} {vdd} {SMP_FALL:.9e} {vdd} {SMP_FALL + EDGE:.9e} 0)
xbuf_smp smp_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4

* TRIAL CODE 512, TRIM CODE 8
{high}
vbl bl 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vin vref vdda 0 ibias rst smp clkc cmp {units}
+ bl bl bl bl bl trim3 trim2 trim1 trim0 sar_analog

.save v(xdut.dac_top) v(xdut.cmp_ref) v(rst) v(clkc)
.options klu
.tran 1n {STOP:.6e} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata sample_offset.txt v(xdut.dac_top) v(xdut.cmp_ref) v(rst) v(clkc)
.endc
.end
"""


def held(path, vdd):
    """dac_top less cmp_ref in the first trial, averaged over the decisions after the sampling instant."""
    table = read_table(path)
    time = column(table, "time")
    instants = crossings(time, column(table, "v(rst)"), vdd / 2, rising=False)
    if len(instants) != 1:
        raise MeasureError(f"{len(instants)} sampling instants, 1 expected")
    falls = [when for when in crossings(time, column(table, "v(clkc)"), vdd / 2, rising=False) if when > instants[0]]
    if len(falls) < READS:
        raise MeasureError(f"{len(falls)} decisions after the sampling instant, {READS} expected")
    top, ref = column(table, "v(xdut.dac_top)"), column(table, "v(xdut.cmp_ref)")
    reads = [value_at(time, top, when - READ_AHEAD) - value_at(time, ref, when - READ_AHEAD) for when in falls[:READS]]
    return sum(reads) / len(reads)
