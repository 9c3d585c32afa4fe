* ==============================================================
*  lugs_mux2_1.cdl  Two-input multiplexer, written from the circuit
* ==============================================================

* The select inverter drives Sb, the complex gate pulls nx to the
* inverse of the selected input, and the output inverter drives X.
* The complex gate is a static AOI22. Its pull-up, (A0 or Sb) in
* series with (A1 or S) through m, is the dual of its pull-down, so
* nx is driven for any level of Sb. In the pull-down, S stands next
* to nx and A1 next to VSS.
.SUBCKT lugs_mux2_1 A0 A1 S X VDD VSS
MN0 Sb S VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 Sb VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 nx A0 n1 vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 nx S n3 vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 n3 A1 VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN5 X nx VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Sb S VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 m A0 VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 m Sb VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 nx A1 m vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 nx S m vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5 X nx VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
