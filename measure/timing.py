from .waveform import MeasureError, crossings


def lags(time, leader, follower, level):
    """Each edge of the leader paired with the follower's next edge in the same direction."""
    found = []
    for rising in (True, False):
        leading = crossings(time, leader, level, rising)
        following = crossings(time, follower, level, rising)
        if not leading:
            raise MeasureError("the leading signal has no " + ("rising" if rising else "falling") + " edge")
        for edge in leading:
            later = [when for when in following if when >= edge]
            if not later:
                raise MeasureError(f"no following edge after {edge:g} s")
            found.append(later[0] - edge)
    return found
