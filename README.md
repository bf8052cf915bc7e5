# kisym

Symbolic 5 V standard cells for SKY130 (`sky130_fd_pr__pfet_g5v0d10v5` / `nfet_g5v0d10v5`,
L >= 0.5 um, 3.3 V), generated with gdstk from text descriptions in the manner of Hashimoto,
Fujimori and Onodera, *Automatic Generation of Standard Cell Library in VDSM Technologies*
(VARDS), and signed off with Magic, Netgen, KLayout, ngspice and OpenROAD.

## Two commands

On a fresh machine of this kind (the EDA tools are on PATH, the kit in `$PDK_ROOT/sky130A`):

- BUILD: `make` — installs the package (pip, editable), builds every cell's GDS from
  `cells/*.sym` into `build/gds`, regenerates the views (LEF, Liberty at both corners, Verilog)
  into `views/`, and places and routes the test block into `build/block` with merged-GDS DRC,
  LVS and STA at both corners.
- TEST: `make test` — installs the package and its test dependencies, then runs the whole
  sign-off suite (`pytest tests`).  `.ci/run` calls exactly this command after installing what
  it needs, and prints `GAPS.md`.

The only packages fetched are `gdstk`, `PyYAML`, `klayout` (the Python module, for the XOR) and `pytest` from PyPI, and Debian's `make`.

## How a cell is made

Data flows one way: symbolic source -> geometry -> views -> checks.

| module | job |
|---|---|
| `kisym/rules.py` | the kit's rule names and values for the 5 V devices; the cell-grid pitches (largest required spacing wins) |
| `kisym/symbolic.py` | reads `cells/<FUNCTION>.sym` (paper Fig. 2(b) style) and `cells/widths.map` |
| `kisym/primitives.py` | fingered FET, diffusion contact row, well/substrate tap, poly contact, via stack |
| `kisym/cells.py` | MOSGRID labels from the width map, grid -> microns, pins onto met1 tracks (R/L/C, U/D/C) with a spacing check before each move, GDS |
| `kisym/lef.py` | the library LEF (with the 0.48 x 4.07 site) and the LEF-vs-GDS pin check |
| `kisym/char.py`, `kisym/liberty.py`, `kisym/verilog.py` | NLDM characterization of the extracted netlist with parasitics, Liberty, Verilog with specify delays read from the Liberty |
| `kisym/signoff/` | one module per tool: `magic`, `klayout`, `netgen`, `ngspice`, `openroad`; each returns counts and reports |
| `kisym/platform.py`, `kisym/block.py`, `flow/` | the project's own OpenROAD platform (tech LEF derived at build time from the kit's) and the routed test block |
| `kisym/netlist.py` | reading SPICE netlists (subcircuit ports, bodies), for the extraction wrapper and the characterizer |
| `kisym/abut.py` | the sign-off placements: a cell between taps, and the three-row staggered abutment array |
| `drc/kisym_hv.drc` | supplementary KLayout deck for the 5 V rules neither Magic nor the kit's deck checks |

A description, e.g. `cells/INV.sym`:

```
@BEGIN INV
BOUNDARY 0.50,0.00 2.50,11.00
MOSGRID P 9.60 TOP WP          # region P: top edge at y=9.60, width WP from the map
MOSGRID N 1.45 BOTTOM WN
PMOS 1.50,P_MIDDLE
PDCONT 1.00,P_BOTTOM 1.00,P_TOP
...
PIN A 1.50C,3.50C 1.50C,6.50C  # met1 stripe on the nearest free track
@END
```

x is in contact-column units (a contact column on each integer, gates on the halves; one unit is
the DCONT|GATE|DCONT pitch the rules require, 0.78 um at L = 0.5), y in met1 tracks (0.37 um, 11
per 4.07 um row).  The cell's width is the smallest whole number of 0.48 um sites that keeps the
outermost column its edge margin.  Drives come from the same description with another line of
`cells/widths.map`; a width change moves only the objects that sit on that region's MOSGRID.

Rows: VPWR on top, VGND at the bottom, both met1 rails 0.48 um wide centred on the row edges;
rows flip and share rails; a row begins and ends with `TAP` (a logic cell's nwell stops at its own
edge).

## Views

`views/lef/kisym.lef`, `views/lib/kisym__tt_025C_3v30.lib`, `views/lib/kisym__ss_100C_3v00.lib`,
`views/cdl/<CELL>.cdl` (written by hand), `views/verilog/kisym.v`.  GDS is built, never
committed.  Corners, SDC values, derates, limits and tolerances live in `spec.yaml` only.

## Gaps

`GAPS.md` lists every figure not yet met (figure, limit, measured).  No test is skipped outside it.
