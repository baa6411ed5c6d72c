# Monitor stage: clock offsets near 16 ps instead of 10 ps

## Symptom

The early and late clocks should lead and lag the level-shifted tap 0 clock by about 10 ps at 4 GHz. With code 11 held, vreg at 0.55 V and the real tap and sampler loads, the monitor stage bench gives the offsets below.

| Corner | Early lead, rise | Early lead, fall | Late lag, rise | Late lag, fall | Stage delay |
|---|---|---|---|---|---|
| tt | 16.7 ps | 15.3 ps | 15.7 ps | 15.9 ps | 33.1 ps |
| ss | 19.8 ps | 18.7 ps | 15.0 ps | 20.1 ps | 44.3 ps |
| ff | 13.2 ps | 12.2 ps | 8.7 ps | 8.9 ps | 24.5 ps |

The flag onset is set by these offsets, so at tt the nominal window already reaches the 15 ps limit of the monitor_flag row before any mismatch. Because vreg is held at 0.55 V, the stage delay at ss and ff is not the 31.25 ps of lock, and their offsets scale with it.

## Cause

The replica loads of 1.8 fF and 12.5 fF place the replica outputs 0.43 and 0.54 of a stage delay before and after tap 0 on the line side at tt (14.4 ps and 17.8 ps), not 0.32. After the shifters the window moves about 2 ps towards early, because the tap 0 clock drives five sampler clocks and each monitor clock drives one.

## Fix (not done)

The cell is unchanged. A copy of the tt netlist with 4.0 fF on the early replica and 10.6 fF on the late replica gave leads of 8.7 and 7.7 ps and lags of 10.9 and 11.2 ps. Interpolating between the two runs points to about 3.5 fF and 10.2 fF for 10 ps on both sides at tt, which has not been simulated.

## Runs

```
signoff sim signoff/ulutaps.toml monitor_stage --corner tt
signoff sim signoff/ulutaps.toml monitor_stage --corner ss
signoff sim signoff/ulutaps.toml monitor_stage --corner ff
```

The resized copy was run with ngspice alone on the tt deck that signoff wrote.
