* ==============================================================
*  lugs_mux2_1.cdl  Two-input multiplexer, written from the circuit
* ==============================================================

* The select inverter drives Sb, the complex gate pulls nx to the
* inverse of the selected input, and the output inverter drives X.
* MN6 is the consensus pull-down A0.A1, which holds nx low when
* both data inputs are high, whatever the level of Sb.
.SUBCKT lugs_mux2_1 A0 A1 S X VDD VSS
MN0 Sb S VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 n1 Sb VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 nx A0 n1 vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 nx A1 n3 vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4 n3 S VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 X nx VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN6 n1 A1 VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 Sb S VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 p4 S VDD vnw sg13_lv_pmos w=1.36u l=0.13u ng=1
MP2 nx A0 p4 vnw sg13_lv_pmos w=1u l=0.13u ng=1
MP3 nx A1 p5 vnw sg13_lv_pmos w=1u l=0.13u ng=1
MP4 p5 Sb VDD vnw sg13_lv_pmos w=1.2u l=0.13u ng=1
MP5 X nx VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
