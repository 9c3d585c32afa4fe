* lugs_inv_1, cut off before its subcircuit line
r1 a y 1k
.ends lugs_inv_1
