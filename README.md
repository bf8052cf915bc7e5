# kisym

Symbolic 5 V standard cells for SKY130 (`sky130_fd_pr__pfet_g5v0d10v5` / `nfet_g5v0d10v5`,
L >= 0.5 um, 3.3 V), generated with gdstk from text descriptions in the manner of Hashimoto,
Fujimori and Onodera, *Automatic Generation of Standard Cell Library in VDSM Technologies*
(VARDS), and signed off with Magic, Netgen, KLayout, ngspice and OpenROAD.

## Two commands

On a fresh machine of this kind (the EDA tools are on PATH, the kit in `$PDK_ROOT/sky130A`):

- BUILD: `make` — installs the package (pip, editable), builds every cell's GDS from
  `cells/*.sym` into `build/gds`, regenerates the views (LEF, Liberty at every spec corner, Verilog)
  into `views/`, and places and routes the test block into `build/block` with merged-GDS DRC,
  LVS and STA at the spec's corners.
- TEST: `make test` — installs the package and its test dependencies, then runs the whole
  sign-off suite (`pytest tests`) in the stages R8 asks for: 1. the central cells (INV, CLKBUF,
  SDFFR, EDFF, TAP: spec `release.central`) and the routed block; 2. the sequential cells' Liberty
  arcs; 3. the other cells.  A stage runs only when the one before it passed; the log names the
  stage that failed and gives each stage's time.  `.ci/run` calls exactly this command after installing what
  it needs, and prints `GAPS.md`.

The only packages fetched are `gdstk`, `PyYAML`, `klayout` (the Python module, for the XOR) and `pytest` from PyPI, and Debian's `make`.

## How a cell is made

Data flows one way: symbolic source -> geometry -> views -> checks.

| module | job |
|---|---|
| `kisym/rules.py` | the kit's rule names and values for the 5 V devices; the cell-grid pitches (largest required spacing wins) |
| `kisym/symbolic.py` | reads `cells/<FUNCTION>.sym` (paper Fig. 2(b) style) and `cells/widths.map`; refuses impossible input with the file and line |
| `kisym/logic.py` | a cell's logic as its description states it (pins, functions, timing senses) and the boolean-function parser every view shares |
| `kisym/primitives.py` | fingered FET, diffusion contact row, well/substrate tap, poly contact, via stack |
| `kisym/cells.py` | MOSGRID labels from the width map (each width held inside its band), grid -> microns, pins onto both track grids (R/L/C, U/D/C) with a spacing check before each move, GDS |
| `kisym/connect.py` | nets of a cell's drawn shapes, with the gate and source/drain area on each (LEF antenna figures) |
| `kisym/files.py` | views written to a temporary name and renamed into place, all of a set or none |
| `kisym/lef.py` | the library LEF (with the 0.48 x 4.07 site) and the LEF-vs-GDS pin check |
| `kisym/bench.py` | the characterization bench: one corner's ngspice deck (libngspice, models loaded once), its sources and loads, `alter`, `tran`, vectors, static currents |
| `kisym/comb.py`, `kisym/seq.py` | combinational arcs (NLDM delay, transition, energy, pin capacitance, leakage); flops (CK->Q, the clear or preset arc, setup/hold, recovery/removal, pulse widths, clock, data and asynchronous pin power, leakage per stored state) |
| `kisym/char.py`, `kisym/liberty.py`, `kisym/verilog.py` | characterization of the extracted netlist with parasitics, a worker per corner; Liberty (writer, reader, comparison); Verilog with specify delays read from the Liberty |
| `kisym/signoff/` | one module per tool: `magic`, `klayout`, `netgen`, `ngspice`, `openroad`; each returns counts and reports |
| `kisym/platform.py`, `kisym/block.py`, `flow/` | the project's own OpenROAD platform (tech LEF derived at build time from the kit's) and the routed test block |
| `kisym/netlist.py` | reading SPICE netlists (subcircuit ports, bodies), for the extraction wrapper and the characterizer |
| `kisym/abut.py` | the sign-off placements: a cell between taps, and the three-row staggered abutment array (a pair wider than two tap distances, which no block row holds between its own taps, in three rows of its own with a tap over its junction in the rows beside it, as the block's tapcell checkerboard taps it) |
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
PIN A 1.50C,3.50C 1.50C,6.50C  # met1 stripe on the nearest free track crossing
INPUT A                        # the logic, stated once, beside the layout
OUTPUT Y = !A                  # Liberty function syntax
ARC A Y negative_unate         # checked against the function
@END
```

x is in contact-column units (a contact column on each integer, gates on the halves), y in met1
tracks (0.37 um, 11 per 4.07 um row).  Neighbouring used columns stand the pitch their objects
need, the largest rule winning (paper, section 2.1.1): half the DCONT|GATE|DCONT pitch (0.39 um at
L = 0.5) per half column; GATE|GATE (L + poly.2 = 0.71 um) between two gates with no contact between
them (series gates on one diffusion); L/2 + poly.4 + the contact's half width (0.47 um) between a
gate and a row shared with a region of another width key, decided by the regions' names so that
no width moves a column; DCONT||DCONT (two rows' diffusion and hvdifftap.15a, 0.59 um) between
two contact columns with no gate between them (a diffusion break), so a break is written half a
column wide (`4.00 | 4.50`).  The cell's width is the smallest whole number of 0.48 um sites that
keeps the outermost column its edge margin; the columns sit in its middle.  A gate's diffusion
runs to its neighbouring columns' centres, less than L/2 + poly.7 past its poly, so its region
must lie within the rows of its band it shares there (or within the next gate's region, between
series gates): a row drawn on one region only (the main device's, beside a keeper: SDFFR's
7.00) holds every width of the other key up to its own, and a map line past that is refused
at its line with the largest width.  Drawn on both regions, a shared row is contacted once
over their union and both gates stand the 0.47 um pitch from it.

Multi-stage cells (`cells/CLKBUF.sym`): several MOSGRID regions a band (P1, P2, N1, N2), each
anchored at its band's edge away from the middle, each with its own width key; rows of one column
that overlap are contacted once (a shared source/drain of different widths).  A finger group
`FINGERS F2 2.00 NF2 [ODD|EVEN]` takes its finger count from the map; the description is written
for one finger, and its rows and gates are x labels: `F2_S`, `F2_D`, `F2_G` (every source row,
drain row, gate: the object is drawn on each), `F2_S0`/`F2_SN`, `F2_D0`/`F2_DN`, `F2_G0`/`F2_GN`
(the first or last one).  Every numeric x right of the group moves right by NF-1 columns.  Wires
(`POLY`, `LI`, `M1W`, `M2W`) take two or more points (jogs, squared corners); `VIA` joins met1 to
met2.  Drives come from the same description with another line of
`cells/widths.map`; a width change moves only the objects that sit on that region's MOSGRID.  A
region grows from its anchor towards the library's fixed nwell edge and must stop short of it
(hvdifftap.17 inside the nwell, hvdifftap.18 below it): the error names the largest width, and a
larger drive takes fingers.  A width is at least 0.42 um (difftap.2).

Split gates (`cells/EDFF.sym`, the flop): a gate column whose P and N gates are on two nets (a
transmission gate, a clocked feedback) is two `POLY` stubs, each from its band to its own
`PCONT` in the gap, the P gate's contact over the N gate's.  Two PCONTs of one column stand
PCONT|PCONT apart (their li1 pads li.3 clear, 0.50 um; closer is an error at the line) and share
one npc (npc.2 would forbid the sliver between them).  The contacts sit at fixed heights, so a
region of the column stops licon.14 below them (NMOS) or licon.9 above them (PMOS): a wider one
is refused at its map line with the largest width.  Each contact's li1 then runs over its own
transistor to a met1 track in its band, so the two nets every split gate carries (CKN/CKP,
E/EN) run on two tracks above and two below the gap, and the nets between stages on the
middle tracks.

The logic lines (`INPUT`, `OUTPUT PIN = FUNCTION`, `ARC IN OUT SENSE`, optional `FOOTPRINT` and
`CLOCKCELL`, which marks a clock buffer `is_clock_cell` in the Liberty) are
the one place a cell's pins, directions, functions and timing senses live: the characterizer,
the Liberty, Verilog and LEF writers, the function test and the block read them.  A new drive is
one map line plus its CDL `views/cdl/<CELL>.cdl` (written as source); a missing CDL or missing
logic is an error naming what is missing.  The order of a cell's ports follows from its pins
(`kisym.logic.port_order`, the kit's: inputs, then VGND VNB VPB VPWR, then outputs, each
alphabetical): the CDL's `.SUBCKT` line must list them so, the GDS writes its pin labels so
(Magic's extraction lists ports in label order), and the LVS step (`netgen.cell_lvs`) counts
each netlist or view that differs as a mismatch: netgen itself binds a top cell's ports by name.

Pins (paper, section 2.4): a signal pin's met1 stripe is centred on a vertical routing track
(li1/met2, pitch 0.48, offset 0.24, spec `frame.vertical_*`) and its ends cover whole met1 tracks
(pitch 0.37, offset 0.185), so a terminal sits where two tracks cross.  R/L/C choose among the
vertical tracks beside the contact column, U/D/C among the met1 tracks, each move checked for
m1.2 first.

Rows: VPWR on top, VGND at the bottom, both met1 rails 0.48 um wide centred on the row edges;
rows flip and share rails; a row begins and ends with `TAP` (a logic cell's nwell stops at its own
edge).

The drive code ends the name (paper, Table 1): `CLKBUF040` is drive 4.  Its Liberty tables span
4x the spec's load axis (`char.loads`, which ends at the 010 drive's max_capacitance), and its
max_capacitance is the largest load, up to 4x `limits.max_capacitance`, at which no output
transition of any input slew or corner exceeds `limits.max_transition`.

Sizing: `sizing/clkbuf.py` sweeps stage 1 and stage 2's NMOS of each CLKBUF on its extracted
layout and writes `sizing/CLKBUF.md` with `sizing/CLKBUF.png` (it imports matplotlib, from PyPI:
`pip install matplotlib`); `sizing/kit.py` puts the kit's hvl buffers on the same bench and writes
`sizing/CLKBUF_vs_kit.md`.  `sizing/edff.py` sweeps EDFF010's clock inverters (WPC, WNC) and
output inverter (WPQ, WNQ) on its extracted layout at every corner, all candidates of a corner in
one libngspice deck (`sizing/flopbench.py`), and writes `sizing/EDFF.md` with `sizing/EDFF.png`
(`--cdl`: the same sweep on the source CDL, before the layout existed: `sizing/EDFF_cdl.md`);
`sizing/sdffr.py` does the same for SDFFR010 (`sizing/SDFFR.md`, `sizing/SDFFR_cdl.md`), both
through the one sweep driver `sizing/sweep.py`.  `sizing/kit_dff.py` puts EDFF010 and the kit's
dfxtp_1 on that bench (CK->Q, setup and hold of D by the characterizer's criterion, CK
capacitance, CK energy per cycle with Q still) and writes `sizing/EDFF_vs_kit.md`;
`sizing/kit_sdff.py` puts SDFFR010 and the kit's sdfrtp_1 on it with the scan and clear arcs too
(RN->Q, setup and hold of D, SI and SE, recovery and removal of RN) and writes
`sizing/SDFFR_vs_kit.md`.  `sizing/energy_split.py` splits a flop's CK energy between its
devices, their junctions and its wires.  The chosen widths are entered as a source edit into
`cells/widths.map` and the source CDLs.

## Command line

```
kisym cells                               # the cells of the width map
kisym gds -o DIR [CELL ...]               # GDS; every cell is built before any file is written
kisym views -o views --gds DIR [--run R]  # extract, characterize, write LEF/Liberty/Verilog (all or none)
kisym platform -o DIR                     # tech LEF, tracks.tcl, layer_rc_<corner>.tcl for your own OpenROAD flow
kisym block -o DIR --gds DIR [--views V]  # the routed, signed-off test block, from the views in V
kisym signoff [CELL ...] [--run DIR]      # DRC (three decks) and LVS per cell; prints the run folder
kisym --version
```

Bad input ends in one line `kisym: FILE:LINE: what is wrong` (exit 1) and writes nothing;
Ctrl-C or SIGTERM stops the run and its ngspice workers (exit 130) and leaves the views as they
were.  With no usable kit every command says `nokit: ...` (exit 3).

## The routed block

`kisym block` (R8.4) writes the design from the cells' logic lines, never from their names:

- chains of every combinational cell from input pins to output pins, the strongest clock buffer
  fanning `fan_in` out to every chain head (spec `block.fanout`);
- a shift register of spec `block.register` flops (those that are no scan flops) clocked from
  the SDC clock port.  A flop's data inputs that its next state follows positively whatever the
  others hold (EDFF's `D`) take the previous flop's state output, the first from `reg_d`; its
  other inputs (enables, selects, an asynchronous clear or preset) come from pins
  `reg_<PIN><k>`, shared by spec `block.enable_groups` groups of consecutive flops; each group's
  last state output drives `reg_q<k>`;
- a scan chain of spec `block.scan_chain` scan flops on the same clock.  A scan flop is one whose
  `next_state` has a select between two data inputs: the next state equals one input whenever
  the select is 1 (the scan input) and another whenever it is 0 (the data input), whatever the
  rest holds (SDFFR's `(SE&SI)|(!SE&D)`; EDFF's `E` selects the state, no input, so EDFF is
  none).  The scan input takes the previous flop's state output (the first `scan_in`, the last
  state output drives `scan_out`); the data input comes through a combinational cell (the
  library's take turns) from the previous flop's state output, the first flop's from the last
  one's, so every data input is a flop-to-flop path with setup and hold to time; the select,
  the clear or preset (the pins of the `CLEAR`/`PRESET` functions) and any other input come from
  pins `scan_<PIN><k>`, shared by spec `block.scan_groups` groups.  The clear ports are input
  ports like the others, with the SDC's `input_delay`, so OpenSTA times their release against
  the clock (recovery) and their assertion after it (removal).

OpenROAD places it, builds the clock tree with `clock_tree_synthesis` from the library's clock
cells (those whose description says `CLOCKCELL`, the strongest as the root buffer, no dummy
loads), `repair_clock_nets`, propagates the clock, legalizes, fills and routes.  OpenROAD 26Q2's
CTS first asks its resizer for a data buffer (to estimate the longest wire a buffer drives) and
the resizer never takes a Liberty `is_clock_cell` cell, nor a cell named like a clock buffer:
kisym has no data buffer yet, so the place-and-route run alone reads its Liberty without the
`is_clock_cell` lines and sets a clock-buffer name pattern that no cell matches.  Sign-off STA
reads the Liberty files unchanged, with each corner's SPEF: setup at `block.setup_corners`, hold
at `block.hold_corners` (ff_n40C_3v60, RC min), recovery and removal of the clear at
`block.recovery_corners` / `block.removal_corners` (all three: OpenSTA's asynchronous path
group; every clear pin must carry the check and at most `limits.timing_violations` of them may
fail it, and the summary gives the worst slack), slew, capacitance and annotation at every
corner.  Setup and hold are read twice from the clocks' own path groups (apart from recovery and
removal): the worst slack, and every endpoint with its violators; a setup (hold) corner fails on a
violator, and any corner fails when a count is missing or the worst slack and the count disagree
(a negative worst with no violator, a violator under a worst that is not negative).  A figure
`flow/sta.tcl` cannot read from OpenSTA's report (`flow/sta_read.tcl`) is written as `unparsed`
and makes the whole STA "did not run", as does any line of its results that does not read.  The
router's own DRC checker (`flow/drt_check.tcl`) logs its marker count from the database beside
its report (which it leaves empty when clean); a report that does not list the same markers makes
the check "did not run".  No hold repair runs: the register and the scan chain meet hold at ff
through the flops' own CK->Q (in the chain the scan input, straight from the previous flop's
state output, is the tightest).  The summary records, per corner, the clock skew OpenSTA
reports (`report_clock_skew`, setup and hold, derated) and the spread of clock arrival over the
flops' clock pins (no derate); neither is judged against `limits.leaf_skew`, which is the macro's figure (R7.1).

## Views

`views/lef/kisym.lef`, `views/lib/kisym__<corner>.lib` for each corner of `spec.yaml` (`tt_025C_3v30`,
`ss_100C_3v00`, and `ff_n40C_3v60` for hold: the kit's hvl set has no ff corner near 3.3 V),
`views/cdl/<CELL>.cdl` (written as source, not derived from the layout), `views/verilog/kisym.v`.  GDS is built, never
committed.  Corners, SDC values, derates, limits and tolerances live in `spec.yaml` only.

The Verilog model of a flop is written from its logic lines (STATE, CLOCK, CLEAR/PRESET), not
from its name: the stored bit takes next_state on the clock edge, a clear/preset sets it while it
holds, and a timing-check violation toggles a notifier that makes it X.  Its CK->Q paths and its
`$setuphold` (setup/hold per data edge), `$recrem` and `$width` limits are the Liberty's at the
figure point (constraints at data and clock transition `char.figure_slew`), as specparams per
corner; a check is armed only where its pin decides the stored bit (D's while E=1).  Icarus
reads timing checks but does not run them, so under `__ICARUS__` the model runs the same checks
on the same specparams as procedural code (`iverilog -gspecify`).  A flop's function test (R8.3) drives the
extracted cell and the model with one stimulus made from the logic: loads through every load
path, holds with the free inputs toggling, and excursions (the inputs load the other value
between two clock edges and return in time); a flop whose recirculation is cut keeps a plain
hold as charge for milliseconds, but an excursion leaves its floating mux at the wrong value.
A scan flop (a select between two data inputs, found from the logic) captures each input with
the select at each level where the two differ; a clear is asserted at each clock level with the
bit at 1, released just outside the Liberty's recovery before a capturing edge and just outside
its removal after an edge it held (the bit stays cleared); a negative limit counts as 0 there,
since the model decides a release beyond the edge by the pin's level at it.  Its damaged copies,
D and SI exchanged at the pins and the master's storage node cut, fail both LVS and this test.
The removal case also catches a master whose feedback is cut from its storage node (on the hand
CDL: the sampled bit stays in the master as charge and comes out at the release) and a Liberty
whose removal is halved.

A flop's Liberty is held against an independent bench that shares no code with the
characterizer (`tests/bench/seqbench.py`, `seqruns.py`, `seqcheck.py`; CI stage 2): plain
`ngspice -b` decks on the cell's extraction with R and C, one flop alone per transient, each
starting from the operating point with its store node held at the stored bit.  It walks each
flop's file fully at tt and by a spot walk at ss and ff (below).  CK->Q (delay,
transition, energy) at the figure point and the table's far corner within `resim_rel` /
`resim_abs`, the output edge read from the waveform; each setup/hold table at its two
anti-diagonal corners: a data edge 25 ps outside the entry passes the criterion
(`char.constraint_pushout`, `constraint_glitch`) in every state where the pin decides the
capture, one 25 ps inside it, and one at half of it (an entry over 50 ps), fails; the pulse
widths the same way; pin capacitance, and the pins' own power at the figure slew and the
largest, the largest over the states the project defines; leakage per `when` on a sample of
states (one of each kind: each stored bit, the clear held; and the file's largest and smallest
entries), `cell_leakage_power` against the mean of the file's own; next_state and
clocked_on against every data level and stored bit.  A flop with a clear (SDFFR010: RN) adds
the ff group's `clear` against runs at both levels of RN, the RN->Q arc (`timing_type :
clear`, fall only) at the same two points, the worst over the clock's level and the data's
bit, recovery and removal as the setup and hold of RN's releasing edge (recovery: the flop
captures within the criterion; removal: Q stays cleared within the glitch limit), and RN's
min_pulse_width_low (a pulse 25 ps longer clears a stored 1 within the push-out of the clear
held, one 25 ps shorter does not in some state).  A spot walk (CI's time: the file's
docstring says what it leaves out) keeps the arcs, the pulse widths, each constraint table at
its entry nearest the figure slew (25 ps either side), capacitance and own power at the figure
slew, and next_state's runs where the data load each bit.  Until the characterized flop is in
the committed views, a hand Liberty written from the same bench (`tests/cases/liberty`, by
`tests/bench/seqcase.py`) stands in.

The XOR check (R8.6) compares every cell with the kit's hd cells under `$PDK_ROOT` and with the
kit's 5 V (hvl) cells, looked for in this order: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hvl/gds`
(a full kit install), `../shared/kit/sky130_fd_sc_hvl/gds` beside the project, for a git worktree
beside the checkout that holds its repository, and, for a clone, beside the repository it was
cloned from (`git remote get-url origin`); otherwise the check says `nokit` and lists where it
looked.  git is asked only when the places before lack the cells; when it cannot answer (not
installed, an error, an empty answer) the check says `nokit` with git's command and message.

## Flops: what the Liberty's constraints mean

A flop (a description with `CLOCK`, `STATE`, `SETUPHOLD`, `PULSE` lines, e.g. EDFF) gets its ff
group, CK->Q tables over clock slew x load, setup and hold tables (`rise_constraint` /
`fall_constraint` over the data pin's slew x the clock's slew, spec `char.constraint_slews`),
`min_pulse_width_high/low` on the clock, the clock's internal power per edge over its slew in each
state that keeps Q still (`when` over the data pins and Q), the data pins' internal power per
edge over their slew (no `when`: measured with the clock at rest at its inactive level, the master
open, and the other inputs where the pin decides the next state, the largest case over those
states), pin capacitances (the clock's the largest over the Q-still states), and leakage per
state of the inputs and the stored bit (the bit set by a clock edge, then held at gmin 1e-21,
the hold doubled until one half as long reads the same current within 0.5 %).  An input's
edge energy is the supply's charge from the cell at rest before the edge until it is at rest
again (supply current within 30 nA for 0.2 ns; E falling with D away from the stored bit takes
3-5 ns at ss).  Leakage is read with VPWR at 0 V (the circuit moved down by vdd): read at vdd,
the supply's current carries the rounding of the extraction's 0.1 ohm rail resistors, some
1e-4 nW, which is 10-20 % of EDFF010's figures at ff_n40C_3v60; the independent bench still
reads at vdd, so its leakage checks have a floor (spec `tolerances.leakage_abs`).  The constraint criterion (spec `char.constraint_pushout` = 0.10,
`char.constraint_glitch` = 0.10; stated again in every Liberty header): a data edge passes when the
flop captures the value it should (setup: the new one, hold: the old one) and its CK->Q is at most
10 % over its settled value, the same capture with the data far from the clock; where that value
leaves Q still (E falling before the clock: the flop keeps its bit) Q may move at most 10 % of
vdd.  The setup or hold time is the boundary between passing and failing edges, found by a
bracketing search seeded from the neighbouring table entry and a bisection to 1 ps
(`char.constraint_resolution`, at most `char.constraint_steps` steps each), and reported at its
passing end.  A minimum pulse width is the shortest clock pulse after which the flop still
captures within the same criterion, whichever bit it holds (the largest over both Q edges).  The other inputs are set from the description's
`next_state` so that the pin decides the captured value; where several such states exist (E: D
above or below the stored bit), the largest constraint is kept.

## Gaps

`GAPS.md` lists every figure not yet met, every cell and item of the requirements not yet built
(spec.yaml `release.cells` and `release.items`; `tests/test_gaps.py` holds the two together), and
every check found not yet to fail closed, each as figure, limit, measured.  No test is skipped
outside it: the one expected failure (a strict xfail) names one row and covers one finding.

## Planted faults

A fault that proves a check is a patch in `tests/cases/faults/`, applied by the test that needs
it to a scratch copy of the project (`tests/project.planted`); its first lines say that it is a
deliberate test bug and what it does.  The product has no switch, option or parameter for it.
