# Spacing: a seed's regulator sweep that fell between steps

## Symptom

In the CI run of 7940ca7, the first on the monitor stage with the late window from its line side, the spacing bench at ss and 2.5 GHz stopped with "the regulator sweep must rise with vctrl at every step". The nominal runs had finished, and seeds 2 and 3 had run.

## Cause

Each seed starts from the nominal locked state with its regulator's nodes moved by their DC shift, and its vctrl is the one at which its own regulator gives the nominal vreg. Both come from a DC sweep of the seed's regulator about the lock vctrl, in 0.5 mV steps. At ngspice's default reltol vreg is solved only to about 0.5 mV, the size of one step's rise. Seed 1's sweep at ss (vctrl 0.204 to 0.324 V) fell between neighbouring steps at 13 points below 0.231 V, by up to 0.9 mV, and the bench refuses a sweep that does not rise at every step. The lock vctrl moved slightly with the new monitor stage, which moved the sweep's points onto that noise. Half a millivolt of vreg is about a picosecond of lock at ss (lock_slope_ps_per_mv -1.90), so the loose solution was also an error in every seed's start.

## Fix

The regulator sweep runs with reltol 1e-6 and vntol 1 nV. Seed 1's sweep then rises at every step, by at least 0.57 mV. The spacing figures at 4 GHz are unchanged to 0.01 fs (2.95446, 3.22095 and 3.21493 ps at tt, ss and ff), and at 2.5 GHz they are 3.85, 4.56 and 5.23 ps (signoff sim runs of the spacing bench on the CI run's memo, schematic).
