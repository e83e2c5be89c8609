# Known misses

Cases a check gets wrong that stay listed (the test is marked xfail, strict) until the
check or the layout changes.

| test | case | what the check does | why |
| --- | --- | --- | --- |
| tests/test_checks.py::test_ring_side_deleted_fails[ptap-bottom-True] | synthetic 3 x 3 array with tie strips; the guard ring's bottom tie side (Activ, pSD, Cont) deleted | `ring` passes | the bottom tie strip runs from the ring's left side to its right side, so strip + remaining sides are still one closed tie loop around every unit gate. The same holds in the real master_array, where the bottom strip abuts the ring's bottom side: build/gds/master_array.gds read with klayout.db, the top cell's Activ/pSD/Metal1/Cont boxes of the ring's bottom side (the lowest Activ box) erased, then `loris.checks.run_all(layout, "build/gds/master_array.json")`: all five PASS. Caught when the intent ring carries `"outer"` (the ring's drawn outer box, um): test_ring_side_deleted_fails_with_outer_box_in_intent; the same real-array edit with `"outer": [-1.06, -122.965, 181.62, 6.09]` added to the intent gives `ring FAIL`. |
