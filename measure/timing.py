from .waveform import MeasureError


def nearest(edges, others):
    """Each edge paired with the nearest of the other edges, as a signed delay (negative when the other leads)."""
    if not edges:
        raise MeasureError("no edge to pair")
    if not others:
        raise MeasureError("no edge to pair with")
    return [min(others, key=lambda when: abs(when - edge)) - edge for edge in edges]
