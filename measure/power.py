from .waveform import MeasureError, column


def average_power(table, supplies, start, stop):
    """supplies maps the current vector of each voltage source to its voltage. ngspice gives the current into the
    source's positive terminal, so a supply that delivers power reads negative."""
    time = column(table, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    if not supplies:
        raise MeasureError("no supply given")
    energy = 0.0
    for name, volts in supplies.items():
        current = column(table, name)
        for index in range(1, len(time)):
            left, right = max(time[index - 1], start), min(time[index], stop)
            if right <= left:
                continue
            span = time[index] - time[index - 1]
            at = lambda when: current[index - 1] + (current[index] - current[index - 1]) * (when - time[index - 1]) / span
            energy -= volts * (at(left) + at(right)) / 2 * (right - left)
    return energy / (stop - start)
