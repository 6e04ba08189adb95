import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from .codes import BITS
from .waveform import MeasureError

MIN_POINTS = 1024
HARMONICS = range(2, 10)
HEADER = re.compile(r"record points ([0-9]+) cycles ([0-9]+) bits ([0-9]+)")
CODE = re.compile(r"code ([0-9]+)")


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float  # against a sine of 2^bits codes peak to peak
    thd_db: float  # harmonics 2 to 9 against the signal
    spur_bin: int  # largest bin other than DC and the signal
    spur_order: int | None  # harmonic order of that bin, if it is one


def check_sampling(points, cycles, least=MIN_POINTS):
    if points < least:
        raise MeasureError(f"{points} points, {least} at least")
    if not 1 <= cycles <= points / 2 - 1:
        raise MeasureError(f"{cycles} cycles is outside 1 to {points / 2 - 1:g} for {points} points")
    if math.gcd(points, cycles) != 1:
        raise MeasureError(f"{cycles} cycles and {points} points have a common factor, so the sampling is not coherent")


def read_record(path):
    """Codes and input cycles of a record written by the model: a header line
    'record points P cycles M bits 10', then P lines 'code N'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty record")

    # header
    header = HEADER.fullmatch(" ".join(lines[0][1]))
    if header is None:
        raise MeasureError(f"{path}:{lines[0][0]}: no header 'record points P cycles M bits {BITS}'")
    points, cycles, bits = map(int, header.groups())
    if bits != BITS:
        raise MeasureError(f"{path}: a record of {bits} bits, {BITS} expected")
    try:
        check_sampling(points, cycles)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # codes
    codes = []
    for number, words in lines[1:]:
        code = CODE.fullmatch(" ".join(words))
        if code is None:
            raise MeasureError(f"{path}:{number}: not a line 'code N'")
        value = int(code.group(1))
        if value >= 2 ** BITS:
            raise MeasureError(f"{path}:{number}: code {value} is outside 0 to {2 ** BITS - 1}")
        codes.append(value)
    if len(codes) != points:
        raise MeasureError(f"{path}: {len(codes)} codes, the header gives {points}")
    return codes, cycles


def folded(frequency, points):
    """The first-Nyquist-zone bin of a tone at `frequency` cycles per record."""
    frequency %= points
    return min(frequency, points - frequency)


def spectrum(codes, cycles, bits=BITS):
    """Figures of a coherently sampled sine with `cycles` periods in the record, taken without a window."""
    samples = numpy.asarray(codes, dtype=float)
    points = len(samples)
    check_sampling(points, cycles)
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    if numpy.ptp(samples) == 0:
        raise MeasureError(f"the record is constant at {samples[0]:g}")

    # one-sided power of each bin
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2 * 2 / points ** 2
    power[0] = 0
    if points % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0
    spur_bin = int(numpy.argmax(others))
    if others[spur_bin] >= signal:
        raise MeasureError(f"bin {spur_bin} is above the signal in bin {cycles}")

    # harmonics
    harmonic_bins = {order: folded(order * cycles, points) for order in HARMONICS}
    spur_order = next((order for order, index in harmonic_bins.items() if index == spur_bin), None)
    distortion = sum(power[index] for index in harmonic_bins.values())

    with numpy.errstate(divide="ignore"):
        sndr_db = float(10 * numpy.log10(signal / others.sum()))
        sfdr_db = float(10 * numpy.log10(signal / others[spur_bin]))
        thd_db = float(10 * numpy.log10(distortion / signal))
    signal_dbfs = float(20 * numpy.log10(numpy.sqrt(2 * signal) / 2 ** (bits - 1)))
    return Spectrum(sndr_db, sfdr_db, (sndr_db - 1.76) / 6.02, signal_dbfs, thd_db, spur_bin, spur_order)


@dataclass(frozen=True)
class Distortion:
    harmonics_db: dict  # harmonic order to its level against the fundamental
    thd_db: float
    floor_db: float  # largest bin that holds neither DC, the fundamental nor a listed harmonic


def distortion(samples, cycles, orders=range(2, 6)):
    """Harmonics of a coherently sampled sine of any length, each folded into the record's bins, taken without
    a window. Every harmonic needs a bin of its own, away from DC and the fundamental."""
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    check_sampling(points, cycles, least=8)
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")

    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    power[0] = 0
    signal = power[cycles]
    if signal == 0:
        raise MeasureError("the record holds no fundamental")

    # folded harmonics
    bins = {order: folded(order * cycles, points) for order in orders}
    taken = [0, cycles, *bins.values()]
    if len(set(taken)) != len(taken):
        raise MeasureError(f"harmonics {list(orders)} of {cycles} cycles share bins in {points} points: {bins}")
    if points % 2 == 0:
        power[-1] /= 2

    others = power.copy()
    others[taken] = 0
    with numpy.errstate(divide="ignore"):
        levels = {order: float(10 * numpy.log10(power[index] / signal)) for order, index in bins.items()}
        thd_db = float(10 * numpy.log10(sum(power[index] for index in bins.values()) / signal))
        floor_db = float(10 * numpy.log10(others.max() / signal))
    return Distortion(levels, thd_db, floor_db)
