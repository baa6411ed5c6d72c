# Monitor stage: clock window of 16 ps instead of 10 ps

The monitor stage makes the clocks of the two monitor samplers. Its early and late clocks must lead and lag the tap 0 clock (clock_ls) by 10 ps at 4 GHz, within 8.6 to 11.4 ps on both edges and at every corner, with the loop locked.

## Symptom

The first cell copied the devices of stage 0 into two replicas, with 1.8 fF on the early replica and 12.5 fF on the late one in place of the stage's 4 fF. With code 11 held, vreg at 0.55 V and the real tap and sampler loads, the bench gave:

| Corner | Early lead, rise | Early lead, fall | Late lag, rise | Late lag, fall | Stage delay |
|---|---|---|---|---|---|
| tt | 16.7 ps | 15.3 ps | 15.7 ps | 15.9 ps | 33.1 ps |
| ss | 19.8 ps | 18.7 ps | 15.0 ps | 20.1 ps | 44.3 ps |
| ff | 13.2 ps | 12.2 ps | 8.7 ps | 8.9 ps | 24.5 ps |

At tt the window already reached the 15 ps limit of the monitor_flag row before any mismatch.

## Cause

- The replica loads were scaled capacitors alone, while about half of the tap 0 load is unscaled gate capacitance (stage 1, the shifter and the dummy multiplexer input). The offsets could not follow the stage delay over cap_scale.
- The replicas were copies of the stage's devices, so they would not follow a resized delay stage.
- Each monitor clock drove one sampler and no wire, while clock_ls drives five samplers and 2 fF. The lighter buffers moved both clocks early, by about 5 ps at tt and 7 to 11 ps at ss near vreg 0.51 V, where the line locks at the held code.
- The bench held code 11 and vreg 0.55 V at every corner, so its stage delay was not T/8 at ss and ff.

## Fix

Both replicas are instances of delay_stage carrying the held code, so they follow the stage's sizes.

| Clock | Line side | Clock side |
|---|---|---|
| early | three delay_stage instances in parallel, with only the tap shifter on their outputs | one dummy sampler clock (two samplers with the monitor's own) and 0.5 fF of wire |
| late | one delay_stage instance with the loads of tap 0 (a dummy stage input and the dummy multiplexer input), one more stage input and 2 fF scaled on each side | four dummy sampler clocks (five samplers) and 2 fF of wire, as on clock_ls |

The late lag is set in the mix of the tap 0 load, part gate load (the extra stage input) and part scaled capacitor, so it stays near a fixed share of the locked stage delay. The early clock cannot be set the same way. Stages in parallel share their own load, so early leads tap 0 only by the loads that tap 0 carries and early does not, which are all gate loads. After the resize of the delay stage that is 5.7 ps rising and 4.8 ps falling on the line side at tt, and a stage instance cannot lead by more without a smaller stage capacitor. The rest comes from the lighter early clock load. That share grows at ss, where the vdd buffers are slow, while the gate-load share shrinks there because the stage's own capacitors follow cap_scale and the gate loads do not. The clock load of the early side sets the balance between the two, and the choice above leaves the ss lead 0.7 ps above the tt lead.

The bench now drives the monitor as the loop does (tap 0 with stage 1, its shifter and the dummy multiplexer, tap 1 with its two multiplexer inputs, five samplers and 2 fF on clock_ls, one sampler and no wire on each monitor clock). It finds the held code as the search does, the first code whose stage delay at the preset (vreg 0.50 V) reaches T/8, then trims vreg by secant steps until the stage delay is T/8 within 0.1 ps. With `--at code_step=1` it locks the next code instead. A corner takes five or six transients, 10 to 25 minutes on a loaded machine.

The replicas, the dummy stages and the dummy samplers raise the monitor's vreg current from 85 µA (first cell, code 11, 0.55 V) to 192 µA and its vdd current from 119 µA to 160 µA at tt (code 8, 0.507 V).

## Runs

Offsets locked at 4 GHz on the resized delay stage (schematic):

| Corner | Held code | vreg | Stage delay | Early lead, rise | Early lead, fall | Late lag, rise | Late lag, fall |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.507 V | 31.25 ps | 9.9 ps | 9.1 ps | 10.5 ps | 10.3 ps |
| ss | 3 | 0.501 V | 31.25 ps | 10.7 ps | 9.7 ps | 9.7 ps | 10.5 ps |
| ff | 11 | 0.502 V | 31.18 ps | 10.0 ps | 9.3 ps | 10.4 ps | 10.0 ps |
| tt, next code | 9 | 0.526 V | 31.24 ps | 9.9 ps | 9.0 ps | 10.3 ps | 10.2 ps |

The same cell with two early stages, two early dummy samplers and 1 fF, and 1.2 fF on the late side, gave these on the delay stage before its resize:

| Corner | Held code | vreg | Early lead, rise | Early lead, fall | Late lag, rise | Late lag, fall |
|---|---|---|---|---|---|---|
| tt | 9 | 0.509 V | 10.3 ps | 9.5 ps | 10.2 ps | 10.0 ps |
| ss | 6 | 0.507 V | 10.1 ps | 9.2 ps | 9.3 ps | 9.9 ps |
| ff | 12 | 0.518 V | 10.9 ps | 10.2 ps | 10.2 ps | 9.8 ps |

On the resized stage that version fell to 7.0 to 8.2 ps on every edge at tt and ss, because the stage input, which sets both the early lead and part of the late lag, is smaller.

```
signoff sim signoff/ulutaps.toml monitor_stage --corner tt
signoff sim signoff/ulutaps.toml monitor_stage --corner ss
signoff sim signoff/ulutaps.toml monitor_stage --corner ff
signoff sim signoff/ulutaps.toml monitor_stage --corner tt --at code_step=1
```

The figures before the fix come from the same command on the first bench and cell. The loads were chosen on decks cut from the bench's tt and ss decks with the held code and the locked vreg fixed, run with `ngspice -b`.
