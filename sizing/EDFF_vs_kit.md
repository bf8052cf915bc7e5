# EDFF010 against the kit's dfxtp_1, on one bench

Written by `sizing/kit_dff.py`: both extracted by Magic with R and C from their GDS; one deck per corner holding both, simulated by `sizing/flopbench.py` (libngspice) at 0.1 ns clock and data transition and 10 fF on Q. EDFF010 with E = 1.

- CK->Q: CK 50 % to Q 50 %, D set up 4.5 ns ahead (settled); mismatch = |rise - fall| / max.
- Setup and hold of D (data 50 % to CK 50 %, CK 50 % to data 50 %): a data edge passes when the flop captures it and CK->Q is at most 10 % over its settled value; the boundary by a 12-step bisection (0.85 ps). Rise/fall: the data edge's direction.
- CK capacitance: the clock source's charge over its rising (falling) edge / vdd, Miller charge included (the characterizer's definition).
- CK energy per clock cycle with Q still (D = Q): vdd x the supply charge over one clock cycle less the static current; the mean of Q = 0 and Q = 1 (each in brackets). The clock source's own energy is not counted.
- The kit's Liberty is no yardstick (see /work/shared/notes/sequential-char.md): its simulated layout is.

| cell | corner | sites | transistors | CK->Q rise ps | CK->Q fall ps | mismatch | Q rise tr ps | Q fall tr ps | setup D rise / fall ps | hold D rise / fall ps | CK cap rise / fall fF | CK energy fJ/cycle (Q=0, Q=1) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| EDFF010 | tt_025C_3v30 | 28 | 28 | 608.2 | 607.6 | 0.1 % | 290.6 | 286.1 | 80 / 112 | 41 / -52 | 3.75 / 3.75 | 233.0 (235.3, 230.8) |
| dfxtp_1 | tt_025C_3v30 | 25 | 24 | 562.6 | 660.6 | 14.8 % | 225.6 | 190.3 | 141 / 190 | -75 / -60 | 3.05 / 3.05 | 176.8 (174.6, 179.0) |
| EDFF010 | ss_100C_3v00 | 28 | 28 | 853.8 | 861.8 | 0.9 % | 405.9 | 407.1 | 151 / 188 | 39 / -81 | 3.69 / 3.69 | 192.6 (194.4, 190.8) |
| dfxtp_1 | ss_100C_3v00 | 25 | 24 | 787.5 | 938.2 | 16.1 % | 306.6 | 268.9 | 223 / 285 | -116 / -85 | 3.00 / 3.00 | 145.9 (144.2, 147.7) |
| EDFF010 | ff_n40C_3v60 | 28 | 28 | 450.6 | 445.8 | 1.1 % | 214.5 | 210.2 | 41 / 71 | 44 / -30 | 3.82 / 3.82 | 278.5 (281.4, 275.7) |
| dfxtp_1 | ff_n40C_3v60 | 25 | 24 | 419.6 | 487.9 | 14.0 % | 168.7 | 142.8 | 93 / 130 | -51 / -40 | 3.10 / 3.10 | 211.7 (209.1, 214.3) |

## Goals (issue 8)

| goal | limit | EDFF010 | met |
|---|---|---|---|
| sites with the TAP share (TAP 0.96 um every 14 um) | <= 30 | 28 -> 29.9 | yes |
| slower CK->Q edge at tt_025C_3v30 | <= dfxtp_1's 660.6 ps | 608.2 ps | yes |
| CK energy per cycle, Q still, at tt_025C_3v30 | <= dfxtp_1's 176.8 fJ | 233.0 fJ | no (GAPS.md) |
| CK->Q rise/fall mismatch, every corner | <= 3 % | worst 1.1 % | yes |
