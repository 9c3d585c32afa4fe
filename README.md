# LUGS: Low-Upset Guarded Standard cells

## 1 Design

LUGS is a standard-cell library for the IHP SG13G2 process at 1.2 V, built on
sg13_lv_nmos and sg13_lv_pmos devices only. Every cell sits on one 12-track
template, 5.04 um high on a 0.48 um site (`lugs_site`). A ptap1 ring encloses
the NMOS devices and an ntap1 ring encloses the PMOS devices. The rings are
shared by abutment, so a placed row is tapped everywhere without tap cells.
The rings and the template keep the diffusions of opposite-sense nodes apart.

Every polygon is drawn by a gdstk generator from one rule table
(`lugs/rules.py`) and one template (`lugs/template.py`). No kit cell is copied,
and every gate is a rectangle.

## 2 Cells

The cells drawn so far are listed in the following table.

| cell         | function                  | sites |
|--------------|---------------------------|-------|
| lugs_inv_1   | Y = !A                    | 4     |
| lugs_inv_4   | Y = !A, four fingers      | 7     |
| lugs_buf_2   | X = A                     | 6     |
| lugs_nand2_1 | Y = !(A & B)              | 5     |
| lugs_aoi21_1 | Y = !((A1 & A2) \| B)     | 6     |
| lugs_nor2_1  | Y = !(A \| B)             | 5     |
| lugs_oai21_1 | Y = !((A1 \| A2) & B1)    | 6     |
| lugs_mux2_1  | X = S ? A1 : A0           | 14    |
| lugs_tie     | HI = 1, LO = 0            | 4     |
| lugs_fill    | none, one site of solid tap | 1   |
| lugs_fill_2  | none, rings with field GatPoly inside | 2 |
| lugs_diode   | none, antenna diode on A  | 3     |

The cells of the first release that are not drawn yet stand in
`signoff/pending`, with every check that is not met yet.

## 3 Front-end density

The logic cells hold about 9 % GatPoly against the 15 % of GFil.g, and the
kit's GatPoly filler does not fit inside a LUGS row. lugs_fill_2 therefore
carries field GatPoly in both ring interiors, Gat.d inside the ring Activ
and with no Activ under it. The kit's density deck is run by
`python3 -m lugs.density` on an array of about 1 mm square, whose rows
repeat lugs_inv_1, lugs_nand2_1, lugs_aoi21_1 and lugs_tie followed by a
gap of fill sites. Only the Activ and GatPoly rules (AFil and GFil) are
judged, and the metal densities are left to the chip's own fill.

The arrays gave the densities in the following table, from runs of
`python3 -m lugs.density` at commit 14e319b.

| fill        | utilisation | Activ  | GatPoly | AFil and GFil markers    |
|-------------|-------------|--------|---------|--------------------------|
| lugs_fill   | 45.2 %      | 68.4 % | 4.1 %   | AFil.g1, AFil.g3, GFil.g |
| lugs_fill_2 | 45.2 %      | 40.1 % | 24.9 %  | none                     |
| lugs_fill_2 | 76.0 %      | 40.4 % | 16.4 %  | none                     |
| lugs_fill_2 | 79.2 %      | 42.8 % | 13.8 %  | GFil.g                   |

A core of LUGS logic cells filled with lugs_fill_2 falls below GFil.g above
76.0 % utilisation, where the gap shrinks under 6 sites for 19 sites of
logic. A denser core needs GatPoly from the chip's fill outside the rows.
The figures were made by `python3 -m lugs.density --utilisation U --fill F
--threads 1` at commit 14e319b.

## 4 Antenna views

Each input pin of the LEF carries ANTENNAGATEAREA, the gate area that its
net reaches in the built GDS, and each output pin ANTENNADIFFAREA, the drain
area of its net. lugs_inv_1's input reaches (0.64 + 1.12) x 0.13 =
0.2288 um2 and its output 0.34 x (0.64 + 1.12) = 0.5984 um2.

lugs_diode is the antenna diode that OpenROAD's repair_antennas inserts. It
is one n-diode of the kit's dantenna device, 0.46 x 0.84 um, filling the
ptap ring's interior of three sites, while the ntap ring's interior stays
empty. Its LEF class is CORE ANTENNACELL and its pin A carries
ANTENNADIFFAREA 0.3864 um2, above the 0.16 um2 that the kit's antenna rules
count as a protection diode. It has no output, so signoff judges it by the
bench diode of `signoff/lugs.toml` instead of logic and arcs. The bench gave
the figures in the following table (`signoff sim signoff/lugs.toml diode` at
commit 5104d1e).

| figure                              | typ_1p20V_25C | slow_1p08V_125C |
|-------------------------------------|---------------|-----------------|
| pin capacitance over the swing, fF  | 0.454         | 0.631           |
| Liberty capacitance against bench   | 1.000         | 1.000           |
| reverse current at the supply, pA   | 88.6          | 680             |

The reverse current is the soft breakdown term of the kit's diode model,
which does not scale with the diode's area, and it flows from whatever
drives the net. The capacitance includes the model's transit time times
that current's conductance. A hand calculation from the kit's model cards
agrees with the simulated capacitance and current within 1 % at the typical
corner (tests/test_diode.py).

## 5 Commands

The library is built and signed off with one command, and the tests run with
another.

| command     | does                                                        |
|-------------|-------------------------------------------------------------|
| `make`      | builds GDS, LEF, Liberty, Verilog and the routed block in build/ and runs sign-off |
| `make test` | runs the project's tests                                     |

`make cells` draws the cells, runs the ring-continuity and opposite-sense
spacing checks on the built GDS, and writes the LEF with the antenna views of
section 4. `make lib` characterises the extracted cells at the two CI
corners into build/lib, `make verilog`
writes the Verilog models with their specify delays, and `make corners` adds
the fast corner in build/corners. Every timing arc is written without a
`when` condition. At each grid point its delay, slew and internal power are
those of the side state with the greatest delay. The other side states of
lugs_aoi21_1 B, lugs_oai21_1 B1 and every input of lugs_mux2_1 are never
slower than the table, so a hold (min-delay) check with these files does not
see their earlier arrival. `make block` builds the cells and their
Liberty and then synthesises, places and routes the SEC-DED block of block/,
whose README gives the flow. `make antenna` routes the reach block of block/
with and without antenna repair and runs the kit's antenna rules on both
GDS. `make gatesim` runs the mapped block in Icarus
on the Verilog models and in ngspice on the extracted cells and compares
every sampled output. `make probes` runs the rule probes.
`make unringed` draws every logic cell that has a kit counterpart without
its mid and side tap strips into build/unringed/gds and extracts them into
build/unringed/extracted, leaving the ringed views in build/gds and
build/extracted as they are. CI judges them in drc and lvs against the same
CDL with `signoff run signoff/lugs.toml -D central_gds=build/unringed/gds
--only drc,lvs --out build/unringed/signoff/check`. The hardening study
runs inside sign-off as the benches study_CELL and hand, which record every
search and edge in build/study, and `make hardening` then writes the tables
of doc/hardening.rst from those records. `make sizing CELL=lugs_nor2_1`
runs the width search of one logic cell at both CI corners into
build/sizing and writes its table and plot into doc/hardening/sizing, and
`make sizing` without CELL runs every planned cell in turn. `make well`
runs the well-lift model at every end of its constants' ranges.

`python3 -m lugs.generate --widths SPEC --out DIR CELL ...` draws width
variants for the sizing searches, never into build/gds. SPEC is a
comma-separated list of the items in the following table, with widths in nm.

| item                   | sets                                                 |
|------------------------|------------------------------------------------------|
| `nmos=NM`, `pmos=NM`   | the width of every gate of that row that is not named |
| `nmos.I=NM`, `pmos.I=NM` | the width of gate I of that row, counted from 0 at the left |
| `WN,WP`                | both row widths, the older form                      |

Between two fingers of unequal width the Activ steps inside their diffusion
column, Gat.d from the narrower gate, and the column's contacts stay inside
the narrower finger. The generator refuses a width over the template's
NMOS_WIDTH_MAX or PMOS_WIDTH_MAX, off the grid, or so narrow that a signal
column holds fewer than two contacts or a rail column none.
`lugs.recipes.devices` lists every gate with its kind, index, gate net,
diffusion nets and width, so that a CDL copy can take a variant's widths.

The project needs the `signoff` command, which judges what the project has
built and builds nothing. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## 6 Tools

The build uses Python 3 with gdstk and klayout (`requirements.txt`), the kit
under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and
Icarus Verilog, and the `signoff` command. Every make target that runs
Python first installs the pinned packages of `requirements.txt` into the
interpreter named by `PYTHON` (default `python3`), so both commands work in
a fresh virtual environment. `.ci/run` installs the Python
packages and the system tools make, rsync and git where they are missing,
and stops with a message when one of the EDA tools is not on the path. It
then builds the library and the block, runs the tests and signs off.
