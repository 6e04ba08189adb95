import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    # case tables written by a script carry a comment line
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    names = [name.lower() for name in rows[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name time and then distinct vectors")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, {len(names)} expected")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no vector {name}") from None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found
