# Whole loop from its preset start at every corner

## Result

The whole transistor loop (bench loop_whole: every block on transistors, the logic through d_cosim) was run from its preset start at 4 GHz at tt, ss and ff on commit af9710c. It locked at every corner with no cal_fail. Figures are from the schematic, over the run's last cycles.

| Corner | Start code | Held code | lock rises | Static error (spread) | Power | vreg | Worst spacing, no mismatch | CPU of the loop deck |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 9 | 55.6 ns | −1.77 ps (0.06 ps) | 1.552 mW | 0.520 V | 2.16 ps | 6,788 s |
| ss | 2 | 4 | 69.7 ns | −1.03 ps (0.32 ps) | 1.428 mW | 0.507 V | 1.70 ps | 5,444 s |
| ff | 11 | 13 | 73.6 ns | −1.30 ps (0.13 ps) | 1.785 mW | 0.565 V | 1.53 ps | 9,067 s |

At ss the start and held codes are the ones the run on commit c806a45 gave (loop-whole-ss-start), on the later delay stage. The static errors lie within the 4 ps of static_error at every corner. Unlike the held runs of the loop bench, which start at the lock point and have eight cycles in lock, these runs settle well within the 0.5 ps spread the loop bench asks for.

The runs also print a loop gain fitted to the pull-in. It is not quoted, because the fit's assumed response was not checked against these waveforms.

## The run at ff

The first run at ff stopped 1.7 ns in with "timestep too small" at the line's 2 ps maximum step, as the held loop does (loop-ff-timestep). The whole loop now runs at 1.25 ps at ff (ulutaps/loop.py), which is why the ff deck costs the most.

## Cells since

After af9710c the monitor stage's late shifter outputs lost their extra INVx3 load (monitor-late-onset). Nothing on vreg changed. The monitor flag only counts in track, where these runs hold the error within 2 ps of zero, far inside the monitor's window. So the lock from the preset start is not expected to change. The runs have not been repeated on the new cell.

## Runs

```
ULUTAPS_RUNS=1 signoff sim signoff/ulutaps.toml loop_whole --corner tt --at fref=4e9 --out build/whole_tt
```

The same was run with `--corner ss` and `--corner ff`, each as one single-thread ngspice run beside other work on the machine. The line bench's preset sweep, from which the start code comes, ran in the same bench.
