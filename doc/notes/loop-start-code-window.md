# Loop bench: start code two below the lock code at ss

## Symptom

At ss the loop bench chose start code 6 at 4 GHz and 11 at 2.5 GHz, while the line bench at the same preset gives code 7 at 232 ps, code 8 at 246 ps and code 9 at 280 ps, and code 12 at 398 ps against 400 ps. The loop then has to search three codes where it allows time for two, and the lock count can run past the end of the transient.

## Cause

The line-only run that picks the start code gave each code a window of a period plus 0.4 ns after the window opened, with the reference launched 0.3 ns in. The reference reaches tap 0 about 0.11 ns after its launch at ss, so a code of 232 ps reached tap 8 6 ps after its window closed and was counted as late.

## Fix

Each window now runs 0.3 ns past the launch plus a period.

## Runs

`signoff run signoff/ulutaps.toml` in a fresh clone (the start codes in its loop runs at ss), read against `signoff sim signoff/ulutaps.toml line --corner ss`. The ss loop runs after the fix are `signoff sim signoff/ulutaps.toml loop --corner ss --at fref=4e9` and `--at fref=2.5e9`.
