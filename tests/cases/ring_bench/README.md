# Ring bench cases

`tests/unit/test_ring_bench.py` runs `benches/ring_bench.py` on the ring check's clean and well-left-whole cases, which `test_ring --write` writes, with one of these netlists as the extracted netlist of the strip. `strip.spice` has the split supply and the other supplies as ports. In `joined.spice` VDD_ADD is not a port, and `other_cell.spice` holds another cell only. Both must be refused.
