* rc_stage, a resistor and capacitor with the ports of a cell
.subckt rc_stage A Y VDD VSS
r1 A Y 1k
c1 Y VSS 10f
.ends rc_stage
