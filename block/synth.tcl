# ==============================================================
#  synth.tcl  Yosys synthesis of the SEC-DED block onto LUGS
# ==============================================================

yosys -import

set liberty build/lib/lugs_typ_1p20V_25C.lib
set out     build/block

# --------------------------------------------------------------
#  Read and flatten
# --------------------------------------------------------------

read_verilog -sv block/secded.v
read_liberty -lib $liberty
synth -top secded -flatten

# --------------------------------------------------------------
#  Map onto the LUGS cells
# --------------------------------------------------------------
# ABC's &nf mapper needs a buffer in the library and LUGS has none
# yet, so the script ends in the classic area mapper.

abc -liberty $liberty -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&put;map,-a;topo"
hilomap -hicell lugs_tie HI -locell lugs_tie LO

# Ports joined straight to other ports get two inverters, the second
# a lugs_inv_4, because the router needs a cell on every net and
# LUGS has no buffer yet.
opt_clean -purge
insbuf
techmap -map block/buffer.v
opt_clean -purge

# --------------------------------------------------------------
#  Reports and netlist
# --------------------------------------------------------------

tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/secded.v
