# Pad generator and strip cases

The pad template `template.txt` is a small ring of three bands in the form that `scripts/pad_template.py` writes: a vss rail on Metal3 with its substrate tap strip, and a vdd rail with a well strip that a tap and a Metal1 strip tie to it. `break.pad` cuts vdd from it, and `segment.pad` renames vdd to VDD_ADD. The other descriptions and templates each hold one fault that the reader must refuse with its file and line.

`strip.place` places a pad, a break and a segment of the unit test's own libraries in a row. `strip_unknown_cell.place` names a cell that no library holds, and `strip_garbled.place` has a place line with two names.
