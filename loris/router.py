"""Channel router, first cut: left-edge track assignment between rows of units.

A channel is a horizontal strip below a row. Each pin is (x, net): a Metal1 stub that
comes down from the row above at x. Each net gets a horizontal Metal2 segment spanning
its pins (and, where the net must leave the channel, the channel's exit at its left
end); segments whose spans do not overlap may share a track (the left-edge algorithm,
without doglegs in this first cut). Stubs are Metal1, tracks Metal2, so a stub crosses
other nets' tracks without touching them. No shape of the channel lies over a row.
"""

from dataclasses import dataclass, field


@dataclass
class Segment:
    net: str
    x1: float
    x2: float
    pins: list = field(default_factory=list)
    track: int = -1


def left_edge(pins, exit_x=None, min_gap=1.0):
    """Assign tracks to nets. `pins` is a list of (x, net); `exit_x`, where given, is
    an x every net must reach (the channel's exit to its trunks). Returns the list of
    segments with their track index (0 = nearest the row) and the number of tracks.

    Two segments share a track only if they are `min_gap` or more apart.
    """
    spans = {}
    for x, net in pins:
        seg = spans.setdefault(net, Segment(net, x, x))
        seg.x1 = min(seg.x1, x)
        seg.x2 = max(seg.x2, x)
        seg.pins.append(x)
    segs = list(spans.values())
    if exit_x is not None:
        for s in segs:
            s.x1 = min(s.x1, exit_x)
            s.x2 = max(s.x2, exit_x)
    # left edge: sort by left end, fill each track greedily
    segs.sort(key=lambda s: (s.x1, s.x2, s.net))
    ends = []  # right end of the last segment on each track
    for s in segs:
        for t, end in enumerate(ends):
            if s.x1 >= end + min_gap:
                s.track = t
                ends[t] = s.x2
                break
        else:
            s.track = len(ends)
            ends.append(s.x2)
    return segs, len(ends)
