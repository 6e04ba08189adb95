import math
import sys

from simulate import Corner, deck_head, macro_drive, macro_transient, run
from measure.codes import BITS, ideal_code, read_codes
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, crossings, read_table, value_at

PERIOD = 1 / 1.2e6
RAMP = 10e-6
RESET_TIME = 100e-6  # rst_n low after the supplies are up, as the datasheet gives it
LEVELS = {"low": 8, "mid": 512, "high": 1015}  # code centres near VSS, at mid-scale and near VREF
TRIM_CODE = 8

corner = Corner()
vdd = corner.vdd

# SCHEDULE
# The supplies rise from 0 V while rst_n is low. rst_n is released between clock edges once the reset time has
# passed, the second rising edge after it is the first sampling instant and the twelfth brings the first valid.
release = (math.ceil((RAMP + RESET_TIME) / PERIOD) + 0.5) * PERIOD
first_valid = release + 11.5 * PERIOD
stop = first_valid + 1.5 * PERIOD

code_pins = " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))
trim_pins = " ".join("vdda" if TRIM_CODE >> bit & 1 else "0" for bit in range(3, -1, -1))
saved = ["v(vddd)", "v(vdda)", "v(valid)", *[f"v(code{bit})" for bit in range(BITS)], "v(xdut.rst)", "v(xdut.smp)",
         "v(xdut.xana.vmid)", "v(xdut.xana.dac_top)", "v(xdut.xana.vg)", "v(vin)"]


def power_up(name, volts):
    """One power-up with a DC input: the reset levels are checked, and the first valid code and vmid returned."""
    # The clock runs from t = 0 so that the co-simulated controller evaluates, and drives its reset levels, within
    # the first nanoseconds. Its outputs are zero until then, whatever the RTL's reset gives. The trim pins are
    # tied to the supplies, as a register of the chip would hold them.
    deck = f"""* stoat_sar first code after power-up
{deck_head(corner, ramp=RAMP)}

{macro_drive(vdd, PERIOD, release, f"0 {volts:.6f}")}

xdut vin vref vdda vddd 0 ibias clk rst_n {trim_pins} {code_pins} valid stoat_sar

{macro_transient(name, saved, stop)}"""
    run(corner, name, deck)

    table = read_table(corner.folder / f"{name}.txt")
    time = column(table, "time")
    supply = column(table, "v(vddd)")
    rst, smp = column(table, "v(xdut.rst)"), column(table, "v(xdut.smp)")

    # reset levels
    # smp must stay at ground until the release. rst must follow the logic supply once that is half up, because
    # below about 0.55 V (tt) the kit buffers cannot hold their outputs against the leakage of their loads.
    checked = 0
    for when, logic, top_reset, sample in zip(time, supply, rst, smp):
        if when >= release:
            break
        if sample > 0.2 * vdd or (logic >= 0.5 * vdd and top_reset < 0.8 * logic):
            raise MeasureError(f"{name}: at {when * 1e6:.3f} us with VDDD at {logic:.3f} V, rst is {top_reset:.3f} V "
                               f"and smp {sample:.3f} V, not the controller's reset levels")
        checked += logic >= 0.5 * vdd
    if checked == 0:
        raise MeasureError(f"{name}: no point of the run lies in reset with the supply up")

    valid_rises = crossings(time, column(table, "v(valid)"), vdd / 2, rising=True)
    if not valid_rises or valid_rises[0] < release:
        raise MeasureError(f"{name}: valid rose before the release or never")
    if abs(valid_rises[0] - first_valid) > 0.25 * PERIOD:
        raise MeasureError(f"{name}: the first valid rose at {valid_rises[0] * 1e6:.3f} us, "
                           f"not 12 edges after the release")

    vmid = value_at(time, column(table, "v(xdut.xana.vmid)"), release)
    vdda = value_at(time, column(table, "v(vdda)"), release)
    top = [value for when, value in zip(time, column(table, "v(xdut.xana.dac_top)")) if when >= release]
    vgs = sampling_vgs(time, rst, column(table, "v(xdut.xana.vg)"), column(table, "v(vin)"), vdd / 2)
    return read_codes(table, vdd)[0], vmid - vdda / 2, min(top), max(top), vgs


rows, trackings = [], []
try:
    for label, level in LEVELS.items():
        volts = vdd * (level + 0.5) / 2 ** BITS
        code, vmid_error, top_low, top_high, vgs = power_up(f"power_up_{label}", volts)
        trackings += vgs
        rows.append((label, volts, ideal_code(volts, vdd), code, vmid_error, top_low, top_high))
except MeasureError as problem:
    sys.exit(f"power_up: {problem}")

print(f"Corner {corner.name}, supplies ramped in {RAMP * 1e6:g} us, rst_n released at {release * 1e6:.3f} us, "
      f"trim code {TRIM_CODE}")
print(f"{'level':>6} {'vin (V)':>9} {'ideal':>6} {'code':>6} {'error':>6} {'vmid err (mV)':>14} {'dac_top (V)':>16}")
for label, volts, ideal, code, vmid_error, top_low, top_high in rows:
    print(f"{label:>6} {volts:9.5f} {ideal:6d} {code:6d} {code - ideal:6d} {vmid_error * 1e3:14.1f} "
          f"{top_low:7.3f} to {top_high:6.3f}")
for label, volts, ideal, code, *_ in rows:
    print(f"code_{label} = {code}")
print(f"first_code_err_lsb = {max(abs(code - ideal) for _, _, ideal, code, *_ in rows)}")
print(f"vmid_err_v = {max(abs(row[4]) for row in rows):.4f}")
print(report_vgs(trackings, vdd))
