* Test input of tests/test_study.py, written by `signoff extract signoff/lugs.toml lugs_nand2_1` at commit a018db1
* lugs_nand2_1, extracted by Magic
.subckt lugs_nand2_1 A B Y VDD VSS
X0 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 Y A n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 n1 B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A B 3.712e-17
Cw1 A VDD 1.3958e-16
Cw2 A VSS 1.6465e-16
Cw3 A Y 2.1589e-16
Cw4 B VDD 1.397e-16
Cw5 B VSS 1.9715e-16
Cw6 B Y 1.7638e-16
Cw7 VDD VSS 1.9477e-16
Cw8 VDD Y 2.3627e-16
Cw9 VSS Y 1.437e-16
Cw10 VSS n1 9.96e-18
Cw11 Y n1 1.357e-17
.ends lugs_nand2_1
