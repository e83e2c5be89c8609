# Known misses

Cases a check gets wrong that stay listed (the test is marked xfail, strict) until the
check or the layout changes.

| test | case | what the check does | why |
| --- | --- | --- | --- |
| tests/test_checks.py::test_ring_side_deleted_fails[ptap-bottom-True] | synthetic 3 x 3 array with tie strips, the intent without the ring's outer box; the guard ring's bottom tie side (Activ, pSD, Cont) deleted | `ring` passes | The bottom tie strip runs from the ring's left side to its right side, so the strip and the remaining sides still close a tie loop around every unit gate. Built cells are not exposed, because their intent always carries the ring's drawn outer box (master_array: [-1.06, -122.965, 198.62, 6.09] um), and with it the same deletion gives `ring FAIL` (test_ring_side_deleted_fails_with_outer_box_in_intent). |
