# Reference detector charge pulse

## Hold node too low while running

Symptom: the first detector charged the 10 fF hold capacitor through two series PMOS (2 fins each), one gated by the inverted reference and one by the reference delayed four gate delays, so they conducted for about 15 ps after each rising edge. At tt and 4 GHz the hold node ran no higher than 0.40 V against a trip point of 0.33 V (71 mV margin), and `lost` took 1.8 ns to fall when edges returned.

Cause: the window was only three gate delays long, and the series pair conducts less as the hold node rises, so each pulse put back only part of the droop. The node settled where the charge of one pulse matched what the 720 kohm resistor drains in a cycle, far below vdd.

Fix: a NAND of the reference and its delayed inverse gives a clean low pulse on each rising edge, and one 2-fin PMOS refills the hold node from it. A 1 fF capacitor on the first delay node stretches the pulse to about 30 ps. The hold node now runs at 0.61 to 0.68 V and the margin is at least 287 mV at every corner and rate.

Without the 1 fF the pulse was too short at the slow corner and too weak at 2.5 GHz: at ss and 2.5 GHz the hold node ran at 0.47 V (146 mV margin), and at ff and 2.5 GHz it started its decay from 0.55 V, so `lost` rose 2.71 ns after the last edge, below the 3 ns floor.

Shown by: `signoff sim signoff/ulutaps.toml reference_detector --corner tt`, and `--corner ss --at fref=2.5e9`, `--corner ff --at fref=2.5e9` for the version without the 1 fF.

## Slow Newton convergence with the reference stopped

Symptom: the detector bench took 3 min 47 s at tt. The solver statistics showed 12 to 15 Newton iterations per time point once the reference stopped, against 2 to 3 while it ran. A buffer and detector held static at 25 °C took 20,800 iterations for 2,500 points; the same circuit at 26 °C took 4,100 for 2,000, and 30 °C and 125 °C were slow again. The operating point also failed (gmin and source stepping) on several corners.

Cause: with every node at rest the device currents are picoamperes, close to the default abstol of 1 pA, and the BSIM-CMG model does not settle to that tolerance. Removing one series PMOS from the first charge path hid the problem for that circuit, but the NAND version without any floating node was just as slow, so the series node was not the cause.

Fix: the bench sets abstol to 10 pA and starts from zero (uic). At ff and 2.5 GHz every figure matches the 1 pA run to five digits, and the run takes 21 s instead of 96 s. The figures rest on currents of a microampere and more.

Shown by: the bench with `.options method=trap acct` and the abstol line removed, run in build/work/clocking with ngspice -b; the iteration counts are in the acct report.
