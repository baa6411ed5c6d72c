# Charge pump: dummy node away from vctrl

## Symptom

In the first pulse runs the locked case (up and down together for 40 ps) put 0.13 to 0.15 fC net into vctrl at 0.30 V, six times the 1.2 ps budget at 25 uA. The dummy node sat at 0.41 V instead of 0.30 V.

## Cause

Two things. First, the bench held up and then down asserted for 1.5 ns each before the pulses. During those holds the whole other current went to the dummy node, and the buffer, with a 3.5 uA tail, needed more than 10 ns to pull it back. Second, even when recovered, any idle up/down difference flows into the buffer's output, whose resistance (about 1/gm) turned it into a 10 to 30 mV offset. Each switch transition then shares the charge of usrc and dsrc (about 2 fF each) between the dummy level and vctrl.

## Fix

- The bench measures the static currents on separate pump instances with up or down tied high, so the pulsed pump never has a held current.
- Buffer tail raised to 12 uA (8 fins from pb) and its mirror made rvt, so the diode sits near 0.3 V level with the output.
- 100 fF on the dummy node, so a lone 40 ps pulse moves it by about 10 mV.

Net charge of the locked case is now 0.010 fC (tt), 0.000 fC (ss) and 0.025 fC (ff) at vctrl 0.30 V, 0.40, 0.02 and 0.77 ps of pump current. At the lock band's edges it reaches 1.9 ps (0.25 V, ss), where the dc mismatch adds to the buffer's offset.

Shown by `signoff sim signoff/ulutaps.toml charge_pump --corner tt` (figures `q_locked_fc`, `locked_error_ps`).
