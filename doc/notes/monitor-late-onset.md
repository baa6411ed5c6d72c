# Monitor: late onset past 15 ps on the present delay stage

## Symptom

Without mismatch at tt and 4 GHz the late sampler first flags between 17.9 and 19.0 ps of error, past the 15 ps of monitor_flag, while the early sampler flags between 8.8 and 9.0 ps. The window is 27.3 ps wide and sits 4.8 ps late. The late clock lags clock_ls by 8.8 ps and the early clock leads it by 17.1 ps, where monitor_stage-decision-instants gave −2.6 ps and −22.1 ps and a late onset of 10.5 to 11.5 ps. At ss the late onset is 23.9 to 25.9 ps (clocks −20.5 and +9.3 ps), and at ff 12.9 to 13.1 ps (clocks −15.9 and +6.2 ps), the only corner where the row is met. The ladder of the earlier bench stopped at 15 ps, so it failed at tt with "without mismatch the late flag never rose up to 15 ps".

## Cause

The monitor stage was tuned on the earlier delay stage, which held 48 devices. The present delay stage holds 168, with the cross-coupled pair and unit arrays that brought the phase spacing within its rows, and the six delay_stage instances of the monitor stage changed with it. Both monitor clocks moved late against clock_ls, the late one by 11.4 ps. The split of that move between the late replica's load mix and its shifter has not been traced.

The rising clock edges of the nominal run at tt, traced stage by stage from the same line input, show where the late clock's lag now sits. Times are from the line input's rising crossing, taps at half of vreg and the rest at half of vdd.

| Path | Line side | Shifter | Clock gates | Clock edge |
|---|---|---|---|---|
| tap 0 to clock_ls | 31.4 ps | 13.5 ps | 19.4 ps (INVx3 and INVx4) | 64.3 ps |
| early replica | 26.1 ps | 13.4 ps | 7.7 ps (INVx3) | 47.3 ps |
| late replica | 37.5 ps | 21.7 ps | 14.2 ps (INVx3) | 73.4 ps |

The late replica's line side lags tap 0 by 6.1 ps, as intended, but its shifter takes 8.2 ps longer than tap 0's, and its clock inverter takes 6.5 ps longer than the early one, which drives the same sampler and wire. Both point at the late shifter's outputs, which carry two extra INVx3 inputs each: they load the shifter, and the slower shifter edge then slows the clock inverter. The late replica's slower line-side edge adds to the shifter's delay, and the split between the two has not been simulated. Together the shifter and the clock inverter put about 14.7 ps more vdd delay on the late clock than on the early one, far more than the small share of the window's width the design gave the extra inputs. The late sampler also decides 9.4 ps after its clock, against 8.4 ps for the early one, since its clock edge is slower.

## Fix

Not done, since the monitor stage also loads the line's supply and is not changed here. The late clock must come about 8 ps earlier at tt, with the early side left as it is. From the table, one extra INVx3 input on each late shifter output in place of two would take roughly half of the 14.7 ps off (an estimate, not simulated). The window must then be run at ss and ff, where the decision delays and the vdd share differ, and over the seeds.

## Runs

Monitor bench, nominal run (merged cells, no mismatch), schematic:

```
ULUTAPS_MEMO=$PWD/build/memo-monitor MONITOR_POOL=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
```

and the same at ss and ff.

The earlier ladder bench ran with the same command on commit cc524e9, with MONITOR_SEEDS=5 and MONITOR_POOL=1. It gave late_clock_ps = 8.90 and early_clock_ps = −17.12 before it stopped.

The stage-by-stage trace is a copy of the present bench's nominal deck at tt (merged replicas, which is exact without mismatch), run with `ngspice -b` for 1.3 ns without the search and with the drive at zero shift, reading the third and fourth cycles, which agree to 0.01 ps.
