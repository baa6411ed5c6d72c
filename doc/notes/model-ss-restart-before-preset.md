# Model: cal_fail at ss from a start at code 15 with vctrl at the low tap

## Symptom

At ss (125 °C) the model ends two of 432 cold starts in cal_fail: start code 15 with vctrl at the ladder's low tap, at 3.92 and 4.0 GHz. The search stops on code 11 with tap 8 at about two periods, the guard fails, and the second failure sets cal_fail. Every other start at ss, and every start at tt, ends locked at one period.

## Cause

Code 15 reads early, and the step up from code 15 is the first failure, 16 ns after reset. The restart from code 0 then comes while the preset is still pulling vctrl up from 0.07 V, with vreg at 0.44 V instead of the 0.454 V it settles to. At ss and 4 GHz code 0 is only a few percent faster than a period at the preset, so at that supply it reads late. With no early reading before it the search steps on through the aliases to code 11 at two periods.

The model takes the preset cell's output resistance as the 11 kΩ that feeds its diode, an upper bound, so it settles with a time constant of about 16 ns at ss. The diode's own conductance should bring this down several times, so the case may not arise in the circuit. The margin of code 0 at the fast end (row search_low) is what decides it either way.

## Fix

Not made. The preset cell's output resistance should be measured (a small current step into its output) and used by the model in place of the bound, and the run repeated. If it still fails, the search should wait for the preset to settle after a restart as it does after reset, or code 0 should be made faster at ss so it keeps more margin against 4 GHz.

## Runs

- `signoff sim signoff/ulutaps.toml model --corner ss --out build/h4_model/ss`: 77 wrong ends, 75 of them at −40 °C, where the model then held the preset at its 125 °C level. The bench stopped at a bandwidth run that locked only after a restart.
- The same fits replayed from that run's files with the preset measured at −40 °C (0.278 V against 0.249 V at 125 °C): the two starts above.
