"""Channel routers: left-edge tracks below a row of units, and a two-layer dogleg
router between two rows."""

import math
import numbers
from dataclasses import dataclass, field

from . import geom, pdk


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


RUN_W = geom.VIA_PAD  # Metal3 runs and Metal2 branches as wide as a Via2 pad
RUN_END = round(RUN_W / 2 + 0.05, 6)  # half a via pad plus an end cap
TRACK_PITCH = 0.60
MARGIN = 0.60
COLUMN_PITCH = 0.60
MIN_GAP = round(2 * RUN_END + pdk.RULES["Mn.b"], 6)  # Mn.b between the end pads of two runs
EXIT_PIN = 0.50


@dataclass
class ChannelRoute:
    """A routed channel. Tracks count down from the top edge (track 0 nearest it).

    runs: (net, x1, x2, track), horizontal on Metal3; x1 is -inf or x2 is inf where
    the run leaves at the channel's left or right end.
    branches: (net, x, upper, lower), vertical on Metal2 at a pin column; upper is
    "top" or a track, lower is a track or "bottom".
    left, right: net -> track of the run that leaves at that end.
    """

    tracks: int
    runs: list
    branches: list
    left: dict
    right: dict

    def draw(self, canvas, y_top, x_left, x_right, pitch=TRACK_PITCH, margin=MARGIN):
        return draw_channel(canvas, self, y_top, x_left, x_right, pitch, margin)


@dataclass
class _Subnet:
    net: str
    x1: float
    x2: float
    track: int = -1


def _edge_pins(pins, edge):
    placed = {}
    for pin in pins:
        try:
            x, net = pin
        except (TypeError, ValueError):
            raise TypeError(f"{edge} pin {pin!r} is not an (x, net) pair") from None
        if isinstance(x, bool) or not isinstance(x, numbers.Real):
            raise TypeError(f"{edge} pin {pin!r}: x must be a number in um")
        if not math.isfinite(x):
            raise ValueError(f"{edge} pin {pin!r}: x must be finite")
        if not isinstance(net, str) or not net:
            raise TypeError(f"{edge} pin {pin!r}: the net must be a non-empty string")
        x = round(float(x), 6)
        if placed.setdefault(x, net) != net:
            raise ValueError(f"{edge} pins of {placed[x]} and {net} share x = {x:g}")
    return placed


def _exit_nets(nets, end):
    if isinstance(nets, str):
        raise TypeError(f"{end} exits must be a list of nets, not the string {nets!r}")
    for net in nets:
        if not isinstance(net, str) or not net:
            raise TypeError(f"{end} exit {net!r} is not a net name")
    return list(dict.fromkeys(nets))


def _find_cycle(successors):
    """A cycle of the graph as (node, next node, column) steps, or None."""
    state = [0] * len(successors)
    for start in range(len(successors)):
        if state[start]:
            continue
        path, columns, pending = [start], [], [iter(successors[start].items())]
        state[start] = 1
        while path:
            step = next(pending[-1], None)
            if step is None:
                state[path.pop()] = 2
                pending.pop()
                if columns:
                    columns.pop()
                continue
            target, x = step
            if state[target] == 1:
                i = path.index(target)
                nodes = path[i:] + [target]
                return list(zip(nodes, nodes[1:], columns[i:] + [x]))
            if state[target] == 0:
                state[target] = 1
                path.append(target)
                columns.append(x)
                pending.append(iter(successors[target].items()))
    return None


def route_channel(top, bottom, left=(), right=(), min_gap=MIN_GAP, column_pitch=COLUMN_PITCH):
    """Route a two-layer channel between two rows with restricted doglegs (Deutsch).

    `top` and `bottom` are (x, net) pins on the channel's edges, in um; `left` and
    `right` name the nets that leave at either end. Runs on one track keep `min_gap`
    between their end columns; pin columns must be `column_pitch` apart.
    """
    top, bottom = _edge_pins(top, "top"), _edge_pins(bottom, "bottom")
    left, right = _exit_nets(left, "left"), _exit_nets(right, "right")

    # columns at least one pitch apart
    def at(x):
        return ", ".join(f"{edge} {pins[x]}" for edge, pins in (("top", top), ("bottom", bottom)) if x in pins)

    columns = sorted(set(top) | set(bottom))
    for a, b in zip(columns, columns[1:]):
        if b - a < column_pitch - 1e-9:
            raise ValueError(f"pin columns x = {a:g} ({at(a)}) and x = {b:g} ({at(b)}) are "
                             f"{b - a:.3f} um apart, closer than the column pitch {column_pitch:g} um")

    # terminals of every net
    stops, terminals = {}, {}
    for pins in (top, bottom):
        for x, net in pins.items():
            stops.setdefault(net, set()).add(x)
            terminals[net] = terminals.get(net, 0) + 1
    for net in left + right:
        terminals[net] = terminals.get(net, 0) + 1
        stops.setdefault(net, set())
    for net, count in terminals.items():
        if count < 2:
            where = [f"{edge} x = {x:g}" for edge, pins in (("top", top), ("bottom", bottom))
                     for x, name in pins.items() if name == net]
            where += [f"{end} exit" for end, nets in (("left", left), ("right", right)) if net in nets]
            raise ValueError(f"net {net} has one terminal ({where[0]}): a channel net needs two or more pins or exits")

    # subnets between neighbouring terminals
    subnets, ends = [], {}
    for net in sorted(stops):
        xs = sorted(stops[net])
        if net in left:
            xs.insert(0, -math.inf)
        if net in right:
            xs.append(math.inf)
        for x1, x2 in zip(xs, xs[1:]):
            ends.setdefault((net, x1), []).append(len(subnets))
            ends.setdefault((net, x2), []).append(len(subnets))
            subnets.append(_Subnet(net, x1, x2))

    # vertical constraint graph on subnets
    successors = [{} for _ in subnets]
    predecessors = [set() for _ in subnets]
    for x in columns:
        upper, lower = top.get(x), bottom.get(x)
        if upper is None or lower is None or upper == lower:
            continue
        for u in ends[(upper, x)]:
            for v in ends[(lower, x)]:
                successors[u].setdefault(v, x)
                predecessors[v].add(u)
    cycle = _find_cycle(successors)
    if cycle:
        steps = ", ".join(f"{subnets[u].net} above {subnets[v].net} at x = {x:g}" for u, v, x in cycle)
        raise ValueError(f"cyclic vertical constraint: {steps}")

    # left-edge fill, one track at a time
    remaining = sorted(range(len(subnets)), key=lambda i: (subnets[i].x1, subnets[i].x2, subnets[i].net))
    tracks = []
    while remaining:
        placed, rest = [], []
        for i in remaining:
            subnet = subnets[i]
            ready = all(subnets[p].track >= 0 for p in predecessors[i])
            if ready and placed:
                last = subnets[placed[-1]]
                touching = last.net == subnet.net and last.x2 == subnet.x1
                ready = touching or subnet.x1 >= last.x2 + min_gap - 1e-9
            (placed if ready else rest).append(i)
        for i in placed:
            subnets[i].track = len(tracks)
        tracks.append(placed)
        remaining = rest

    # runs, merged where one net's subnets touch on a track
    runs = []
    for track, placed in enumerate(tracks):
        for i in placed:
            subnet = subnets[i]
            if runs and runs[-1][3] == track and runs[-1][0] == subnet.net and runs[-1][2] == subnet.x1:
                runs[-1] = (subnet.net, runs[-1][1], subnet.x2, track)
            else:
                runs.append((subnet.net, subnet.x1, subnet.x2, track))

    # branches at pin columns
    branches = []
    for x in columns:
        for net in dict.fromkeys(name for name in (top.get(x), bottom.get(x)) if name):
            levels = [subnets[i].track for i in ends.get((net, x), [])]
            upper = "top" if top.get(x) == net else min(levels)
            lower = "bottom" if bottom.get(x) == net else max(levels)
            branches.append((net, x, upper, lower))

    exits = [{net: subnets[ends[(net, end)][0]].track for net in nets}
             for nets, end in ((left, -math.inf), (right, math.inf))]
    return ChannelRoute(len(tracks), runs, branches, *exits)


def channel_height(tracks, pitch=TRACK_PITCH, margin=MARGIN):
    """Height of a channel of `tracks` tracks, edge to edge, in um."""
    return pdk.snap(2 * margin + max(tracks - 1, 0) * pitch)


def draw_channel(canvas, route, y_top, x_left, x_right, pitch=TRACK_PITCH, margin=MARGIN):
    """Draw a routed channel below y_top: runs on Metal3, branches on Metal2, Via2
    where a branch meets a run of its net. Returns the channel height."""
    if pitch < RUN_W + pdk.RULES["Mn.b"] - 1e-9:
        raise ValueError(f"track pitch {pitch:g} um leaves less than Mn.b between {RUN_W:g} um runs")
    columns = [x for _, x, _, _ in route.branches]
    if columns and (x_left > min(columns) - RUN_END + 1e-9 or x_right < max(columns) + RUN_END - 1e-9):
        raise ValueError(f"channel ends x = {x_left:g} .. {x_right:g} do not clear its pin columns "
                         f"x = {min(columns):g} .. {max(columns):g} by {RUN_END:g} um")
    height = channel_height(route.tracks, pitch, margin)
    y_bottom = pdk.snap(y_top - height)
    half = RUN_W / 2

    def y(level):
        if level == "top":
            return pdk.snap(y_top)
        if level == "bottom":
            return y_bottom
        return pdk.snap(y_top - margin - level * pitch)

    def depth(level):
        return {"top": -1, "bottom": route.tracks}.get(level, level)

    # branches and their vias
    for net, x, upper, lower in route.branches:
        canvas.box("Metal2", pdk.snap(x - half), y(upper), pdk.snap(x + half), y(lower))
        for name, x1, x2, track in route.runs:
            if name == net and x1 <= x <= x2 and depth(upper) <= track <= depth(lower):
                canvas.via("Metal2", pdk.snap(x), y(track))

    # runs, out to the ends where they leave
    leaving = {}
    for net, x1, x2, track in route.runs:
        start = pdk.snap(x_left) if x1 == -math.inf else pdk.snap(x1 - RUN_END)
        end = pdk.snap(x_right) if x2 == math.inf else pdk.snap(x2 + RUN_END)
        canvas.box("Metal3", start, y(track) - half, end, y(track) + half)
        if x1 == -math.inf:
            leaving[("left", net)] = (start, end, y(track))
        if x2 == math.inf:
            leaving[("right", net)] = (start, end, y(track))

    # labels, with pin boxes at the exits
    labelled = set()
    for end_name, nets in (("left", route.left), ("right", route.right)):
        for net in nets:
            start, end, y_run = leaving[(end_name, net)]
            if end_name == "left":
                box = (start, y_run - half, min(end, pdk.snap(start + EXIT_PIN)), y_run + half)
            else:
                box = (max(start, pdk.snap(end - EXIT_PIN)), y_run - half, end, y_run + half)
            if net in labelled:
                canvas.box("Metal3.pin", *box)
            else:
                canvas.label("Metal3", net, pdk.snap((box[0] + box[2]) / 2), y_run, pin_box=box)
                labelled.add(net)
    for net, x1, x2, track in route.runs:
        if net not in labelled:
            canvas.label("Metal3", net, pdk.snap(x1), y(track))
            labelled.add(net)
    for net, x, upper, lower in route.branches:
        if net not in labelled:
            canvas.label("Metal2", net, pdk.snap(x), pdk.snap((y(upper) + y(lower)) / 2))
            labelled.add(net)
    return height
