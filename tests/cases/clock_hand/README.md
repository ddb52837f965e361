# Clock hand check cases

`tests/unit/test_clock_hand.py` runs `tests/comparison/clock_hand.py` on these files, which stand for a bench whose clock buffer `case_driver` drives two cells of the library.

| file | content |
|---|---|
| deck.sp | the driver on the net clk with wp_first_1 and wp_second_1, and a third instance off the clock |
| cells.lib | CLK capacitance of 10 fF for wp_first_1 and 20 fF for wp_second_1 |
| cells_in_ff.lib | the same in a library whose capacitive_load_unit is 1 fF, which the check refuses |
| cells.spice | a two-stage driver with 4 um of gates on its inner net, 3 fF of wiring on its output and inner net, and 0.66 fF of junction at 1 fF per um2 and 0.01 fF per um of edge |
| cells_no_driver.spice | the same under another name, so that the driver is missing |
| reference.lib, reference.cdl | an inverter with 2 um of devices and 4 fF on its input, which gives 2 fF per um of gate |
| models.lib | the four junction capacitances, in the form of the kit's model parameters |
| models_no_pmos_sti.lib | without the line of the pmos |
| values_pass.csv | 60.0 fJ of clock energy, the hand figure |
| values_inside.csv | 46.2 fJ, where the hand figure is 29.8 % above |
| values_high.csv | 45.8 fJ, where it is 31.0 % above |
| values_low.csv | 87.0 fJ, where it is 31.0 % below |
| values_garbled.csv | a value that is no number |
| values_missing.csv | no value of the clock energy |
