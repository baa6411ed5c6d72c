# Divider start-up

## Ratio read wrong after a mid-rail start

Symptom: the edge count gave a division ratio of 3.5 at 4 GHz and 0 at 2.5 GHz at tt for the divider started with its dynamic nodes at vdd/2, while the four other starting states read 8.

Cause: from mid-rail the output toggled five times in the first 0.33 ns while the dynamic nodes resolved, and the count started at the output's second rising edge, inside that burst. From the first full output period on, this divider divides by 8 like the others. The first output period after a cold start is also short (815 ps high instead of 1 ns at 4 GHz), as in any ripple divider without a reset.

Fix: the bench counts reference edges over three output periods starting eight reference cycles after time zero.

Shown by: `signoff sim signoff/ulutaps.toml divider --corner tt` and `--at fref=2.5e9`, with the count starting at the second output edge from time zero.

## Operating point at ff

Symptom: at ff the operating point failed (gmin and source stepping) with four dividers and forced initial states.

Fix: the bench starts from zero (uic), which is itself one of the power-up states tested.

Shown by: `signoff sim signoff/ulutaps.toml divider --corner ff` without uic.
