from .waveform import MeasureError, crossings, value_at


def nearest(edges, others):
    """Each edge paired with the nearest of the other edges, as a signed delay (negative when the other leads)."""
    if not edges:
        raise MeasureError("no edge to pair")
    if not others:
        raise MeasureError("no edge to pair with")
    return [min(others, key=lambda when: abs(when - edge)) - edge for edge in edges]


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
