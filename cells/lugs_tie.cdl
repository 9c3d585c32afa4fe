* ==============================================================
*  lugs_tie.cdl  Tie-high and tie-low pair, written from the circuit
* ==============================================================

* Each output device is gated by the other output. HI at VDD and
* LO at VSS is the one state in which both devices conduct.
.SUBCKT lugs_tie HI LO VDD VSS
MN0 LO HI VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 HI LO VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
