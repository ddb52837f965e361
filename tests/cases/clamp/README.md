# Clamp hand calculation cases

`kit/` holds the four model files that `tests/pad/clamp_hand.py` reads, in the form of the kit's files but with round numbers, and `clamp.cdl` draws the trigger's rhigh at 1.08 um by 100 um and its MIM at 20 um by 50 um. The rhigh's width loses 0.04 um in its subcircuit and 0.04 um more by the model's xw, so its resistance is the sheet resistance times 100. The corners of `limits.toml` are typical (27 C), slow (127 C, res_wcs and cap_wcs) and fast (27 C, res_bcs and cap_bcs). The resistor's temperature coefficient is 1e-3 per kelvin and the capacitor's 1e-4 per kelvin, and neither has a head resistance or a perimeter term.

| corner | R | C | tau | on-time |
|---|---|---|---|---|
| typical | 500 kohm | 1.000 pF | 0.5 us | 0.34657 us |
| slow | 660 kohm | 1.111 pF | 0.73326 us | 0.50826 us |
| fast | 400 kohm | 0.900 pF | 0.36 us | 0.24953 us |

The values files are in the form of sign-off's `spec/values.csv`, with the rows clamp_tau and clamp_ontime and a row of another figure that the script passes over. `tests/unit/test_clamp_hand.py` runs the script on each.

| file | content | outcome |
|---|---|---|
| agree.csv | the hand figures | agrees |
| tau_inside_high.csv | tau 0.624 us at typical, 24.8 % above | agrees |
| tau_inside_low.csv | tau 0.376 us at typical, 24.8 % below | agrees |
| tau_past_high.csv | tau 0.626 us at typical, 25.2 % above | refused |
| tau_past_low.csv | tau 0.374 us at typical, 25.2 % below | refused |
| ontime_past_low.csv | on-time 0.376 us at slow, 26 % below | refused |
| twice_slow.csv | tau and on-time twice the hand figures at slow | refused |
| garbled_line.csv | a value written as 0.73E26O | refused |
| short_line.csv | a line of four fields | refused |
| missing_corner.csv | no clamp_tau at fast | refused |
| wrong_unit.csv | an on-time in ns | refused |

`no_capacitor.cdl` lacks the MIM, and the script must refuse it as well as a missing values file and a missing kit folder.
