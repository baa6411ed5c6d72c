# Logic testbench: the model's regulator load after a rate change

## Symptom

In the CI-like run of commit bf8479d the cases ref_lost_4g_to_2.5g and ref_lost_2.5g_to_4g failed: after the reference came back at the other rate end, the search held code 12 at 2.5 GHz where the case expects code 13, and code 8 at 4 GHz where it expects code 7. The logic searched as its rules require. Code 12's delay at the preset was 402.2 ps in the model against the 400 ps period, so it read late.

## Cause

A case's model deck builds its regulator table for the first reference rate of the case and keeps it when the rate changes. After 4 GHz the regulator's load stays the 4 GHz one, vreg sits at 0.478 V, and the line is slower than with the 2.5 GHz load, which the case's expectation uses. Code 12 at 2.5 GHz lies within 0.5 % of the boundary, so the difference decides the code.

With the fit of the line's longer windows (the present one) the same cases passed in the previous CI run, so they are not listed as misses. The model is still wrong after a rate change.

## Fix

Not made. The regulator's load must follow the reference rate in the model, for example by giving the Verilog-A regulator the period input that the line and pump already have and interpolating its two load curves by it.

## Runs

- .ci/run in a fresh clone of bf8479d, logic bench, cases/ref_lost_4g_to_2.5g (model.txt and logic.vcd read back).

## Again with the 4 ps fit and the 13-fin preset

In the CI run of 28e2f1c (fresh clone) the case ref_lost_2.5g_to_4g failed again: after the reference came back at 4 GHz the search went on to code 9 where the case expects code 8. The fit's line runs had moved to 4 ps steps and the preset cell to 13 fins, which moves the code boundaries, and the model still keeps the first rate's regulator load. The case stays in the bench and is listed as a miss (logic-miss-ref_lost_2.5g_to_4g); the model's fix is still not made (model-rate-change).
