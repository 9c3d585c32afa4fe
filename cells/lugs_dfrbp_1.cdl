* ==============================================================
*  lugs_dfrbp_1.cdl  D flip-flop with reset, written from the circuit
* ==============================================================

* The clock inverters give cn and cp. The master is written through
* a clocked NAND of D and RESET_B while CLK is low and held through a
* clocked NAND of mb and RESET_B while CLK is high. The slave is
* written through a clocked inverter of mb while CLK is high and held
* through a clocked NAND of sb and RESET_B while CLK is low. RESET_B
* low drives m and s high, so Q is low whatever the clock does.
*
* MD0 to MD3 are the RCC dummies, held off with their gates on the
* rails. Each joins the two storage nodes of one latch, so that the
* same-type diffusions of m and mb, and of s and sb, face each other
* across one gate.
.SUBCKT lugs_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS

* Clock inverters
MN0  cn  CLK     VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0  cn  CLK     VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MN1  cp  cn      VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1  cp  cn      VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Master input, clocked NAND of D and RESET_B, open while CLK is low
MN2  m   cn      n1  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3  n1  D       n2  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4  n2  RESET_B VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP2  p1  D       VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP3  p1  RESET_B VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP4  m   cp      p1  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Master inverter
MN5  mb  m       VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP5  mb  m       VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Master keeper, clocked NAND of mb and RESET_B, open while CLK is high
MN6  m   cp      n3  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN7  n3  mb      n4  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN8  n4  RESET_B VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6  p2  mb      VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP7  p2  RESET_B VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP8  m   cn      p2  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Slave input, clocked inverter of mb, open while CLK is high
MN9  s   cp      n5  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN10 n5  mb      VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP9  p3  mb      VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP10 s   cn      p3  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Slave inverter
MN11 sb  s       VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP11 sb  s       VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Slave keeper, clocked NAND of sb and RESET_B, open while CLK is low
MN12 s   cn      n6  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN13 n6  sb      n7  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MN14 n7  RESET_B VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MP12 p4  sb      VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP13 p4  RESET_B VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MP14 s   cp      p4  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

* Output inverters
MN15 Q   s       VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MP15 Q   s       VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1
MN16 Q_N sb      VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1
MP16 Q_N sb      VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1

* RCC dummies
MD0  m   VSS     mb  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MD1  m   VDD     mb  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1
MD2  s   VSS     sb  vpw sg13_lv_nmos w=0.64u l=0.13u ng=1
MD3  s   VDD     sb  vnw sg13_lv_pmos w=0.84u l=0.13u ng=1

RTP VSS vpw ptap1 A=1.0p P=4.0u
RTN VDD vnw ntap1 A=1.0p P=4.0u
.ENDS
