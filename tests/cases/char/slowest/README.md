# Cases of the slowest-state check

These files feed the unit tests of `tests/char/slowest_check.py` in `tests/unit/test_slowest_check.py`.

| file | contents |
|---|---|
| report_arcs.json | a shortened copy of the `report.json` of a sign-off run of the logic, liberty, arcs and rebuilt checks, keeping six of the failed arcs items of wp_cla4_1, two passed arcs items and one item of each other check. Three of the failed items are slew items, and one of them, slew/C0-C2/rise at the typical corner, has a slowest state of its own that differs from that of its delay |
| report_truncated.json | the first 700 characters of report_arcs.json, which are no JSON |
| report_garbled.json | a small report written for the test, with a failed delay item whose text lacks the allowed difference and a failed leakage item |
| slowest.txt | the characteriser's `build/char/slowest.txt` from the same characterisation as the report, with a delay line and a slew line for each edge of each arc. That characterisation searched at one point, and the column of the search point, 0.07ns_0.008pF, was added to each line in the form that the characteriser writes now |
| slowest_missing_line.txt | slowest.txt without the delay line of wp_cla4_1 CLK-C1 rise, whose slew line stays |
| slowest_without_kind.txt | a comment and one line in the form without a table kind, which the check refuses |
| slowest_without_point.txt | a comment and one line in the form without a search point, which the check refuses |
| slowest_unknown_kind.txt | a comment and one line whose table kind is neither delay nor slew |
| slowest_two_points.txt | lines written for the test, giving CLK-C1 rise at two search points, with the same delay state at both and a slew state of its own at the far corner |
| slowest_point_twice.txt | lines written for the test, giving the slew of CLK-C1 rise at the far corner twice |
| pending | pending rows written for the test, naming items of report_arcs.json. The rows of delay and slew of CLK-C1 give a `tool:` reason. The row of delay/C0-C2 gives another reason, and the two last `tool:` rows name an item that is not in the report and a failed item that the tests treat as unexplained. |
