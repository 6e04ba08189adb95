from .waveform import MeasureError, crossings, value_at

LOW = 0.3  # of the supply
HIGH = 0.7
LONGEST_UNDEFINED = 10e-9  # s between LOW and HIGH


def window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = [index for index, when in enumerate(time) if start < when < stop]
    return ([start] + [time[index] for index in inside] + [stop],
            [value_at(time, values, start)] + [values[index] for index in inside] + [value_at(time, values, stop)])


def spans(time, values, levels):
    """The window cut at every crossing of the levels, as (begin, end, value at the middle)."""
    cuts = sorted({time[0], time[-1]} | {when for level in levels for rising in (True, False)
                                         for when in crossings(time, values, level, rising)})
    return [(begin, end, value_at(time, values, (begin + end) / 2)) for begin, end in zip(cuts, cuts[1:])]


def activity(time, values, vdd, start, stop):
    """Transitions of a logic node inside the window, and the share of the window it spends above half the supply.
    A transition counts once the node passes from below LOW to above HIGH or back, so an edge that rings about the
    middle counts once."""
    time, values = window(time, values, start, stop)
    low, high = LOW * vdd, HIGH * vdd

    # logic levels
    undefined = 0.0
    for begin, end, middle in spans(time, values, (low, high)):
        undefined = undefined + end - begin if low < middle < high else 0.0
        if undefined > LONGEST_UNDEFINED:
            raise MeasureError(f"the node stays between {low:g} and {high:g} V for more than "
                               f"{LONGEST_UNDEFINED * 1e9:g} ns, up to {end:g} s")

    # transitions
    edges = sorted([(when, True) for when in crossings(time, values, high, True)]
                   + [(when, False) for when in crossings(time, values, low, False)])
    state = values[0] > vdd / 2
    toggles = 0
    for _, rising in edges:
        if rising != state:
            state = rising
            toggles += 1

    # time above half the supply
    above = sum(end - begin for begin, end, middle in spans(time, values, (vdd / 2,)) if middle > vdd / 2)
    return toggles, above / (stop - start)
