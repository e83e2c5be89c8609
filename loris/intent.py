"""The intent of a unit array: what it was drawn to be, as loris.checks reads it."""

import json
import os

KEYS = ("cell", "grid", "groups", "gate_net", "dummy_net", "nets", "rings")
# a logic cell: rows of gates, whose every routed net is listed
LOGIC = "logic"
LOGIC_KEYS = ("kind", "cell", "grid", "nets")
# optional: each group's own gate net, and the net of the groups' other diffusion where it is
# not the dummy net (a differential pair's tail)
OPTIONAL = ("gate_nets", "source_net")


class IntentError(ValueError):
    """An intent that cannot be read or lacks a key."""


def ring(supply, kind, outer=None):
    """A guard ring; outer is its drawn outer box in um, (x1, y1, x2, y2)."""
    entry = {"supply": supply, "kind": kind}
    if outer is not None:
        entry["outer"] = list(outer)
    return entry


def unit_array(cell, grid, groups, gate_net, dummy_net, nets, rings, gate_nets=None,
               source_net=None):
    """groups maps each group's drain net to its unit count; rings are ring() entries;
    gate_nets maps a group's drain net to its gate net where groups have gates of their own."""
    intent = {
        "cell": cell,
        "grid": grid,
        "groups": dict(groups),
        "gate_net": gate_net,
        "dummy_net": dummy_net,
        "nets": list(nets),
        "rings": list(rings),
    }
    if gate_nets is not None:
        intent["gate_nets"] = dict(gate_nets)
    if source_net is not None:
        intent["source_net"] = source_net
    return intent


def logic_cell(cell, grid, nets):
    """A logic cell's intent: its nets, each labelled once on one connected piece."""
    return {"kind": LOGIC, "cell": cell, "grid": grid, "nets": sorted(nets)}


def read(intent):
    """An intent dict, or the path of an intent file, checked against KEYS and OPTIONAL."""
    if isinstance(intent, (str, os.PathLike)):
        try:
            with open(intent) as handle:
                intent = json.load(handle)
        except FileNotFoundError:
            raise IntentError(f"intent file {os.fspath(intent)} not found")
        except (OSError, ValueError) as error:
            raise IntentError(f"intent file {os.fspath(intent)} unreadable: {error}")
    if not isinstance(intent, dict):
        raise IntentError("intent is not a JSON object")
    kind = intent.get("kind")
    if kind is not None and kind != LOGIC:
        raise IntentError(f"intent kind {kind!r} is unknown (a unit array has none, a logic cell {LOGIC!r})")
    if kind == LOGIC:
        return _read_logic(intent)
    missing = [key for key in KEYS if key not in intent]
    if missing:
        raise IntentError(f"intent lacks {', '.join(missing)}")
    if not isinstance(intent["groups"], dict) or not isinstance(intent["nets"], list):
        raise IntentError("intent 'groups' must be an object and 'nets' a list")
    _check_grid(intent)
    _read_optional(intent)
    return intent


def _read_optional(intent):
    groups = intent["groups"]
    if "gate_nets" in intent:
        gate_nets = intent["gate_nets"]
        if not isinstance(gate_nets, dict) or not all(isinstance(net, str) for net in gate_nets.values()):
            raise IntentError(f"intent gate_nets {gate_nets!r} is not an object of net names")
        strangers = sorted(str(key) for key in gate_nets if key not in groups)
        if strangers:
            raise IntentError(f"intent gate_nets names {', '.join(strangers)}, no group")
        ungated = [group for group in groups if group not in gate_nets]
        if ungated and not isinstance(intent["gate_net"], str):
            raise IntentError(f"intent gives no gate net for {', '.join(ungated)}")
    if "source_net" in intent and not isinstance(intent["source_net"], str):
        raise IntentError(f"intent source_net {intent['source_net']!r} is not a net name")


def _read_logic(intent):
    missing = [key for key in LOGIC_KEYS if key not in intent]
    if missing:
        raise IntentError(f"logic intent lacks {', '.join(missing)}")
    nets = intent["nets"]
    if not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net for net in nets):
        raise IntentError("logic intent 'nets' must be a non-empty list of net names")
    _check_grid(intent)
    return intent


def _check_grid(intent):
    try:
        if float(intent["grid"]) <= 0:
            raise ValueError
    except (TypeError, ValueError):
        raise IntentError(f"intent grid {intent['grid']!r} is not a positive length")
