* ==============================================================
*  case_inv.spice  Inverter ports in an unusual order
* ==============================================================
.subckt case_inv VSS Y VDD A
.ends case_inv
