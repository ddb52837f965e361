# Hold counter cases

The files are in the form that ngspice's `wrdata` gives with `wr_vecnames` and `wr_singlescale`, a header line of vector names followed by one row for each time point. The valid files hold two holds of the clock `clk` at 1.2 V, each 10 ns long between the half-VDD points of its edges, with the outputs a, b and c. `tests/unit/test_hold_count.py` runs `benches/hold_count.py` on each file, with a and b to stay low in the first hold and c in the second, so the limit is 0.12 V. In the valid files c is high through the first hold and a and b through the second, where no code names them.

| file | content | failures | highest_mv |
|---|---|---|---|
| clean.txt | a and b at most 0.05 V in the first hold, c at most 0.04 V in the second | 0 | 50 |
| just_past.txt | a at 0.1201 V at 10 ns | 1 | 120.1 |
| just_under.txt | a at 0.1199 V at 10 ns | 0 | 119.9 |
| highest_first.txt | a at 0.080 V and b at 0.060 V at 10 ns | 0 | 80 |
| highest_second.txt | a at 0.060 V and b at 0.080 V at 10 ns | 0 | 80 |
| twice_in_one_hold.txt | a at 0.2 V, then 0.01 V, then 0.3 V in the first hold | 1 | 300 |
| three_outputs.txt | a at 0.5 V and b at 0.6 V in the first hold, c at 0.7 V in the second | 3 | 700 |
| after_fall.txt | a at 0.5 V while CLK falls and 0.3 V in the precharge after it | 0 | 50 |
| runtime.txt | the line that ngspice's `rusage time` writes | | |

With a named in both holds, twice_in_one_hold.txt gives 2 failures, one in each hold, and a highest_mv of 1190.

The counter must refuse the following files, and a missing file, with a message and a non-zero exit. It must also refuse clean.txt when the hold asked is 10.1 ns or when three codes are given.

| file | fault |
|---|---|
| garbled_line.txt | a value written as 0.0l00 |
| missing_column.txt | no column for c |
| no_header.txt | the header line left out |
| truncated.txt | the data stops while CLK is high in the second hold |
| short_hold.txt | the second hold lasts 9 ns |
