"""Layout invariants of loris unit arrays, read from the generated GDS."""

from .extract import Extraction, InputError, extraction, load_intent, read_layout
from .invariants import (CHECKS, LOGIC_CHECKS, Result, check_centroid, check_connected, check_gates,
                         check_neighbours, check_ring, classify, run_all)

__all__ = [
    "CHECKS", "LOGIC_CHECKS", "Extraction", "InputError", "Result", "check_centroid", "check_connected",
    "check_gates", "check_neighbours", "check_ring", "classify", "extraction",
    "load_intent", "read_layout", "run_all",
]
