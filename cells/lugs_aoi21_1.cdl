* ==============================================================
*  lugs_aoi21_1.cdl  AND-OR-invert 2-1, written from the circuit
* ==============================================================

.SUBCKT lugs_aoi21_1 A1 A2 B Y VDD VSS
MN0 Y A1 n1 vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 n1 A2 VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 Y B VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 n2 A1 VDD vnw sg13_lv_pmos w=1.16u l=0.13u ng=1
MP1 n2 A2 VDD vnw sg13_lv_pmos w=1.16u l=0.13u ng=1
MP2 Y B n2 vnw sg13_lv_pmos w=1.16u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
