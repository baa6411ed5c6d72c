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

The late shifter's outputs now carry one INVx2 input each in place of two INVx3 inputs each. Nothing else changed: the late clock is still one INVx3 after the shifter, with the early clock's sampler and wire, and every device on vreg is as before, so the monitor stage draws the same current from vreg.

We tried the extra load in four sizes on the bench's nominal run (schematic, no mismatch, 4 GHz). The late clock is given against clock_ls at half supply, and the onset as the bracket between the last clear error and the first flagged one.

| Extra load on each late shifter output | Late clock, tt | Late onset, tt | Late onset, ss | Late onset, ff |
|---|---|---|---|---|
| two INVx3 (before, runs below) | +8.8 ps | 17.9 to 19.0 ps | 23.9 to 25.9 ps | 12.9 to 13.1 ps |
| one INVx3 | +2.1 ps | 11.52 to 11.78 ps | 15.45 to 15.72 ps | 8.80 to 9.07 ps |
| one INVx2 (kept) | 0.0 ps | 9.49 to 9.74 ps | 12.57 to 12.84 ps | 7.08 to 7.31 ps |
| none | −4.9 ps | 3.68 to 4.22 ps | not run | not run |

The early side did not move. Its clock leads clock_ls by 17.03, 20.15 and 15.67 ps and its onset is 8.54 to 8.78, 7.60 to 7.85 and 9.78 to 10.03 ps at tt, ss and ff in every run above.

Each INVx3 pair moves the late onset by about 7 ps at tt, 9.3 ps at ss and 4.1 ps at ff, so the vdd share of the window grows much faster over the corners than the window's room allows. Without the extra load the late onset at tt falls below the 5 ps of monitor_clear, because the line side alone separates the two clocks by only 12 ps. With one INVx3 each the late onset at ss stays above 15 ps. One INVx2 each puts the nominal late onset between 7.1 ps (ff) and 12.8 ps (ss), which leaves room for the seeds at both ends. The window is then 18.3, 20.4 and 17.1 ps wide and centred +0.5, +2.5 and −1.4 ps from lock at tt, ss and ff.

## Results

The monitor bench over seeds 1 to 5 at 4 GHz (schematic, merged cells as the bench builds them), with an empty memo.

| Corner | onset_min_ps | onset_max_ps | Late sigma | Early sigma | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 8.10 (early, seed 5) | 11.38 (early, seed 4) | 0.87 ps | 1.19 ps | 336 |
| ss | 6.89 (early, seed 5) | 14.27 (late, seed 2) | 1.15 ps | 1.54 ps | 291 |
| ff | 5.43 (late, seed 3) | 12.14 (early, seed 4) | 1.21 ps | 1.28 ps | 439 |

Over these five seeds monitor_clear and monitor_flag are met at every corner. No sampler flagged on the wrong sign and no reading reversed. The margins are small at the two ends: at ff seed 3 flags late from 5.43 to 5.67 ps, 0.43 ps inside monitor_clear, and at ss seed 2 flags late from 14.00 to 14.27 ps, 0.73 ps inside monitor_flag. Five seeds give only a rough sigma. The twenty seeds of make sweeps, run at ff only, put seed 8's late onset at 4.76 ps, below monitor_clear, with a late sigma of 1.11 ps and an early one of 0.82 ps over the twenty (onset_max_ps 12.14 ps). The retuned cell therefore meets both rows on the five seeds of the sign-off but not on twenty at ff, and ss has not been run on twenty. The nominal late onset spans 5.7 ps over the corners, which leaves about 2.1 ps at each end of the 5 to 15 ps window, under two sigma of the late onset. Five seeds mostly stay within that and twenty do not. A lighter vdd load narrows the span only as it moves the whole span earlier (one INVx3 each spanned 6.8 ps, from 8.9 to 15.7 ps). The corner spread would shrink if more of the width came from the line side, which is locked to T/8 at every corner, but that needs more load on the late replica and so changes what the monitor stage draws from vreg. It is not done here.

The supply bench at tt and 4 GHz (schematic) gives vreg at the preset under the chip's loads as 0.502307 V both before and after the change, so it moved by less than 1 µV, and the line's current as 0.802678 and 0.802677 mA.

## Runs

The first trace and the runs before the fix used the monitor bench's nominal run (merged cells, no mismatch), schematic:

```
ULUTAPS_MEMO=$PWD/build/memo-monitor MONITOR_POOL=1 ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
```

and the same at ss and ff. The earlier ladder bench ran with the same command on commit cc524e9, with MONITOR_SEEDS=5 and MONITOR_POOL=1. It gave late_clock_ps = 8.90 and early_clock_ps = −17.12 before it stopped. The stage-by-stage trace is a copy of the present bench's nominal deck at tt (merged replicas, which is exact without mismatch), run with `ngspice -b` for 1.3 ns without the search and with the drive at zero shift, reading the third and fourth cycles, which agree to 0.01 ps.

The trial loads ran as copies of the project with the schematic changed and `make all`, each through

```
ULUTAPS_MEMO=<empty folder> MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9
```

and the same at ss and ff for the INVx3 and INVx2 loads, stopped once the nominal run had printed its figures. The nominal runs (calibration and nominal) took 61 to 106 CPU-s each. The results table comes from the committed cell:

```
ULUTAPS_MEMO=<empty folder> MONITOR_POOL=1 signoff sim signoff/ulutaps.toml monitor --corner tt --at fref=4e9 --out build/signoff/monitor_tt
```

and the same at ss (with --out build/signoff/monitor_ss) and at ff. The twenty seeds at ff ran on the same cell with the ff run's memo, so seeds 1 to 5 were taken from it and seeds 6 to 20 cost 886 CPU-s:

```
ULUTAPS_MEMO=<the ff run's memo> signoff sim sweeps/ulutaps_sweeps.toml monitor --corner ff --at fref=4e9 --out build/signoff/monitor20_ff
```

The supply figures come from `signoff sim signoff/ulutaps.toml supply --corner tt --at fref=4e9` on the commit before the change and on the change, 633 and 517 CPU-s.
