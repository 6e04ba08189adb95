from .waveform import MeasureError, crossings, value_at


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


def sampling_vgs(time, rst, gate, source, level, lead=0.2e-9):
    """Gate over source of the sampling switch just before each sampling instant (rst falling)."""
    instants = crossings(time, rst, level, rising=False)
    if not instants:
        raise MeasureError("rst never falls, so nothing was sampled")
    return [(instant, value_at(time, gate, instant - lead) - value_at(time, source, instant - lead))
            for instant in instants]


def report_vgs(found, vdd):
    """Lines of the sampling switch's Vgs at every instant, then the smallest as figures."""
    lines = [f"Vgs of the sampling switch at {instant * 1e6:.4f} us: {vgs:.4f} V" for instant, vgs in found]
    smallest = min(vgs for _, vgs in found)
    lines += [f"min_vgs_v = {smallest:.4f}", f"min_vgs_share = {smallest / vdd:.4f}"]
    return "\n".join(lines)
