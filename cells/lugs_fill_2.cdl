* ==============================================================
*  lugs_fill_2.cdl  Two-site ring fill, written from the circuit
* ==============================================================

.SUBCKT lugs_fill_2 VDD VSS
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
