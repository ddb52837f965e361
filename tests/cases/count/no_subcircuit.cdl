* wiring capacitance only, and no .SUBCKT
.GLOBAL VDD VSS
C1 A VSS 1f
