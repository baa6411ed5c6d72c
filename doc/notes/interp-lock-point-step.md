# Interp bench: its own copy of the lock point deck at ff

## Symptom

In the CI run of 28e2f1c (fresh clone, schematic) the interp bench stopped at ff at both rates with "interp.sp: doAnalyses: TRAN: Timestep too small; time = 4.31e-10 ... trouble with node vctrl", while the loop bench's lock point at the same corner and code ran through.

## Cause

The interp bench built the lock point deck itself from lock_point.deck_body with the default 4 ps step, where lock_point.find takes the step for the corner (2 ps at ff, since 4 ps stops there). Its copy of find had fallen behind the loop bench's.

## Fix

First the step was passed as find passes it (commit 1494c71, interp met at ff in its check run: 1.19 and 1.58 LSB). Then the copy was removed: the bench now calls lock_point.find and in_lock.simulate, the loop bench's own functions, so the decks stay the loop bench's and the memo runs each once.

## Runs

.ci/run in fresh clones of 28e2f1c (the failure) and of 1494c71 (the check run, with the first run's memo), both schematic; see the README.
