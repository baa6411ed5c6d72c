# Monitor: late onset past 15 ps on the present delay stage

## Symptom

Without mismatch at tt and 4 GHz the late sampler first flags between 17.9 and 19.0 ps of error, past the 15 ps of monitor_flag, while the early sampler flags between 8.8 and 9.0 ps. The window is 27.3 ps wide and sits 4.8 ps late. The late clock lags clock_ls by 8.8 ps and the early clock leads it by 17.1 ps, where monitor_stage-decision-instants gave −2.6 ps and −22.1 ps and a late onset of 10.5 to 11.5 ps. At ss the late onset is 23.9 to 25.9 ps (clocks −20.5 and +9.3 ps), and at ff 12.9 to 13.1 ps (clocks −15.9 and +6.2 ps), the only corner where the row is met. The ladder of the earlier bench stopped at 15 ps, so it failed at tt with "without mismatch the late flag never rose up to 15 ps".

## Cause

The monitor stage was tuned on the earlier delay stage, which held 48 devices. The present delay stage holds 168, with the cross-coupled pair and unit arrays that brought the phase spacing within its rows, and the six delay_stage instances of the monitor stage changed with it. Both monitor clocks moved late against clock_ls, the late one by 11.4 ps. The split of that move between the late replica's load mix and its shifter has not been traced.

## Fix

Not done. The late replica's lag must come down by about 8 ps at tt, and the window must then be checked at ss and ff, where the decision delays differ.

## Runs

Monitor bench, nominal run (merged cells, no mismatch), schematic:

```
ULUTAPS_MEMO=$PWD/build/memo-monitor MONITOR_POOL=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
```

and the same at ss and ff.

The earlier ladder bench ran with the same command on commit cc524e9, with MONITOR_SEEDS=5 and MONITOR_POOL=1. It gave late_clock_ps = 8.90 and early_clock_ps = −17.12 before it stopped.
