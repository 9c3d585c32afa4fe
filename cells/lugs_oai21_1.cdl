* ==============================================================
*  lugs_oai21_1.cdl  OR-AND-invert 2-1, written from the circuit
* ==============================================================

.SUBCKT lugs_oai21_1 A1 A2 B1 Y VDD VSS
MN0 Y B1 n1 vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 n1 A2 VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 n1 A1 VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 Y B1 VDD vnw sg13_lv_pmos w=1.04u l=0.13u ng=1
MP1 Y A2 p1 vnw sg13_lv_pmos w=1.04u l=0.13u ng=1
MP2 p1 A1 VDD vnw sg13_lv_pmos w=1.04u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
