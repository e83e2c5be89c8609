"""Reading the kit's files and the generated tables, failing on any that cannot be read."""

import math


def read_text(path, error):
    """The whole text of `path`; an unreadable or non-text file raises `error`."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem}") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path} is not text: {problem}") from None


def number(text, where, error, kind=float):
    """A finite number (or a whole one, with kind=int) from a table's field."""
    try:
        value = kind(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not {'a whole number' if kind is int else 'a number'}") from None
    if kind is float and not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value
