# Delay stage: code steps beyond the analog range

## Symptom

With banks of 2, 3, 6 and 12 stacked fins on a 2-fin main inverter, D(15)/D(0) at the preset was 6.9 at tt and D(15)/D(14) 1.64 at tt, 1.62 at ss and 1.63 at ff (line bench, ladder preset). The review (R14) found that at ff every reference from 2.53 to 3.07 GHz makes the search hold code 15 at 1.33 to 1.62 periods, past anything the analog loop can pull back, so the part ends in cal_fail; the line bench's range rows, which scan vctrl over 10 to 90 % of vdd, reported full coverage all the same.

The old banks measured with vreg from an ideal source at tt (exploration deck, build/h1_line/explore):

| vreg | Codes 0 to 15 (ps) |
|---|---|
| 0.50 V | 140 147 152 162 168 181 190 209 221 250 269 319 354 459 544 888 |
| 0.60 V | 101 107 110 118 122 132 138 152 162 183 197 235 262 340 404 661 |

With the preset at 0.50 V, the codes held at tt in band (9 to 13) already need step/tuning up to 0.96 (code 13, a step of 1.30) and vreg up to 0.582 V; the steps alternate (1.03 to 1.30) because stacked banks of 2, 3, 6 and 12 fins weigh 1 : 1.5 : 3 : 6, not binary, and at ss code 2 read faster than code 1 (166.9 against 167.3 ps).

## Cause

D ∝ 1/strength. With a main of m fin-equivalents and binary banks of unit u, D(15)/D(0) = 1 + 15u/m and the top step D(15)/D(14) = 1 + u/m. A 2-fin main under 11.5 fin-equivalents of banks gives u/m near 0.5: the top step is 1.6 and the range 6.9, far beyond the 1.3 to 1.4 that vreg tunes from 0.50 to 0.60 V. The non-binary weights add steps of uneven size.

## Fix

Per side (xschem/delay_stage.sch; ports, cross-coupled pair and the load capacitor idea unchanged):

| Device | Fins | Reason |
|---|---|---|
| main inverter | 2 | the drive left at code 15; 3 fins put code 15 at ff under 420 ps at its preset |
| always-on stacked pair | 1 + 1 | its enables tied on (PMOS gate to vss, NMOS gate to vreg): about half a fin more, so the main drive is about 2.5 fins and the top step about 1.27 instead of 1.36 with 2 fins alone |
| bank k input devices | 1, 2, 4, 8 | binary; stacked devices drive about half as hard a fin, so u/m is about 0.2 |
| bank k enable devices | 2, 4, 8, 16 | twice the input's fins: more drive for the same input gate load on the previous stage |
| load capacitor | 4 fF | unchanged: with these banks code 0 at ss and code 15 at ff sit inside 238 and 420 ps with room on both sides |

Together with the preset from a level that does not follow vdd (preset-level.md), the line bench at each corner's own supply gives:

| Corner | vctrl at the preset (V) | vreg at the preset (V) | D(0) (ps) | D(15) (ps) | D(15)/D(0) | step_to_tuning_max (code) | lock_vreg_max_v | overlap (%) | Source |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.264 | 0.490 | 171 | 685 | 4.00 | 0.825 (13) | 0.535 | 94.4 | preset and 0.60 V runs by hand (build/h1_line/tt_warm); the rest from run 1 |
| ss | 0.249 | 0.502 | 216 | 832 | 3.85 | 0.866 (11) | 0.540 | 73.0 | preset and low-rail runs by hand (build/h1_line/ss_warm); 0.60 V, high and low code 0 runs from run 2; range 0.83 to 7.06 GHz, coverage 100 % |
| ff | 0.274 | 0.499 | 131 | 490 | 3.74 | 0.940 (15) | 0.576 | 97.9 | run 3, all through signoff: every row met (range 0.33 to 14.5 GHz, coverage 100 %) |

Rows search_low (at most 238 ps) and search_high (at least 420 ps) hold with 9 % (ss) and 17 % (ff) to spare. The tightest figure is the step into code 15 at ff, 1.264 against a tuning of 1.344 from 0.499 V: code 15 is held only from 2.50 to 2.57 GHz at ff, where code 14 (388 ps) falls just short of the period. A load near 4.2 fF would put code 14 at ff past 400 ps and take code 15 out of band there, at the cost of about 4 % on code 0 at ss.

Steps at the preset, D(c)/D(c-1) for c = 1 to 15:

| Corner | Steps |
|---|---|
| tt | 1.043 1.037 1.042 1.046 1.051 1.057 1.063 1.070 1.086 1.094 1.110 1.134 1.161 1.207 1.277 |
| ss | 1.029 1.042 1.045 1.049 1.055 1.060 1.067 1.074 1.077 1.092 1.108 1.124 1.155 1.196 1.266 |
| ff | 1.028 1.034 1.038 1.043 1.046 1.052 1.058 1.067 1.084 1.095 1.110 1.137 1.158 1.197 1.264 |

Codes held over 2.5 to 4.0 GHz: 8 to 13 at tt, 4 to 11 at ss, 12 to 15 at ff.

Exploration with vreg from an ideal source (build/h1_line/attempts.md) picked the sizes: a 3-fin main with binary banks (c1, c3) kept the top step at 1.21 to 1.24 but left code 15 at ff at 386 to 407 ps at 0.50 V, short of 420 ps; a 2-fin main (c2, c2e) reached 563 ps but with a top step of 1.32 to 1.36, at the limit of the tuning at ff; the half-fin trim between them (c4) was taken.

The line bench now checks the rule itself: it runs all 16 codes at the preset and at vreg 0.60 V (through the regulator, with vctrl found from a short run of the regulator), and prints D(c)/D(c-1) at the preset (step_codeN), each code's tuning D(c, preset)/D(c, 0.60 V) from its own power law (tuning_codeN), and for 2.5 to 4.0 GHz in 50 MHz steps the code the search holds (the first whose delay at the preset reaches the period, refNNNN_code) and the vreg at which that code reaches the period (refNNNN_vreg_v). Two new rows hold the worst step/tuning over the held codes (code_steps, at most 0.95) and the highest such vreg (lock_supply, at most 0.60 V). The step into a held code is compared with the held code's own tuning, since that is the code the analog loop must speed up.

The line bench also gained two warm-up windows of code 0. The regulator only sources current, so after power-up vreg stays at 0.53 to 0.56 V until line edges draw it down; code 0, measured first, read 7 % fast (151 ps at tt) and the step into code 1 read 1.16.

Open points:
- The whole transistor loop (bench loop_whole) was not rerun with the new banks. The loop filter's weights have since been refitted to the new D(code) (loop_filter-weights.md), and the monitor stage now instances this stage, so it follows these sizes.
- The loop bench's start-code run (loop.start_code) measures code 0 in its first window, without warm-up, so it can still read code 0 fast.

## Runs

- Exploration: `python3 build/h1_line/explore/go1.py` to `go4.py` (the line bench's deck with vreg from an ideal source); the table of attempts is build/h1_line/attempts.md.
- Run 1: `signoff sim signoff/ulutaps.toml line --corner tt --out build/h1_line/tt`, final stage, the sram-follower preset cell and no warm-up windows (commit 78efdec's bench, c3299bd's cells): all rows met (range_low 0.437 GHz, range_high 10.3 GHz, coverage 100 %, overlap 94.4 %, search_low 151 ps, search_high 652 ps, code_steps 0.868, lock_supply 0.552 V).
- Run 2: `signoff sim signoff/ulutaps.toml line --corner ss --out build/h1_line/ss` with the warm-up windows and the sram-follower cell, stopped in its low-rail run once the preset and 0.60 V runs showed vreg 0.539 V at the preset and step/tuning 0.991; kept as build/h1_line/ss_sram_follower.
- Run 3: `signoff sim signoff/ulutaps.toml line --corner ff --out build/h1_line/ff`, final cells and bench (commit 0880d37).
- By hand, with the final preset cell, the corner's header and the line bench's own functions: `python3 build/h1_line/tt_warm.py` (tt preset and 0.60 V runs), `python3 build/h1_line/ss_warm.py` (ss preset run, with run 2's 0.60 V run), `python3 build/h1_line/ss_overlap.py` (ss low-rail codes for the overlap, with run 2's high and low runs).
- Not run: the whole line bench at tt and ss with the final preset cell through signoff; time ran out. The rail_flags bench was not rerun (the ladder is unchanged).
