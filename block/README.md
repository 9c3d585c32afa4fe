# SEC-DED block

## 1 Design

The block is a Hamming SEC-DED (22,16) encoder and decoder built only from
LUGS cells. It is the routed block of the library's sign-off and uses every
row cell of the library.

The ports are given in the following table.

| port         | direction | width | function                                             |
|--------------|-----------|-------|------------------------------------------------------|
| data         | input     | 16    | data word to encode                                  |
| code         | output    | 22    | code word of `data`                                  |
| received     | input     | 22    | code word to decode                                  |
| corrected    | output    | 16    | data word of `received` with a single error corrected |
| single_error | output    | 1     | one bit of `received` was wrong and is corrected     |
| double_error | output    | 1     | `received` holds an error that cannot be corrected   |
| code_id      | output    | 4     | constant code-format word 1010                       |

Bit k of a code word is Hamming position k for k = 1 to 21, with the check
bits at positions 1, 2, 4, 8 and 16 and the data bits in the other
positions in ascending order. Bit 0 is the even parity of positions 1 to 21.
A received word with odd overall parity and a syndrome of at most 21 has
one error, at the position that the syndrome names. A word with even parity
and a syndrome other than zero, or with odd parity and a syndrome above 21,
is flagged as a double error.

## 2 Cells

The constant `code_id` places lugs_tie through Yosys's hilomap, with both
its HI and LO outputs in use. The data bits of `code` are copies of `data`,
and each such port pair gets a lugs_inv_1 followed by a lugs_inv_4 that
drives the output port (`buffer.v`), because the library has no buffer yet
and the router needs a cell on every net.

ABC chooses lugs_inv_1, lugs_nand2_1, lugs_aoi21_1, lugs_nor2_1 and
lugs_oai21_1 on its own. Two cells that ABC never chooses are instantiated
in the RTL. lugs_buf_2 drives the two flag outputs, `single_error` and
`double_error`, and lugs_mux2_1 chooses each bit of `corrected` between the
received bit and its complement. The flow's cell-usage check
(`python3 -m lugs.usage`) fails the build if a logic cell is ever missing
from the mapped netlist, and such a cell is then instantiated here.
lugs_fill_2 and lugs_fill are placed in every free site after placement.

## 3 Flow

`make block` builds the cells and their Liberty and then runs `make routed`,
which works from the views in build/.

The steps are listed in the following table.

| step | tool     | file          | writes                         |
|------|----------|---------------|--------------------------------|
| 1    | Yosys    | synth.tcl     | build/block/secded.v           |
| 2    | Python   | lugs.usage    | cell-usage report on standard output |
| 3    | OpenROAD | flow.tcl      | build/block/6_final.odb, .def, .v and report.txt |
| 4    | KLayout  | merge.py      | build/block/6_final.gds        |

The OpenROAD script floorplans on lugs_site at 50 % utilisation, lays the
routing tracks of the template, builds a power grid of Metal1 follow-pins
joined to TopMetal1 stripes, places, routes globally, fills every free site
and routes in detail. It stops with an error when a site is left empty or
the detailed router leaves a violation. It has no resizer or clock-tree
step, because both need a buffer that the library does not have yet.
