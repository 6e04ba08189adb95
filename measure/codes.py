import math

from .waveform import MeasureError, column, crossings, value_at

BITS = 10
DC_LEVELS = [8, 223, 479, 511, 512, 544, 735, 1015]  # code centres that the converter is held to


def ideal_code(vin, vref):
    if vref <= 0:
        raise MeasureError("the reference must be positive")
    return min(max(math.floor(vin * 2 ** BITS / vref), 0), 2 ** BITS - 1)


def level_inputs(vref):
    """The inputs at the centres of the DC levels' codes."""
    return [vref * (code + 0.5) / 2 ** BITS for code in DC_LEVELS]


def level(volts, vdd):
    """A logic level read from a pin; anything between 20 % and 80 % of the supply is garbled."""
    if volts >= 0.8 * vdd:
        return 1
    if volts <= 0.2 * vdd:
        return 0
    raise MeasureError(f"{volts:.3f} V is no logic level at {vdd} V")


def read_codes(table, vdd):
    """The code at the middle of each valid pulse, in order."""
    time, valid = column(table, "time"), column(table, "v(valid)")
    rises = crossings(time, valid, vdd / 2, rising=True)
    falls = crossings(time, valid, vdd / 2, rising=False)
    codes = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            break
        middle = (rise + fall) / 2
        bits = [level(value_at(time, column(table, f"v(code{bit})"), middle), vdd) for bit in range(BITS)]
        codes.append(sum(bit << position for position, bit in enumerate(bits)))
    if not codes:
        raise MeasureError("no complete valid pulse in the run")
    return codes


def errors(codes, ideals):
    if not ideals or len(codes) != len(ideals):
        raise MeasureError(f"{len(codes)} codes for {len(ideals)} levels")
    return [code - ideal for code, ideal in zip(codes, ideals)]


def worst_error(codes, ideals):
    return max(abs(error) for error in errors(codes, ideals))
