# Line bench: code 15 at the high rail at ss

## Symptom

In the CI run of commit 769e451 the line bench stopped at ss with "a code missed its window at the high rail". Codes 0 to 14 at the high rail took 154 to 523 ps of tap 8 (schematic), and code 15 gave no edge. With this stop the bench printed none of its figures at ss, so every line row has no value there.

## Cause

The bench's second transient runs every code at the high rail at 4 GHz, and its edge pairing holds only for a line shorter than about 1.8 periods (line-chip-supply). At ss code 15 at the high rail is near 660 ps by the step from code 14, 2.6 periods at 4 GHz, so its launches cannot be paired with their tap 8 edges. At tt and ff every code at the high rail is shorter than 1.8 periods at 4 GHz.

## Fix (not done)

Run the high rail's codes at a reference slow enough for each one's expected delay, as the preset sweep already does for the long codes (2.5 GHz or slower), keeping the control voltage rising from part to part.

## Runs

- The CI run of commit 769e451 (`.ci/run` in a fresh clone), line bench at ss, folder line_rails_top.
