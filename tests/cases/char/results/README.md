# Result files

Each file is in the form that a characterisation deck echoes, one `name value` line per measurement. `good.txt` reads cleanly. The others each hold one fault that the reader must refuse: a number with a letter O in place of a zero, a measurement that ngspice could not make (an empty value), a measurement left out, an error line of ngspice's own, and a name given twice.
