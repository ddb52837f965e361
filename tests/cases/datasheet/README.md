# Datasheet cases

`tests/unit/test_datasheet.py` runs `scripts/datasheet.py` on these files, with a picture that `scripts/layout_picture.py` draws from the GDS sample of `test_gds`. The datasheet script reads the sign-off configuration `signoff/weftpad.toml` and its bench decks from the project's root, so the benches that count as the sum gate's are the ones sign-off really runs.

The two Liberty files show the format that the characteriser is to write, with the sum gate and the generator gate. Their numbers are placeholders for the format only and were not measured. Their delay and energy tables have no point at the slew and load that the datasheet reads, so the datasheet interpolates and marks those figures.

| file | content | outcome |
|---|---|---|
| weftpad_typ_1p20V_25C.lib | sample Liberty of the typical corner | one page |
| weftpad_slow_1p08V_125C.lib | sample Liberty of the slow corner | one page |
| report.json | a sign-off report of verdict OPEN, cut down to four checks, with the sum gate's and the generator gate's figures | one page, with the sum gate's figures only |
| continued.lib | comments, continued lines, a value without its semicolon, load on index_1 and units of ps, fF and nW | read, S rises after 40 ps |

The script must refuse the following files, and a cell that the Liberty does not hold, with a message and exit status 1.

| file | fault |
|---|---|
| garbled.lib | `capacitance 0.001;` without its colon, on line 11 |
| report_garbled.json | report.json cut off inside its checks |
| report_without_verdict.json | report.json without its verdict |

A report that is missing is not a fault. The page then says that no sign-off report was found.
