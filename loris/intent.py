"""The intent of a unit array: what it was drawn to be, as loris.checks reads it."""

import json
import os

KEYS = ("cell", "grid", "groups", "gate_net", "dummy_net", "nets", "rings")


class IntentError(ValueError):
    """An intent that cannot be read or lacks a key."""


def ring(supply, kind, outer=None):
    """A guard ring; outer is its drawn outer box in um, (x1, y1, x2, y2)."""
    entry = {"supply": supply, "kind": kind}
    if outer is not None:
        entry["outer"] = list(outer)
    return entry


def unit_array(cell, grid, groups, gate_net, dummy_net, nets, rings):
    """groups maps each group's drain net to its unit count; rings are ring() entries."""
    return {
        "cell": cell,
        "grid": grid,
        "groups": dict(groups),
        "gate_net": gate_net,
        "dummy_net": dummy_net,
        "nets": list(nets),
        "rings": list(rings),
    }


def read(intent):
    """An intent dict, or the path of an intent file, checked against KEYS."""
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
    missing = [key for key in KEYS if key not in intent]
    if missing:
        raise IntentError(f"intent lacks {', '.join(missing)}")
    if not isinstance(intent["groups"], dict) or not isinstance(intent["nets"], list):
        raise IntentError("intent 'groups' must be an object and 'nets' a list")
    try:
        if float(intent["grid"]) <= 0:
            raise ValueError
    except (TypeError, ValueError):
        raise IntentError(f"intent grid {intent['grid']!r} is not a positive length")
    return intent
