# One-rail counter cases

The files are in the form that ngspice's `wrdata` gives with `wr_vecnames` and `wr_singlescale`, a header line of vector names followed by one row for each time point. The valid files hold two evaluate phases of the clock `clk` at 1.2 V, with the pair (s, s_n) and the one-hot group (g, n, p). CLK falls after 10 ns and after 20 ns, and the rows at those two times are the ones that `benches/onerail_count.py` judges. `tests/unit/test_onerail_count.py` runs the counter on each file.

| file | content | count |
|---|---|---|
| clean.txt | one rail of each group high at both samples | 0 |
| pair_both_high.txt | s and s_n high at 10 ns | 1 |
| pair_none_high.txt | s and s_n low at 20 ns | 1 |
| rail_mid_level.txt | s_n at 0.6 V at 10 ns | 1 |
| two_phases.txt | s and s_n high at 10 ns, g, n and p low at 20 ns | 2 |
| onehot_two_high.txt | g and n high at 20 ns | 1 |
| sampled_before_fall.txt | both groups wrong at 6 ns and after CLK falls, right at 10 ns | 0 |
| runtime.txt | the line that ngspice's `rusage time` writes | |

The counter must refuse the following files, and a missing file, with a message and a non-zero exit.

| file | fault |
|---|---|
| garbled_line.txt | a value written as 0.0l0 |
| short_row.txt | a row with six values under a header of seven |
| missing_column.txt | no column for p |
| no_header.txt | the header line left out |
| truncated.txt | the data stops while CLK is high in the second phase |
