"""Layout invariants of loris unit arrays, read from the generated GDS.

    from loris.checks import run_all, check_centroid
    results = run_all("build/gds/master_array.gds", "build/gds/master_array.json")
    ok = all(r.ok for r in results)

Every check_* takes (layout_or_path, intent): a GDS path, a klayout.db.Layout or an
Extraction (made once with `extraction(...)` and shared between checks), and the
intent as a dict or a JSON path. Each returns a Result (name, ok, message, problems,
worst). Unreadable input (missing or garbled GDS, no such top cell, bad intent)
raises InputError. See extract.py for how nets and units are read and
invariants.py for what each check demands.

Command line: python3 -m loris.checks GDS [--intent JSON]  (one line per check,
exit 0 all pass, 1 some check fails, 2 unreadable input).
"""

from .extract import Extraction, InputError, extraction, load_intent, read_layout
from .invariants import (CHECKS, Result, check_centroid, check_connected, check_gates,
                         check_neighbours, check_ring, classify, run_all)

__all__ = [
    "CHECKS", "Extraction", "InputError", "Result", "check_centroid", "check_connected",
    "check_gates", "check_neighbours", "check_ring", "classify", "extraction",
    "load_intent", "read_layout", "run_all",
]
