from dataclasses import dataclass

from .waveform import MeasureError
from .weights import CODES, LSB_BITS, UNITS, sample_unit

BOLTZMANN = 1.380649e-23
NOMINAL_TRIM = 8
TRIM_CODES = 16

# CHARGE OFFSET RUN
OFFSET_UNITS = 16  # first trial, code 512
OFFSET_INPUT_LSB = 511.5


@dataclass
class BlockResults:
    units: list  # MSB unit weights in LSB, trim code 8
    bits: list  # LSB bit weights in LSB, trim code 8
    segments: list  # the whole LSB segment in LSB at trim codes 0 to 15
    bridge_ratio: float  # dac_lsb step over dac_top step, trim code 8
    gain: float  # sampling gain at trim code 8
    offset_mv: float
    noise_mv: float
    top_uv: float  # kT/C noise on dac_top
    hold_uv: float  # kT/C noise on cmp_ref
    temp_c: float
    held_mv: float  # dac_top less cmp_ref in the first trial of the charge offset run, None if not run
    vref: float


def ktc_capacitance_ff(noise_uv, temp_c):
    if noise_uv <= 0:
        raise MeasureError(f"kT/C noise of {noise_uv} uV")
    return BOLTZMANN * (temp_c + 273.15) / (noise_uv * 1e-6) ** 2 * 1e15


def parameters(blocks):
    """The model's capacitances in fF, bridge ratios, and comparator in V, from the block runs.

    The weights give every capacitance in LSB capacitances (the sampled capacitance over 1024), and the
    gain gives dac_top in conversion as the sampled capacitance over the gain. The kT/C noise gives dac_top
    while tracking, which is larger only by the bridge times its ratio (about 0.1 %), so it sets the scale.
    """
    if len(blocks.units) != UNITS:
        raise MeasureError(f"{len(blocks.units)} MSB unit weights, {UNITS} expected")
    if len(blocks.bits) != LSB_BITS:
        raise MeasureError(f"{len(blocks.bits)} LSB bit weights, {LSB_BITS} expected")
    if len(blocks.segments) != TRIM_CODES:
        raise MeasureError(f"LSB segment weights at {len(blocks.segments)} trim codes, {TRIM_CODES} expected")
    if not 0 < blocks.bridge_ratio < 1 or not 0 < blocks.gain < 1:
        raise MeasureError("the bridge ratio or the gain lies outside 0 to 1")
    if min(blocks.bits) <= 0 or min(blocks.units) <= 0 or min(blocks.segments) <= 0:
        raise MeasureError("a unit, LSB or segment weight is not positive")
    if blocks.vref <= 0:
        raise MeasureError(f"reference of {blocks.vref} V")

    # Every LSB plate reaches dac_top through the one bridge, so the segment's weight at each trim code
    # scales the bridge ratio of code 8.
    ratios = [blocks.bridge_ratio * weight / blocks.segments[NOMINAL_TRIM] for weight in blocks.segments]

    track = ktc_capacitance_ff(blocks.top_uv, blocks.temp_c)
    lsb = blocks.gain * track / CODES
    values = {f"c_unit{index}": weight * lsb for index, weight in enumerate(blocks.units)}
    values["c_sample"] = sample_unit(blocks.units) * lsb
    values.update({f"c_bit{bit}": weight * lsb / blocks.bridge_ratio for bit, weight in enumerate(blocks.bits)})
    values.update({f"bridge_ratio{code}": ratio for code, ratio in enumerate(ratios)})
    values["c_top"] = track
    values["c_track"] = track
    values["c_hold"] = ktc_capacitance_ff(blocks.hold_uv, blocks.temp_c)
    values["offset"] = blocks.offset_mv * 1e-3

    # The array's own weights predict the first trial, so what is left is the charge that the top-plate and
    # cmp_ref switches leave unequal at the sampling instant, as a step on dac_top.
    expected = blocks.gain * (sum(blocks.units[:OFFSET_UNITS]) - OFFSET_INPUT_LSB) * blocks.vref / CODES
    values["top_offset"] = 0.0 if blocks.held_mv is None else blocks.held_mv * 1e-3 - expected
    values["noise_rms"] = blocks.noise_mv * 1e-3
    values["temp_c"] = blocks.temp_c
    return values


def input_offset_lsb(values, vref):
    """The dac_top step of the charge offset referred to the input, positive where codes read low."""
    sampled = sum(values[f"c_unit{index}"] for index in range(UNITS)) + values["c_sample"]
    return values["top_offset"] * values["c_top"] / sampled * CODES / vref


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def write(values, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
