from .boundary import worst_step_error
from .waveform import MeasureError

UNITS = 31
LSB_BITS = 5
CODES = 1024


def sampling_gain(first, second, vin_first, vin_second, added=0.0):
    """dac_top against vmid after sampling two inputs, the second read with plates of `added` volts more raised."""
    if vin_second == vin_first:
        raise MeasureError("the two sampled inputs are equal")
    gain = (first - second + added) / (vin_second - vin_first)
    if not 0 < gain < 1:
        raise MeasureError(f"sampling gain {gain:.4f} is outside 0 to 1")
    return gain


def in_lsb(volts, gain, vref):
    return CODES * volts / (gain * vref)


def bridge_coupling(top_steps, lsb_steps):
    """dac_top step per dac_lsb step for plates on the LSB side, from the sums of many steps.

    Every LSB-side plate moves dac_top by this fraction of its dac_lsb step, so the small top steps are read
    from the far larger lsb steps.
    """
    if not top_steps or len(top_steps) != len(lsb_steps):
        raise MeasureError(f"{len(top_steps)} dac_top steps for {len(lsb_steps)} dac_lsb steps")
    lsb_total = sum(lsb_steps)
    if lsb_total == 0:
        raise MeasureError("dac_lsb does not move")
    coupling = sum(top_steps) / lsb_total
    if not 0 < coupling < 1:
        raise MeasureError(f"dac_top follows dac_lsb by {coupling:.4f}, outside 0 to 1")
    return coupling


def endpoint_inl(units):
    """Signed INL of the 32 MSB levels against the line through the first and last."""
    if len(units) != UNITS:
        raise MeasureError(f"{len(units)} MSB unit weights, {UNITS} expected")
    levels = [0.0]
    for weight in units:
        levels.append(levels[-1] + weight)
    slope = levels[-1] / UNITS
    if slope <= 0:
        raise MeasureError("the MSB levels do not rise")
    return [level - index * slope for index, level in enumerate(levels)]


def worst(values):
    if not values:
        raise MeasureError("no values")
    return max(abs(value) for value in values)


def boundary_steps(units, bits):
    """Step k + 1 turns MSB unit k on and every LSB bit off."""
    if len(units) != UNITS:
        raise MeasureError(f"{len(units)} MSB unit weights, {UNITS} expected")
    if len(bits) != LSB_BITS:
        raise MeasureError(f"{len(bits)} LSB bit weights, {LSB_BITS} expected")
    return [weight - sum(bits) for weight in units]


def step_error(units, bits):
    return worst_step_error(boundary_steps(units, bits))


def sample_unit(units):
    """The sample-only unit is never switched, so its weight is what the sampling gain leaves."""
    if len(units) != UNITS:
        raise MeasureError(f"{len(units)} MSB unit weights, {UNITS} expected")
    return CODES - sum(units)
