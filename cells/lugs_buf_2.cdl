* ==============================================================
*  lugs_buf_2.cdl  Two-finger buffer, written from the circuit
* ==============================================================

* The first stage drives the inner node n1. Each output device is
* one of the two fingers of the kit buf_2's output stage.
.SUBCKT lugs_buf_2 A X VDD VSS
MN0 n1 A VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 X n1 VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 X n1 VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 n1 A VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 X n1 VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X n1 VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
