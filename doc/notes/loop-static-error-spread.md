# Loop bench: the static error in lock does not settle at tt and ss

## Symptom

In the CI run of commit 769e451 the held run's last three errors before the step spread 0.69 ps at tt and 4 GHz and 1.07 ps at ss and 4 GHz. Both are over the 0.5 ps that counts as settled, so static_error had no figure there. At ff the same errors spread 0.04 ps (4 GHz) and 0.32 ps (2.5 GHz).

## Cause

The held run starts at the lock point of the open line, where tap 8 is one period behind tap 0. The closed loop does not settle there. The detector and the pump balance at a static error of their own, which the last errors of the same runs show once the step's response has died away (schematic, CI run of 769e451):

| Corner, rate | Errors in lock, first to last | Last three errors of the run | Step response |
|---|---|---|---|
| tt, 4 GHz | −0.18, +0.54 (4th), −0.42 ps | −1.94, −1.57, −1.39 ps | 27 % overshoot, trough 8 cycles after the step |
| tt, 2.5 GHz | +1.04 to −0.10 ps | −1.43, −1.49 ps (last two) | no overshoot past −1.5 ps |
| ss, 4 GHz | −3.70, +5.13 ps | −1.31, −1.86, −1.98 ps | back to baseline after 9 cycles |
| ff, 4 GHz | −1.16 to −1.66 ps | −1.62, −1.59, −1.55 ps | settled within 5 cycles |
| ff, 2.5 GHz | −0.88 to −1.54 ps | −1.18, −1.18, −1.18 ps | settled within 8 cycles |

So the loop's own static error is −1.2 to −2.0 ps at every corner, and the held run starts 1 to 2 ps away from it. At ff the loop is well damped (no overshoot, g = 0.35 a cycle) and reaches it within the eight cycles in lock. At tt and 4 GHz the loop rings (the step's response overshoots by 27 %, with a half period of about five cycles), so the start's offset becomes an oscillation of ±0.5 ps across the eight cycles in lock.

At ss there is a second cause. Releasing vctrl and starting the pump moved vctrl by −1.5 mV within 0.1 ns (255.70 mV held, 254.21 mV at 3.1 ns), against −0.2 mV at tt and +0.07 mV at ff, and by −5.5 mV over the next four cycles. The loop then swung from −3.7 ps to +5.1 ps and had not come back when the step came. The kick is larger than one cycle's correction at −3.7 ps (about 0.1 mV), so it comes from the pump's first cycles or the filter's chain after release and not from the error. It has not been traced further.

## Fix

Not done. At tt and 4 GHz the step's response still moves by 0.55 ps over its last three cycles, twelve cycles after the kick, so a window in lock that settles would need more than twelve cycles, at about 60 s of CPU a simulated ns more (loop-bench-cost), which the bench's CPU cannot afford. Starting the held run at the closed loop's own static error needs that error before the run, which only a longer run gives. At ss the pump's start must first be understood.

Two starts were tried later at tt and 4 GHz (loop-held-run-cost). A start moved by the detector and pump's own offset (−1.77 ps) left the last three errors spread 0.64 ps, and the pump started 0.5 ns before vctrl was released changed the errors by 0.2 ps at most. Between the moved start and the lock point start the difference in error died away without overshoot within seven cycles, and what remained was a swing common to both that the release sets off, so the cause of the swing in lock is in the loop's answer to its release and not in the start's distance from lock or the pump's start.

The table's figures come from the waveforms the CI run left, read with ulutaps.in_lock (`step_errors`) at the edges after the pump started. The runs of loop-bench-cost.md at 2 ps gave the same picture: at ss and 4 GHz vctrl fell from 255.89 to 254.23 mV by the first edge, the errors in lock ran from −3.89 to +5.11 ps (spread of the last three 1.15 ps) and the run ended at −2.00 ps, and at tt and 2.5 GHz the last three spread 0.48 ps, just inside the rule.
