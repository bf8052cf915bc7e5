# GAPS: what is not yet met or not yet built

One list of everything the requirements ask for that the library does not yet meet or have. CI
prints this file on every run; no test is skipped outside it, and no release is cut while it
holds a row.  tests/test_gaps.py holds it against the library: a row for a built cell fails,
and a cell or item of spec.yaml's `release` with neither its cell nor its row fails.

## Figures not yet met

| figure | limit | measured |
|---|---|---|
| CLKBUF040 slower edge at tt, 0.1 ns, 10 fF | <= kit buf_4 on the bench: 255.8 ps | 283.2 ps |
| EDFF010 CK energy per cycle, Q still, at tt, 0.1 ns | <= kit dfxtp_1 on the bench: 176.8 fJ | 233.0 fJ |
| SDFFR010 CK energy per cycle, Q still (largest state), at tt, 0.1 ns | <= kit sdfrtp_1 on the bench: 202.1 fJ | 253.1 fJ |
| SDFFR010 RN min_pulse_width_low at ss_100C_3v00 against the independent bench | a clear pulse of the Liberty's width + 25 ps clears a stored 1 within 10 % of the held clear's delay | 721.3 ps + 25 ps: Q falls at 1120.4 ps, limit 1118.8 ps (held 1017.1 ps) |
| CI wall time, clean clone, empty HOME, 2 cores (taskset -c 0,1) | <= 20 min (issues 9 and 14) | 45 min 42 s at b2509f7 (`.ci/run`, 2742 s: stage 1 2523 s, stage 2 180 s, stage 3 13 s; 2639 s at cb0157d and 2299 s at de3d4fe on the same machine: its speed varies by 15-20 %), on a machine running nothing else.  The fresh characterization alone takes 2721 CPU-s here (`kisym views` at de3d4fe, 22 min 50 s on 2 cores; SDFFR010 529/683/530 s and EDFF010 215/266/198 s at tt/ss/ff), over the limit by itself; the other stage-1 tests about 1800 CPU-s more |

## Not yet built

Cells of R6.2 not yet in the width map, and the other items of the requirements (spec.yaml
`release.items`).

| figure | limit | measured |
|---|---|---|
| cell INV020 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell INV040 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell BUF010 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell BUF020 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell BUF040 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NAND2010 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NAND2020 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NAND2040 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NOR2010 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NOR2020 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell NOR2040 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell MUX2010 | R6.2: built and through every check of R8 (issue 18) | not built |
| cell MUX2020 | R6.2: built and through every check of R8 (issue 18) | not built |
| cell MUX2040 | R6.2: built and through every check of R8 (issue 18) | not built |
| cell TIE | R6.2: built and through every check of R8 (issue 15) | not built |
| cell FILL2 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell FILL4 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell FILL8 | R6.2: built and through every check of R8 (issue 15) | not built |
| cell SDFFRE010 | R6.2: built and through every check of R8 (issue 18) | not built |
| R6.3 register macro, 8 words x 8 bits | built, with a test that shows it | not built |
| R6.3 channel router, left-edge with doglegs on met2 and met3 | built, with a test that shows it | not built |
| R7.1 macro simulation at tt and ss on the extracted macro | built, with a test that shows it | not built |
| R7.2 divider built from the flops, simulated | built, with a test that shows it | not built |
| R7.2 ring oscillator of INV stages, simulated | built, with a test that shows it | not built |
| R7.3 fault: one clock leaf shrunk to half width | built, with a test that shows it | not built |
| R7.3 fault: one channel wire moved below met2 spacing | built, with a test that shows it | not built |
| R8.3 FILL: a stated DC or transient test | built, with a test that shows it | not built |
| R9 S cells: parallel-connected high-drive variants beside tapered ones | built, with a test that shows it | not built |
| R9 negative-edge flop | built, with a test that shows it | not built |
| R9 set/reset flops | built, with a test that shows it | not built |
| R9 other word-by-bit macro shapes | built, with a test that shows it | not built |
| R9 5 V option | built, with a test that shows it | not built |

## Checks that do not yet fail closed

Found while issue 14 was worked and not mended in it, each with what it reads wrong.

| figure | limit | measured |
|---|---|---|
| block STA report's path per group (flow/sta.tcl `report_checks`, sta.<corner>.rpt) | the report shows the worst path of each group | it asks for one path per group, which OpenSTA 3.1 can give other than the worst (seen with a set_min_delay on one output port); the gates read the endpoint counts, not this report |
| block LVS port order (kisym/block.py, netgen.lvs) | the routed block's ports checked as a cell's are (netgen binds top ports by name) | not checked: the block's `port_errors` is None and adds nothing |
| KLayout DRC items in a cell that is not placed (kisym/signoff/klayout.py `top_boxes`) | every item located in the top cell | such an item (a KLayout cell variant) is counted but given no box; none seen in the suite's reports |
