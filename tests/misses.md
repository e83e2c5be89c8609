# Known misses

Cases a check gets wrong that stay listed (the test is marked xfail, strict) until the
check or the layout changes.

| test | case | what the check does | why |
| --- | --- | --- | --- |
| tests/test_checks.py::test_ring_side_deleted_fails[ptap-bottom-True] | synthetic 3 x 3 array with tie strips, the intent without the ring's outer box; the guard ring's bottom tie side (Activ, pSD, Cont) deleted | `ring` passes | The bottom tie strip runs from the ring's left side to its right side, so the strip and the remaining sides still close a tie loop around every unit gate. Built cells are not exposed, because their intent always carries the ring's drawn outer box (master_array: [-1.06, -122.965, 198.62, 6.09] um), and with it the same deletion gives `ring FAIL` (test_ring_side_deleted_fails_with_outer_box_in_intent). |

## Ladder faults that rows 1 and 2 cannot catch

An opened ladder device that moves no code by more than half a step, or that leaves every
increment at zero or above, passes row 1 (static_error) or row 2 (monotonic) of the
specification on an accurate decoder. These faults stay listed here. The static bench that
judges rows 1 and 2 comes with the decoder top, so none of them runs against those rows yet.

| fault | row | what the row sees | own row that moves |
| --- | --- | --- | --- |
| leg 1/2 opened | 1 (static_error) | code 0 falls from y = 0.5 to 0, exactly 0.5 step, which row 1 allows | code0_error, planted as fault leg_half_open |
| termination opened | 1 (static_error) | every code rises by its share of the termination; code 31 gives 32/32 of the ladder input, exactly 0.5 step high | code31_error, planted as fault termination_open |
| leg 1 opened | 2 (monotonic) | odd codes repeat the even code below them, increments of zero and two steps, none negative | ladder_code_error by hand (one step at every odd code); not planted |
| leg 1/2 opened | 2 (monotonic) | every code falls by half a step, all increments stay at one step | code0_error, planted as fault leg_half_open |
| termination opened | 2 (monotonic) | every increment grows a little, none negative | code31_error, planted as fault termination_open |
| a series device opened | 2 (monotonic) | the legs beyond it carry nothing, so their codes repeat and the increments are zero or positive | ladder_code_error by hand; not planted |
