# Cases of the slowest-state check

These files feed the unit tests of `tests/char/slowest_check.py` in `tests/unit/test_slowest_check.py`.

| file | contents |
|---|---|
| report_arcs.json | a shortened copy of the `report.json` of a sign-off run of the logic, liberty, arcs and rebuilt checks, keeping six of the failed arcs items of wp_cla4_1, two passed arcs items and one item of each other check |
| report_truncated.json | the first 700 characters of report_arcs.json, which are no JSON |
| report_garbled.json | a small report written for the test, with a failed delay item whose text lacks the allowed difference and a failed leakage item |
| slowest.txt | the characteriser's `build/char/slowest.txt` from the same characterisation as the report |
| slowest_missing_line.txt | slowest.txt without the line of wp_cla4_1 CLK-C1 rise |
| pending | pending rows written for the test, naming items of report_arcs.json. The rows of delay and slew of CLK-C1 agree with the real run. The row of delay/C0-C2 gives a reason other than `tool:` for an item that the real run explains, and two `tool:` rows name an item that did not fail and one that the real run does not explain. |
