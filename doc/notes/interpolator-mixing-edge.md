# Interpolator mixing edge against the phase spacing

The design review (R9) asks for a mixing edge of 1 to 1.5 times the phase spacing at every corner and rate, and relies on vreg to make the edge follow the line. The interpolator meets its step rows everywhere we ran it, but the edge ratio stays inside that window only at tt.

## Symptom

With the bench defaults (vreg 0.6 V at 4 GHz, 0.47 V at 2.5 GHz) the 20 to 80% edge of `mix` over the spacing, rising and falling, is:

| Corner | 4 GHz | 2.5 GHz |
|---|---|---|
| tt | 1.07, 1.27 | 1.03, 0.96 |
| ss | 1.81, 2.13 | 1.58, 1.57 |
| ff | 0.66, 0.77 | 0.66, 0.60 |

Held at one vreg for both rates, as the lock band allows, the spread is wider (steps as smallest to largest, then INL, in LSB):

| Corner | vreg | 4 GHz ratio | 4 GHz steps, INL | 2.5 GHz ratio | 2.5 GHz steps, INL |
|---|---|---|---|---|---|
| tt | 0.55 V | 1.23, 1.32 | 0.87 to 1.07, 0.22 | 0.77, 0.82 | 0.70 to 1.22, 0.65 |
| ss | 0.55 V | 2.03, 2.22 | 0.73 to 1.11, 0.42 | 1.25, 1.37 | 0.81 to 1.12, 0.37 |
| ff | 0.55 V | 0.76, 0.80 | 0.76 to 1.16, 0.48 | 0.47, 0.50 | 0.56 to 1.41, 1.09 |
| tt | 0.62 V | 1.02, 1.26 | 0.75 to 1.17, 0.51 | 0.64, 0.79 | 0.57 to 1.37, 1.05 |
| ss | 0.62 V | 1.73, 2.11 | 0.75 to 1.11, 0.40 | 1.06, 1.32 | 0.70 to 1.24, 0.65 |
| ff | 0.62 V | 0.63, 0.76 | 0.62 to 1.31, 0.89 | 0.39, 0.48 | 0.42 to 1.66, 1.57 |
| ss | 0.52 V | 2.21, 2.34 | 0.72 to 1.12, 0.44 | | |
| ss | 0.50 V | 2.37, 2.47 | 0.69 to 1.15, 0.53 | | |
| ff | 0.65 V | | | 0.37, 0.47 | 0.38 to 1.78, 1.74 |

The largest step stays below 2 LSB and the smallest above 0 in every run, so the step rows hold. The INL passes 1 LSB at 2.5 GHz once vreg is 0.62 V or more at tt, or 0.55 V or more at ff.

## Cause

The edge of `mix` is set by the unit current at vreg into a fixed capacitor, so it follows vreg and process. The line's delay follows its bank code as well. The search stops on the first late code at the preset vctrl and the analog loop then raises vreg, so the line locks at or a little above the preset vreg (about 0.52 V at ss, 0.55 V at tt and 0.58 V at ff) at both rates. The rate and most of the process spread therefore go into the code, which the interpolator does not see. At a fixed vreg the edge moves by a factor of about 2.7 from ff to ss, and the spacing by 1.6 between the rates, against a window of 1.5.

## Choice made

We sized for the two ends that matter for function and centred tt in the window at 4 GHz.
- At ss, 4 GHz and vreg 0.5 V, just under the preset there, the mux output and `mix` must still settle within half a period. This needs the 2-fin NMOS and 3-fin PMOS mux stacks, and with them `mix` settles up to about 12 fF; at 14 fF the sector boundaries began to move the output (0.14 LSB).
- At ff, 2.5 GHz and the top of the band the edge is about 0.4 spacings whatever the node, since the fast mux edges dominate. The steps reach 1.78 LSB at vreg 0.65 V (1.83 with 10 fF, 1.72 with 14 fF).

## Fix (not done)

Holding the window needs the edge to follow the code. The cleanest way is to switch part of the mixing capacitance, and the mux drive, with the held code, with weights that follow D(code) as the loop filter's do. That adds code[3:0] to the ports of both cells. A lighter variant switches one capacitor on a rate bit from the logic.

## Runs

```
signoff sim signoff/ulutaps.toml interpolator --corner ss
signoff sim signoff/ulutaps.toml interpolator --corner ss --at vreg=0.5
signoff sim signoff/ulutaps.toml interpolator --corner ff --at fref=2.5e9 --at vreg=0.62
signoff sim signoff/ulutaps.toml interpolator --corner ff --at fref=2.5e9 --at vreg=0.65
```
