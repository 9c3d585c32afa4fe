* ==============================================================
*  rails.spice  Rails with a known resistor and capacitor
* ==============================================================

.subckt hand_rails VDD VSS
rleak VDD VSS 1e9
crail VDD VSS 1e-15
.ends
