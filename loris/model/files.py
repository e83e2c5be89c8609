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


def table_rows(path, generator, columns, error):
    """(where, fields) of each data row of a generated CSV table whose first line names its
    generator and whose header is `columns`; comment and blank lines are passed over."""
    lines = read_text(path, error).splitlines()
    if not lines or not lines[0].startswith("#") or generator not in lines[0]:
        raise error(f"{path}: the first line must name its generator, {generator}")
    rows = [line for line in lines[1:] if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != tuple(columns):
        raise error(f"{path}: the header must be {','.join(columns)}")
    made = []
    for number, line in enumerate(rows[1:], start=3):
        where = f"{path} row {number}"
        fields = line.split(",")
        if len(fields) != len(columns):
            raise error(f"{where}: {len(fields)} fields, expected {len(columns)}")
        made.append((where, fields))
    return made
