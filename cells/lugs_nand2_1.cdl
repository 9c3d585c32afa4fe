* ==============================================================
*  lugs_nand2_1.cdl  Two-input NAND, written from the circuit
* ==============================================================

.SUBCKT lugs_nand2_1 A B Y VDD VSS
MN0 Y A n1 vpw sg13_lv_nmos w=0.76u l=0.13u ng=1
MN1 n1 B VSS vpw sg13_lv_nmos w=0.76u l=0.13u ng=1
MP0 Y A VDD vnw sg13_lv_pmos w=0.96u l=0.13u ng=1
MP1 Y B VDD vnw sg13_lv_pmos w=0.96u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
