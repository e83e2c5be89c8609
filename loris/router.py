"""Channel router: left-edge track assignment below a row of units."""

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
        segment = spans.setdefault(net, Segment(net, x, x))
        segment.x1 = min(segment.x1, x)
        segment.x2 = max(segment.x2, x)
        segment.pins.append(x)
    segments = list(spans.values())
    if exit_x is not None:
        for segment in segments:
            segment.x1 = min(segment.x1, exit_x)
            segment.x2 = max(segment.x2, exit_x)

    # fill each track greedily
    segments.sort(key=lambda segment: (segment.x1, segment.x2, segment.net))
    ends = []  # right end of each track
    for segment in segments:
        for track, end in enumerate(ends):
            if segment.x1 >= end + min_gap:
                segment.track = track
                ends[track] = segment.x2
                break
        else:
            segment.track = len(ends)
            ends.append(segment.x2)
    return segments, len(ends)
