* ==============================================================
*  lugs_nor2_1.cdl  Two-input NOR, written from the circuit
* ==============================================================

.SUBCKT lugs_nor2_1 A B Y VDD VSS
MN0 Y A VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 Y B VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 n1 A VDD vnw sg13_lv_pmos w=1.28u l=0.13u ng=1
MP1 Y B n1 vnw sg13_lv_pmos w=1.04u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
