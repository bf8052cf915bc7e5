# SDFFR010 against the kit's sdfrtp_1, on one bench

Written by `sizing/kit_sdff.py`: both extracted by Magic with R and C from their GDS; each flop in a deck of its own at each corner (both in one deck stall ngspice at ff: kit_sdff.measure), the same stimulus, simulated by `sizing/flopbench.py` (libngspice, 2 ps max step; the constraint searches 10 ps) at 0.1 ns transition on every input and 10 fF on Q. Roles: SDFFR010 CK, D, SI, SE, RN; sdfrtp_1 CLK, D, SCD, SCE, RESET_B.

- CK->Q: CK 50 % to Q 50 %, SE = 0, RN = 1, D set up 4.5 ns ahead (settled); mismatch = |rise - fall| / max.
- RN->Q: RN 50 % to Q 50 % clearing a stored 1, RN falling 1.5 ns before the clock's rising edge (CK low) and 1.5 ns after it (CK high); the larger is the figure.
- Setup and hold of D, SI, SE (edge 50 % to CK 50 %, CK 50 % to edge 50 %), for the pin's rising and falling edge: a data edge passes when the flop captures it and CK->Q is at most 10 % over its settled value; the boundary by a 12-step bisection (0.85 ps), the largest over the other mux inputs' levels in which the pin decides the captured bit (SE: D and SI apart). Hold: the edge after CK that must not be captured.
- Recovery of RN: its release before CK with D = 1 must be captured within the push-out; removal: its release after CK must leave Q cleared, within 10 % of vdd of its rail.
- CK capacitance: the clock source's charge over its rising (falling) edge / vdd, Miller charge included, the largest over the states below.
- CK energy per clock cycle with Q still: vdd x the supply charge over one clock cycle less the static current, in each of the 8 levels of SE, D, SI (Q the bit they select); the largest is the figure, the mean of D = Q = 0 and 1 with SE = SI = 0 (the sizing sweep's figure) in brackets. The clock source's own energy is not counted.
- The kit's Liberty is no yardstick (see /work/shared/notes/sequential-char.md): its simulated layout is.

| cell | corner | sites | transistors | CK->Q rise / fall ps | mismatch | Q tr rise / fall ps | RN->Q ps (CK low / high) | recovery ps | removal ps | CK cap rise / fall fF | CK energy fJ/cycle (D=Q mean) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SDFFR010 | tt_025C_3v30 | 34 | 32 | 652.4 / 650.3 | 0.3 % | 301.7 / 322.9 | 708.8 (708.8 / 659.2) | -138 | 224 | 3.78 / 3.78 | 253.0 (250.6) |
| sdfrtp_1 | tt_025C_3v30 | 40 | 40 | 645.1 / 689.1 | 6.4 % | 230.9 / 188.3 | 754.8 (660.7 / 754.8) | 507 | -425 | 3.17 / 3.17 | 202.1 (201.1) |
| SDFFR010 | ss_100C_3v00 | 34 | 32 | 916.7 / 922.8 | 0.7 % | 424.1 / 462.5 | 1010.6 (1010.6 / 943.3) | -169 | 313 | 3.72 / 3.72 | 208.4 (206.4) |
| sdfrtp_1 | ss_100C_3v00 | 40 | 40 | 910.4 / 976.3 | 6.8 % | 317.0 / 268.0 | 1070.2 (963.5 / 1070.2) | 809 | -678 | 3.12 / 3.12 | 166.2 (165.4) |
| SDFFR010 | ff_n40C_3v60 | 34 | 32 | 482.6 / 477.7 | 1.0 % | 221.3 / 236.6 | 515.3 (515.3 / 480.0) | -113 | 168 | 3.86 / 3.86 | 303.9 (300.8) |
| sdfrtp_1 | ff_n40C_3v60 | 40 | 40 | 479.1 / 509.7 | 6.0 % | 171.7 / 140.5 | 556.2 (481.2 / 556.2) | 335 | -285 | 3.22 / 3.22 | 243.0 (241.7) |

## Setup and hold, ps (pin rising / falling)

| cell | corner | setup D | hold D | setup SI | hold SI | setup SE | hold SE |
|---|---|---|---|---|---|---|---|
| SDFFR010 | tt_025C_3v30 | 96 / 151 | 46 / -85 | 104 / 144 | 40 / -78 | 186 / 260 | -43 / -28 |
| sdfrtp_1 | tt_025C_3v30 | 477 / 656 | -316 / -389 | 533 / 696 | -337 / -410 | 708 / 650 | -318 / -327 |
| SDFFR010 | ss_100C_3v00 | 176 / 245 | 48 / -133 | 187 / 233 | 39 / -122 | 298 / 393 | -68 / -38 |
| sdfrtp_1 | ss_100C_3v00 | 762 / 1015 | -396 / -571 | 842 / 1080 | -417 / -597 | 1089 / 1001 | -398 / -485 |
| SDFFR010 | ff_n40C_3v60 | 51 / 97 | 46 / -54 | 57 / 92 | 42 / -49 | 123 / 180 | -26 / -17 |
| sdfrtp_1 | ff_n40C_3v60 | 316 / 433 | -220 / -255 | 358 / 457 | -240 / -268 | 472 / 446 | -226 / -210 |

## CK energy per cycle in each state that keeps Q still, fJ

| cell | corner | D=0 SI=0 SE=0 | D=0 SI=0 SE=1 | D=0 SI=1 SE=0 | D=0 SI=1 SE=1 | D=1 SI=0 SE=0 | D=1 SI=0 SE=1 | D=1 SI=1 SE=0 | D=1 SI=1 SE=1 |
|---|---|---|---|---|---|---|---|---|---|
| SDFFR010 | tt_025C_3v30 | 253.0 | 253.0 | 253.0 | 248.2 | 248.2 | 253.0 | 248.2 | 248.2 |
| sdfrtp_1 | tt_025C_3v30 | 200.1 | 200.1 | 200.1 | 202.1 | 202.1 | 200.1 | 202.1 | 202.1 |
| SDFFR010 | ss_100C_3v00 | 208.4 | 208.4 | 208.4 | 204.5 | 204.5 | 208.4 | 204.5 | 204.5 |
| sdfrtp_1 | ss_100C_3v00 | 164.5 | 164.5 | 164.5 | 166.2 | 166.2 | 164.5 | 166.2 | 166.2 |
| SDFFR010 | ff_n40C_3v60 | 303.9 | 303.8 | 303.9 | 297.7 | 297.7 | 303.8 | 297.7 | 297.7 |
| sdfrtp_1 | ff_n40C_3v60 | 240.4 | 240.4 | 240.4 | 242.9 | 243.0 | 240.4 | 243.0 | 243.0 |

## sdfrtp_1 against the figures measured elsewhere (tt_025C_3v30)

/work/shared/notes/sequential-char.md gives the kit flop's figures from a separate plain-ngspice bench on the same extraction (1 ps max step). The largest differences: hold of rising D, 13 ps (-317 and -316 ps here with SI = 0 and 1 on the kit flop alone, the same boundary at a 10, 2 and 1 ps search step: neither the side state nor the step explains it; a hold boundary lies where the push-out reaches 10 %, so it follows the reference CK->Q and how long before the clock the captured value was set up, which the notes do not state), and RN->Q with CK low, 16 ps (2.4 %: it moves by 3 ps whether RN falls 1.5 or 4.5 ns before the clock edge and by 2 ps with D = 0 instead of 1; the notes do not state their RN timing).

| figure | notes | this bench | difference |
|---|---|---|---|
| rise | 645.1 ps | 645.1 ps | +0.0 ps (+0.0 %) |
| fall | 689.1 ps | 689.1 ps | +0.0 ps (+0.0 %) |
| rn_q_ck_high | 750 ps | 754.8 ps | +4.8 ps (+0.6 %) |
| rn_q_ck_low | 645 ps | 660.7 ps | +15.7 ps (+2.4 %) |
| cap_rise | 3.17 fF | 3.17 fF | -0.00 fF (-0.1 %) |
| energy | 200.8 fJ | 201.1 fJ | +0.3 fJ (+0.2 %) |
| setup_d_rise | 477 ps | 477.0 ps | -0.0 ps (-0.0 %) |
| setup_d_fall | 656 ps | 655.6 ps | -0.4 ps (-0.1 %) |
| hold_d_rise | -329 ps | -316.1 ps | +12.9 ps (+3.9 %) |
| hold_d_fall | -390 ps | -388.7 ps | +1.3 ps (+0.3 %) |

## Goals (issue 9)

| goal | limit | SDFFR010 | met |
|---|---|---|---|
| sites with the TAP share (TAP 0.96 um every 14 um) | <= 38 | 34 -> 36.3 | yes |
| slower CK->Q edge at tt_025C_3v30 | <= sdfrtp_1's 689.1 ps | 652.4 ps | yes |
| CK energy per cycle, Q still, largest state, at tt_025C_3v30 | <= sdfrtp_1's 202.1 fJ | 253.0 fJ | no (GAPS.md) |
| CK->Q rise/fall mismatch, every corner | <= 3 % | worst 1.0 % | yes |

The CK energy goal is out of the sizing knobs' reach: over the whole sweep (sizing/SDFFR.md) the lowest CK energy at tt is 214 fJ (D = Q mean, both clock inverters at 0.42 um, where CK->Q is 831 / 732 ps). Of the chosen cell's 245 fJ (D = Q mean) the extraction's wire capacitance takes 131 (sizing/energy_split.py): on one bench at tt the same extraction without its C elements draws 114 fJ per cycle, without the junction areas too 103 fJ, and the source CDL at the same widths 103 fJ. Most of it sits on the two clock nets, CKN 6.9 fF and CKP 4.6 fF to the substrate (11.5 fF x vdd^2 = 125 fJ per cycle), so the gap is the layout's clock wiring, not the widths.
