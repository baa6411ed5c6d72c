# Line bench: the rate decks' maximum step

## Symptom

With a 5 ps maximum step the line bench's decks on the chip's loads stop with "Timestep too small ... trouble with node ref_in" at tt, well before their end. The preset sweep stopped at 3.83 ns and the rails run at 3.32 ns. The same stop came with the Sparse solver (3.83 ns), with gear integration (2.45 ns), with xmu=0.4 (1.58 ns), with vntol=1e-5 (3.83 ns) and with 20 fF on ref_in (0.83 ns). Each stop falls 80 to 100 ps after a reference edge, about when tap 0 switches.

## Cause (not found)

The node named is the input of the kit buffer, which the 50 ohm source holds firmly, so it is probably not where the Newton iteration fails. We have not traced it further.

## Fix

The rate decks run at 4 ps, and a run stopped by a too small step is taken again at 2 ps and then at 1 ps. On the first 4.5 ns of the tt preset sweep (codes 0 to 5 at 4 GHz) the steps compare as follows (schematic, all on the same deck and the same loaded machine):

| Maximum step | CPU | Time points | Codes 0 to 5 against 2 ps |
|---|---|---|---|
| 2 ps | 197.7 s | 2,482 | |
| 3 ps | 153.2 s | 1,743 | +0.11 to +0.14 ps |
| 4 ps | 108.8 s | 1,350 | +0.30 to +0.35 ps |
| 5 ps | stopped at 3.83 ns | | |

reltol=2e-3 at 4 ps took the same 1,350 time points in 98.5 s, which is within the spread of the machine's load, so the tolerances are left at their defaults.

At ss both runs went through at 4 ps, where the CI run's preset sweep had stopped at 2 ps and was run again at 1 ps, and every code at the preset moved by +0.17 to +0.37 ps against that 1 ps run. At ff both runs stopped at 4 ps within their first 90 s and went through at 2 ps, so ff now starts at 2 ps.

Over the whole preset sweep at tt (13.41 ns), 4 ps took 344 s of CPU against 467 s at 2 ps in the CI run of commit 769e451, and moved every code's delay by +0.18 to +0.35 ps (code 0 187.99 against 187.69 ps, code 15 686.15 against 685.97 ps). The supplies moved by 0.2 mV at most. The step's share of the row figures is given with the bench's figures in line-bench-cost.

## Runs

- The CI run's tt decks `line_preset/line.sp` and `line_rails_top/line.sp` with `.tran 1p ... 0 5e-12 uic`, run with `ngspice -b` and the signoff start-up file.
- The same preset deck cut to 4.5 ns at 2, 3, 4 and 5 ps, and at 5 ps with each option above.
- `rm -rf build/memo-line && ULUTAPS_MEMO=$PWD/build/memo-line ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml line --corner tt`, folder line_preset, and the same at ss and ff.
