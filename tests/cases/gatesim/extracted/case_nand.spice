* ==============================================================
*  case_nand.spice  NAND ports in an unusual order
* ==============================================================
.subckt case_nand B A Y VDD VSS
.ends case_nand
