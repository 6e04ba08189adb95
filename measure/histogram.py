import re
from pathlib import Path

from .waveform import MeasureError

CODES = 1024
FIRST, LAST = 1, CODES - 2  # codes that a ramp past both ends leaves whole


def read_histogram(path):
    """Counts of codes 0 to 1023 from a tester histogram file, with its trim code and hits per LSB."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no histogram")
    lines = path.read_text().splitlines()
    header = re.fullmatch(r"histogram trim (\d+) hits_per_lsb (\d+)", lines[0].strip()) if lines else None
    if not header:
        raise MeasureError(f"{path}: no histogram header")
    counts = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words) or int(words[0]) != len(counts):
            raise MeasureError(f"{path}:{number}: garbled line")
        counts.append(int(words[1]))
    if len(counts) != CODES:
        raise MeasureError(f"{path}: {len(counts)} codes, {CODES} expected")
    return int(header[1]), int(header[2]), counts


def linearity(counts):
    """DNL and INL in LSB of codes 1 to 1022, each width over their mean. INL is that of each code's lower
    transition against the line through the transitions of codes 1 and 1023."""
    if len(counts) != CODES:
        raise MeasureError(f"{len(counts)} codes, {CODES} expected")
    whole = counts[FIRST:LAST + 1]
    lsb = sum(whole) / len(whole)
    if lsb <= 0:
        raise MeasureError("the histogram is empty")
    dnl = [count / lsb - 1 for count in whole]
    inl, total = [], 0.0
    for value in dnl:
        inl.append(total)
        total += value
    return dnl, inl
