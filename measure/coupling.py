import math
import re
from pathlib import Path

from measure.waveform import MeasureError

CURRENTS = ("array_current", "bridge_current")


def read_currents(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = dict(re.findall(r"^(array_current|bridge_current)\s*=\s*(\S+)", path.read_text(errors="replace"), re.MULTILINE))
    missing = [name for name in CURRENTS if name not in found]
    if missing:
        raise MeasureError(f"{path}: ngspice printed no {' or '.join(missing)}")
    currents = {}
    for name in CURRENTS:
        try:
            currents[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {found[name]}") from None
        if not math.isfinite(currents[name]) or currents[name] <= 0:
            raise MeasureError(f"{path}: {name} is not a positive current: {found[name]}")
    return currents


def capacitance_ff(current, frequency, volts=1.0):
    if frequency <= 0 or volts <= 0:
        raise MeasureError("the test signal needs a positive frequency and amplitude")
    return current / (2 * math.pi * frequency * volts) * 1e15


# The lone bridge carries the same plate fringe as the bridge in the array, so the difference is
# what the array's wiring adds between dac_lsb and dac_top.
def coupling(path, frequency):
    currents = read_currents(path)
    array_ff = capacitance_ff(currents["array_current"], frequency)
    bridge_ff = capacitance_ff(currents["bridge_current"], frequency)
    return array_ff, bridge_ff, array_ff - bridge_ff
