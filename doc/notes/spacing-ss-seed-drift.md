# Spacing at ss: seed 1 still drifting on its third launch

## Symptom

At ss and 4 GHz the spacing bench stops on its first seed with "spacing 0 moved 0.35 ps over the measured cycles, so the line had not settled". The run was

```
rm -rf build/memo-ss && ULUTAPS_MEMO=$PWD/build/memo-ss SPACING_WORKERS=1 ULUTAPS_RUNS=1 \
    signoff sim signoff/ulutaps.toml spacing --corner ss --at fref=4e9
```

Everything before the seeds ran (schematic). The loop's settling run (model) held code 1 at vctrl 0.2600 V, and the lock point put the transistors' lock at 0.2557 V. The power-up there drifted by about −0.35 ps a launch to −3.21 ps at 2.7 ns (−2.07, −2.36, −2.87 and −3.21 ps on its last four launches), so two lock runs followed and held lock at vctrl 0.2536 V (−0.14 ps, vreg 0.471 V). The systematic part is 1.44 ps (spacing 0), with a linearity of 0.03 ps.

The first seed runs three launches from the state at lock, and the second and third must agree within 0.3 ps. Read again from that run's waveform, seed 1's lock error grows from launch to launch and its corrected spacing 0 falls with it:

| Launch | Lock error (ps) | Corrected spacing 0 (ps) |
|---|---|---|
| 1 | +1.90 | +3.94 |
| 2 | +3.61 | +3.63 |
| 3 | +4.42 | +3.28 |

Seed 2 moved by 0.2 ps over its two launches (+0.47 and +0.25 ps) and its spacings by at most 0.14 ps.

## Cause

Not found. The seed's line runs slower with each launch, so the seed has not reached a steady state within three launches at ss. The lock correction takes out a steady lock error, and spacing 0, which spans the end of one launch and the start of the next, also sees the change of delay from one launch to the next. The nominal power-up at ss was still drifting at 2.7 ns, which points at a node that settles slowly at ss, such as vreg with the seed's regulator moved to its own DC levels from a sweep on a resistive load rather than on the line.

## Fix

Not done. The check stays at 0.3 ps. Longer seed runs, or a seed's regulator set from its own line load, have not been tried.
