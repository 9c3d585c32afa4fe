* ==============================================================
*  lugs_inv_4.cdl  Inverter of four fingers, written from the circuit
* ==============================================================

.SUBCKT lugs_inv_4 A Y VDD VSS
MN0 Y A VSS vpw sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 Y A VSS vpw sg13_lv_nmos w=0.72u l=0.13u ng=1
MN2 Y A VSS vpw sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 Y A VSS vpw sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 Y A VDD vnw sg13_lv_pmos w=1.13u l=0.13u ng=1
MP1 Y A VDD vnw sg13_lv_pmos w=1.13u l=0.13u ng=1
MP2 Y A VDD vnw sg13_lv_pmos w=1.13u l=0.13u ng=1
MP3 Y A VDD vnw sg13_lv_pmos w=1.13u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
