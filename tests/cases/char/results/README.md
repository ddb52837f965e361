# Result files

Each file is in the form that a characterisation deck echoes, one `name value` line per measurement. `good.txt` reads cleanly. The others each hold one fault that the reader must refuse: a number with a letter O in place of a zero, a measurement that ngspice could not make (an empty value), a measurement left out, an error line of ngspice's own, and a name given twice.

The files whose names begin with `search_slew` hold two cycles of a search transient, each with the delay and the 20 to 80 % slew of C2. In `search_slews.txt` the first cycle has the larger delay and the second the larger slew. Each of the others differs from it in the second cycle's slew only.

| file | the second cycle's slew |
|---|---|
| search_slews.txt | 187.45 ps |
| search_slew_missing.txt | left out |
| search_slew_failed.txt | an empty value, as ngspice writes for a measurement that it could not make |
| search_slew_garbled.txt | a letter A among the digits |
| search_slew_late.txt | 2740.2 ps, longer than the window of a search cycle at the typical corner |

`far_corner.txt` holds four cycles of a search at the table's far corner, each with the delay and the slew of C1. The test takes cycle 0 as the search point's delay state and cycle 1 as its slew state. Cycle 2 is 1.01 % slower than both in delay and slew, and cycle 3 is 0.99 % slower.

| cycle | delay ps | slew ps |
|---|---|---|
| 0 | 1000.0 | 600.0 |
| 1 | 990.0 | 620.0 |
| 2 | 1010.1 | 626.3 |
| 3 | 1009.9 | 626.1 |
